"""Ports, functions and legal input states of a cell, as its hint file gives them."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import logic

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VSS")
WINDOW_NS = 12.0                   # settling time after each input ramp


class CellError(Exception):
    pass


@dataclass
class CellSpec:
    name: str
    kind: str
    ports: dict
    functions: dict                # output -> logic.Expression
    legal: object = None
    window_ns: float = WINDOW_NS

    @property
    def inputs(self):
        return [p for p, d in self.ports.items() if d == "input"]

    @property
    def outputs(self):
        return [p for p, d in self.ports.items() if d == "output"]

    def legal_states(self):
        found = [s for s in logic.states(self.inputs) if self.legal is None or self.legal(s)]
        if not found:
            raise CellError(f"{self.name}: no input state is legal")
        return found


def read_spec(name, cells_dir=ROOT / "cells"):
    path = Path(cells_dir) / f"{name}.toml"
    try:
        hints = tomllib.loads(path.read_text())
        cell = hints["cell"]
        kind, ports = cell["class"], dict(cell["ports"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CellError(f"cannot read {path}: {error}") from error
    section = hints.get("logic", {})
    functions = {}
    try:
        for output, text in section.get("functions", {}).items():
            functions[output] = logic.Expression(text)
        legal = logic.Expression(section["legal"]) if "legal" in section else None
    except logic.LogicError as error:
        raise CellError(f"{path}: {error}") from error
    spec = CellSpec(name, {"core": "core", "welltap": "welltap", "spacer": "spacer"}.get(kind, kind),
                    ports, functions, legal, float(section.get("window_ns", WINDOW_NS)))
    for pin in spec.ports:
        if pin not in SUPPLIES and spec.ports[pin] not in ("input", "output"):
            raise CellError(f"{path}: port {pin} is {spec.ports[pin]}, "
                            f"only inputs, outputs and rails are characterised")
    if set(functions) != set(spec.outputs):
        raise CellError(f"{path}: [logic] functions must give exactly the outputs {spec.outputs}")
    for output, function in functions.items():
        extra = set(function.names) - set(spec.inputs)
        if extra:
            raise CellError(f"{path}: {output} = '{function.text}' reads {', '.join(sorted(extra))}")
    return spec

"""CDL reader for cell schematics built from the kit's thick-oxide devices."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str       # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    w: int          # nm, per finger
    l: int          # nm
    ng: int = 1
    m: int = 1

    @property
    def model(self):
        return next(model for model, kind in MODELS.items() if kind == self.kind)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.bulk))
        return names


def _length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?[0-9]+)?)([unmp]?)", text.strip().lower())
    if not match:
        raise CdlError(f"{where}: cannot read the size '{text}'")
    value = float(match.group(1))
    if "e" in match.group(1):
        value *= 1e6            # plain SI metres
    else:
        value *= SCALE[match.group(2)]
    nm = round(value * 1000)
    if nm <= 0 or abs(value * 1000 - nm) > 1e-6:
        raise CdlError(f"{where}: size '{text}' is not a positive whole number of nm")
    return nm


def _count(text, where):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise CdlError(f"{where}: '{text}' is not a positive count")
    return int(text)


def _logical_lines(text, path):
    lines, start = [], 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line.strip()))
    return lines


def read(path, cell=None):
    """Read one subcircuit from a CDL file; `cell` defaults to the file's stem."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"cannot read {path}: {error}") from error
    cell = cell or path.stem
    circuits, current = {}, None
    for number, line in _logical_lines(text, path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise CdlError(f"{where}: misplaced or empty .SUBCKT")
            current = Circuit(words[1], words[2:])
        elif head == ".ends":
            if not current:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            circuits[current.name] = current
            current = None
        elif head in (".global", ".param", ".end"):
            continue
        elif head.startswith("m"):
            if not current:
                raise CdlError(f"{where}: device outside a subcircuit")
            current.devices.append(_device(words, where))
        else:
            raise CdlError(f"{where}: cannot read the line '{line}'")
    if current:
        raise CdlError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    if cell not in circuits:
        raise CdlError(f"{path}: no subcircuit named {cell}")
    circuit = circuits[cell]
    if len(set(circuit.ports)) != len(circuit.ports):
        raise CdlError(f"{path}: {cell} names a port twice")
    names = [device.name for device in circuit.devices]
    if len(set(names)) != len(names):
        raise CdlError(f"{path}: {cell} names a device twice")
    return circuit


def _device(words, where):
    if len(words) < 6:
        raise CdlError(f"{where}: a MOSFET needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise CdlError(f"{where}: unknown device model '{model}' (known: {', '.join(MODELS)})")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise CdlError(f"{where}: cannot read the parameter '{word}'")
        key, value = word.split("=", 1)
        key = key.lower()
        if key in params:
            raise CdlError(f"{where}: parameter {key} given twice")
        params[key] = value
    unknown = set(params) - {"w", "l", "ng", "m"}
    if unknown:
        raise CdlError(f"{where}: unknown parameter(s) {', '.join(sorted(unknown))}")
    if "w" not in params or "l" not in params:
        raise CdlError(f"{where}: {name} needs w and l")
    ng = _count(params.get("ng", "1"), where)
    w = _length(params["w"], where)
    if w % ng:
        raise CdlError(f"{where}: w of {name} does not split into {ng} equal fingers")
    return Device(name, MODELS[model], drain, gate, source, bulk, w // ng, _length(params["l"], where),
                  ng, _count(params.get("m", "1"), where))

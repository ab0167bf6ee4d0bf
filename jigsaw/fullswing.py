"""Rule FS.1 on the extracted netlist: every node that drives a gate settles near a rail at DC."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cell as cells
from . import dc, logic, spice
from . import netlist as netlists

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules"
SUPPLIES = cells.SUPPLIES


class FullSwingError(Exception):
    pass


# RULE
def limit(rules_dir=RULES):
    path = Path(rules_dir) / "hardening.toml"
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text())["rule"]}
        fraction = rows["FS.1"]["value"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise FullSwingError(f"cannot read rule FS.1 from {path}: {error}") from error
    if isinstance(fraction, bool) or not isinstance(fraction, (int, float)) or not 0 < fraction < 0.5:
        raise FullSwingError(f"{path}: FS.1 is {fraction!r}, not a fraction of VDD below one half")
    return float(fraction)


# JUDGEMENT
@dataclass(frozen=True)
class Reading:
    node: str
    state: tuple                   # ((pin, level), ...) in input order
    corner: str
    vdd: float
    volts: float

    @property
    def distance(self):
        return min(abs(self.volts), abs(self.vdd - self.volts))

    @property
    def level(self):
        return self.distance / self.vdd

    def margin(self, fraction):
        return fraction * self.vdd - self.distance

    def passes(self, fraction):
        return self.distance < fraction * self.vdd


state_text = dc.state_text


def worst_of(readings):
    """The reading furthest from its nearer rail as a fraction of VDD; the first of equals stays."""
    found = None
    for reading in readings:
        if found is None or reading.level > found.level:
            found = reading
    return found


def judge(readings):
    """The worst reading of each node, in the order the nodes first appear."""
    nodes = {}
    for reading in readings:
        nodes.setdefault(reading.node, []).append(reading)
    return [worst_of(group) for group in nodes.values()]


@dataclass
class Result:
    cell: str
    fraction: float
    corners: list
    states: list
    nodes: list                    # worst Reading of each gate node

    @property
    def worst(self):
        return worst_of(self.nodes)

    @property
    def failures(self):
        return [reading for reading in self.nodes if not reading.passes(self.fraction)]

    def line(self, reading, label="node"):
        verdict = "pass" if reading.passes(self.fraction) else "FAIL"
        return (f"{label} {reading.node}  state {state_text(reading.state)}  corner {reading.corner}  "
                f"volts {reading.volts:.4f}  level {reading.level:.4f}  "
                f"margin {reading.margin(self.fraction):+.4f} V  {verdict}")

    def report(self):
        lines = [f"{self.cell} FS.1: gate nodes within {self.fraction:.0%} of VDD of a rail at DC, "
                 f"corners {' '.join(c.name for c in self.corners)}, input states {len(self.states)}"]
        lines += [self.line(reading) for reading in self.nodes]
        lines.append(self.line(self.worst, "worst"))
        return "\n".join(lines) + "\n"


# CHECK
def read_cell(cell, netlist, hints, error=None):
    """Spec, legal states and netlist of a cell, checked against each other; error is the class raised."""
    error = error or FullSwingError
    hints = Path(hints)
    if hints.stem != cell:
        raise error(f"{cell}: hint file {hints} belongs to another cell")
    try:
        spec = cells.read_spec(cell, hints.parent)
        states = spec.legal_states()
    except (cells.CellError, logic.LogicError) as failure:
        raise error(str(failure)) from failure
    if not all(spec.ports.get(supply) == "inout" for supply in SUPPLIES):
        raise error(f"{hints}: ports must include {' and '.join(SUPPLIES)} as inout")
    try:
        circuit = netlists.read_netlist(netlist, cell)
    except netlists.NetlistError as failure:
        raise error(str(failure)) from failure
    if set(circuit.ports) != set(spec.ports):
        raise error(f"{cell}: extracted ports {circuit.ports} differ from {hints} ({list(spec.ports)})")
    return spec, states, circuit


def tables_of(spec, netlist, folder, corners, nets, error=None):
    """The DC table of each corner, which must come from netlist and hold every legal state and net."""
    error = error or FullSwingError
    corners = [c if isinstance(c, spice.Corner) else spice.corner(c) for c in corners]
    if not corners:
        raise error(f"{spec.name}: no corner given")
    try:
        return [dc.load(folder, spec, corner, netlist, nets) for corner in corners]
    except dc.DcError as failure:
        raise error(str(failure)) from failure


def check(cell, netlist, hints, tables, corners=("tt", "ss"), rules_dir=RULES):
    """Judge every gate node of a cell from the DC tables in the folder tables."""
    fraction = limit(rules_dir)
    spec, states, circuit = read_cell(cell, netlist, hints)
    if not any(element.kind in ("nmos", "pmos") for element in circuit.elements):
        raise FullSwingError(f"{circuit.path}: {cell} holds no MOSFET, so no gate can be judged")
    gates = circuit.gate_nets()
    floating = circuit.floating(list(SUPPLIES) + spec.inputs)
    if floating:
        names = ", ".join(circuit.spelling[key] for key in floating)
        raise FullSwingError(f"{cell}: no channel or resistor path to a rail or input from gate net(s) "
                             f"{names}, so their DC level is undefined")
    found = tables_of(spec, netlist, tables, corners, [circuit.spelling[key] for key in gates])

    readings = []
    for table in found:
        for state in states:
            for key in gates:
                readings.append(Reading(circuit.spelling[key], tuple(state.items()), table.corner.name,
                                        table.corner.vdd, table.volts(state, circuit.spelling[key])))
    return Result(cell, fraction, [table.corner for table in found], states, judge(readings))


# OUTPUT LEVELS
LOGIC_BAR = 0.10                   # signoff's logic check: an output within 10% of VDD of its rail


@dataclass(frozen=True)
class OutputReading:
    output: str
    state: tuple
    corner: str
    vdd: float
    expected: int                  # level that the output's function gives
    volts: float

    @property
    def level(self):
        """Distance from the expected rail as a fraction of VDD."""
        return abs(self.volts - self.expected * self.vdd) / self.vdd

    def passes(self, fraction=LOGIC_BAR):
        return self.level < fraction


def output_levels(cell, netlist, hints, tables, corners=("tt", "ss", "ff")):
    """Every output of every legal state at every corner against the level of its function, worst first."""
    spec, states, circuit = read_cell(cell, netlist, hints)
    found = tables_of(spec, netlist, tables, corners, spec.outputs)
    readings = []
    for table in found:
        for state in states:
            for output in spec.outputs:
                expected = spec.functions[output](state)
                readings.append(OutputReading(output, tuple(state.items()), table.corner.name,
                                              table.corner.vdd, int(expected), table.volts(state, output)))
    if not readings:
        raise FullSwingError(f"{cell}: no output level was read")
    return worst_first(readings)


def worst_first(readings):
    """Readings furthest from their expected rail first; equals keep their order."""
    return sorted(readings, key=lambda reading: -reading.level)


def arguments(description, out, argv):
    """Command line of a judge of the DC tables of the extracted cells."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--dc", default="build/dc", help="folder of the tables that make dc writes")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", default=out)
    parser.add_argument("--rules", default=str(RULES))
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(__doc__, "build/fullswing", argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for cell in args.cells:
        report = out / f"{cell}.txt"
        report.unlink(missing_ok=True)
        try:
            result = check(cell, Path(args.extracted) / f"{cell}.spice", Path(args.cells_dir) / f"{cell}.toml",
                           args.dc, args.corners.split(","), args.rules)
        except (FullSwingError, spice.SimulationError) as error:
            print(f"error: {error}")
            status = 1
            continue
        report.write_text(result.report())
        for reading in result.failures:
            print(f"{cell}: FS.1 fails at node {reading.node} in state {state_text(reading.state)} at "
                  f"{reading.corner}, {reading.volts:.4f} V, level {reading.level:.4f} of VDD "
                  f"(limit {result.fraction:g})")
            status = 1
        if not result.failures:
            print(f"{cell}: FS.1 passes, worst node {result.worst.node} at level {result.worst.level:.4f} "
                  f"({report})")
    return status


if __name__ == "__main__":
    sys.exit(main())

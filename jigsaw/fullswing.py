"""Rule FS.1 on the extracted netlist: every node that drives a gate settles near a rail at DC."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, logic, spice

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules"
SUPPLIES = ("VDD", "VSS")
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
DEVICE_PARAMETERS = {"w", "l", "ng", "m", "mm_ok", "as", "ad", "pd", "ps", "trise", "z1", "z2", "wmin",
                     "rfmode", "pre_layout"}
STATES_PER_DECK = 64
# ngspice falls back to gmin stepping on large decks, and its time then grows faster than the deck,
# so a large cell gets few copies a deck
DEVICES_PER_DECK = 128
TRANSIENT_OP = re.compile(r"^\s*note: transient op started", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}

# ngspice takes these as its own ground wherever they appear, so renaming them would cut that tie
GROUNDS = ("0", "gnd")


class FullSwingError(Exception):
    pass


# NETLIST
@dataclass
class Element:
    name: str
    kind: str                      # nmos, pmos, resistor or capacitor
    nodes: tuple                   # net keys, lower case as ngspice folds them
    rest: list                     # model and values, written back unchanged

    @property
    def gate(self):
        return self.nodes[1] if self.kind in ("nmos", "pmos") else None


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    elements: list = field(default_factory=list)
    spelling: dict = field(default_factory=dict)   # net key -> name as first written

    def key(self, net):
        return net.lower()

    def gate_nets(self):
        """Nets on a MOSFET gate in the order first met, the supplies aside."""
        supplies = {self.key(name) for name in SUPPLIES}
        found = []
        for element in self.elements:
            gate = element.gate
            if gate is not None and gate not in supplies and gate not in found:
                found.append(gate)
        return found

    def floating(self, held):
        """Gate nets with no DC path through channels or resistors to a net in held."""
        parent = {key: key for key in self.spelling}

        def root(key):
            while parent[key] != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        for element in self.elements:
            if element.kind in ("nmos", "pmos"):
                ends = (element.nodes[0], element.nodes[2])
            elif element.kind == "resistor":
                ends = element.nodes
            else:
                continue
            parent[root(ends[0])] = root(ends[1])
        anchored = {root(self.key(net)) for net in held if self.key(net) in parent}
        return [gate for gate in self.gate_nets() if root(gate) not in anchored]


def logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FullSwingError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def value(word, where, positive=False):
    match = NUMBER.fullmatch(word)
    if not match:
        raise FullSwingError(f"{where}: cannot read the value '{word}'")
    number = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if positive and number <= 0:
        raise FullSwingError(f"{where}: value '{word}' is not positive")
    return number


def read_netlist(path, cell):
    """The subckt named cell, read strictly: MOSFETs of the kit, plain R and C, nothing else."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FullSwingError(f"{cell}: cannot read the extracted netlist {path} ({error.strerror}); "
                             f"run signoff extract first") from error
    circuits = parse(text, path)
    if cell not in circuits:
        raise FullSwingError(f"{path}: no .subckt {cell}")
    netlist = circuits[cell]
    if not any(element.kind in ("nmos", "pmos") for element in netlist.elements):
        raise FullSwingError(f"{path}: {cell} holds no MOSFET, so no gate can be judged")
    return netlist


def parse(text, path):
    circuits, current = {}, None
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise FullSwingError(f"{where}: misplaced or empty .subckt")
            current = Netlist(path, words[1], words[2:])
            for port in current.ports:
                if "=" in port:
                    raise FullSwingError(f"{where}: subckt parameter '{port}' is not read")
                note(current, port, where)
            if len({current.key(port) for port in current.ports}) != len(current.ports):
                raise FullSwingError(f"{where}: {current.name} names a port twice")
        elif head == ".ends":
            if current is None or len(words) > 2 or (len(words) == 2 and words[1] != current.name):
                raise FullSwingError(f"{where}: '{line}' does not close an open .subckt")
            circuits[current.name] = current
            current = None
        elif head == ".end" and current is None:
            continue
        elif current is None:
            raise FullSwingError(f"{where}: '{line}' lies outside a .subckt")
        else:
            try:
                element = read_element(words)
            except FullSwingError as error:
                raise FullSwingError(f"{where}: {error} in '{line}'") from None
            if any(other.name.lower() == element.name.lower() for other in current.elements):
                raise FullSwingError(f"{where}: {element.name} is named twice")
            for net in words[1:1 + len(element.nodes)]:
                note(current, net, where)
            current.elements.append(element)
    if current is not None:
        raise FullSwingError(f"{path}: .subckt {current.name} has no .ends")
    return circuits


def note(netlist, net, where):
    if net.lower() in GROUNDS:
        raise FullSwingError(f"{where}: net '{net}' is ngspice's global ground")
    netlist.spelling.setdefault(net.lower(), net)


def read_element(words):
    head = words[0][0].lower()
    if head == "x":
        if len(words) < 6 or words[5].lower() not in MODELS:
            raise FullSwingError(f"not a MOSFET of {' or '.join(MODELS)} with drain, gate, source and bulk")
        seen = set()
        for word in words[6:]:
            key, equals, text = word.partition("=")
            key = key.lower()
            if not equals or key not in DEVICE_PARAMETERS:
                raise FullSwingError(f"unknown device parameter '{word}'")
            if key in seen:
                raise FullSwingError(f"parameter {key} given twice")
            seen.add(key)
            value(text, f"parameter {key}", positive=key in ("w", "l"))
        if not {"w", "l"} <= seen:
            raise FullSwingError("a MOSFET needs w and l")
        return Element(words[0], MODELS[words[5].lower()], tuple(w.lower() for w in words[1:5]), words[5:])
    if head in ("r", "c"):
        if len(words) != 4:
            raise FullSwingError("a resistor or capacitor is two nets and one value")
        value(words[3], "value", positive=head == "r")
        return Element(words[0], {"r": "resistor", "c": "capacitor"}[head],
                       tuple(w.lower() for w in words[1:3]), words[3:])
    raise FullSwingError("cannot read the line")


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


def state_text(state):
    return ",".join(f"{pin}={level}" for pin, level in state) or "-"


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


# BENCH
def bench_deck(netlist, corner, states, gates):
    """One .op deck with a copy of the cell for each state; returns the deck and its value names."""
    safe = {key: f"n{index}" for index, key in enumerate(netlist.spelling)}
    lines = [f"* {netlist.name} full swing at {corner.name}", spice.header(corner).rstrip("\n"),
             f".subckt {netlist.name} {' '.join(safe[netlist.key(port)] for port in netlist.ports)}"]
    for element in netlist.elements:
        lines.append(" ".join([element.name] + [safe[node] for node in element.nodes] + element.rest))
    lines += [".ends", f"vhigh high 0 {spice.number(corner.vdd)}", "vlow low 0 0"]

    probes = {}
    for k, state in enumerate(states):
        nodes = []
        for port in netlist.ports:
            key = netlist.key(port)
            if port == "VDD":
                node = "high"
            elif port == "VSS":
                node = "low"
            elif port in state:
                node = "high" if state[port] else "low"
            else:
                node = f"s{k}_{safe[key]}"
            nodes.append(node)
            probes[(k, key)] = f"v({node})"
        lines.append(f"x{k} {' '.join(nodes)} {netlist.name}")

    control, names = [".control", "set num_threads=1", "op"], []
    for k in range(len(states)):
        for j, key in enumerate(gates):
            name = f"fs{k}_{j}"
            control.append(f"let {name} = {probes.get((k, key), f'v(x{k}.{safe[key]})')}")
            names.append(name)
    control.append(spice.echo(names).rstrip("\n"))
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def states_per_deck(circuit):
    mosfets = sum(1 for element in circuit.elements if element.kind in ("nmos", "pmos"))
    return max(1, min(STATES_PER_DECK, DEVICES_PER_DECK // max(mosfets, 1)))


def fallback(name, log):
    """Refuse an operating point that ngspice reached only by its transient fallback."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise FullSwingError(f"{name}: cannot read {log}: {error}") from error
    # After gmin and source stepping fail, ngspice 45 runs a short transient and reports its last point
    # as the operating point. A node held only by leakage is still moving then, so that is no DC level.
    if TRANSIENT_OP.search(text):
        raise FullSwingError(f"{name}: the operating point did not converge and ngspice fell back to a "
                             f"transient op, which gives no DC level (log {log})")


def check(cell, netlist, hints, corners=("tt", "ss"), workers=None, out=ROOT / "build" / "fullswing",
          rules_dir=RULES):
    """Run the FS.1 bench of one cell and judge every gate node; out receives the run folders."""
    fraction = limit(rules_dir)
    hints = Path(hints)
    if hints.stem != cell:
        raise FullSwingError(f"{cell}: hint file {hints} belongs to another cell")
    try:
        spec = characterise.read_spec(cell, hints.parent)
        states = spec.legal_states()
    except (characterise.CharacteriseError, logic.LogicError) as error:
        raise FullSwingError(str(error)) from error
    for port, direction in spec.ports.items():
        if port in SUPPLIES and direction != "inout":
            raise FullSwingError(f"{hints}: supply {port} is {direction}, not inout")
    if not all(supply in spec.ports for supply in SUPPLIES):
        raise FullSwingError(f"{hints}: ports must include {' and '.join(SUPPLIES)}")

    circuit = read_netlist(netlist, cell)
    if set(circuit.ports) != set(spec.ports):
        raise FullSwingError(f"{cell}: extracted ports {circuit.ports} differ from {hints} ({list(spec.ports)})")
    gates = circuit.gate_nets()
    floating = circuit.floating(list(SUPPLIES) + spec.inputs)
    if floating:
        names = ", ".join(circuit.spelling[key] for key in floating)
        raise FullSwingError(f"{cell}: no channel or resistor path to a rail or input from gate net(s) "
                             f"{names}, so their DC level is undefined")
    corners = [c if isinstance(c, spice.Corner) else spice.corner(c) for c in corners]
    if not corners:
        raise FullSwingError(f"{cell}: no corner given")

    # decks
    jobs, layouts = [], []
    per_deck = states_per_deck(circuit)
    for corner in corners:
        for start in range(0, len(states), per_deck):
            chunk = states[start:start + per_deck]
            deck, names = bench_deck(circuit, corner, chunk, gates)
            folder = Path(out) / "run" / cell / corner.name / f"states_{start:05d}"
            jobs.append(spice.Job(f"{cell}/{corner.name}/fullswing/{start}", folder, deck, names))
            layouts.append((corner, chunk))

    readings = []
    outcomes = spice.run_all(jobs, workers or os.cpu_count() or 1)
    for job in jobs:
        fallback(job.name, Path(job.folder) / "ngspice.log")
    for (corner, chunk), results in zip(layouts, outcomes):
        for k, state in enumerate(chunk):
            for j, key in enumerate(gates):
                readings.append(Reading(circuit.spelling[key], tuple(state.items()), corner.name, corner.vdd,
                                        results[f"fs{k}_{j}"]))
    return Result(cell, fraction, corners, states, judge(readings))


def arguments(description, out, argv):
    """Command line of a DC bench over every state of the extracted cells."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", default=out)
    parser.add_argument("--rules", default=str(RULES))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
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
                           args.corners.split(","), args.workers, out, args.rules)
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

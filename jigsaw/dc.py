"""Every legal input state of a cell solved once at DC, in one ngspice session a cell and corner."""

import argparse
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cell as cells
from . import netlist as netlists
from . import spice

ROOT = Path(__file__).resolve().parent.parent
STATE = "state"
SUPPLY = "I(VDD)"                  # current the cell draws from its VDD pin, A
RESOLUTION_A = 1e-15               # least supply current that the operating point resolves
VECTORS_PER_PRINT = 24
DIGITS = 10                        # printed and written, so a hot line's last microvolts are kept
PRINTED = re.compile(r"^(\S+) = (\S+)$")
STATE_LINE = re.compile(r"^state (\d+) (\S+)$")


class DcError(Exception):
    pass


def state_text(state):
    pairs = state.items() if isinstance(state, dict) else state
    return ",".join(f"{pin}={level}" for pin, level in pairs) or "-"


def table_path(folder, cell, corner):
    return Path(folder) / f"{cell}.{corner}.tsv"


# TABLE
@dataclass
class Table:
    cell: str
    corner: spice.Corner
    netlist_hash: str
    inputs: list
    nets: list                     # net names as the netlist spells them
    rows: dict = field(default_factory=dict)   # state tuple -> (supply current A, [volts of each net])
    path: Path | None = None

    def __post_init__(self):
        self.index = {net.lower(): position for position, net in enumerate(self.nets)}

    def has(self, net):
        return net.lower() in self.index

    def volts(self, state, net):
        return self.rows[self.key(state)][1][self.index[net.lower()]]

    def supply(self, state):
        return self.rows[self.key(state)][0]

    def leakage_pw(self, state):
        """Power drawn from VDD in this state, pW."""
        current = self.supply(state)

        # A tie cell or a tap has no device with a drain-to-source voltage, and its solved current is noise of
        # either sign near 1e-17 A, which is taken as no leakage.
        if abs(current) < RESOLUTION_A:
            return 0.0
        if current < 0:
            raise DcError(f"{self.cell} at {self.corner.name} in state {state_text(self.key(state))}: "
                          f"{current:.3g} A flows back into VDD")
        return current * self.corner.vdd * 1e12

    def key(self, state):
        return tuple(state.items()) if isinstance(state, dict) else tuple(state)

    def text(self, source=""):
        corner = self.corner
        lines = [f"# written by python -m jigsaw.dc (make dc) from {source or 'the extracted netlist'}",
                 f"# cell {self.cell}",
                 f"# corner {corner.name} process {corner.process} vdd {corner.vdd:g} temp {corner.temp:g}",
                 f"# netlist sha256 {self.netlist_hash}",
                 "\t".join([STATE, SUPPLY] + self.nets)]
        for state, (amps, volts) in self.rows.items():
            values = [amps] + volts
            lines.append("\t".join([state_text(state)] + [f"{value:.{DIGITS}g}" for value in values]))
        return "\n".join(lines) + "\n"


def read(path, cell, corner, netlist=None, states=None, nets=()):
    """A DC table, refused with a message when it is missing, stale, garbled or short of what is asked.

    corner is a spice.Corner, netlist the extracted netlist the table must come from, states the
    input states (dicts) it must hold exactly, and nets the columns the reader needs.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DcError(f"{cell}: no DC table {path} ({error.strerror}); run make dc") from error
    lines = text.splitlines()
    header = {}
    position = 0
    while position < len(lines) and lines[position].startswith("#"):
        words = lines[position][1:].split()
        if words and words[0] in ("cell", "corner", "netlist"):
            header[words[0]] = words[1:]
        position += 1
    for key in ("cell", "corner", "netlist"):
        if key not in header:
            raise DcError(f"{path}: no '# {key}' line")

    # header
    if header["cell"] != [cell]:
        raise DcError(f"{path}: table of cell {' '.join(header['cell'])}, not {cell}")
    expected = [corner.name, "process", corner.process, "vdd", f"{corner.vdd:g}", "temp", f"{corner.temp:g}"]
    if header["corner"] != expected:
        raise DcError(f"{path}: corner line '{' '.join(header['corner'])}' is not corner {corner.name} "
                      f"({corner.process}, {corner.vdd:g} V, {corner.temp:g} C); run make dc")
    if len(header["netlist"]) != 2 or header["netlist"][0] != "sha256":
        raise DcError(f"{path}: garbled netlist line '{' '.join(header['netlist'])}'")
    digest = header["netlist"][1]
    if netlist is not None:
        try:
            current = netlists.digest(netlist)
        except netlists.NetlistError as error:
            raise DcError(f"{cell}: {error}") from error
        if current != digest:
            raise DcError(f"{path} was made from another netlist than {netlist}; run make dc")

    # columns
    if position >= len(lines):
        raise DcError(f"{path}: no column line")
    columns = lines[position].split("\t")
    if columns[:2] != [STATE, SUPPLY] or len(columns) < 3:
        raise DcError(f"{path}:{position + 1}: columns must start with {STATE}, {SUPPLY} and a net")
    names = columns[2:]
    if len({name.lower() for name in names}) != len(names) or not all(names):
        raise DcError(f"{path}:{position + 1}: a net column is empty or given twice")
    table = Table(cell, corner, digest, [], names, path=path)
    for net in nets:
        if not table.has(net):
            raise DcError(f"{path}: no column for net {net}")

    # rows
    for number in range(position + 2, len(lines) + 1):
        line = lines[number - 1]
        fields = line.split("\t")
        if len(fields) != len(columns):
            raise DcError(f"{path}:{number}: garbled line, {len(fields)} fields where the columns give {len(columns)}")
        state = read_state(fields[0], f"{path}:{number}")
        pins = [pin for pin, _ in state]
        if not table.rows:
            table.inputs = pins
        elif pins != table.inputs:
            raise DcError(f"{path}:{number}: state {fields[0]} names other inputs than {', '.join(table.inputs)}")
        if state in table.rows:
            raise DcError(f"{path}:{number}: state {fields[0]} is given twice")
        values = [finite(word, f"{path}:{number}: garbled line, cannot read '{word}'") for word in fields[1:]]
        table.rows[state] = (values[0], values[1:])
    if not table.rows:
        raise DcError(f"{path}: no state")

    if states is not None:
        wanted = [tuple(state.items()) for state in states]
        missing = [state for state in wanted if state not in table.rows]
        if missing:
            raise DcError(f"{path}: state {state_text(missing[0])} is missing ({len(missing)} of {len(wanted)}); "
                          f"run make dc")
        extra = [state for state in table.rows if state not in set(wanted)]
        if extra:
            raise DcError(f"{path}: state {state_text(extra[0])} is not a legal state of {cell}")
    return table


def finite(word, message):
    try:
        value = float(word)
    except ValueError:
        raise DcError(message) from None
    if not math.isfinite(value):
        raise DcError(message)
    return value


def read_state(text, where):
    if text == "-":
        return ()
    state = []
    for part in text.split(","):
        pin, equals, level = part.partition("=")
        if not pin or not equals or level not in ("0", "1"):
            raise DcError(f"{where}: garbled state '{text}'")
        state.append((pin, int(level)))
    return tuple(state)


def load(folder, spec, corner, netlist=None, nets=()):
    """The table of spec's cell at corner from folder, holding exactly its legal states."""
    try:
        states = spec.legal_states()
    except cells.CellError as error:
        raise DcError(str(error)) from error
    return read(table_path(folder, spec.name, corner.name), spec.name, corner, netlist, states, nets)


# DECK
def deck(circuit, spec, corner, states):
    """One copy of the cell whose input sources step through the states with alter and op.

    Returns the deck and the vector that gives each net's voltage.
    """
    safe = {key: f"n{index}" for index, key in enumerate(circuit.spelling)}
    lines = [f"* {circuit.name} DC states at {corner.name}", spice.header(corner).rstrip("\n"),
             f".subckt {circuit.name} {' '.join(safe[circuit.key(port)] for port in circuit.ports)}"]
    for element in circuit.elements:
        lines.append(" ".join([element.name] + [safe[node] for node in element.nodes] + element.rest))
    lines.append(".ends")

    # sources and the copy
    ports = {circuit.key(port) for port in circuit.ports}
    first = states[0]
    lines.append(f"vvdd {safe['vdd']} 0 {spice.number(corner.vdd)}")
    lines.append(f"vvss {safe['vss']} 0 0")
    for index, pin in enumerate(spec.inputs):
        lines.append(f"vin{index} {safe[pin.lower()]} 0 {spice.number(corner.vdd * first[pin])}")
    lines.append(f"x0 {' '.join(safe[circuit.key(port)] for port in circuit.ports)} {circuit.name}")
    vectors = {key: f"v({safe[key]})" if key in ports else f"v(x0.{safe[key]})" for key in circuit.spelling}

    control = [".control", "set num_threads=1", f"set numdgt={DIGITS}"]
    printed = list(vectors.values()) + ["i(vvdd)"]
    for k, state in enumerate(states):
        for index, pin in enumerate(spec.inputs):
            if k and state[pin] != states[k - 1][pin]:
                control.append(f"alter vin{index} dc={spice.number(corner.vdd * state[pin])}")
        control.append(f'echo "{spice.MARKER}state {state_text(state)}"')
        control.append("op")
        control.append(f'echo "state {k} $curplot" >> {spice.RESULTS}')
        for start in range(0, len(printed), VECTORS_PER_PRINT):
            control.append(f"print {' '.join(printed[start:start + VECTORS_PER_PRINT])} >> {spice.RESULTS}")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", vectors


def parse_results(text, name, states, vectors):
    """Rows of a table from the printed blocks, one a state; each op must have made a plot of its own."""
    wanted = list(vectors.values()) + ["i(vvdd)"]
    blocks, plots = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        heading = STATE_LINE.match(line)
        if heading:
            if int(heading.group(1)) != len(blocks) or len(blocks) == len(states):
                raise DcError(f"{name}: state {heading.group(1)} where state {len(blocks)} of {len(states)} "
                              f"comes next")
            if heading.group(2) in plots:
                raise DcError(f"{name}: no operating point in state {state_text(states[len(blocks)])}, "
                              f"the values are still those of {heading.group(2)}")
            plots.add(heading.group(2))
            blocks.append({})
            continue
        printed = PRINTED.match(line.strip())
        if not printed or not blocks:
            raise DcError(f"{name}: unparsed result line {number}: '{line}'")
        vector, word = printed.groups()
        state = state_text(states[len(blocks) - 1])
        blocks[-1][vector.lower()] = finite(word, f"{name}: {vector} is '{word}' in state {state}")
    if len(blocks) != len(states):
        raise DcError(f"{name}: {len(blocks)} of {len(states)} states were solved")
    rows = {}
    for state, block in zip(states, blocks):
        missing = [vector for vector in wanted if vector.lower() not in block]
        if missing:
            raise DcError(f"{name}: no value of {missing[0]} in state {state_text(state)}")
        rows[tuple(state.items())] = (-block["i(vvdd)"], [block[vector.lower()] for vector in vectors.values()])
    return rows


# RUN
def prepare(spec, netlist_path):
    try:
        circuit = netlists.read_netlist(netlist_path, spec.name)
        states = spec.legal_states()
    except (netlists.NetlistError, cells.CellError) as error:
        raise DcError(str(error)) from error
    if set(circuit.ports) != set(spec.ports):
        raise DcError(f"{spec.name}: extracted ports {circuit.ports} differ from the hint file's {list(spec.ports)}")
    if not all(supply in circuit.ports for supply in cells.SUPPLIES):
        raise DcError(f"{spec.name}: the extracted ports {circuit.ports} lack {' or '.join(cells.SUPPLIES)}")
    return circuit, states


def solve(specs, extracted, corners, out, workers=None):
    """Write the table of every cell at every corner; returns {(cell, corner name): Table}."""
    jobs, layouts = [], []
    for spec in specs:
        netlist_path = Path(extracted) / f"{spec.name}.spice"
        circuit, states = prepare(spec, netlist_path)
        try:
            digest = netlists.digest(netlist_path)
        except netlists.NetlistError as error:
            raise DcError(str(error)) from error
        for corner in corners:
            text, vectors = deck(circuit, spec, corner, states)
            folder = Path(out) / "run" / spec.name / corner.name
            jobs.append(spice.Job(f"{spec.name}/{corner.name}/dc", folder, text, raw=True))
            layouts.append((spec, circuit, corner, states, vectors, digest, netlist_path))

    # A stale table must not outlive a failed run, so every table of the run goes first.
    for spec, _, corner, *_ in layouts:
        table_path(out, spec.name, corner.name).unlink(missing_ok=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    joblist = Path(out) / "jobs.txt"
    joblist.write_text("")
    outcomes = spice.run_all(jobs, workers or len(os.sched_getaffinity(0)), joblist)
    tables = {}
    for job, (spec, circuit, corner, states, vectors, digest, netlist_path), text in zip(jobs, layouts, outcomes):
        rows = parse_results(text, job.name, states, vectors)
        table = Table(spec.name, corner, digest, list(spec.inputs), [circuit.spelling[key] for key in vectors], rows)
        path = table_path(out, spec.name, corner.name)
        path.write_text(table.text(str(netlist_path)))
        table.path = path
        tables[(spec.name, corner.name)] = table
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--corners", default=",".join(c.name for c in spice.corners()))
    parser.add_argument("--out", default="build/dc")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corners = [spice.corner(name) for name in args.corners.split(",")]
        specs = [cells.read_spec(name, args.cells_dir) for name in args.cells]
        tables = solve(specs, args.extracted, corners, args.out, args.workers)
    except (DcError, cells.CellError, spice.SimulationError) as error:
        print(f"error: {error}")
        return 1
    for (cell, corner), table in tables.items():
        print(f"{cell} {corner}: {len(table.rows)} states, {len(table.nets)} nets ({table.path})")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start_cpu.ru_utime) + (used.ru_stime - start_cpu.ru_stime)
    print(f"ngspice CPU {cpu / 60:.2f} core-min, wall {time.monotonic() - start_wall:.1f} s, {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Critical charge of every node of a cell: strikes, the class screen, the bisection and the bracket check."""

import argparse
import hashlib
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from . import cell as cells
from . import dc, sides, spice, sweep
from . import netlist as netlists
from . import onehot

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"
LOAD_CELL = "HV_INV_X1"
LOADS = 4                          # HV_INV_X1 inputs on each output
RISE_PS = 5.0
FALL_PS = 50.0
SCREEN_FC = 50.0
TOP_FC = 1024.0
STEPS = 10                         # bisection steps after both ends, 1 fC at the end
LEAD_NS = 1.0                      # quiet stretch before the strike, the 0 fC end
SLOT_NS = 3.0                      # from the strike to the end of its transient
FAILED_STRIKE = re.compile(r"in strike (\d+) on ")
INSIDE = "inside-signoff.txt"
CHUNK = 6                          # strikes an ngspice session
RECOVERED = 0.05                   # of VDD, every watched net back at its rail by the end
WIDENINGS = 6                      # confirmation runs that may widen a bracket
MARGIN_FC = 1.0                    # kept beyond each confirmed end, or MARGIN_SHARE of it where larger
MARGIN_SHARE = 0.01


class QcritError(Exception):
    pass


@dataclass(frozen=True)
class Steps:
    print_ns: float
    ceiling_ns: float
    options: str = ""


# Where a strike pulls a node far past the rails (1 pC pulls a floating stack node of BPC51_X1 to 15 V),
# ngspice can stop on a time step too small, with one setting or another and not always the same one. Such
# a strike is run again alone with the next setting, in this order.
ATTEMPTS = (
    Steps(0.001, 0.05),
    Steps(0.001, 0.001),
    Steps(0.01, 0.05),
    Steps(0.001, 0.005, "method=gear"),
    Steps(0.001, 0.001, "method=gear"),
    Steps(0.0001, 0.0002, "method=gear"),
)


# NETLIST KEYS
def subckt_text(text, name):
    """Lines of .subckt name through its .ends, stripped, so a record is tied to the circuit and not the file."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(line.strip())
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise QcritError(f"the netlist has no complete .subckt {name}")


def subckt_hash(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise QcritError(f"cannot read netlist {path}: {error.strerror}") from error
    return hashlib.sha256(subckt_text(text, name).encode()).hexdigest()


# STRIKES
@dataclass(frozen=True)
class Strike:
    node: str
    into: bool                     # charge into a low node, out of a high one
    charge_fc: float


@dataclass
class Response:
    upset: bool
    peak: float                    # largest move of an observed net, of VDD/2
    area: float                    # largest integral of that move, V ns

    def key(self):
        return (min(self.peak, 1.0), self.area)


def amplitude(charge_fc):
    """Peak scale of Q/(tf-tr)*(exp(-t/tf)-exp(-t/tr)), in A."""
    return charge_fc * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12)


def exp_values(charge_fc):
    # EXP with both delays equal is the double exponential itself
    return (f"0 {amplitude(charge_fc):.9g} {LEAD_NS:g}n {RISE_PS:g}p {LEAD_NS:g}n {FALL_PS:g}p")


@dataclass
class Setup:
    """One cell at one corner: its netlist, ports and what an upset is watched on."""
    spec: object
    ports: tuple
    load_ports: tuple
    corner: spice.Corner
    observed: list                 # nets watched: outputs and every 1-hot line
    groups: dict                   # 1-hot group -> lines
    restored: bool = True          # every watched net must be back at its rail by the end


def observed_name(net, spec):
    return f"out_{net.lower()}" if net in spec.outputs else f"xcell.{net.lower()}"


def wave_file(index):
    return f"wave_{index}.txt"


def deck(setup, state, strikes, includes, header_text, steps=None):
    """One cell in one input state and a source for each strike. Each strike is its own transient from
    its own operating point, with only its source on, so a strike that leaves a floating node charged
    does not reach the next one."""
    spec, vdd = setup.spec, setup.corner.vdd
    lines = [f"* {spec.name} strikes in state {dc.state_text(state)}", header_text.rstrip("\n")]
    lines += [f".include {path}" for path in includes]
    steps = steps or ATTEMPTS[0]
    options = sweep.PRESENT.options() + (f" {steps.options}" if steps.options else "")
    lines += [options, f"vdd vdd 0 {spice.number(vdd)}"]
    for pin, level in state:
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 {spice.number(level * vdd)}")
    lines.append(sweep.instance(spec, setup.ports, spec.inputs))

    # loads
    for output in spec.outputs:
        for copy in range(LOADS):
            pins = {"A": f"out_{output.lower()}", "Y": f"load_{output.lower()}_{copy}", "VDD": "vdd", "VSS": "0"}
            lines.append(f"xload_{output.lower()}_{copy} {' '.join(pins[port] for port in setup.load_ports)} "
                         f"{LOAD_CELL}")

    # strikes, every source off until its own transient
    for index, strike in enumerate(strikes):
        node = observed_name(strike.node, spec)
        ends = ("0", node) if strike.into else (node, "0")
        lines.append(f"istrike{index} {ends[0]} {ends[1]} exp({exp_values(0.0)})")
    vectors = " ".join(f"v({observed_name(net, spec)})" for net in setup.observed)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, strike in enumerate(strikes):
        if index:
            control.append(f"alter @istrike{index - 1}[exp] = [ {exp_values(0.0)} ]")
        control += [f"echo {spice.MARKER}strike {index} on {strike.node}, {strike.charge_fc:g} fC",
                    f"alter @istrike{index}[exp] = [ {exp_values(strike.charge_fc)} ]",
                    f"tran {steps.print_ns:g}n {LEAD_NS + SLOT_NS:g}n 0 {steps.ceiling_ns:g}n",
                    f"wrdata {wave_file(index)} {vectors}"]
    control += [f'echo "{sweep.DONE} 1" > {spice.RESULTS}', "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def wave_names(setup):
    return [f"v({observed_name(net, setup.spec)})" for net in setup.observed]


def judge(setup, wave):
    """The response to one strike, after the quiet stretch has shown every watched net at its rail."""
    vdd, half = setup.corner.vdd, setup.corner.vdd / 2
    names = wave_names(setup)
    time_ns = wave.time * 1e9
    quiet = (time_ns > 0.2 * LEAD_NS) & (time_ns < LEAD_NS)
    inside = time_ns >= LEAD_NS
    tail = time_ns >= LEAD_NS + 0.9 * SLOT_NS
    if not numpy.any(quiet) or not numpy.any(tail):
        raise QcritError(f"{wave.path}: no sample in the quiet stretch or at the end")
    levels = {}
    for net, name in zip(setup.observed, names):
        values = wave.columns[name][quiet]
        if numpy.ptp(values) > RECOVERED * vdd or min(abs(values[0]), abs(values[0] - vdd)) > RECOVERED * vdd:
            raise QcritError(f"{wave.path}: {net} does not hold a rail before the strike")
        levels[net] = values[0] > half

    upset, peak, area = False, 0.0, 0.0
    for net, name in zip(setup.observed, names):
        values = wave.columns[name]
        rail = vdd if levels[net] else 0.0
        moved = numpy.abs(values[inside] - rail)
        if setup.restored and numpy.any(numpy.abs(values[tail] - rail) > RECOVERED * vdd):
            raise QcritError(f"{wave.path}: {net} has not recovered {SLOT_NS:g} ns after the strike")
        peak = max(peak, float(moved.max()) / half)
        area = max(area, float(numpy.trapezoid(moved, time_ns[inside])))
        crossed = values[inside] < half if levels[net] else values[inside] > half
        if net in setup.spec.outputs and numpy.any(crossed):
            upset = True
    for lines in setup.groups.values():
        hot = sum((wave.columns[f"v({observed_name(line, setup.spec)})"][inside] > half).astype(int)
                  for line in lines)
        if numpy.any(hot != 1):
            upset = True
    return Response(upset, peak, area)


@dataclass
class Run:
    """One input state and its strikes, one ngspice session."""
    state: tuple
    strikes: list
    folder: Path
    responses: list = field(default_factory=list)
    cpu: float = 0.0


def session(setup, state, strikes, folder, includes, header_text, attempt=0):
    """(responses, ngspice CPU s) of strikes run in order in one ngspice session. A strike on which ngspice
    stops with a time step too small is run again alone with the next of ATTEMPTS, and the strikes after it
    in a session of their own."""
    text = deck(setup, state, strikes, includes, header_text, ATTEMPTS[attempt])
    job = spice.Job(f"{setup.spec.name}/{setup.corner.name}/{Path(folder).name}", folder, text,
                    expect=[sweep.DONE])
    try:
        spice.run(job)
        count, failed = len(strikes), None
    except spice.SimulationError as error:
        found = FAILED_STRIKE.search(str(error))
        if found is None or "too small" not in str(error).lower():
            raise
        count, failed = int(found.group(1)), error
        if attempt + 1 == len(ATTEMPTS):
            raise spice.SimulationError(f"{error} (every one of {len(ATTEMPTS)} step settings stopped)") from None
    responses = [judge(setup, sweep.read_wave(Path(folder) / wave_file(index), wave_names(setup)))
                 for index in range(count)]
    cpu = job.cpu
    if failed is not None:
        for part, following in ((strikes[count:count + 1], attempt + 1), (strikes[count + 1:], 0)):
            if part:
                more, seconds = session(setup, state, part, Path(folder) / f"try{following}_{count}", includes,
                                        header_text, following)
                responses += more
                cpu += seconds
    return responses, cpu


def run_all(setup, runs, includes, header_text, workers=None):
    """Every run, split into sessions of at most CHUNK strikes so that the pool stays busy."""
    parts = []
    for run in runs:
        for first in range(0, len(run.strikes), CHUNK):
            folder = run.folder if len(run.strikes) <= CHUNK else run.folder / f"part_{first // CHUNK}"
            parts.append((run, run.strikes[first:first + CHUNK], folder))
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(parts)))) as pool:
        futures = [pool.submit(session, setup, run.state, strikes, folder, includes, header_text)
                   for run, strikes, folder in parts]
        try:
            results = [future.result() for future in futures]
        except (spice.SimulationError, QcritError, sweep.SweepError):
            for future in futures:
                future.cancel()
            raise
    for run in runs:
        run.responses, run.cpu = [], 0.0
    for (run, _, _), (responses, cpu) in zip(parts, results):
        run.responses += responses
        run.cpu += cpu
    return runs


# SWITCH LEVEL
def switch_levels(circuit, fixed, start, limit=64):
    """Levels of every net with each MOSFET a switch, from the levels in start; a net that two fixed levels
    reach through on switches is None, one that none reaches keeps its level."""
    levels = dict(start)
    levels.update(fixed)
    devices = [element for element in circuit.elements if element.kind in ("nmos", "pmos")]
    for _ in range(limit):
        parent = {net: net for net in levels}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for device in devices:
            gate = levels.get(device.gate)
            if gate is None:
                continue
            if (device.kind == "nmos") == bool(gate):
                parent[root(device.nodes[0])] = root(device.nodes[2])
        driven = {}
        for net, level in fixed.items():
            group = root(net)
            driven[group] = level if driven.get(group, level) == level else None
        following = {net: (fixed[net] if net in fixed else driven.get(root(net), levels[net])) for net in levels}
        if following == levels:
            return levels
        levels = following
    raise QcritError(f"{circuit.name}: the switch-level levels did not settle in {limit} passes")


def node_classes(setup, circuit, table, states, nodes):
    """(node, state) -> class key: the node's level, the on and off pattern of the devices on its drain or
    source, the level and device pattern of every net across a channel from it and of the nets on either side
    of every pass device that it gates, and whether forcing it to the other level moves an output or breaks a
    1-hot group."""
    vdd = setup.corner.vdd
    supplies = {"vdd": True, "vss": False}
    devices = [element for element in circuit.elements if element.kind in ("nmos", "pmos")]
    near = nearby_nets(circuit, nodes)
    classes = {}
    for state in states:
        start = {net: table.volts(state, circuit.spelling[net]) > vdd / 2 for net in circuit.spelling}
        pattern = lambda net: tuple((device.name, (device.kind == "nmos") == start[device.gate])
                                    for device in devices if net in (device.nodes[0], device.nodes[2]))
        fixed = dict(supplies)
        fixed.update({pin.lower(): bool(level) for pin, level in state})
        settled = switch_levels(circuit, fixed, start)
        wrong = [circuit.spelling[net] for net in settled if settled[net] != start[net]]
        if wrong:
            raise QcritError(f"{setup.spec.name}: the switch-level levels differ from the DC table in state "
                             f"{dc.state_text(state)} on {', '.join(sorted(wrong)[:5])}")
        for node in nodes:
            key = node.lower()
            forced = dict(fixed)
            forced[key] = not start[key]
            # a forced level that keeps a pass-gate loop from settling counts as sensitised
            try:
                moved = switch_levels(circuit, forced, start)
            except QcritError:
                moved = None
            sensitised = moved is None or any(moved[output.lower()] != start[output.lower()]
                                              for output in setup.spec.outputs)
            for lines in setup.groups.values() if moved is not None else ():
                hot = [moved[line.lower()] for line in lines]
                sensitised |= None in hot or sum(hot) != 1
            # A flipped select turns on the other leg of its mux, and the data levels and how strongly each
            # leg is driven decide whether the held level wins that contention. A net across a channel
            # restores the node or fights the strike, as its own drive allows.
            nearby = tuple(sorted((net, start[net], pattern(net)) for net in near[key]))
            classes[(node, state)] = (start[key], pattern(key), nearby, sensitised)
    return classes


def nearby_nets(circuit, nodes):
    """node -> the nets across a channel from it and on either side of every pass device that it gates, the
    supplies and the node itself aside."""
    supplies = {"vdd", "vss"}
    found = {node.lower(): set() for node in nodes}
    for device in circuit.elements:
        if device.kind not in ("nmos", "pmos"):
            continue
        ends = {device.nodes[0], device.nodes[2]}
        for end in ends & set(found):
            found[end] |= ends
        if device.gate in found and not ends & supplies:
            found[device.gate] |= ends
    return {node: nets - supplies - {node} for node, nets in found.items()}


def representatives(classes, states, nodes):
    """One state for each class of each node, chosen so that few states cover every class: the state
    that covers most classes not yet covered goes first, the earlier state on a tie."""
    uncovered = {(node, classes[(node, state)]) for node in nodes for state in states}
    chosen = {}
    while uncovered:
        best, best_cover = None, []
        for state in states:
            cover = [(node, classes[(node, state)]) for node in nodes if (node, classes[(node, state)]) in uncovered]
            if len(cover) > len(best_cover):
                best, best_cover = state, cover
        for item in best_cover:
            uncovered.discard(item)
            chosen.setdefault(best, []).append(item[0])
    return chosen


def weakest(results):
    """The (state, response) of the largest response, the first of equals in the order given."""
    if not results:
        raise QcritError("no screen result to pick from")
    best = results[0]
    for item in results[1:]:
        if item[1].key() > best[1].key():
            best = item
    return best


# RECORD
@dataclass(frozen=True)
class Node:
    name: str
    state: tuple
    level: int                     # DC level of the node in that state
    held_fc: float                 # the node holds this charge
    upset_fc: float | None         # and this charge upsets it; None when no charge up to TOP_FC does
    classes: int = 0               # classes screened
    bisected: int = 0              # classes bisected, of which the state is the least


@dataclass
class Record:
    cell: str
    corner: str
    netlist: str                   # sha256 of the cell's subckt
    load: str                      # sha256 of the load cell's subckt
    nodes: list
    source: str = ""

    def least(self):
        return min(self.nodes, key=lambda node: (node.held_fc, node.name))


def record_path(folder, cell):
    return Path(folder) / f"{cell}.toml"


def state_words(state):
    return dc.state_text(state)


def write(record, path):
    lines = [f"# written by python -m jigsaw.qcrit screen (make qcrit-screen) from {record.source}",
             f'cell = "{record.cell}"', f'corner = "{record.corner}"', f'netlist = "{record.netlist}"',
             f'load = "{record.load}"', f"loads = {LOADS}", f"rise_ps = {RISE_PS:g}", f"fall_ps = {FALL_PS:g}"]
    for node in record.nodes:
        lines += ["", "[[node]]", f'name = "{node.name}"', f'state = "{state_words(node.state)}"',
                  f"level = {node.level}", f"classes = {node.classes}", f"bisected = {node.bisected}",
                  f"held_fc = {node.held_fc:g}"]
        if node.upset_fc is not None:
            lines.append(f"upset_fc = {node.upset_fc:g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read(path, cell, inputs=None):
    """A record, refused when it is missing, garbled, of another cell or of another bench."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise QcritError(f"{cell}: no critical-charge record {path} ({error.strerror}); run make qcrit-screen") \
            from error
    except tomllib.TOMLDecodeError as error:
        raise QcritError(f"{path}: {error}") from error
    try:
        if data["cell"] != cell:
            raise QcritError(f"{path}: record of cell {data['cell']}, not {cell}")
        bench = {"corner": CORNER, "loads": LOADS, "rise_ps": RISE_PS, "fall_ps": FALL_PS}
        for key, value in bench.items():
            if data[key] != value:
                raise QcritError(f"{path}: {key} is {data[key]!r}, the bench uses {value!r}")
        nodes = []
        for row in data["node"]:
            state = parse_state(row["state"], path, inputs)
            held, upset = float(row["held_fc"]), row.get("upset_fc")
            upset = None if upset is None else float(upset)
            if row["level"] not in (0, 1) or held < 0 or (upset is not None and upset <= held) \
                    or (upset is None and held < TOP_FC):
                raise QcritError(f"{path}: node {row['name']} has a garbled level or interval")
            nodes.append(Node(str(row["name"]), state, row["level"], held, upset, int(row.get("classes", 0)),
                              int(row.get("bisected", 0))))
        if not nodes or len({node.name for node in nodes}) != len(nodes):
            raise QcritError(f"{path}: no node, or a node given twice")
        return Record(cell, CORNER, str(data["netlist"]), str(data["load"]), nodes)
    except (KeyError, TypeError, ValueError) as error:
        raise QcritError(f"{path}: garbled record ({error!r})") from error


def parse_state(text, path, inputs):
    try:
        pairs = sides.parse_side(text, path)
    except sides.SidesError as error:
        raise QcritError(str(error)) from None
    # a tie cell has no input, so its one state is '-'
    if (not pairs and (inputs is None or list(inputs))) or (inputs is not None and [pin for pin, _ in pairs] != list(inputs)):
        raise QcritError(f"{path}: state '{text}' does not give the inputs {', '.join(inputs or ())} in order")
    return pairs


# CELL SET-UP
def setup_of(spec, netlist_path, load_path, corner, cells_dir):
    ports = spice.subckt_ports(netlist_path, spec.name)
    load_ports = spice.subckt_ports(load_path, LOAD_CELL)
    if sorted(load_ports) != ["A", "VDD", "VSS", "Y"]:
        raise QcritError(f"{LOAD_CELL} has ports {load_ports}, the load needs A, Y, VDD and VSS")
    hints = Path(cells_dir) / f"{spec.name}.toml"
    try:
        groups = onehot.read_groups(hints) if "[onehot]" in hints.read_text() else {}
    except (OSError, onehot.OneHotError) as error:
        raise QcritError(f"{spec.name}: {error}") from error
    observed = list(spec.outputs) + [line for lines in groups.values() for line in lines]
    return Setup(spec, ports, load_ports, corner, observed, groups)


def struck_nodes(spec, circuit):
    """Every net but the rails and the inputs, outputs first."""
    skip = {name.lower() for name in spec.inputs + list(cells.SUPPLIES)}
    inner = sorted(circuit.spelling[key] for key in circuit.spelling
                   if key not in skip and circuit.spelling[key] not in spec.outputs)
    return list(spec.outputs) + inner


# SCREEN AND BISECTION
def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def screen_cell(name, out, cells_dir, extracted, dc_dir, workers, log):
    spec = cells.read_spec(name, cells_dir)
    corner = spice.corner(CORNER)
    netlist_path = Path(extracted) / f"{name}.spice"
    load_path = Path(extracted) / f"{LOAD_CELL}.spice"
    circuit = netlists.read_netlist(netlist_path, name)
    setup = setup_of(spec, netlist_path, load_path, corner, cells_dir)
    states = [tuple(state.items()) for state in spec.legal_states()]
    table = dc.load(dc_dir, spec, corner, netlist_path)
    nodes = struck_nodes(spec, circuit)
    includes = [netlist_path.resolve(), load_path.resolve()] if name != LOAD_CELL else [netlist_path.resolve()]
    header_text = spice.header(corner, reltol=sweep.PRESENT.reltol)
    run_dir = Path(out) / "run" / name
    cpu = 0.0

    # classes and the screen
    classes = node_classes(setup, circuit, table, states, nodes)
    chosen = representatives(classes, states, nodes)
    level = {(node, state): classes[(node, state)][0] for node, state in classes}
    runs = []
    for index, (state, struck) in enumerate(chosen.items()):
        strikes = [Strike(node, not level[(node, state)], SCREEN_FC) for node in struck]
        runs.append(Run(state, strikes, run_dir / f"screen_{index}"))
    run_all(setup, runs, includes, header_text, workers)
    cpu += sum(run.cpu for run in runs)
    screened = {node: [] for node in nodes}
    for run in runs:
        for strike, response in zip(run.strikes, run.responses):
            screened[strike.node].append((run.state, response))
    count = {node: len({classes[(node, state)] for state in states}) for node in nodes}
    strikes = sum(len(run.strikes) for run in runs)
    log(f"{name}: {len(nodes)} nodes, {sum(count.values())} classes, screen of {strikes} strikes in {len(runs)} "
        f"input states")

    # bisection in every class in which a forced flip moves an output or breaks a 1-hot group, and in the
    # weakest screened state, the nodes of one state in one transient a step; each node keeps its least
    targets = bisection_targets(classes, chosen, {node: weakest(screened[node])[0] for node in nodes})
    into = {(node, state): not level[(node, state)] for state, group in targets.items() for node in group}
    low, high, seconds = bisect(setup, targets, into, includes, header_text, run_dir, workers)
    cpu += seconds
    bisected = sum(len(group) for group in targets.values())
    log(f"{name}: bisection of {bisected} classes done")

    record = Record(name, CORNER, subckt_hash(netlist_path, name), subckt_hash(load_path, LOAD_CELL), [],
                    source=f"{relative(netlist_path)} and {relative(load_path)}")
    for node in nodes:
        states = [state for state, group in targets.items() if node in group]
        state = least_state(node, states, low, high)
        held = TOP_FC if high[(node, state)] is None else low[(node, state)]
        record.nodes.append(Node(node, state, int(level[(node, state)]), held, high[(node, state)], count[node],
                                 len(states)))

    # A strike that needs hundreds of fC moves the outputs by about 1.5 mV a fC, which is the size of the
    # differences between one deck and another, so each bracket is confirmed in the deck that CI runs and
    # widened where it breaks, by one step and then twice as much each time. The record then keeps a margin
    # beyond the confirmed ends, and CI strikes at the recorded ends.
    step = TOP_FC / 2 ** STEPS
    for widening in range(WIDENINGS + 1):
        broken = bracket(setup, record, includes, header_text, run_dir / f"confirm_{widening}", workers)
        cpu += broken.cpu
        if not broken.items:
            break
        if widening == WIDENINGS:
            raise QcritError(f"{name}: brackets still broken after {WIDENINGS} widenings: "
                             + "; ".join(broken.items))
        record.nodes = [widen(node, broken, step * 2 ** widening) for node in record.nodes]
        log(f"{name}: bracket widened on {', '.join(sorted(broken.nodes))}")
    record.nodes = [with_margin(node) for node in record.nodes]
    final = bracket(setup, record, includes, header_text, run_dir / "recorded", workers)
    cpu += final.cpu
    if final.items:
        raise QcritError(f"{name}: the recorded brackets break: {'; '.join(final.items)}")
    log(f"{name}: {cpu / 60:.1f} core-min of ngspice")
    return record, cpu


def bisection_targets(classes, chosen, weakest_states):
    """state -> nodes to bisect in it: the state chosen for each class of a node in which the node is
    sensitised, and the node's weakest screened state, in the order of chosen."""
    targets = {}
    for state, struck in chosen.items():
        for node in struck:
            if classes[(node, state)][-1]:
                targets.setdefault(state, []).append(node)
    for node, state in weakest_states.items():
        if node not in targets.get(state, []):
            targets.setdefault(state, []).append(node)
    return targets


def least_state(node, states, low, high):
    """Of the states in which the node was bisected, the one that upsets at the least charge, then the one
    that holds the least; the first of equals stays. low and high are keyed by (node, state)."""
    if not states:
        raise QcritError(f"{node} was bisected in no state")

    def charge(state):
        upset = high[(node, state)]
        return (upset is None, TOP_FC if upset is None else upset, low[(node, state)])
    return min(states, key=charge)


def widen(node, broken, by):
    if node.name not in broken.nodes:
        return node
    held = max(0.0, node.held_fc - by) if node.name in broken.held else node.held_fc
    upset = node.upset_fc + by if node.name in broken.upset and node.upset_fc is not None else node.upset_fc
    return replace(node, held_fc=held, upset_fc=upset)


def margin(charge_fc):
    return max(MARGIN_FC, MARGIN_SHARE * charge_fc)


def with_margin(node):
    """The confirmed bracket widened by the margin on each end; a node that held TOP_FC keeps it."""
    if node.upset_fc is None:
        return node
    return replace(node, held_fc=max(0.0, node.held_fc - margin(node.held_fc)),
                   upset_fc=node.upset_fc + margin(node.upset_fc))


def bisect(setup, groups, into, includes, header_text, folder, workers=None):
    """(held, upset, ngspice CPU s), each keyed by (node, state): each node of groups (state -> nodes) struck
    at TOP_FC in that state, then STEPS halvings of its interval; a node that holds TOP_FC has no upset
    charge (None). into is keyed by (node, state) too."""
    keys = [(node, state) for state, group in groups.items() for node in group]
    low = {key: 0.0 for key in keys}
    high = {key: None for key in keys}
    charge = {key: TOP_FC for key in keys}
    cpu = 0.0
    for step in range(STEPS + 1):
        runs = [Run(state, [Strike(node, into[(node, state)], charge[(node, state)]) for node in group],
                    Path(folder) / f"bisect_{index}_{step}") for index, (state, group) in enumerate(groups.items())]
        run_all(setup, runs, includes, header_text, workers)
        cpu += sum(run.cpu for run in runs)
        for run in runs:
            for strike, response in zip(run.strikes, run.responses):
                if response.upset:
                    high[(strike.node, run.state)] = strike.charge_fc
                else:
                    low[(strike.node, run.state)] = strike.charge_fc
        charge = {key: (low[key] + high[key]) / 2 for key in keys if high[key] is not None}
        groups = {state: [node for node in group if (node, state) in charge] for state, group in groups.items()}
        groups = {state: group for state, group in groups.items() if group}
        if not groups:
            break
    return low, high, cpu


@dataclass
class Broken:
    items: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    held: set = field(default_factory=set)
    upset: set = field(default_factory=set)
    cpu: float = 0.0
    transients: int = 0


def bracket(setup, record, includes, header_text, folder, workers):
    """Each node struck at both ends of its interval in its recorded state: it must hold at the lower end
    and upset at the upper one. A node that held everything up to TOP_FC is struck once."""
    groups = {}
    for node in record.nodes:
        groups.setdefault(node.state, []).append(node)
    runs = []
    for index, (state, nodes) in enumerate(groups.items()):
        strikes = []
        for node in nodes:
            into = not node.level
            if node.held_fc > 0:
                strikes.append(Strike(node.name, into, node.held_fc))
            if node.upset_fc is not None:
                strikes.append(Strike(node.name, into, node.upset_fc))
        runs.append(Run(state, strikes, Path(folder) / f"state_{index}"))
    run_all(setup, runs, includes, header_text, workers)
    broken = Broken(cpu=sum(run.cpu for run in runs), transients=len(runs))
    bounds = {node.name: node for node in record.nodes}
    for run in runs:
        for strike, response in zip(run.strikes, run.responses):
            node = bounds[strike.node]
            is_upper = node.upset_fc is not None and strike.charge_fc == node.upset_fc
            if is_upper and not response.upset:
                broken.items.append(f"{node.name} holds {strike.charge_fc:g} fC")
                broken.nodes.add(node.name)
                broken.upset.add(node.name)
            elif not is_upper and response.upset:
                broken.items.append(f"{node.name} upsets at {strike.charge_fc:g} fC")
                broken.nodes.add(node.name)
                broken.held.add(node.name)
    return broken


# CI CHECK
def check_record(name, record_file, netlist_path, header_path, folder, cells_dir, workers=None):
    """The bracket check of one cell under signoff: the figures it prints, or QcritError."""
    spec = cells.read_spec(name, cells_dir)
    corner = spice.corner(CORNER)
    record = read(record_file, name, spec.inputs)
    if subckt_hash(netlist_path, name) != record.netlist:
        raise QcritError(f"{name}: {record_file} was screened on another netlist of {name}; "
                         f"run make qcrit-screen and commit {record_file}")
    if subckt_hash(netlist_path, LOAD_CELL) != record.load:
        raise QcritError(f"{name}: {record_file} was screened with another {LOAD_CELL}; "
                         f"run make qcrit-screen and commit {record_file}")
    circuit = netlists.parse(Path(netlist_path).read_text(), netlist_path)[name]
    setup = setup_of(spec, netlist_path, netlist_path, corner, cells_dir)
    missing = [node for node in struck_nodes(spec, circuit) if node not in {n.name for n in record.nodes}]
    if missing:
        raise QcritError(f"{name}: {record_file} has no figure for {', '.join(missing)}; run make qcrit-screen")
    header_text = f".include {Path(header_path).resolve()}\n.option reltol={sweep.PRESENT.reltol:g}\n"
    broken = bracket(setup, record, [Path(netlist_path).resolve()], header_text, folder, workers)
    if broken.items:
        raise QcritError(f"{name}: broken brackets: {'; '.join(broken.items)}")
    return record, broken


# DRIVER
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    screen = commands.add_parser("screen", help="classes, screen and bisection; writes qcrit/NAME.toml")
    screen.add_argument("cells", nargs="+")
    screen.add_argument("--out", default=str(ROOT / "qcrit"))
    screen.add_argument("--run", default=str(ROOT / "build" / "qcrit"))
    screen.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    screen.add_argument("--dc", default=str(ROOT / "build" / "dc"))
    screen.add_argument("--workers", type=int, default=None)
    check = commands.add_parser("check", help="the bracket check of one cell, as a signoff bench command")
    check.add_argument("cell")
    check.add_argument("--record", default=None)
    check.add_argument("--workers", type=int, default=None)
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)

    if args.command == "screen":
        start = time.perf_counter()
        for name in args.cells:
            try:
                record, cpu = screen_cell(name, args.run, args.cells_dir, args.extracted, args.dc, args.workers,
                                          lambda line: print(line, flush=True))
            except (QcritError, spice.SimulationError, sweep.SweepError, dc.DcError, cells.CellError,
                    netlists.NetlistError) as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            write(record, record_path(args.out, name))
            least = record.least()
            print(f"{name}: least {least.held_fc:g} fC held at {least.name}, {cpu / 60:.1f} core-min, "
                  f"{time.perf_counter() - start:.0f} s of wall time")
        return 0

    # signoff runs this in its run folder with its header and netlist
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist_path, header_path = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; the check runs as a signoff bench", file=sys.stderr)
        return 1
    if corner != CORNER:
        print(f"error: the critical charge is judged at {CORNER}, not {corner}", file=sys.stderr)
        return 1
    record_file = args.record or str(record_path(ROOT / "qcrit", args.cell))
    start = time.perf_counter()
    try:
        record, broken = check_record(args.cell, record_file, netlist_path, header_path, folder / "brackets",
                                      args.cells_dir, args.workers)
    except (QcritError, spice.SimulationError, sweep.SweepError, cells.CellError, netlists.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # the stage table shows this check beside its budget, inside signoff's own row
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = own.ru_utime + own.ru_stime + broken.cpu
    with open(ROOT / "build" / INSIDE, "a") as record_times:
        record_times.write(f"qcrit-{args.cell} {time.perf_counter() - start:.1f} s {cpu:.1f} s exit 0\n")
    least = record.least()
    print(f"least_held_fc = {least.held_fc:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

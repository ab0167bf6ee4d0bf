"""Liberty and Verilog of every cell, characterised on the netlist that signoff extract writes."""

import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import dc, lef, liberty, logic, spice, verilog
from .cell import CellError, CellSpec, read_spec
from .liberty import Table

ROOT = Path(__file__).resolve().parent.parent

# GRID AND LIMITS
SLEW_NS = (0.02, 2.5)              # input transition, 20% to 80%
LOAD_PF = (0.001, 0.25)
START_POINTS = 4
MAX_POINTS = 12                    # per axis; the grid search stops with an error past this
MAX_COPIES = 24                    # copies of the cell in one deck
GRID_ERROR_PCT = 5.0               # interpolation error allowed between points ...
GRID_ERROR_PS = 2.0                # ... or this, whichever is larger
SETTLE_FRACTION = 0.01             # output within 1% of its rail before the next edge
START_NS = 0.5
CLASS_TOLERANCE = 0.10
SLEW_SPAN = 0.6                    # 20% to 80% of a straight ramp

# Steps are left to the truncation-error control, with trtol tightened from 7 to 1. Against a
# fixed 1 ps step this keeps delays within 0.3 ps and transitions within 1 ps at a 25th of the cost.
ACCURACY = ".option trtol=1"
STEP_NS = 0.01
MAX_STEP_NS = 0.05


class CharacteriseError(Exception):
    pass


# ARCS
@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: logic.SideState

    @property
    def sense(self):
        return self.side.sense

    def label(self):
        side = "".join(f"_{name}{level}" for name, level in self.side.values)
        return f"{self.pin}_{self.output}{side}"


@dataclass(frozen=True)
class Copy:
    arc: Arc
    load: float                    # pF


@dataclass
class Point:
    delay_rise: float              # ns, output rising
    delay_fall: float
    transition_rise: float
    transition_fall: float
    energy_rise: float             # pJ drawn from VDD over the output-rising window, less leakage and load
    energy_fall: float
    charge_rise: float             # pC into the input pin over its rising edge
    charge_fall: float


def ramp_ns(slew):
    return slew / SLEW_SPAN


def times(slew, window):
    ramp = ramp_ns(slew)
    second = START_NS + ramp + window
    return START_NS, second, second + ramp + window


def arc_deck(spec, ports, netlist, corner, copies, slews):
    """A deck with one copy of the cell for each load, run once for each input slew."""
    vdd = corner.vdd
    lines = [f"* {spec.name} arcs at {corner.name}", spice.header(corner), f".include {Path(netlist).resolve()}",
             ACCURACY, ".param tramp=1n tsecond=10n", f"vhigh high 0 {spice.number(vdd)}"]
    ramp_time = f"{{{START_NS}n+tramp}}"
    for k, copy in enumerate(copies):
        arc = copy.arc
        lines.append(f"vdd{k} vdd{k} 0 {spice.number(vdd)}")
        lines.append(f"vin{k} in{k} 0 pwl(0 0 {START_NS}n 0 {ramp_time} {spice.number(vdd)} "
                     f"{{tsecond}} {spice.number(vdd)} {{tsecond+tramp}} 0)")
        nodes = []
        side = arc.side.as_dict()
        for port in ports:
            if port == "VDD":
                nodes.append(f"vdd{k}")
            elif port == "VSS":
                nodes.append("0")
            elif port == arc.pin:
                nodes.append(f"in{k}")
            elif port in side:
                nodes.append("high" if side[port] else "0")
            elif port == arc.output:
                nodes.append(f"out{k}")
            elif spec.ports.get(port) == "output":
                nodes.append(f"side{k}_{port}")
            else:
                raise CharacteriseError(f"{spec.name}: extracted port {port} is not in cells/{spec.name}.toml")
        lines.append(f"x{k} {' '.join(nodes)} {spec.name}")
        lines.append(f"cload{k} out{k} 0 {spice.number(copy.load)}p")
        for port in spec.outputs:
            if port != arc.output:
                lines.append(f"cside{k}_{port} side{k}_{port} 0 {spice.number(LOAD_PF[0])}p")

    control, names = [".control", "set num_threads=1"], []
    middle, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for j, slew in enumerate(slews):
        first, second, stop = times(slew, spec.window_ns)
        ramp = ramp_ns(slew)
        control += [f"alterparam tramp={spice.number(ramp)}n", f"alterparam tsecond={spice.number(second)}n",
                    "reset", f"tran {STEP_NS:g}n {spice.number(stop + 0.01)}n 0 {MAX_STEP_NS:g}n"]
        for k, copy in enumerate(copies):
            rising_first = copy.arc.sense == "positive_unate"
            out = f"v(out{k})"
            edge_one, edge_two = ("rise", "fall") if rising_first else ("fall", "rise")
            tag = f"{k}_{j}"
            measures = {
                f"d1_{tag}": f"trig v(in{k}) val={middle:g} rise=1 targ {out} val={middle:g} {edge_one}=1",
                f"d2_{tag}": f"trig v(in{k}) val={middle:g} td={second:g}n fall=1 targ {out} val={middle:g} td={second:g}n {edge_two}=1",
                f"t1_{tag}": transition(out, edge_one, low, high, 0),
                f"t2_{tag}": transition(out, edge_two, low, high, second),
                f"q1_{tag}": f"integ i(vin{k}) from={first:g}n to={second:g}n",
                f"q2_{tag}": f"integ i(vin{k}) from={second:g}n to={stop:g}n",
                f"e1_{tag}": f"integ i(vdd{k}) from={first:g}n to={second:g}n",
                f"e2_{tag}": f"integ i(vdd{k}) from={second:g}n to={stop:g}n",
                f"v1_{tag}": f"find {out} at={second:g}n",
                f"v2_{tag}": f"find {out} at={stop:g}n",
            }
            for name, text in measures.items():
                control.append(f"meas tran {name} {text}")
            control.append(spice.echo(measures).rstrip("\n"))
            names += list(measures)
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def transition(node, edge, low, high, after):
    delay = f" td={after:g}n" if after else ""
    if edge == "rise":
        return f"trig {node} val={low:g}{delay} rise=1 targ {node} val={high:g}{delay} rise=1"
    return f"trig {node} val={high:g}{delay} fall=1 targ {node} val={low:g}{delay} fall=1"


# MEASURED POINTS
def settled(value, rail, vdd, where):
    if abs(value - rail) > SETTLE_FRACTION * vdd:
        raise CharacteriseError(f"{where}: output at {value:.4g} V, not within {SETTLE_FRACTION:.0%} of "
                                f"{rail:g} V before the next edge; raise window_ns")


def point(results, k, j, copy, vdd, leak_high_pw, leak_low_pw, window, where):
    """Turn one copy's measures at one slew into a Point; leakage is of the state after each edge."""
    tag = f"{k}_{j}"
    ns, pc = 1e9, 1e12
    rising_first = copy.arc.sense == "positive_unate"
    settled(results[f"v1_{tag}"], vdd if rising_first else 0.0, vdd, where)
    settled(results[f"v2_{tag}"], 0.0 if rising_first else vdd, vdd, where)
    d1, d2 = results[f"d1_{tag}"] * ns, results[f"d2_{tag}"] * ns
    t1, t2 = results[f"t1_{tag}"] * ns, results[f"t2_{tag}"] * ns

    # supply charge to energy
    e1 = -results[f"e1_{tag}"] * vdd * pc
    e2 = -results[f"e2_{tag}"] * vdd * pc
    e1 -= leak_high_pw * 1e-12 * window * 1e-9 * pc
    e2 -= leak_low_pw * 1e-12 * window * 1e-9 * pc
    load_energy = copy.load * vdd * vdd
    if rising_first:
        e1 -= load_energy
    else:
        e2 -= load_energy

    q_rise, q_fall = -results[f"q1_{tag}"] * pc, results[f"q2_{tag}"] * pc
    if rising_first:
        return Point(d1, d2, t1, t2, e1, e2, q_rise, q_fall)
    return Point(d2, d1, t2, t1, e2, e1, q_rise, q_fall)


@dataclass
class Context:
    spec: CellSpec
    ports: list
    netlist: Path
    corner: spice.Corner
    run_dir: Path
    leakage: dict = field(default_factory=dict)    # input state tuple -> pW
    jobs_done: int = 0


def state_key(values):
    return tuple(sorted(values.items()))


def simulate(context, copies, slews, label, workers=None, joblist=None):
    """Points for every copy and slew. Copies are split into decks of at most MAX_COPIES, and slews among
    jobs, so that each process loops over several slews of a deck that stays small."""
    spec, corner = context.spec, context.corner
    workers = workers or len(os.sched_getaffinity(0))
    batches = [copies[i:i + MAX_COPIES] for i in range(0, len(copies), MAX_COPIES)]
    chunks = max(1, min(len(slews), -(-workers // len(batches))))
    groups = [slews[i::chunks] for i in range(chunks)]
    jobs, layouts = [], []
    for b, batch in enumerate(batches):
        for g, group in enumerate(groups):
            deck, names = arc_deck(spec, context.ports, context.netlist, corner, batch, group)
            part = f"{g}" if len(batches) == 1 else f"{b}_{g}"
            folder = context.run_dir / f"{label}_{context.jobs_done:03d}_{part}"
            jobs.append(spice.Job(f"{spec.name}/{corner.name}/{label}/{part}", folder, deck, names))
            layouts.append((batch, group))
    context.jobs_done += 1
    outcomes = spice.run_all(jobs, workers, joblist)
    points = {}
    for job, (batch, group), results in zip(jobs, layouts, outcomes):
        for j, slew in enumerate(group):
            for k, copy in enumerate(batch):
                arc = copy.arc
                side = arc.side.as_dict()
                high = context.leakage[state_key({**side, arc.pin: 1})]
                low = context.leakage[state_key({**side, arc.pin: 0})]
                where = f"{job.name} slew {slew:g} ns load {copy.load:g} pF"
                points[(copy, slew)] = point(results, k, j, copy, corner.vdd, high, low,
                                             ramp_ns(slew) + spec.window_ns, where)
    return points


def read_leakage(contexts, folder):
    """leakage_power of every legal state from the DC tables, each output checked against its function."""
    for context in contexts:
        spec, corner = context.spec, context.corner
        try:
            table = dc.load(folder, spec, corner, context.netlist, spec.outputs)
        except dc.DcError as error:
            raise CharacteriseError(str(error)) from error
        for state in spec.legal_states():
            context.leakage[state_key(state)] = table.leakage_pw(state)
            for output, function in spec.functions.items():
                level = table.volts(state, output)
                expected = function(state) * corner.vdd
                if abs(level - expected) > 0.1 * corner.vdd:
                    raise CharacteriseError(f"{spec.name}/{corner.name}: {output} is at {level:.3g} V in state "
                                            f"{dc.state_text(state)}, the function gives {expected:g} V")


# SIDE STATES
def arcs_of(spec):
    found = {}
    for output, function in spec.functions.items():
        for pin in function.names:
            states = [s for s in logic.side_states(function, spec.inputs, pin)
                      if spec.legal is None or all(spec.legal({**s.as_dict(), pin: level}) for level in (0, 1))]
            if states:
                found[(pin, output)] = states
    return found


def choose_classes(context, arcs, slew, load, workers=None, joblist=None):
    """One-point sweep over the side states of every arc; classes and their slowest states."""
    copies = [Copy(Arc(pin, output, state), load) for (pin, output), states in arcs.items()
              for state in states if len(states) > 1]
    delays = {}
    if copies:
        points = simulate(context, copies, [slew], "sides", workers, joblist)
        delays = {copy.arc: (points[(copy, slew)].delay_rise, points[(copy, slew)].delay_fall) for copy in copies}
    classes = {}
    for (pin, output), states in arcs.items():
        if len(states) == 1:
            only = states[0]
            classes[(pin, output)] = [logic.WhenClass(only.sense, [only], only, only)]
            continue
        by_state = {state: delays[Arc(pin, output, state)] for state in states}
        classes[(pin, output)] = logic.choose(by_state, CLASS_TOLERANCE)
    return classes


# GRID
def geometric(low, high, count):
    return [low * (high / low) ** (i / (count - 1)) for i in range(count)]


def midpoints(axis):
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def allowed(value):
    return max(abs(value) * GRID_ERROR_PCT / 100, GRID_ERROR_PS / 1000)


FIGURES = ("delay_rise", "delay_fall", "transition_rise", "transition_fall")


def interpolation_errors(values, slews, loads):
    """Worst error ratio of linear interpolation at the midpoints of each interval of each axis.

    values(slew, load) gives a dict of figures. A midpoint on a grid line is charged to its own
    axis. A cell centre is charged to both axes only where neither axis alone is past the
    allowance, so that curvature along one axis does not refine the other.
    Returns (slew ratios, load ratios, worst record).
    """
    slew_ratio = [0.0] * (len(slews) - 1)
    load_ratio = [0.0] * (len(loads) - 1)
    centre_ratio = {}
    worst = (0.0, None)
    probes = []
    for i, s in enumerate(midpoints(slews)):
        for l in loads:
            probes.append(("slew", i, None, s, l, [(slews[i], l, 0.5), (slews[i + 1], l, 0.5)]))
        for j, l in enumerate(midpoints(loads)):
            corners = [(slews[i], loads[j], 0.25), (slews[i + 1], loads[j], 0.25),
                       (slews[i], loads[j + 1], 0.25), (slews[i + 1], loads[j + 1], 0.25)]
            probes.append(("centre", i, j, s, l, corners))
    for j, l in enumerate(midpoints(loads)):
        for s in slews:
            probes.append(("load", None, j, s, l, [(s, loads[j], 0.5), (s, loads[j + 1], 0.5)]))
    for axis, i, j, s, l, corners in probes:
        sample = values(s, l)
        for figure in FIGURES:
            estimate = sum(weight * values(cs, cl)[figure] for cs, cl, weight in corners)
            ratio = abs(estimate - sample[figure]) / allowed(sample[figure])
            if axis == "slew":
                slew_ratio[i] = max(slew_ratio[i], ratio)
            elif axis == "load":
                load_ratio[j] = max(load_ratio[j], ratio)
            else:
                centre_ratio[(i, j)] = max(centre_ratio.get((i, j), 0.0), ratio)
            if ratio > worst[0]:
                error = abs(estimate - sample[figure])
                worst = (ratio, (figure, s, l, error, 100 * error / abs(sample[figure])))
    for (i, j), ratio in centre_ratio.items():
        if ratio > 1 and slew_ratio[i] <= 1 and load_ratio[j] <= 1:
            slew_ratio[i] = load_ratio[j] = ratio
    return slew_ratio, load_ratio, worst


def refine(axis, ratios):
    """The axis with a midpoint put into every interval whose error ratio exceeds 1."""
    out = []
    for i, value in enumerate(axis[:-1]):
        out.append(value)
        if ratios[i] > 1:
            out.append((value + axis[i + 1]) / 2)
    out.append(axis[-1])
    return out


def choose_grid(context, copies_for, workers=None, joblist=None, log=print):
    """Grid of slews and loads whose worst interpolation error between points is within the allowance."""
    slews = geometric(*SLEW_NS, START_POINTS)
    loads = geometric(*LOAD_PF, START_POINTS)
    known = {}
    while True:
        every_slew = sorted(set(slews) | set(midpoints(slews)))
        every_load = sorted(set(loads) | set(midpoints(loads)))
        arcs = copies_for(every_load)
        wanted = [(arc, s, l) for arc in arcs for s in every_slew for l in every_load if (arc, s, l) not in known]
        if wanted:
            missing_slews = sorted({s for _, s, _ in wanted})
            missing_loads = sorted({l for _, _, l in wanted})
            copies = [Copy(arc, load) for arc in arcs for load in missing_loads]
            points = simulate(context, copies, missing_slews, "grid", workers, joblist)
            for (copy, slew), value in points.items():
                known[(copy.arc, slew, copy.load)] = value
        worst_total, slew_total, load_total = (0.0, None), [0.0] * (len(slews) - 1), [0.0] * (len(loads) - 1)
        for arc in arcs:
            slew_ratio, load_ratio, worst = interpolation_errors(
                lambda s, l, arc=arc: vars(known[(arc, s, l)]), slews, loads)
            slew_total = [max(a, b) for a, b in zip(slew_total, slew_ratio)]
            load_total = [max(a, b) for a, b in zip(load_total, load_ratio)]
            if worst[0] >= worst_total[0]:
                worst_total = (worst[0], (arc.label(),) + worst[1]) if worst[1] else worst_total
        log(f"{context.spec.name}: grid {len(slews)} x {len(loads)}, worst error ratio {worst_total[0]:.2f}")
        if worst_total[0] <= 1:
            return slews, loads, worst_total, known
        new_slews, new_loads = refine(slews, slew_total), refine(loads, load_total)
        if len(new_slews) > MAX_POINTS or len(new_loads) > MAX_POINTS:
            raise CharacteriseError(f"{context.spec.name}: interpolation error still {worst_total} "
                                    f"with more than {MAX_POINTS} points on an axis")
        slews, loads = new_slews, new_loads


# ASSEMBLY
def tables(points_rise, points_fall, slews, loads, sense):
    """The six tables of one timing class from the points of its slowest rise and fall states."""
    rise_input = "rise" if sense == "positive_unate" else "fall"
    fall_input = "fall" if sense == "positive_unate" else "rise"
    grid = lambda points, attribute: [[getattr(points(s, l), attribute) for l in loads] for s in slews]
    spec = {
        "cell_rise": (points_rise, "delay_rise", "rise", rise_input),
        "rise_transition": (points_rise, "transition_rise", "rise", rise_input),
        "cell_fall": (points_fall, "delay_fall", "fall", fall_input),
        "fall_transition": (points_fall, "transition_fall", "fall", fall_input),
        "rise_power": (points_rise, "energy_rise", "rise", rise_input),
        "fall_power": (points_fall, "energy_fall", "fall", fall_input),
    }
    return {name: Table(name, list(slews), list(loads), grid(points, attribute), output_edge, input_edge)
            for name, (points, attribute, output_edge, input_edge) in spec.items()}


def leakage_rows(context):
    rows = []
    for state in context.spec.legal_states():
        condition = "&".join(name if level else f"!{name}" for name, level in state.items())
        rows.append((condition, context.leakage[state_key(state)]))
    return rows


def describe_grid(worst):
    ratio, record = worst
    if record is None:
        return "interpolation error between points: none measured"
    arc, figure, slew, load, error, percent = record
    return (f"worst interpolation error between points at tt: {error * 1000:.3g} ps ({percent:.2g}%) in {figure} "
            f"of {arc} at {slew:.4g} ns, {load:.4g} pF, {ratio:.2f} of the allowance "
            f"({GRID_ERROR_PCT:g}% or {GRID_ERROR_PS:g} ps)")


def characterise_cell(spec, netlist, area, corners, run_dir, workers, joblist, log, dc_tables):
    """Liberty cells of one cell at every corner, tt first; returns {corner name: liberty.Cell}.

    dc_tables is the folder of the tables that make dc writes, which give the leakage.
    """
    if not Path(netlist).is_file():
        raise CharacteriseError(f"{spec.name}: no extracted netlist {netlist}; run signoff extract first")
    ports = list(spice.subckt_ports(netlist, spec.name))
    if set(ports) != set(spec.ports):
        raise CharacteriseError(f"{spec.name}: extracted ports {ports} differ from cells/{spec.name}.toml")
    contexts = {c.name: Context(spec, ports, Path(netlist), c, Path(run_dir) / spec.name / c.name) for c in corners}
    read_leakage(list(contexts.values()), dc_tables)
    cells = {}
    if not spec.functions:
        for name, context in contexts.items():
            cells[name] = liberty.Cell(spec.name, area, spec.kind, [], leakage_rows(context),
                                       note="no logic; leakage is the rail current at DC")
        return cells, "no logic, no arcs"

    typical = contexts.get("tt") or next(iter(contexts.values()))
    arcs = arcs_of(spec)
    probe_slew = geometric(*SLEW_NS, START_POINTS)[1]
    probe_load = geometric(*LOAD_PF, START_POINTS)[1]
    classes = choose_classes(typical, arcs, probe_slew, probe_load, workers, joblist)
    chosen = sorted({Arc(pin, output, state) for (pin, output), found in classes.items()
                     for klass in found for state in (klass.slowest_rise, klass.slowest_fall)},
                    key=lambda arc: arc.label())
    slews, loads, worst, known = choose_grid(typical, lambda _: chosen, workers, joblist, log)
    grid_note = describe_grid(worst)
    log(f"{spec.name}: {grid_note}")

    for name, context in contexts.items():
        if context is typical:
            values = known
        else:
            points = simulate(context, [Copy(arc, load) for arc in chosen for load in loads], slews, "table",
                              workers, joblist)
            values = {(copy.arc, slew, copy.load): value for (copy, slew), value in points.items()}
        pins = []
        for pin_name in spec.inputs:
            charges = [(values[(arc, slews[len(slews) // 2], loads[len(loads) // 2])]) for arc in chosen if arc.pin == pin_name]
            if not charges:
                raise CharacteriseError(f"{spec.name}: input {pin_name} has no arc, so no capacitance was measured")
            rise = max(c.charge_rise for c in charges) / context.corner.vdd
            fall = max(c.charge_fall for c in charges) / context.corner.vdd
            pins.append(liberty.Pin(pin_name, "input", rise, fall, max_transition=slews[-1]))
        for output in spec.outputs:
            timings = []
            for (pin, out), found in sorted(classes.items()):
                if out != output:
                    continue
                side_pins = [p for p in spec.inputs if p != pin]
                for klass in found:
                    rise_arc = Arc(pin, output, klass.slowest_rise)
                    fall_arc = Arc(pin, output, klass.slowest_fall)
                    condition = klass.condition if side_pins else ""
                    if condition and len(klass.states) == len(arcs[(pin, output)]) and len(found) == 1:
                        condition = ""
                    made = tables(lambda s, l: values[(rise_arc, s, l)], lambda s, l: values[(fall_arc, s, l)],
                                  slews, loads, klass.sense)
                    note = ""
                    if side_pins:
                        note = (f"rise tables in state {dict(klass.slowest_rise.values)}, "
                                f"fall tables in state {dict(klass.slowest_fall.values)}")
                    timings.append(liberty.Timing(pin, klass.sense, condition, made, note))
            pins.append(liberty.Pin(output, "output", function=spec.functions[output].text,
                                    max_capacitance=loads[-1], timings=timings))
        cells[name] = liberty.Cell(spec.name, area, spec.kind, pins, leakage_rows(context), note=grid_note)
    return cells, grid_note


# LEAKAGE ONLY
def state_label(state):
    return ",".join(f"{pin}={level}" for pin, level in state)


def extremes(leakage):
    """(best state, pW), (worst state, pW) and the mean; the first of equal states stays."""
    if not leakage:
        raise CharacteriseError("no leakage was measured")
    best = worst = None
    for state, value in leakage.items():
        if best is None or value < best[1]:
            best = (state, value)
        if worst is None or value > worst[1]:
            worst = (state, value)
    return best, worst, sum(leakage.values()) / len(leakage)


def leakage_report(args):
    """Leakage of every legal state of cells that have no Liberty yet, best and worst first."""
    out = Path(args.out) / "leakage"
    out.mkdir(parents=True, exist_ok=True)
    try:
        corners = [spice.corner(name) for name in args.corners.split(",")]
        for name in args.cells:
            spec = read_spec(name, args.cells_dir)
            netlist = Path(args.extracted) / f"{name}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"{name}: no extracted netlist {netlist}; run signoff extract first")
            ports = list(spice.subckt_ports(netlist, name))
            contexts = [Context(spec, ports, netlist, c, out / "run" / name / c.name) for c in corners]
            read_leakage(contexts, args.dc)
            lines = []
            for context in contexts:
                best, worst, mean = extremes(context.leakage)
                lines.append(f"{name} {context.corner.name}: {len(context.leakage)} states, mean {mean:.4g} pW")
                lines.append(f"best  {best[1]:.4g} pW  {state_label(best[0])}")
                lines.append(f"worst {worst[1]:.4g} pW  {state_label(worst[0])}")
                lines += [f"state {state_label(state)}  {value:.4g} pW" for state, value in context.leakage.items()]
            (out / f"{name}.txt").write_text("\n".join(lines) + "\n")
            print("\n".join(line for line in lines if not line.startswith("state ")))
    except (CharacteriseError, CellError, spice.SimulationError, logic.LogicError) as error:
        print(f"error: {error}")
        return 1
    return 0


# LIBRARY
def library_of(corner, cells):
    comment = (f"Generated by `make lib` (python -m jigsaw.characterise) from the netlists that signoff extract "
               f"writes, with cornerMOShv.lib mos_{corner.process} at {corner.vdd:g} V and {corner.temp:g} C. "
               f"Edit the characteriser or cells/, not this file.")
    return liberty.Library(corner.liberty_name, corner.vdd, corner.temp, corner.process,
                           sorted(cells, key=lambda cell: cell.name), comment)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--corners", default=",".join(c.name for c in spice.corners()))
    parser.add_argument("--dc", default="build/dc", help="folder of the tables that make dc writes")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--leakage-only", action="store_true",
                        help="write build/leakage/NAME.txt with the leakage of every legal state, and no Liberty")
    args = parser.parse_args(argv)
    if args.leakage_only:
        return leakage_report(args)

    out = Path(args.out)
    run_dir = out / "char"
    (out / "lib").mkdir(parents=True, exist_ok=True)
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    joblist = run_dir / "jobs.txt"
    joblist.write_text("")
    log_path = out / "characterise.log"
    log_file = log_path.open("w")

    def log(message):
        print(message)
        log_file.write(message + "\n")
        log_file.flush()

    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corners = [spice.corner(name) for name in args.corners.split(",")]
        by_corner = {c.name: [] for c in corners}
        specs = {}
        for name in args.cells:
            spec = read_spec(name, args.cells_dir)
            specs[name] = spec
            width, height = lef.read_size(Path(args.lef) / f"{name}.lef", name)
            netlist = Path(args.extracted) / f"{name}.spice"
            found, note = characterise_cell(spec, netlist, round(width * height, 6), corners, run_dir,
                                            args.workers, joblist, log, args.dc)
            for corner in corners:
                by_corner[corner.name].append(found[corner.name])
        for corner in corners:
            text = liberty.write(library_of(corner, by_corner[corner.name]))
            (out / "lib" / f"{corner.liberty_name}.lib").write_text(text)
            log(f"wrote {out / 'lib' / (corner.liberty_name + '.lib')}")
        typical = next((c for c in corners if c.name == "tt"), None)
        if typical is None:
            raise CharacteriseError("the Verilog delays come from tt, which was not characterised")
        for cell in by_corner["tt"]:
            path = out / "verilog" / f"{cell.name}.v"
            path.write_text(verilog.module(specs[cell.name], cell))
            log(f"wrote {path}")
    except (CharacteriseError, CellError, spice.SimulationError, liberty.LibertyError, lef.LefError,
            logic.LogicError, verilog.VerilogError) as error:
        log(f"error: {error}")
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (used.ru_utime - start_cpu.ru_utime) + (used.ru_stime - start_cpu.ru_stime)
        log(f"ngspice CPU {cpu / 60:.2f} core-min, wall {time.monotonic() - start_wall:.1f} s, "
            f"{args.workers} workers")
        log_file.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())

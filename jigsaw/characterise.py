"""Liberty and Verilog of every cell, characterised on the netlist that signoff extract writes."""

import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import dc, lef, liberty, logic, sides, spice, sweep, verilog
from .cell import CellError, CellSpec, read_spec
from .liberty import Table

ROOT = Path(__file__).resolve().parent.parent

# GRID AND LIMITS
SLEW_NS = (0.02, 2.5)              # input transition, 20% to 80%
LOAD_PF = (0.001, 0.25)
START_POINTS = 4
MAX_POINTS = 12                    # per axis; the grid search stops with an error past this
GRID_ERROR_PCT = 5.0               # interpolation error allowed between points ...
GRID_ERROR_PS = 2.0                # ... or this, whichever is larger


class CharacteriseError(Exception):
    pass


@dataclass
class Point:
    delay_rise: float              # ns, output rising
    delay_fall: float
    transition_rise: float
    transition_fall: float
    energy_rise: float             # pJ, internal energy of the output-rising edge
    energy_fall: float


# ARCS AND SIDE STATES
def state_key(values):
    return tuple(sorted(values.items()))


def arcs_of(spec):
    """(pin, output) -> the legal side states in which the output follows the pin."""
    found = {}
    for output, function in spec.functions.items():
        for pin in function.names:
            states = [s for s in logic.side_states(function, spec.inputs, pin)
                      if spec.legal is None or all(spec.legal({**s.as_dict(), pin: level}) for level in (0, 1))]
            if states:
                found[(pin, output)] = states
    return found


def sense_of(states):
    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def sensitising(spec, pin):
    """Every side state of the pin in which some output follows it, in binary order."""
    found = set()
    for (arc_pin, _), states in arcs_of(spec).items():
        if arc_pin == pin:
            found |= {state.values for state in states}
    return [state for state in (tuple(s.items()) for s in logic.states([p for p in spec.inputs if p != pin]))
            if state in found]


def legal_sides(spec, pin):
    """Every side state of the pin that is legal at both levels of the pin, in binary order."""
    others = [name for name in spec.inputs if name != pin]
    return [tuple(state.items()) for state in logic.states(others)
            if spec.legal is None or all(spec.legal({**state, pin: level}) for level in (0, 1))]


# SWEEPS
@dataclass
class Context:
    spec: CellSpec
    ports: list
    netlist: Path
    corner: spice.Corner
    run_dir: Path
    leakage: dict = field(default_factory=dict)    # input state tuple -> pW
    jobs_done: int = 0
    cpu: float = 0.0                               # s of ngspice CPU spent on this cell and corner


@dataclass
class Measured:
    points: dict                   # (pin, output) -> {(slew, load): Point}
    timings: dict                  # (pin, output) -> [sweep.Timing, ...]
    charges: dict                  # pin -> [sweep.PinCharge, ...]
    hazards: list                  # sweep.Hazard, every one seen


def measure(context, sides_by_pin, slews, loads, label, workers=None, joblist=None, split_loads=False,
            reltol=sweep.RELTOL, settings=None):
    """Every side state of each pin at every slew and load; see measure_pins."""
    plans = every_point(sides_by_pin, slews, loads)
    return measure_pins(context, plans, label, workers, joblist, split_loads, reltol, settings)


def every_point(sides_by_pin, slews, loads):
    """Plans of measure_pins that simulate every side state of each pin at every slew and load."""
    return {pin: (list(slews), list(loads), [[(side, slew) for side in states for slew in slews]] * len(loads))
            for pin, states in sides_by_pin.items()}


def measure_pins(context, plans, label, workers=None, joblist=None, split_loads=False, reltol=sweep.RELTOL,
                 settings=None):
    """One sweep a pin, one transient a load; the slowest state of each arc and edge gives each point.

    plans maps a pin to (slews, loads, [[(side, slew), ...] for each load]). split_loads gives each
    load a process of its own. settings are the transient options other than reltol, CHOSEN if not given.
    """
    sweeps = prepare(context, plans, label, split_loads, reltol, settings)
    return collect(context, plans, sweeps, run_sweeps(sweeps, {context.corner.name: context}, workers, joblist))


def prepare(context, plans, label, split_loads=False, reltol=sweep.RELTOL, settings=None):
    spec = context.spec
    settings = sweep.with_reltol(settings, reltol)
    sweeps = []
    for pin, (slews, loads, per_load) in plans.items():
        segments = [[sweep.Segment(side, slew) for side, slew in found] for found in per_load]
        groups = [[k] for k in range(len(loads))] if split_loads else [list(range(len(loads)))]
        for index, group in enumerate(groups):
            part = f"_{index}" if split_loads else ""
            folder = context.run_dir / f"{label}_{context.jobs_done:03d}_{pin}{part}"
            try:
                sweeps.append(sweep.job(spec, context.ports, context.netlist, context.corner, pin,
                                        [segments[k] for k in group], [loads[k] for k in group], folder,
                                        label + part, settings))
            except sweep.SweepError as error:
                raise CharacteriseError(str(error)) from error
    context.jobs_done += 1
    return sweeps


def run_sweeps(sweeps, contexts, workers=None, joblist=None):
    """Every sweep on one pool; contexts maps a corner name to the context that gives its leakage and
    takes its CPU time."""
    try:
        return sweep.run(sweeps, lambda item: contexts[item.corner.name].leakage, workers, joblist)
    except sweep.SweepError as error:
        raise CharacteriseError(str(error)) from error
    finally:
        for item in sweeps:
            contexts[item.corner.name].cpu += item.job.cpu


def collect(context, plans, sweeps, outcomes):
    """Measured of finished sweeps. A sweep may hold segments that its plan does not: their charges count and
    their timings are dropped."""
    timed = {pin: {(side, slew, loads[k]) for k, found in enumerate(per_load) for side, slew in found}
             for pin, (_, loads, per_load) in plans.items()}
    measured = Measured({}, {}, {}, [])
    for item, (timings, charges, hazards) in zip(sweeps, outcomes):
        measured.charges.setdefault(item.pin, []).extend(charges)
        measured.hazards += hazards
        for timing in timings:
            if (timing.side, timing.slew, timing.load) in timed[item.pin]:
                measured.timings.setdefault((item.pin, timing.output), []).append(timing)
    for arc, timings in measured.timings.items():
        slews, loads, _ = plans[arc[0]]
        measured.points.update(points_of({arc: timings}, slews, loads, f"{context.spec.name}/{context.corner.name}"))
    return measured


def points_of(timings_by_arc, slews, loads, where):
    """{arc: {(slew, load): Point}}, each edge from the slowest side state at that entry."""
    points = {}
    for arc, timings in timings_by_arc.items():
        worst = sweep.slowest(timings)
        points[arc] = {}
        for slew in slews:
            for load in loads:
                rise, fall = worst.get((arc[1], "rise", slew, load)), worst.get((arc[1], "fall", slew, load))
                if rise is None or fall is None:
                    raise CharacteriseError(f"{where}: {arc[0]} to {arc[1]} has no "
                                            f"{'rise' if rise is None else 'fall'} at {slew:g} ns, {load:g} pF")
                points[arc][(slew, load)] = Point(rise.delay, fall.delay, rise.transition, fall.transition,
                                                  rise.energy, fall.energy)
    return points


def points_by_state(timings_by_arc, slews, loads, where):
    """{(pin, output, side): {(slew, load): Point}} of every side state on its own."""
    split = {}
    for (pin, output), timings in timings_by_arc.items():
        for timing in timings:
            split.setdefault((pin, output, timing.side), []).append(timing)
    return {key: points_of({key[:2]: found}, slews, loads, f"{where} in {sweep.side_text(key[2])}")[key[:2]]
            for key, found in split.items()}


def with_capacitance(plans, record):
    """The plans with the side states that draw the most charge on each pin added to the middle entry of its
    grid, where the search measured every legal side state."""
    out = {}
    for pin, (slews, loads, per_load) in plans.items():
        slew, load = sides.middle(slews, loads)
        per_load = list(per_load)
        k = loads.index(load)
        per_load[k] = per_load[k] + [(side, slew) for side in record.grid(pin).capacitance
                                     if (side, slew) not in per_load[k]]
        out[pin] = (slews, loads, per_load)
    return out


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


# GRID
def rounded(value):
    return float(f"{value:.6g}")


def geometric(low, high, count):
    return [rounded(low * (high / low) ** (i / (count - 1))) for i in range(count)]


def midpoints(axis):
    return [rounded((a + b) / 2) for a, b in zip(axis, axis[1:])]


def allowed(value):
    return max(abs(value) * GRID_ERROR_PCT / 100, GRID_ERROR_PS / 1000)




FIGURES = ("delay_rise", "delay_fall", "transition_rise", "transition_fall")


def interpolation_errors(values, slews, loads, figures=FIGURES, judged=None):
    """Worst error ratio of linear interpolation at the midpoints of each interval of each axis.

    values(slew, load) gives a dict of figures. A midpoint on a grid line is charged to its own
    axis. A cell centre is charged to both axes only where neither axis alone is past the
    allowance, so that curvature along one axis does not refine the other. judged(figure,
    corners), where given, says whether a figure counts at a probe between those grid points.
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
        for figure in figures:
            if judged is not None and not judged(figure, corners):
                continue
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
            out.append(rounded((value + axis[i + 1]) / 2))
    out.append(axis[-1])
    return out


def grid_error(known, slews, loads):
    """Per-interval ratios over every arc, and the worst record with its arc's name.

    known is keyed by arc, whose four surfaces are judged, or by arc and side state. Keyed by
    state, the delays are judged on their largest over the states, as the tables hold them, and
    the transitions of a state wherever it is the slowest at one of the probe's grid points,
    because each entry takes its transition from its slowest state.
    """
    totals = [(0.0, None), [0.0] * (len(slews) - 1), [0.0] * (len(loads) - 1)]

    def add(found, label):
        slew_ratio, load_ratio, worst = found
        totals[1] = [max(a, b) for a, b in zip(totals[1], slew_ratio)]
        totals[2] = [max(a, b) for a, b in zip(totals[2], load_ratio)]
        if worst[1] and worst[0] >= totals[0][0]:
            totals[0] = (worst[0], (label,) + worst[1])

    by_arc = {}
    for key, points in sorted(known.items()):
        if len(key) == 2:
            add(interpolation_errors(lambda s, l: vars(points[(s, l)]), slews, loads), f"{key[0]} to {key[1]}")
        else:
            by_arc.setdefault(key[:2], {})[key[2]] = points
    for (pin, output), states in by_arc.items():
        label = f"{pin} to {output}"
        envelope = lambda s, l: {f"delay_{edge}": max(getattr(points[(s, l)], f"delay_{edge}")
                                                      for points in states.values()) for edge in sides.EDGES}
        add(interpolation_errors(envelope, slews, loads, ("delay_rise", "delay_fall")), label)
        slowest = {}
        for edge in sides.EDGES:
            for s in slews:
                for l in loads:
                    slowest[(edge, s, l)] = max(states, key=lambda side: getattr(states[side][(s, l)],
                                                                                 f"delay_{edge}"))
        for side, points in states.items():
            judged = lambda figure, corners, side=side: any(
                slowest[(figure.split("_")[1], cs, cl)] == side for cs, cl, _ in corners)
            add(interpolation_errors(lambda s, l, points=points: vars(points[(s, l)]), slews, loads,
                                     ("transition_rise", "transition_fall"), judged),
                f"{label} in {sweep.side_text(side)}")
    return totals[1], totals[2], totals[0]


def grid_error_over(known, slews, loads):
    """grid_error at every corner: per-interval ratios, the largest over the corners, and the worst record of
    each corner as (ratio, record). known maps a corner to what grid_error takes."""
    slew_total, load_total, worst = [0.0] * (len(slews) - 1), [0.0] * (len(loads) - 1), {}
    if not known:
        raise CharacteriseError("no corner was measured for the grid")
    for corner, found in known.items():
        slew_ratio, load_ratio, worst[corner] = grid_error(found, slews, loads)
        slew_total = [max(a, b) for a, b in zip(slew_total, slew_ratio)]
        load_total = [max(a, b) for a, b in zip(load_total, load_ratio)]
    return slew_total, load_total, worst


def worst_corner(worst):
    """(corner, (ratio, record)) of the largest ratio; of equal ratios the first corner given stays."""
    found = None
    for corner, entry in worst.items():
        if found is None or entry[0] > found[1][0]:
            found = (corner, entry)
    return found


def choose_grid(points, name, log=print):
    """Grid of slews and loads whose worst interpolation error between points is within the allowance at every
    corner.

    points(slews, loads) gives {corner: {arc: {(slew, load): Point}}} for every pair of the two lists.
    Returns the slews, the loads, {corner: (ratio, record)} and everything measured, by corner.
    """
    slews = geometric(*SLEW_NS, START_POINTS)
    loads = geometric(*LOAD_PF, START_POINTS)
    known = {}
    while True:
        every_slew = sorted(set(slews) | set(midpoints(slews)))
        every_load = sorted(set(loads) | set(midpoints(loads)))
        have = set()
        for found in known.values():
            for arc in found.values():
                have |= set(arc)
        missing = {}
        for load in every_load:
            wanted = tuple(s for s in every_slew if (s, load) not in have)
            if wanted:
                missing.setdefault(wanted, []).append(load)
        for wanted, group in missing.items():
            for corner, arcs in points(list(wanted), group).items():
                for arc, found in arcs.items():
                    known.setdefault(corner, {}).setdefault(arc, {}).update(found)
        slew_total, load_total, worst = grid_error_over(known, slews, loads)
        corner, (ratio, record) = worst_corner(worst)
        log(f"{name}: grid {len(slews)} x {len(loads)}, worst error ratio {ratio:.2f} at {corner} {record}")
        if ratio <= 1:
            return slews, loads, worst, known
        new_slews, new_loads = refine(slews, slew_total), refine(loads, load_total)
        if len(new_slews) > MAX_POINTS or len(new_loads) > MAX_POINTS:
            raise CharacteriseError(f"{name}: interpolation error still {ratio:.2f} of the allowance at {corner} "
                                    f"({record}) with more than {MAX_POINTS} points on an axis")
        slews, loads = new_slews, new_loads


def describe_grid(worst, corner):
    ratio, record = worst
    if record is None:
        return f"interpolation error between points at {corner}: none measured"
    arc, figure, slew, load, error, percent = record
    return (f"worst interpolation error between points at {corner}: {error * 1000:.3g} ps ({percent:.2g}%) in "
            f"{figure} of {arc} at {slew:.4g} ns, {load:.4g} pF, {ratio:.2f} of the allowance "
            f"({GRID_ERROR_PCT:g}% or {GRID_ERROR_PS:g} ps)")


# ASSEMBLY
def tables(values, slews, loads, sense):
    """The six tables of one arc; values(slew, load) gives its Point."""
    if sense == "non_unate":
        rise_input = fall_input = "either"
    else:
        rise_input = "rise" if sense == "positive_unate" else "fall"
        fall_input = "fall" if sense == "positive_unate" else "rise"
    grid = lambda attribute: [[getattr(values(s, l), attribute) for l in loads] for s in slews]
    spec = {
        "cell_rise": ("delay_rise", "rise", rise_input),
        "rise_transition": ("transition_rise", "rise", rise_input),
        "cell_fall": ("delay_fall", "fall", fall_input),
        "fall_transition": ("transition_fall", "fall", fall_input),
        "rise_power": ("energy_rise", "rise", rise_input),
        "fall_power": ("energy_fall", "fall", fall_input),
    }
    return {name: Table(name, list(slews), list(loads), grid(attribute), output_edge, input_edge)
            for name, (attribute, output_edge, input_edge) in spec.items()}


def leakage_rows(context):
    rows = []
    for state in context.spec.legal_states():
        condition = "&".join(name if level else f"!{name}" for name, level in state.items())
        rows.append((condition, context.leakage[state_key(state)]))
    return rows


def pin_capacitance(context, charges, slews, loads):
    """Largest charge over the pin's simulated states at the middle of its grid, over the swing; pF for rise and
    fall."""
    slew, load = sides.middle(slews, loads)
    picked = {edge: [c.charge for c in charges if c.slew == slew and c.load == load and c.edge == edge]
              for edge in ("rise", "fall")}
    if not picked["rise"] or not picked["fall"]:
        raise CharacteriseError(f"{context.spec.name}: no pin charge measured at {slew:g} ns, {load:g} pF")
    return max(picked["rise"]) / context.corner.vdd, max(picked["fall"]) / context.corner.vdd


def library_cell(context, area, arcs, measured, grids, note):
    """grids maps each input to its (slews, loads)."""
    spec = context.spec
    pins = []
    for pin_name in spec.inputs:
        if pin_name not in measured.charges:
            raise CharacteriseError(f"{spec.name}: input {pin_name} has no arc, so no capacitance was measured")
        slews, loads = grids[pin_name]
        rise, fall = pin_capacitance(context, measured.charges[pin_name], slews, loads)
        pins.append(liberty.Pin(pin_name, "input", rise, fall, max_transition=slews[-1]))
    for output in spec.outputs:
        timings = []
        for (pin, out), states in sorted(arcs.items(), key=lambda item: spec.inputs.index(item[0][0])):
            if out != output:
                continue
            slews, loads = grids[pin]
            points = measured.points[(pin, out)]
            made = tables(lambda s, l: points[(s, l)], slews, loads, sense_of(states))
            note_text = ""
            if len(spec.inputs) > 1:
                simulated = len({t.side for t in measured.timings[(pin, out)]})
                note_text = f"each entry from the slowest of the {simulated} side states kept for {pin}"
            timings.append(liberty.Timing(pin, sense_of(states), "", made, note_text))
        pins.append(liberty.Pin(output, "output", function=spec.functions[output].text,
                                max_capacitance=min(grids[pin][1][-1] for pin in grids), timings=timings))
    return liberty.Cell(spec.name, area, spec.kind, pins, leakage_rows(context), note=note)


def contexts_of(spec, netlist, corners, run_dir, dc_tables):
    if not Path(netlist).is_file():
        raise CharacteriseError(f"{spec.name}: no extracted netlist {netlist}; run signoff extract first")
    ports = list(spice.subckt_ports(netlist, spec.name))
    if set(ports) != set(spec.ports):
        raise CharacteriseError(f"{spec.name}: extracted ports {ports} differ from cells/{spec.name}.toml")
    contexts = {c.name: Context(spec, ports, Path(netlist), c, Path(run_dir) / spec.name / c.name) for c in corners}
    read_leakage(list(contexts.values()), dc_tables)
    return contexts


def characterise_cell(spec, netlist, area, corners, run_dir, workers, joblist, log, dc_tables, sides_dir):
    """Liberty cells of one cell at every corner; returns ({corner name: liberty.Cell}, note).

    The side states and the grid come from sides_dir/NAME.toml, which make sides writes, and the
    leakage from the DC tables in dc_tables, which make dc writes.
    """
    contexts = contexts_of(spec, netlist, corners, run_dir, dc_tables)
    cells = {}
    if not spec.functions:
        for name, context in contexts.items():
            cells[name] = liberty.Cell(spec.name, area, spec.kind, [], leakage_rows(context),
                                       note="no logic; leakage is the rail current at DC")
        return cells, "no logic, no arcs"
    if not spec.inputs:
        # a tie cell: constant outputs, so no arc, no side state and no input capacitance
        for name, context in contexts.items():
            pins = [liberty.Pin(output, "output", function=spec.functions[output].text) for output in spec.outputs]
            cells[name] = liberty.Cell(spec.name, area, spec.kind, pins, leakage_rows(context),
                                       note="constant output; leakage is the rail current at DC")
        return cells, "constant output, no arcs"

    try:
        record = sides.read(Path(sides_dir) / f"{spec.name}.toml", spec.name, netlist, spec.inputs, spec.outputs,
                            list(contexts))
    except sides.SidesError as error:
        raise CharacteriseError(str(error)) from error
    arcs = arcs_of(spec)
    missing = sorted({pin for pin, _ in arcs} - {grid.pin for grid in record.pins})
    if missing:
        raise CharacteriseError(f"{spec.name}: {record.path} gives no grid for {', '.join(missing)}; run make sides")
    for grid in record.pins:
        if grid.capacitance_searched != len(legal_sides(spec, grid.pin)):
            raise CharacteriseError(f"{spec.name}: {record.path} gives {grid.pin}'s capacitance from "
                                    f"{grid.capacitance_searched} side states, and the pin has "
                                    f"{len(legal_sides(spec, grid.pin))} legal ones; run make sides")
    grids = {grid.pin: (grid.slews, grid.loads) for grid in record.pins}
    note = record.errors.get("tt", "interpolation error between points at tt: not recorded")
    # every corner in one pool, so that the processes of all pins and corners overlap
    plans, simulated, prepared = {}, {}, {}
    for name, context in contexts.items():
        plans[name] = {grid.pin: (grid.slews, grid.loads, [grid.needed(name, k) for k in range(len(grid.loads))])
                       for grid in record.pins}
        simulated[name] = with_capacitance(plans[name], record)
        prepared[name] = prepare(context, simulated[name], "table", reltol=record.reltol)
    every = [item for name in contexts for item in prepared[name]]
    outcomes = dict(zip(map(id, every), run_sweeps(every, contexts, workers, joblist)))
    for name, context in contexts.items():
        measured = collect(context, plans[name], prepared[name], [outcomes[id(item)] for item in prepared[name]])
        cells[name] = library_cell(context, area, arcs, measured, grids, note)
        count = lambda found: sum(len(segments) for plan in found.values() for segments in plan[2])
        segments, extra = count(plans[name]), count(simulated[name]) - count(plans[name])
        log(f"{spec.name}/{name}: {segments} side-state segments over {len(plans[name])} pins and {extra} more for "
            f"the pin capacitance, ngspice CPU {context.cpu / 60:.2f} core-min")
    return cells, note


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
    parser.add_argument("--sides", default=str(ROOT / "sides"), help="folder of the records that make sides writes")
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
                                            args.workers, joblist, log, args.dc, args.sides)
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

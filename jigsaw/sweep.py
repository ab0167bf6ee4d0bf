"""One copy of a cell stepped through many side states and slews in one transient, and its waves read."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from . import spice

START_NS = 0.5
SIDE_RAMP_NS = 0.1                 # side inputs move between states on this ramp
SLEW_SPAN = 0.6                    # 20% to 80% of a straight ramp
SETTLE_FRACTION = 0.01             # output within 1% of its rail before the next edge
STEP_NS = 0.01
RELTOL = 1e-4
DONE = "done"


class SweepError(Exception):
    pass


def ramp_ns(slew):
    return slew / SLEW_SPAN


# SIMULATOR SETTINGS
@dataclass(frozen=True)
class Settings:
    """Transient options of a sweep. make sides records which reltol each cell may use."""
    reltol: float = RELTOL
    max_step: float = 0.5          # ns
    trtol: float = 1.0
    method: str = "trap"
    sized: bool = False            # each window sized to its load, else the cell's window_ns

    def options(self):
        return f".option trtol={self.trtol:g} method={self.method}"

    def text(self):
        window = "sized windows" if self.sized else "fixed windows"
        return (f"reltol {self.reltol:g}, largest step {self.max_step:g} ns, trtol {self.trtol:g}, {self.method}, "
                f"{window}")


# A 0.5 ns step ceiling at reltol 1e-4 kept delays within 1% and transitions within 2 ps of reltol
# 1e-5 with a 0.01 ns ceiling on CMP42_X1, at a sixth of the cost. PWL corners are breakpoints, so no
# edge is stepped over.
PRESENT = Settings()
CHOSEN = PRESENT


def with_reltol(settings, reltol):
    return replace(settings or CHOSEN, reltol=reltol)


# Sized windows keep half of window_ns at no load and all of it at the grid's largest load. On
# BPC51_X1 at ss the outputs settled within 1% of their rail 3.8 ns after the ramp at 40 fF and
# 8.3 ns at 0.25 pF, against 7.0 ns and 12 ns of window.
SIZED_SHARE = 0.5
SIZED_FULL_LOAD_PF = 0.25


def sized_window(window_ns, load):
    return window_ns * (SIZED_SHARE + (1 - SIZED_SHARE) * min(1.0, load / SIZED_FULL_LOAD_PF))


def window_of(spec, settings, load):
    """Settling time after each ramp at one load, ns."""
    return sized_window(spec.window_ns, load) if settings.sized else spec.window_ns


def state_key(values):
    return tuple(sorted(values.items()))


def side_text(side):
    return ",".join(f"{pin}={level}" for pin, level in side) or "-"


# PLAN
@dataclass(frozen=True)
class Segment:
    side: tuple                    # ((pin, level), ...) of every other input
    slew: float                    # ns, 20% to 80%


@dataclass(frozen=True)
class Edge:
    segment: Segment
    direction: str                 # rise or fall of the pin under test
    start: float                   # ns
    middle: float                  # 50% of the pin's ramp
    end: float                     # ns, where the next event starts
    before: tuple                  # input state before and after, as state_key gives
    after: tuple


@dataclass
class Plan:
    pin: str
    inputs: list
    edges: list
    settles: list                  # (time ns, input state) at which the outputs must have settled
    sources: dict                  # input -> [(ns, level 0 or 1), ...]
    stop: float


def plan(inputs, pin, segments, window):
    """Each segment moves the side inputs if they change, then raises and lowers the pin."""
    if pin not in inputs:
        raise SweepError(f"{pin} is not an input ({', '.join(inputs)})")
    if not segments:
        raise SweepError(f"{pin}: no segment to sweep")
    side_pins = [name for name in inputs if name != pin]
    levels = {name: dict(segments[0].side).get(name, 0) for name in inputs}
    levels[pin] = 0
    sources = {name: [(0.0, levels[name])] for name in inputs}
    edges, settles = [], []
    time = START_NS
    previous = None

    def move(name, level, start, ramp):
        sources[name] += [(start, levels[name]), (start + ramp, level)]
        levels[name] = level

    for segment in segments:
        side = dict(segment.side)
        if sorted(side) != sorted(side_pins) or any(level not in (0, 1) for level in side.values()):
            raise SweepError(f"{pin}: side state {side_text(segment.side)} does not give each of "
                             f"{', '.join(side_pins)} a level 0 or 1")
        if segment.slew <= 0:
            raise SweepError(f"{pin}: slew {segment.slew} ns")
        if previous is not None and segment.side != previous:
            for name, level in side.items():
                if level != levels[name]:
                    move(name, level, time, SIDE_RAMP_NS)
            time += SIDE_RAMP_NS + window
            settles.append((time, state_key(levels)))
        previous = segment.side
        ramp = ramp_ns(segment.slew)
        for direction, level in (("rise", 1), ("fall", 0)):
            before = state_key(levels)
            move(pin, level, time, ramp)
            end = time + ramp + window
            edges.append(Edge(segment, direction, time, time + ramp / 2, end, before, state_key(levels)))
            time = end
    return Plan(pin, list(inputs), edges, settles, sources, time)


# DECK
def vectors(spec, pin):
    """Waves written for one pin: the pin, every output, the supply current and the pin's current."""
    return ([f"v(in_{pin.lower()})"] + [f"v(out_{name.lower()})" for name in spec.outputs]
            + ["i(vdd)", f"i(v{pin.lower()})"])


def pwl_points(timeline, name, vdd):
    return [(time * 1e-9, level * vdd) for time, level in timeline.sources[name]]


def deck(spec, ports, netlist, corner, timelines, loads, settings=CHOSEN):
    """One copy of the cell, every output loaded alike; one transient a load with a plan of its own, each
    written to wave_K.txt. Later loads change the capacitors and the PWL sources with alter."""
    if len(timelines) != len(loads) or not loads:
        raise SweepError(f"{spec.name}: {len(timelines)} plans for {len(loads)} loads")
    vdd = corner.vdd
    first = timelines[0]
    lines = [f"* {spec.name} sweep of {first.pin} at {corner.name}",
             spice.header(corner, reltol=settings.reltol), f".include {Path(netlist).resolve()}", settings.options(),
             f"vdd vdd 0 {spice.number(vdd)}"]
    for name in first.inputs:
        points = " ".join(f"{time:.10g} {spice.number(level)}" for time, level in pwl_points(first, name, vdd))
        lines.append(f"v{name.lower()} in_{name.lower()} 0 pwl({points})")
    lines.append(instance(spec, ports, first.inputs))
    lines += [f"cload_{name.lower()} out_{name.lower()} 0 {spice.number(loads[0])}p" for name in spec.outputs]

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (timeline, load) in enumerate(zip(timelines, loads)):
        if timeline.pin != first.pin or timeline.inputs != first.inputs:
            raise SweepError(f"{spec.name}: the plans of one sweep must move the same pin")
        control.append(f"echo {spice.MARKER}load {spice.number(load)} pF")
        if index:
            control += [f"alter cload_{name.lower()} = {spice.number(load)}p" for name in spec.outputs]
            for name in timeline.inputs:
                points = " ".join(f"{time:.10g} {spice.number(level)}"
                                  for time, level in pwl_points(timeline, name, vdd))
                control.append(f"alter @v{name.lower()}[pwl] = [ {points} ]")
        control += [f"tran {STEP_NS:g}n {timeline.stop:.10g}n 0 {spice.number(settings.max_step)}n",
                    f"wrdata {wave_name(index)} {' '.join(vectors(spec, timeline.pin))}"]
    control += [f'echo "{DONE} 1" > {spice.RESULTS}', "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def instance(spec, ports, inputs):
    """The cell as xcell, its inputs on in_NAME, its outputs on out_NAME and its rails on vdd and 0."""
    nodes = []
    for port in ports:
        if port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port in inputs:
            nodes.append(f"in_{port.lower()}")
        elif port in spec.outputs:
            nodes.append(f"out_{port.lower()}")
        else:
            raise SweepError(f"{spec.name}: extracted port {port} is not in cells/{spec.name}.toml")
    return f"xcell {' '.join(nodes)} {spec.name}"


def wave_name(index):
    return f"wave_{index}.txt"


# WAVES
@dataclass
class Wave:
    path: Path
    time: numpy.ndarray            # s
    columns: dict                  # vector name -> numpy array


def read_wave(path, names):
    """A wrdata file with one time column and exactly the named vectors; anything else fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read wave file {path}: {error}") from error
    if not lines:
        raise SweepError(f"wave file {path} is empty")
    header = lines[0].split()
    if header != ["time"] + list(names):
        raise SweepError(f"wave file {path} has columns {header}, expected time and {', '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"wave file {path} line {number} is not numbers: '{line.strip()}'") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise SweepError(f"wave file {path} line {number} does not hold {len(header)} finite values")
        rows.append(values)
    if len(rows) < 2:
        raise SweepError(f"wave file {path} holds fewer than two points")
    data = numpy.array(rows)
    # ngspice may write a breakpoint twice, so equal times pass and only a step back fails
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise SweepError(f"wave file {path}: time steps back")
    return Wave(path, data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)})


def window(time, start, end):
    """Index range of the samples that bound [start, end]."""
    first = max(int(numpy.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(numpy.searchsorted(time, end, side="left")) + 1, len(time))
    return first, last


def crossings(time, values, level, start, end):
    """(time, 'rise' or 'fall') of each crossing of level within [start, end], linearly interpolated."""
    first, last = window(time, start, end)
    t, v = time[first:last], values[first:last] - level
    found = []
    for k in numpy.nonzero(((v[:-1] < 0) & (v[1:] >= 0)) | ((v[1:] < 0) & (v[:-1] >= 0)))[0]:
        a, b = v[k], v[k + 1]
        moment = t[k] + (t[k + 1] - t[k]) * a / (a - b)
        if start <= moment <= end:
            found.append((float(moment), "rise" if b > a else "fall"))
    return found


def value_at(time, values, moment):
    return float(numpy.interp(moment, time, values))


def integral(time, values, start, end):
    """Trapezoidal integral over [start, end], the ends interpolated."""
    first, last = window(time, start, end)
    t, v = time[first:last], values[first:last]
    inside = (t > start) & (t < end)
    points = numpy.concatenate(([start], t[inside], [end]))
    samples = numpy.concatenate(([value_at(time, values, start)], v[inside], [value_at(time, values, end)]))
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(points)) / 2)


# MEASUREMENT
@dataclass(frozen=True)
class Timing:
    side: tuple
    slew: float                    # ns
    load: float                    # pF
    output: str
    edge: str                      # edge of the output
    input_edge: str
    delay: float                   # ns, 50% to 50%
    transition: float              # ns, 20% to 80%
    energy: float                  # pJ, this output's share of the edge's internal energy


@dataclass(frozen=True)
class Hazard:
    side: tuple
    slew: float
    load: float
    pin: str
    input_edge: str
    output: str
    crossings: int                 # of VDD/2 within the edge's window
    first: float                   # ns from the start of the input ramp to the first crossing


@dataclass(frozen=True)
class PinCharge:
    side: tuple
    slew: float
    load: float
    edge: str
    charge: float                  # pC into the pin over its edge's window, as a positive number


def measure(spec, timeline, wave, vdd, load, leakage, where):
    """Timings of every output that the function says must move, the pin's charge, and the hazards.

    leakage maps an input state (state_key) to pW. Every output has to be within SETTLE_FRACTION
    of the rail that the function gives when the window ends, and one that must move has to end
    on a crossing of VDD/2 in its own direction, which times it. A held output that crosses VDD/2
    and comes back, or a moving one that crosses more than once, is a hazard: it is listed, not failed.
    """
    ns = 1e-9
    time = wave.time
    pin_wave = wave.columns[f"v(in_{timeline.pin.lower()})"]
    supply = wave.columns["i(vdd)"]
    pin_current = wave.columns[f"i(v{timeline.pin.lower()})"]
    if time[0] > 0 or time[-1] < timeline.stop * ns * (1 - 1e-6):       # wrdata keeps 9 digits
        raise SweepError(f"{where}: wave {wave.path} covers {time[0]:.3g} to {time[-1]:.3g} s, "
                         f"not the plan's 0 to {timeline.stop:g} ns")

    for moment, state in timeline.settles:
        settled(spec, wave, dict(state), moment * ns, vdd, f"{where} after the side inputs moved to "
                f"{side_text(state)}")

    timings, charges, hazards = [], [], []
    for edge in timeline.edges:
        start, end, middle = edge.start * ns, edge.end * ns, edge.middle * ns
        label = (f"{where} {timeline.pin} {edge.direction} in {side_text(edge.segment.side)} "
                 f"at {edge.segment.slew:g} ns")
        pin_cross = crossings(time, pin_wave, vdd / 2, start, end)
        if len(pin_cross) != 1 or pin_cross[0][1] != edge.direction:
            raise SweepError(f"{label}: the pin does not {edge.direction} through VDD/2 once in the wave")
        before, after = dict(edge.before), dict(edge.after)
        moving = []
        for output in spec.outputs:
            node = wave.columns[f"v(out_{output.lower()})"]
            first, last = spec.functions[output](before), spec.functions[output](after)
            found = crossings(time, node, vdd / 2, start, end)
            if first == last:
                level = value_at(time, node, end)
                if abs(level - first * vdd) > SETTLE_FRACTION * vdd:
                    raise SweepError(f"{label}: {output} moves to {level:.4g} V, where the function holds it "
                                     f"at {first}")
                if found:
                    hazards.append(Hazard(edge.segment.side, edge.segment.slew, load, timeline.pin, edge.direction,
                                          output, len(found), found[0][0] / ns - edge.start))
                continue
            direction = "rise" if last else "fall"
            if not found:
                raise SweepError(f"{label}: {output} must {direction} but does not cross VDD/2")
            if found[-1][1] != direction:
                raise SweepError(f"{label}: {output} last crosses VDD/2 in a {found[-1][1]}, where it must "
                                 f"{direction}")
            if len(found) > 1:
                hazards.append(Hazard(edge.segment.side, edge.segment.slew, load, timeline.pin, edge.direction,
                                      output, len(found), found[0][0] / ns - edge.start))
            low = crossings(time, node, 0.2 * vdd, start, end)
            high = crossings(time, node, 0.8 * vdd, start, end)
            if not low or not high:
                raise SweepError(f"{label}: {output} does not pass both 20% and 80% of VDD")
            first_level, last_level = (low, high) if direction == "rise" else (high, low)
            transition = (last_level[-1][0] - first_level[-1][0]) / ns
            if transition <= 0:
                raise SweepError(f"{label}: {output} has a {direction} transition of {transition:.4g} ns")
            moving.append((output, direction, (found[-1][0] - middle) / ns, transition))
        settled(spec, wave, after, end, vdd, label)

        drawn = -integral(time, supply, start, end) * vdd * 1e12
        energy = drawn - leakage[edge.after] * 1e-12 * (end - start) * 1e12
        energy -= sum(load * vdd * vdd for _, direction, _, _ in moving if direction == "rise")
        share = energy / len(moving) if moving else 0.0
        for output, direction, delay, transition in moving:
            timings.append(Timing(edge.segment.side, edge.segment.slew, load, output, direction, edge.direction,
                                  delay, transition, share))
        charge = integral(time, pin_current, start, end) * 1e12
        charges.append(PinCharge(edge.segment.side, edge.segment.slew, load, edge.direction,
                                 -charge if edge.direction == "rise" else charge))
    return timings, charges, hazards


def settled(spec, wave, state, moment, vdd, label):
    for output in spec.outputs:
        rail = spec.functions[output](state) * vdd
        level = value_at(wave.time, wave.columns[f"v(out_{output.lower()})"], moment)
        if abs(level - rail) > SETTLE_FRACTION * vdd:
            raise SweepError(f"{label}: {output} is at {level:.4g} V, not within {SETTLE_FRACTION:.0%} of "
                             f"{rail:g} V before the next edge; raise window_ns")


# JOBS
@dataclass
class Sweep:
    spec: object
    corner: spice.Corner
    pin: str
    timelines: list                # a Plan for each load
    loads: list
    job: spice.Job


def job(spec, ports, netlist, corner, pin, segments, loads, folder, label, settings=CHOSEN):
    """A sweep of one pin; segments is one list for every load, or a list of lists, one a load."""
    per_load = segments if segments and isinstance(segments[0], list) else [segments] * len(loads)
    timelines = [plan(spec.inputs, pin, found, window_of(spec, settings, load)) for found, load in zip(per_load, loads)]
    text = deck(spec, ports, netlist, corner, timelines, loads, settings)
    return Sweep(spec, corner, pin, timelines, list(loads),
                 spice.Job(f"{spec.name}/{corner.name}/{label}/{pin}", Path(folder), text, [DONE]))


def results(sweep, leakage):
    """Timings, pin charges and hazards of a finished sweep, every load."""
    timings, charges, hazards = [], [], []
    names = vectors(sweep.spec, sweep.pin)
    for index, (timeline, load) in enumerate(zip(sweep.timelines, sweep.loads)):
        wave = read_wave(Path(sweep.job.folder) / wave_name(index), names)
        found, charge, hazard = measure(sweep.spec, timeline, wave, sweep.corner.vdd, load, leakage,
                                        f"{sweep.job.name} at {load:g} pF")
        timings += found
        charges += charge
        hazards += hazard
    return timings, charges, hazards


def run(sweeps, leakage_of, workers=None, joblist=None):
    """Run every sweep on the pool; leakage_of(sweep) gives the leakage map of its cell and corner."""
    spice.run_all([sweep.job for sweep in sweeps], workers, joblist)
    return [results(sweep, leakage_of(sweep)) for sweep in sweeps]


def slowest(timings):
    """The largest delay of each (output, edge, slew, load), with the timing that gave it; the first of equal
    delays stays."""
    worst = {}
    for timing in timings:
        key = (timing.output, timing.edge, timing.slew, timing.load)
        if key not in worst or timing.delay > worst[key].delay:
            worst[key] = timing
    return worst

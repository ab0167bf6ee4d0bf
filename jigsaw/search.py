"""make sides: every sensitising side state timed at the corners of the grid, the slowest kept, and the grid."""

import argparse
import os
import pickle
import sys
import time
from pathlib import Path

from . import characterise as ch
from . import logic, netlist as netlists, sides, spice
from .cell import CellError, read_spec

ROOT = Path(__file__).resolve().parent.parent


KEEP_TOLERANCE = 0.01             # a kept state may be this much faster than the slowest at a place


def place(corner, slew, load):
    return f"{corner} {slew:g} ns {load:g} pF"


def keep(measured_by_corner, slews, loads, tolerance=KEEP_TOLERANCE):
    """(pin, output, edge) -> ({side: [places where it is within tolerance of the slowest]}, states searched).

    A place is a process corner, slew and load. Each pin keeps the fewest states, chosen greedily,
    that bring every place of every arc within tolerance of its slowest state, because one sweep
    of the pin times all its outputs at once. Of states that cover as many places, the one swept
    first is taken, so that the record does not hang on the order of near-equal delays.
    """
    needs, order, searched = {}, {}, {}
    for corner, measured in measured_by_corner.items():
        for (pin, output), timings in measured.timings.items():
            delays = {}
            for timing in timings:
                order.setdefault(pin, {}).setdefault(timing.side, len(order.get(pin, {})))
                delays.setdefault((timing.edge, timing.slew, timing.load), {})[timing.side] = timing.delay
            for edge in sides.EDGES:
                searched[(pin, output, edge)] = len({t.side for t in timings if t.edge == edge})
                for slew in slews:
                    for load in loads:
                        found = delays.get((edge, slew, load))
                        if not found:
                            raise ch.CharacteriseError(f"{pin} to {output} has no {edge} at {place(corner, slew, load)}")
                        slowest = max(found.values())
                        bound = slowest - tolerance * abs(slowest)    # delays can be negative at slow slews
                        covered = {side for side, delay in found.items() if delay >= bound}
                        needs.setdefault(pin, []).append(((output, edge), place(corner, slew, load), covered))

    kept = {}
    for pin, wanted in needs.items():
        left = list(range(len(wanted)))
        chosen = []
        while left:
            counts = {}
            for index in left:
                for side in wanted[index][2]:
                    counts[side] = counts.get(side, 0) + 1
            best = max(counts, key=lambda side: (counts[side], -order[pin][side]))
            chosen.append(best)
            left = [index for index in left if best not in wanted[index][2]]
        for (output, edge), where, covered in wanted:
            for side in chosen:
                if side in covered:
                    kept.setdefault((pin, output, edge), {}).setdefault(side, []).append(where)
    return {key: (places, searched[key]) for key, places in kept.items()}


RELTOL_PROBE_STATES = 8            # side states of the first pin in the reltol comparison
RELTOL_LOOSE, RELTOL_TIGHT = 1e-3, 1e-4
RELTOL_AGREEMENT = 0.01            # the loose tolerance is taken only where every figure agrees this well


def differences(loose, tight):
    """Worst relative difference of delay and transition between two sweeps of the same plan."""
    worst = (0.0, "no figure")
    pairs = {(t.side, t.output, t.edge, t.slew, t.load): t for t in tight}
    if len(pairs) != len(loose) or not loose:
        raise ch.CharacteriseError("the reltol comparison did not time the same edges twice")
    for timing in loose:
        other = pairs.get((timing.side, timing.output, timing.edge, timing.slew, timing.load))
        if other is None:
            raise ch.CharacteriseError("the reltol comparison did not time the same edges twice")
        for figure in ("delay", "transition"):
            a, b = getattr(timing, figure), getattr(other, figure)
            ratio = abs(a - b) / abs(b)
            if ratio > worst[0]:
                worst = (ratio, f"{figure} of {timing.output} {timing.edge} in {sides.side_text(timing.side)} at "
                                f"{timing.slew:g} ns, {timing.load:g} pF: {a * 1000:.4g} ps against {b * 1000:.4g} ps")
    return worst


def choose_reltol(context, candidates, ends, workers, joblist, log):
    """reltol 1e-3 where one pin's sweep at the grid corners agrees with 1e-4 within 1%, else 1e-4."""
    pin, found = next(iter(candidates.items()))
    probe = {pin: found[:RELTOL_PROBE_STATES]}
    runs = [ch.measure(context, probe, *ends, f"reltol{k}", workers, joblist, reltol=reltol)
            for k, reltol in enumerate((RELTOL_LOOSE, RELTOL_TIGHT))]
    flatten = lambda measured: [t for timings in measured.timings.values() for t in timings]
    worst, where = differences(flatten(runs[0]), flatten(runs[1]))
    reltol = RELTOL_LOOSE if worst <= RELTOL_AGREEMENT else RELTOL_TIGHT
    text = (f"reltol {reltol:g}: {RELTOL_LOOSE:g} against {RELTOL_TIGHT:g} on {len(probe[pin])} side states of "
            f"{pin}, worst {100 * worst:.3g}% ({where})")
    log(f"{context.spec.name}: {text}")
    return reltol, text


def reused(cache, digest, corners, reltol):
    """The search measurements of an earlier run on the same netlist, corners and reltol, or None."""
    try:
        found_digest, found_reltol, measured, _ = pickle.loads(Path(cache).read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, ValueError, TypeError):
        return None
    if found_digest != digest or found_reltol != reltol or sorted(measured) != corners:
        return None
    return measured


def search_cell(spec, netlist, corners, run_dir, workers, joblist, log, dc_tables, reuse=False):
    """The record of one cell: kept side states from every corner, grid and its error at tt and ss."""
    contexts = ch.contexts_of(spec, netlist, corners, run_dir, dc_tables)
    if "tt" not in contexts:
        raise ch.CharacteriseError(f"{spec.name}: the grid is chosen at tt, which is not among the corners")
    candidates = {pin: ch.sensitising(spec, pin) for pin in spec.inputs}
    candidates = {pin: found for pin, found in candidates.items() if found}
    if not candidates:
        raise ch.CharacteriseError(f"{spec.name}: no input moves an output, so there is nothing to search")
    ends = list(ch.SLEW_NS), list(ch.LOAD_PF)
    typical = contexts["tt"]
    reltol, reltol_text = choose_reltol(typical, candidates, ends, workers, joblist, log)
    cpu = {"reltol_tt": typical.cpu}

    # SEARCH AT THE GRID CORNERS
    cache = Path(run_dir) / f"{spec.name}.search.pickle"
    digest = netlists.digest(netlist)
    measured = reused(cache, digest, sorted(contexts), reltol) if reuse else None
    if measured is None:
        measured = {}
        for name, context in contexts.items():
            before = context.cpu
            measured[name] = ch.measure(context, candidates, *ends, "search", workers, joblist, split_loads=True,
                                        reltol=reltol)
            cpu[f"search_{name}"] = context.cpu - before
        cache.write_bytes(pickle.dumps((digest, reltol, measured, cpu)))
    else:
        cpu.update(pickle.loads(cache.read_bytes())[3])
        log(f"{spec.name}: search reused from {cache}")
        log(f"{spec.name}/{name}: searched {sum(len(found) for found in candidates.values())} side states, "
            f"ngspice CPU {context.cpu / 60:.2f} core-min")
    kept = keep(measured, *ends)
    hazards = {}
    with (Path(run_dir) / f"{spec.name}.hazards.txt").open("w") as listing:
        for name, found in measured.items():
            for hazard in found.hazards:
                listing.write(f"{name} {hazard.pin} {hazard.input_edge} in {sides.side_text(hazard.side)} at "
                              f"{hazard.slew:g} ns, {hazard.load:g} pF: {hazard.output} crosses VDD/2 "
                              f"{hazard.crossings} times, first {hazard.first:.3g} ns into the ramp\n")
                if name == "tt":
                    hazards.setdefault(f"{hazard.pin} to {hazard.output}", set()).add((hazard.side, hazard.input_edge))
    arcs = []
    for (pin, output) in ch.arcs_of(spec):
        for edge in sides.EDGES:
            places, searched = kept[(pin, output, edge)]
            arcs.append(sides.ArcSides(pin, output, edge, searched,
                                       [sides.Kept(side, found) for side, found in places.items()]))
    record = sides.Sides(spec.name, netlists.digest(netlist), [], [], arcs, reltol=reltol)
    record.errors["reltol"] = reltol_text
    record.hazards = {arc: len(found) for arc, found in sorted(hazards.items())}
    chosen = {pin: record.sides_of(pin) for pin in spec.inputs if record.sides_of(pin)}
    log(f"{spec.name}: kept {sum(len(found) for found in chosen.values())} side states: "
        + ", ".join(f"{pin} {len(found)}" for pin, found in chosen.items()))

    # GRID AT TT, ITS ERROR AT SS
    before = typical.cpu
    points = lambda slews, loads: ch.measure(typical, chosen, slews, loads, "grid", workers, joblist,
                                             split_loads=True, reltol=reltol).points
    slews, loads, worst, _ = ch.choose_grid(points, spec.name, log)
    cpu["grid_tt"] = typical.cpu - before
    record.slews, record.loads = slews, loads
    record.errors["tt"] = ch.describe_grid(worst, "tt")
    log(f"{spec.name}: {record.errors['tt']}")
    if "ss" in contexts:
        slow = contexts["ss"]
        before = slow.cpu
        every_slew = sorted(set(slews) | set(ch.midpoints(slews)))
        every_load = sorted(set(loads) | set(ch.midpoints(loads)))
        found = ch.measure(slow, chosen, every_slew, every_load, "check", workers, joblist, split_loads=True,
                           reltol=reltol)
        _, _, worst_slow = ch.grid_error(found.points, slews, loads)
        cpu["check_ss"] = slow.cpu - before
        record.errors["ss"] = ch.describe_grid(worst_slow, "ss")
        log(f"{spec.name}: {record.errors['ss']}")
    record.cpu = cpu
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default=str(ROOT / "sides"), help="folder of the records")
    parser.add_argument("--run", default="build/sides", help="run folders and log")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--corners", default=",".join(c.name for c in spice.corners()))
    parser.add_argument("--dc", default="build/dc", help="folder of the tables that make dc writes")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--reuse-search", action="store_true",
                        help="take the grid-corner search from the run folder where it matches the netlist")
    args = parser.parse_args(argv)

    run_dir = Path(args.run)
    run_dir.mkdir(parents=True, exist_ok=True)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    joblist = run_dir / "jobs.txt"
    joblist.write_text("")
    log_file = (run_dir / "sides.log").open("w")

    def log(message):
        print(message, flush=True)
        log_file.write(message + "\n")
        log_file.flush()

    try:
        corners = [spice.corner(name) for name in args.corners.split(",")]
        for name in args.cells:
            start = time.monotonic()
            spec = read_spec(name, args.cells_dir)
            if not spec.functions:
                raise ch.CharacteriseError(f"{name} has no logic, so it has no side states")
            netlist = Path(args.extracted) / f"{name}.spice"
            record = search_cell(spec, netlist, corners, run_dir, args.workers, joblist, log, args.dc,
                                 args.reuse_search)
            path = Path(args.out) / f"{name}.toml"
            sides.write(record, path, f"build/extracted/{name}.spice")
            sides.read(path, name, netlist, spec.inputs, spec.outputs)
            total = sum(record.cpu.values())
            log(f"wrote {path}: ngspice CPU {total / 60:.2f} core-min, wall {time.monotonic() - start:.0f} s")
    except (ch.CharacteriseError, CellError, spice.SimulationError, sides.SidesError, logic.LogicError,
            netlists.NetlistError) as error:
        log(f"error: {error}")
        return 1
    finally:
        log_file.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""make sides: every sensitising side state timed at the corners of the grid, the slowest kept, and the grid."""

import argparse
import os
import pickle
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import characterise as ch
from . import logic, netlist as netlists, sides, spice, sweep
from .cell import CellError, read_spec

ROOT = Path(__file__).resolve().parent.parent


KEEP_TOLERANCE = 0.01             # a kept state may be this much faster than the slowest at a place


def place(corner, slew, load):
    return f"{corner} {slew:g} ns {load:g} pF"


def cover(wanted, order):
    """The fewest states, chosen greedily, that meet every want; each want is the set of states that meet it.

    Of states that meet as many wants, the one first in order is taken.
    """
    left = [found for found in wanted]
    if any(not found for found in left):
        raise ch.CharacteriseError("a place has no state within the tolerance of its slowest")
    chosen = []
    while left:
        counts = {}
        for found in left:
            for side in found:
                counts[side] = counts.get(side, 0) + 1
        best = max(counts, key=lambda side: (counts[side], -order[side]))
        chosen.append(best)
        left = [found for found in left if best not in found]
    return chosen


def within(delays, tolerance):
    """The states whose delay lies within tolerance of the slowest; delays can be negative at slow slews."""
    slowest = max(delays.values())
    bound = slowest - tolerance * abs(slowest)
    return {side for side, delay in delays.items() if delay >= bound}


def point_cover(by_state, pin, states, slews, loads, tolerance=KEEP_TOLERANCE):
    """[slew][load] -> indices of the fewest states that bring each arc and edge of the pin within tolerance
    of its slowest kept state there."""
    order = {side: index for index, side in enumerate(states)}
    outputs = sorted({key[1] for key in by_state if key[0] == pin})
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            wanted = []
            for output in outputs:
                for edge in sides.EDGES:
                    delays = {side: getattr(by_state[(pin, output, side)][(slew, load)], f"delay_{edge}")
                              for side in states if (pin, output, side) in by_state}
                    wanted.append(within(delays, tolerance))
            row.append(sorted(order[side] for side in cover(wanted, order)))
        rows.append(row)
    return rows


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
                            raise ch.CharacteriseError(f"{pin} to {output} has no {edge} at "
                                                       f"{place(corner, slew, load)}")
                        needs.setdefault(pin, []).append(((output, edge), place(corner, slew, load),
                                                          within(found, tolerance)))

    kept = {}
    for pin, wanted in needs.items():
        chosen = cover([covered for _, _, covered in wanted], order[pin])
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


def reused(cache, key):
    """The search measurements that an earlier run left under the same key, or None."""
    try:
        found_key, measured, _ = pickle.loads(Path(cache).read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, ValueError, TypeError):
        return None
    return measured if found_key == key else None


def search_cell(spec, netlist, corners, run_dir, workers, joblist, log, dc_tables, reuse=False):
    """The record of one cell: kept side states from every corner, and the grid of each pin chosen at every
    corner."""
    contexts = ch.contexts_of(spec, netlist, corners, run_dir, dc_tables)
    if "tt" not in contexts:
        raise ch.CharacteriseError(f"{spec.name}: reltol is chosen at tt, which is not among the corners")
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
    measured = reused(cache, (digest, reltol, sorted(contexts), ends, candidates)) if reuse else None
    if measured is None:
        measured = {}
        for name, context in contexts.items():
            before = context.cpu
            measured[name] = ch.measure(context, candidates, *ends, "search", workers, joblist, split_loads=True,
                                        reltol=reltol)
            cpu[f"search_{name}"] = context.cpu - before
            log(f"{spec.name}/{name}: searched {sum(len(found) for found in candidates.values())} side states, "
                f"ngspice CPU {cpu[f'search_{name}'] / 60:.2f} core-min")
        cache.write_bytes(pickle.dumps(((digest, reltol, sorted(contexts), ends, candidates), measured, cpu)))
    else:
        cpu.update(pickle.loads(cache.read_bytes())[2])
        log(f"{spec.name}: search reused from {cache}")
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
    record = sides.Sides(spec.name, digest, [], arcs, reltol=reltol)
    record.errors["reltol"] = reltol_text
    record.hazards = {arc: len(found) for arc, found in sorted(hazards.items())}
    record.cpu = cpu
    searched = {pin: len(found) for pin, found in candidates.items()}
    record = grid_cell(record, spec, contexts, searched, run_dir, workers, joblist, log, reuse)
    return capacitance_cell(record, spec, contexts, workers, joblist, log)


def grid_cell(record, spec, contexts, searched, run_dir, workers, joblist, log, reuse=False):
    """The grid of each pin of a record whose states are kept, chosen at every corner, with the states to
    simulate at each grid point of each corner."""
    chosen = {pin: record.sides_of(pin) for pin in spec.inputs if record.sides_of(pin)}
    log(f"{spec.name}: kept {sum(len(found) for found in chosen.values())} side states: "
        + ", ".join(f"{pin} {len(found)}" for pin, found in chosen.items()))
    settings = sweep.with_reltol(sweep.CHOSEN, record.reltol)
    corners = list(contexts)

    # GRID OF EACH PIN AT EVERY CORNER
    # Each kept state is judged on its own surfaces. The slowest state can change between two
    # grid points, and the transition taken from it then jumps, which no grid would smooth.
    share = max(1, -(-workers // len(chosen)))

    def grid_of(pin, copies):
        def points(slews, loads):
            found = measure_corners(copies, {pin: chosen[pin]}, slews, loads, f"grid_{pin}", share, joblist,
                                    record.reltol)
            return {name: ch.points_by_state(measured.timings, slews, loads, f"{spec.name}/{name}")
                    for name, measured in found.items()}
        key = (record.netlist_sha256, settings, corners, chosen[pin], grid_settings())
        return cached(Path(run_dir) / f"{spec.name}.grid_{pin}.pickle", key, reuse,
                      lambda: ch.choose_grid(points, f"{spec.name} {pin}", log), copies)

    grids, spent = per_pin(grid_of, contexts, chosen)
    record.cpu = {step: value for step, value in record.cpu.items() if not step.startswith(("grid", "cover"))}
    record.cpu["grid"] = spent
    record.pins = []
    for pin, (slews, loads, worst, known) in grids.items():
        grid = sides.PinGrid(pin, slews, loads, chosen[pin], {}, {}, searched[pin])
        for name in corners:
            grid.cover[name] = point_cover(known[name], pin, chosen[pin], slews, loads)
            grid.errors[name] = ch.describe_grid(worst[name], name)
            grid.ratios[name] = round(worst[name][0], 4)
        record.pins.append(grid)
        log(f"{spec.name} {pin}: grid {len(slews)} x {len(loads)}; "
            + "; ".join(grid.errors[name].split(": ", 1)[-1] + f" at {name}" for name in corners))
    for name in corners:
        record.errors[name] = worst_of({pin: found[2][name] for pin, found in grids.items()}, name)
        log(f"{spec.name}: {record.errors[name]}")
    record.pins.sort(key=lambda grid: spec.inputs.index(grid.pin))
    return record


# PIN CAPACITANCE
def largest_charges(charges, where):
    """The side states that draw the most charge on each edge; of equal charges the first measured stays."""
    chosen = []
    for edge in sides.EDGES:
        found = [charge for charge in charges if charge.edge == edge]
        if not found:
            raise ch.CharacteriseError(f"{where}: no {edge} charge was measured")
        side = max(found, key=lambda charge: charge.charge).side
        if side not in chosen:
            chosen.append(side)
    return chosen


def capacitance_cell(record, spec, contexts, workers, joblist, log):
    """Every legal side state of each pin at the middle entry of its grid at every corner. The states that draw
    the most charge on either edge at any corner go into the record, and make lib simulates them again."""
    plans = {}
    for grid in record.pins:
        slew, load = grid.middle()
        plans[grid.pin] = ([slew], [load], [[(side, slew) for side in ch.legal_sides(spec, grid.pin)]])
    before = sum(context.cpu for context in contexts.values())
    prepared = {name: ch.prepare(context, plans, "capacitance", reltol=record.reltol)
                for name, context in contexts.items()}
    every = [item for found in prepared.values() for item in found]
    charges = {}
    for item, (_, found, _) in zip(every, ch.run_sweeps(every, contexts, workers, joblist)):
        charges.setdefault(item.pin, {})[item.corner.name] = found
    for grid in record.pins:
        grid.capacitance, grid.capacitance_searched = [], len(plans[grid.pin][2][0])
        for name, found in charges[grid.pin].items():
            for side in largest_charges(found, f"{spec.name}/{name} {grid.pin}"):
                if side not in grid.capacitance:
                    grid.capacitance.append(side)
            most = {edge: max(c.charge for c in found if c.edge == edge) / contexts[name].corner.vdd * 1000
                    for edge in sides.EDGES}
            log(f"{spec.name}/{name} {grid.pin}: {most['rise']:.4g} fF rising and {most['fall']:.4g} fF falling, "
                f"the most of {grid.capacitance_searched} side states")
    record.cpu["capacitance"] = sum(context.cpu for context in contexts.values()) - before
    return record


def measure_corners(contexts, sides_by_pin, slews, loads, label, workers, joblist, reltol):
    """ch.measure at every corner in one pool; {corner: Measured}."""
    plans = ch.every_point(sides_by_pin, slews, loads)
    prepared = {name: ch.prepare(context, plans, label, split_loads=True, reltol=reltol)
                for name, context in contexts.items()}
    every = [item for found in prepared.values() for item in found]
    outcomes = dict(zip(map(id, every), ch.run_sweeps(every, contexts, workers, joblist)))
    return {name: ch.collect(contexts[name], plans, found, [outcomes[id(item)] for item in found])
            for name, found in prepared.items()}


def regrid_cell(spec, netlist, corners, run_dir, workers, joblist, log, dc_tables, records, reuse=False):
    """A new grid for the kept states of the committed record, which must have been searched on this netlist."""
    contexts = ch.contexts_of(spec, netlist, corners, run_dir, dc_tables)
    try:
        record = sides.read(Path(records) / f"{spec.name}.toml", spec.name, netlist, spec.inputs, spec.outputs,
                            capacitance=False)
    except sides.SidesError as error:
        raise ch.CharacteriseError(str(error)) from error
    searched = {grid.pin: grid.searched for grid in record.pins}
    missing = sorted({pin for pin in spec.inputs if record.sides_of(pin)} - set(searched))
    if missing:
        raise ch.CharacteriseError(f"{spec.name}: {record.path} gives no searched count for {', '.join(missing)}")
    record.errors = {name: text for name, text in record.errors.items() if name == "reltol"}
    record = grid_cell(record, spec, contexts, searched, run_dir, workers, joblist, log, reuse)
    return capacitance_cell(record, spec, contexts, workers, joblist, log)


def recapacitance_cell(spec, netlist, corners, run_dir, workers, joblist, log, dc_tables, records):
    """The committed record, searched on this netlist, with the states of its pin capacitance searched again."""
    contexts = ch.contexts_of(spec, netlist, corners, run_dir, dc_tables)
    try:
        record = sides.read(Path(records) / f"{spec.name}.toml", spec.name, netlist, spec.inputs, spec.outputs,
                            list(contexts), capacitance=False)
    except sides.SidesError as error:
        raise ch.CharacteriseError(str(error)) from error
    return capacitance_cell(record, spec, contexts, workers, joblist, log)


def grid_settings():
    return (ch.SLEW_NS, ch.LOAD_PF, ch.START_POINTS, ch.MAX_POINTS, ch.GRID_ERROR_PCT, ch.GRID_ERROR_PS)


def cached(path, key, reuse, make, contexts):
    """make(), or with reuse the result that an earlier run left at path under the same key, whose CPU
    time is then added to the contexts as that run spent it."""
    if reuse:
        try:
            found_key, result, spent = pickle.loads(Path(path).read_bytes())
            if found_key == key:
                next(iter(contexts.values())).cpu += spent
                return result
        except (OSError, pickle.UnpicklingError, EOFError, ValueError, TypeError):
            pass
    before = sum(context.cpu for context in contexts.values())
    result = make()
    Path(path).write_bytes(pickle.dumps((key, result, sum(context.cpu for context in contexts.values()) - before)))
    return result


def per_pin(function, contexts, chosen):
    """function(pin, contexts) for every pin at once, each on copies of the contexts of every corner; returns
    the results by pin and the ngspice CPU seconds of all of them."""
    copies = {pin: {name: replace(context, cpu=0.0, jobs_done=0) for name, context in contexts.items()}
              for pin in chosen}
    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        futures = {pin: pool.submit(function, pin, copies[pin]) for pin in chosen}
        results = {pin: future.result() for pin, future in futures.items()}
    return results, sum(context.cpu for found in copies.values() for context in found.values())


def worst_of(worst_by_pin, corner):
    pin, worst = max(worst_by_pin.items(), key=lambda item: item[1][0])
    return ch.describe_grid(worst, corner)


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
    parser.add_argument("--regrid", action="store_true",
                        help="keep the side states of the committed record, which must match the netlist, and "
                             "choose only the grids again")
    parser.add_argument("--capacitance-only", action="store_true",
                        help="keep the committed record, which must match the netlist, and search only the side "
                             "states of each pin's capacitance again")
    parser.add_argument("--reuse-search", action="store_true",
                        help="take the search, the grids and the covers that an earlier run left in the run "
                             "folder, where they were made from the same netlist and settings")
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
            if not spec.inputs:
                log(f"{name}: constant outputs and no input, so no arc and no side-state record")
                continue
            netlist = Path(args.extracted) / f"{name}.spice"
            if args.capacitance_only:
                record = recapacitance_cell(spec, netlist, corners, run_dir, args.workers, joblist, log, args.dc,
                                            args.out)
            elif args.regrid:
                record = regrid_cell(spec, netlist, corners, run_dir, args.workers, joblist, log, args.dc,
                                     args.out, args.reuse_search)
            else:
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

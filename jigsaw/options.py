"""make options: transient options of the characterisation sweeps against the present ones on a fixed set of arcs."""

import argparse
import os
import sys
import time
from dataclasses import dataclass, fields, replace
from pathlib import Path

from . import characterise as ch
from . import logic, sides, spice, sweep
from .cell import CellError, read_spec

ROOT = Path(__file__).resolve().parent.parent

# a change of options is kept only where no figure of the fixed set moves past these
DELAY_PCT = 0.5
DELAY_PS = 0.5
TRANSITION_PCT = 1.0


class OptionsError(Exception):
    pass


@dataclass(frozen=True)
class Move:
    figure: str                    # delay or transition
    where: str
    reference: float               # ns, present options
    trial: float                   # ns
    ratio: float                   # of the allowance; above 1 the trial is refused
    past: int = 0                  # edges of the run whose figure moved past its allowance
    edges: int = 0

    def text(self):
        change = (self.trial - self.reference) * 1000
        percent = 100 * change / 1000 / abs(self.reference)
        return (f"{self.figure} {change:+.3g} ps ({percent:+.2g}%), {self.ratio:.2f} of the allowance, "
                f"{self.where}; {self.past} of {self.edges} edges past the allowance")


def allowance(figure, value):
    if figure == "delay":
        return max(abs(value) * DELAY_PCT / 100, DELAY_PS / 1000)
    return abs(value) * TRANSITION_PCT / 100


def timing_key(where, timing):
    return (where, timing.output, timing.edge, timing.input_edge, timing.side, timing.slew, timing.load)


def label(key):
    where, output, edge, input_edge, side, slew, load = key
    return (f"{where} to {output} {edge} on input {input_edge} in {sweep.side_text(side)} at {slew:g} ns, "
            f"{load:g} pF")


def compare(reference, trial):
    """{figure: worst Move} of two runs of the same edges; reference and trial map an arc's name to its timings.

    Of moves with equal ratios the first met stays. The runs must time exactly the same edges.
    """
    old = {timing_key(where, t): t for where, found in reference.items() for t in found}
    new = {timing_key(where, t): t for where, found in trial.items() for t in found}
    if not old:
        raise OptionsError("the present options timed no edge")
    missing, extra = sorted(set(old) - set(new)), sorted(set(new) - set(old))
    if missing or extra:
        key = (missing or extra)[0]
        raise OptionsError(f"the two runs did not time the same edges: {label(key)} is only in the "
                           f"{'present' if missing else 'trial'} run ({len(missing)} and {len(extra)} such edges)")
    worst, past = {}, {"delay": 0, "transition": 0}
    for key, before in old.items():
        after = new[key]
        for figure in ("delay", "transition"):
            a, b = getattr(before, figure), getattr(after, figure)
            ratio = abs(b - a) / allowance(figure, a)
            past[figure] += ratio > 1
            if figure not in worst or ratio > worst[figure].ratio:
                worst[figure] = Move(figure, label(key), a, b, ratio)
    return {figure: replace(move, past=past[figure], edges=len(old)) for figure, move in worst.items()}


def accepted(worst):
    return all(move.ratio <= 1 for move in worst.values())


# SETTINGS
def parse_trial(text):
    """FIELD=VALUE[,FIELD=VALUE] of sweep.Settings, applied to the present settings."""
    names = {field.name: field.type for field in fields(sweep.Settings)}
    changes = {}
    for part in text.split(","):
        name, _, value = part.partition("=")
        if name not in names or not value:
            raise OptionsError(f"trial '{text}': '{part}' is not FIELD=VALUE with FIELD one of {', '.join(names)}")
        try:
            if name == "sized":
                if value not in ("0", "1"):
                    raise ValueError(value)
                changes[name] = value == "1"
            elif name == "method":
                if value not in ("trap", "gear"):
                    raise ValueError(value)
                changes[name] = value
            else:
                changes[name] = float(value)
        except ValueError:
            raise OptionsError(f"trial '{text}': {name} cannot be '{value}'") from None
    return replace(sweep.PRESENT, **changes)


# FIXED SET
def fixed_plans(record):
    """Every kept state of each pin at the grid's first and last slew and load."""
    plans = {}
    for grid in record.pins:
        slews, loads = [grid.slews[0], grid.slews[-1]], [grid.loads[0], grid.loads[-1]]
        segments = [(side, slew) for side in grid.states for slew in slews]
        plans[grid.pin] = (slews, loads, [segments] * len(loads))
    return plans


def study(cells, corners, trials, run_dir, workers, log, extracted, dc_tables, sides_dir, cells_dir):
    """Rows (settings, CPU s, {figure: worst Move} or None for the present options) of every trial."""
    contexts, plans, reltols = [], {}, {}
    for name in cells:
        spec = read_spec(name, cells_dir)
        netlist = Path(extracted) / f"{name}.spice"
        found = ch.contexts_of(spec, netlist, corners, Path(run_dir) / "present", dc_tables)
        try:
            record = sides.read(Path(sides_dir) / f"{name}.toml", name, netlist, spec.inputs, spec.outputs)
        except sides.SidesError as error:
            raise OptionsError(str(error)) from error
        plans[name], reltols[name] = fixed_plans(record), record.reltol
        contexts += list(found.values())
    rows, reference = [], None
    for index, settings in enumerate([sweep.PRESENT] + trials):
        prepared = []
        for context in contexts:
            context.run_dir = Path(run_dir) / f"trial_{index}" / context.spec.name / context.corner.name
            context.jobs_done, context.cpu = 0, 0.0
            # a trial of reltol overrides the cell's recorded one
            reltol = settings.reltol if settings.reltol != sweep.PRESENT.reltol else reltols[context.spec.name]
            prepared.append((context, ch.prepare(context, plans[context.spec.name], "options", split_loads=True,
                                                 reltol=reltol, settings=settings)))
        every = [item for _, found in prepared for item in found]
        started = time.monotonic()
        outcomes = iter(run_all(every, contexts, workers))
        timings = {}
        for context, found in prepared:
            for item in found:
                where = f"{context.spec.name}/{context.corner.name} {item.pin}"
                timings.setdefault(where, []).extend(next(outcomes)[0])
        cpu = sum(item.job.cpu for item in every)
        if reference is None:
            reference, worst = timings, None
        else:
            worst = compare(reference, timings)
        rows.append((settings, cpu, worst))
        log(f"{settings.text()}: ngspice CPU {cpu / 60:.2f} core-min, wall {time.monotonic() - started:.0f} s"
            + ("" if worst is None else "; " + "; ".join(move.text() for move in worst.values())))
    return rows


def run_all(sweeps, contexts, workers):
    """Every sweep on one pool, each read with the leakage of its own cell and corner."""
    spice.run_all([item.job for item in sweeps], workers)
    return read_sweeps(sweeps, {(context.spec.name, context.corner.name): context.leakage for context in contexts})


def read_sweeps(sweeps, leakage):
    """(timings, charges, hazards) of each finished sweep; leakage maps (cell, corner) to its leakage map."""
    try:
        return [sweep.results(item, leakage[(item.spec.name, item.corner.name)]) for item in sweeps]
    except sweep.SweepError as error:
        raise OptionsError(str(error)) from error


def table(rows):
    present = rows[0][1]
    out = ["| options | ngspice CPU (core-min) | against present | worst delay move | worst transition move | kept |",
           "|---|---|---|---|---|---|"]
    for settings, cpu, worst in rows:
        if worst is None:
            out.append(f"| {settings.text()} (present) | {cpu / 60:.2f} | 1.00 | - | - | - |")
            continue
        out.append(f"| {settings.text()} | {cpu / 60:.2f} | {cpu / present:.2f} | {worst['delay'].text()} | "
                   f"{worst['transition'].text()} | {'yes' if accepted(worst) else 'no'} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--trial", action="append", default=[],
                        help="FIELD=VALUE[,FIELD=VALUE] of the sweep settings, changed from the present ones")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--dc", default="build/dc")
    parser.add_argument("--sides", default=str(ROOT / "sides"))
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--run", default="build/options")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    run_dir = Path(args.run)
    run_dir.mkdir(parents=True, exist_ok=True)
    with (run_dir / "options.log").open("w") as log_file:
        def log(message):
            print(message, flush=True)
            log_file.write(message + "\n")
            log_file.flush()

        try:
            trials = [parse_trial(text) for text in args.trial]
            if not trials:
                raise OptionsError("no --trial given")
            corners = [spice.corner(name) for name in args.corners.split(",")]
            rows = study(args.cells, corners, trials, run_dir, args.workers, log, args.extracted, args.dc,
                         args.sides, args.cells_dir)
        except (OptionsError, ch.CharacteriseError, CellError, spice.SimulationError, logic.LogicError) as error:
            log(f"error: {error}")
            return 1
        text = table(rows)
        (run_dir / "options.md").write_text(text)
        log(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

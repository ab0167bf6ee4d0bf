"""The stage table of a build: wall and CPU time of each stage beside its budget, in core-minutes."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# core-minutes on the slow machine, from the plan's budget table for today's content
BUDGETS = {"generator": 8, "dc-states": 7, "characterise": 30, "qcrit": 10, "block": 10, "unit-tests": 7,
           "signoff": 125}
WHOLE_RUN = 197
LINE = re.compile(r"^(\S+)\s+(\d+(?:\.\d+)?) s\s+(\d+(?:\.\d+)?) s\s+exit (\d+)$")
PROCESSOR = re.compile(r"^processor: (\S.*), (\d+(?:\.\d+)?) MHz, nproc (\d+)$")


class StageError(Exception):
    pass


@dataclass
class Stage:
    name: str
    wall: float                    # s
    cpu: float                     # s, user and system of the stage's processes
    status: int

    @property
    def core_minutes(self):
        return self.cpu / 60


@dataclass
class Machine:
    model: str
    clock: float                   # MHz
    cores: int

    def __str__(self):
        return f"{self.model}, {self.clock:.0f} MHz, nproc {self.cores}"


def read(path):
    """(Machine, [Stage, ...]); the first line names the processor, because figures are compared only between
    runs on the same kind of processor."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StageError(f"cannot read the stage times {path}: {error.strerror}") from error
    if not lines:
        raise StageError(f"{path}: no stage was recorded")
    found = PROCESSOR.match(lines[0].strip())
    if not found:
        raise StageError(f"{path}:1: the record does not begin with the processor line "
                         f"'processor: MODEL, CLOCK MHz, nproc N', so its times cannot be compared")
    machine = Machine(found.group(1), float(found.group(2)), int(found.group(3)))
    stages = []
    for number, line in enumerate(lines[1:], 2):
        match = LINE.match(line.strip())
        if not match:
            raise StageError(f"{path}:{number}: unparsed stage line '{line}'")
        name, wall, cpu, status = match.groups()
        stages.append(Stage(name, float(wall), float(cpu), int(status)))
    if not stages:
        raise StageError(f"{path}: no stage was recorded")
    return machine, stages


def read_inside(path):
    """Stages run inside another one (the critical-charge brackets inside signoff), in the stage line format,
    summed by the name before its first dash."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StageError(f"cannot read the times of the stages inside signoff {path}: {error.strerror}") from error
    summed = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line.strip())
        if not match:
            raise StageError(f"{path}:{number}: unparsed stage line '{line}'")
        name, wall, cpu, status = match.groups()
        group = name.split("-")[0]
        found = summed.setdefault(group, Stage(group, 0.0, 0.0, 0))
        found.wall += float(wall)
        found.cpu += float(cpu)
        found.status = max(found.status, int(status))
    if not summed:
        raise StageError(f"{path}: no stage was recorded")
    return list(summed.values())


def row(stage):
    budget = BUDGETS.get(stage.name)
    over = "  over budget" if budget is not None and stage.core_minutes > budget else ""
    return (f"{stage.name:<12} {stage.wall:9.1f} {stage.cpu:9.1f} {stage.core_minutes:9.2f} "
            f"{budget if budget is not None else '-':>7}  {stage.status}{over}")


def table(machine, stages, inside=()):
    rows = [f"processor: {machine}",
            f"{'stage':<12} {'wall s':>9} {'CPU s':>9} {'core-min':>9} {'budget':>7}  exit"]
    rows += [row(stage) for stage in stages]
    wall = sum(stage.wall for stage in stages)
    cpu = sum(stage.cpu for stage in stages)
    over = "  over budget" if cpu / 60 > WHOLE_RUN else ""
    rows.append(f"{'total':<12} {wall:9.1f} {cpu:9.1f} {cpu / 60:9.2f} {WHOLE_RUN:>7}{over}")
    if inside:
        rows.append("inside signoff, counted in its row")
        rows += [row(stage) for stage in inside]
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stages", nargs="?", default="build/stages.txt")
    parser.add_argument("--inside", help="stages run inside signoff, such as build/inside-signoff.txt")
    args = parser.parse_args(argv)
    try:
        inside = read_inside(args.inside) if args.inside else ()
        print(table(*read(args.stages), inside), end="")
    except StageError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

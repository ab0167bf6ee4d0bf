"""1-hot groups of the extracted netlist: in every legal state one line of each group is high and the rest low."""

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import fullswing, logic, spice

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules"
SUPPLIES = fullswing.SUPPLIES


class OneHotError(Exception):
    pass


# HINTS
def read_groups(hints):
    """The [onehot] table of a hint file as group -> line names, in the order written."""
    hints = Path(hints)
    try:
        table = tomllib.loads(hints.read_text()).get("onehot")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OneHotError(f"cannot read {hints}: {error}") from error
    if table is None:
        raise OneHotError(f"{hints}: no [onehot] table, so there is no 1-hot group to check")
    if not isinstance(table, dict) or not table:
        raise OneHotError(f"{hints}: [onehot] names no group")

    groups, seen = {}, {}
    for group, lines in table.items():
        if not isinstance(lines, list) or not all(isinstance(line, str) and line for line in lines):
            raise OneHotError(f"{hints}: 1-hot group {group} is {lines!r}, not a list of net names")
        if not lines:
            raise OneHotError(f"{hints}: 1-hot group {group} is empty")
        if len(lines) < 2:
            raise OneHotError(f"{hints}: 1-hot group {group} has the single line {lines[0]}, a group needs two")
        for line in lines:
            key = line.lower()
            if key in seen:
                raise OneHotError(f"{hints}: 1-hot group {group} names line {line}, "
                                  f"which group {seen[key]} already names")
            seen[key] = group
        groups[group] = list(lines)
    return groups


# JUDGEMENT
@dataclass(frozen=True)
class Reading:
    group: str
    line: str
    state: tuple                   # ((pin, level), ...) in input order
    corner: str
    vdd: float
    volts: float


@dataclass(frozen=True)
class Line(Reading):
    hot: bool                      # the rail the line must sit at, VDD when hot

    @property
    def level(self):
        return self.volts / self.vdd

    @property
    def offset(self):
        """Distance from the required rail as a fraction of VDD; past the rail it is negative."""
        return 1 - self.level if self.hot else self.level

    def margin(self, fraction):
        if self.hot:
            return self.volts - (1 - fraction) * self.vdd
        return fraction * self.vdd - self.volts

    def passes(self, fraction):
        return self.margin(fraction) > 0


@dataclass(frozen=True)
class Failure:
    group: str
    state: tuple
    corner: str
    vdd: float
    hot: tuple                     # ((line, volts), ...) above (1 - fraction) of VDD
    cold: tuple                    # ... below fraction of VDD
    between: tuple                 # ... neither

    def text(self):
        def listed(lines):
            return ", ".join(f"{line} {volts:.4f} V" for line, volts in lines) or "-"

        return f"hot {listed(self.hot)}  cold {listed(self.cold)}  between {listed(self.between)}"


state_text = fullswing.state_text


def worst_of(items):
    """The item furthest from its required rail as a fraction of VDD; the first of equals stays."""
    found = None
    for item in items:
        if found is None or item.offset > found.offset:
            found = item
    return found


def judge(readings, fraction):
    """The worst line of each group and every group, state and corner that breaks the rule.

    The highest line of a group (the first of equals) is taken as the one that must be hot and every
    other line must be cold. This restates the rule and gives each line a rail to take its margin from.
    """
    sets = {}
    for reading in readings:
        sets.setdefault((reading.group, reading.state, reading.corner), []).append(reading)

    worst, failures = {}, []
    for (group, state, corner), found in sets.items():
        top = 0
        for index, reading in enumerate(found):
            if reading.volts > found[top].volts:
                top = index
        lines = [Line(**vars(reading), hot=index == top) for index, reading in enumerate(found)]
        worst[group] = worst_of([worst[group]] + lines if group in worst else lines)
        if all(line.passes(fraction) for line in lines):
            continue

        vdd = found[0].vdd
        kinds = {"hot": [], "cold": [], "between": []}
        for reading in found:
            if reading.volts > (1 - fraction) * vdd:
                kind = "hot"
            elif reading.volts < fraction * vdd:
                kind = "cold"
            else:
                kind = "between"
            kinds[kind].append((reading.line, reading.volts))
        failures.append(Failure(group, state, corner, vdd, *(tuple(members) for members in kinds.values())))
    return list(worst.values()), failures


# LOGIC
@dataclass(frozen=True)
class Output:
    pin: str
    state: tuple
    corner: str
    vdd: float
    volts: float
    expected: int                  # value of the [logic] function in this state

    @property
    def level(self):
        return self.volts / self.vdd

    @property
    def offset(self):
        return abs(self.volts - self.expected * self.vdd) / self.vdd

    def margin(self, fraction):
        return fraction * self.vdd - abs(self.volts - self.expected * self.vdd)

    def passes(self, fraction):
        return self.margin(fraction) >= 0


def judge_logic(outputs, functions, vdds):
    """Every output level beside its [logic] value; outputs maps (corner, state) to {pin: volts}."""
    found = []
    for (corner, state), levels in outputs.items():
        for pin, volts in levels.items():
            try:
                expected = functions[pin](dict(state))
            except (KeyError, logic.LogicError) as error:
                raise OneHotError(f"output {pin} in state {state_text(state)}: no expected value ({error})") from error
            found.append(Output(pin, state, corner, vdds[corner], volts, expected))
    return found


def logic_values(result):
    """Logic value of every output in every state, as {(corner, state): {pin: 0 or 1}}."""
    vdds = {corner.name: corner.vdd for corner in result.corners}
    values = {}
    for (corner, state), levels in result.outputs.items():
        vdd, band = vdds[corner], result.fraction * vdds[corner]
        values[(corner, state)] = {}
        for pin, volts in levels.items():
            if abs(volts - vdd) <= band:
                values[(corner, state)][pin] = 1
            elif abs(volts) <= band:
                values[(corner, state)][pin] = 0
            else:
                raise OneHotError(f"{result.cell}: output {pin} is at {volts:.4f} V in state {state_text(state)} "
                                  f"at {corner}, within {result.fraction:g} of VDD of neither rail")
    return values


# RESULT
@dataclass
class Result:
    cell: str
    fraction: float
    corners: list
    states: list
    groups: dict                   # group -> line names as the hint file writes them
    lines: list                    # worst Line of each group
    failures: list                 # Failure of each group, state and corner that breaks the rule
    outputs: dict                  # (corner, state) -> {pin: volts}
    levels: list                   # Output of every pin, state and corner

    @property
    def worst(self):
        return worst_of(self.lines)

    @property
    def logic_failures(self):
        return [output for output in self.levels if not output.passes(self.fraction)]

    @property
    def passed(self):
        return not self.failures and not self.logic_failures

    def tail(self, item):
        verdict = "pass" if item.passes(self.fraction) else "FAIL"
        return (f"state {state_text(item.state)}  corner {item.corner}  volts {item.volts:.4f}  "
                f"level {item.level:.4f}  margin {item.margin(self.fraction):+.4f} V  {verdict}")

    def report(self):
        corners = " ".join(corner.name for corner in self.corners)
        lines = [f"{self.cell} 1-hot: one line of each group above {1 - self.fraction:.0%} of VDD and the others "
                 f"below {self.fraction:.0%}, outputs within {self.fraction:.0%} of VDD of their [logic] value, "
                 f"corners {corners}, input states {len(self.states)}"]
        for line in self.lines:
            lines.append(f"group {line.group}  worst line {line.line}  {self.tail(line)}")
        for failure in self.failures:
            lines.append(f"failure group {failure.group}  state {state_text(failure.state)}  corner {failure.corner}  "
                         f"{failure.text()}")
        for output in self.logic_failures:
            lines.append(f"logic output {output.pin}  expected {output.expected}  {self.tail(output)}")
        worst_output = worst_of(self.levels)
        if worst_output is not None:
            lines.append(f"logic worst output {worst_output.pin}  expected {worst_output.expected}  "
                         f"{self.tail(worst_output)}")
        worst = self.worst
        lines.append(f"worst group {worst.group}  line {worst.line}  {self.tail(worst)}")
        return "\n".join(lines) + "\n"


# CHECK
def check(cell, netlist, hints, tables, corners=("tt", "ss"), rules_dir=RULES):
    """Judge every group line and output of a cell from the DC tables in the folder tables."""
    try:
        fraction = fullswing.limit(rules_dir)
    except fullswing.FullSwingError as error:
        raise OneHotError(str(error)) from error
    spec, states, circuit = fullswing.read_cell(cell, netlist, hints, OneHotError)
    groups = read_groups(hints)

    # lines
    supplies = {circuit.key(supply) for supply in SUPPLIES}
    for group, lines in groups.items():
        for line in lines:
            if circuit.key(line) not in circuit.spelling:
                raise OneHotError(f"{cell}: 1-hot group {group} names line {line}, which is not a net of "
                                  f"{circuit.path}")
            if circuit.key(line) in supplies:
                raise OneHotError(f"{cell}: 1-hot group {group} names the supply {line} as a line")
    watched = [(group, line) for group, lines in groups.items() for line in lines]
    keys = [circuit.key(line) for _, line in watched] + [circuit.key(pin) for pin in spec.outputs]
    floating = [key for key in circuit.floating(list(SUPPLIES) + spec.inputs) if key in keys]
    if floating:
        names = ", ".join(circuit.spelling[key] for key in floating)
        raise OneHotError(f"{cell}: no channel or resistor path to a rail or input from {names}, "
                          f"so their DC level is undefined")
    found = fullswing.tables_of(spec, netlist, tables, corners, [line for _, line in watched] + spec.outputs,
                                OneHotError)

    # readings
    readings, outputs = [], {}
    for table in found:
        corner = table.corner
        for state in states:
            pairs = tuple(state.items())
            for group, line in watched:
                readings.append(Reading(group, line, pairs, corner.name, corner.vdd, table.volts(state, line)))
            outputs[(corner.name, pairs)] = {pin: table.volts(state, pin) for pin in spec.outputs}

    lines, failures = judge(readings, fraction)
    levels = judge_logic(outputs, spec.functions, {table.corner.name: table.corner.vdd for table in found})
    return Result(cell, fraction, [table.corner for table in found], states, groups, lines, failures, outputs,
                  levels)


def main(argv=None):
    args = fullswing.arguments(__doc__, "build/onehot", argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for cell in args.cells:
        report = out / f"{cell}.txt"
        report.unlink(missing_ok=True)
        try:
            result = check(cell, Path(args.extracted) / f"{cell}.spice", Path(args.cells_dir) / f"{cell}.toml",
                           args.dc, args.corners.split(","), args.rules)
        except (OneHotError, spice.SimulationError) as error:
            print(f"error: {error}")
            status = 1
            continue
        report.write_text(result.report())
        for failure in result.failures:
            print(f"{cell}: 1-hot group {failure.group} fails in state {state_text(failure.state)} at "
                  f"{failure.corner}, {failure.text()}")
        for output in result.logic_failures:
            print(f"{cell}: output {output.pin} is {output.volts:.4f} V in state {state_text(output.state)} at "
                  f"{output.corner}, [logic] gives {output.expected}")
        if result.passed:
            worst = result.worst
            print(f"{cell}: 1-hot passes, worst line {worst.line} of group {worst.group} "
                  f"with margin {worst.margin(result.fraction):+.4f} V ({report})")
        else:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

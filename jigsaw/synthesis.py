"""Cell functions mapped onto a Liberty with Yosys and ABC, timed with OpenSTA, and their leakage."""

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import logic, verilog

TIMEOUT = 300                      # s, one Yosys or OpenSTA run
TAIL = 15                          # log lines quoted when a run fails
INPUT_TRANSITION = 0.1             # ns
OUTPUT_LOAD = 0.01                 # pF


class SynthesisError(Exception):
    pass


# LIBERTY READER
@dataclass
class Group:
    kind: str
    args: list
    simple: dict = field(default_factory=dict)     # name -> every value given
    complex: dict = field(default_factory=dict)    # name -> argument list
    groups: list = field(default_factory=list)


@dataclass
class Library:
    path: Path
    name: str
    simple: dict
    complex: dict
    cells: dict                    # name -> Group


TOKEN = re.compile(r'(\s+|/\*.*?\*/|\\\r?\n)|"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"\\]+)|(.)', re.S)
LEAKAGE_UNITS = {"fW": 1e-3, "pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9, "W": 1e12}   # to pW


def tokens(text, path):
    found, line = [], 1
    for match in TOKEN.finditer(text):
        skipped, quoted, mark, word, stray = match.groups()
        if stray is not None:
            raise SynthesisError(f"{path} line {line}: cannot read '{stray}'")
        if skipped is None:
            if quoted is not None:
                found.append(("string", quoted, line))
            elif mark is not None:
                found.append((mark, mark, line))
            else:
                found.append(("word", word, line))
        line += match.group().count("\n")
    return found


def parse_groups(stream, path):
    root = Group("file", [])
    stack, position = [root], 0

    def fail(message):
        line = stream[min(position, len(stream) - 1)][2] if stream else 1
        raise SynthesisError(f"{path} line {line}: {message}")

    while position < len(stream):
        kind, text, _ = stream[position]
        if kind == "}":
            if len(stack) == 1:
                fail("'}' closes no group")
            stack.pop()
            position += 1
            continue
        if kind not in ("word", "string"):
            fail(f"unexpected '{text}'")
        following = stream[position + 1][0] if position + 1 < len(stream) else None
        if following == ":":
            if position + 3 >= len(stream) or stream[position + 2][0] not in ("word", "string") \
                    or stream[position + 3][0] != ";":
                fail(f"attribute {text} is not one value ended by ';'")
            stack[-1].simple.setdefault(text, []).append(stream[position + 2][1])
            position += 4
        elif following == "(":
            args, position = arguments(stream, position + 2, fail)
            after = stream[position][0] if position < len(stream) else None
            if after == "{":
                child = Group(text, args)
                stack[-1].groups.append(child)
                stack.append(child)
            elif after == ";":
                stack[-1].complex.setdefault(text, args)
            else:
                fail(f"{text} (...) is followed by neither '{{' nor ';'")
            position += 1
        else:
            fail(f"'{text}' is followed by neither ':' nor '('")
    if len(stack) != 1:
        raise SynthesisError(f"{path}: group {stack[-1].kind} ({', '.join(stack[-1].args)}) is not closed")
    return root


def arguments(stream, position, fail):
    args, expect_value = [], True
    while position < len(stream) and stream[position][0] != ")":
        kind, text, _ = stream[position]
        if expect_value and kind in ("word", "string"):
            args.append(text)
        elif not (not expect_value and kind == ","):
            fail(f"unexpected '{text}' in an argument list")
        expect_value = not expect_value
        position += 1
    if position >= len(stream):
        fail("argument list is not closed")
    if args and expect_value:
        fail("argument list ends with ','")
    return args, position + 1


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SynthesisError(f"cannot read Liberty {path}: {error}") from error
    root = parse_groups(tokens(text, path), path)
    libraries = [group for group in root.groups if group.kind == "library"]
    if len(libraries) != 1 or root.simple or root.complex or len(root.groups) != 1:
        raise SynthesisError(f"{path} does not hold exactly one library group")
    library = libraries[0]
    cells = {}
    for group in library.groups:
        if group.kind != "cell":
            continue
        if len(group.args) != 1 or group.args[0] in cells:
            raise SynthesisError(f"{path}: cell ({', '.join(group.args)}) is unnamed or given twice")
        cells[group.args[0]] = group
    return Library(path, library.args[0] if library.args else "", library.simple, library.complex, cells)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SynthesisError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SynthesisError(f"{where}: '{text}' is not finite")
    return value


def attribute(simple, name, where):
    """The one value of a simple attribute; absent or given twice fails."""
    values = simple.get(name, [])
    if len(values) != 1:
        raise SynthesisError(f"{where} has {'no' if not values else len(values)} {name} attributes, expected one")
    return values[0]


def leakage_scale(library):
    """Factor from the leakage_power_unit of a Liberty to pW."""
    unit = attribute(library.simple, "leakage_power_unit", library.path)
    found = re.fullmatch(r"(1|10|100)(fW|pW|nW|uW|mW|W)", unit or "")
    if not found:
        raise SynthesisError(f"{library.path}: leakage_power_unit is '{unit}', not one of 1, 10 or 100 fW to W")
    return int(found.group(1)) * LEAKAGE_UNITS[found.group(2)]


def cell_of(library, name):
    cell = library.cells.get(name)
    if cell is None:
        raise SynthesisError(f"cell {name} is not in {library.path}")
    return cell


def cell_leakage(library, name):
    """cell_leakage_power of one cell in pW; a missing value fails, never reads as 0.

    Only a cell with no input pin (a tie, tap or filler) may leak 0, where every device has zero drain-to-source
    voltage and the operating point resolves no current."""
    where = f"cell {name} in {library.path}"
    found = cell_of(library, name)
    value = number(attribute(found.simple, "cell_leakage_power", where), where)
    inputs = [group for group in found.groups if group.kind == "pin" and group.simple.get("direction") == ["input"]]
    if not (value > 0 or (value == 0 and not inputs)):
        raise SynthesisError(f"cell {name} in {library.path} has cell_leakage_power {value:g}, expected above 0")
    return value * leakage_scale(library)


def leakage_sum(library, counts):
    """Sum of cell_leakage_power over a netlist's cells (name -> count), in pW."""
    if not counts:
        raise SynthesisError(f"no cells to sum the leakage of from {library.path}")
    return sum(count * cell_leakage(library, name) for name, count in sorted(counts.items()))


def state_leakage(library, specs, instances, inputs):
    """Leakage of each instance in pW as OpenSTA's report_power weighs its leakage_power groups.

    instances are (name, cell, {pin: net or None}), specs maps each cell to its CellSpec, and inputs maps each
    primary input net to its probability of 1. Net probabilities follow the [logic] functions in topological
    order, the inputs of a cell taken as independent. A cell with leakage_power groups leaks the sum of value x
    P(when), plus cell_leakage_power x (1 - the P(when) of its groups above zero) as OpenSTA adds it; a cell with
    none leaks its cell_leakage_power, which may be 0."""
    def chance(function, levels):
        total = 0.0
        for state in logic.states(function.names):
            if function(state):
                weight = 1.0
                for pin, level in state.items():
                    weight *= levels[pin] if level else 1.0 - levels[pin]
                total += weight
        return total

    # CONNECTIONS
    for net, level in inputs.items():
        if not 0.0 <= level <= 1.0:
            raise SynthesisError(f"input {net} has probability {level:g}, outside 0 to 1")
    drivers, names = {}, set()
    for name, cell, pins in instances:
        spec = specs.get(cell)
        if spec is None:
            raise SynthesisError(f"instance {name}: cell {cell} has no spec")
        if name in names:
            raise SynthesisError(f"instance {name} is given twice")
        names.add(name)
        stray = sorted(set(pins) - set(spec.inputs) - set(spec.outputs))
        if stray:
            raise SynthesisError(f"instance {name}: {cell} has no signal pin {', '.join(stray)}")
        open_inputs = [pin for pin in spec.inputs if pins.get(pin) is None]
        if open_inputs:
            raise SynthesisError(f"instance {name}: input {', '.join(open_inputs)} is not connected")
        for pin in spec.outputs:
            net = pins.get(pin)
            if net is not None and (net in drivers or net in inputs):
                raise SynthesisError(f"net {net} has a second driver, {name}/{pin}")
            if net is not None:
                drivers[net] = f"{name}/{pin}"
    loads = {pins[pin] for _, cell, pins in instances for pin in specs[cell].inputs}
    undriven = sorted(loads - set(drivers) - set(inputs))
    if undriven:
        raise SynthesisError(f"net {', '.join(undriven)} has no driver")

    # NET PROBABILITIES
    levels = dict(inputs)
    waiting = list(instances)
    while waiting:
        ready = [item for item in waiting if all(item[2][pin] in levels for pin in specs[item[1]].inputs)]
        if not ready:
            raise SynthesisError(f"a combinational loop through {', '.join(sorted(n for n, _, _ in waiting))}")
        for _, cell, pins in ready:
            spec = specs[cell]
            values = {pin: levels[pins[pin]] for pin in spec.inputs}
            for pin in spec.outputs:
                if pins.get(pin) is not None:
                    levels[pins[pin]] = chance(spec.functions[pin], values)
        done = {name for name, _, _ in ready}
        waiting = [item for item in waiting if item[0] not in done]

    # LEAKAGE
    scale, found = leakage_scale(library), {}
    for name, cell, pins in instances:
        spec, where = specs[cell], f"cell {cell} in {library.path}"
        group = cell_of(library, cell)
        leakage = number(attribute(group.simple, "cell_leakage_power", where), where)
        values = {pin: levels[pins[pin]] for pin in spec.inputs}
        states = [g for g in group.groups if g.kind == "leakage_power"]
        weighted, covered = 0.0, 0.0
        for state in states:
            # OpenSTA versions differ on a group without when, so one is refused rather than guessed at
            text = attribute(state.simple, "when", f"a leakage_power group of {where}")
            value = number(attribute(state.simple, "value", f"leakage_power '{text}' of {where}"), where)
            try:
                condition = logic.Expression(text)
            except logic.LogicError as error:
                raise SynthesisError(f"{where}: when '{text}': {error}") from None
            unknown = sorted(set(condition.names) - set(spec.inputs))
            if unknown:
                raise SynthesisError(f"{where}: when '{text}' names {', '.join(unknown)}, not an input")
            duty = chance(condition, values)
            weighted += value * duty
            if value > 0:
                covered += duty
        if states:
            leakage = weighted + leakage * (1.0 - covered)
        found[name] = leakage * scale
    return found


def nominal(library, name):
    """nom_voltage or nom_temperature of a Liberty."""
    return number(attribute(library.simple, name, library.path), f"{library.path} {name}")


# VERILOG
def signals(spec):
    return [port for port in spec.ports if spec.ports[port] in ("input", "output")]


def function_module(spec, module, origin):
    """RTL of the [logic] functions of a cell, one assign an output, with the cell's port names."""
    lines = [f"// {spec.name} functions from its [logic] table, written by {origin}.",
             f"module {module} ({', '.join(signals(spec))});"]
    lines += [f"  {spec.ports[port]} {port};" for port in signals(spec)]
    lines.append("")
    for output in spec.outputs:
        if output not in spec.functions:
            raise SynthesisError(f"{spec.name}: output {output} has no function in [logic]")
        lines.append(f"  assign {output} = {verilog.expression(spec.functions[output].tree)};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def instance_module(spec, module, origin):
    """Netlist of one instance of the cell itself, for timing on its own Liberty."""
    pins = ", ".join(f".{port}({port})" for port in signals(spec))
    lines = [f"// One {spec.name} for timing on its Liberty, written by {origin}.",
             f"module {module} ({', '.join(signals(spec))});"]
    lines += [f"  {spec.ports[port]} {port};" for port in signals(spec)]
    lines += ["", f"  {spec.name} ours ({pins});", "endmodule"]
    return "\n".join(lines) + "\n"


# TOOL RUNS
def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def tail(path, lines=TAIL):
    """The first error line of a log, if any, and its last lines."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return "(no log)"
    first = next((line for line in text.splitlines() if re.match(r"\s*(ERROR|Error)\b", line)), None)
    end = "\n".join(text.splitlines()[-lines:]) or "(empty log)"
    return f"{first.strip()}\n...\n{end}" if first and first not in end else end


def run_tool(command, folder, log, timeout=TIMEOUT):
    """Run a tool in its folder with stdout and stderr in one log; a failure quotes the log's end."""
    folder = Path(folder)
    log_path = folder / log
    # Yosys' abc hangs on a long TMPDIR, so every tool gets /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        with open(log_path, "w") as handle:
            done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                  stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise SynthesisError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SynthesisError(f"{command[0]} ran past {timeout} s in {folder}; "
                             f"last lines of {log_path}:\n{tail(log_path)}") from None
    except OSError as error:
        raise SynthesisError(f"cannot start {command[0]}: {error}") from error
    if done.returncode != 0:
        raise SynthesisError(f"{command[0]} exit {done.returncode} in {folder}; "
                             f"last lines of {log_path}:\n{tail(log_path)}")
    return log_path.read_text(errors="replace")


# YOSYS AND ABC
@dataclass
class Mapped:
    top: str
    netlist: Path
    cells: dict                    # kit cell -> count
    area: float                    # um2, from stat -liberty
    yosys: str                     # version lines
    abc: str


def yosys_script(source, top, liberty):
    return "\n".join([
        f"read_verilog {source}",
        f"synth -top {top}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"tee -q -o stat.json stat -json -liberty {liberty}",
        "write_verilog -noattr netlist.v",
    ]) + "\n"


def parse_stat(text, top, where):
    """Cell counts and area of the top module from Yosys' stat -json."""
    try:
        modules = json.loads(text)["modules"]
        found = modules[f"\\{top}"]
        area = float(found["area"])
        counts = {str(name): int(count) for name, count in found["num_cells_by_type"].items()}
        total = int(found["num_cells"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SynthesisError(f"{where}: unreadable stat for module {top}: {error!r}") from None
    if len(modules) != 1:
        raise SynthesisError(f"{where}: stat lists {len(modules)} modules, expected {top} alone")
    if not counts or sum(counts.values()) != total or any(count <= 0 for count in counts.values()):
        raise SynthesisError(f"{where}: cell counts {counts} do not add up to {total} cells")
    if not (math.isfinite(area) and area > 0):
        raise SynthesisError(f"{where}: area is {area:g}, expected above 0")
    return counts, area


def tool_versions(log, where):
    yosys = re.search(r"^\s*(Yosys \d\S*.*)$", log, re.MULTILINE)
    abc = re.search(r"^ABC: (UC Berkeley, ABC \S+.*)$", log, re.MULTILINE)
    if not (yosys and abc):
        raise SynthesisError(f"{where}: the Yosys log names no {'Yosys' if not yosys else 'ABC'} version")
    return yosys.group(1).strip(), abc.group(1).strip()


def synthesise(rtl, top, liberty, folder):
    """Map the RTL onto the cells of a Liberty; the run keeps its RTL, script, log and netlist."""
    folder = fresh_folder(folder)
    (folder / "function.v").write_text(rtl)
    script = yosys_script("function.v", top, Path(liberty).resolve())
    (folder / "synth.ys").write_text(script)
    log = run_tool(["yosys", "-s", "synth.ys"], folder, "yosys.log")
    where = folder / "yosys.log"
    try:
        stat = (folder / "stat.json").read_text()
    except OSError:
        raise SynthesisError(f"Yosys wrote no stat.json in {folder}; last lines of {where}:\n{tail(where)}") from None
    if not (folder / "netlist.v").is_file():
        raise SynthesisError(f"Yosys wrote no netlist.v in {folder}; last lines of {where}:\n{tail(where)}")
    counts, area = parse_stat(stat, top, folder / "stat.json")
    yosys, abc = tool_versions(log, where)
    return Mapped(top, folder / "netlist.v", counts, area, yosys, abc)


# OPENSTA
@dataclass
class Timing:
    worst: float                   # ns
    start: str
    end: str
    arrivals: dict                 # output -> worst arrival, ns
    version: str


def sta_script(netlist, top, liberty, outputs):
    lines = [
        'puts "OpenSTA [sta::version]"',
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {top}",
        "set_cmd_units -time ns -capacitance pF",
        "report_units",
        f"set_input_transition {INPUT_TRANSITION:g} [all_inputs]",
        f"set_load {OUTPUT_LOAD:g} [all_outputs]",
    ]
    lines += [f"report_checks -unconstrained -path_delay max -to [get_ports {output}] -digits 4 -fields {{input_pin}}"
              for output in outputs]
    return "\n".join(lines) + "\n"


UNIT_LINE = re.compile(r"\s*(time|capacitance|resistance|voltage|current|power|distance)\s+(\S+)")
POINT = re.compile(r"\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S.*)")
ARRIVAL = re.compile(r"\s*(-?\d+\.\d+)\s+data arrival time")
HEADER = re.compile(r"\s*Delay\s+Time\s+Description")
SIDE = re.compile(r"(Startpoint|Endpoint): (\S+) \((.+)\)")


def parse_report(text, outputs, where="OpenSTA report"):
    """Worst input-to-output arrival over the per-output paths of an OpenSTA log, in ns."""
    version, units, paths, path = None, {}, {}, None

    def fail(row, line, why="unparsed line"):
        raise SynthesisError(f"{where}: {why} {row}: '{line}'")

    for row, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        side = SIDE.fullmatch(stripped)
        point = POINT.fullmatch(line)
        if not stripped or re.fullmatch(r"-+", stripped) or HEADER.fullmatch(line):
            continue
        if re.fullmatch(r"OpenSTA \S+", stripped) and version is None:
            version = stripped
        elif UNIT_LINE.fullmatch(line) and path is None:
            name, unit = UNIT_LINE.fullmatch(line).groups()
            units[name] = unit
        elif side and side.group(1) == "Startpoint":
            if path is not None:
                fail(row, line, "path without a data arrival time before line")
            if side.group(3) != "input port":
                fail(row, line, "path that does not start at an input port on line")
            path = {"start": side.group(2), "delays": [], "times": []}
        elif side and path is not None and "end" not in path:
            if side.group(3) != "output port":
                fail(row, line, "path that does not end at an output port on line")
            path["end"] = side.group(2)
        elif stripped in ("Path Group: unconstrained", "Path Type: max") and path is not None:
            continue
        elif point and path is not None and "end" in path:
            path["delays"].append(float(point.group(1)))
            path["times"].append(float(point.group(2)))
        elif ARRIVAL.fullmatch(line) and path is not None and path["times"]:
            arrival = float(ARRIVAL.fullmatch(line).group(1))
            if abs(path["times"][-1] - arrival) > 1e-4:
                fail(row, line, "data arrival time is not the time of the endpoint on line")
            # the rounded increments add up to the arrival within half a digit each
            if abs(sum(path["delays"]) - arrival) > 0.5e-4 * len(path["delays"]) + 1e-9:
                fail(row, line, "path increments do not add up to the data arrival time on line")
            if path["end"] in paths:
                fail(row, line, f"second path to {path['end']} on line")
            paths[path["end"]] = (arrival, path["start"])
            path = None
        elif stripped == "(Path is unconstrained)" and path is None and paths:
            continue
        elif stripped == "No paths found.":
            fail(row, line, "an output has no path, line")
        else:
            fail(row, line)

    if version is None:
        raise SynthesisError(f"{where}: no OpenSTA version line")
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise SynthesisError(f"{where}: report units are time {units.get('time')} and capacitance "
                             f"{units.get('capacitance')}, expected 1ns and 1pF")
    if path is not None:
        raise SynthesisError(f"{where}: the path to {path.get('end', '?')} has no data arrival time")
    if sorted(paths) != sorted(outputs):
        raise SynthesisError(f"{where}: paths end at {', '.join(sorted(paths)) or 'no output'}, "
                             f"expected {', '.join(sorted(outputs))}")
    end = max(paths, key=lambda output: paths[output][0])
    worst, start = paths[end]
    if not worst > 0:
        raise SynthesisError(f"{where}: worst delay {start} to {end} is {worst:g} ns, expected above 0")
    return Timing(worst, start, end, {output: paths[output][0] for output in paths}, version)


def time_paths(netlist, top, liberty, outputs, folder):
    """Worst input-to-output delay of a netlist (Verilog text) on one Liberty; the run keeps its script and log."""
    folder = fresh_folder(folder)
    (folder / "netlist.v").write_text(netlist)
    (folder / "timing.tcl").write_text(sta_script("netlist.v", top, Path(liberty).resolve(), outputs))
    log = run_tool(["sta", "-no_init", "-no_splash", "-exit", "timing.tcl"], folder, "sta.log")
    return parse_report(log, outputs, folder / "sta.log")

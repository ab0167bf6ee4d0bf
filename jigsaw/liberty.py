"""Liberty writer with the checks that keep a bad table out of the library."""

import math
from dataclasses import dataclass, field

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
UNITS = {"time": "1ns", "capacitance": "1pf", "voltage": "1V", "current": "1uA", "leakage": "1pW", "resistance": "1kohm"}


class LibertyError(Exception):
    pass


@dataclass
class Table:
    name: str                      # cell_rise, rise_transition, ..., rise_power, fall_power
    index_1: list                  # input transition, ns
    index_2: list                  # output load, pF
    values: list                   # values[slew][load]: ns, or pJ for power
    output_edge: str               # edge of the output that was measured
    input_edge: str                # edge of the related input that caused it


@dataclass
class Timing:
    related_pin: str
    sense: str
    when: str
    tables: dict                   # name -> Table, the four timing and two power tables
    note: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str = ""
    max_capacitance: float | None = None
    max_transition: float | None = None
    timings: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    kind: str                      # core, welltap or spacer
    pins: list = field(default_factory=list)
    leakage: list = field(default_factory=list)    # (when, pW), one a legal input state
    supplies: tuple = ("VDD", "VSS")
    note: str = ""


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    process: str
    cells: list
    comment: str = ""


# CHECKS
def edges(name):
    """Output edge of a table name (cell_rise, rise_transition, rise_power -> rise)."""
    return "rise" if "rise" in name else "fall"


def check_timing(cell, pin, timing):
    where = f"{cell.name}/{pin.name} from {timing.related_pin}" + (f" when {timing.when}" if timing.when else "")
    if timing.sense not in SENSES:
        raise LibertyError(f"{where}: timing sense '{timing.sense}' is not one of {', '.join(SENSES)}")
    for name in TIMING_TABLES + POWER_TABLES:
        table = timing.tables.get(name)
        if table is None:
            raise LibertyError(f"{where}: no {name} table")
        if table.name != name:
            raise LibertyError(f"{where}: the {name} table holds {table.name}")
        if table.output_edge != edges(name):
            raise LibertyError(f"{where}: {name} holds the output's {table.output_edge} edge")
        if timing.sense == "non_unate":
            if table.input_edge != "either":
                raise LibertyError(f"{where}: {name} of a non_unate arc was measured on the input's "
                                   f"{table.input_edge} edge alone")
            check_table(where, table)
            continue
        follows = table.input_edge == table.output_edge
        if follows != (timing.sense == "positive_unate"):
            raise LibertyError(f"{where}: {name} was measured on the input's {table.input_edge} edge, "
                               f"which a {timing.sense} arc does not take")
        check_table(where, table)


def check_table(where, table):
    for label, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        if not index:
            raise LibertyError(f"{where}: {table.name} has an empty {label}")
        if any(not math.isfinite(value) or value < 0 for value in index):
            raise LibertyError(f"{where}: {table.name} {label} holds {index}")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{where}: {table.name} {label} is not increasing: {index}")
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise LibertyError(f"{where}: {table.name} is not {len(table.index_1)} x {len(table.index_2)}")
    for row in table.values:
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LibertyError(f"{where}: {table.name} holds {value}")
    if table.name.startswith(("cell_", "rise_tr", "fall_tr")) and any(v <= 0 for v in table.values[0][-1:]):
        raise LibertyError(f"{where}: {table.name} is not positive at the largest load")
    if "transition" in table.name and any(v <= 0 for row in table.values for v in row):
        raise LibertyError(f"{where}: {table.name} holds a transition of zero or less")


def check(library):
    if not library.cells:
        raise LibertyError(f"{library.name}: no cell")
    names = [cell.name for cell in library.cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"{library.name}: a cell is given twice")
    for cell in library.cells:
        if not (cell.area > 0 and math.isfinite(cell.area)):
            raise LibertyError(f"{cell.name}: area {cell.area}")
        for condition, value in cell.leakage:
            if not math.isfinite(value):
                raise LibertyError(f"{cell.name}: leakage {value} when {condition}")
        if not cell.leakage:
            raise LibertyError(f"{cell.name}: no leakage state")
        for pin in cell.pins:
            if pin.direction == "input":
                for value in (pin.rise_capacitance, pin.fall_capacitance):
                    if value is None or not math.isfinite(value) or value <= 0:
                        raise LibertyError(f"{cell.name}/{pin.name}: input capacitance {value}")
            if pin.direction == "output" and not pin.function:
                raise LibertyError(f"{cell.name}/{pin.name}: output with no function")
            inputs = [other for other in cell.pins if other.direction == "input"]
            if pin.direction == "output" and not pin.timings and inputs:
                raise LibertyError(f"{cell.name}/{pin.name}: output with no timing arc")
            if pin.direction == "output" and not inputs and pin.function.strip() not in ("0", "1"):
                raise LibertyError(f"{cell.name}/{pin.name}: a cell with no input must have a constant output, "
                                   f"not '{pin.function}'")
            for timing in pin.timings:
                check_timing(cell, pin, timing)


# TEXT
def number(value):
    return f"{value + 0.0:.6g}" if value else "0"


def index_text(values):
    return ", ".join(number(v) for v in values)


def template_names(library):
    names = {}
    for cell in library.cells:
        for pin in cell.pins:
            for timing in pin.timings:
                for table in timing.tables.values():
                    key = (tuple(table.index_1), tuple(table.index_2))
                    names.setdefault(key, f"grid_{len(table.index_1)}x{len(table.index_2)}_{len(names) + 1}")
    return names


def table_text(table, template, indent):
    pad = " " * indent
    rows = [f'{pad}    "{index_text(row)}"' for row in table.values]
    return (f"{pad}{table.name} ({template}) {{\n"
            f'{pad}  index_1 ("{index_text(table.index_1)}");\n'
            f'{pad}  index_2 ("{index_text(table.index_2)}");\n'
            f"{pad}  values ( \\\n" + ", \\\n".join(rows) + f" \\\n{pad}  );\n{pad}}}\n")


def write(library):
    check(library)
    templates = template_names(library)
    out = []
    if library.comment:
        out.append("/* " + library.comment.replace("*/", "* /") + " */\n")
    out.append(f"library ({library.name}) {{\n")
    header = [
        ("delay_model", "table_lookup"), ("capacitive_load_unit", None), ("current_unit", f'"{UNITS["current"]}"'),
        ("leakage_power_unit", f'"{UNITS["leakage"]}"'), ("pulling_resistance_unit", f'"{UNITS["resistance"]}"'),
        ("time_unit", f'"{UNITS["time"]}"'), ("voltage_unit", f'"{UNITS["voltage"]}"'),
        ("default_cell_leakage_power", "0"), ("default_fanout_load", "1"), ("default_inout_pin_cap", "0"),
        ("default_input_pin_cap", "0"), ("default_output_pin_cap", "0"), ("default_leakage_power_density", "0"),
        ("input_threshold_pct_fall", "50"), ("input_threshold_pct_rise", "50"),
        ("output_threshold_pct_fall", "50"), ("output_threshold_pct_rise", "50"),
        ("slew_derate_from_library", "1"),
        ("slew_lower_threshold_pct_fall", "20"), ("slew_lower_threshold_pct_rise", "20"),
        ("slew_upper_threshold_pct_fall", "80"), ("slew_upper_threshold_pct_rise", "80"),
        ("nom_process", "1"), ("nom_temperature", number(library.temperature)), ("nom_voltage", number(library.voltage)),
    ]
    for key, value in header:
        if key == "capacitive_load_unit":
            out.append("  capacitive_load_unit (1,pf);\n")
        else:
            out.append(f"  {key} : {value};\n")
    out.append(f"  voltage_map (VDD, {number(library.voltage)});\n  voltage_map (VSS, 0);\n")
    out.append(f"  operating_conditions ({library.name}) {{\n    process : 1;\n"
               f"    temperature : {number(library.temperature)};\n    voltage : {number(library.voltage)};\n  }}\n")
    out.append(f"  default_operating_conditions : {library.name};\n")
    for (index_1, index_2), name in templates.items():
        for group, variable in (("lu_table_template", "input_net_transition"), ("power_lut_template", "input_transition_time")):
            out.append(f"  {group} ({name}{'_power' if group.startswith('power') else ''}) {{\n"
                       f"    variable_1 : {variable};\n    variable_2 : total_output_net_capacitance;\n"
                       f'    index_1 ("{index_text(index_1)}");\n    index_2 ("{index_text(index_2)}");\n  }}\n')
    for cell in library.cells:
        out.append(cell_text(cell, templates))
    out.append("}\n")
    return "".join(out)


def cell_text(cell, templates):
    out = []
    if cell.note:
        out.append("  /* " + cell.note.replace("*/", "* /") + " */\n")
    out.append(f"  cell ({cell.name}) {{\n    area : {number(cell.area)};\n")
    if cell.kind == "spacer":
        out.append("    dont_touch : true;\n    dont_use : true;\n    is_filler_cell : true;\n")
    elif cell.kind == "welltap":
        out.append("    dont_touch : true;\n    dont_use : true;\n")
    mean = sum(value for _, value in cell.leakage) / len(cell.leakage)
    out.append(f"    cell_leakage_power : {number(mean)};\n")
    for condition, value in cell.leakage if any(pin.direction == "input" for pin in cell.pins) else []:
        out.append("    leakage_power () {\n" + (f'      when : "{condition}";\n' if condition else "")
                   + f"      value : {number(value)};\n    }}\n")
    power, ground = cell.supplies
    out.append(f"    pg_pin ({power}) {{\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }}\n")
    out.append(f"    pg_pin ({ground}) {{\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }}\n")
    for pin in cell.pins:
        out.append(pin_text(pin, templates))
    out.append("  }\n")
    return "".join(out)


def pin_text(pin, templates):
    out = [f"    pin ({pin.name}) {{\n      direction : {pin.direction};\n"]
    if pin.direction == "input":
        mean = (pin.rise_capacitance + pin.fall_capacitance) / 2
        out.append(f"      capacitance : {number(mean)};\n      rise_capacitance : {number(pin.rise_capacitance)};\n"
                   f"      fall_capacitance : {number(pin.fall_capacitance)};\n")
        if pin.max_transition is not None:
            out.append(f"      max_transition : {number(pin.max_transition)};\n")
    if pin.function:
        out.append(f'      function : "{pin.function}";\n')
    if pin.max_capacitance is not None:
        out.append(f"      max_capacitance : {number(pin.max_capacitance)};\n")
    for timing in pin.timings:
        if timing.note:
            out.append("      /* " + timing.note.replace("*/", "* /") + " */\n")
        out.append(f'      timing () {{\n        related_pin : "{timing.related_pin}";\n'
                   f"        timing_sense : {timing.sense};\n        timing_type : combinational;\n")
        if timing.when:
            out.append(f'        when : "{timing.when}";\n        sdf_cond : "{timing.when}";\n')
        for name in TIMING_TABLES:
            table = timing.tables[name]
            out.append(table_text(table, templates[(tuple(table.index_1), tuple(table.index_2))], 8))
        out.append("      }\n")
    for timing in pin.timings:
        out.append(f'      internal_power () {{\n        related_pin : "{timing.related_pin}";\n')
        if timing.when:
            out.append(f'        when : "{timing.when}";\n')
        for name in POWER_TABLES:
            table = timing.tables[name]
            out.append(table_text(table, templates[(tuple(table.index_1), tuple(table.index_2))] + "_power", 8))
        out.append("      }\n")
    out.append("    }\n")
    return "".join(out)

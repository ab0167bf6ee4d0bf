import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from jigsaw import cell as cell_spec
from jigsaw import dc, lef, logic, spice, synthesis

ROOT = spice.ROOT
CORNER = "tt"
MODELS = ("cornerMOShv.lib", "cornerMOSlv.lib")
COMMAND = "make compare"
SCRIPT = "jigsaw/compare.py"
KIT_CELLS = Path("libs.ref") / "sg13g2_stdcell"
COUNTERS = ("CMP42_X1", "BPC51_X1")
KIT_LIBERTIES = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}

# CELL PAIRS
# our cell: the kit's cell, its subckt ports, and the bench (fo4 chain, fixed load, or tie for no input)
PAIRS = {
    "HV_INV_X1": ("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), "fo4"),
    "HV_AND2_X1": ("sg13g2_and2_1", ("X", "A", "B", "VDD", "VSS"), "load"),
    "HV_BUF_X2": ("sg13g2_buf_2", ("X", "A", "VDD", "VSS"), "fo4"),
    "HV_TIEHI": ("sg13g2_tiehi", ("L_HI", "VDD", "VSS"), "tie"),
    "HV_TIELO": ("sg13g2_tielo", ("L_LO", "VDD", "VSS"), "tie"),
}
KIT_PINS = {"L_HI": "HI", "L_LO": "LO"}     # kit pin, our name for it
KIT_VDD = 1.2
SECOND_DECKS = {"HV_BUF_X2": "`test_fo4_of_a_separate_deck` in `tests/test_buffer_fo4.py`"}

# STIMULUS
START = 0.2e-9          # first input edge
RAMP = 100e-12          # 0 to 100 % of the chain input
TRANSITION = 100e-12    # 20 % to 80 % of a loaded cell's input
SPAN = 0.6              # 20 % to 80 %, the slew thresholds of both Liberties
LOAD = 10e-15           # on a loaded cell's output
HOLD = 1.5e-9           # each level, long enough for every node to settle
STEP = 2e-12            # largest transient step
STAGES = 5
MEASURED = 3
LEVEL_BAR = 0.10        # a tie output within 10 % of VDD of its rail, as signoff's logic check


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    key: str            # prefix of node and result names
    name: str
    vdd: float
    ports: tuple        # subckt port order
    netlist: Path
    lef: Path
    shown_netlist: str  # path as written in the document
    shown_lef: str
    view: str


@dataclass(frozen=True)
class Pair:
    bench: str          # fo4, load or tie
    spec: object        # our cell.CellSpec, whose [logic] sets the pins and states of both cells
    ours: Cell
    theirs: Cell

    @property
    def inputs(self):
        return self.spec.inputs

    @property
    def output(self):
        return self.spec.outputs[0]

    @property
    def terminals(self):
        return [pin.lower() for pin in self.inputs + [self.output]] + ["vdd", "vss"]

    @property
    def states(self):
        return self.spec.legal_states()

    def side(self, pin):
        """The first state of the other inputs in which the output follows pin."""
        return logic.side_states(self.spec.functions[self.output], self.inputs, pin)[0]

    @property
    def ramp(self):
        return RAMP if self.bench == "fo4" else TRANSITION / SPAN


def node(port):
    return KIT_PINS.get(port, port).lower()


def pair(name, pdk_root=None, cells_dir=ROOT / "cells"):
    if name not in PAIRS:
        raise CompareError(f"{name} has no kit cell to be compared with")
    kit_name, kit_ports, bench = PAIRS[name]
    spec = cell_spec.read_spec(name, cells_dir)
    if len(spec.outputs) != 1:
        raise CompareError(f"{name} has outputs {', '.join(spec.outputs)}, the bench takes one")
    if (bench == "tie") != (not spec.inputs) or (bench == "fo4" and len(spec.inputs) != 1):
        raise CompareError(f"{name} has inputs {', '.join(spec.inputs) or 'none'}, which a {bench} bench cannot drive")
    kit = spice.kit_root(pdk_root=pdk_root) / spice.KIT / KIT_CELLS
    shown_kit = f"$PDK_ROOT/{spice.KIT}/{KIT_CELLS.as_posix()}"
    ours = Cell(
        "hv", name, spice.corner(CORNER).vdd, tuple(spec.ports),
        ROOT / "build" / "extracted" / f"{name}.spice", ROOT / "lef" / f"{name}.lef",
        f"build/extracted/{name}.spice", f"lef/{name}.lef",
        "extracted from our layout, capacitances only",
    )
    theirs = Cell(
        "kit", kit_name, KIT_VDD, kit_ports,
        kit / "spice" / "sg13g2_stdcell.spice", kit / "lef" / "sg13g2_stdcell.lef",
        f"{shown_kit}/spice/sg13g2_stdcell.spice", f"{shown_kit}/lef/sg13g2_stdcell.lef",
        "schematic netlist of the kit, no parasitics",
    )
    found = Pair(bench, spec, ours, theirs)
    for cell in (ours, theirs):
        if sorted(node(port) for port in cell.ports) != sorted(found.terminals):
            raise CompareError(f"{cell.name} has ports {' '.join(cell.ports)}, {name} has {' '.join(spec.ports)}")
    return found


# INPUT FILES
def check_netlist(cell):
    if not cell.netlist.is_file():
        hint = f", run 'signoff extract signoff/jigsaw.toml {cell.name}' first" if cell.key == "hv" else ""
        raise CompareError(f"netlist {cell.netlist} of {cell.name} is missing{hint}")
    ports = spice.subckt_ports(cell.netlist, cell.name)
    if ports != cell.ports:
        raise CompareError(f"subckt {cell.name} in {cell.netlist} has ports {' '.join(ports)}, "
                           f"the bench expects {' '.join(cell.ports)}")


# DECK
def tag(state):
    return "_".join(f"{pin.lower()}{level}" for pin, level in state.items()) or "dc"


def result_names(pair, cell):
    """Names of the operating-point results and of the transient results of one cell."""
    key = cell.key
    static = [f"{key}_ileak_{tag(state)}" for state in pair.states]
    if pair.bench == "tie":
        return static + [f"{key}_level"], []
    if pair.bench == "fo4":
        return static, [f"{key}_{name}" for name in ("tplh", "tphl", "qrise", "qfall")]
    return static, [f"{key}_{name}_{pin.lower()}" for pin in pair.inputs for name in ("tplh", "tphl", "qrise", "qfall")]


def cell_subckts(pair, cell):
    key = cell.key
    wrapper = (
        f".subckt {key}_cell {' '.join(pair.terminals)}\n"
        f"X0 {' '.join(node(port) for port in cell.ports)} {cell.name}\n"
        f".ends\n"
    )
    if pair.bench != "fo4":
        return wrapper
    loads = "".join(f"X{index} y open{index} vdd vss {key}_cell\n" for index in range(1, 5))
    dummies = "".join(f"X{index} y vdd vss {key}_load\n" for index in range(1, 4))
    return (
        wrapper
        + f".subckt {key}_load a vdd vss\n"
        f"X0 a y vdd vss {key}_cell\n"
        f"{loads}"
        f".ends\n"
        f".subckt {key}_stage a y vdd vss\n"
        f"X0 a y vdd vss {key}_cell\n"
        f"{dummies}"
        f".ends\n"
    )


def pulse(pair, vdd):
    ramp = spice.number(pair.ramp)
    return (f"PULSE(0 {vdd} {spice.number(START)} {ramp} {ramp} {spice.number(HOLD)} "
            f"{spice.number(2 * (pair.ramp + HOLD))})")


def chain(pair, cell):
    key, vdd = cell.key, spice.number(cell.vdd)
    lines = [f"V{key}_in {key}_n0 0 {pulse(pair, vdd)}"]
    for stage in range(1, STAGES + 1):
        source = f"{key}_n{stage - 1}"
        if stage == MEASURED:
            lines.append(f"V{key}_pin {source} {key}_pin 0")
            source = f"{key}_pin"
        lines.append(f"X{key}_s{stage} {source} {key}_n{stage} {key}_vdd 0 {key}_stage")
    lines.append(f"X{key}_end {key}_n{STAGES} {key}_vdd 0 {key}_load")
    return lines


def loaded_copies(pair, cell):
    """A copy a input, driven through a 0 V source with the other inputs at the levels that let it through."""
    key, vdd = cell.key, spice.number(cell.vdd)
    lines = []
    for pin in pair.inputs:
        name = f"{key}_{pin.lower()}"
        nodes = {side.lower(): f"{key}_vdd" if level else "0" for side, level in pair.side(pin).values}
        nodes.update({pin.lower(): f"{name}_pin", pair.output.lower(): f"{name}_out", "vdd": f"{key}_vdd", "vss": "0"})
        lines += [
            f"V{name}_in {name}_in 0 {pulse(pair, vdd)}",
            f"V{name}_pin {name}_in {name}_pin 0",
            f"X{name} {' '.join(nodes[terminal] for terminal in pair.terminals)} {key}_cell",
            f"C{name} {name}_out 0 {spice.number(LOAD)}",
        ]
    return lines


def cell_bench(pair, cell):
    key, vdd = cell.key, spice.number(cell.vdd)
    lines = [f"* {cell.name.upper()} AT {cell.vdd:g} V"]
    if pair.bench != "tie":
        lines.append(f"V{key}_vdd {key}_vdd 0 {vdd}")
    if pair.bench == "fo4":
        lines += chain(pair, cell)
    elif pair.bench == "load":
        lines += loaded_copies(pair, cell)

    # Each leakage copy has its own supply and input sources, so that the gate current
    # of the inputs stays out of the VDD current.
    for state in pair.states:
        name = f"{key}_{{}}_{tag(state)}"
        lines.append(f"V{name.format('vdd')} {name.format('vdd')} 0 {vdd}")
        lines += [f"V{name.format(pin.lower())} {name.format(pin.lower())} 0 {vdd if level else '0'}"
                  for pin, level in state.items()]
        nodes = [name.format(terminal) for terminal in pair.terminals[:-1]] + ["0"]
        lines.append(f"X{key}_leak_{tag(state)} {' '.join(nodes)} {key}_cell")
    return "\n".join(lines) + "\n"


def cell_statics(pair, cell):
    key = cell.key
    lines = "".join(f"  let {key}_ileak_{tag(state)} = -i(v{key}_vdd_{tag(state)})\n" for state in pair.states)
    if pair.bench == "tie":
        lines += f"  let {key}_level = v({key}_{pair.output.lower()}_dc)\n"
    return lines


def edge_measures(pair, name, pin, before, after, half):
    """Delays of both output edges from 50 % to 50 %, and the input charge over each half period."""
    rising, falling = ("fall", "rise") if pair.side(pin).sense == "negative_unate" else ("rise", "fall")
    middle = spice.number(START + pair.ramp + HOLD)
    end = spice.number(START + 2 * (pair.ramp + HOLD))
    suffix = "" if pair.bench == "fo4" else f"_{pin.lower()}"
    return (
        f"  meas tran {name}_tplh{suffix} trig v({before}) val={half} {rising}=1 targ v({after}) val={half} rise=1\n"
        f"  meas tran {name}_tphl{suffix} trig v({before}) val={half} {falling}=1 targ v({after}) val={half} fall=1\n"
        f"  meas tran {name}_qrise{suffix} integ i(v{before}) from={spice.number(START)} to={middle}\n"
        f"  meas tran {name}_qfall{suffix} integ i(v{before}) from={middle} to={end}\n"
    )


def cell_measures(pair, cell):
    key, half = cell.key, spice.number(cell.vdd / 2)
    if pair.bench == "fo4":
        # the 0 V source is named as its node, so that i(v<node>) is its current
        return edge_measures(pair, key, pair.inputs[0], f"{key}_pin", f"{key}_n{MEASURED}", half)
    return "".join(edge_measures(pair, key, pin, f"{key}_{pin.lower()}_pin", f"{key}_{pin.lower()}_out", half)
                   for pin in pair.inputs)


def deck(pair, pdk_root=None):
    corner = spice.corner(CORNER)
    bench_cells = (pair.ours, pair.theirs)
    static = [name for cell in bench_cells for name in result_names(pair, cell)[0]]
    transient = [name for cell in bench_cells for name in result_names(pair, cell)[1]]
    what = {"fo4": "FO4 chains, input charge and leakage", "load": "10 fF loads, input charge and leakage",
            "tie": "output level and leakage"}[pair.bench]
    text = (
        f"* {pair.ours.name} against {pair.theirs.name}, {what}\n"
        + spice.header(corner, models=MODELS, pdk_root=pdk_root)
        + "".join(f".include {cell.netlist}\n" for cell in bench_cells)
        + "\n* CELLS, LOADS AND STAGES\n"
        + "".join(cell_subckts(pair, cell) for cell in bench_cells)
        + "\n"
        + "\n".join(cell_bench(pair, cell) for cell in bench_cells)
    )

    # ngspice takes its OpenMP thread count from num_threads (2 when unset) and ignores
    # OMP_NUM_THREADS, so the control block sets it before the first analysis.
    text += (
        "\n.control\n"
        "  set num_threads=1\n"
        "  version\n"
        "  op\n"
        + "".join(cell_statics(pair, cell) for cell in bench_cells)
        + spice.echo(static)
    )
    if transient:
        stop = START + 2 * (pair.ramp + HOLD)
        text += (
            f"  tran {spice.number(STEP / 2)} {spice.number(stop)} 0 {spice.number(STEP)}\n"
            + "".join(cell_measures(pair, cell) for cell in bench_cells)
            + spice.echo(transient)
        )
    return text + ".endc\n.end\n"


# FIGURES
def high_low(state):
    return " and ".join(f"{pin} {'high' if level else 'low'}" for pin, level in state.items())


def figure_list(pair):
    """Key, label and unit of every row of a pair's table."""
    out, rows = pair.output, []
    if pair.bench == "fo4":
        pin = pair.inputs[0]
        rows += [
            ("fo4_rise", f"FO4 delay, {out} rising", "ps"),
            ("fo4_fall", f"FO4 delay, {out} falling", "ps"),
            ("fo4_mean", "FO4 delay, mean", "ps"),
            ("cin_rise", f"input capacitance, {pin} rising", "fF"),
            ("cin_fall", f"input capacitance, {pin} falling", "fF"),
            ("cin_mean", "input capacitance, mean", "fF"),
        ]
    elif pair.bench == "load":
        for pin in pair.inputs:
            rows += [(f"delay_rise_{pin}", f"delay, {pin} to {out} rising", "ps"),
                     (f"delay_fall_{pin}", f"delay, {pin} to {out} falling", "ps")]
        rows.append(("delay_worst", "delay, worst", "ps"))
        for pin in pair.inputs:
            rows += [(f"cin_rise_{pin}", f"input capacitance, {pin} rising", "fF"),
                     (f"cin_fall_{pin}", f"input capacitance, {pin} falling", "fF")]
    else:
        rows.append(("level", f"{out} level at DC", "V"))
    for state in pair.states:
        rows.append((f"leak_{tag(state)}", f"leakage, {high_low(state)}" if state else "leakage", "pW"))
    rows.append(("area", "area", "um2"))
    return rows


def figures(results, pair, cell, area):
    """Table figures of one cell from its ngspice results, in ps, fF, V, pW and um2."""
    key = cell.key
    try:
        value = {name[len(key) + 1:]: results[name] for name in sum(result_names(pair, cell), [])}
    except KeyError as error:
        raise CompareError(f"{cell.name}: no result {error.args[0]}") from None
    found = {"area": area}
    for state in pair.states:
        current = value[f"ileak_{tag(state)}"]
        if current <= -dc.RESOLUTION_A:
            raise CompareError(f"{cell.name}: {current:.3g} A flows back into VDD in state {tag(state)}")
        found[f"leak_{tag(state)}"] = 0.0 if abs(current) < dc.RESOLUTION_A else current * cell.vdd * 1e12
    if pair.bench == "fo4":
        found.update({
            "fo4_rise": value["tplh"] * 1e12,
            "fo4_fall": value["tphl"] * 1e12,
            "cin_rise": value["qrise"] / cell.vdd * 1e15,
            "cin_fall": -value["qfall"] / cell.vdd * 1e15,
        })
    elif pair.bench == "load":
        for pin in pair.inputs:
            suffix = pin.lower()
            found.update({
                f"delay_rise_{pin}": value[f"tplh_{suffix}"] * 1e12,
                f"delay_fall_{pin}": value[f"tphl_{suffix}"] * 1e12,
                f"cin_rise_{pin}": value[f"qrise_{suffix}"] / cell.vdd * 1e15,
                f"cin_fall_{pin}": -value[f"qfall_{suffix}"] / cell.vdd * 1e15,
            })
    labels = {key: (label, unit) for key, label, unit in figure_list(pair)}
    for name, figure in found.items():
        # leakage under the resolution is zero, any other figure must be positive
        if not (math.isfinite(figure) and (figure > 0 or (figure == 0 and name.startswith("leak_")))):
            label, unit = labels[name]
            raise CompareError(f"{cell.name}: {label} is {figure:g} {unit}, expected a positive value")

    if pair.bench == "tie":
        level = value["level"]
        rail = cell.vdd * pair.spec.functions[pair.output]({})
        if not (math.isfinite(level) and abs(level - rail) <= LEVEL_BAR * cell.vdd):
            raise CompareError(f"{cell.name}: {pair.output} is at {level:g} V at DC, more than "
                               f"{LEVEL_BAR:.0%} of VDD from {rail:g} V")
        found["level"] = level
    if pair.bench == "fo4":
        found["fo4_mean"] = (found["fo4_rise"] + found["fo4_fall"]) / 2
        found["cin_mean"] = (found["cin_rise"] + found["cin_fall"]) / 2
    if pair.bench == "load":
        found["delay_worst"] = max(found[name] for name in found if name.startswith("delay_"))
    return found


def significant(value, digits=3):
    """A value rounded to significant digits and written without an exponent."""
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    if abs(round(value, digits - 1 - exponent)) >= 10 ** (exponent + 1):
        exponent += 1
    decimals = digits - 1 - exponent
    return f"{round(value, decimals):.{max(decimals, 0)}f}"


def ngspice_version(log):
    found = re.search(r"\bngspice-(\S+)", log)
    if not found:
        raise CompareError("the ngspice log names no version")
    return f"ngspice-{found.group(1)}"


# DOCUMENT
def pin_list(pins):
    return " and ".join(pins)


def method(pair):
    ours, out = pair.ours, pair.output
    wait = significant((pair.ramp + HOLD) * 1e9)
    if pair.bench == "tie":
        return [
            f"- {ours.name} has no input, so there is no delay and no input capacitance to compare.",
            f"- The output level is the voltage of {out} at an operating point, on an unloaded copy of each cell. "
            "It is given without a ratio, since each cell's level is its own rail.",
            "- Leakage is the VDD current times VDD at the same operating point. Every node of our tie cells "
            "sits at a rail at DC, so no device has a voltage between drain and source. Their VDD current is "
            "then at the rounding level of the operating point, and the figure says only that it is "
            "negligible.",
            "- Area is the SIZE of the MACRO in the LEF.",
        ]
    if len(pair.inputs) == 1:
        gate = (f"With {pair.inputs[0]} high, the thin-oxide kit cell also draws gate current from its "
                f"{pair.inputs[0]} input, which is not counted here.")
    else:
        gate = ("With an input high, the thin-oxide kit cell also draws gate current from that input, "
                "which is not counted here.")
    leakage = (f"- Leakage is the VDD current times VDD at an operating point, on a separate unloaded copy of "
               f"the cell for each state of {pin_list(pair.inputs)}. {gate} A current under "
               f"{dc.RESOLUTION_A:g} A, which the operating point does not resolve, is taken as no leakage, "
               f"as in the DC tables.")
    second = []
    if ours.name in SECOND_DECKS:
        second = [f"- The FO4 delay is simulated again in a separate flat deck with a piecewise-linear input and "
                  "`.meas` statements, where the outputs of the two shaping stages and of the measured one each "
                  "drive four inputs of the cell, as in the chain. Its rise and fall delays and their mean must "
                  f"agree with this table within 2 % ({SECOND_DECKS[ours.name]})."]
    if pair.bench == "fo4":
        return [
            f"- FO4 delay is measured on a chain of {STAGES} stages of the same cell. Every stage output "
            "drives four copies of the cell (the next stage and three dummies), and every dummy output "
            "drives four more copies. "
            f"The chain input is a {significant(RAMP * 1e12)} ps ramp. Two stages shape the edge, and stage "
            f"{MEASURED} is measured from 50 % of its input to 50 % of its output.",
            f"- Input capacitance is the charge through a 0 V source in series with the input of stage "
            f"{MEASURED}, divided by VDD. The current is integrated from the start of the chain input edge "
            f"over {wait} ns, by which time every node has settled. This counts the Miller charge that "
            "flows after the input edge has ended, so it is higher than a pin capacitance taken over the "
            "input ramp alone.",
            *second,
            leakage,
            "- Area is the SIZE of the MACRO in the LEF.",
        ]
    sides = ", ".join(f"{high_low(pair.side(pin).as_dict())} for {pin}" for pin in pair.inputs)
    return [
        f"- Delay is measured on one copy of the cell for each input, with the other inputs held where {out} "
        f"follows the input ({sides}). The input is a linear ramp with a {TRANSITION * 1e9:g} ns transition "
        f"from 20 % to 80 % of VDD, the slew thresholds of both Liberties, so it takes "
        f"{significant(pair.ramp * 1e12)} ps from 0 to 100 %. {out} drives a {LOAD * 1e15:g} fF capacitor, "
        "and the delay is taken from 50 % of the input to 50 % of the output. These are the input transition "
        "and the load at which the counters are timed below.",
        "- Input capacitance is the charge through a 0 V source in series with the driven input of each copy, "
        f"divided by VDD. The current is integrated from the start of the input edge over {wait} ns, by which "
        "time every node has settled, so the Miller charge of the output edge is counted.",
        leakage,
        "- Area is the SIZE of the MACRO in the LEF.",
    ]


def document(pair, measured, version, generated=False):
    """One pair's section: results, method and run."""
    ours, theirs = pair.ours, pair.theirs
    ratio_rows = []
    for key, label, unit in figure_list(pair):
        mine, kit = measured[ours.key][key], measured[theirs.key][key]
        ratio = "-" if key == "level" else significant(mine / kit)
        ratio_rows.append(f"| {label} ({unit}) | {significant(mine)} | {significant(kit)} | {ratio} |")
    models = ", ".join(f"`{name}` section `mos_{spice.corner(CORNER).process}`" for name in MODELS)
    note = [f"This file is generated by `{COMMAND}` ({SCRIPT}). Edit the generator, not this file.", ""]
    step = [f"| largest transient step | {significant(STEP * 1e12)} ps |"] if pair.bench != "tie" else []
    return "\n".join([
        f"# {ours.name} against {theirs.name}",
        "",
        *(note if generated else []),
        f"We compare our {ours.name}, drawn on the kit's thick-oxide devices and run at {ours.vdd:g} V, "
        f"with the kit's {theirs.name} on thin-oxide devices at {theirs.vdd:g} V. "
        f"Both cells are simulated in one deck and one ngspice process, at the {CORNER} corner and "
        f"{spice.corner(CORNER).temp:g} C. "
        f"Our netlist is extracted from the layout with capacitances only, while the kit's netlist "
        f"is a schematic netlist with no parasitics.",
        "",
        "## Results",
        "",
        f"| figure | {ours.name} at {ours.vdd:g} V | {theirs.name} at {theirs.vdd:g} V | ratio |",
        "|---|---|---|---|",
        *ratio_rows,
        "",
        "Every figure is rounded to 3 significant digits. The ratio is ours over the kit's, "
        "taken before rounding.",
        "",
        "## Method",
        "",
        *method(pair),
        "",
        "## Run",
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `{COMMAND}` |",
        f"| simulator | {version}, one thread |",
        f"| {ours.name} netlist | `{ours.shown_netlist}`, {ours.view} |",
        f"| {theirs.name} netlist | `{theirs.shown_netlist}`, {theirs.view} |",
        f"| models | {models} |",
        f"| {ours.name} LEF | `{ours.shown_lef}` |",
        f"| {theirs.name} LEF | `{theirs.shown_lef}` |",
        *step,
        f"| run folder | `build/compare/{ours.name}` |",
        "",
    ])


# COUNTERS AGAINST KIT CELLS
COUNTER_FIGURES = [
    ("area", "area", "um2"),
    ("delay", "worst delay, tt and typ", "ns"),
    ("leak_tt", "leakage, tt and typ", "pW"),
    ("leak_ss", "leakage, ss and slow", "pW"),
]


@dataclass
class Sources:
    kit_typ: synthesis.Library
    kit_slow: synthesis.Library
    ours_tt: synthesis.Library
    ours_ss: synthesis.Library
    lef: Path = ROOT / "lef"
    cells: Path = ROOT / "cells"
    pdk_root: Path | None = None


@dataclass
class KitSide:
    spec: object                   # cell.CellSpec
    mapped: synthesis.Mapped
    timing: synthesis.Timing
    figures: dict


@dataclass
class Counter:
    name: str
    kit: KitSide
    timing: synthesis.Timing       # ours
    figures: dict                  # ours


def kit_liberty(corner, pdk_root=None):
    return spice.kit_root(pdk_root=pdk_root) / spice.KIT / KIT_CELLS / "lib" / KIT_LIBERTIES[corner]


def our_liberty(corner):
    return ROOT / "lib" / f"{spice.corner(corner).liberty_name}.lib"


def sources(pdk_root=None):
    kit_root = spice.kit_root(pdk_root=pdk_root)
    return Sources(
        synthesis.read_liberty(kit_liberty("typ", kit_root)), synthesis.read_liberty(kit_liberty("slow", kit_root)),
        synthesis.read_liberty(our_liberty("tt")), synthesis.read_liberty(our_liberty("ss")),
        pdk_root=kit_root,
    )


def shown(path, pdk_root=None):
    """A path as the document writes it: under the project, under $PDK_ROOT, or whole."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    if pdk_root and path.is_relative_to(Path(pdk_root).resolve()):
        return f"$PDK_ROOT/{path.relative_to(Path(pdk_root).resolve()).as_posix()}"
    return str(path)


def kit_side(name, folder, found):
    """The cell's [logic] functions mapped onto the kit cells, timed and summed for leakage."""
    spec = cell_spec.read_spec(name, found.cells)
    top = f"{name}_kit"
    rtl = synthesis.function_module(spec, top, f"`{COMMAND}` ({SCRIPT})")
    mapped = synthesis.synthesise(rtl, top, found.kit_typ.path, folder / "synthesis")
    timing = synthesis.time_paths(mapped.netlist.read_text(), top, found.kit_typ.path, spec.outputs,
                                  folder / "kit_timing")
    return KitSide(spec, mapped, timing, {
        "area": mapped.area,
        "delay": timing.worst,
        "leak_tt": synthesis.leakage_sum(found.kit_typ, mapped.cells),
        "leak_ss": synthesis.leakage_sum(found.kit_slow, mapped.cells),
    })


def our_side(name, folder, found, kit):
    """One instance of our cell on our tt Liberty, its LEF area and its leakage at tt and ss."""
    for library in (found.ours_tt, found.ours_ss):
        if name not in library.cells:
            raise CompareError(f"{name} is not in our Liberty {shown(library.path)}, so its delay and leakage "
                               f"cannot be read. Characterise it and copy the Liberty to lib/ first.")
    width, height = lef.read_size(found.lef / f"{name}.lef", name)
    top = f"{name}_ours"
    netlist = synthesis.instance_module(kit.spec, top, f"`{COMMAND}` ({SCRIPT})")
    timing = synthesis.time_paths(netlist, top, found.ours_tt.path, kit.spec.outputs, folder / "our_timing")
    return Counter(name, kit, timing, {
        "area": width * height,
        "delay": timing.worst,
        "leak_tt": synthesis.cell_leakage(found.ours_tt, name),
        "leak_ss": synthesis.cell_leakage(found.ours_ss, name),
    })


def conditions(library):
    volts = synthesis.nominal(library, "nom_voltage")
    temperature = synthesis.nominal(library, "nom_temperature")
    return f"{volts:.2f} V, {temperature:g} C"


def one_value(values, what):
    if len(set(values)) != 1:
        raise CompareError(f"the counters were run with different {what}: {', '.join(sorted(set(values)))}")
    return values[0]


def counter_document(counters, found):
    names = list(counters)
    pdk_root = found.pdk_root
    kit_typ, kit_slow = shown(found.kit_typ.path, pdk_root), shown(found.kit_slow.path, pdk_root)
    ours_tt, ours_ss = shown(found.ours_tt.path, pdk_root), shown(found.ours_ss.path, pdk_root)
    yosys = one_value([counter.kit.mapped.yosys for counter in counters.values()], "Yosys versions")
    abc = one_value([counter.kit.mapped.abc for counter in counters.values()], "ABC versions")
    opensta = one_value([timing.version for counter in counters.values()
                         for timing in (counter.kit.timing, counter.timing)], "OpenSTA versions")
    units = sorted({synthesis.attribute(library.simple, "leakage_power_unit", library.path)
                    for library in (found.kit_typ, found.kit_slow, found.ours_tt, found.ours_ss)})
    unit_text = f"{units[0]} in all four" if len(units) == 1 else " or ".join(units)
    lines = [
        f"# {' and '.join(names)} against the kit's standard cells",
        "",
        "We compare each counter with the same function built from sg13g2_stdcell cells, mapped by Yosys "
        "and ABC and timed by OpenSTA on the kit's Liberty. As with the inverter, our cells are thick-oxide "
        "cells and the kit cells thin-oxide ones. "
        f"Our cells are read at tt ({conditions(found.ours_tt)}) and ss ({conditions(found.ours_ss)}), "
        f"the kit cells at typ ({conditions(found.kit_typ)}) and slow ({conditions(found.kit_slow)}).",
        "",
    ]
    for name, counter in counters.items():
        kit = counter.kit
        rows = [f"| {label} ({unit}) | {significant(counter.figures[key])} | {significant(kit.figures[key])} | "
                f"{significant(counter.figures[key] / kit.figures[key])} |" for key, label, unit in COUNTER_FIGURES]
        lines += [
            f"## {name}",
            "",
            f"| figure | {name} | kit cells | ratio |",
            "|---|---|---|---|",
            *rows,
            "",
            f"The worst path of {name} runs from {counter.timing.start} to {counter.timing.end}, and that of the "
            f"kit cells from {kit.timing.start} to {kit.timing.end}.",
            "",
        ]
    kit_cells = sorted({cell for counter in counters.values() for cell in counter.kit.mapped.cells})
    count_rows = [f"| {cell} | " + " | ".join(str(counters[name].kit.mapped.cells.get(cell, 0)) for name in names)
                  + " |" for cell in kit_cells]
    total_row = "| cells | " + " | ".join(str(sum(counters[name].kit.mapped.cells.values())) for name in names) + " |"
    script = synthesis.yosys_script("function.v", "NAME_kit", kit_typ)
    load_ff = f"{synthesis.OUTPUT_LOAD * 1e3:g}"
    lines += [
        "Every figure is rounded to 3 significant digits. The ratio is ours over the kit cells', taken before "
        "rounding.",
        "",
        "## Method",
        "",
        "- The function of each counter is written as a Verilog module NAME_kit from the `[logic]` functions "
        "in `cells/NAME.toml`, with the port names of the cell. Yosys maps it onto sg13g2_stdcell with ABC on "
        "the kit's typical Liberty, with the script below.",
        f"- Delays are timed by OpenSTA with a {synthesis.INPUT_TRANSITION:g} ns transition on every "
        f"input and a {load_ff} fF load on every output. The command units are set to ns and pF, so these values "
        "do not depend on the units of a Liberty. The kit cells are timed on the typical Liberty, and one "
        f"instance of our cell on `{ours_tt}`. Every path is unconstrained and no wire load model is set, so a "
        "net between kit cells carries its pin capacitances only. The worst delay is the largest data arrival "
        "time at any output, rising or falling, from `report_checks -unconstrained` to each output.",
        "- Leakage of the kit cells is the sum of `cell_leakage_power` over the mapped cells, from the typical "
        "Liberty and from the slow 125 C Liberty, which has the same cell names. Our leakage is the "
        f"`cell_leakage_power` of the cell in `{ours_tt}` and `{ours_ss}`. "
        "Every value is converted from the leakage_power_unit of its Liberty "
        f"({unit_text}) to pW.",
        "- Area of the kit cells is the chip area of `stat -liberty`. Ours is the SIZE of the MACRO in "
        "`lef/NAME.lef`.",
        "",
        "```",
        script.rstrip("\n"),
        "```",
        "",
        "| kit cell | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
        *count_rows,
        total_row,
        "",
        "## Run",
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `{COMMAND}` |",
        f"| Yosys | {yosys} |",
        f"| ABC | {abc} |",
        f"| OpenSTA | {opensta} |",
        f"| kit Liberty, typ | `{kit_typ}` |",
        f"| kit Liberty, slow | `{kit_slow}` |",
        f"| our Liberty, tt | `{ours_tt}` |",
        f"| our Liberty, ss | `{ours_ss}` |",
        "| run folders | `build/compare/NAME/synthesis`, `kit_timing` and `our_timing`, each with its script and log |",
        "",
    ]
    return "\n".join(lines)


def counters_part(out, found=None):
    """The counters against their functions in kit cells; every cell of ours missing from lib/ is named."""
    found = found or sources()
    kit = {name: kit_side(name, Path(out) / name, found) for name in COUNTERS}
    counters, missing = {}, []
    for name in COUNTERS:
        try:
            counters[name] = our_side(name, Path(out) / name, found, kit[name])
        except CompareError as error:
            missing.append(str(error))
    if missing:
        raise CompareError("\n".join(missing))
    return counter_document(counters, found)




def pairs_part(out, workers=None, pdk_root=None):
    """Every pair in one ngspice run each, in out/NAME, and the ngspice CPU time of all of them."""
    found = [pair(name, pdk_root) for name in PAIRS]
    areas = {}
    for each in found:
        for cell in (each.ours, each.theirs):
            check_netlist(cell)
            width, height = lef.read_size(cell.lef, cell.name)
            areas[each.ours.name, cell.key] = width * height

    jobs = [spice.Job(f"compare/{each.ours.name}", Path(out) / each.ours.name, deck(each, pdk_root),
                      expect=[name for cell in (each.ours, each.theirs) for name in sum(result_names(each, cell), [])])
            for each in found]
    outcomes = spice.run_all(jobs, workers)
    sections = []
    for index, (each, results, job) in enumerate(zip(found, outcomes, jobs)):
        measured = {cell.key: figures(results, each, cell, areas[each.ours.name, cell.key])
                    for cell in (each.ours, each.theirs)}
        version = ngspice_version((Path(job.folder) / "ngspice.log").read_text(errors="replace"))
        sections.append(document(each, measured, version, generated=index == 0))
    return "\n".join(sections), sum(job.cpu for job in jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jigsaw.compare",
                                     description="Our single cells against the kit's in one ngspice run a pair, "
                                                 "and the counters against their functions in kit cells")
    parser.add_argument("--out", type=Path, default=Path("build/compare"), help="run folders, one a cell")
    parser.add_argument("--doc", type=Path, default=Path("doc/compare.md"), help="document to write")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    args = parser.parse_args(argv)

    # The counters go first because they take seconds and fail while lib/ lacks a counter.
    try:
        start = time.monotonic()
        counters_text = counters_part(args.out)
        middle = time.monotonic()
        pairs_text, cpu = pairs_part(args.out, args.workers)
        end = time.monotonic()
    except (CompareError, cell_spec.CellError, logic.LogicError, synthesis.SynthesisError, lef.LefError,
            spice.SimulationError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(pairs_text + "\n" + counters_text)
    print(f"compare: Yosys and OpenSTA ran {middle - start:.1f} s, ngspice {end - middle:.1f} s "
          f"({cpu:.1f} s CPU, {args.workers} workers) in {args.out}, wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

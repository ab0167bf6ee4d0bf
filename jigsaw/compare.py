import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from jigsaw import lef, spice

ROOT = spice.ROOT
CORNER = "tt"
MODELS = ("cornerMOShv.lib", "cornerMOSlv.lib")
COMMAND = "make compare"
SCRIPT = "jigsaw/compare.py"
KIT_CELLS = Path("libs.ref") / "sg13g2_stdcell"
EXTRACT = "signoff extract signoff/jigsaw.toml HV_INV_X1"

# STIMULUS
START = 0.2e-9          # first edge of the chain input
RAMP = 100e-12          # 0 to 100 % of the chain input
HOLD = 1.5e-9           # each level, long enough for every node to settle
STEP = 2e-12            # largest transient step
STAGES = 5
MEASURED = 3

FIGURES = [
    ("fo4_rise", "FO4 delay, Y rising", "ps"),
    ("fo4_fall", "FO4 delay, Y falling", "ps"),
    ("fo4_mean", "FO4 delay, mean", "ps"),
    ("cin_rise", "input capacitance, A rising", "fF"),
    ("cin_fall", "input capacitance, A falling", "fF"),
    ("cin_mean", "input capacitance, mean", "fF"),
    ("leak_low", "leakage, A low", "pW"),
    ("leak_high", "leakage, A high", "pW"),
    ("area", "area", "um2"),
]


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


def cells(pdk_root=None):
    kit = spice.kit_root(pdk_root=pdk_root) / spice.KIT / KIT_CELLS
    shown_kit = f"$PDK_ROOT/{spice.KIT}/{KIT_CELLS.as_posix()}"
    ours = Cell(
        "hv", "HV_INV_X1", spice.corner(CORNER).vdd, ("A", "Y", "VDD", "VSS"),
        ROOT / "build" / "extracted" / "HV_INV_X1.spice", ROOT / "lef" / "HV_INV_X1.lef",
        "build/extracted/HV_INV_X1.spice", "lef/HV_INV_X1.lef",
        "extracted from our layout, capacitances only",
    )
    theirs = Cell(
        "kit", "sg13g2_inv_1", 1.2, ("Y", "A", "VDD", "VSS"),
        kit / "spice" / "sg13g2_stdcell.spice", kit / "lef" / "sg13g2_stdcell.lef",
        f"{shown_kit}/spice/sg13g2_stdcell.spice", f"{shown_kit}/lef/sg13g2_stdcell.lef",
        "schematic netlist of the kit, no parasitics",
    )
    return [ours, theirs]


# INPUT FILES
def check_netlist(cell):
    if not cell.netlist.is_file():
        hint = f", run '{EXTRACT}' first" if cell.key == "hv" else ""
        raise CompareError(f"netlist {cell.netlist} of {cell.name} is missing{hint}")
    ports = spice.subckt_ports(cell.netlist, cell.name)
    if ports != cell.ports:
        raise CompareError(f"subckt {cell.name} in {cell.netlist} has ports {' '.join(ports)}, "
                           f"the bench expects {' '.join(cell.ports)}")


# DECK
def result_names(cell):
    return [f"{cell.key}_{name}" for name in ("ileak_low", "ileak_high", "tplh", "tphl", "qrise", "qfall")]


def cell_subckts(cell):
    key = cell.key
    pins = " ".join(port.lower() for port in cell.ports)
    loads = "".join(f"X{index} y open{index} vdd vss {key}_cell\n" for index in range(1, 5))
    dummies = "".join(f"X{index} y vdd vss {key}_load\n" for index in range(1, 4))
    return (
        f".subckt {key}_cell a y vdd vss\n"
        f"X0 {pins} {cell.name}\n"
        f".ends\n"
        f".subckt {key}_load a vdd vss\n"
        f"X0 a y vdd vss {key}_cell\n"
        f"{loads}"
        f".ends\n"
        f".subckt {key}_stage a y vdd vss\n"
        f"X0 a y vdd vss {key}_cell\n"
        f"{dummies}"
        f".ends\n"
    )


def cell_bench(cell):
    key, vdd = cell.key, spice.number(cell.vdd)
    period = 2 * (RAMP + HOLD)
    lines = [
        f"* {cell.name.upper()} AT {cell.vdd:g} V",
        f"V{key}_vdd {key}_vdd 0 {vdd}",
        f"V{key}_in {key}_n0 0 PULSE(0 {vdd} {spice.number(START)} {spice.number(RAMP)} "
        f"{spice.number(RAMP)} {spice.number(HOLD)} {spice.number(period)})",
    ]
    for stage in range(1, STAGES + 1):
        source = f"{key}_n{stage - 1}"
        if stage == MEASURED:
            lines.append(f"V{key}_pin {source} {key}_pin 0")
            source = f"{key}_pin"
        lines.append(f"X{key}_s{stage} {source} {key}_n{stage} {key}_vdd 0 {key}_stage")
    lines.append(f"X{key}_end {key}_n{STAGES} {key}_vdd 0 {key}_load")

    # Each leakage copy has its own supply and input source, so that the gate current
    # of A stays out of the VDD current.
    for state, level in (("low", "0"), ("high", vdd)):
        lines += [
            f"V{key}_vdd_{state} {key}_vdd_{state} 0 {vdd}",
            f"V{key}_a_{state} {key}_a_{state} 0 {level}",
            f"X{key}_leak_{state} {key}_a_{state} {key}_y_{state} {key}_vdd_{state} 0 {key}_cell",
        ]
    return "\n".join(lines) + "\n"


def cell_leakage(cell):
    key = cell.key
    return "".join(f"  let {key}_ileak_{state} = -i(v{key}_vdd_{state})\n" for state in ("low", "high"))


def cell_measures(cell):
    key, half = cell.key, spice.number(cell.vdd / 2)
    before, after = f"{key}_n{MEASURED - 1}", f"{key}_n{MEASURED}"
    middle = spice.number(START + RAMP + HOLD)
    end = spice.number(START + 2 * (RAMP + HOLD))
    return (
        f"  meas tran {key}_tplh trig v({before}) val={half} fall=1 targ v({after}) val={half} rise=1\n"
        f"  meas tran {key}_tphl trig v({before}) val={half} rise=1 targ v({after}) val={half} fall=1\n"
        f"  meas tran {key}_qrise integ i(v{key}_pin) from={spice.number(START)} to={middle}\n"
        f"  meas tran {key}_qfall integ i(v{key}_pin) from={middle} to={end}\n"
    )


def deck(bench_cells, pdk_root=None):
    corner = spice.corner(CORNER)
    stop = START + 2 * (RAMP + HOLD)
    leakage = [name for cell in bench_cells for name in result_names(cell)[:2]]
    transient = [name for cell in bench_cells for name in result_names(cell)[2:]]
    title = " against ".join(cell.name for cell in bench_cells)

    # ngspice takes its OpenMP thread count from num_threads (2 when unset) and ignores
    # OMP_NUM_THREADS, so the control block sets it before the first analysis.
    return (
        f"* {title}, FO4 chains, input charge and leakage\n"
        + spice.header(corner, models=MODELS, pdk_root=pdk_root)
        + "".join(f".include {cell.netlist}\n" for cell in bench_cells)
        + "\n* CELLS, LOADS AND STAGES\n"
        + "".join(cell_subckts(cell) for cell in bench_cells)
        + "\n"
        + "\n".join(cell_bench(cell) for cell in bench_cells)
        + "\n.control\n"
        + "  set num_threads=1\n"
        + "  version\n"
        + "  op\n"
        + "".join(cell_leakage(cell) for cell in bench_cells)
        + spice.echo(leakage)
        + f"  tran {spice.number(STEP / 2)} {spice.number(stop)} 0 {spice.number(STEP)}\n"
        + "".join(cell_measures(cell) for cell in bench_cells)
        + spice.echo(transient)
        + ".endc\n.end\n"
    )


# FIGURES
def figures(results, cell, area):
    """Table figures of one cell from its ngspice results, in ps, fF, pW and um2."""
    try:
        value = {name[len(cell.key) + 1:]: results[name] for name in result_names(cell)}
    except KeyError as error:
        raise CompareError(f"{cell.name}: no result {error.args[0]}") from None
    found = {
        "fo4_rise": value["tplh"] * 1e12,
        "fo4_fall": value["tphl"] * 1e12,
        "cin_rise": value["qrise"] / cell.vdd * 1e15,
        "cin_fall": -value["qfall"] / cell.vdd * 1e15,
        "leak_low": value["ileak_low"] * cell.vdd * 1e12,
        "leak_high": value["ileak_high"] * cell.vdd * 1e12,
        "area": area,
    }
    for key, label, unit in FIGURES:
        if key in found and not (math.isfinite(found[key]) and found[key] > 0):
            raise CompareError(f"{cell.name}: {label} is {found[key]:g} {unit}, expected a positive value")
    found["fo4_mean"] = (found["fo4_rise"] + found["fo4_fall"]) / 2
    found["cin_mean"] = (found["cin_rise"] + found["cin_fall"]) / 2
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
def document(ours, theirs, measured, version):
    ratio_rows = []
    for key, label, unit in FIGURES:
        mine, kit = measured[ours.key][key], measured[theirs.key][key]
        ratio_rows.append(f"| {label} ({unit}) | {significant(mine)} | {significant(kit)} | {significant(mine / kit)} |")
    wait = significant((RAMP + HOLD) * 1e9)
    models = ", ".join(f"`{name}` section `mos_{spice.corner(CORNER).process}`" for name in MODELS)
    return "\n".join([
        f"# {ours.name} against {theirs.name}",
        "",
        f"This file is generated by `{COMMAND}` ({SCRIPT}). Edit the generator, not this file.",
        "",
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
        "- Leakage is the VDD current times VDD at an operating point, on a separate unloaded copy of "
        "the cell for each state of A. With A high, the thin-oxide kit cell also draws gate current "
        "from its A input, which is not counted here.",
        "- Area is the SIZE of the MACRO in the LEF.",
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
        f"| largest transient step | {significant(STEP * 1e12)} ps |",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jigsaw.compare",
                                     description="HV_INV_X1 against the kit's sg13g2_inv_1 in one ngspice run")
    parser.add_argument("--out", type=Path, default=Path("build/compare"), help="run folder")
    parser.add_argument("--doc", type=Path, default=Path("doc/compare.md"), help="document to write")
    args = parser.parse_args(argv)

    try:
        ours, theirs = cells()
        areas = {}
        for cell in (ours, theirs):
            check_netlist(cell)
            width, height = lef.read_size(cell.lef, cell.name)
            areas[cell.key] = width * height

        names = result_names(ours) + result_names(theirs)
        job = spice.Job("compare", args.out, deck([ours, theirs]), expect=names)
        start = time.monotonic()
        results = spice.run(job)
        elapsed = time.monotonic() - start

        measured = {cell.key: figures(results, cell, areas[cell.key]) for cell in (ours, theirs)}
        version = ngspice_version((args.out / "ngspice.log").read_text(errors="replace"))
        text = document(ours, theirs, measured, version)
    except (CompareError, lef.LefError, spice.SimulationError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(text)
    print(f"compare: ngspice ran {elapsed:.1f} s in {args.out}, wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

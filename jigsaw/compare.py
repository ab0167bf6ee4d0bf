import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from jigsaw import cell as cell_spec
from jigsaw import lef, spice, synthesis

ROOT = spice.ROOT
CORNER = "tt"
MODELS = ("cornerMOShv.lib", "cornerMOSlv.lib")
COMMAND = "make compare"
SCRIPT = "jigsaw/compare.py"
KIT_CELLS = Path("libs.ref") / "sg13g2_stdcell"
EXTRACT = "signoff extract signoff/jigsaw.toml HV_INV_X1"
COUNTERS = ("CMP42_X1", "BPC51_X1")
KIT_LIBERTIES = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}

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


def inverter_part(out):
    """HV_INV_X1 against sg13g2_inv_1 in one ngspice run in out/HV_INV_X1."""
    ours, theirs = cells()
    areas = {}
    for cell in (ours, theirs):
        check_netlist(cell)
        width, height = lef.read_size(cell.lef, cell.name)
        areas[cell.key] = width * height

    folder = Path(out) / ours.name
    names = result_names(ours) + result_names(theirs)
    results = spice.run(spice.Job("compare", folder, deck([ours, theirs]), expect=names))
    measured = {cell.key: figures(results, cell, areas[cell.key]) for cell in (ours, theirs)}
    version = ngspice_version((folder / "ngspice.log").read_text(errors="replace"))
    return document(ours, theirs, measured, version)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jigsaw.compare",
                                     description="HV_INV_X1 against the kit's sg13g2_inv_1 in one ngspice run, "
                                                 "and the counters against their functions in kit cells")
    parser.add_argument("--out", type=Path, default=Path("build/compare"), help="run folders, one a cell")
    parser.add_argument("--doc", type=Path, default=Path("doc/compare.md"), help="document to write")
    args = parser.parse_args(argv)

    # The counters go first because they take seconds and fail while lib/ lacks a counter.
    try:
        start = time.monotonic()
        counters_text = counters_part(args.out)
        middle = time.monotonic()
        text = inverter_part(args.out) + "\n" + counters_text
        end = time.monotonic()
    except (CompareError, cell_spec.CellError, synthesis.SynthesisError, lef.LefError,
            spice.SimulationError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(text)
    print(f"compare: Yosys and OpenSTA ran {middle - start:.1f} s and ngspice {end - middle:.1f} s "
          f"in {args.out}, wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

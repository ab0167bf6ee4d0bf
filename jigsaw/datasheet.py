"""Datasheet of each cell in doc/datasheet, from the committed views, the DC tables, qcrit/ and the HR.2 reports."""

import argparse
import bisect
import math
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.lay as lay

from . import cdl, check, dc, lef, qcrit, spice, synthesis
from . import cell as cells
from . import netlist as netlists
from .characterise import CharacteriseError, extremes
from .compare import shown, significant

ROOT = spice.ROOT
SLEW_NS = 0.1                      # input transition of the delay figure
LOAD_CELL = qcrit.LOAD_CELL
LOADS = qcrit.LOADS               # LOAD_CELL inputs on the output of the delay figure, as on the strikes
LEAKAGE_CORNERS = ("tt", "ss")
NO_PAPER = "none"
PICTURE_PX = 800                   # long side of the layout picture
PICTURE_BYTES = 100_000
LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
RAILS = {"VDD": "power", "VSS": "ground"}


class DatasheetError(Exception):
    pass


@dataclass
class Sources:
    cells: Path = ROOT / "cells"
    lib: Path = ROOT / "lib"
    lef: Path = ROOT / "lef"
    dc: Path = ROOT / "build" / "dc"
    extracted: Path = ROOT / "build" / "extracted"
    qcrit: Path = ROOT / "qcrit"
    check: Path = ROOT / "build" / "check"
    gds: Path = ROOT / "build" / "gds"
    libraries: dict = field(default_factory=dict)   # path -> synthesis.Library, each read once

    def library(self, corner):
        path = self.lib / f"{corner.liberty_name}.lib"
        if path not in self.libraries:
            self.libraries[path] = read_library(path)
        return self.libraries[path]


# HINTS
def hints_of(name, cells_dir):
    """The hint file of a cell with a [datasheet] table."""
    path = Path(cells_dir) / f"{name}.toml"
    if not path.is_file():
        raise DatasheetError(f"unknown cell {name}: there is no {path}")
    try:
        hints = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    table = hints.get("datasheet")
    if not isinstance(table, dict):
        raise DatasheetError(f"{name} is not listed for a datasheet: {path} has no [datasheet] table")
    if not isinstance(table.get("summary"), str) or not table["summary"].strip():
        raise DatasheetError(f"{path}: [datasheet] summary must be a sentence that says what the cell is")
    return path, hints


def sensitive_pairs(hints, path):
    pairs = hints.get("placement", {}).get("sensitive", [])
    if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) >= 2
                                              and all(isinstance(net, str) for net in pair[:2]) for pair in pairs):
        raise DatasheetError(f"{path}: [placement] sensitive must be a list of [net, net, reason]")
    return [tuple(pair[:2]) for pair in pairs]


# LIBERTY
@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    edge: str                      # of the output, rise or fall
    delay_ns: float

    def text(self):
        return f"{self.related} to {self.output}, {self.output} {'rising' if self.edge == 'rise' else 'falling'}"


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Liberty {path}; run make update-views")
    library = synthesis.read_liberty(path)
    time_unit = synthesis.attribute(library.simple, "time_unit", path)
    load_unit = library.complex.get("capacitive_load_unit")
    if time_unit != "1ns" or load_unit != ["1", "pf"]:
        raise DatasheetError(f"{path}: time unit {time_unit} and load unit {load_unit}, where 1ns and 1,pf are read")
    return library


def pins(library, cell):
    return {group.args[0]: group for group in synthesis.cell_of(library, cell).groups
            if group.kind == "pin" and len(group.args) == 1}


def capacitance_pf(library, cell, pin):
    group = pins(library, cell).get(pin)
    if group is None:
        raise DatasheetError(f"cell {cell} in {library.path} has no pin {pin}")
    where = f"pin {pin} of {cell} in {library.path}"
    value = synthesis.number(synthesis.attribute(group.simple, "capacitance", where), where)
    if not value > 0:
        raise DatasheetError(f"{where}: capacitance {value:g}")
    return value


def load_pf(library):
    return LOADS * capacitance_pf(library, LOAD_CELL, "A")


def index(group, name, where):
    words = group.complex.get(name)
    if not words or len(words) != 1:
        raise DatasheetError(f"{where}: no {name} of one quoted list")
    return [synthesis.number(word, f"{where} {name}") for word in words[0].split(",")]


def bilinear(slews, loads, values, slew, load, where):
    """Bilinear interpolation in one table, values[slew][load]; a point outside the table is refused."""
    if len(slews) < 2 or len(loads) < 2 or len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise DatasheetError(f"{where}: a table of {len(values)} rows on a {len(slews)} x {len(loads)} grid "
                             f"cannot be interpolated")
    for axis in (slews, loads):
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise DatasheetError(f"{where}: index {axis} is not increasing")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise DatasheetError(f"{where}: {slew:g} ns and {load:g} pF lie outside the table, which is not extrapolated")
    i = min(bisect.bisect_right(slews, slew), len(slews) - 1) - 1
    j = min(bisect.bisect_right(loads, load), len(loads) - 1) - 1
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


def lookup(table, slew, load, where):
    values = [[synthesis.number(word, f"{where} values") for word in row.split(",")]
              for row in table.complex.get("values", [])]
    return bilinear(index(table, "index_1", where), index(table, "index_2", where), values, slew, load, where)


def timed_outputs(library, cell):
    return {output for output, pin in pins(library, cell).items() if any(g.kind == "timing" for g in pin.groups)}


def worst_arc(library, cell, slew, load):
    """The largest cell_rise or cell_fall over every timing arc of a cell at one point, the first of equals."""
    worst = None
    for output, pin in pins(library, cell).items():
        for timing in (group for group in pin.groups if group.kind == "timing"):
            where = f"{library.path}: {cell}/{output}"
            related = synthesis.attribute(timing.simple, "related_pin", where)
            for kind in ("cell_rise", "cell_fall"):
                tables = [group for group in timing.groups if group.kind == kind]
                if len(tables) != 1:
                    raise DatasheetError(f"{where} from {related}: {len(tables)} {kind} tables, one is read")
                delay = lookup(tables[0], slew, load, f"{where} from {related} {kind}")
                if worst is None or delay > worst.delay_ns:
                    worst = Arc(related, output, kind.removeprefix("cell_"), delay)
    return worst


# FIGURES
@dataclass
class Count:
    devices: int
    paper: str | None = None
    paper_devices: int | None = None
    differences: list = field(default_factory=list)   # (devices, reason)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def counted(table, devices, where, schematic):
    """The transistor count against the paper's, refused where the paper's count and the differences listed in
    the [datasheet] table do not make the count of the schematic."""
    paper = table.get("paper")
    if not isinstance(paper, str) or not paper.strip():
        raise DatasheetError(f"{where}: [datasheet] paper must give the paper's title and section, "
                             f"or '{NO_PAPER}'")
    if paper == NO_PAPER:
        if "paper_devices" in table or "differences" in table:
            raise DatasheetError(f"{where}: [datasheet] gives no paper but lists a paper count or differences")
        return Count(devices)
    paper_devices, listed = table.get("paper_devices"), table.get("differences")
    if not whole(paper_devices) or paper_devices <= 0:
        raise DatasheetError(f"{where}: [datasheet] paper_devices must be the paper's transistor count")
    if not isinstance(listed, list) or not all(
            isinstance(item, dict) and set(item) == {"devices", "reason"} and whole(item["devices"])
            and item["devices"] != 0 and isinstance(item["reason"], str) and item["reason"].strip()
            for item in listed):
        raise DatasheetError(f"{where}: [datasheet] differences must be a list of {{ devices = N, reason = \"...\" }} "
                             f"with N not 0")
    differences = [(item["devices"], item["reason"]) for item in listed]
    total = paper_devices + sum(devices_of for devices_of, _ in differences)
    if total != devices:
        raise DatasheetError(f"{where}: the paper's {paper_devices} transistors and the differences listed make "
                             f"{total}, but {schematic} holds {devices}")
    return Count(devices, paper, paper_devices, differences)


def transistor_count(name, table, where, cells_dir):
    schematic = Path(cells_dir) / f"{name}.cdl"
    circuit = cdl.read(schematic, name)
    return counted(table, sum(device.m for device in circuit.devices), where, schematic)


def channel_inputs(spec, cells_dir):
    """Inputs that reach the drain or source of a device in the schematic, in the order of the ports."""
    circuit = cdl.read(Path(cells_dir) / f"{spec.name}.cdl", spec.name)
    ends = {net for device in circuit.devices for net in (device.drain, device.source)}
    return [pin for pin in spec.inputs if pin in ends]


def leakage(table):
    """(least state, pW), (greatest state, pW) and the mean over every state of a DC table."""
    return extremes({state: table.leakage_pw(state) for state in table.rows})


def weakest_first(nodes):
    return sorted(nodes, key=lambda node: (node.held_fc, math.inf if node.upset_fc is None else node.upset_fc,
                                           node.name))


def charge_record(spec, folder, netlist):
    """The critical-charge record of a cell, refused when it was screened on another netlist."""
    path = qcrit.record_path(folder, spec.name)
    record = qcrit.read(path, spec.name, spec.inputs)
    current = qcrit.subckt_hash(netlist, spec.name)
    if record.netlist != current:
        raise DatasheetError(f"{path} was screened on another netlist of {spec.name} than {netlist} "
                             f"(sha256 {current[:12]}); run make qcrit-screen")
    return path, record


def spacings(name, pairs, folder):
    """The HR.2 report of a cell, refused unless it holds exactly the sensitive pairs of its hint file."""
    path = Path(folder) / f"{name}.hr2.tsv"
    if not path.is_file():
        raise DatasheetError(f"no HR.2 report {path} for the sensitive pairs of cells/{name}.toml; run make views")
    records = check.read_spacings(path)
    found = {frozenset((record.net_a, record.net_b)) for record in records}
    wanted = {frozenset(pair) for pair in pairs}
    if found != wanted:
        missing = sorted(", ".join(sorted(pair)) for pair in wanted - found)
        extra = sorted(", ".join(sorted(pair)) for pair in found - wanted)
        raise DatasheetError(f"{path} does not hold the sensitive pairs of cells/{name}.toml (missing: "
                             f"{'; '.join(missing) or 'none'}, not listed: {'; '.join(extra) or 'none'}); "
                             f"run make views")
    return path, records


def picture(name, gds, out):
    """The layout drawn by KLayout with the kit's layer colours, PICTURE_PX on its long side."""
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"no GDS {gds}; run make views")
    properties = spice.kit_root() / LAYER_PROPERTIES
    if not properties.is_file():
        raise DatasheetError(f"no layer properties {properties} in the kit")
    view = lay.LayoutView()
    try:
        cellview = view.cellview(view.load_layout(str(gds), False))
    except RuntimeError as error:
        raise DatasheetError(f"cannot read GDS {gds}: {error}") from error
    if cellview.cell is None or cellview.cell.name != name:
        raise DatasheetError(f"{gds}: the top cell is {cellview.cell.name if cellview.cell else 'missing'}, "
                             f"not {name}")
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = cellview.cell.dbbox()
    if box.width() >= box.height():
        width, height = PICTURE_PX, max(1, round(PICTURE_PX * box.height() / box.width()))
    else:
        width, height = max(1, round(PICTURE_PX * box.width() / box.height())), PICTURE_PX
    view.save_image(str(out), width, height)
    if not Path(out).is_file():
        raise DatasheetError(f"KLayout wrote no picture of {gds}")
    size = Path(out).stat().st_size
    if size > PICTURE_BYTES:
        raise DatasheetError(f"the picture of {name} from {gds} is {size} bytes, past the {PICTURE_BYTES} allowed")
    return out


# DATASHEET
def sha(text):
    return f"{text[:12]}…"


def table_lines(header, rows):
    # a bar inside a function would end its table cell
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]


def source(text):
    return ["", f"Source: {text}", ""]


def ports_part(spec, hints_path, library):
    rows = []
    for port, direction in spec.ports.items():
        if port in RAILS:
            rows.append((port, direction, RAILS[port], ""))
        elif direction == "input":
            rows.append((port, direction, "", significant(capacitance_pf(library, spec.name, port) * 1000)))
        else:
            rows.append((port, direction, f"`{spec.functions[port].text}`", ""))
    lines = ["## Function and ports", ""]
    lines += table_lines(("pin", "direction", "function", "capacitance at tt (fF)"), rows)
    return lines + source(f"`{shown(hints_path)}`, and `make lib`, Liberty `{shown(library.path)}`")


def count_part(name, count, hints_path, cells_dir):
    schematic = shown(Path(cells_dir) / f"{name}.cdl")
    lines = ["## Transistor count", ""]
    if count.paper is None:
        have = f"{count.devices} transistors" if count.devices else "no transistor"
        lines.append(f"{name} has {have}. It is not taken from a paper, so there is no paper count to compare with.")
        return lines + source(f"`{schematic}`")
    lines += [f"{name} has {count.devices} transistors against {count.paper_devices} in \"{count.paper}\". "
              f"The differences are:", ""]
    rows = [(f"{devices:+d}", reason) for devices, reason in count.differences]
    rows.append((f"{count.devices - count.paper_devices:+d}", "total"))
    lines += table_lines(("transistors", "reason"), rows)
    return lines + source(f"`{schematic}`, and the `[datasheet]` table of `{shown(hints_path)}`")


def area_part(width, height, lef_path):
    lines = ["## Area", "", f"The cell is {width:g} um wide and {height:g} um high, {width * height:.2f} um2."]
    return lines + source(f"`make views`, LEF `{shown(lef_path)}`")


def delay_part(name, delays, liberty_paths, constant=False):
    lines = ["## Delay", ""]
    if constant:
        lines.append(f"{name} has no input, so its constant output has no timing arc.")
    elif not delays:
        lines.append(f"{name} has no signal pin, so it has no timing arc.")
    else:
        lines += [f"The worst arc at each corner is the largest `cell_rise` or `cell_fall` over every arc of the cell, "
                  f"interpolated bilinearly at an input transition of {SLEW_NS:g} ns and a load of {LOADS} "
                  f"{LOAD_CELL} inputs, which is {LOADS} times the capacitance of {LOAD_CELL} pin A in the Liberty "
                  f"of that corner.", ""]
        rows = [(corner, arc.text(), significant(load * 1000), significant(arc.delay_ns * 1000))
                for corner, (arc, load) in delays.items()]
        lines += table_lines(("corner", "arc", "load (fF)", "delay (ps)"), rows)
    paths = [f"`{shown(path)}`" for path in liberty_paths]
    return lines + source(f"`make lib`, Liberty {', '.join(paths[:-1])} and {paths[-1]}")


def state_words(state):
    return dc.state_text(state) if state else "no input"


def leakage_part(tables, netlist, fed=()):
    rows = []
    for corner, table in tables.items():
        (least_state, least), (greatest_state, greatest), mean = leakage(table)
        rows.append((corner, str(len(table.rows)), significant(least), state_words(least_state), significant(mean),
                     significant(greatest), state_words(greatest_state)))
    text = "The power drawn from VDD in every legal input state, with the states of the least and the greatest."
    if fed:
        text += (" CMP42_X1 (X1 to X4) and BPC51_X1 (A1) also draw current from the drivers of these inputs through "
                 "channels, which these figures leave out.")
    lines = ["## Standby leakage", "", text, ""]
    lines += table_lines(("corner", "states", "least (pW)", "in state", "mean (pW)", "greatest (pW)", "in state"),
                         rows)
    if any(table.leakage_pw(state) == 0 for table in tables.values() for state in table.rows):
        lines += ["", f"A leakage of 0 is a supply current under {dc.RESOLUTION_A:g} A, which the operating point "
                      f"does not resolve."]
    digest = next(iter(tables.values())).netlist_hash
    return lines + source(f"`make dc` from `{shown(netlist)}`, sha256 {sha(digest)}")


def charge_part(spec, found, hints_path):
    lines = ["## Critical charge", ""]
    if found is None:
        lines.append(f"{spec.name} has no logic, so it has no critical-charge record.")
        return lines + source(f"`{shown(hints_path)}`, which has no `[logic]` table")
    path, record = found
    lines += [f"Each node was struck at {qcrit.CORNER} by a double-exponential current with time constants of "
              f"{qcrit.RISE_PS:g} ps (rise) and {qcrit.FALL_PS:g} ps (fall), with {qcrit.LOADS} {qcrit.LOAD_CELL} "
              f"inputs on each output. Its legal input states are grouped into classes by the node's level, the "
              f"devices on it, the levels and devices of the nets next to it and of each mux that it selects, and "
              f"whether forcing it to the other level moves an output or breaks a 1-hot group. The charge was "
              f"bisected in one state of every class of the last kind and in the state that a 50 fC screen found "
              f"weakest, and the state given is the one that upsets at the least charge. The node holds the held "
              f"charge and upsets at the upset charge there. The weakest node comes first.", ""]
    rows = [(node.name, str(node.level), dc.state_text(node.state), f"{node.held_fc:g}",
             "none" if node.upset_fc is None else f"{node.upset_fc:g}")
            for node in weakest_first(record.nodes)]
    lines += table_lines(("node", "level", "state", "held (fC)", "upset (fC)"), rows)
    return lines + source(f"`make qcrit-screen`, record `{shown(path)}` on the netlist with sha256 "
                          f"{sha(record.netlist)}")


def spacing_part(name, found, hints_path):
    lines = ["## HR.2 pairs", ""]
    if found is None:
        lines.append(f"{name} has no sensitive pair, so the checker writes no HR.2 report for it.")
        return lines + source(f"`[placement] sensitive` of `{shown(hints_path)}`")
    path, records = found
    limits = sorted({record.limit_nm for record in records})
    under = [record for record in records if record.spacing_nm is not None and record.spacing_nm < record.limit_nm]
    limit_text = " and ".join(f"{limit / 1000:g}" for limit in limits)
    lines.append(f"HR.2 keeps the drains of the two nets of each sensitive pair at least {limit_text} um apart in "
                 f"each row. The spacing is the least distance between them, measured by the checker on the GDS.")
    lines.append("")
    rows = [(f"{record.net_a}, {record.net_b}", record.row if record.row != "none" else "no common row",
             "" if record.spacing_nm is None else f"{math.floor(record.spacing_nm) / 1000:.3f}",
             f"{record.limit_nm / 1000:g}") for record in records]
    lines += table_lines(("pair", "row", "drain spacing (um)", "limit (um)"), rows)
    if under:
        lines += ["", f"{len(under)} of the spacings lie under the limit."]
    return lines + source(f"`make views`, the checker's report `{shown(path)}`")


def picture_part(name, gds):
    lines = ["## Layout", "", f"![{name} layout]({name}.png)"]
    return lines + source(f"`make views`, GDS `{shown(gds)}`, drawn by KLayout with the kit's `{LAYER_PROPERTIES.name}`")


@dataclass
class Sheet:
    name: str
    text: str
    picture: Path


def sheet(name, sources, folder):
    """The text of one datasheet and its picture in folder, or DatasheetError naming the input at fault."""
    hints_path, hints = hints_of(name, sources.cells)
    try:
        spec = cells.read_spec(name, sources.cells)
    except cells.CellError as error:
        raise DatasheetError(str(error)) from error
    corners = spice.corners()
    tt = next((corner for corner in corners if corner.name == "tt"), None)
    if tt is None:
        raise DatasheetError(f"{spice.LIMITS} has no tt corner")

    lines = [f"Written by `python -m jigsaw.datasheet` (`make datasheets`) from the sources named under each "
             f"section. Do not edit it by hand.", "", f"# {name}", "", hints["datasheet"]["summary"].strip(), ""]

    # Liberty
    lines += ports_part(spec, hints_path, sources.library(tt))
    delays, liberty_paths = {}, []
    for corner in corners:
        library = sources.library(corner)
        liberty_paths.append(library.path)
        timed = timed_outputs(library, name)
        expected = set(spec.outputs) if spec.inputs else set()
        if timed != expected:
            raise DatasheetError(f"{library.path}: {name} has timing arcs on {', '.join(sorted(timed)) or 'no pin'}, "
                                 f"where {hints_path} gives the timed outputs {', '.join(sorted(expected)) or 'none'}")
        if expected:
            load = load_pf(library)
            delays[corner.name] = (worst_arc(library, name, SLEW_NS, load), load)

    # schematic and LEF
    count = transistor_count(name, hints["datasheet"], hints_path, sources.cells)
    lines += count_part(name, count, hints_path, sources.cells)
    lef_path = sources.lef / f"{name}.lef"
    width, height = lef.read_size(lef_path, name)
    lines += area_part(width, height, lef_path)
    lines += delay_part(name, delays, liberty_paths, constant=bool(spec.outputs) and not spec.inputs)

    # DC tables and the critical-charge record
    netlist = sources.extracted / f"{name}.spice"
    tables = {corner: dc.load(sources.dc, spec, spice.corner(corner), netlist) for corner in LEAKAGE_CORNERS}
    lines += leakage_part(tables, netlist, channel_inputs(spec, sources.cells))
    found = charge_record(spec, sources.qcrit, netlist) if spec.functions else None
    lines += charge_part(spec, found, hints_path)

    # HR.2 report and the picture
    pairs = sensitive_pairs(hints, hints_path)
    lines += spacing_part(name, spacings(name, pairs, sources.check) if pairs else None, hints_path)
    gds = sources.gds / f"{name}.gds"
    image = picture(name, gds, Path(folder) / f"{name}.png")
    lines += picture_part(name, gds)
    return Sheet(name, "\n".join(lines).rstrip("\n") + "\n", image)


FAILURES = (DatasheetError, cells.CellError, cdl.CdlError, check.ReportError, dc.DcError, lef.LefError,
            netlists.NetlistError, qcrit.QcritError, spice.SimulationError, synthesis.SynthesisError,
            CharacteriseError)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet")
    parser.add_argument("--qcrit", type=Path, default=Sources.qcrit, help="folder of the critical-charge records")
    parser.add_argument("--check", type=Path, default=Sources.check, help="folder of the HR.2 reports")
    parser.add_argument("--lib", type=Path, default=Sources.lib)
    parser.add_argument("--lef", type=Path, default=Sources.lef)
    parser.add_argument("--dc", type=Path, default=Sources.dc)
    parser.add_argument("--extracted", type=Path, default=Sources.extracted)
    parser.add_argument("--gds", type=Path, default=Sources.gds)
    parser.add_argument("--cells-dir", type=Path, default=Sources.cells)
    args = parser.parse_args(argv)
    sources = Sources(args.cells_dir, args.lib, args.lef, args.dc, args.extracted, args.qcrit, args.check, args.gds)

    # Every datasheet is made before any is written, so a failed run leaves the old ones as they were.
    with tempfile.TemporaryDirectory() as folder:
        try:
            sheets = [sheet(name, sources, folder) for name in args.cells]
        except FAILURES as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        out = args.out
        out.mkdir(parents=True, exist_ok=True)
        for done in sheets:
            (out / f"{done.name}.md").write_text(done.text)
            shutil.copyfile(done.picture, out / f"{done.name}.png")
            print(f"{done.name}: {out / done.name}.md and .png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Build the GDS and LEF of every cell from its CDL and hint file."""

import argparse
import multiprocessing
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cdl, check, gds, geometry, lef, place, route, rules
from .template import SITE, Box, Template

ROOT = Path(__file__).resolve().parent.parent
CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER", "endcap": "ENDCAP PRE"}
MAX_WIDENINGS = 8


class BuildError(Exception):
    pass


def read_hints(path):
    try:
        hints = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"cannot read the hint file {path}: {error}") from error
    cell = hints.get("cell", {})
    if cell.get("class") not in CLASSES:
        raise BuildError(f"{path}: [cell] class must be one of {', '.join(CLASSES)}")
    if not isinstance(cell.get("ports"), dict) or not cell["ports"]:
        raise BuildError(f"{path}: [cell] ports must map every port to its direction")
    return hints


def pin_shape(net, x, y, boxes, rules_table):
    """The pin box: the Via1 landing the router chose for a signal, the whole rail for a supply."""
    if net in route.RAILS:
        rail = [b for b in boxes if b.net == net and b.layer == "Metal1" and b.x1 == 0]
        return rail[0]
    r = rules_table.nm
    half_x, half_y = r("V1.a") // 2 + r("V1.c"), r("V1.a") // 2 + r("V1.c1")
    return Box("Metal1", x - half_x, y - half_y, x + half_x, y + half_y, net)


def build_cell(name, cells_dir, out_dir, table, template, log):
    start = time.perf_counter()
    hints = read_hints(cells_dir / f"{name}.toml")
    circuit = cdl.read(cells_dir / f"{name}.cdl", name)
    ports = hints["cell"]["ports"]
    if list(ports) != circuit.ports and set(ports) != set(circuit.ports):
        raise BuildError(f"{name}: hint ports {list(ports)} differ from the schematic's {circuit.ports}")
    placement = hints.get("placement", {})
    placement.setdefault("hr2_nm", table.nm("HR.2"))
    for unit in place.units(circuit):
        limit = template.nmos_max_width() if unit.kind == "n" else template.pmos_max_width()
        if unit.w > limit:
            raise BuildError(f"{name}: {unit.name} is {unit.w} nm wide, the {unit.kind} row holds {limit} nm")
        if unit.l != {"n": geometry.L_NMOS, "p": geometry.L_PMOS}[unit.kind]:
            raise BuildError(f"{name}: {unit.name} has l = {unit.l} nm, the template draws only the kit's least length")

    # The placement is deterministic, so only the pitch and spacer columns change between routing tries.
    statuses = log
    placed, columns, spans = place.place_stages(circuit, placement, statuses)
    signal_pins = [p for p in ports if p not in route.RAILS]
    sensitive_pairs = [tuple(pair[:2]) for pair in placement.get("sensitive", [])]
    spacers, edged = stage_spacers(placed, spans, sensitive_pairs, place.hr2_columns(placement["hr2_nm"])), set()
    if spacers:
        statuses.append(f"{name}: {len(spacers)} spacer columns keep HR.2 pairs of neighbouring stages apart")
    pitch = placement.get("pitch", geometry.COLUMN)
    if pitch not in (geometry.COLUMN, geometry.ON_GRID):
        raise BuildError(f"{name}: [placement] pitch must be {geometry.COLUMN} or {geometry.ON_GRID} nm, not {pitch}")
    for widening in range(MAX_WIDENINGS + 1):
        grid = geometry.Grid(template, pitch)
        current, total, ranges, spacer_columns = widen(placed, columns, spans, spacers)
        hr2_breaks(current, total, spacer_columns, grid, sensitive_pairs, table.nm("HR.2"))
        device_shapes, terminals = geometry.devices(current, grid, ports)
        width = max(grid.width(total), hints["cell"].get("sites", 1) * SITE)
        if widening == 0 and sensitive_pairs:
            check_unrouted(name, current, grid, width, device_shapes, template, table, sensitive_pairs, out_dir)
        stages = stage_edges(ranges, grid, width) if spans else []
        wires, landings, counts = route.route_cell(name, terminals, template, width, stages, signal_pins,
                                                   device_shapes, log=statuses)
        if wires is not None:
            break
        failed = landings
        if pitch != geometry.ON_GRID:
            statuses.append(f"{name}: stage {failed + 1} UNSAT at width {width} nm, the contact pitch widens "
                            f"to {geometry.ON_GRID} nm so every column lies on the Metal2 grid")
            pitch = geometry.ON_GRID
            continue
        # a stage that takes nets from the last one first gets room at its edge to change their tracks
        if failed > 0 and failed not in edged:
            edged.add(failed)
            at = ranges[failed][0]
        else:
            at = densest(current, ranges, failed, grid, terminals)
        statuses.append(f"{name}: stage {failed + 1} UNSAT at width {width} nm, "
                        f"a spacer column goes in front of column {at}")
        spacers.append(at)
    else:
        raise BuildError(f"{name}: routing UNSAT after {MAX_WIDENINGS} widenings")
    statuses.append(f"{name}: {counts['jumpers']} Metal2 jumpers, {counts['bridges']} poly bridges, "
                    f"{len(spans)} stages, contact pitch {pitch} nm")
    placed = current

    shapes = template.frame(width, has_pmos=any(p.unit.kind == "p" for p in placed)) + device_shapes + wires
    pins = {}
    for port in ports:
        x, y = landings.get(port, (width // 2, 0 if port == "VSS" else template.height))
        pins[port] = (x, y, pin_shape(port, x, y, shapes, table))
    shapes += [pin for _, _, pin in pins.values()]

    # checker first, then the views
    path = out_dir / "gds" / f"{name}.gds"
    trial = path.with_suffix(".unchecked.gds")
    gds.write(name, shapes, pins, trial)
    sensitive = [tuple(pair[:2]) for pair in placement.get("sensitive", [])]
    problems = check.check_gds(trial, name, table, sensitive, cells_dir / f"{name}.cdl")
    if problems:
        refused = path.with_suffix(".refused.gds")
        os.replace(trial, refused)
        raise BuildError(f"{name}: the checker refuses the layout ({refused} keeps it):\n  " + "\n  ".join(problems))
    os.replace(trial, path)
    write_hr2_report(name, path, out_dir, table, sensitive, cells_dir / f"{name}.cdl")
    landings = {port: (box.x1, box.y1, box.x2, box.y2) for port, (_, _, box) in pins.items()
                if port not in route.RAILS}
    lef.write(out_dir / "lef" / f"{name}.lef",
              lef.macro(name, CLASSES[hints["cell"]["class"]], width, template.height, ports, shapes, landings))
    seconds = time.perf_counter() - start

    log.append(f"{name}: width {width} nm, {len(placed)} units, generator {seconds:.2f} s of wall time")
    return width


def write_hr2_report(name, gds_path, out_dir, table, sensitive, schematic):
    """The drain spacings of the HR.2 pairs, measured by the checker on the checked GDS, for the datasheets."""
    report = out_dir / "check" / f"{name}.hr2.tsv"
    if not sensitive:
        report.unlink(missing_ok=True)
        return
    records, problems = check.hr_2_spacings_gds(gds_path, name, table, sensitive, schematic)
    if problems:
        raise BuildError(f"{name}: the HR.2 spacings cannot be measured on {gds_path}:\n  " + "\n  ".join(problems))
    shown = gds_path.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    check.write_spacings(report, shown, records)


def check_unrouted(name, placed, grid, width, device_shapes, template, table, sensitive, out_dir):
    """The checker's HR.2 on the frame and the placed devices, before any routing, with the net's label on
    the diffusion of every contact column; a placement that breaks HR.2 stops the build here, and the routed
    layout is still checked in whole."""
    shapes = template.frame(width, has_pmos=any(p.unit.kind == "p" for p in placed)) + device_shapes
    labels = sorted({(net, grid.contact_x(column), sum(grid.active_y(p.unit.kind, p.unit.w)) // 2)
                     for p in placed for column, net in ((p.column, p.left), (p.column + 1, p.right))})
    path = out_dir / "gds" / f"{name}.unrouted.gds"
    gds.write(name, shapes, {}, path, labels)
    problems = check.check_unrouted_gds(path, name, table, sensitive)
    if problems:
        raise BuildError(f"{name}: the checker refuses the placement before routing ({path} keeps it):\n  "
                         + "\n  ".join(problems))
    path.unlink()


# COLUMNS AND STAGES
def widen(placed, columns, spans, spacers):
    """Insert the spacer columns in their order; each is given as the column it goes in front of."""
    current = list(placed)
    ranges = [list(span) for span in spans]
    spacer_columns = set()
    for at in spacers:
        current = [geometry.Placed(p.unit, p.column + (p.column >= at), p.flip) for p in current]
        spacer_columns = {c + (c >= at) for c in spacer_columns} | {at}
        for span in ranges:
            span[0] += span[0] > at
            span[1] += span[1] >= at
    return current, columns + len(spacers), [tuple(span) for span in ranges], spacer_columns


def densest(placed, ranges, index, grid, terminals):
    """The contact column of stage `index` where a spacer relieves the most crowded cut. The units
    from that column on move one column right, so a diffusion shared there is split and joined again
    by activ."""
    first, last = ranges[index]
    spans = {}
    for terminal in terminals:
        if terminal.net in route.RAILS:
            continue
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    middle = (first + last) / 2
    best = None
    for column in range(first + 1, last + 1):
        cut = grid.contact_x(column)
        count = sum(1 for low, high in spans.values() if low <= cut <= high)
        key = (count, -abs(column - middle))
        if best is None or key > best[0]:
            best = (key, column)
    return best[1] if best else first


def stage_spacers(placed, spans, sensitive, apart):
    """Spacer columns at stage edges, so that HR.2 pairs placed in different stages keep `apart` columns."""
    spacers = []
    for index in range(1, len(spans)):
        current, _, ranges, _ = widen(placed, 0, spans, spacers)
        edge = ranges[index][0]
        nearest = None
        for net_a, net_b in sensitive:
            for row in "np":
                contacts = [(c, net) for p in current if p.unit.kind == row
                            for c, net in ((p.column, p.left), (p.column + 1, p.right)) if net in (net_a, net_b)]
                for a, net_x in contacts:
                    for b, net_y in contacts:
                        if net_x == net_a and net_y == net_b and (a < edge) != (b < edge):
                            gap = abs(a - b)
                            nearest = gap if nearest is None else min(nearest, gap)
        if nearest is not None and nearest < apart:
            spacers += [edge] * (apart - nearest)
    return spacers


def hr2_breaks(placed, columns, spacers, grid, sensitive, limit):
    """Arrange the columns, keeping the whole pitch at breaks between drains of an HR.2 pair."""
    keep = set()
    while True:
        grid.arrange(placed, columns, spacers, keep)
        close = None
        for net_a, net_b in sensitive:
            for row in "np":
                drains_a = {c for p in placed if p.unit.kind == row
                            for c, net in ((p.column, p.left), (p.column + 1, p.right)) if net == net_a}
                drains_b = {c for p in placed if p.unit.kind == row
                            for c, net in ((p.column, p.left), (p.column + 1, p.right)) if net == net_b}
                for a in drains_a:
                    for b in drains_b:
                        if abs(grid.contact_x(a) - grid.contact_x(b)) - 2 * place.DRAIN_REACH < limit:
                            close = (min(a, b), max(a, b))
        if close is None:
            return keep
        spanned = {p.column for p in placed}
        loose = [c for c in range(close[0], close[1]) if c not in spanned and c not in keep]
        if not loose:
            return keep
        keep.update(loose)


def stage_edges(ranges, grid, width):
    """x ranges of the stages: each edge lies halfway between a stage's last column and the next column."""
    edges = [0]
    for _, last in ranges[:-1]:
        edges.append((grid.contact_x(last) + grid.contact_x(last + 1)) // 20 * 10)
    edges.append(width)
    return list(zip(edges, edges[1:]))


class Progress(list):
    def append(self, line):
        print(line, file=sys.stderr, flush=True)
        super().append(line)

    def extend(self, lines):
        for line in lines:
            self.append(line)


def build_one(name, cells_dir, out_dir, progress):
    """One cell in a process of its own; returns (log lines, error or None)."""
    log = Progress() if progress else []
    try:
        table = rules.load()
        build_cell(name, cells_dir, out_dir, table, Template(table), log)
    except (BuildError, rules.RuleError, cdl.CdlError, place.PlacementError, route.RoutingError, ValueError) as error:
        return list(log), str(error)
    return list(log), None


def schematic_size(cells_dir, name):
    """Bytes of a cell's CDL, which order the builds; a missing file is reported by the cell's own build."""
    try:
        return (cells_dir / f"{name}.cdl").stat().st_size
    except OSError:
        return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cells/*.toml)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--progress", action="store_true", help="print each solver line as it comes")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    cells_dir, out_dir = Path(args.cells_dir), Path(args.out)
    names = args.cells or sorted(p.stem for p in cells_dir.glob("*.toml"))
    log, failed = [], False
    try:
        table = rules.load()
        lef.write(out_dir / "lef" / "jigsaw_hv_site.lef", lef.site(Template(table).height))
    except (rules.RuleError, ValueError) as error:
        log.append(f"error: {error}")
        names, failed = [], True

    # z3 answers depend on the terms a process has made before, so every cell routes in a fresh
    # process and its layout does not change with the other cells of the run
    context = multiprocessing.get_context("spawn")
    try:
        with ProcessPoolExecutor(max(1, min(args.workers, len(names) or 1)), mp_context=context,
                                 max_tasks_per_child=1) as pool:
            # the largest schematics start first, so that the longest build does not wait for a free worker;
            # the log keeps the order of the names
            futures = [None] * len(names)
            for index in sorted(range(len(names)), key=lambda index: -schematic_size(cells_dir, names[index])):
                futures[index] = pool.submit(build_one, names[index], cells_dir, out_dir, args.progress)
            for future in futures:
                lines, error = future.result()
                log += lines
                if error:
                    log.append(f"error: {error}")
                    failed = True
    finally:
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "generator.log").write_text("\n".join(log) + "\n")
    print("\n".join(log), file=sys.stderr if failed else sys.stdout)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

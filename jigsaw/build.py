"""Build the GDS and LEF of every cell from its CDL and hint file."""

import argparse
import os
import sys
import time
import tomllib
from pathlib import Path

from . import cdl, check, gds, geometry, lef, place, route, rules
from .template import SITE, Box, Template

ROOT = Path(__file__).resolve().parent.parent
CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER", "endcap": "ENDCAP PRE"}
MAX_WIDENINGS = 3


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
    start = time.process_time()
    hints = read_hints(cells_dir / f"{name}.toml")
    circuit = cdl.read(cells_dir / f"{name}.cdl", name)
    ports = hints["cell"]["ports"]
    if list(ports) != circuit.ports and set(ports) != set(circuit.ports):
        raise BuildError(f"{name}: hint ports {list(ports)} differ from the schematic's {circuit.ports}")
    grid = geometry.Grid(template)
    placement = hints.get("placement", {})
    placement.setdefault("hr2_nm", table.nm("HR.2"))
    for unit in place.units(circuit):
        limit = template.nmos_max_width() if unit.kind == "n" else template.pmos_max_width()
        if unit.w > limit:
            raise BuildError(f"{name}: {unit.name} is {unit.w} nm wide, the {unit.kind} row holds {limit} nm")
        if unit.l != {"n": geometry.L_NMOS, "p": geometry.L_PMOS}[unit.kind]:
            raise BuildError(f"{name}: {unit.name} has l = {unit.l} nm, the template draws only the kit's least length")

    # The placement is deterministic, so only the width changes between routing tries.
    placed, columns, statuses = place.place(circuit, placement, [])
    device_shapes, terminals = geometry.devices(placed, grid)
    signal_pins = [p for p in ports if p not in route.RAILS]
    for widening in range(MAX_WIDENINGS + 1):
        width = max(grid.width(columns + widening), hints["cell"].get("sites", 1) * SITE)
        wires, landings, status = route.route(name, terminals, template, width, signal_pins)
        statuses.append(f"{name}: routing at width {width} nm: {status}")
        if wires is not None:
            break
    else:
        raise BuildError(f"{name}: routing UNSAT after {MAX_WIDENINGS} widenings")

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
        trial.unlink()
        raise BuildError(f"{name}: the checker refuses the layout:\n  " + "\n  ".join(problems))
    os.replace(trial, path)
    lef.write(out_dir / "lef" / f"{name}.lef",
              lef.macro(name, CLASSES[hints["cell"]["class"]], width, template.height, ports, shapes))
    seconds = time.process_time() - start
    log.extend(statuses)
    log.append(f"{name}: width {width} nm, {len(placed)} units, generator {seconds:.2f} s")
    return width


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cells/*.toml)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)
    cells_dir, out_dir = Path(args.cells_dir), Path(args.out)
    names = args.cells or sorted(p.stem for p in cells_dir.glob("*.toml"))
    log = []
    try:
        table = rules.load()
        template = Template(table)
        lef.write(out_dir / "lef" / "jigsaw_hv_site.lef", lef.site(template.height))
        for name in names:
            build_cell(name, cells_dir, out_dir, table, template, log)
    except (BuildError, rules.RuleError, cdl.CdlError, place.PlacementError, route.RoutingError, ValueError) as error:
        log.append(f"error: {error}")
        print("\n".join(log), file=sys.stderr)
        return 1
    finally:
        (out_dir).mkdir(parents=True, exist_ok=True)
        (out_dir / "generator.log").write_text("\n".join(log) + "\n")
    print("\n".join(log))
    return 0


if __name__ == "__main__":
    sys.exit(main())

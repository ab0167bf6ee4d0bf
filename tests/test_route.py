from pathlib import Path

import pytest
import z3

from jigsaw import build, geometry, route, rules
from jigsaw.geometry import OFFSET
from jigsaw.template import SITE, Box, Template

CASES = Path(__file__).parent / "cases" / "cells"


@pytest.fixture(scope="module")
def template():
    return Template(rules.load())


@pytest.fixture(scope="module")
def grid(template):
    return geometry.Grid(template)


def pad(template, net, row, x):
    y = template.npad_y if row == "n" else template.ppad_y
    half = template.cont // 2 + template.rules.nm("M1.c1")
    return geometry.Terminal(net, row, x, y - half, y + half, "gate")


def contact(grid, net, row, x):
    y1, y2 = grid.active_y(row, 1000)
    return geometry.Terminal(net, row, x, y1 + 30, y2 - 30, "diffusion")


# ROUTES THAT METAL1 AND POLY ALONE COULD NOT DRAW
def test_two_nets_cross_the_channel(template, grid):
    x0, x1, x2 = grid.contact_x(0), grid.contact_x(1), grid.contact_x(2)
    terminals = [contact(grid, "a", "n", x0), contact(grid, "a", "p", x2),
                 contact(grid, "b", "n", x1), contact(grid, "b", "p", x1)]
    boxes, _, status = route.route("CROSS", terminals, template, grid.width(3), [])
    assert status == "SAT"
    assert {b.net for b in boxes} == {"a", "b"}


def test_lone_transmission_gate_mux_routes(tmp_path):
    # DR-11: d0 s y sb d1 below and d1 s y sb d0 above, gates aligned
    assert build.main(["MUX6", "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 0
    log = (tmp_path / "generator.log").read_text()
    assert "MUX6: placement at 5 columns, misalignment 0: OPTIMAL" in log
    assert "MUX6: routing SAT" in log


def test_encoder_stage_with_its_hr2_pairs_routes(tmp_path):
    # DR-12: the eight NMOS pass devices of the last encoder stage of BPC51_X1, both groups' lines HR.2 apart
    assert build.main(["ROTATE4", "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 0
    log = (tmp_path / "generator.log").read_text()
    assert "ROTATE4 stage 1: routing SAT" in log and "ROTATE4 stage 2: routing SAT" in log
    assert "UNKNOWN" not in log and "unknown" not in log
    assert (tmp_path / "gds" / "ROTATE4.gds").is_file()


def test_gate_off_the_metal2_grid_routes(template, grid):
    # DR-13: the second gate lies 220 nm off the 480 nm grid, between two crossing contacts
    gate = 3 * SITE + 220
    terminals = [pad(template, "a", "n", 960), pad(template, "a", "p", 960),
                 contact(grid, "m", "n", 545), contact(grid, "m", "p", 545),
                 pad(template, "m", "n", gate), pad(template, "m", "p", gate),
                 contact(grid, "y", "n", gate + 415), contact(grid, "y", "p", gate + 415)]
    boxes, landings, status = route.route("OFFGRID", terminals, template, 3840, ["a", "y"])
    assert status == "SAT"
    assert any(b.net == "m" and b.layer == "Metal1" and b.x1 <= gate <= b.x2 and b.y1 > template.npad_y
               for b in boxes)
    assert all((x - OFFSET) % SITE == 0 for x, _ in landings.values())


def test_instance_over_its_rlimit_fails(template, grid):
    # DR-14: an unfinished solve is a failure, never a widening
    terminals = [contact(grid, "a", "n", 545), contact(grid, "a", "p", 1375)]
    with pytest.raises(route.RoutingError, match="z3 returned unknown .* within rlimit 1"):
        route.route("TINY", terminals, template, 1920, [], rlimit=1)


# REGION PRE-CHECK
def test_cycle_without_a_jumper_column_is_refused(template):
    terminals = [pad(template, "a", "n", 545), pad(template, "a", "p", 1375),
                 pad(template, "b", "p", 545), pad(template, "b", "n", 1375)]
    with pytest.raises(route.Refused, match=r"cycle (a above b above a|b above a above b)"):
        route.route("CYCLE", terminals, template, 1920, [], jumpers=False)


def test_the_same_nets_with_jumper_columns_route(template):
    terminals = [pad(template, "a", "n", 545), pad(template, "a", "p", 1375),
                 pad(template, "b", "p", 545), pad(template, "b", "n", 1375)]
    _, _, status = route.route("CYCLE", terminals, template, 2880, [])
    assert status == "SAT"


def chain(template, length):
    """Net k drops from above at column k and from below at column k + 1, so each lies above the last."""
    terminals = []
    for k in range(length):
        terminals += [pad(template, f"n{k}", "p", 545 + 830 * k), pad(template, f"n{k}", "n", 545 + 830 * (k + 1))]
    return terminals


def test_chain_longer_than_the_tracks_is_refused(template):
    tracks = len(route.middle_tracks(template))
    region = route.Region("CHAIN", 0, 830 * (tracks + 3), chain(template, tracks + 1), poly=False)
    with pytest.raises(route.Refused, match=rf"stack {tracks + 1} nets"):
        route.precheck(region, route.middle_tracks(template), [])


def test_chain_as_long_as_the_tracks_passes_the_check(template):
    tracks = len(route.middle_tracks(template))
    region = route.Region("CHAIN", 0, 830 * (tracks + 3), chain(template, tracks), poly=False)
    route.precheck(region, route.middle_tracks(template), [])


def crowd(template, count):
    terminals = []
    for k in range(count):
        terminals += [pad(template, f"n{k}", "n", 100 + 10 * k), pad(template, f"n{k}", "n", 9000 + 10 * k)]
    return terminals


@pytest.mark.parametrize("poly", [False, True])
def test_cut_over_capacity_is_refused(template, poly):
    tracks = route.middle_tracks(template)
    bridges = route.poly_tracks(template, tracks)
    limit = len(tracks) + (len(bridges) if poly else 0)
    columns = list(range(SITE, 10000, SITE))
    route.precheck(route.Region("CROWD", 0, 10000, crowd(template, limit), columns=columns, poly=poly),
                   tracks, bridges)
    with pytest.raises(route.Refused, match=rf"{limit + 1} nets cross x = "):
        route.precheck(route.Region("CROWD", 0, 10000, crowd(template, limit + 1), columns=columns, poly=poly),
                       tracks, bridges)


# PINS
def pin_columns_clear(gds, cell):
    import klayout.db as db
    from jigsaw.template import LAYERS
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    metal2 = db.Region(layout.begin_shapes(top, layout.layer(*LAYERS["Metal2"])))
    pins = db.Region(layout.begin_shapes(top, layout.layer(*LAYERS["Metal1.pin"])))
    assert not metal2.is_empty(), "the case no longer draws a jumper, so it shows nothing"
    table = rules.load()
    keep = table.nm("Mn.a") // 2 + table.nm("Mn.b")   # a router's Metal2 on the pin column and its space
    signal = [pin for pin in pins.each() if pin.bbox().width() < SITE]
    assert signal
    assert len({pin.bbox().center().x for pin in signal}) == len(signal), "two pins share a column"
    for pin in signal:
        x = pin.bbox().center().x
        assert (x - OFFSET) % SITE == 0, f"pin at x = {x} is off the Metal2 grid"
        column = db.Region(db.Box(x - keep + 1, -10000, x + keep - 1, 20000))
        assert (metal2 & column).is_empty(), f"Metal2 closer than M2.b to a wire on the pin column at x = {x}"


def test_no_metal2_on_a_pin_column(tmp_path):
    assert build.main(["MUX6", "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 0
    pin_columns_clear(tmp_path / "gds" / "MUX6.gds", "MUX6")


def test_no_metal2_on_a_pin_column_of_the_compressor():
    gds = Path(__file__).resolve().parent.parent / "build" / "gds" / "CMP42_X1.gds"
    assert gds.is_file(), f"{gds} is missing; run make views"
    pin_columns_clear(gds, "CMP42_X1")


# SPACING TERMS
def spacing_assertions(template, monkeypatch, fast):
    """Assertions, with their z3 ids, of the spacing of wires whose sides are numbers and terms."""
    monkeypatch.setattr(z3.z3, "_main_ctx", None)
    instance = route.Instance(route.Region("CASE", 0, 6000, []), template,
                              [Box("Metal1", 900, 0, 1060, 400, "d"), Box("Metal2", 0, 0, 100, 100, "e")], route.RLIMIT)
    x, y, on, off = z3.Int("x"), z3.Int("y"), z3.Bool("on"), z3.Bool("off")
    instance.add("a", "Metal1", x, x + 160, 100, 260, (0, 2000, 100, 260), on)
    instance.add("b", "Metal1", 500, 660, y, y + 160, (500, 660, 0, 1000))
    instance.add("c", "Metal1", 300, 460, 100, 260, (300, 460, 100, 260))
    instance.add("c", "Metal1", x - 200, x, y, y + z3.If(on, 160, 320), (0, 2000, 0, 1000), z3.And(on, off))
    instance.add("f", "Metal1", 5000, 5160, 0, 160, (5000, 5160, 0, 160))
    instance.add("g", "Metal2", x, x + 200, -y, 400, (0, 2000, -1000, 400), off)
    instance.add("h", "Metal1", 1000, 1160, 500, 660, (1000, 1160, 500, 660))
    if fast:
        instance.space()
    else:
        fixed = [route.Wire(b.net, b.layer, b.x1, b.x2, b.y1, b.y2, (b.x1, b.x2, b.y1, b.y2), True, "fixed")
                 for b in instance.obstacles]
        for i, a in enumerate(instance.wires):
            for b in instance.wires[i + 1:] + fixed:
                instance.apart(a, b)
    return [(term.get_id(), term.sexpr()) for term in instance.solver.assertions()]


def test_spacing_terms_are_those_of_the_python_api(template, monkeypatch):
    # the terms made with z3's C functions are the ones the Python API makes, with the same ids
    slow = spacing_assertions(template, monkeypatch, fast=False)
    assert len(slow) == 10
    assert spacing_assertions(template, monkeypatch, fast=True) == slow

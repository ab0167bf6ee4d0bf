import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

from jigsaw import cdl, geometry, place, route, rules
from jigsaw.template import Template

ROOT = Path(__file__).parent.parent
CELLS = ROOT / "cells"


def chain(count):
    """NMOS units on distinct nets, so none can share diffusion with another."""
    devices = [cdl.Device(f"MN{i}", "n", f"d{i}", f"g{i}", f"s{i}", "VSS", 1000, 450) for i in range(count)]
    return cdl.Circuit("CHAIN", [], devices)


def test_inverter_placement_ends_optimal():
    placed, columns, log = place.place(cdl.read(CELLS / "HV_INV_X1.cdl"))
    assert columns == 2
    assert ": OPTIMAL in " in log[-1]
    assert {p.unit.kind: p.column for p in placed} == {"n": 0, "p": 0}


def test_too_few_columns_is_proven_infeasible():
    units = place.units(chain(2))
    model, _, _ = place.model_for(units, 3, 0, [], 3)
    solver, status = place.solve(model, "CHAIN", "at 3 columns")
    assert solver is None and status.startswith("INFEASIBLE in ")


def test_euler_bound_counts_breaks():
    assert place.trail_bound(place.units(chain(3))) == 6
    nmos = [u for u in place.units(cdl.read(CELLS / "HV_INV_X1.cdl")) if u.kind == "n"]
    assert place.trail_bound(nmos) == 2


def test_limit_too_small_fails(monkeypatch):
    monkeypatch.setattr(place, "DETERMINISTIC_LIMIT", 1e-9)
    units = place.units(chain(24))
    model, _, _ = place.model_for(units, 48, 0, [], 3)
    with pytest.raises(place.PlacementError, match="CHAIN: placement .* ended UNKNOWN"):
        place.solve(model, "CHAIN", "at 48 columns")


def test_router_unknown_fails():
    table = rules.load()
    template = Template(table)
    placed, columns, _ = place.place(cdl.read(CELLS / "HV_INV_X1.cdl"))
    grid = geometry.Grid(template)
    _, terminals = geometry.devices(placed, grid)
    with pytest.raises(route.RoutingError, match="HV_INV_X1: z3 returned unknown"):
        route.route("HV_INV_X1", terminals, template, grid.width(columns), ["A", "Y"], rlimit=1)


def test_router_crosses_two_nets():
    # the single-trunk router of the first cells returned UNSAT here
    table = rules.load()
    template = Template(table)
    grid = geometry.Grid(template)
    x0, x1, x2 = grid.contact_x(0), grid.contact_x(1), grid.contact_x(2)
    n, p = grid.active_y("n", 1000), grid.active_y("p", 1000)
    terminals = [
        geometry.Terminal("a", "n", x0, n[0], n[1], "diffusion"),
        geometry.Terminal("a", "p", x2, p[0], p[1], "diffusion"),
        geometry.Terminal("b", "n", x1, n[0], n[1], "diffusion"),
        geometry.Terminal("b", "p", x1, p[0], p[1], "diffusion"),
    ]
    boxes, landings, status = route.route("CROSS", terminals, template, grid.width(3), [])
    assert status == "SAT" and boxes


def restorer_pair():
    devices = [cdl.Device("MP1", "p", "a", "x", "VDD", "VDD", 1000, 400),
               cdl.Device("MP2", "p", "b", "y", "VDD", "VDD", 1000, 400)]
    return cdl.Circuit("PAIR", [], devices)


def drain_columns(placed):
    out = {}
    for p in placed:
        out[p.unit.drain] = p.column if p.flip else p.column + 1
    return out


def test_drains_share_a_source_without_hr2():
    placed, columns, _ = place.place(restorer_pair())
    drains = drain_columns(placed)
    assert columns == 3 and abs(drains["a"] - drains["b"]) == 2


def test_hr2_pushes_the_drains_apart():
    placed, columns, _ = place.place(restorer_pair(), {"sensitive": [["a", "b", "complementary restorers"]]})
    drains = drain_columns(placed)
    assert abs(drains["a"] - drains["b"]) >= 3


def counter_stage(pairs_left_out=()):
    """The stage of BPC51_X1 that drives h1 and h2, placed with its HR.2 pairs less those left out."""
    hints = tomllib.loads((CELLS / "BPC51_X1.toml").read_text())["placement"]
    circuit = cdl.read(CELLS / "BPC51_X1.cdl", "BPC51_X1")
    stage = next(group for group in hints["stages"] if "MNH1A" in group)
    devices = [d for d in circuit.devices if d.name in stage]
    sensitive = [pair for pair in hints["sensitive"] if tuple(pair[:2]) not in pairs_left_out]
    placed, _, _ = place.place(cdl.Circuit("STAGE", circuit.ports, devices), {"sensitive": sensitive})
    return placed


def nearest(placed, row, net_a, net_b):
    where = defaultdict(list)
    for p in placed:
        if p.unit.kind == row:
            where[p.left].append(p.column)
            where[p.right].append(p.column + 1)
    return min(abs(a - b) for a in where[net_a] for b in where[net_b])


@pytest.mark.parametrize("row", ["n", "p"])
def test_counter_pair_h1_h2_binds_in_each_row(row):
    # the pair that the hr2_constraint fault deletes from the model
    apart = place.hr2_columns(rules.load().nm("HR.2"))
    assert nearest(counter_stage([("h1", "h2")]), row, "h1", "h2") < apart
    assert nearest(counter_stage(), row, "h1", "h2") >= apart


@pytest.mark.parametrize("wide_row", ["n", "p"])
def test_width_follows_the_wider_row(wide_row):
    narrow = "p" if wide_row == "n" else "n"
    length = {"n": 450, "p": 400}
    devices = [cdl.Device(f"M{wide_row}{i}", wide_row, f"d{i}", f"g{i}", f"s{i}", "B", 1000, length[wide_row])
               for i in range(2)]
    devices.append(cdl.Device("M0", narrow, "d", "g0", "s", "B", 1000, length[narrow]))
    placed, columns, log = place.place(cdl.Circuit("ROWS", [], devices))
    assert columns == 4
    assert log[0].startswith("ROWS: placement at 4 columns")


# DIFFUSION BREAKS
def test_break_costs_act_b_and_a_shared_column_the_pitch():
    table = rules.load()
    grid = geometry.Grid(Template(table))
    placed, columns, _ = place.place(chain(2))
    xs = grid.arrange(placed, columns)
    edge = table.nm("Cnt.c") + table.nm("Cnt.a") // 2
    assert columns == 4
    assert xs[1] - xs[0] == xs[3] - xs[2] == geometry.COLUMN
    assert xs[2] - xs[1] - 2 * edge == table.nm("Act.b")


def test_break_keeps_the_grid_at_the_wider_pitch():
    grid = geometry.Grid(Template(rules.load()), geometry.ON_GRID)
    placed, columns, _ = place.place(chain(2))
    xs = grid.arrange(placed, columns)
    assert all((x - geometry.OFFSET) % geometry.SITE == 0 for x in xs)

from pathlib import Path

import shutil

import pytest

from jigsaw import build, geometry, place, route

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cells"


@pytest.mark.parametrize("cell, message", [
    ("GARBLED", "GARBLED.toml: Expected ']'"),
    ("LONG", "l = 500 nm"),
    ("WIDE", "the n row holds 1270 nm"),
    ("PORTS", "differ from the schematic"),
])
def test_bad_cell_fails(cell, message, tmp_path, capsys):
    assert build.main([cell, "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


def test_missing_cell_fails(tmp_path, capsys):
    assert build.main(["NOTHING", "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 1
    assert "cannot read the hint file" in capsys.readouterr().err


def test_views_of_the_inverter(tmp_path):
    assert build.main(["HV_INV_X1", "--out", str(tmp_path)]) == 0
    log = (tmp_path / "generator.log").read_text()
    assert "HV_INV_X1: placement at 2 columns, misalignment 0: OPTIMAL" in log
    assert "SIZE 1.920 BY 9.240" in (tmp_path / "lef" / "HV_INV_X1.lef").read_text()
    assert (tmp_path / "gds" / "HV_INV_X1.gds").stat().st_size > 0


def test_layout_does_not_depend_on_the_number_of_workers(tmp_path):
    # After MUX6 has routed in a process, the inverter routed in the same process takes another
    # route, as on a 2-core machine where one worker builds several cells.
    cells = tmp_path / "cells"
    cells.mkdir()
    for path in [*CASES.glob("MUX6.*"), *(ROOT / "cells").glob("HV_INV_X1.*")]:
        shutil.copy(path, cells)
    assert build.main(["MUX6", "HV_INV_X1", "--cells-dir", str(cells), "--out", str(tmp_path), "--workers", "1"]) == 0
    built = (tmp_path / "lef" / "HV_INV_X1.lef").read_text()
    assert built == (ROOT / "lef" / "HV_INV_X1.lef").read_text()


# HR.2 ACROSS STAGE EDGES
def two_stages(gap, row_b="n"):
    """Net a on the right contact of stage 1 and net b on the left contact of stage 2, gap columns apart."""
    first = geometry.Unit("M1", "M1", "n", "g1", "s1", "a", 600, 450)
    second = geometry.Unit("M2", "M2", row_b, "g2", "b", "d2", 600, 450)
    placed = [geometry.Placed(first, 0, False), geometry.Placed(second, gap + 1, False)]
    return placed, [(0, 1), (2, gap + 2)]


@pytest.mark.parametrize("gap, spacers", [(3, 0), (2, 1), (1, 2)])
def test_stage_edge_gets_the_spacers_that_hr2_needs(gap, spacers):
    placed, spans = two_stages(gap)
    assert build.stage_spacers(placed, spans, [("a", "b")], 3) == [2] * spacers


def test_stage_edge_pair_in_two_rows_needs_no_spacer():
    placed, spans = two_stages(1, row_b="p")
    assert build.stage_spacers(placed, spans, [("a", "b")], 3) == []


@pytest.mark.parametrize("pairs", [[("a", "b"), ("a", "d2")], [("a", "d2"), ("a", "b")]])
def test_stage_edge_takes_the_nearest_pair_in_either_order(pairs):
    placed, spans = two_stages(1)
    assert build.stage_spacers(placed, spans, pairs, 3) == [2, 2]


# HR.2 BEFORE ROUTING
def test_placement_that_breaks_hr2_stops_before_routing(tmp_path, monkeypatch):
    # the hr2_constraint fault: the placement model leaves out the pair r2, r3
    model_for = place.model_for

    def without_pair(all_units, columns, misalignment, sensitive, columns_apart, wire=None):
        kept = [pair for pair in sensitive if set(pair) != {"r2", "r3"}]
        return model_for(all_units, columns, misalignment, kept, columns_apart, wire)

    def no_routing(*args, **kwargs):
        raise AssertionError("the placement was routed")

    monkeypatch.setattr(place, "model_for", without_pair)
    monkeypatch.setattr(route, "route_cell", no_routing)
    lines, error = build.build_one("ROTATE4", CASES, tmp_path, False)
    assert "the checker refuses the placement before routing" in error, error
    assert "HR.2: drains of r2 and r3 in the NMOS row" in error, error
    assert (tmp_path / "gds" / "ROTATE4.unrouted.gds").is_file()
    assert not (tmp_path / "gds" / "ROTATE4.gds").exists()

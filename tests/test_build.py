from pathlib import Path

import shutil

import pytest

from jigsaw import build, check, geometry, place, route, rules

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
    # the inverter has no HR.2 pairs, so a report left from an earlier build goes
    stale = tmp_path / "check" / "HV_INV_X1.hr2.tsv"
    stale.parent.mkdir()
    stale.write_text("")
    assert build.main(["HV_INV_X1", "--out", str(tmp_path)]) == 0
    assert not stale.exists()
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


# HR.2 SPACING REPORT
BUFFER = """* HV_BUF_T: Y = A through two inverters
.SUBCKT HV_BUF_T A Y VDD VSS
MN0 ab A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 ab A VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
MN1 Y ab VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP1 Y ab VDD VDD sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
.ENDS
"""

BUFFER_HINTS = """[cell]
class = "core"
ports = { A = "input", Y = "output", VDD = "inout", VSS = "inout" }

[placement]
sensitive = [["ab", "Y", "input and output of the second inverter"]]
"""


def test_build_writes_the_hr2_report(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "HV_BUF_T.cdl").write_text(BUFFER)
    (cells / "HV_BUF_T.toml").write_text(BUFFER_HINTS)
    out = tmp_path / "out"
    assert build.main(["HV_BUF_T", "--cells-dir", str(cells), "--out", str(out)]) == 0

    report = out / "check" / "HV_BUF_T.hr2.tsv"
    gds = out / "gds" / "HV_BUF_T.gds"
    assert report.read_text().splitlines()[0] == f"# written by python -m jigsaw.build (make views) from {gds.resolve()}"
    records = check.read_spacings(report)
    assert [(record.net_a, record.net_b, record.row) for record in records] == [("ab", "Y", "NMOS"), ("ab", "Y", "PMOS")]
    assert all(record.spacing_nm >= record.limit_nm == 1500 for record in records), records

    # the report holds what the checker measures on the GDS
    measured, problems = check.hr_2_spacings_gds(gds, "HV_BUF_T", rules.load(), [("ab", "Y")], cells / "HV_BUF_T.cdl")
    assert problems == [] and measured == records


# MIXED WIDTHS AT THE 0.83 UM PITCH
# At the 0.83 um contact pitch the generator draws a GatPoly to Activ space under Gat.d where a gate pad meets the
# step between Activ of two widths, as in a NAND2 of 1.2 um beside an inverter of 1.0 um, or beside a 0.6 um diode;
# the checker refuses both layouts, and HV_AND2_X1 and HV_TIEHI are drawn at the 0.96 um pitch until it is mended
PITCH_830_MISS = pytest.mark.xfail(reason="the generator draws Gat.d spaces of 40 nm at the 0.83 um pitch (listed miss)",
                                   strict=False)


@PITCH_830_MISS
@pytest.mark.parametrize("cell", ["NAND_INV_830", "DIODE_830"])
def test_mixed_widths_build_at_the_830_pitch(tmp_path, cell):
    lines, error = build.build_one(cell, CASES, tmp_path, False)
    assert not error, error
    assert (tmp_path / "gds" / f"{cell}.gds").is_file()

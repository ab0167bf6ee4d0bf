import re
from pathlib import Path

import pytest

from jigsaw import check, datasheet, dc, qcrit, spice
from jigsaw import cell as cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
NAMES = ("HV_INV_X1", "HV_TAP", "HV_FILL", "CMP42_X1", "BPC51_X1")


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make dc (it builds the views and extracts them first)")
    return path


# DELAY
@pytest.mark.parametrize("cell", ["LARGER_FIRST", "LARGER_SECOND"])
def test_worst_arc_by_hand(cell):
    library = datasheet.read_library(CASES / "two.lib")
    load = datasheet.load_pf(library)
    assert load == pytest.approx(4 * 0.005)

    # B to Y rising at 0.1 ns and 20 fF, inside the cell of (0.05, 0.2) ns and (10, 30) fF
    u, v = (0.1 - 0.05) / (0.2 - 0.05), (0.02 - 0.01) / (0.03 - 0.01)
    by_hand = (1 - u) * (1 - v) * 0.30 + (1 - u) * v * 0.50 + u * (1 - v) * 0.60 + u * v * 0.90
    arc = datasheet.worst_arc(library, cell, 0.1, load)
    assert (arc.related, arc.output, arc.edge) == ("B", "Y", "rise")
    assert arc.delay_ns == pytest.approx(by_hand, rel=1e-12)
    assert arc.text() == "B to Y, Y rising"


def test_point_outside_the_table_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="outside the table"):
        datasheet.bilinear([0.05, 0.2], [0.01, 0.03], [[1, 2], [3, 4]], 0.3, 0.02, "case")


def test_missing_liberty_fails(tmp_path, capsys):
    assert datasheet.main(["HV_INV_X1", "--lib", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert f"no Liberty {tmp_path / spice.corner('tt').liberty_name}.lib" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# LEAKAGE
@pytest.mark.parametrize("case", ["leakage.tt.tsv", "leakage_reversed.tt.tsv"])
def test_leakage_least_mean_and_greatest(case):
    table = dc.read(CASES / case, "TINY", spice.corner("tt"))
    (least_state, least), (greatest_state, greatest), mean = datasheet.leakage(table)
    assert least_state == (("A", 0), ("B", 1)) and least == pytest.approx(1e-12 * 3.3 * 1e12)
    assert greatest_state == (("A", 1), ("B", 0)) and greatest == pytest.approx(6e-12 * 3.3 * 1e12)
    assert mean == pytest.approx((3 + 1 + 6 + 2) / 4 * 3.3)


# TRANSISTOR COUNT
def test_transistor_count_must_add_up():
    table = {"paper": "a paper, section 2", "paper_devices": 40,
             "differences": [{"devices": 6, "reason": "output inverters"}, {"devices": -2, "reason": "shared select"}]}
    assert datasheet.counted(table, 44, "case", "case.cdl").paper_devices == 40
    with pytest.raises(datasheet.DatasheetError, match="make 44, but case.cdl holds 48"):
        datasheet.counted(table, 48, "case", "case.cdl")


@pytest.mark.parametrize("name", NAMES)
def test_every_cell_count_adds_up(name):
    path, hints = datasheet.hints_of(name, ROOT / "cells")
    count = datasheet.transistor_count(name, hints["datasheet"], path, ROOT / "cells")
    assert count.paper_devices == {"CMP42_X1": 40, "BPC51_X1": 78}.get(name)


def test_unknown_and_unlisted_cells_fail(tmp_path, capsys):
    (tmp_path / "PLAIN.toml").write_text((ROOT / "cells" / "HV_TAP.toml").read_text().split("[datasheet]")[0])
    assert datasheet.main(["NO_SUCH_CELL"]) == 1
    assert "unknown cell NO_SUCH_CELL" in capsys.readouterr().err
    assert datasheet.main(["PLAIN", "--cells-dir", str(tmp_path)]) == 1
    assert "PLAIN is not listed for a datasheet" in capsys.readouterr().err


# CRITICAL CHARGE
def test_missing_record_fails(tmp_path):
    spec = cells.read_spec("CMP42_X1")
    with pytest.raises(qcrit.QcritError, match=re.escape(str(tmp_path / "CMP42_X1.toml"))):
        datasheet.charge_record(spec, tmp_path, tmp_path / "CMP42_X1.spice")


@pytest.mark.parametrize("old, new", [('held_fc = 60\n', 'held_fc = "sixty"\n'), ("level = 0", "level = 2"),
                                      ('rise_ps = 5', 'rise_ps = 2')])
def test_garbled_record_fails(tmp_path, old, new):
    text = (CASES / "CMP42_X1.toml").read_text()
    assert old in text
    (tmp_path / "CMP42_X1.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(qcrit.QcritError, match=re.escape(str(tmp_path / "CMP42_X1.toml"))):
        datasheet.charge_record(cells.read_spec("CMP42_X1"), tmp_path, tmp_path / "CMP42_X1.spice")


def test_record_of_another_netlist_fails(tmp_path):
    netlist = tmp_path / "CMP42_X1.spice"
    netlist.write_text(".subckt CMP42_X1 X1 X2 X3 X4 CI S CA CO VDD VSS\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="screened on another netlist"):
        datasheet.charge_record(cells.read_spec("CMP42_X1"), CASES, netlist)


def test_nodes_weakest_first():
    record = qcrit.read(CASES / "CMP42_X1.toml", "CMP42_X1")
    order = [node.name for node in datasheet.weakest_first(record.nodes)]
    assert order[:3] == ["cob", "cab", "sb"] and order[-2:] == ["x12b", "x34"]


# HR.2
def test_spacing_report_reads():
    pairs = [("x12", "x12b"), ("x34", "x34b")]
    path, records = datasheet.spacings("CMP42_X1", pairs, CASES / "check")
    assert [(record.row, record.spacing_nm) for record in records[:2]] == [("NMOS", 2370), ("PMOS", 2320)]
    with pytest.raises(datasheet.DatasheetError, match="missing: x34, x4b"):
        datasheet.spacings("CMP42_X1", pairs + [("x34", "x4b")], CASES / "check")
    with pytest.raises(datasheet.DatasheetError, match="not listed: x34, x34b"):
        datasheet.spacings("CMP42_X1", pairs[:1], CASES / "check")


def test_garbled_spacing_report_fails():
    with pytest.raises(check.ReportError, match=re.escape(f"{CASES / 'garbled' / 'CMP42_X1.hr2.tsv'}:6")):
        datasheet.spacings("CMP42_X1", [("x12", "x12b"), ("x34", "x34b")], CASES / "garbled")


# PICTURE AND THE WHOLE SHEET
def test_inverter_picture_is_a_small_png(tmp_path):
    gds = built(ROOT / "build" / "gds" / "HV_INV_X1.gds")
    picture = datasheet.picture("HV_INV_X1", gds, tmp_path / "HV_INV_X1.png")
    data = picture.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert len(data) <= 100_000


def test_tap_sheet_from_the_build(tmp_path):
    built(ROOT / "build" / "dc" / "HV_TAP.tt.tsv")
    assert datasheet.main(["HV_TAP", "--out", str(tmp_path)]) == 0
    text = (tmp_path / "HV_TAP.md").read_text()
    assert text.startswith("Written by `python -m jigsaw.datasheet` (`make datasheets`)")
    for heading in ("Function and ports", "Transistor count", "Area", "Delay", "Standby leakage", "Critical charge",
                    "HR.2 pairs", "Layout"):
        assert f"\n## {heading}\n" in text
    assert "0.96 um wide and 9.24 um high" in text
    assert (tmp_path / "HV_TAP.png").stat().st_size <= 100_000


def test_committed_sheets_match_the_build(tmp_path):
    # the text of each committed datasheet, written again from the committed views and records and this build;
    # the pictures are written too but not compared, because KLayout's rendering may differ between machines
    for name in NAMES:
        built(ROOT / "build" / "dc" / f"{name}.tt.tsv")
    assert datasheet.main(list(NAMES) + ["--out", str(tmp_path)]) == 0
    for name in NAMES:
        committed = ROOT / "doc" / "datasheet" / f"{name}.md"
        assert committed.is_file(), f"{committed.relative_to(ROOT)} is missing; run make datasheets"
        assert (tmp_path / f"{name}.md").read_text() == committed.read_text(), \
            f"doc/datasheet/{name}.md is stale; run make datasheets and commit doc/datasheet"
        assert committed.with_suffix(".png").stat().st_size <= 100_000


@pytest.mark.parametrize("name, fed", [("CMP42_X1", ["X1", "X2", "X3", "X4"]), ("BPC51_X1", ["A1"]),
                                       ("HV_INV_X1", []), ("HV_AND2_X1", [])])
def test_inputs_on_a_channel_are_found_in_the_schematic(name, fed):
    assert datasheet.channel_inputs(cells.read_spec(name), ROOT / "cells") == fed

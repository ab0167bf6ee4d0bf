import dataclasses
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from jigsaw import rules
from jigsaw.check import (EXTRA_DECK, LAYERS, Cell, ReportError, Spacing, check_gds, check_row, check_unrouted_gds,
                          hr_2, hr_2_spacings, limit_nm, limit_um, read_spacings, write_spacings)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "check"
BUILT = ("HV_INV_X1", "HV_TAP", "HV_FILL")
OPTIONS = {"include", "drop", "labels", "expect", "sensitive", "schematic", "messages"}


@pytest.fixture(scope="session")
def table():
    return rules.load()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    run = subprocess.run([sys.executable, "-m", "jigsaw.build", *BUILT, "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return out / "gds"


def rule_names(problems):
    return {problem.split(":")[0] for problem in problems}


# CASE LAYOUTS
def gather(part, shapes, labels):
    for name in part.get("include", []):
        gather(tomllib.loads((CASES / "frames" / name).read_text()), shapes, labels)
    for key, boxes in part.items():
        if key in LAYERS:
            shapes.setdefault(key, []).extend(boxes)
        elif key == "labels":
            labels.extend(boxes)
        elif key not in OPTIONS:
            raise KeyError(f"unknown key '{key}' in a case layout")


def write_case(case, variant, path):
    shapes, labels = {}, []
    gather(case.get("common", {}), shapes, labels)
    gather(case[variant], shapes, labels)
    for key in case[variant].get("drop", []):
        shapes.pop(key, None)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    for key, boxes in shapes.items():
        target = top.shapes(layout.layer(*LAYERS[key]))
        for box in boxes:
            target.insert(db.Box(*box))
    text = top.shapes(layout.layer(*LAYERS["Metal1.text"]))
    for name, x, y in labels:
        text.insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))
    return path


def layout_cases():
    for file in sorted((CASES / "layouts").glob("*.toml")):
        case = tomllib.loads(file.read_text())
        for variant in case:
            if variant.startswith(("inside", "past")):
                yield pytest.param(file, variant, id=f"{file.stem}-{variant}")


# RULE CASES
@pytest.mark.parametrize("file, variant", list(layout_cases()))
def test_layout_case(file, variant, table, tmp_path):
    case = tomllib.loads(file.read_text())
    rule = case["rule"]
    if "drawn_for" in case:
        assert limit_nm(table, rule) == case["drawn_for"], f"{file.name} is drawn for {rule} = {case['drawn_for']} nm"
    if "drawn_for_um" in case:
        assert limit_um(table, rule) == case["drawn_for_um"], f"{file.name} is drawn for {rule} = {case['drawn_for_um']}"

    setup = case[variant]
    sensitive = [tuple(pair) for pair in setup.get("sensitive", case.get("sensitive", []))]
    schematic = file.parent / setup["schematic"] if "schematic" in setup else None
    path = write_case(case, variant, tmp_path / "CASE.gds")
    problems = check_gds(path, "CASE", table, sensitive=sensitive, schematic=schematic)

    expected = set(setup.get("expect", [rule] if variant.startswith("past") else []))
    assert rule_names(problems) == expected, "\n".join(problems)
    for text in setup.get("messages", []):
        assert any(text in problem for problem in problems), "\n".join(problems)


# BUILT CELLS
@pytest.mark.parametrize("name", BUILT)
def test_built_cell_passes(name, built, table):
    assert check_gds(built / f"{name}.gds", name, table) == []


def test_inverter_nets_from_schematic(built, table):
    problems = check_gds(built / "HV_INV_X1.gds", "HV_INV_X1", table, sensitive=[("Y", "VSS")],
                         schematic=ROOT / "cells" / "HV_INV_X1.cdl")
    assert len(problems) == 1 and problems[0].startswith("HR.2: drains of Y and VSS in the NMOS row")


# ROWS
def trimmed(path, name, trims, folder):
    """The cell with the overhang of some layers cut back on one side."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    for trim in trims:
        index = layout.layer(*LAYERS[trim["layer"]])
        region = db.Region(cell.shapes(index))
        box = region.bbox()
        if trim["side"] == "left":
            cut = db.Box(box.left - 1, box.bottom - 1, box.left + trim["nm"], box.top + 1)
        else:
            cut = db.Box(box.right - trim["nm"], box.bottom - 1, box.right + 1, box.top + 1)
        cell.shapes(index).clear()
        cell.shapes(index).insert(region - db.Region(cut))
        assert db.Region(cell.shapes(index)).bbox().width() == box.width() - trim["nm"]
    folder.mkdir()
    layout.write(str(folder / f"{name}.gds"))
    return folder / f"{name}.gds"


@pytest.mark.parametrize("file", sorted((CASES / "rows").glob("*.toml")), ids=lambda file: file.stem)
def test_row(file, built, table, tmp_path):
    case = tomllib.loads(file.read_text())
    paths = []
    for position, name in enumerate(case["cells"]):
        trims = [trim for trim in case.get("trim", []) if trim["cell"] == position]
        path = built / f"{name}.gds"
        paths.append(trimmed(path, name, trims, tmp_path / str(position)) if trims else path)
    problems = check_row(paths, table)
    assert rule_names(problems) == set(case["expect"]), "\n".join(problems)


# FILES THAT CANNOT BE CHECKED
def test_missing_gds(tmp_path, table):
    problems = check_gds(tmp_path / "HV_INV_X1.gds", "HV_INV_X1", table)
    assert len(problems) == 1 and problems[0].startswith("GDS:")


def test_garbled_gds(tmp_path, table):
    path = tmp_path / "HV_INV_X1.gds"
    path.write_text("HV_INV_X1 is not a layout\n")
    problems = check_gds(path, "HV_INV_X1", table)
    assert len(problems) == 1 and problems[0].startswith("GDS:")


def test_wrong_top_cell(built, table):
    problems = check_gds(built / "HV_TAP.gds", "HV_NONE", table)
    assert len(problems) == 1 and problems[0].startswith("GDS:")


def test_row_with_missing_cell(built, tmp_path, table):
    problems = check_row([built / "HV_TAP.gds", tmp_path / "HV_NONE.gds"], table)
    assert problems and problems[0].startswith("GDS:")


# HR.2 REPORTS THE NEAREST OF UNEQUAL PAIRS
def nmos(x, left, right):
    """One NMOS on Activ from x: diffusion nets left and right, gate 450 nm long."""
    gate = x + 340
    boxes = {"Activ": [[x, 1000, x + 1130, 2000]],
             "GatPoly": [[gate, 820, gate + 450, 2370]],
             "Cont": [[x + 70, 1420, x + 230, 1580], [x + 900, 1420, x + 1060, 1580],
                      [gate + 145, 2140, gate + 305, 2300]],
             "Metal1": [[gate + 145, 2100, gate + 305, 2700]]}
    for net, cx in ((left, x + 150), (right, x + 980)):
        top = 3160 if net == "Z" else 1900
        boxes["Metal1"].append([cx - 80, 1300, cx + 80, top])
    return boxes


def write_pair_case(near_left, path, routed=True):
    """X between two drains of Z, nearer to one of them; unrouted, the drains of Z are not joined by Metal1 and
    each carries the label of Z."""
    far, near = 1400, 1200
    first, second = (near, far) if near_left else (far, near)
    middle = 600 + 1130 + first
    right = middle + 340 + second
    frame = tomllib.loads((CASES / "frames" / "ptap_ring.toml").read_text())
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    shapes = {key: [] for key in LAYERS}
    for key in ("Activ", "pSD", "Cont", "Metal1", "ThickGateOx", "prBoundary"):
        for x1, y1, x2, y2 in frame[key]:
            stretch = lambda x: x if x < 2000 else x + 5000
            shapes[key].append([stretch(x1), y1, stretch(x2), y2])
    for part in (nmos(600, "VSS", "Z"), nmos(middle, "X", "VSS"), nmos(right, "Z", "VSS")):
        for key, boxes in part.items():
            shapes[key].extend(boxes)
    if routed:
        shapes["Metal1"].append([600 + 980 - 80, 3000, right + 150 + 80, 3160])
    for key, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*LAYERS[key])).insert(db.Box(*box))
    text = top.shapes(layout.layer(*LAYERS["Metal1.text"]))
    for name, x in (("Z", 600 + 980), ("X", middle + 150)) + (() if routed else (("Z", right + 150),)):
        text.insert(db.Text(name, db.Trans(x, 1600)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("near_left", [True, False], ids=["near-left", "near-right"])
def test_hr2_reports_the_nearest_pair(near_left, table, tmp_path):
    path = write_pair_case(near_left, tmp_path / "pair.gds")
    problems = [p for p in check_gds(path, "CASE", table, [("X", "Z")]) if p.startswith("HR.2")]
    assert len(problems) == 1, problems
    assert "are 1200 nm apart" in problems[0], problems


@pytest.mark.parametrize("near_left", [True, False], ids=["near-left", "near-right"])
def test_unrouted_hr2_joins_the_drains_of_one_label(near_left, table, tmp_path):
    # before routing only the labels tell that the two drains of Z are one net
    path = write_pair_case(near_left, tmp_path / "pair.gds", routed=False)
    problems = check_unrouted_gds(path, "CASE", table, [("X", "Z")])
    assert len(problems) == 1 and problems[0].startswith("HR.2: drains of X and Z in the NMOS row"), problems
    assert "are 1200 nm apart" in problems[0], problems


def test_unrouted_hr2_needs_the_labels(table, tmp_path):
    path = write_pair_case(True, tmp_path / "pair.gds", routed=False)
    problems = check_unrouted_gds(path, "CASE", table, [("X", "Y")])
    assert problems == ["HR.2: net Y is not among the nets named by the labels, pair (X, Y)"]


# HR.2 SPACINGS
def transistor(shapes, labels, x, y, left, right, kind="n"):
    """One transistor on an Activ of its own, 1130 x 1000 nm from (x, y), gate 450 nm long from x + 340.
    The drain of `left` spans x to x + 340 and that of `right` x + 790 to x + 1130."""
    def add(key, box):
        shapes.setdefault(key, []).append(box)

    gate = x + 340
    add("Activ", [x, y, x + 1130, y + 1000])
    add("GatPoly", [gate, y - 180, gate + 450, y + 1180])
    for net, middle in ((left, x + 150), (right, x + 980)):
        add("Cont", [middle - 80, y + 420, middle + 80, y + 580])
        add("Metal1", [middle - 80, y + 300, middle + 80, y + 900])
        if net:
            labels.append((net, middle, y + 500))
    if kind == "p":
        add("pSD", [x - 300, y - 300, x + 1430, y + 1300])
        add("NWell", [x - 600, y - 600, x + 1730, y + 1600])


def devices_cell(devices, path):
    """A cell of separate transistors, each given as (x, y, left, right, kind), nets named by label."""
    shapes, labels = {"prBoundary": [[0, 0, 20000, 8000]]}, []
    for device in devices:
        transistor(shapes, labels, *device)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    for key, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*LAYERS[key])).insert(db.Box(*box))
    text = top.shapes(layout.layer(*LAYERS["Metal1.text"]))
    for name, x, y in labels:
        text.insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return Cell(layout, layout.cell("CASE"))


def case_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    return Cell(layout, layout.cell("CASE"))


# dx and dy from the right edge and top of the P drain to the left edge and bottom of the Q drain
@pytest.mark.parametrize("dx, dy, spacing", [
    (1200, 0, 1200),        # side by side
    (1200, 500, 1300),      # corner to corner, 5-12-13
    (1800, 2400, 3000),     # corner to corner past the limit, 3-4-5
    (1495, 120, 1499.8),    # corner to corner just inside the limit, 1499.808 nm
])
def test_hr2_spacing_from_drawn_drains(dx, dy, spacing, table, tmp_path):
    # P is the right drain of a device at (1000, 1000), so its edges lie at x = 2130 and y = 2000
    cell = devices_cell([(1000, 1000, None, "P", "n"), (2130 + dx, 2000 + dy, "Q", None, "n")], tmp_path / "dx.gds")
    records, problems = hr_2_spacings(cell, table, [("P", "Q")], None)
    assert problems == []
    assert records == [Spacing("P", "Q", "NMOS", spacing, 1500)]
    swapped, _ = hr_2_spacings(cell, table, [("Q", "P")], None)
    assert swapped == [Spacing("Q", "P", "NMOS", spacing, 1500)]

    lines = hr_2(cell, table, [("P", "Q")], None)
    if spacing < 1500:
        assert len(lines) == 1 and f"drains of P and Q in the NMOS row are {spacing:g} nm apart" in lines[0], lines
    else:
        assert lines == []


@pytest.mark.parametrize("order", [
    [("P", "Q"), ("Q", "R")],
    [("Q", "R"), ("P", "Q")],
    [("R", "Q"), ("Q", "P")],
], ids=["forward", "reversed", "swapped"])
def test_hr2_spacings_of_two_pairs(order, table, tmp_path):
    # P drain ends at x = 2130, Q drain spans 3330 to 3670, R drain starts at 5670
    cell = devices_cell([(1000, 1000, None, "P", "n"), (3330, 1000, "Q", None, "n"), (5670, 1000, "R", None, "n")],
                        tmp_path / "three.gds")
    records, problems = hr_2_spacings(cell, table, order, None)
    expected = {frozenset("PQ"): 1200, frozenset("QR"): 2000}
    assert problems == []
    assert records == [Spacing(a, b, "NMOS", expected[frozenset((a, b))], 1500) for a, b in order]


@pytest.mark.parametrize("near_left", [True, False], ids=["near-left", "near-right"])
@pytest.mark.parametrize("pair", [("X", "Z"), ("Z", "X")], ids=["XZ", "ZX"])
def test_hr2_spacing_is_the_least_of_the_drain_pieces(near_left, pair, table, tmp_path):
    # the drains of Z lie 1200 and 1400 nm from the drain of X, one on each side
    cell = case_cell(write_pair_case(near_left, tmp_path / "pair.gds"))
    records, problems = hr_2_spacings(cell, table, [pair], None)
    assert problems == []
    assert records == [Spacing(*pair, "NMOS", 1200, 1500)]


@pytest.mark.parametrize("variant, spacing", [("inside_labels", 1500), ("past_labels", 1495)])
def test_hr2_at_the_limit(variant, spacing, table, tmp_path):
    # the drain of X ends at the first gate (x = 1340), that of Z starts after the second gate (2840 or 2835)
    case = tomllib.loads((CASES / "layouts" / "hr_2.toml").read_text())
    cell = case_cell(write_case(case, variant, tmp_path / "CASE.gds"))
    records, problems = hr_2_spacings(cell, table, [("X", "Z")], None)
    assert problems == []
    assert records == [Spacing("X", "Z", "NMOS", spacing, 1500)]
    expected = [] if spacing == 1500 else ["HR.2: drains of X and Z in the NMOS row are 1495 nm apart "
                                           "at (2087, 1500), least 1500 nm"]
    assert hr_2(cell, table, [("X", "Z")], None) == expected


def test_hr2_pair_in_no_common_row(table, tmp_path):
    cell = devices_cell([(1000, 1000, None, "X", "n"), (1000, 5000, "Z", None, "p")], tmp_path / "rows.gds")
    records, problems = hr_2_spacings(cell, table, [("X", "Z")], None)
    assert problems == []
    assert records == [Spacing("X", "Z", "none", None, 1500)]
    assert hr_2(cell, table, [("X", "Z")], None) == []


def test_hr2_spacings_name_a_missing_net(table, tmp_path):
    cell = devices_cell([(1000, 1000, None, "X", "n")], tmp_path / "one.gds")
    records, problems = hr_2_spacings(cell, table, [("X", "Y")], None)
    assert records == []
    assert problems == ["HR.2: net Y is not among the nets named by the Metal1 labels, pair (X, Y)"]


# HR.2 SPACING REPORT
REPORTED = [Spacing("x12", "x12b", "NMOS", 2370, 1500), Spacing("x12", "x12b", "PMOS", 1499.8, 1500),
            Spacing("k0", "k3", "none", None, 1500)]


def test_spacing_report_reads_back(tmp_path):
    path = tmp_path / "check" / "CASE.hr2.tsv"
    write_spacings(path, "build/gds/CASE.gds", REPORTED)
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# written by python -m jigsaw.build (make views) from build/gds/CASE.gds",
                         "net_a\tnet_b\trow\tspacing_nm\tlimit_nm"]
    assert lines[3] == "x12\tx12b\tPMOS\t1499.8\t1500"
    assert read_spacings(path) == REPORTED


BAD_REPORTS = {
    "no-header": "# written by python -m jigsaw.build (make views) from build/gds/CASE.gds\n"
                 "x12\tx12b\tNMOS\t2370\t1500\n",
    "no-comment": "net_a\tnet_b\trow\tspacing_nm\tlimit_nm\nx12\tx12b\tNMOS\t2370\t1500\n",
    "garbled-number": "# written by python -m jigsaw.build (make views) from build/gds/CASE.gds\n"
                      "net_a\tnet_b\trow\tspacing_nm\tlimit_nm\nx12\tx12b\tNMOS\t23o0\t1500\n",
    "short-line": "# written by python -m jigsaw.build (make views) from build/gds/CASE.gds\n"
                  "net_a\tnet_b\trow\tspacing_nm\tlimit_nm\nx12\tx12b\tNMOS\t2370\n",
    "row-without-spacing": "# written by python -m jigsaw.build (make views) from build/gds/CASE.gds\n"
                           "net_a\tnet_b\trow\tspacing_nm\tlimit_nm\nx12\tx12b\tNMOS\t-\t1500\n",
    "empty": "",
}


@pytest.mark.parametrize("text", list(BAD_REPORTS.values()), ids=list(BAD_REPORTS))
def test_bad_spacing_report_is_refused(text, tmp_path):
    path = tmp_path / "CASE.hr2.tsv"
    path.write_text(text)
    with pytest.raises(ReportError, match="CASE.hr2.tsv"):
        read_spacings(path)


def test_missing_spacing_report_is_refused(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        read_spacings(tmp_path / "CASE.hr2.tsv")


# END ENCLOSURE REPORTS THE LEAST OF UNEQUAL SIDES
END_RULES = {"V1.c1": ("Via1", "Metal1", 190), "M2.c1": ("Via1", "Metal2", 190), "M1.c1": ("Cont", "Metal1", 160)}


def write_corner_case(rule, left, bottom, path):
    """One cut at a metal corner, enclosed by `left` and `bottom` there and by 300 nm on the other sides."""
    cut, metal, size = END_RULES[rule]
    boxes = {"prBoundary": [[0, 0, 2000, 2000]], cut: [[500, 500, 500 + size, 500 + size]],
             metal: [[500 - left, 500 - bottom, 800 + size, 800 + size]]}
    if cut == "Via1":
        boxes["Metal1" if metal == "Metal2" else "Metal2"] = [[200, 200, 1000, 1000]]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    for key, shapes in boxes.items():
        for box in shapes:
            top.shapes(layout.layer(*LAYERS[key])).insert(db.Box(*box))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("rule", sorted(END_RULES))
@pytest.mark.parametrize("left, bottom", [(20, 40), (40, 20)], ids=["left-nearer", "bottom-nearer"])
def test_end_enclosure_reports_the_least_side(rule, left, bottom, table, tmp_path):
    path = write_corner_case(rule, left, bottom, tmp_path / "corner.gds")
    problems = check_gds(path, "CASE", table)
    assert rule_names(problems) == {rule}, problems
    assert len(problems) == 1 and "is 20 nm, under 50 nm on 2 sides" in problems[0], problems


@pytest.mark.parametrize("left, bottom", [(0, 5), (5, 0)], ids=["left-nearer", "bottom-nearer"])
def test_v1_c1_reports_the_least_side_enclosure(left, bottom, table, tmp_path):
    path = write_corner_case("V1.c1", left, bottom, tmp_path / "corner.gds")
    problems = [problem for problem in check_gds(path, "CASE", table) if problem.startswith("V1.c1")]
    assert len(problems) == 1 and "by 0 nm, least 10 nm" in problems[0], problems


def test_rule_missing_from_the_values_file_fails(table, tmp_path):
    values = {key: value for key, value in table.values.items() if key != "V1_a"}
    copy = dataclasses.replace(table, values=values)
    case = tomllib.loads((CASES / "layouts" / "v1_a.toml").read_text())
    problems = check_gds(write_case(case, "inside", tmp_path / "CASE.gds"), "CASE", copy)
    assert rule_names(problems) == {"V1.a", "V1.c1"}, problems
    assert all("the check could not run" in problem for problem in problems), problems


# M2.C1 READS ITS VALUE FROM THE EXTRA DECK
END_CHECK = """-> do
    V1_Nsram_outside_EdgeSeal.drc(if_any(
        !rectangles,
        primary-secondary(Metal2_outside_EdgeSeal),
        ((enclosed(Metal2_outside_EdgeSeal, projection, whole_edges, one_side_allowed, two_opposite_sides_allowed) < {value}.um))))
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1")
"""

GARBLED_DECKS = {
    "no-deck": None,
    "no-rule": END_CHECK.replace("M2.c1", "M3.c1").format(value="0.05"),
    "garbled-value": END_CHECK.format(value="0.o5"),
    "other-check": END_CHECK.replace(", one_side_allowed", "").format(value="0.05"),
    "applied-twice": END_CHECK.format(value="0.05") * 2,
    "no-beginning": END_CHECK.replace("-> do", "").format(value="0.05"),
}


def test_extra_deck_value(table, tmp_path):
    folder = tmp_path / "decks"
    folder.mkdir()
    (folder / EXTRA_DECK).write_text("Via1 = source.polygons(\"19/0\")\n" + END_CHECK.format(value="0.065"))
    copy = dataclasses.replace(table, source=folder / "values.json")
    assert limit_um(copy, "M2.c1") == 0.065
    assert limit_nm(copy, "M2.c1") == 65


@pytest.mark.parametrize("deck", list(GARBLED_DECKS), ids=list(GARBLED_DECKS))
def test_garbled_extra_deck_fails(deck, table, tmp_path):
    folder = tmp_path / "decks"
    folder.mkdir()
    if GARBLED_DECKS[deck] is not None:
        (folder / EXTRA_DECK).write_text(GARBLED_DECKS[deck])
    copy = dataclasses.replace(table, source=folder / "values.json")
    case = tomllib.loads((CASES / "layouts" / "m2_c1.toml").read_text())
    path = write_case(case, "inside", tmp_path / "CASE.gds")
    problems = check_gds(path, "CASE", copy)
    assert len(problems) == 1 and problems[0].startswith("M2.c1: the check could not run"), problems

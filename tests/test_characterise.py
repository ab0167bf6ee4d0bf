import shutil
from pathlib import Path

import pytest

from jigsaw import characterise as ch
from jigsaw import cell, logic, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted" / "HV_INV_X1.spice"
TABLES = ROOT / "build" / "dc"
SIDES = ROOT / "sides"


# HINT FILES
@pytest.mark.parametrize("case, message", [
    ("NO_FUNCTION", r"functions must give exactly the outputs \['Y'\]"),
    ("GARBLED_FUNCTION", "missing '\\)'|ends too early"),
    ("FOREIGN_PIN", "reads B"),
    ("NOT_THERE", "cannot read"),
])
def test_bad_hint_files_fail(case, message):
    with pytest.raises(cell.CellError, match=message):
        ch.read_spec(case, CASES)


def test_inverter_hints():
    spec = ch.read_spec("HV_INV_X1")
    assert spec.inputs == ["A"] and spec.outputs == ["Y"]
    assert [s["A"] for s in spec.legal_states()] == [0, 1]


# INTERPOLATION ERROR
SLEWS = [0.1, 0.2, 0.3, 0.4]
LOADS = [0.01, 0.02, 0.03, 0.04]


def figures(function):
    return lambda s, l: {name: function(s, l) for name in ch.FIGURES}


def test_bilinear_surface_has_no_error():
    slew_ratio, load_ratio, worst = ch.interpolation_errors(figures(lambda s, l: 1 + s + 2 * l + 3 * s * l),
                                                            SLEWS, LOADS)
    assert max(slew_ratio + load_ratio) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("interval", [0, 2])
def test_a_bend_in_slew_is_found_in_its_interval(interval):
    bend = (SLEWS[interval] + SLEWS[interval + 1]) / 2

    def surface(s, l):
        return 1.0 + (0.2 if abs(s - bend) < 1e-9 else 0.0)   # 0.2 ns off at one midpoint only

    slew_ratio, load_ratio, worst = ch.interpolation_errors(figures(surface), SLEWS, LOADS)
    # 0.2 ns against 5% of 1.2 ns: a ratio of 3.33 in that interval, none elsewhere
    assert slew_ratio[interval] == pytest.approx(0.2 / 0.06)
    assert [r for i, r in enumerate(slew_ratio) if i != interval] == [0, 0]
    assert load_ratio == [0, 0, 0]
    assert worst[0] == pytest.approx(0.2 / 0.06) and worst[1][1] == pytest.approx(bend)


@pytest.mark.parametrize("interval", [0, 2])
def test_a_bend_in_load_is_found_in_its_interval(interval):
    bend = (LOADS[interval] + LOADS[interval + 1]) / 2
    slew_ratio, load_ratio, _ = ch.interpolation_errors(
        figures(lambda s, l: 1.0 + (0.2 if abs(l - bend) < 1e-12 else 0.0)), SLEWS, LOADS)
    assert load_ratio[interval] == pytest.approx(0.2 / 0.06)
    assert sum(load_ratio) == pytest.approx(load_ratio[interval]) and slew_ratio == [0, 0, 0]


def test_a_bend_seen_only_at_a_cell_centre_refines_both_axes():
    centre = ((SLEWS[1] + SLEWS[2]) / 2, (LOADS[0] + LOADS[1]) / 2)
    slew_ratio, load_ratio, _ = ch.interpolation_errors(
        figures(lambda s, l: 1.0 + (0.2 if (abs(s - centre[0]) < 1e-9 and abs(l - centre[1]) < 1e-12) else 0.0)),
        SLEWS, LOADS)
    assert slew_ratio == pytest.approx([0, 0.2 / 0.06, 0]) and load_ratio == pytest.approx([0.2 / 0.06, 0, 0])


def test_picosecond_floor_applies_to_small_values():
    assert ch.allowed(0.010) == pytest.approx(0.002)
    assert ch.allowed(0.100) == pytest.approx(0.005)
    assert ch.allowed(-0.100) == pytest.approx(0.005)


def test_refine_splits_only_intervals_past_the_allowance():
    assert ch.refine([0.0, 1.0, 2.0, 3.0], [1.0, 1.0001, 0.5]) == [0.0, 1.0, 1.5, 2.0, 3.0]
    assert ch.refine([0.0, 1.0, 2.0], [2.0, 0.0]) == [0.0, 0.5, 1.0, 2.0]


# GRID SEARCH ON A MADE-UP CELL
def fake_points(surface, calls):
    def points(slews, loads):
        calls.append((list(slews), list(loads)))
        found = {}
        for slew in slews:
            for load in loads:
                value = surface(slew, load)
                found[(slew, load)] = ch.Point(value, value, value, value, 0, 0)
        return {"tt": {("A", "Y"): found}}
    return points


def test_grid_search_stops_within_the_allowance():
    calls = []
    slews, loads, worst, known = ch.choose_grid(fake_points(lambda s, l: 0.05 + 0.5 * s + 4 * l + 0.2 * s * s, calls),
                                                "FAKE", log=lambda message: None)
    assert worst["tt"][0] <= 1
    assert slews[0] == ch.SLEW_NS[0] and slews[-1] == ch.SLEW_NS[1]
    assert len(slews) > ch.START_POINTS and len(loads) == ch.START_POINTS   # curvature lies in slew only
    asked = [(s, l) for call_slews, call_loads in calls for s in call_slews for l in call_loads]
    assert len(asked) == len(set(asked)), "a point was simulated twice"


def test_grid_search_fails_past_its_point_count():
    with pytest.raises(ch.CharacteriseError, match=f"more than {ch.MAX_POINTS} points"):
        ch.choose_grid(fake_points(lambda s, l: 1.0 + (0.5 if s > 1.0 else 0.0), []), "FAKE", log=lambda message: None)


# EXTRACTED NETLIST
def test_missing_netlist_names_the_extraction(tmp_path):
    spec = ch.read_spec("HV_INV_X1")
    with pytest.raises(ch.CharacteriseError, match="run signoff extract first"):
        ch.characterise_cell(spec, tmp_path / "HV_INV_X1.spice", 14.5, [spice.corner("tt")], tmp_path, 1, None, print,
                             TABLES, SIDES)


def test_function_that_the_netlist_does_not_do_fails(tmp_path):
    """The leakage reader checks each output level against the function before any table is made."""
    spec = ch.read_spec("BUFFER_AS_INVERTER", CASES)
    spec.name = "HV_INV_X1"
    with pytest.raises(ch.CharacteriseError, match="Y is at 3.3 V in state A=0, the function gives 0 V"):
        ch.characterise_cell(spec, EXTRACTED, 14.5, [spice.corner("tt")], tmp_path, 1, None, print, TABLES, SIDES)


def test_extracted_ports_must_match_the_hints(tmp_path):
    assert EXTRACTED.is_file(), "build/extracted/HV_INV_X1.spice is missing; make extract writes it"
    netlist = tmp_path / "HV_INV_X1.spice"
    shutil.copy(EXTRACTED, netlist)
    netlist.write_text(netlist.read_text().replace(".subckt HV_INV_X1 A Y VDD VSS", ".subckt HV_INV_X1 A Z VDD VSS"))
    spec = ch.read_spec("HV_INV_X1")
    with pytest.raises(ch.CharacteriseError, match="extracted ports"):
        ch.characterise_cell(spec, netlist, 14.5, [spice.corner("tt")], tmp_path, 1, None, print, TABLES, SIDES)


# LEGAL STATES
def test_leakage_rows_hold_exactly_the_legal_states():
    spec = ch.CellSpec("PAIR", "core", {"A": "input", "A_N": "input", "Y": "output"},
                       {"Y": logic.Expression("A")}, logic.Expression("A ^ A_N"))
    context = ch.Context(spec, ["A", "A_N", "Y"], Path("none"), spice.corner("tt"), Path("none"))
    context.leakage = {ch.state_key(s): 1.0 + i for i, s in enumerate(logic.states(["A", "A_N"]))}
    assert ch.leakage_rows(context) == [("!A&A_N", 2.0), ("A&!A_N", 3.0)]
    # no single-input move between legal states, so no arc is characterised
    assert ch.arcs_of(spec) == {}


def test_no_legal_state_fails():
    spec = ch.CellSpec("NONE", "core", {"A": "input", "Y": "output"}, {"Y": logic.Expression("A")},
                       logic.Expression("A & !A"))
    with pytest.raises(cell.CellError, match="no input state is legal"):
        spec.legal_states()


# SIDE-STATE RECORD
def characterise_with(tmp_path, text):
    sides_dir = tmp_path / "sides"
    sides_dir.mkdir()
    if text is not None:
        (sides_dir / "HV_INV_X1.toml").write_text(text)
    spec = ch.read_spec("HV_INV_X1")
    ch.characterise_cell(spec, EXTRACTED, 14.5, [spice.corner("tt")], tmp_path, 1, None, print, TABLES, sides_dir)


def committed_record():
    assert (SIDES / "HV_INV_X1.toml").is_file(), "sides/HV_INV_X1.toml is missing; make sides writes it"
    return (SIDES / "HV_INV_X1.toml").read_text()


@pytest.mark.parametrize("change, message", [
    (None, "HV_INV_X1: no side-state record"),
    (lambda text: text.replace("netlist_sha256 = \"", "netlist_sha256 = \"0"), "HV_INV_X1: .* is stale"),
    (lambda text: text.replace("[[arc]]", "[[arc]"), "HV_INV_X1: cannot read"),
    (lambda text: text.replace("edge = ", "side_edge = "), "HV_INV_X1: .* is garbled"),
    (lambda text: text.replace('capacitance = ["-"]', "capacitance = []"), "HV_INV_X1: .* capacitance from 0 of 1"),
    (lambda text: text.replace("capacitance_searched = 1", "capacitance_searched = 2"),
     "HV_INV_X1: .* A's capacitance from 2 side states, and the pin has 1 legal ones; run make sides"),
])
def test_characterisation_refuses_a_bad_record_with_the_cell_name(tmp_path, change, message):
    text = None if change is None else change(committed_record())
    with pytest.raises(ch.CharacteriseError, match=message):
        characterise_with(tmp_path, text)


# LEAKAGE ONLY
@pytest.mark.parametrize("order", [1, -1])
def test_best_and_worst_state_in_either_order(order):
    rows = [((("A", 0),), 0.5), ((("A", 1),), 7.0), ((("B", 1),), 2.0)][::order]
    best, worst, mean = ch.extremes(dict(rows))
    assert best == ((("A", 0),), 0.5) and worst == ((("A", 1),), 7.0)
    assert mean == pytest.approx(9.5 / 3)


def test_no_leakage_fails():
    with pytest.raises(ch.CharacteriseError, match="no leakage"):
        ch.extremes({})


def test_leakage_report_without_a_netlist_fails(tmp_path, capsys):
    status = ch.main(["HV_INV_X1", "--leakage-only", "--corners", "tt", "--extracted", str(tmp_path),
                      "--out", str(tmp_path)])
    assert status == 1 and "run signoff extract first" in capsys.readouterr().out


def test_leakage_report_of_the_inverter(tmp_path):
    assert EXTRACTED.is_file(), "build/extracted/HV_INV_X1.spice is missing; make extract writes it"
    assert ch.main(["HV_INV_X1", "--leakage-only", "--corners", "tt", "--out", str(tmp_path), "--dc", str(TABLES)]) == 0
    lines = (tmp_path / "leakage" / "HV_INV_X1.txt").read_text().splitlines()
    assert lines[0] == "HV_INV_X1 tt: 2 states, mean " + lines[0].split("mean ")[1]
    assert lines[1].startswith("best ") and lines[1].endswith("A=0")
    assert lines[2].startswith("worst ") and lines[2].endswith("A=1")


# GRID ERROR OF SIDE STATES
GRID = ([0.1, 0.2, 0.3], [0.01, 0.02])
FAST, SLOW = (("B", 0),), (("B", 1),)


def surfaces(delay, transition):
    """A Point surface from delay(s, l) and transition(s, l), rise and fall alike."""
    slews = sorted(set(GRID[0]) | set(ch.midpoints(GRID[0])))
    loads = sorted(set(GRID[1]) | set(ch.midpoints(GRID[1])))
    return {(s, l): ch.Point(delay(s, l), delay(s, l), transition(s, l), transition(s, l), 0, 0)
            for s in slews for l in loads}


def bent(s, l):
    return 0.05 + (0.5 if s > 0.16 else 0.0) * (s - 0.16)     # a bend inside the first slew interval


def test_a_bent_transition_of_a_state_that_is_never_the_slowest_does_not_count():
    known = {("A", "Y", SLOW): surfaces(lambda s, l: 2.0 + s, lambda s, l: 0.1),
             ("A", "Y", FAST): surfaces(lambda s, l: 1.0 + s, lambda s, l: 0.05 + 20 * bent(s, l))}
    assert ch.grid_error(known, *GRID)[2][0] == pytest.approx(0, abs=1e-9)


def test_the_same_bent_transition_counts_where_its_state_is_the_slowest():
    known = {("A", "Y", SLOW): surfaces(lambda s, l: 2.0 + s, lambda s, l: 0.05 + 20 * bent(s, l)),
             ("A", "Y", FAST): surfaces(lambda s, l: 1.0 + s, lambda s, l: 0.1)}
    ratio, record = ch.grid_error(known, *GRID)[2]
    assert ratio > 1 and record[0] == "A to Y in B=1" and record[1].startswith("transition")


@pytest.mark.parametrize("order", [1, -1])
def test_delays_are_judged_on_their_largest_over_the_states(order):
    # each state's delay is linear, but their largest bends where they cross, at 0.15 ns
    pairs = [(("A", "Y", SLOW), surfaces(lambda s, l: 1.0 + 2 * s, lambda s, l: 0.1)),
             (("A", "Y", FAST), surfaces(lambda s, l: 1.3 - 0 * s, lambda s, l: 0.1))]
    ratio, record = ch.grid_error(dict(pairs[::order]), *GRID)[2]
    # at 0.15 ns the tables interpolate 1.3 and 1.4 to 1.35, and the larger of the two is 1.3
    assert record[1].startswith("delay") and record[2] == pytest.approx(0.15) and record[4] == pytest.approx(0.05)
    assert ratio == pytest.approx(0.05 / (0.05 * 1.3))

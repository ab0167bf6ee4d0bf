from pathlib import Path

import pytest

from jigsaw import cell as cells
from jigsaw import dc, onehot, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "onehot"
FRACTION = 0.10


def solve(cell, tmp_path, corners):
    """The DC tables of a case, which the judge reads."""
    dc.solve([cells.read_spec(cell, CASES)], CASES, [spice.corner(c) for c in corners], tmp_path, 2)


def run_case(cell, tmp_path, corners=("tt",)):
    solve(cell, tmp_path, corners)
    return onehot.check(cell, CASES / f"{cell}.spice", CASES / f"{cell}.toml", tmp_path, corners)


def run_main(cell, tmp_path, corners="tt"):
    solve(cell, tmp_path, corners.split(","))
    return onehot.main([cell, "--extracted", str(CASES), "--dc", str(tmp_path), "--cells-dir", str(CASES),
                        "--corners", corners, "--out", str(tmp_path)])


# JUDGING
def reading(line, level, group="g", state=(("A", 0),), corner="tt", vdd=3.3):
    return onehot.Reading(group, line, state, corner, vdd, level * vdd)


def judged(levels, group="g", vdd=3.3):
    return onehot.judge([reading(f"{group}{index}", level, group, vdd=vdd) for index, level in enumerate(levels)],
                        FRACTION)


def test_one_hot_line_and_the_rest_cold_pass():
    lines, failures = judged([0.0, 1.0, 0.02])
    assert failures == []
    assert lines[0].line == "g2" and not lines[0].hot
    assert lines[0].margin(FRACTION) == pytest.approx(0.08 * 3.3)


def test_two_hot_lines_fail():
    lines, failures = judged([1.0, 0.0, 0.98])
    assert [([line for line, _ in failure.hot], [line for line, _ in failure.cold]) for failure in failures] == [
        (["g0", "g2"], ["g1"])]
    assert lines[0].line == "g2" and lines[0].margin(FRACTION) < 0


def test_no_hot_line_fails():
    lines, failures = judged([0.01, 0.0, 0.02])
    assert len(failures) == 1 and failures[0].hot == ()
    assert lines[0].line == "g2" and lines[0].hot


def test_line_at_85_percent_is_neither_hot_nor_cold():
    _, failures = judged([1.0, 0.85, 0.0])
    assert [line for line, _ in failures[0].between] == ["g1"]


@pytest.mark.parametrize("levels, passes", [
    ([0.899, 0.0], False), ([0.901, 0.0], True), ([1.0, 0.101], False), ([1.0, 0.099], True),
])
def test_limits_of_hot_and_cold(levels, passes):
    assert (judged(levels)[1] == []) == passes


def test_worst_line_whichever_comes_first():
    near, far = reading("g0", 0.95), reading("g1", 0.93)
    cold = reading("g2", 0.0)
    assert onehot.judge([near, far, cold], FRACTION)[0][0].line == "g1"
    assert onehot.judge([cold, far, near], FRACTION)[0][0].line == "g1"


def test_worst_group_whichever_comes_first():
    first = [reading("h0", 0.97, "h"), reading("h1", 0.03, "h")]
    second = [reading("k0", 0.96, "k"), reading("k1", 0.01, "k")]
    for readings in (first + second, second + first):
        lines, _ = onehot.judge(readings, FRACTION)
        assert onehot.worst_of(lines).line == "k0"


def test_worst_state_is_a_fraction_of_each_corner_vdd():
    typical = [reading("g0", 3.0 / 3.3, corner="tt"), reading("g1", 0.0, corner="tt")]       # 0.30 V off, 9.1%
    slow = [reading("g0", 2.72 / 3.0, corner="ss", vdd=3.0), reading("g1", 0.0, corner="ss", vdd=3.0)]  # 9.3%
    for readings in (typical + slow, slow + typical):
        assert onehot.judge(readings, FRACTION)[0][0].corner == "ss"


def test_equal_lines_keep_the_first():
    lines, failures = judged([0.5, 0.5])
    assert failures[0].between == (("g0", 1.65), ("g1", 1.65))
    assert lines[0].line == "g0" and lines[0].hot


def test_output_off_its_logic_value_fails():
    outputs = {("tt", (("A", 1),)): {"Y": 3.0, "Z": 1.65}}
    levels = onehot.judge_logic(outputs, {"Y": lambda state: state["A"], "Z": lambda state: 0}, {"tt": 3.3})
    assert [output.passes(FRACTION) for output in levels] == [True, False]


# CASE NETLISTS
def test_count_of_two_inputs_passes(tmp_path):
    result = run_case("COUNT2", tmp_path)
    assert result.failures == [] and result.logic_failures == []
    assert [line.group for line in result.lines] == ["c"]
    assert onehot.logic_values(result) == {("tt", (("A", a), ("B", b))): {"Y": int(a == b)}
                                           for a in (0, 1) for b in (0, 1)}


def test_report_lines_parse(tmp_path, capsys):
    assert run_main("COUNT2", tmp_path, "tt,ss") == 0, capsys.readouterr().out
    lines = (tmp_path / "COUNT2.txt").read_text().splitlines()
    assert [line.split()[:4] for line in lines[1:]] == [
        ["group", "c", "worst", "line"], ["logic", "worst", "output", "Y"], ["worst", "group", "c", "line"]]
    assert all(line.endswith("  pass") for line in lines[1:])


def test_two_hot_lines_in_a_netlist_fail(tmp_path, capsys):
    assert run_main("TWO_HOT", tmp_path) == 1
    assert "TWO_HOT: 1-hot group c fails in state A=1,B=1 at tt, hot c1 3.3000 V, c2 3.3000 V" in capsys.readouterr().out


def test_no_hot_line_in_a_netlist_fails(tmp_path):
    result = run_case("NO_HOT", tmp_path)
    assert [(onehot.state_text(failure.state), failure.hot) for failure in result.failures] == [
        ("A=0,B=1", ()), ("A=1,B=0", ())]


def test_divider_line_fails(tmp_path):
    result = run_case("DIVIDER", tmp_path)
    assert [failure.between[0][0] for failure in result.failures] == ["m", "m"]
    assert result.failures[0].between[0][1] == pytest.approx(0.85 * 3.3, abs=1e-3)
    assert result.worst.line == "m" and result.worst.level == pytest.approx(0.85, abs=1e-4)


def test_outputs_against_the_wrong_function_fail(tmp_path, capsys):
    assert run_main("WRONG_LOGIC", tmp_path) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "WRONG_LOGIC: output Y is 3.3000 V in state A=0,B=0 at tt, [logic] gives 0"
    assert len(printed) == 4
    lines = (tmp_path / "WRONG_LOGIC.txt").read_text().splitlines()
    assert [line.split()[2] for line in lines if line.startswith("logic output ")] == ["Y"] * 4
    assert lines[-1].startswith("worst group c ") and lines[-1].endswith("  pass")


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("cell, message", [
    ("GHOST_LINE", r"GHOST_LINE: 1-hot group g names line ax, which is not a net of .*GHOST_LINE.spice"),
    ("NO_GROUPS", r"NO_GROUPS.toml: no \[onehot\] table"),
    ("GARBLED", r"GARBLED.spice:4: not a MOSFET .* in 'X1 an A VDD'"),
    ("PORTS_DIFFER", r"PORTS_DIFFER: extracted ports \['A', 'Z', 'VDD', 'VSS'\] differ"),
])
def test_bad_case_fails(tmp_path, cell, message):
    with pytest.raises(onehot.OneHotError, match=message):
        onehot.check(cell, CASES / f"{cell}.spice", CASES / f"{cell}.toml", tmp_path, ("tt",))


@pytest.mark.parametrize("hints, message", [
    ("groups_empty", "1-hot group k is empty"),
    ("groups_single", "1-hot group k has the single line k0"),
    ("groups_twice", "1-hot group k names line H1, which group h already names"),
])
def test_bad_groups_fail(hints, message):
    with pytest.raises(onehot.OneHotError, match=message):
        onehot.read_groups(CASES / f"{hints}.toml")


def test_missing_netlist_fails_and_leaves_no_report(tmp_path, capsys):
    stale = tmp_path / "COUNT2.txt"
    stale.write_text("worst group c pass\n")
    status = onehot.main(["COUNT2", "--extracted", str(tmp_path), "--cells-dir", str(CASES), "--corners", "tt",
                          "--out", str(tmp_path)])
    assert status == 1
    assert "error: COUNT2: cannot read the extracted netlist" in capsys.readouterr().out
    assert not stale.exists()


# EXTRACTED CELL
def test_extracted_counter_is_one_hot_in_all_256_states(tmp_path, capsys):
    built = ROOT / "build"
    status = onehot.main(["BPC51_X1", "--extracted", str(built / "extracted"), "--dc", str(built / "dc"),
                          "--cells-dir", str(ROOT / "cells"), "--corners", "tt,ss", "--out", str(tmp_path)])
    assert status == 0, capsys.readouterr().out
    lines = (tmp_path / "BPC51_X1.txt").read_text().splitlines()
    assert lines[0].endswith("corners tt ss, input states 256")
    groups = [line for line in lines if line.startswith("group ")]
    assert [line.split()[1] for line in groups] == ["h", "k", "r"]
    assert all(line.endswith("  pass") for line in lines[1:])

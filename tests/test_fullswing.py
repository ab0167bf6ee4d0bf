from pathlib import Path

import pytest

from jigsaw import cell as cells
from jigsaw import dc
from jigsaw import fullswing as fs
from jigsaw import netlist as netlists
from jigsaw import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "fullswing"
EXTRACTED = ROOT / "build" / "extracted"
TABLES = ROOT / "build" / "dc"


def solve(cell, tmp_path, corners=("tt",)):
    """The DC tables of a case, which the judge reads."""
    dc.solve([cells.read_spec(cell, CASES)], CASES, [spice.corner(c) for c in corners], tmp_path, 2)


def run_case(cell, tmp_path, corners=("tt",)):
    solve(cell, tmp_path, corners)
    return fs.check(cell, CASES / f"{cell}.spice", CASES / f"{cell}.toml", tmp_path, corners)


def run_built(cell, tmp_path):
    return fs.main([cell, "--extracted", str(EXTRACTED), "--dc", str(TABLES), "--cells-dir", str(ROOT / "cells"),
                    "--corners", "tt,ss", "--out", str(tmp_path)])


def by_node(result):
    return {reading.node: reading for reading in result.nodes}


# EXTRACTED CELLS
def test_extracted_inverter_passes_at_tt_and_ss(tmp_path, capsys):
    assert run_built("HV_INV_X1", tmp_path) == 0, capsys.readouterr().out
    lines = (tmp_path / "HV_INV_X1.txt").read_text().splitlines()
    assert lines[0].endswith("corners tt ss, input states 2")
    assert [line.split()[:2] for line in lines[1:]] == [["node", "A"], ["worst", "A"]]
    assert all(line.endswith("pass") for line in lines[1:])


def test_extracted_compressor_passes_in_all_32_states(tmp_path, capsys):
    assert run_built("CMP42_X1", tmp_path) == 0, capsys.readouterr().out
    lines = (tmp_path / "CMP42_X1.txt").read_text().splitlines()
    assert lines[-1].startswith("worst ") and lines[-1].endswith("pass")
    nodes = {line.split()[1] for line in lines if line.startswith("node ")}
    # every internal net that drives a gate; x34 and x34b only feed the XOR4 mux's channels
    assert nodes == {"X1", "X2", "X3", "X4", "CI", "x1b", "x3b", "cib", "x12", "x12b", "x", "xb", "cob", "cab", "sb"}


def test_extracted_counter_passes_in_all_256_states(tmp_path, capsys):
    assert run_built("BPC51_X1", tmp_path) == 0, capsys.readouterr().out
    lines = (tmp_path / "BPC51_X1.txt").read_text().splitlines()
    assert "input states 256" in lines[0]
    assert lines[-1].startswith("worst ") and lines[-1].endswith("pass")
    nodes = {line.split()[1] for line in lines if line.startswith("node ")}
    # the 1-hot lines h, k0 to k2 and r0 only feed channels, so they are not gate nodes
    assert nodes == {"A1", "A2", "A3", "A4", "A5", "Xi", "Yi", "Zi", "a2b", "a3b", "a4b", "a5b", "xib", "yib",
                     "k3", "r1", "r2", "r3", "s0b", "s1pb", "s1p", "s1b", "yob", "qb", "sb", "cb"}


# PLANTED FAILURE
def test_nmos_passed_level_fails_at_tt(tmp_path, capsys):
    solve("NMOS_PASS", tmp_path)
    status = fs.main(["NMOS_PASS", "--extracted", str(CASES), "--dc", str(tmp_path), "--cells-dir", str(CASES),
                      "--corners", "tt", "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 1
    assert "FS.1 fails at node P in state A=" in printed and " at tt, 2.85" in printed
    assert (tmp_path / "NMOS_PASS.txt").read_text().splitlines()[-1].startswith("worst P ")


def test_nmos_passed_level_is_judged_against_the_vdd_of_ss(tmp_path):
    result = run_case("NMOS_PASS", tmp_path, ("tt", "ss"))
    assert [reading.node for reading in result.failures] == ["P"]
    worst = result.worst
    assert (worst.node, worst.corner, worst.vdd) == ("P", "ss", 3.0)
    assert worst.volts == pytest.approx(2.58, abs=0.01)
    assert worst.level == pytest.approx((3.0 - worst.volts) / 3.0)
    assert worst.margin(result.fraction) == pytest.approx(worst.volts - 2.7)


# LIMITS
def test_levels_just_inside_the_limit_pass(tmp_path):
    result = run_case("EDGES_INSIDE", tmp_path)
    nodes = by_node(result)
    assert nodes["H"].volts == pytest.approx(2.98, abs=1e-4)
    assert nodes["L"].volts == pytest.approx(0.32, abs=1e-4)
    assert result.failures == []


def test_levels_just_past_the_limit_fail(tmp_path):
    result = run_case("EDGES_PAST", tmp_path)
    nodes = by_node(result)
    assert nodes["H"].volts == pytest.approx(2.96, abs=1e-4)
    assert nodes["L"].volts == pytest.approx(0.34, abs=1e-4)
    assert [reading.node for reading in result.failures] == ["H", "L"]


@pytest.mark.parametrize("cell, order", [("ORDER_LOW_FIRST", ["L", "H"]), ("ORDER_HIGH_FIRST", ["H", "L"])])
def test_worst_node_whichever_comes_first(tmp_path, cell, order):
    result = run_case(cell, tmp_path)
    assert [reading.node for reading in result.nodes] == order
    assert result.worst.node == "H"
    assert result.worst.margin(result.fraction) == pytest.approx(0.08, abs=1e-4)


def test_net_names_as_magic_writes_them(tmp_path):
    nodes = by_node(run_case("ODD_NAMES", tmp_path))
    assert list(nodes) == ["net/h[3]", "a_n36_200#"]
    assert nodes["net/h[3]"].volts == pytest.approx(3.05, abs=1e-4)
    assert nodes["a_n36_200#"].volts == pytest.approx(0.10, abs=1e-4)


# WORST OF READINGS
def reading(node, volts, state=(("A", 0),), corner="tt", vdd=3.3):
    return fs.Reading(node, state, corner, vdd, volts)


def test_worst_state_in_either_order():
    low, high = reading("P", 3.2, (("A", 0),)), reading("P", 2.9, (("A", 1),))
    assert fs.judge([low, high]) == [high]
    assert fs.judge([high, low]) == [high]


def test_worst_corner_is_taken_as_a_fraction_of_its_own_vdd():
    typical = reading("P", 3.0, corner="tt", vdd=3.3)        # 0.30 V off, 9.1% of VDD
    slow = reading("P", 2.72, corner="ss", vdd=3.0)           # 0.28 V off, 9.3% of VDD
    assert fs.judge([typical, slow]) == [slow]
    assert fs.judge([slow, typical]) == [slow]


def test_nearer_rail_decides():
    assert reading("P", 0.2).distance == pytest.approx(0.2)
    assert reading("P", 3.1).distance == pytest.approx(0.2)
    assert fs.judge([reading("P", 0.25), reading("P", 3.0)])[0].volts == 3.0
    assert fs.judge([reading("P", 3.05), reading("P", 0.3)])[0].volts == 0.3


def test_equal_levels_keep_the_first():
    first, second = reading("P", 2.5, (("A", 0),), vdd=3.0), reading("P", 0.5, (("A", 1),), vdd=3.0)
    assert fs.judge([first, second]) == [first]


@pytest.mark.parametrize("volts, vdd, passes", [
    (2.971, 3.3, True), (2.969, 3.3, False), (0.329, 3.3, True), (0.331, 3.3, False),
    (2.701, 3.0, True), (2.699, 3.0, False), (0.299, 3.0, True), (0.301, 3.0, False),
])
def test_limit_at_each_rail_and_corner(volts, vdd, passes):
    assert reading("P", volts, vdd=vdd).passes(0.10) == passes


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("netlist, message", [
    ("missing_bulk", r"missing_bulk.spice:4: not a MOSFET .* in 'X1 Y A VDD sg13_hv_pmos"),
    ("inductor", r"inductor.spice:5: cannot read the line in 'L0 A Y 1n'"),
    ("resistor_parameter", r"resistor_parameter.spice:5: a resistor or capacitor is two nets and one value"),
    ("resistor_zero", r"resistor_zero.spice:5: value: value '0' is not positive"),
    ("capacitor_value", r"capacitor_value.spice:5: value: cannot read the value '2.5e-16x'"),
    ("device_parameter", r"device_parameter.spice:4: unknown device parameter 'nf=2'"),
    ("global_ground", r"global_ground.spice:3: net '0' is ngspice's global ground"),
    ("no_ends", r"no_ends.spice: .subckt GARBLED has no .ends"),
    ("outside", r"outside.spice:5: 'X1 .*' lies outside a .subckt"),
    ("other_subckt", r"other_subckt.spice: no .subckt GARBLED"),
    ("no_device", r"GARBLED holds no MOSFET"),
    ("ports_differ", r"GARBLED: extracted ports \['A', 'Z', 'VDD', 'VSS'\] differ from .*GARBLED.toml"),
    ("floating", r"no channel or resistor path to a rail or input from gate net\(s\) G,"),
    ("absent", r"GARBLED: cannot read the extracted netlist .*absent.spice \(No such file"),
])
def test_bad_netlist_fails(tmp_path, netlist, message):
    with pytest.raises(fs.FullSwingError, match=message):
        fs.check("GARBLED", CASES / f"{netlist}.spice", CASES / "GARBLED.toml", tmp_path, ("tt",))


def test_missing_hint_file_fails(tmp_path):
    with pytest.raises(fs.FullSwingError, match="cannot read .*GHOST.toml"):
        fs.check("GHOST", CASES / "NMOS_PASS.spice", CASES / "GHOST.toml", tmp_path, ("tt",))


def test_hint_file_of_another_cell_fails(tmp_path):
    with pytest.raises(fs.FullSwingError, match="hint file .*GARBLED.toml belongs to another cell"):
        fs.check("NMOS_PASS", CASES / "NMOS_PASS.spice", CASES / "GARBLED.toml", tmp_path, ("tt",))


@pytest.mark.parametrize("rules, message", [
    ("rules_without_fs1", "cannot read rule FS.1"),
    ("rules_percent", "FS.1 is 10, not a fraction of VDD"),
    ("absent", "cannot read rule FS.1 .*No such file"),
])
def test_bad_rule_table_fails(tmp_path, rules, message):
    with pytest.raises(fs.FullSwingError, match=message):
        fs.check("NMOS_PASS", CASES / "NMOS_PASS.spice", CASES / "NMOS_PASS.toml", tmp_path, ("tt",), CASES / rules)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="corner 'nocorner' is not in"):
        fs.check("NMOS_PASS", CASES / "NMOS_PASS.spice", CASES / "NMOS_PASS.toml", tmp_path, ("nocorner",))


def test_missing_table_fails(tmp_path):
    solve("NMOS_PASS", tmp_path, ("tt",))
    with pytest.raises(fs.FullSwingError, match="NMOS_PASS: no DC table .*NMOS_PASS.ss.tsv"):
        fs.check("NMOS_PASS", CASES / "NMOS_PASS.spice", CASES / "NMOS_PASS.toml", tmp_path, ("tt", "ss"))


def test_failed_cell_leaves_no_report(tmp_path, capsys):
    stale = tmp_path / "GARBLED.txt"
    stale.write_text("worst A pass\n")
    status = fs.main(["GARBLED", "--extracted", str(tmp_path), "--cells-dir", str(CASES), "--corners", "tt",
                      "--out", str(tmp_path)])
    assert status == 1
    assert "error: GARBLED: cannot read the extracted netlist" in capsys.readouterr().out
    assert not stale.exists()


@pytest.mark.parametrize("word, value", [("2.5489e-16", 2.5489e-16), ("0.34p", 0.34e-12), ("1meg", 1e6),
                                         ("1MEG", 1e6), ("320", 320.0), (".5u", 0.5e-6)])
def test_values_with_scale_factors(word, value):
    assert netlists.value(word, "case") == pytest.approx(value)


@pytest.mark.parametrize("word", ["1kohm", "{w}", "1e", "", "2..5"])
def test_unreadable_values_fail(word):
    with pytest.raises(netlists.NetlistError, match="cannot read the value"):
        netlists.value(word, "case")


# OPERATING POINT
def test_transient_fallback_is_no_operating_point(tmp_path):
    with pytest.raises(spice.SimulationError, match="LEAKAGE_ONLY/tt/dc: Note: Transient op started in state A=0"):
        run_case("LEAKAGE_ONLY", tmp_path)


# OUTPUT LEVELS OF THE TIE CELLS
CORNERS = ("tt", "ss", "ff")


def solve_ties(cell, tmp_path):
    solve(cell, tmp_path, CORNERS)
    return fs.output_levels(cell, CASES / f"{cell}.spice", CASES / f"{cell}.toml", tmp_path, CORNERS)


@pytest.mark.parametrize("cell, output, level", [("HV_TIEHI", "HI", 1), ("HV_TIELO", "LO", 0)])
def test_tie_output_at_its_rail_at_every_corner(cell, output, level):
    readings = fs.output_levels(cell, EXTRACTED / f"{cell}.spice", ROOT / "cells" / f"{cell}.toml", TABLES,
                                CORNERS)
    assert sorted(reading.corner for reading in readings) == sorted(CORNERS)
    for reading in readings:
        assert (reading.output, reading.expected) == (output, level)
        assert reading.passes(), f"{cell} {output} at {reading.corner}: {reading.volts:.4f} V"
        assert reading.volts == pytest.approx(level * reading.vdd, abs=0.01 * reading.vdd)


def test_tie_levels_just_inside_the_bar_pass(tmp_path):
    readings = solve_ties("TIES_INSIDE", tmp_path)
    assert len(readings) == 6
    assert all(reading.passes() for reading in readings)
    tt = {reading.output: reading.volts for reading in readings if reading.corner == "tt"}
    assert tt == pytest.approx({"HI": 2.98, "LO": 0.32}, abs=1e-4)


def test_tie_levels_just_past_the_bar_fail(tmp_path):
    readings = solve_ties("TIES_PAST", tmp_path)
    assert len(readings) == 6
    assert not any(reading.passes() for reading in readings)
    assert {reading.corner for reading in readings} == set(CORNERS)


def test_tie_output_of_the_other_level_fails(tmp_path):
    readings = solve_ties("TIES_SWAPPED", tmp_path)
    assert not any(reading.passes() for reading in readings)
    assert all(reading.level > 0.9 for reading in readings)


def out_reading(output, volts, expected):
    return fs.OutputReading(output, (), "tt", 3.3, expected, volts)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_output_first_in_either_order(order):
    near, far = out_reading("HI", 3.2, 1), out_reading("LO", 0.4, 0)
    readings = [near, far] if order == 0 else [far, near]
    assert fs.worst_first(readings)[0] is far


def test_tie_missing_corner_table_fails(tmp_path):
    solve("TIES_INSIDE", tmp_path, ("tt", "ss"))
    with pytest.raises(fs.FullSwingError, match="TIES_INSIDE: no DC table .*TIES_INSIDE.ff.tsv"):
        fs.output_levels("TIES_INSIDE", CASES / "TIES_INSIDE.spice", CASES / "TIES_INSIDE.toml", tmp_path, CORNERS)


def test_tie_garbled_table_fails(tmp_path):
    solve("TIES_INSIDE", tmp_path, CORNERS)
    table = tmp_path / "TIES_INSIDE.ff.tsv"
    lines = table.read_text().splitlines()
    lines[-1] = lines[-1].rsplit("\t", 1)[0] + "\tnot-a-number"
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(fs.FullSwingError):
        fs.output_levels("TIES_INSIDE", CASES / "TIES_INSIDE.spice", CASES / "TIES_INSIDE.toml", tmp_path, CORNERS)

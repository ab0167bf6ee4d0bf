import re
from pathlib import Path

import pytest

from jigsaw import cell, compare, lef, logic, spice, synthesis

CASES = Path(__file__).parent / "cases" / "compare"
ROOT = Path(__file__).parent.parent
REPORT = CASES / "CMP42_X1_kit_sta.txt"


def bench_cell(key, name, vdd, netlist=CASES / "swapped_ports.spice"):
    return compare.Cell(key, name, vdd, ("A", "Y", "VDD", "VSS"), netlist, CASES / "no_size.lef",
                        f"{key}.spice", f"{key}.lef", f"{key} view")


OURS = bench_cell("hv", "HV_INV_X1", 3.3)
KIT = bench_cell("kit", "sg13g2_inv_1", 1.2)
PAIR = compare.Pair("fo4", cell.read_spec("HV_INV_X1"), OURS, KIT)

RESULTS = {
    "hv_ileak_a0": 1e-13, "hv_ileak_a1": 3e-13, "hv_tplh": 135e-12, "hv_tphl": 125e-12,
    "hv_qrise": 19.8e-15, "hv_qfall": -19.8e-15,
    "kit_ileak_a0": 34e-12, "kit_ileak_a1": 45e-12, "kit_tplh": 70e-12, "kit_tphl": 69e-12,
    "kit_qrise": 4.5e-15, "kit_qfall": -4.5e-15,
}

# HV_AND2_X1 with its A arcs slower than its B arcs
AND2 = compare.Pair("load", cell.read_spec("HV_AND2_X1"), OURS, KIT)
AND2_RESULTS = {
    **{f"hv_ileak_{state}": 3e-13 for state in ("a0_b0", "a0_b1", "a1_b0", "a1_b1")},
    "hv_tplh_a": 150e-12, "hv_tphl_a": 190e-12, "hv_qrise_a": 20e-15, "hv_qfall_a": -20e-15,
    "hv_tplh_b": 140e-12, "hv_tphl_b": 170e-12, "hv_qrise_b": 19e-15, "hv_qfall_b": -19e-15,
}


# LEF
def test_our_lef_size():
    width, height = lef.read_size(ROOT / "lef" / "HV_INV_X1.lef", "HV_INV_X1")
    assert (width, height) == (1.92, 9.24)
    assert width * height == pytest.approx(17.7408, abs=1e-6)


@pytest.mark.parametrize("case, macro, message", [
    ("no_size", "HV_INV_X1", "has no SIZE line"),
    ("size_elsewhere", "HV_INV_X1", "has no SIZE line"),
    ("bad_size", "HV_INV_X1", "unreadable SIZE line"),
    ("no_size", "sg13g2_inv_1", "has no MACRO sg13g2_inv_1"),
])
def test_bad_lef_fails(case, macro, message):
    with pytest.raises(lef.LefError, match=message):
        lef.read_size(CASES / f"{case}.lef", macro)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read LEF"):
        lef.read_size(tmp_path / "nothing.lef", "HV_INV_X1")


# NETLISTS
def test_port_order_is_checked():
    with pytest.raises(compare.CompareError, match="has ports Y A VDD VSS"):
        compare.check_netlist(OURS)


def test_missing_netlist_names_the_extraction(tmp_path):
    with pytest.raises(compare.CompareError, match="signoff extract"):
        compare.check_netlist(bench_cell("hv", "HV_INV_X1", 3.3, tmp_path / "HV_INV_X1.spice"))


# RESULTS
def test_garbled_results_fail():
    names = sum(compare.result_names(PAIR, OURS) + compare.result_names(PAIR, KIT), [])
    with pytest.raises(spice.SimulationError, match="unparsed result line 5"):
        spice.parse_results((CASES / "garbled_results.txt").read_text(), "compare", names)


def test_missing_result_fails():
    results = dict(RESULTS)
    del results["kit_qfall"]
    with pytest.raises(compare.CompareError, match="no result kit_qfall"):
        compare.figures(results, PAIR, KIT, 5.4432)


def test_negative_delay_fails():
    with pytest.raises(compare.CompareError, match="FO4 delay, Y rising is -1"):
        compare.figures(dict(RESULTS, hv_tplh=-1e-12), PAIR, OURS, 14.5152)


def test_figures_in_table_units():
    found = compare.figures(RESULTS, PAIR, OURS, 14.5152)
    assert found["fo4_mean"] == pytest.approx(130.0)
    assert found["cin_rise"] == pytest.approx(6.0)
    assert found["cin_fall"] == pytest.approx(6.0)
    assert found["leak_a1"] == pytest.approx(0.99)


def swapped(results):
    """The results with the A and B arcs exchanged."""
    return {re.sub(r"_(a|b)$", lambda match: "_b" if match.group(1) == "a" else "_a", name): value
            for name, value in results.items()}


@pytest.mark.parametrize("results, pin", [(AND2_RESULTS, "A"), (swapped(AND2_RESULTS), "B")])
def test_worst_delay_of_unequal_arcs_both_ways(results, pin):
    found = compare.figures(results, AND2, OURS, 39.9168)
    assert found["delay_worst"] == pytest.approx(190.0)
    assert found[f"delay_fall_{pin}"] == pytest.approx(190.0)
    assert found["cin_rise_B" if pin == "A" else "cin_rise_A"] == pytest.approx(19 / 3.3)


def tie_pair(name):
    return compare.Pair("tie", cell.read_spec(name), OURS, KIT)


@pytest.mark.parametrize("name, level, passes", [
    ("HV_TIEHI", 2.971, True), ("HV_TIEHI", 2.969, False), ("HV_TIELO", 0.329, True), ("HV_TIELO", 0.331, False),
])
def test_tie_level_just_inside_and_past_the_bar(name, level, passes):
    results = {"hv_ileak_dc": 1e-18, "hv_level": level}
    if passes:
        assert compare.figures(results, tie_pair(name), OURS, 31.0464)["level"] == level
    else:
        with pytest.raises(compare.CompareError, match="more than 10% of VDD"):
            compare.figures(results, tie_pair(name), OURS, 31.0464)


@pytest.mark.parametrize("current, leakage", [(-0.9e-15, 0.0), (0.9e-15, 0.0), (1.1e-15, 1.1e-15 * 3.3e12)])
def test_tie_leakage_under_the_resolution_is_zero(current, leakage):
    found = compare.figures({"hv_ileak_dc": current, "hv_level": 3.3}, tie_pair("HV_TIEHI"), OURS, 31.0464)
    assert found["leak_dc"] == pytest.approx(leakage, abs=0)


def test_tie_current_back_into_vdd_fails():
    with pytest.raises(compare.CompareError, match="HV_INV_X1: -1.1e-15 A flows back into VDD"):
        compare.figures({"hv_ileak_dc": -1.1e-15, "hv_level": 3.3}, tie_pair("HV_TIEHI"), OURS, 31.0464)


@pytest.mark.parametrize("value, text", [
    (14.5152, "14.5"), (5.4432, "5.44"), (0.3931, "0.393"), (1234.5, "1230"), (9.996, "10.0"), (0.1, "0.100"),
])
def test_three_significant_digits(value, text):
    assert compare.significant(value) == text


# DOCUMENT
def test_document_has_every_figure_and_the_command():
    measured = {"hv": compare.figures(RESULTS, PAIR, OURS, 14.5152), "kit": compare.figures(RESULTS, PAIR, KIT, 5.4432)}
    text = compare.document(PAIR, measured, "ngspice-45", generated=True)
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines() if line.startswith("| ")}
    for key, label, unit in compare.figure_list(PAIR):
        mine, kit = measured["hv"][key], measured["kit"][key]
        expected = [compare.significant(mine), compare.significant(kit), compare.significant(mine / kit)]
        assert rows[f"{label} ({unit})"] == expected
    assert rows["area (um2)"] == ["14.5", "5.44", "2.67"]
    assert rows["command"] == ["`make compare`"]
    assert rows["simulator"] == ["ngspice-45, one thread"]
    assert "generated by `make compare` (jigsaw/compare.py)" in text.splitlines()[2]


# DECKS
def deck_lines(name):
    return compare.deck(compare.pair(name)).splitlines()


@pytest.mark.parametrize("name, edges", [("HV_INV_X1", ("fall", "rise")), ("HV_BUF_X2", ("rise", "fall"))])
def test_chain_measures_follow_the_sense(name, edges):
    rising, falling = edges
    lines = deck_lines(name)
    assert f"  meas tran hv_tplh trig v(hv_pin) val=1.65 {rising}=1 targ v(hv_n3) val=1.65 rise=1" in lines
    assert f"  meas tran hv_tphl trig v(hv_pin) val=1.65 {falling}=1 targ v(hv_n3) val=1.65 fall=1" in lines
    assert "Vhv_pin hv_n2 hv_pin 0" in lines


def test_and2_copies_hold_the_other_input_high():
    lines = deck_lines("HV_AND2_X1")
    assert "X0 x a b vdd vss sg13g2_and2_1" in lines
    assert "Xhv_a hv_a_pin hv_vdd hv_a_out hv_vdd 0 hv_cell" in lines
    assert "Xkit_b kit_vdd kit_b_pin kit_b_out kit_vdd 0 kit_cell" in lines
    assert "Ckit_a kit_a_out 0 1e-14" in lines
    # 0.1 ns from 20 % to 80 % is 166.7 ps from 0 to 100 %
    assert "Vhv_a_in hv_a_in 0 PULSE(0 3.3 2e-10 1.66667e-10 1.66667e-10 1.5e-09 3.33333e-09)" in lines
    assert "  meas tran kit_tphl_b trig v(kit_b_pin) val=0.6 fall=1 targ v(kit_b_out) val=0.6 fall=1" in lines
    assert sum(line.startswith("Xhv_leak_") for line in lines) == 4


def test_tie_deck_has_no_transient():
    lines = deck_lines("HV_TIELO")
    assert "X0 lo vdd vss sg13g2_tielo" in lines
    assert "  let kit_level = v(kit_lo_dc)" in lines
    assert not any(line.startswith("  tran") or "meas" in line for line in lines)


def test_cell_without_a_kit_cell_fails():
    with pytest.raises(compare.CompareError, match="HV_FILL has no kit cell"):
        compare.pair("HV_FILL")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="kit 'ihp-sg13g2' is not installed"):
        compare.pair("HV_BUF_X2", pdk_root=tmp_path / "nokit")


# BENCHES AND DOCUMENT
@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """The run folder and the document of one make compare, which simulates every pair once."""
    folder = tmp_path_factory.mktemp("compare")
    # one ngspice run at a time, as the test workers take one core each
    assert compare.main(["--out", str(folder / "run"), "--doc", str(folder / "compare.md"), "--workers", "1"]) == 0
    return folder / "run", (folder / "compare.md").read_text()


def kit_figures(run, name, area):
    found = compare.pair(name)
    results = spice.parse_results((run / name / spice.RESULTS).read_text(), "bench")
    return compare.figures(results, found, found.theirs, area)


def test_inverter_bench(compared):
    run, text = compared
    kit = kit_figures(run, "HV_INV_X1", 5.4432)

    # The kit's Liberty (typ 1.20 V, 25 C) gives 64 ps for sg13g2_inv_1 at four of its own
    # input capacitances and the slews of this chain.
    assert kit["fo4_mean"] == pytest.approx(64, rel=0.25)
    for _, label, unit in compare.figure_list(compare.pair("HV_INV_X1")):
        assert f"| {label} ({unit}) |" in text


def test_and2_bench_against_both_liberties(compared):
    run, _ = compared
    found = compare.pair("HV_AND2_X1")
    results = spice.parse_results((run / "HV_AND2_X1" / spice.RESULTS).read_text(), "bench")
    sides = ((found.ours, 39.9168, compare.our_liberty("tt"), 0.02),
             (found.theirs, 9.072, compare.kit_liberty("typ"), 0.05))

    # Every delay is taken at 0.1 ns and 10 fF. Our tables come from the same extracted netlist, while
    # the kit's are 1 % to 3 % slower than its schematic netlist, which has no parasitics.
    for cell, area, path, tolerance in sides:
        measured = compare.figures(results, found, cell, area)
        liberty = synthesis.read_liberty(path)
        for pin in ("A", "B"):
            for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
                expected = table_delay(liberty, cell.name, output="X", related=pin, kinds=(table,)) * 1e3
                assert measured[f"delay_{edge}_{pin}"] == pytest.approx(expected, rel=tolerance), (cell.name, pin, edge)


@pytest.mark.parametrize("name, ours, kit", [
    ("HV_INV_X1", (1.92, 9.24), (1.44, 3.78)), ("HV_AND2_X1", (4.32, 9.24), (2.4, 3.78)),
    ("HV_BUF_X2", (3.84, 9.24), (2.4, 3.78)), ("HV_TIEHI", (3.36, 9.24), (1.92, 3.78)),
    ("HV_TIELO", (2.88, 9.24), (1.92, 3.78)),
])
def test_area_rows_against_the_sizes(compared, name, ours, kit):
    _, text = compared
    section = text.split(f"# {name} against ", 1)[1].split("\n# ", 1)[0]
    row = f"| area (um2) | {compare.significant(ours[0] * ours[1])} | {compare.significant(kit[0] * kit[1])} |"
    assert row in section


def test_tie_sections(compared):
    _, text = compared
    for name, row in (("HV_TIEHI", "| HI level at DC (V) | 3.30 | 1.20 | - |"),
                      ("HV_TIELO", "| LO level at DC (V) | 0 | ")):
        section = text.split(f"# {name} against ", 1)[1].split("\n# ", 1)[0]
        assert row in section
        assert f"{name} has no input, so there is no delay and no input capacitance" in section
        assert "delay" not in section.split("## Method")[0]


def test_document_is_current(compared):
    _, text = compared
    for name in compare.COUNTERS:
        assert f"## {name}" in text
    for name, (kit, _, _) in compare.PAIRS.items():
        assert f"# {name} against {kit}\n" in text
    assert text == (ROOT / "doc" / "compare.md").read_text(), "doc/compare.md is not the output of this run; run make compare"


# COUNTERS: VERILOG
def test_function_module_text():
    spec = cell.read_spec("CMP42_X1")
    assert synthesis.function_module(spec, "CMP42_X1_kit", "the test") == (
        "// CMP42_X1 functions from its [logic] table, written by the test.\n"
        "module CMP42_X1_kit (X1, X2, X3, X4, CI, S, CA, CO);\n"
        "  input X1;\n  input X2;\n  input X3;\n  input X4;\n  input CI;\n"
        "  output S;\n  output CA;\n  output CO;\n"
        "\n"
        "  assign S = ((((X1 ^ X2) ^ X3) ^ X4) ^ CI);\n"
        "  assign CA = (((((X1 ^ X2) ^ X3) ^ X4) & CI) | (~(((X1 ^ X2) ^ X3) ^ X4) & X4));\n"
        "  assign CO = (((X1 ^ X2) & X3) | (~(X1 ^ X2) & X1));\n"
        "endmodule\n"
    )


@pytest.mark.parametrize("name", compare.COUNTERS)
def test_function_module_in_every_state(name):
    # Python's ~, &, ^ and | bind in the same order as Verilog's, and bit 0 of the result is the output.
    spec = cell.read_spec(name)
    assigns = dict(re.findall(r"^  assign (\w+) = (.+);$", synthesis.function_module(spec, "top", "the test"), re.M))
    assert sorted(assigns) == sorted(spec.outputs)
    for state in logic.states(spec.inputs):
        for output, text in assigns.items():
            assert eval(text, {}, dict(state)) & 1 == spec.functions[output](state), (output, state)


def test_instance_module_connects_every_port():
    spec = cell.read_spec("HV_INV_X1")
    text = synthesis.instance_module(spec, "HV_INV_X1_ours", "the test")
    assert "  HV_INV_X1 ours (.A(A), .Y(Y));\n" in text
    assert "module HV_INV_X1_ours (A, Y);" in text


# COUNTERS: OPENSTA REPORT
def paths_of(text):
    """The report split into its head (version and units) and one block a path."""
    head, *blocks = re.split(r"(?m)^(?=Startpoint: )", text)
    return head, blocks


def test_saved_report():
    timing = synthesis.parse_report(REPORT.read_text(), ["S", "CA", "CO"])
    assert timing.arrivals == {"S": 0.5536, "CA": 0.5355, "CO": 0.3071}
    assert (timing.worst, timing.start, timing.end) == (0.5536, "X1", "S")
    assert timing.version == "OpenSTA 3.1.0"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_report_worst_in_any_order(order):
    head, blocks = paths_of(REPORT.read_text())
    timing = synthesis.parse_report(head + "".join(blocks[index] for index in order), ["S", "CA", "CO"])
    assert (timing.worst, timing.end) == (0.5536, "S")


def test_report_worst_of_two_unequal_paths_both_ways():
    head, blocks = paths_of(REPORT.read_text())
    slower = blocks[2].replace("0.3071", "0.6071").replace("0.1496", "0.4496")   # CO now worst
    for text in (head + blocks[0] + slower, head + slower + blocks[0]):
        timing = synthesis.parse_report(text, ["S", "CO"])
        assert (timing.worst, timing.end) == (0.6071, "CO")


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "no OpenSTA version line"),
    (lambda text: paths_of(text)[0], "paths end at no output"),
    (lambda text: garble(text, "0.5536   data arrival time", "0.55x6   data arrival time"), "unparsed line 27"),
    (lambda text: garble(text, " time 1ns", " time 1ps"), "report units are time 1ps"),
    (lambda text: garble(text, "0.1386    0.5536 ^ _13_/Y", "0.2386    0.5536 ^ _13_/Y"), "do not add up"),
    (lambda text: garble(text, "(output port)", "(register)"), "does not end at an output port"),
    (lambda text: text + "Warning: something else\n", "unparsed line"),
    (lambda text: text + "No paths found.\n", "an output has no path"),
    (lambda text: text.rsplit("             0.3071   data arrival time", 1)[0], "has no data arrival time"),
])
def test_bad_report_fails(change, message):
    with pytest.raises(synthesis.SynthesisError, match=re.escape(message)):
        synthesis.parse_report(change(REPORT.read_text()), ["S", "CA", "CO"])


@pytest.mark.parametrize("increment, passes", [("0.1392", True), ("0.1393", False)])
def test_report_increments_just_inside_and_past_rounding(increment, passes):
    # The 11 rounded increments of the S path may miss its arrival by 0.55 ps. They add up to 0.1 ps
    # short of it in the saved report, so 0.5 ps over is inside and 0.6 ps over is past.
    text = garble(REPORT.read_text(), "0.1386    0.5536 ^ _13_/Y", f"{increment}    0.5536 ^ _13_/Y")
    if passes:
        assert synthesis.parse_report(text, ["S", "CA", "CO"]).worst == 0.5536
    else:
        with pytest.raises(synthesis.SynthesisError, match="do not add up"):
            synthesis.parse_report(text, ["S", "CA", "CO"])


def test_report_with_a_path_too_many_fails():
    head, blocks = paths_of(REPORT.read_text())
    with pytest.raises(synthesis.SynthesisError, match="second path to S"):
        synthesis.parse_report(head + "".join(blocks) + blocks[0], ["S", "CA", "CO"])
    with pytest.raises(synthesis.SynthesisError, match="expected CA, CO, S, Yo"):
        synthesis.parse_report(REPORT.read_text(), ["S", "CA", "CO", "Yo"])


# COUNTERS: LIBERTY AND LEAKAGE
def hot_copy(tmp_path):
    """tiny.lib with its leakage in uW, as a slow or ss Liberty with 1000 times the leakage."""
    path = tmp_path / "tiny_hot.lib"
    path.write_text(garble((CASES / "tiny.lib").read_text(), 'leakage_power_unit : "1nW"', 'leakage_power_unit : "1uW"'))
    return synthesis.read_liberty(path)


def test_leakage_sum_against_hand_sum(tmp_path):
    tiny = synthesis.read_liberty(CASES / "tiny.lib")
    counts = {"tiny_inv": 2, "tiny_nand2": 3, "tiny_nor2": 1}
    assert synthesis.leakage_sum(tiny, counts) == pytest.approx(2 * 1500 + 3 * 2250 + 2750)     # 1.5, 2.25, 2.75 nW
    assert synthesis.leakage_sum(hot_copy(tmp_path), counts) == pytest.approx(12.5e6)             # in uW
    kit = synthesis.read_liberty(compare.kit_liberty("typ"))
    assert synthesis.leakage_sum(kit, {"sg13g2_inv_1": 2}) == pytest.approx(2 * 63.0032)            # 1pW


@pytest.mark.parametrize("old, new, message", [
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1kW"', "leakage_power_unit is '1kW'"),
    ("cell_leakage_power : 1.5;", "cell_leakage_power : 0;", "cell_leakage_power 0, expected above 0"),
    ("cell_leakage_power : 1.5;", "", "has no cell_leakage_power attributes"),
    ("cell_leakage_power : 1.5;", "cell_leakage_power : 1.5;\n    cell_leakage_power : 2;", "has 2 cell_leakage_power"),
    ("cell_leakage_power : 1.5;", "cell_leakage_power : 1.5.0;", "'1.5.0' is not a number"),
    ("    pin (A) {\n      direction : input;\n      capacitance : 2;\n    }\n    pin (Y)", "    pin (A) {\n    pin (Y)",
     "is not closed"),
])
def test_bad_liberty_fails(tmp_path, old, new, message):
    path = tmp_path / "tiny.lib"
    path.write_text(garble((CASES / "tiny.lib").read_text(), old, new))
    with pytest.raises(synthesis.SynthesisError, match=re.escape(message)):
        synthesis.leakage_sum(synthesis.read_liberty(path), {"tiny_buf": 1, "tiny_inv": 1})


def test_missing_liberty_and_cell_fail(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="cannot read Liberty"):
        synthesis.read_liberty(tmp_path / "none.lib")
    with pytest.raises(synthesis.SynthesisError, match="cell tiny_xor3 is not in .*tiny.lib"):
        synthesis.leakage_sum(synthesis.read_liberty(CASES / "tiny.lib"), {"tiny_inv": 1, "tiny_xor3": 1})


def test_our_cell_missing_from_our_liberty_is_named(tmp_path):
    tiny = synthesis.read_liberty(CASES / "tiny.lib")
    found = compare.Sources(tiny, tiny, tiny, tiny, lef=ROOT / "lef", cells=ROOT / "cells")
    kit = compare.kit_side("HV_INV_X1", tmp_path / "HV_INV_X1", found)
    with pytest.raises(compare.CompareError, match=r"HV_INV_X1 is not in our Liberty \S*tiny.lib"):
        compare.our_side("HV_INV_X1", tmp_path / "HV_INV_X1", found, kit)


# COUNTERS: TOOL RUNS
def test_missing_tool_fails(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="nokit-yosys is not on PATH"):
        synthesis.run_tool(["nokit-yosys", "-V"], tmp_path, "tool.log")


def test_failed_tool_quotes_its_log(tmp_path):
    (tmp_path / "bad.tcl").write_text("read_liberty nokit.lib\n")
    with pytest.raises(synthesis.SynthesisError, match=r"sta exit 1 (.|\n)*cannot read file nokit.lib"):
        synthesis.run_tool(["sta", "-no_init", "-no_splash", "-exit", "bad.tcl"], tmp_path, "sta.log")


def test_tool_past_its_time_fails(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="ran past 0.5 s"):
        synthesis.run_tool(["sleep", "5"], tmp_path, "sleep.log", timeout=0.5)


@pytest.mark.parametrize("text, message", [
    ("{", "unreadable stat"),
    ('{"modules": {"\\\\top": {"area": 3, "num_cells": 2, "num_cells_by_type": {"tiny_inv": 1}}}}', "do not add up"),
    ('{"modules": {"\\\\top": {"area": 0, "num_cells": 1, "num_cells_by_type": {"tiny_inv": 1}}}}', "area is 0"),
    ('{"modules": {"\\\\other": {"area": 2, "num_cells": 1, "num_cells_by_type": {"tiny_inv": 1}}}}', "unreadable stat"),
])
def test_bad_stat_fails(text, message):
    with pytest.raises(synthesis.SynthesisError, match=message):
        synthesis.parse_stat(text, "top", "stat.json")


# COUNTERS: WHOLE PATH
def test_whole_path_on_tiny_liberty(tmp_path):
    tiny, hot = synthesis.read_liberty(CASES / "tiny.lib"), hot_copy(tmp_path)
    found = compare.Sources(tiny, hot, tiny, hot, lef=CASES, cells=CASES / "cells")
    folder = tmp_path / "TINY_XOR2"
    kit = compare.kit_side("TINY_XOR2", folder, found)
    ours = compare.our_side("TINY_XOR2", folder, found, kit)

    # XOR as NOR(NOR(A, B), INV(NAND(A, B))). Every gate is 19 ps + 1 ps/fF, with 2 fF a gate input
    # and 10 fF on Y, so the worst path NAND, INV, NOR takes 21 + 21 + 29 ps.
    assert kit.mapped.cells == {"tiny_inv": 1, "tiny_nand2": 1, "tiny_nor2": 2}
    assert kit.figures == pytest.approx({"area": 2 + 3 + 2 * 3, "delay": 0.071,
                                         "leak_tt": 1500 + 2250 + 2 * 2750, "leak_ss": 1e3 * (1500 + 2250 + 2 * 2750)})
    # TINY_XOR2 from B rising is 45 ps at 100 ps and 10 fF, and A is never slower than 40 ps.
    assert ours.figures == pytest.approx({"area": 6.0, "delay": 0.045, "leak_tt": 4000, "leak_ss": 4e6})
    assert (ours.timing.start, ours.timing.end) == ("B", "Y")
    for run, files in (("synthesis", ("function.v", "synth.ys", "yosys.log", "netlist.v")),
                       ("kit_timing", ("netlist.v", "timing.tcl", "sta.log")),
                       ("our_timing", ("netlist.v", "timing.tcl", "sta.log"))):
        for name in files:
            assert (folder / run / name).stat().st_size > 0, f"{run}/{name}"

    text = compare.counter_document({"TINY_XOR2": ours}, found)
    assert "| area (um2) | 6.00 | 11.0 | 0.545 |" in text
    assert "| worst delay, tt and typ (ns) | 0.0450 | 0.0710 | 0.634 |" in text
    assert "| leakage, ss and slow (pW) | 4000000 | 9250000 | 0.432 |" in text
    assert "| tiny_nor2 | 2 |" in text and "| cells | 4 |" in text
    assert "(1nW or 1uW)" in text


def leakage_in(path, cell):
    """cell_leakage_power of a cell, found by a plain text search of its Liberty."""
    text = Path(path).read_text()
    body = text[text.index(f"cell ({cell})"):]
    return float(re.search(r"cell_leakage_power : ([-0-9.eE+]+);", body).group(1))


def test_whole_path_on_our_inverter(tmp_path):
    found = compare.sources()
    folder = tmp_path / "HV_INV_X1"
    kit = compare.kit_side("HV_INV_X1", folder, found)
    ours = compare.our_side("HV_INV_X1", folder, found, kit)

    # cell_leakage_power of sg13g2_inv_1 in the kit's typ and slow Liberty, and of HV_INV_X1 in lib/
    assert kit.mapped.cells == {"sg13g2_inv_1": 1}
    assert kit.figures["area"] == pytest.approx(5.4432)
    assert (kit.figures["leak_tt"], kit.figures["leak_ss"]) == pytest.approx((63.0032, 306.521))
    assert (ours.figures["leak_tt"], ours.figures["leak_ss"]) == pytest.approx(
        (leakage_in(found.ours_tt.path, "HV_INV_X1"), leakage_in(found.ours_ss.path, "HV_INV_X1")))
    assert ours.figures["area"] == pytest.approx(1.92 * 9.24)

    # A single cell's delay is its slower table, read by hand at 0.1 ns and 10 fF.
    assert kit.figures["delay"] == pytest.approx(table_delay(found.kit_typ, "sg13g2_inv_1"), abs=1e-4)
    assert ours.figures["delay"] == pytest.approx(table_delay(found.ours_tt, "HV_INV_X1"), abs=1e-4)


def table_delay(library, name, slew=0.1, load=0.01, output="Y", related=None, kinds=("cell_rise", "cell_fall")):
    """The largest of the delay tables to an output, interpolated linearly on both axes."""
    pin = next(group for group in library.cells[name].groups if group.kind == "pin" and group.args == [output])
    found = []
    for timing in (group for group in pin.groups if group.kind == "timing"):
        if related and timing.simple.get("related_pin") != [related]:
            continue
        for table in (group for group in timing.groups if group.kind in kinds):
            slews, loads = ([float(value) for value in table.complex[index][0].split(",")]
                            for index in ("index_1", "index_2"))
            values = [[float(value) for value in row.split(",")] for row in table.complex["values"]]
            i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
            j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
            a, b = (slew - slews[i]) / (slews[i + 1] - slews[i]), (load - loads[j]) / (loads[j + 1] - loads[j])
            found.append((1 - a) * (1 - b) * values[i][j] + a * (1 - b) * values[i + 1][j]
                         + (1 - a) * b * values[i][j + 1] + a * b * values[i + 1][j + 1])
    assert len(found) == len(kinds), f"{name}: {len(found)} delay tables to {output}"
    return max(found)


def test_kit_delay_against_a_virtual_clock(tmp_path):
    found = compare.sources()
    kit = compare.kit_side("CMP42_X1", tmp_path / "CMP42_X1", found)

    # The same netlist timed as constrained paths: the worst slack to a 10 ns virtual clock with
    # zero input and output delays is 10 ns less the worst arrival.
    folder = tmp_path / "virtual"
    folder.mkdir()
    (folder / "netlist.v").write_text(kit.mapped.netlist.read_text())
    (folder / "clocked.tcl").write_text("\n".join([
        f"read_liberty {found.kit_typ.path}",
        "read_verilog netlist.v",
        "link_design CMP42_X1_kit",
        "set_cmd_units -time ns -capacitance pF",
        "set_input_transition 0.1 [all_inputs]",
        "set_load 0.01 [all_outputs]",
        "create_clock -name virtual -period 10",
        "set_input_delay 0 -clock virtual [all_inputs]",
        "set_output_delay 0 -clock virtual [all_outputs]",
        "report_worst_slack -max -digits 4",
    ]) + "\n")
    log = synthesis.run_tool(["sta", "-no_init", "-no_splash", "-exit", "clocked.tcl"], folder, "sta.log")
    slack = re.fullmatch(r"worst slack max (\S+)\n", log)
    assert slack, log
    assert 10 - float(slack.group(1)) == pytest.approx(kit.figures["delay"], rel=0.01)
    assert 0.2 < kit.figures["delay"] < 2.0


TIE_CELL = """  cell (tiny_tiehi) {
    area : 4;
    cell_leakage_power : LEAK;
    pin (HI) {
      direction : output;
      function : "1";
    }
  }
}
"""


def with_tie(tmp_path, leakage):
    text = (CASES / "tiny.lib").read_text().rstrip()
    assert text.endswith("}")
    path = tmp_path / "tiny_tie.lib"
    path.write_text(text[:-1] + TIE_CELL.replace("LEAK", leakage))
    return synthesis.read_liberty(path)


def test_cell_with_no_input_may_leak_nothing(tmp_path):
    tiny = with_tie(tmp_path, "0")
    assert synthesis.leakage_sum(tiny, {"tiny_tiehi": 2, "tiny_inv": 1}) == pytest.approx(1500)
    with pytest.raises(synthesis.SynthesisError, match="tiny_tiehi .* cell_leakage_power -0.001, expected above 0"):
        synthesis.leakage_sum(with_tie(tmp_path, "-0.001"), {"tiny_tiehi": 1})
    path = tmp_path / "tiny_inv_zero.lib"
    path.write_text(garble((CASES / "tiny.lib").read_text(), "cell_leakage_power : 1.5;", "cell_leakage_power : 0;"))
    with pytest.raises(synthesis.SynthesisError, match="tiny_inv .* cell_leakage_power 0, expected above 0"):
        synthesis.leakage_sum(synthesis.read_liberty(path), {"tiny_inv": 1})

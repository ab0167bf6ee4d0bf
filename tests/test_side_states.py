import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from jigsaw import characterise, dc, liberty, logic, spice, verilog

CASES = Path(__file__).parent / "cases" / "char"
AREA = 20.0                        # um2, XOR2 has no layout
OTHER = {"A": "B", "B": "A"}


@dataclass
class Run:
    spec: characterise.CellSpec
    cell: liberty.Cell
    delays: dict                   # SideState -> (rise, fall) ns, as handed to logic.choose
    folder: Path


# XOR2 CHARACTERISATION
@pytest.fixture(scope="module")
def xor2(tmp_path_factory):
    spec = characterise.read_spec("XOR2", CASES)
    folder = tmp_path_factory.mktemp("char")
    dc.solve([spec], CASES, [spice.corner("tt")], folder / "dc", len(os.sched_getaffinity(0)))
    delays = {}
    choose = logic.choose

    def recording(by_state, tolerance):
        delays.update(by_state)
        return choose(by_state, tolerance)

    with pytest.MonkeyPatch.context() as patch:
        # The grid is shrunk for run time and is not the library's setting. It converges at
        # 3 x 3 with a worst error ratio of 0.33 against the widened allowance.
        patch.setattr(characterise, "SLEW_NS", (0.05, 0.8))
        patch.setattr(characterise, "LOAD_PF", (0.002, 0.05))
        patch.setattr(characterise, "START_POINTS", 3)
        patch.setattr(characterise, "GRID_ERROR_PCT", 20.0)
        patch.setattr(logic, "choose", recording)
        cells, _ = characterise.characterise_cell(spec, CASES / "XOR2.spice", AREA, [spice.corner("tt")], folder,
                                                  len(os.sched_getaffinity(0)), folder / "jobs.txt", lambda message: None,
                                                  folder / "dc")
    return Run(spec, cells["tt"], delays, folder)


def timings(cell, pin):
    output = next(p for p in cell.pins if p.name == "Y")
    return [timing for timing in output.timings if timing.related_pin == pin]


def middle(table):
    return table.values[len(table.index_1) // 2][len(table.index_2) // 2]


def test_xor2_side_states():
    arcs = characterise.arcs_of(characterise.read_spec("XOR2", CASES))
    assert sorted(arcs) == [("A", "Y"), ("B", "Y")]
    for (pin, _), states in arcs.items():
        other = OTHER[pin]
        assert {(state.sense, logic.when([state])) for state in states} == {
            ("positive_unate", f"!{other}"), ("negative_unate", other)}


def test_xor2_side_delays_differ(xor2):
    arcs = characterise.arcs_of(xor2.spec)
    for (pin, _), states in arcs.items():
        assert set(states) <= set(xor2.delays), f"{pin}: side states not measured"
        slow = next(state for state in states if state.sense == "positive_unate")
        fast = next(state for state in states if state.sense == "negative_unate")
        assert (1 - characterise.CLASS_TOLERANCE) * max(xor2.delays[slow]) > max(xor2.delays[fast])


@pytest.mark.parametrize("pin", ["A", "B"])
def test_xor2_when_groups(xor2, pin):
    other = OTHER[pin]
    found = timings(xor2.cell, pin)
    assert sorted((timing.sense, timing.when) for timing in found) == [
        ("negative_unate", other), ("positive_unate", f"!{other}")]


@pytest.mark.parametrize("pin", ["A", "B"])
def test_xor2_tables_from_their_state(xor2, pin):
    # the probe point of the class sweep is the middle entry of the 3 x 3 grid
    states = {logic.when([state]): state for state in characterise.arcs_of(xor2.spec)[(pin, "Y")]}
    for timing in timings(xor2.cell, pin):
        rise, fall = xor2.delays[states[timing.when]]
        assert middle(timing.tables["cell_rise"]) == pytest.approx(rise, abs=characterise.GRID_ERROR_PS / 1000)
        assert middle(timing.tables["cell_fall"]) == pytest.approx(fall, abs=characterise.GRID_ERROR_PS / 1000)


# VIEWS
def test_xor2_liberty(xor2):
    corner = spice.corner("tt")
    text = liberty.write(liberty.Library("xor2_tt", corner.vdd, corner.temp, corner.process, [xor2.cell]))
    for pin, other in OTHER.items():
        for sense, when in (("positive_unate", f"!{other}"), ("negative_unate", other)):
            pattern = (rf'related_pin : "{pin}";\s*timing_sense : {sense};\s*timing_type : combinational;'
                       rf'\s*when : "{re.escape(when)}";')
            assert re.search(pattern, text), f"no {sense} timing from {pin} when {when}"

    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = xor2.folder / "xor2_tt.lib"
    path.write_text(text)
    script = xor2.folder / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nreport_lib_cell xor2_tt/XOR2\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line], output
    assert "when !B" in output and "when B" in output, output


def test_xor2_verilog(xor2):
    text = verilog.module(xor2.spec, xor2.cell)
    for pin, other in OTHER.items():
        assert f"if (~{other}) ({pin} => Y)" in text
        assert f"if ({other}) ({pin} => Y)" in text


# CLASS CHOICE
FUNCTION = logic.Expression("A&(B|C)")
ONE, TWO, BOTH = logic.side_states(FUNCTION, ["A", "B", "C"], "A")     # B C = 01, 10, 11


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_slowest(reverse):
    delays = {ONE: (0.100, 0.098), TWO: (0.104, 0.101)}
    if reverse:
        delays = dict(reversed(delays.items()))
    classes = logic.choose(delays)
    assert len(classes) == 1
    assert classes[0].slowest_rise == TWO and classes[0].slowest_fall == TWO
    assert classes[0].condition == "(!B&C)|(B&!C)"


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_leads_with_slowest(reverse):
    delays = {ONE: (0.100, 0.090), TWO: (0.200, 0.180)}
    if reverse:
        delays = dict(reversed(delays.items()))
    classes = logic.choose(delays)
    assert [klass.states for klass in classes] == [[TWO], [ONE]]


def test_choose_tolerance():
    classes = logic.choose({ONE: (0.100, 0.095), TWO: (0.091, 0.090), BOTH: (0.089, 0.085)})
    assert [klass.states for klass in classes] == [[ONE, TWO], [BOTH]]
    assert [klass.condition for klass in classes] == ["(!B&C)|(B&!C)", "B&C"]


def test_choose_rise_and_fall_from_different_states():
    classes = logic.choose({ONE: (0.100, 0.080), TWO: (0.085, 0.097)})
    assert len(classes) == 1
    assert classes[0].slowest_rise == ONE
    assert classes[0].slowest_fall == TWO


@pytest.mark.parametrize("delays", [
    {},
    {ONE: (float("nan"), 0.1)},
    {ONE: (0.1, 0.1), TWO: (0.1, float("nan"))},
])
def test_choose_bad_input(delays):
    with pytest.raises(logic.LogicError):
        logic.choose(delays)


# EXPRESSIONS
def truth(text, names):
    function = logic.Expression(text)
    return [function(state) for state in logic.states(names)]


def test_xor():
    assert truth("A^B", ["A", "B"]) == [0, 1, 1, 0]


def test_nand():
    assert truth("!(A&B)", ["A", "B"]) == [1, 1, 1, 0]


def test_juxtaposition_is_and():
    assert logic.Expression("A B").names == ["A", "B"]
    assert truth("A B", ["A", "B"]) == [0, 0, 0, 1]


def test_xor_binds_tighter_than_and():
    # sta 3.1.0 reports the function "A^B&A" as (A^B)*A and "A|B^A" as A+(B^A)
    states = [(s["A"], s["B"], s["C"]) for s in logic.states(["A", "B", "C"])]
    assert truth("A^B&C", ["A", "B", "C"]) == [(a ^ b) & c for a, b, c in states]
    assert truth("A|B^C", ["A", "B", "C"]) == [a | (b ^ c) for a, b, c in states]


@pytest.mark.parametrize("text", ["A &", "A $ B", "(A|B", "A B)", ""])
def test_garbled_function(text):
    with pytest.raises(logic.LogicError):
        logic.Expression(text)


def test_majority_side_states():
    function = logic.Expression("A&B|B&C|A&C")
    found = logic.side_states(function, ["A", "B", "C"], "A")
    assert [state.values for state in found] == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    assert {state.sense for state in found} == {"positive_unate"}
    assert logic.when(found) == "(!B&C)|(B&!C)"

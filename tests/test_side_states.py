import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from jigsaw import characterise, dc, liberty, logic, search, sides, spice, verilog

CASES = Path(__file__).parent / "cases" / "char"
AREA = 20.0                        # um2, XOR2 has no layout
OTHER = {"A": "B", "B": "A"}


@dataclass
class Run:
    spec: characterise.CellSpec
    cell: liberty.Cell
    record: sides.Sides
    folder: Path


# XOR2 SEARCH AND CHARACTERISATION
@pytest.fixture(scope="module")
def xor2(tmp_path_factory):
    spec = characterise.read_spec("XOR2", CASES)
    folder = tmp_path_factory.mktemp("char")
    corners = [spice.corner("tt")]
    workers = len(os.sched_getaffinity(0))
    dc.solve([spec], CASES, corners, folder / "dc", workers)
    with pytest.MonkeyPatch.context() as patch:
        shrunk(patch)
        record = search.search_cell(spec, CASES / "XOR2.spice", corners, folder / "search", workers,
                                    folder / "jobs.txt", lambda message: None, folder / "dc")
        sides.write(record, folder / "XOR2.toml", "XOR2.spice")
        cells, _ = characterise.characterise_cell(spec, CASES / "XOR2.spice", AREA, corners, folder / "char",
                                                  workers, folder / "jobs.txt", lambda message: None,
                                                  folder / "dc", folder)
    return Run(spec, cells["tt"], sides.read(folder / "XOR2.toml", "XOR2"), folder)


def timings(cell, pin):
    output = next(p for p in cell.pins if p.name == "Y")
    return [timing for timing in output.timings if timing.related_pin == pin]


def test_xor2_side_states():
    arcs = characterise.arcs_of(characterise.read_spec("XOR2", CASES))
    assert sorted(arcs) == [("A", "Y"), ("B", "Y")]
    for (pin, _), states in arcs.items():
        other = OTHER[pin]
        assert {(state.sense, logic.when([state])) for state in states} == {
            ("positive_unate", f"!{other}"), ("negative_unate", other)}


@pytest.mark.parametrize("pin", ["A", "B"])
def test_xor2_searches_both_side_states(xor2, pin):
    for edge in ("rise", "fall"):
        arc = next(a for a in xor2.record.arcs if (a.pin, a.edge) == (pin, edge))
        assert arc.searched == 2 and arc.kept, f"{pin} {edge}: {arc}"
    assert set(xor2.record.sides_of(pin)) <= {((OTHER[pin], 0),), ((OTHER[pin], 1),)}


@pytest.mark.parametrize("pin", ["A", "B"])
def test_xor2_capacitance_states_come_from_both_side_states(xor2, pin):
    grid = xor2.record.grid(pin)
    assert grid.capacitance_searched == 2
    assert grid.capacitance and set(grid.capacitance) <= {((OTHER[pin], 0),), ((OTHER[pin], 1),)}


@pytest.mark.parametrize("pin", ["A", "B"])
def test_xor2_has_one_non_unate_arc_a_pin(xor2, pin):
    found = timings(xor2.cell, pin)
    assert [(timing.sense, timing.when) for timing in found] == [("non_unate", "")]
    assert all(table.input_edge == "either" for table in found[0].tables.values())


# GRIDS AGAIN
def shrunk(patch):
    # The grid is shrunk for run time and is not the library's setting.
    patch.setattr(characterise, "SLEW_NS", (0.05, 0.8))
    patch.setattr(characterise, "LOAD_PF", (0.002, 0.05))
    patch.setattr(characterise, "START_POINTS", 3)
    patch.setattr(characterise, "GRID_ERROR_PCT", 20.0)


def test_regrid_keeps_the_side_states_of_the_record(xor2, tmp_path):
    spec = characterise.read_spec("XOR2", CASES)
    with pytest.MonkeyPatch.context() as patch:
        shrunk(patch)
        record = search.regrid_cell(spec, CASES / "XOR2.spice", [spice.corner("tt")], tmp_path / "grid",
                                    len(os.sched_getaffinity(0)), None, lambda message: None, xor2.folder / "dc",
                                    xor2.folder)
    assert [arc.kept for arc in record.arcs] == [arc.kept for arc in xor2.record.arcs]
    assert [(grid.pin, grid.states, grid.searched) for grid in record.pins] == \
        [(grid.pin, grid.states, grid.searched) for grid in xor2.record.pins]
    assert all(set(grid.ratios) == {"tt"} and grid.ratios["tt"] <= 1 for grid in record.pins)


def test_regrid_refuses_a_record_of_another_netlist(xor2, tmp_path):
    text = (xor2.folder / "XOR2.toml").read_text()
    stale = text.replace(xor2.record.netlist_sha256, "0" * 64)
    assert stale != text
    (tmp_path / "XOR2.toml").write_text(stale)
    with pytest.raises(characterise.CharacteriseError, match="XOR2: .* is stale"):
        search.regrid_cell(characterise.read_spec("XOR2", CASES), CASES / "XOR2.spice", [spice.corner("tt")],
                           tmp_path / "grid", 1, None, lambda message: None, xor2.folder / "dc", tmp_path)


# VIEWS
def test_xor2_liberty(xor2):
    corner = spice.corner("tt")
    text = liberty.write(liberty.Library("xor2_tt", corner.vdd, corner.temp, corner.process, [xor2.cell]))
    for pin in OTHER:
        pattern = rf'related_pin : "{pin}";\s*timing_sense : non_unate;\s*timing_type : combinational;\s*cell_rise'
        assert re.search(pattern, text), f"no non_unate timing from {pin}"
    assert "when :" not in text.split("pin (A)")[1]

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


def test_xor2_verilog(xor2):
    text = verilog.module(xor2.spec, xor2.cell)
    for pin in OTHER:
        assert f"    ({pin} => Y) = (" in text
    assert "if (" not in text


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

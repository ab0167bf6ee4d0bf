import bisect
import re

import pytest

from conftest import ROOT
from jigsaw import block, lef, synthesis
from jigsaw.cell import CellSpec, read_spec
from jigsaw.logic import Expression

FIXTURES = ROOT / "tests" / "fixtures" / "block"
BUILT = ROOT / "build" / "block" / "central_block"
CELLS = {"BPC51_X1", "CMP42_X1", "HV_INV_X1", "HV_AND2_X1", "HV_BUF_X2", "HV_TIEHI", "HV_TIELO", "HV_TAP",
         "HV_FILL"}
CORE = (7.68, 9.24, 127.68, 55.44)


@pytest.fixture(scope="module")
def flow_text():
    return (FIXTURES / "flow_log.txt").read_text()


@pytest.fixture(scope="module")
def sta_text():
    return (FIXTURES / "sta_log.txt").read_text()


# OPENROAD LOG
def test_flow_log_figures(flow_text):
    flow = block.parse_flow(flow_text)
    assert (flow.design_area, flow.utilisation) == (2927, 53)
    assert (flow.endcaps, flow.taps, flow.fillers) == (10, 0, 590)
    assert (flow.wire_um, flow.vias, flow.violations) == (2182, 158, [2, 0])
    assert flow.pin_access_s == 36


@pytest.mark.parametrize("line", ["Design area", "[INFO DRT-0166] Complete pin access.", "[INFO TAP-0004]"])
def test_flow_log_missing_a_line_fails(flow_text, line):
    text = "\n".join(x for x in flow_text.splitlines() if not x.startswith(line))
    with pytest.raises(block.BlockError, match="has no"):
        block.parse_flow(text)


def test_flow_log_with_violations_left_fails(flow_text):
    text = flow_text.replace("Number of violations = 0.", "Number of violations = 1.")
    with pytest.raises(block.BlockError, match="ended with 1 violations"):
        block.parse_flow(text)


def test_flow_log_with_a_garbled_area_fails(flow_text):
    with pytest.raises(block.BlockError, match="design area"):
        block.parse_flow(flow_text.replace("Design area 2927 um^2", "Design area 29x7 um^2"))


# OPENSTA LOG
def test_timing_log_paths(sta_text):
    paths, leakage = block.parse_sta(sta_text)
    assert {c: p.slack for c, p in paths.items()} == {"tt": 6.088, "ss": 3.769, "ff": 7.314}
    assert paths["tt"].startpoint == "a1_1" and paths["tt"].endpoint == "cmp_ca"
    assert leakage == pytest.approx(5.642859e-11)


def test_timing_log_missing_a_corner_fails(sta_text):
    with pytest.raises(block.BlockError, match="corner ss"):
        block.parse_sta(sta_text.replace("jigsaw: corner ss", "jigsaw: corner xx"))


def test_timing_log_with_an_unannotated_signal_fails(sta_text):
    text = sta_text.replace("Found 2 unannotated drivers.\n VDD\n", "Found 2 unannotated drivers.\n s_0\n")
    with pytest.raises(block.BlockError, match="s_0"):
        block.parse_sta(text)


def test_timing_log_with_an_unconstrained_output_fails(sta_text):
    with pytest.raises(block.BlockError, match="unconstrained"):
        block.parse_sta(sta_text.replace("endpoints.\n  VDD\n", "endpoints.\n  cmp_s\n"))


def test_timing_log_cut_short_fails(sta_text):
    with pytest.raises(block.BlockError):
        block.parse_sta(sta_text[:len(sta_text) // 3])


@pytest.mark.parametrize("order", [1, -1], ids=["least-first", "least-last"])
def test_worst_is_the_least_slack(order):
    slacks = [("tt", 2.5), ("ss", -0.25), ("ff", 4.0)][::order]
    paths = {c: block.Path_(c, "a", "b", 1.0, s) for c, s in slacks}
    assert block.worst(paths).corner == "ss"


def test_a_limited_bench_is_no_pass():
    with pytest.raises(block.BlockError, match="LIMITED"):
        block.bench_line("central_block: LIMITED by +vectors, 4096 of 1048576 vectors checked\n", "routed")
    with pytest.raises(block.BlockError, match="no result line"):
        block.bench_line("", "routed")


# DEF
def test_def_wires_of_a_small_net():
    text = ("UNITS DISTANCE MICRONS 1000 ;\nNETS 1 ;\n- n ( PIN n ) ( u1 A ) + USE SIGNAL\n"
            "  + ROUTED Metal2 ( 1000 420 0 ) ( * 2100 ) Via2_YX ( 3000 * ) Via1_YY\n"
            "  NEW Metal3 ( 3000 2100 ) ( 3480 * ) ;\nEND NETS\n")
    assert block.def_wires(text) == (pytest.approx(1.68 + 2.0 + 0.48), 2)


def test_def_with_a_garbled_point_fails():
    text = "UNITS DISTANCE MICRONS 1000 ;\nNETS 1 ;\n- n + ROUTED Metal2 ( 10 x ) ( * 20 ) ;\nEND NETS\n"
    with pytest.raises(block.BlockError, match="unreadable point"):
        block.def_wires(text)


def test_def_with_no_nets_fails():
    with pytest.raises(block.BlockError, match="no UNITS or no NETS"):
        block.def_wires("UNITS DISTANCE MICRONS 1000 ;\n")


# STREAM-OUT
def test_stream_needs_every_file(tmp_path):
    with pytest.raises(block.BlockError, match="missing"):
        block.stream("central_block", tmp_path / "none.def", [], [], tmp_path / "none.map", tmp_path / "x.gds")


def test_stream_with_a_cell_left_out_fails(tmp_path):
    lefs = [block_tech_lef(), ROOT / "lef" / "jigsaw_hv_site.lef"] + [ROOT / "lef" / f"{c}.lef" for c in CELLS]
    gds = [ROOT / "build" / "gds" / f"{c}.gds" for c in sorted(CELLS - {"HV_INV_X1"})]
    with pytest.raises(block.BlockError, match="no GDS: HV_INV_X1"):
        block.stream("central_block", BUILT / "central_block.def", lefs, gds, layer_map(), tmp_path / "x.gds")


def block_tech_lef():
    import os
    return f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def layer_map():
    import os
    return f"{os.environ['FLOW_HOME']}/platforms/ihp-sg13g2/sg13g2.map"


# SECOND CALCULATIONS ON THE BUILT BLOCK
def instances():
    text = (BUILT / "central_block.routed.v").read_text()
    found = re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", text, re.MULTILINE)
    return [(cell, name) for cell, name in found if cell in CELLS]


def test_cell_area_and_utilisation_by_hand():
    flow = block.parse_flow((BUILT / "flow.log").read_text())
    area = 0.0
    for cell, _ in instances():
        if cell != "HV_FILL":
            width, height = lef.read_size(ROOT / "lef" / f"{cell}.lef", cell)
            area += width * height
    core = (CORE[2] - CORE[0]) * (CORE[3] - CORE[1])
    assert area == pytest.approx(flow.design_area, abs=0.5)
    assert 100 * area / core == pytest.approx(flow.utilisation, abs=0.5)


def test_wire_and_vias_by_hand():
    flow = block.parse_flow((BUILT / "flow.log").read_text())
    length, vias = block.def_wires((BUILT / "central_block.def").read_text())
    assert length == pytest.approx(flow.wire_um, abs=1)
    assert vias == flow.vias


# A listed miss. cell_leakage_power is the mean over the input states, so the plain sum takes every state as
# equally likely, while OpenSTA weights each leakage_power group by the probability of its when condition. The
# AND output puts counter_0's A1 at a probability of 0.25 and counter_0's C puts the compressor's X1 at 0.406,
# ties hold counter_2's A5 at 1 and the compressor's X4 at 0, so OpenSTA's figure lies above the plain sum by
# more than the 1% bar, which stays; test_leakage_with_state_probabilities weighs the states as OpenSTA does.
@pytest.mark.xfail(reason="the plain sum of cell_leakage_power takes every input state as equally likely, and "
                          "OpenSTA's state-weighted leakage is more than 1% above it (listed miss)", strict=False)
def test_leakage_by_hand():
    library = synthesis.read_liberty(ROOT / "lib" / "jigsaw_hv_tt_3p30V_25C.lib")
    counts = {}
    for cell, _ in instances():
        if cell not in ("HV_TAP", "HV_FILL"):
            counts[cell] = counts.get(cell, 0) + 1
    _, leakage = block.parse_sta((BUILT / "sta.log").read_text())
    assert counts == {"BPC51_X1": 3, "CMP42_X1": 1, "HV_INV_X1": 1, "HV_AND2_X1": 1, "HV_BUF_X2": 1,
                      "HV_TIEHI": 1, "HV_TIELO": 1}
    assert leakage * 1e12 == pytest.approx(synthesis.leakage_sum(library, counts), rel=0.01)


DIRECTIONS = ("input", "output", "inout")


def read_netlist(text):
    """Port directions and (name, cell, {pin: net}) instances of one flat structural Verilog module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/|`[^\n]*", " ", text, flags=re.S)
    module = re.fullmatch(r"\s*module\s+\w+\s*\((.*?)\)\s*;(.*)\bendmodule\s*", text, re.S)
    if not module:
        raise ValueError("no single module ... endmodule")
    ports, direction = {}, None
    for item in module.group(1).split(","):
        words = item.split()
        if words and words[0] in DIRECTIONS:
            direction, words = words[0], words[1:]
        if len(words) != 1 or not re.fullmatch(r"\w+", words[0]):
            raise ValueError(f"unreadable port '{item.strip()}'")
        ports[words[0]] = direction
    instances = []
    for statement in module.group(2).split(";"):
        statement = " ".join(statement.split())
        declared = re.fullmatch(r"(input|output|inout|wire) (\w+(?: ?, ?\w+)*)", statement)
        placed = re.fullmatch(r"(\w+) (\w+) ?\((.*)\)", statement)
        if not statement:
            continue
        if declared:
            for name in re.findall(r"\w+", declared.group(2)):
                if declared.group(1) != "wire" and name not in ports:
                    raise ValueError(f"{name} is declared {declared.group(1)} but is no port")
                if declared.group(1) != "wire":
                    ports[name] = declared.group(1)
        elif placed:
            pins = {}
            for connection in filter(None, placed.group(3).split(",")):
                pin = re.fullmatch(r" ?\.(\w+) ?\( ?(\w*) ?\) ?", connection)
                if not pin or pin.group(1) in pins:
                    raise ValueError(f"instance {placed.group(2)}: unreadable connection '{connection.strip()}'")
                pins[pin.group(1)] = pin.group(2) or None
            instances.append((placed.group(2), placed.group(1), pins))
        else:
            raise ValueError(f"unreadable statement '{statement}'")
    undeclared = sorted(name for name, direction in ports.items() if direction is None)
    if undeclared:
        raise ValueError(f"port {', '.join(undeclared)} has no direction")
    return ports, instances


def test_netlist_of_both_port_styles():
    ansi = "`timescale 1ns/1ps\nmodule m (input a, b, output y);\n  wire n;  // a & b\n" \
           "  AND2 g (.A(a), .B(b), .X(n));\n  INV i (.A(n), .Y(y), .Z());\nendmodule\n"
    plain = "module m (a, b, y);\n input a;\n input b;\n output y;\n AND2 g (.A(a),\n .B(b),\n .X(n));\n" \
            " INV i (.A(n), .Y(y), .Z());\n TAP t ();\nendmodule\n"
    ports = {"a": "input", "b": "input", "y": "output"}
    instances = [("g", "AND2", {"A": "a", "B": "b", "X": "n"}), ("i", "INV", {"A": "n", "Y": "y", "Z": None})]
    assert read_netlist(ansi) == (ports, instances)
    assert read_netlist(plain) == (ports, instances + [("t", "TAP", {})])


@pytest.mark.parametrize("text, message", [
    ("module m (a, y);\n input a;\n INV i (.A(a), .Y(y));\nendmodule\n", "port y has no direction"),
    ("module m (input a, output y);\n INV i (a, y);\nendmodule\n", "unreadable connection 'a'"),
    ("module m (input a, output y);\n assign y = !a;\nendmodule\n", "unreadable statement"),
    ("module m (input a, output y);\n INV i (.A(a), .Y(y));\n", "no single module"),
], ids=["no-direction", "by-position", "assign", "no-endmodule"])
def test_netlist_garbled_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_netlist(text)


def built_block():
    """Ports and instances of the routed netlist, whose logic must be exactly that of block/central_block.v."""
    ports, routed = read_netlist((BUILT / "central_block.routed.v").read_text())
    _, source = read_netlist((ROOT / "block" / "central_block.v").read_text())
    logic = {name: (cell, pins) for name, cell, pins in routed if cell not in ("HV_TAP", "HV_FILL")}
    assert logic == {name: (cell, pins) for name, cell, pins in source}
    return ports, routed


def test_leakage_with_state_probabilities():
    # the only activity that the flow sets holds the tie outputs at their levels, so OpenSTA takes each primary
    # input at its default duty of 0.5
    assert not re.search(r"activity|read_vcd|read_saif", (ROOT / "block" / "central_block.sdc").read_text())
    script = (ROOT / "flow" / "sta.tcl").read_text()
    assert re.findall(r"^\s*(set_power_activity.*|read_vcd.*|read_saif.*)$", script, re.M) == [
        'set_power_activity -pins [get_pins -of_objects $instance -filter "direction == output"] -activity 0 -duty $duty']
    assert "foreach {cell duty} {HV_TIEHI 1 HV_TIELO 0}" in script
    ports, routed = built_block()
    library = synthesis.read_liberty(ROOT / "lib" / "jigsaw_hv_tt_3p30V_25C.lib")
    specs = {cell: read_spec(cell) for cell in {cell for _, cell, _ in routed}}
    inputs = {net: 0.5 for net, direction in ports.items() if direction == "input"}
    found = synthesis.state_leakage(library, specs, routed, inputs)
    _, leakage = block.parse_sta((BUILT / "sta.log").read_text())
    assert leakage * 1e12 == pytest.approx(sum(found.values()), rel=1e-5)


def table_delay(library, cell, output, related, kind, slew, load):
    """Bilinear interpolation of one NLDM table, extrapolated linearly past its ends."""
    def listed(text):
        return [float(v) for v in text.split(",")]

    pin = next(g for g in library.cells[cell].groups if g.kind == "pin" and g.args == [output])
    timing = next(g for g in pin.groups if g.kind == "timing" and g.simple["related_pin"] == [related])
    table = next(g for g in timing.groups if g.kind == kind)
    slews, loads = listed(table.complex["index_1"][0]), listed(table.complex["index_2"][0])
    values = [listed(row) for row in table.complex["values"]]
    i = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return (values[i][j] * (1 - u) * (1 - v) + values[i][j + 1] * (1 - u) * v
            + values[i + 1][j] * u * (1 - v) + values[i + 1][j + 1] * u * v)


# Listed misses: since BPC51_X1 was widened for critical charge, OpenSTA gives counter_0/Yi to C below the
# lookup at 41 fF, past the 0.5% bar. With the input cells placed, it is 0.493 ns at tt (0.76% under) and
# 0.768 ns at ss (0.54% under). OpenSTA reduces the routed RC net to an effective load, which the lookup at the
# total load does not, and the bar stays.
YI_TO_C_MISS_TT = pytest.mark.xfail(reason="OpenSTA's counter_0/Yi to C at tt is 0.76% under the lookup (listed miss)",
                                    strict=False)
YI_TO_C_MISS_SS = pytest.mark.xfail(reason="OpenSTA's counter_0/Yi to C at ss is 0.54% under the lookup (listed miss)",
                                    strict=False)


@pytest.mark.parametrize("corner, liberty", [pytest.param("tt", "jigsaw_hv_tt_3p30V_25C", marks=YI_TO_C_MISS_TT),
                                             pytest.param("ss", "jigsaw_hv_ss_3p00V_125C", marks=YI_TO_C_MISS_SS)])
def test_worst_path_cell_delays_by_hand(corner, liberty):
    """Each cell delay of the worst path, looked up in our Liberty at the reported input slew and net load.
    OpenSTA reduces the routed RC to an effective load, so its delays lie a little below the lookup."""
    library = synthesis.read_liberty(ROOT / "lib" / f"{liberty}.lib")
    cells = {name: cell for cell, name in instances()}
    stages = block.parse_sta((BUILT / "sta.log").read_text())[0][corner].stages
    arcs = [(stages[k], stages[k + 1]) for k in range(len(stages) - 1)
            if "/" in stages[k][0] and stages[k][2] is None and stages[k + 1][2] is not None]
    assert len(arcs) >= 2
    for (into, _, _, slew, _), (out, edge, load, _, delay) in arcs:
        instance, related = into.split("/")
        cell, output = cells[instance], out.split("/")[1]
        kind, other = ("cell_rise", "cell_fall") if edge == "rise" else ("cell_fall", "cell_rise")
        by_hand = table_delay(library, cell, output, related, kind, slew, load)
        swapped = table_delay(library, cell, output, related, other, slew, load)
        assert delay == pytest.approx(by_hand, rel=0.005), f"{into} to {out}"
        assert abs(delay - swapped) > abs(delay - by_hand)


def test_timing_log_with_a_slew_violation_fails(sta_text):
    text = sta_text.replace("jigsaw: power tt", "max slew\n\ncounter_1/A1  0.10  0.43  -0.33 (VIOLATED)\n"
                                                  "jigsaw: power tt")
    with pytest.raises(block.BlockError, match="slew or capacitance"):
        block.parse_sta(text)


# LEAKAGE BY STATE
INVERTER = CellSpec("INV", "core", {"A": "input", "Y": "output"}, {"Y": Expression("!A")})
AND = CellSpec("AND2", "core", {"A": "input", "B": "input", "X": "output"}, {"X": Expression("A&B")})
TIE = CellSpec("TIEHI", "core", {"HI": "output"}, {"HI": Expression("1")})
SPECS = {spec.name: spec for spec in (INVERTER, AND, TIE)}


def tiny_liberty(tmp_path, low=1.0, high=3.0, tie=0.0, cell_leakage=2.0, garble=("", "")):
    """INV with a leakage_power group per input state, AND2 and TIEHI with none."""
    text = f"""library (tiny) {{
  leakage_power_unit : "1pW";
  cell (INV) {{
    cell_leakage_power : {cell_leakage};
    leakage_power () {{ when : "!A"; value : {low}; }}
    leakage_power () {{ when : "A"; value : {high}; }}
  }}
  cell (AND2) {{ cell_leakage_power : 5; }}
  cell (TIEHI) {{ cell_leakage_power : {tie}; }}
}}
"""
    assert garble[0] in text
    path = tmp_path / "tiny.lib"
    path.write_text(text.replace(*garble, 1))
    return synthesis.read_liberty(path)


def and_into_inverter():
    return [("g", "AND2", {"A": "a", "B": "b", "X": "n"}), ("i", "INV", {"A": "n", "Y": "y"})]


# P(n) = 0.25 from the AND, so the inverter leaks 0.75 x !A + 0.25 x A
@pytest.mark.parametrize("low, high, expected", [(1.0, 3.0, 1.5), (3.0, 1.0, 2.5)], ids=["low-first", "high-first"])
def test_state_leakage_weights_each_state_by_its_probability(tmp_path, low, high, expected):
    library = tiny_liberty(tmp_path, low, high)
    found = synthesis.state_leakage(library, SPECS, and_into_inverter(), {"a": 0.5, "b": 0.5})
    assert found == {"g": pytest.approx(5.0), "i": pytest.approx(expected)}


def test_state_leakage_takes_a_tie_as_its_constant_and_its_zero_leakage(tmp_path):
    library = tiny_liberty(tmp_path, tie=0.0)
    instances = [("t", "TIEHI", {"HI": "n"}), ("i", "INV", {"A": "n", "Y": "y"})]
    assert synthesis.state_leakage(library, SPECS, instances, {}) == {"t": 0.0, "i": pytest.approx(3.0)}


def test_state_leakage_fills_uncovered_states_with_cell_leakage(tmp_path):
    library = tiny_liberty(tmp_path, high=0.0, cell_leakage=2.0)
    found = synthesis.state_leakage(library, SPECS, [("i", "INV", {"A": "a", "Y": "y"})], {"a": 0.25})
    assert found["i"] == pytest.approx(0.75 * 1.0 + 0.25 * 2.0)


@pytest.mark.parametrize("level, fails", [(1.0, False), (1.001, True), (0.0, False), (-0.001, True)])
def test_state_leakage_input_probability_limits(tmp_path, level, fails):
    library = tiny_liberty(tmp_path)
    instances = [("i", "INV", {"A": "a", "Y": "y"})]
    if fails:
        with pytest.raises(synthesis.SynthesisError, match="outside 0 to 1"):
            synthesis.state_leakage(library, SPECS, instances, {"a": level})
    else:
        assert synthesis.state_leakage(library, SPECS, instances, {"a": level})["i"] == pytest.approx(
            3.0 if level else 1.0)


def test_state_leakage_with_an_undriven_net_fails(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="net b has no driver"):
        synthesis.state_leakage(tiny_liberty(tmp_path), SPECS, and_into_inverter(), {"a": 0.5})


@pytest.mark.parametrize("old, new, message", [
    ('when : "A";', 'when : "B";', "when 'B' names B, not an input"),
    ('when : "A";', 'when : "A&";', "when 'A&': function 'A&' ends too early"),
    ("value : 3.0;", "value : 3.x;", "'3.x' is not a number"),
    ('when : "A";', "", "has no when attributes"),
], ids=["unknown-pin", "garbled-when", "garbled-value", "no-when"])
def test_state_leakage_with_a_bad_leakage_group_fails(tmp_path, old, new, message):
    library = tiny_liberty(tmp_path, garble=(old, new))
    with pytest.raises(synthesis.SynthesisError, match=re.escape(message)):
        synthesis.state_leakage(library, SPECS, [("i", "INV", {"A": "a", "Y": "y"})], {"a": 0.5})

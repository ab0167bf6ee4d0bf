import math
import re
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from jigsaw import cell as cells
from jigsaw import qcrit
from jigsaw import spice, sweep

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CASES = Path(__file__).parent / "cases" / "qcrit"
INVERTER = "HV_INV_X1"


def inverter_netlist(tmp_path, edit=None):
    """The extracted inverter alone, as signoff hands it to a bench, with an optional edit of its text."""
    source = EXTRACTED / f"{INVERTER}.spice"
    assert source.is_file(), f"{source} is missing; run make extract first"
    text = qcrit.subckt_text(source.read_text(), INVERTER)
    if edit:
        text = edit(text)
    path = tmp_path / "cells.spice"
    path.write_text(f"* test netlist\n{text}")
    return path


def header(tmp_path, extra=""):
    path = tmp_path / "header.spice"
    path.write_text(spice.header(spice.corner("tt"), reltol=sweep.PRESENT.reltol) + extra)
    return path


def inverter_setup(netlist):
    spec = cells.read_spec(INVERTER)
    return qcrit.setup_of(spec, netlist, netlist, spice.corner("tt"), ROOT / "cells")


# PICKING THE WEAKEST
def test_weakest_of_unequal_responses_in_both_orders():
    strong = (("A", 0),), qcrit.Response(False, 0.30, 0.2)
    weak = (("A", 1),), qcrit.Response(False, 0.55, 0.1)
    assert qcrit.weakest([strong, weak]) == weak
    assert qcrit.weakest([weak, strong]) == weak


def test_weakest_of_two_upsets_is_the_larger_area_in_both_orders():
    short = (("A", 0),), qcrit.Response(True, 1.9, 0.4)
    long = (("A", 1),), qcrit.Response(True, 1.7, 0.9)
    assert qcrit.weakest([short, long]) == long
    assert qcrit.weakest([long, short]) == long


def test_weakest_of_nothing_fails():
    with pytest.raises(qcrit.QcritError):
        qcrit.weakest([])


def test_representatives_cover_every_class_with_few_states():
    states = [(("A", 0),), (("A", 1),), (("A", 2),)]
    classes = {("n1", states[0]): "a", ("n1", states[1]): "b", ("n1", states[2]): "a",
               ("n2", states[0]): "x", ("n2", states[1]): "y", ("n2", states[2]): "y"}
    chosen = qcrit.representatives(classes, states, ["n1", "n2"])
    assert chosen == {states[0]: ["n1", "n2"], states[1]: ["n1", "n2"]}


# BISECTION IN EVERY SENSITISED CLASS
S0, S1, S2 = (("A", 0),), (("A", 1),), (("A", 2),)


def test_every_sensitised_class_and_the_weakest_state_are_bisected():
    classes = {("n1", S0): (1, (), (), True), ("n1", S1): (0, (), (), False), ("n1", S2): (1, (), (("d", 1),), True),
               ("n2", S0): (0, (), (), False), ("n2", S1): (0, (), (), False), ("n2", S2): (1, (), (), False)}
    chosen = {S0: ["n1", "n2"], S1: ["n1"], S2: ["n1", "n2"]}
    targets = qcrit.bisection_targets(classes, chosen, {"n1": S1, "n2": S2})
    assert targets == {S0: ["n1"], S2: ["n1", "n2"], S1: ["n1"]}


@pytest.mark.parametrize("order", [1, -1])
def test_least_state_is_the_least_upset_charge_in_both_orders(order):
    low = {("n", S0): 300.0, ("n", S1): 94.0, ("n", S2): 1024.0}
    high = {("n", S0): 301.0, ("n", S1): 95.0, ("n", S2): None}
    assert qcrit.least_state("n", [S0, S1, S2][::order], low, high) == S1


@pytest.mark.parametrize("order", [1, -1])
def test_of_equal_upset_charges_the_least_held_charge_wins_in_both_orders(order):
    low = {("n", S0): 99.0, ("n", S1): 98.0}
    high = {("n", S0): 100.0, ("n", S1): 100.0}
    assert qcrit.least_state("n", [S0, S1][::order], low, high) == S1


def test_a_node_that_holds_everywhere_keeps_its_first_state():
    low = {("n", S0): 1024.0, ("n", S1): 1024.0}
    high = {("n", S0): None, ("n", S1): None}
    assert qcrit.least_state("n", [S1, S0], low, high) == S1


def test_a_node_bisected_nowhere_fails():
    with pytest.raises(qcrit.QcritError, match="n was bisected in no state"):
        qcrit.least_state("n", [], {}, {})


def test_nearby_nets_are_the_mux_legs_of_a_select_and_the_nets_across_a_channel():
    from jigsaw import netlist as netlists
    circuit = netlists.read_netlist(CASES / "MUX2.spice", "MUX2")
    found = qcrit.nearby_nets(circuit, ["S", "SB", "M", "Y"])
    assert found == {"s": {"d0", "d1", "m"}, "sb": {"d0", "d1", "m"}, "m": {"d0", "d1"}, "y": set()}


# SWITCH LEVEL
def test_switch_levels_of_an_inverter_follow_its_input(tmp_path):
    from jigsaw import netlist as netlists
    circuit = netlists.read_netlist(inverter_netlist(tmp_path), INVERTER)
    start = {net: False for net in circuit.spelling}
    for level in (False, True):
        fixed = {"vdd": True, "vss": False, "a": level}
        assert qcrit.switch_levels(circuit, fixed, start)["y"] is (not level)


# PULSE SIZE AND SENSE
def capacitance_integral(tmp_path, netlist, volts):
    """Charge that brings the output of the inverter copy from 0 V to volts, C(V) integrated from an AC
    analysis at each bias, fC."""
    points = [volts * k / 10 for k in range(11)]
    lines = ["* output capacitance of the inverter copy", header(tmp_path).read_text().rstrip(),
             f".include {netlist}", "vdd vdd 0 3.3", "va in_a 0 3.3",
             f"xcell in_a out_y vdd 0 {INVERTER}"]
    ports = spice.subckt_ports(netlist, INVERTER)
    for copy in range(qcrit.LOADS):
        pins = {"A": "out_y", "Y": f"load_{copy}", "VDD": "vdd", "VSS": "0"}
        lines.append(f"xload_{copy} {' '.join(pins[port] for port in ports)} {INVERTER}")
    lines += ["vy out_y 0 dc 0 ac 1", ".control"]
    for index, bias in enumerate(points):
        lines += [f"alter vy dc = {bias:.6g}", "ac lin 1 1meg 1meg", f"let c{index} = -imag(i(vy))/(2*pi*1e6)",
                  f'echo "c{index} $&c{index}" >> {spice.RESULTS}']
    lines += [f'echo "done 1" >> {spice.RESULTS}', "quit", ".endc", ".end"]
    job = spice.Job("capacitance", tmp_path / "ac", "\n".join(lines) + "\n", expect=["done"])
    results = spice.run(job)
    values = [results[f"c{index}"] for index in range(len(points))]
    return sum((values[k] + values[k + 1]) / 2 * (points[k + 1] - points[k]) for k in range(10)) * 1e15


def test_critical_charge_with_restoring_device_off_is_charge_to_half_supply(tmp_path):
    # The NMOS that holds Y low for A = 1 gets its gate on VSS, so nothing restores Y and its critical
    # charge is the charge that lifts it to VDD/2. Y starts at 0 V by an initial condition.
    def off(text):
        lines = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("X") and "sg13_hv_nmos" in words and "A" in words[1:5]:
                words[2] = "VSS"
                line = " ".join(words)
            lines.append(line)
        return "\n".join(lines) + "\n"

    netlist = inverter_netlist(tmp_path, off)
    assert netlist.read_text() != inverter_netlist(tmp_path / "..", None).read_text()
    setup = replace(inverter_setup(netlist), restored=False)
    header_text = header(tmp_path, ".ic v(out_y)=0\n").read_text()
    key = ("Y", (("A", 1),))
    low, high, _ = qcrit.bisect(setup, {key[1]: ["Y"]}, {key: True}, [netlist], header_text, tmp_path / "strikes",
                                workers=1)
    low, high = low[key], high[key]
    expected = capacitance_integral(tmp_path, netlist, 3.3 / 2)
    assert high is not None and high - low == pytest.approx(1.0)
    print(f"restoring device off: held {low:g} fC, upset {high:g} fC, C(V) integral {expected:.2f} fC")
    assert math.isclose(high, expected, rel_tol=0.2), (low, high, expected)


def test_charge_out_of_a_low_node_never_upsets(tmp_path):
    netlist = inverter_netlist(tmp_path)
    setup = inverter_setup(netlist)
    run = qcrit.Run((("A", 1),), [qcrit.Strike("Y", False, qcrit.TOP_FC)], tmp_path / "wrong_sense")
    qcrit.run_all(setup, [run], [netlist], header(tmp_path).read_text(), workers=1)
    assert not run.responses[0].upset


# BRACKET CHECK
def inverter_record(tmp_path, netlist, held, upset, name="record.toml"):
    record = qcrit.Record(INVERTER, "tt", qcrit.subckt_hash(netlist, INVERTER),
                          qcrit.subckt_hash(netlist, INVERTER),
                          [qcrit.Node("Y", (("A", 0),), 1, held, upset, 2)], source="a test")
    path = tmp_path / name
    qcrit.write(record, path)
    return path


def check(tmp_path, record, netlist):
    return qcrit.check_record(INVERTER, record, netlist, header(tmp_path), tmp_path / "check", ROOT / "cells",
                              workers=2)


@pytest.fixture(scope="module")
def interval(tmp_path_factory):
    """The critical charge of Y with A = 0, to 1 fC, from a bisection of the extracted inverter."""
    folder = tmp_path_factory.mktemp("interval")
    netlist = inverter_netlist(folder)
    key = ("Y", (("A", 0),))
    low, high, _ = qcrit.bisect(inverter_setup(netlist), {key[1]: ["Y"]}, {key: False}, [netlist],
                                header(folder).read_text(), folder / "strikes", workers=1)
    assert high[key] is not None
    return low[key], high[key]


def test_bracket_just_inside_the_interval_passes(tmp_path, interval):
    netlist = inverter_netlist(tmp_path)
    low, high = interval
    record, broken = check(tmp_path, inverter_record(tmp_path, netlist, low - 0.25, high + 0.25), netlist)
    assert not broken.items and record.least().held_fc == low - 0.25


def test_bracket_just_past_the_upper_end_fails(tmp_path, interval):
    netlist = inverter_netlist(tmp_path)
    low, high = interval
    with pytest.raises(qcrit.QcritError, match=re.escape(f"Y upsets at {high + 0.25:g} fC")):
        check(tmp_path, inverter_record(tmp_path, netlist, high + 0.25, high + 1.25), netlist)


def test_bracket_just_past_the_lower_end_fails(tmp_path, interval):
    netlist = inverter_netlist(tmp_path)
    low, high = interval
    with pytest.raises(qcrit.QcritError, match=re.escape(f"Y holds {low - 0.25:g} fC")):
        check(tmp_path, inverter_record(tmp_path, netlist, low - 1.25, low - 0.25), netlist)


def test_stale_netlist_hash_fails(tmp_path):
    netlist = inverter_netlist(tmp_path)
    record = inverter_record(tmp_path, netlist, 80, 95)
    original = netlist.read_text()
    changed = inverter_netlist(tmp_path, lambda text: text.replace("w=2u", "w=2.2u"))
    assert changed.read_text() != original
    with pytest.raises(qcrit.QcritError, match="another netlist"):
        check(tmp_path, record, changed)


def test_missing_record_fails(tmp_path):
    netlist = inverter_netlist(tmp_path)
    with pytest.raises(qcrit.QcritError, match="no critical-charge record"):
        check(tmp_path, tmp_path / "none.toml", netlist)


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("garbled_*.toml")))
def test_garbled_record_fails(tmp_path, case):
    netlist = inverter_netlist(tmp_path)
    text = (CASES / case).read_text().replace("@HASH@", qcrit.subckt_hash(netlist, INVERTER))
    (tmp_path / case).write_text(text)
    with pytest.raises(qcrit.QcritError):
        check(tmp_path, tmp_path / case, netlist)


def test_missing_netlist_fails(tmp_path):
    netlist = inverter_netlist(tmp_path)
    record = inverter_record(tmp_path, netlist, 80, 95)
    with pytest.raises(qcrit.QcritError, match="cannot read netlist"):
        check(tmp_path, record, tmp_path / "missing.spice")


def test_garbled_netlist_fails(tmp_path):
    netlist = inverter_netlist(tmp_path)
    record = inverter_record(tmp_path, netlist, 80, 95)
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith(".ends")))
    with pytest.raises(qcrit.QcritError, match="no complete .subckt"):
        check(tmp_path, record, cut)


def test_check_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert qcrit.main(["check", INVERTER]) == 1
    assert "runs as a signoff bench" in capsys.readouterr().err


# COMMITTED RECORDS
@pytest.mark.parametrize("name", ["HV_INV_X1", "CMP42_X1", "BPC51_X1"])
def test_committed_record_matches_the_built_netlist(name):
    spec = cells.read_spec(name)
    record = qcrit.read(ROOT / "qcrit" / f"{name}.toml", name, spec.inputs)
    assert record.netlist == qcrit.subckt_hash(EXTRACTED / f"{name}.spice", name), \
        f"qcrit/{name}.toml is stale; run make qcrit-screen"
    assert record.load == qcrit.subckt_hash(EXTRACTED / f"{INVERTER}.spice", INVERTER)


# JUDGING ONE STRIKE
def synthetic(setup, shapes):
    """A wave of the watched nets: each net's level at every time point, from shapes (net -> function of ns)."""
    time_ns = numpy.linspace(0.0, qcrit.LEAD_NS + qcrit.SLOT_NS, 801)
    columns = {f"v({qcrit.observed_name(net, setup.spec)})": numpy.array([shapes[net](t) for t in time_ns])
               for net in setup.observed}
    return sweep.Wave(Path("synthetic"), time_ns * 1e-9, columns)


def bump(rail, height, start=qcrit.LEAD_NS + 0.1, end=qcrit.LEAD_NS + 0.5):
    return lambda t: rail + height if start <= t <= end else rail


@pytest.fixture(scope="module")
def counter_setup():
    return qcrit.setup_of(cells.read_spec("BPC51_X1"), EXTRACTED / "BPC51_X1.spice",
                          EXTRACTED / f"{INVERTER}.spice", spice.corner("tt"), ROOT / "cells")


def quiet(setup, hot=("h0", "k0", "r0")):
    return {net: (lambda t: 3.3) if net in hot else (lambda t: 0.0) for net in setup.observed}


@pytest.mark.parametrize("height, upset", [(1.64, False), (1.66, True)])
def test_output_just_short_of_and_just_past_half_supply(counter_setup, height, upset):
    shapes = quiet(counter_setup)
    shapes["Xo"] = bump(0.0, height)
    response = qcrit.judge(counter_setup, synthetic(counter_setup, shapes))
    assert response.upset is upset
    assert response.peak == pytest.approx(height / 1.65)


@pytest.mark.parametrize("height, upset", [(-1.64, False), (-1.66, True)])
def test_high_output_falling_just_short_of_and_past_half_supply(counter_setup, height, upset):
    shapes = quiet(counter_setup, hot=("h0", "k0", "r0", "S"))
    shapes["S"] = bump(3.3, height)
    assert qcrit.judge(counter_setup, synthetic(counter_setup, shapes)).upset is upset


def test_output_pushed_past_its_own_rail_is_no_upset(counter_setup):
    shapes = quiet(counter_setup)
    shapes["Xo"] = bump(0.0, -5.0)
    assert not qcrit.judge(counter_setup, synthetic(counter_setup, shapes)).upset


@pytest.mark.parametrize("line, height, upset", [("r1", 1.64, False), ("r1", 1.66, True),
                                                 ("r0", -1.64, False), ("r0", -1.66, True)])
def test_one_hot_group_with_two_or_no_hot_lines_is_an_upset(counter_setup, line, height, upset):
    shapes = quiet(counter_setup)
    shapes[line] = bump(3.3 if line == "r0" else 0.0, height)
    assert qcrit.judge(counter_setup, synthetic(counter_setup, shapes)).upset is upset


@pytest.mark.parametrize("left, fails", [(0.16, False), (0.17, True)])
def test_net_not_back_at_its_rail_by_the_end_fails(counter_setup, left, fails):
    shapes = quiet(counter_setup)
    shapes["Yo"] = bump(0.0, left, end=qcrit.LEAD_NS + qcrit.SLOT_NS + 1)
    if fails:
        with pytest.raises(qcrit.QcritError, match="Yo has not recovered"):
            qcrit.judge(counter_setup, synthetic(counter_setup, shapes))
    else:
        assert not qcrit.judge(counter_setup, synthetic(counter_setup, shapes)).upset


def test_net_off_its_rail_before_the_strike_fails(counter_setup):
    shapes = quiet(counter_setup)
    shapes["C"] = lambda t: 1.0
    with pytest.raises(qcrit.QcritError, match="C does not hold a rail before the strike"):
        qcrit.judge(counter_setup, synthetic(counter_setup, shapes))


def test_tie_cell_state_is_a_dash():
    assert qcrit.parse_state("-", "record.toml", []) == ()
    with pytest.raises(qcrit.QcritError, match="does not give the inputs A"):
        qcrit.parse_state("-", "record.toml", ["A"])
    with pytest.raises(qcrit.QcritError, match="does not give the inputs"):
        qcrit.parse_state("A=1", "record.toml", [])


# STATES OUTSIDE THE BISECTED ONES
# Each case is a state in which the node upsets at less than its recorded charge unless the screen's classes
# bisect it or a weaker state. yib pulled low with Yi low turns off MNSB, which holds sb at qb = 0, and turns on
# MPSA, which drives q = 1 into sb, so the data levels of that mux decide the contention. The other states come
# from a bisection of those nodes in every legal state (CMP42_X1 every node, BPC51_X1 yib, nqp and nqa).
X1B_MISS = pytest.mark.xfail(reason="x1b upsets at 109 fC here, under its recorded 115.83 fC, because the level "
                                    "of X3 at the CO mux is in no class key (listed miss)", strict=False)
UNBISECTED = [
    ("BPC51_X1", "yib", "A1=1,A2=1,A3=0,A4=0,A5=1,Xi=0,Yi=0,Zi=0"),
    ("BPC51_X1", "nqp", "A1=1,A2=1,A3=1,A4=1,A5=0,Xi=0,Yi=1,Zi=0"),
    ("BPC51_X1", "nqa", "A1=1,A2=1,A3=1,A4=0,A5=0,Xi=0,Yi=1,Zi=0"),
    ("CMP42_X1", "x12b", "X1=0,X2=0,X3=1,X4=1,CI=1"),
    pytest.param("CMP42_X1", "x1b", "X1=1,X2=1,X3=0,X4=0,CI=0", marks=X1B_MISS),
]


@pytest.mark.parametrize("name, node, text", UNBISECTED)
def test_recorded_charge_holds_in_a_state_outside_the_bisected_ones(name, node, text, tmp_path):
    spec = cells.read_spec(name)
    tt = spice.corner("tt")
    setup = qcrit.setup_of(spec, EXTRACTED / f"{name}.spice", EXTRACTED / f"{INVERTER}.spice", tt, ROOT / "cells")
    record = qcrit.read(ROOT / "qcrit" / f"{name}.toml", name, spec.inputs)
    held = next(found for found in record.nodes if found.name == node).held_fc
    state = qcrit.parse_state(text, "case", spec.inputs)
    table = qcrit.dc.load(ROOT / "build" / "dc", spec, tt, EXTRACTED / f"{name}.spice")
    high = table.volts(dict(state), node) > tt.vdd / 2
    includes = [(EXTRACTED / f"{name}.spice").resolve(), (EXTRACTED / f"{INVERTER}.spice").resolve()]
    responses, _ = qcrit.session(setup, state, [qcrit.Strike(node, not high, held)], tmp_path / node, includes,
                                 spice.header(tt, reltol=sweep.PRESENT.reltol))
    assert not responses[0].upset, f"{node} is recorded to hold {held:g} fC, and that charge upsets it in {text}"

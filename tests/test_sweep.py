from pathlib import Path

import pytest

from jigsaw import characterise as ch
from jigsaw import logic, search, sides, spice, sweep
from jigsaw.cell import CellSpec

VDD = 3.3
NS = 1e-9
INVERTER = CellSpec("INV", "core", {"A": "input", "Y": "output"}, {"Y": logic.Expression("!A")})
AND2 = CellSpec("AND2", "core", {"A": "input", "B": "input", "Y": "output"}, {"Y": logic.Expression("A&B")})
NAMES = ["v(in_a)", "v(out_y)", "i(vdd)", "i(va)"]


# SYNTHETIC WAVES
def pwl(points, moment):
    """Value of a piecewise-linear list [(ns, value), ...] at moment ns; a repeated time is a step."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1 and t1 > t0:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def write_wave(path, columns, stop):
    """columns: name -> pwl points in ns; every corner is sampled, and a step twice."""
    grid = {k * 0.01 for k in range(int(stop * 100) + 1)}
    moments = sorted(grid | {t for points in columns.values() for t, _ in points})
    lines = ["time " + " ".join(columns)]
    for moment in moments:
        before, after = [], []
        for points in columns.values():
            steps = [v for t, v in points if t == moment]
            before.append(steps[0] if len(steps) > 1 else pwl(points, moment))
            after.append(steps[-1] if len(steps) > 1 else pwl(points, moment))
        lines.append(" ".join(f"{value:.9e}" for value in [moment * NS] + before))
        if after != before:
            lines.append(" ".join(f"{value:.9e}" for value in [moment * NS] + after))
    Path(path).write_text("\n".join(lines) + "\n")


def inverter_timeline():
    # one segment at 0.6 ns slew (1 ns ramp) and a 2 ns window: A rises 0.5-1.5 ns, falls 3.5-4.5 ns
    return sweep.plan(["A"], "A", [sweep.Segment((), 0.6)], 2.0)


def inverter_columns(output=None):
    return {
        "v(in_a)": [(0, 0), (0.5, 0), (1.5, VDD), (3.5, VDD), (4.5, 0), (6.5, 0)],
        "v(out_y)": output or [(0, VDD), (1.1, VDD), (1.3, 0), (4.2, 0), (4.5, VDD), (6.5, VDD)],
        "i(vdd)": [(0, 0), (1.1, 0), (1.1, -2e-4), (1.3, -2e-4), (1.3, 0), (4.2, 0), (4.2, -1e-3), (4.5, -1e-3),
                   (4.5, 0), (6.5, 0)],
        "i(va)": [(0, 0), (0.5, 0), (0.5, -1e-5), (1.5, -1e-5), (1.5, 0), (3.5, 0), (3.5, 1e-5), (4.5, 1e-5),
                  (4.5, 0), (6.5, 0)],
    }


LEAKAGE = {(("A", 0),): 1000.0, (("A", 1),): 0.0}


def measure_inverter(tmp_path, output=None, load=0.01):
    write_wave(tmp_path / "wave.txt", inverter_columns(output), 6.5)
    wave = sweep.read_wave(tmp_path / "wave.txt", NAMES)
    return sweep.measure(INVERTER, inverter_timeline(), wave, VDD, load, LEAKAGE, "case")


# PLAN
def test_plan_moves_the_side_inputs_only_when_they_change():
    segments = [sweep.Segment((("B", 1),), 0.06), sweep.Segment((("B", 1),), 0.6), sweep.Segment((("B", 0),), 0.06)]
    timeline = sweep.plan(["A", "B"], "A", segments, 5.0)
    assert len(timeline.edges) == 6 and len(timeline.settles) == 1
    assert timeline.settles[0][1] == (("A", 0), ("B", 0))
    assert [edge.direction for edge in timeline.edges] == ["rise", "fall"] * 3
    assert timeline.edges[0].before == (("A", 0), ("B", 1)) and timeline.edges[0].after == (("A", 1), ("B", 1))
    assert timeline.sources["B"][0] == (0.0, 1)


@pytest.mark.parametrize("segment, message", [
    (sweep.Segment((), 0.1), "does not give each of B a level"),
    (sweep.Segment((("B", 2),), 0.1), "does not give each of B a level"),
    (sweep.Segment((("B", 0),), 0.0), "slew 0.0 ns"),
])
def test_bad_segments_fail(segment, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.plan(["A", "B"], "A", [segment], 5.0)


# MEASURES BY HAND
def test_inverter_edges_by_hand(tmp_path):
    timings, charges, hazards = measure_inverter(tmp_path)
    fall, rise = timings
    assert (fall.edge, fall.input_edge, rise.edge, rise.input_edge) == ("fall", "rise", "rise", "fall")
    # 50% of A at 1.0 and 4.0 ns, of Y at 1.2 and 4.35 ns; 80% to 20% over 60% of each output ramp
    assert fall.delay == pytest.approx(0.2) and rise.delay == pytest.approx(0.35)
    assert fall.transition == pytest.approx(0.12) and rise.transition == pytest.approx(0.18)
    # 0.04 pC at 3.3 V; 0.3 pC at 3.3 V less 1000 pW for 3 ns and 10 fF charged to 3.3 V
    assert fall.energy == pytest.approx(0.132)
    assert rise.energy == pytest.approx(0.99 - 3e-6 - 0.01 * VDD * VDD)
    assert [(c.edge, c.charge) for c in charges] == [("rise", pytest.approx(0.01)), ("fall", pytest.approx(0.01))]
    assert hazards == []


def test_edge_with_no_output_crossing_fails(tmp_path):
    stuck = [(0, VDD), (1.1, VDD), (1.3, 2.0), (6.5, 2.0)]
    with pytest.raises(sweep.SweepError, match="Y must fall but does not cross VDD/2"):
        measure_inverter(tmp_path, stuck)


def test_output_that_ends_short_of_its_rail_fails(tmp_path):
    slow = [(0, VDD), (1.1, VDD), (1.3, 0.05), (4.2, 0.05), (4.5, VDD), (6.5, VDD)]
    with pytest.raises(sweep.SweepError, match="Y is at 0.05 V, not within 1% of 0 V"):
        measure_inverter(tmp_path, slow)


def and_gate_wave(tmp_path, output):
    timeline = sweep.plan(["A", "B"], "A", [sweep.Segment((("B", 0),), 0.6)], 2.0)
    columns = inverter_columns()
    columns["v(out_y)"] = output
    columns["v(in_b)"] = [(0, 0), (6.5, 0)]
    write_wave(tmp_path / "wave.txt", columns, 6.5)
    return timeline, sweep.read_wave(tmp_path / "wave.txt", list(columns))


def test_output_that_moves_where_the_function_holds_it_fails(tmp_path):
    timeline, wave = and_gate_wave(tmp_path, [(0, 0), (1.1, 0), (1.3, VDD), (6.5, VDD)])
    with pytest.raises(sweep.SweepError, match="Y moves to 3.3 V, where the function holds it at 0"):
        sweep.measure(AND2, timeline, wave, VDD, 0.01, {}, "case")


def test_glitch_on_a_held_output_is_a_hazard(tmp_path):
    leakage = {key: 0.0 for key in [(("A", 0), ("B", 0)), (("A", 1), ("B", 0))]}
    timeline, wave = and_gate_wave(tmp_path, [(0, 0), (1.1, 0), (1.2, 2.5), (1.3, 0), (6.5, 0)])
    timings, _, hazards = sweep.measure(AND2, timeline, wave, VDD, 0.01, leakage, "case")
    assert timings == []
    assert [(h.output, h.input_edge, h.crossings) for h in hazards] == [("Y", "rise", 2)]


# WAVE FILES
@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("time v(in_a) v(out_y) i(vdd)\n0 0 0 0\n1 0 0 0\n", "has columns"),
    ("time v(in_a) v(out_y) i(vdd) i(va)\n0 0 0 0 0\n1e-9 0 0 0\n", "does not hold 5 finite values"),
    ("time v(in_a) v(out_y) i(vdd) i(va)\n0 0 0 0 0\n1e-9 0 nan 0 0\n", "does not hold 5 finite values"),
    ("time v(in_a) v(out_y) i(vdd) i(va)\n0 0 0 0 0\n1e-9 0 x 0 0\n", "is not numbers"),
    ("time v(in_a) v(out_y) i(vdd) i(va)\n2e-9 0 0 0 0\n1e-9 0 0 0 0\n", "time steps back"),
    ("time v(in_a) v(out_y) i(vdd) i(va)\n0 0 0 0 0\n", "fewer than two points"),
])
def test_garbled_wave_files_fail(tmp_path, text, message):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_wave(tmp_path / "wave.txt", NAMES)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="cannot read wave file"):
        sweep.read_wave(tmp_path / "wave.txt", NAMES)


def test_short_wave_fails(tmp_path):
    columns = {name: [(t, v) for t, v in points if t <= 4.0] for name, points in inverter_columns().items()}
    write_wave(tmp_path / "wave.txt", columns, 4.0)
    wave = sweep.read_wave(tmp_path / "wave.txt", NAMES)
    with pytest.raises(sweep.SweepError, match="not the plan's 0 to 6.5 ns"):
        sweep.measure(INVERTER, inverter_timeline(), wave, VDD, 0.01, LEAKAGE, "case")


# SLOWEST STATE
P, Q = (("B", 0), ("C", 1)), (("B", 1), ("C", 0))


def timing(side, delay, slew=0.1, load=0.01, edge="rise", transition=0.05):
    return sweep.Timing(side, slew, load, "Y", edge, "rise", delay, transition, 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_unequal_delays_in_either_order(order):
    found = sweep.slowest([timing(P, 1.82), timing(Q, 1.70)][::order])
    assert found[("Y", "rise", 0.1, 0.01)].side == P


def test_table_takes_the_larger_of_two_states_that_swap_across_the_grid():
    # P is slower at the fast slew, Q at the slow slew and heavy load, as in the review's A3 to S case
    delays = {(0.02, 0.001): (1.82, 1.70), (0.02, 0.25): (2.40, 2.38), (2.5, 0.001): (1.72, 2.00),
              (2.5, 0.25): (2.30, 2.45)}
    timings = []
    for (slew, load), (p, q) in delays.items():
        for edge in ("rise", "fall"):
            timings += [timing(P, p, slew, load, edge, transition=0.1 * p), timing(Q, q, slew, load, edge, 0.1 * q)]
    points = ch.points_of({("A", "Y"): timings}, [0.02, 2.5], [0.001, 0.25], "case")[("A", "Y")]
    for key, (p, q) in delays.items():
        assert points[key].delay_rise == max(p, q) and points[key].delay_fall == max(p, q)
        assert points[key].transition_rise == pytest.approx(0.1 * max(p, q))


def test_missing_edge_at_an_entry_fails():
    with pytest.raises(ch.CharacteriseError, match="A to Y has no fall at 0.1 ns, 0.01 pF"):
        ch.points_of({("A", "Y"): [timing(P, 1.0)]}, [0.1], [0.01], "case")


# KEPT STATES
def measured(delays):
    """A Measured of one arc A to Y; delays maps (slew, load) to {side: delay} for both edges."""
    timings = [timing(side, delay, slew, load, edge) for (slew, load), found in delays.items()
               for side, delay in found.items() for edge in ("rise", "fall")]
    return ch.Measured({}, {("A", "Y"): timings}, {}, [])


ENDS = ([0.02, 2.5], [0.001, 0.25])
R = (("B", 0), ("C", 0))


def test_states_that_swap_across_the_grid_are_both_kept():
    found = search.keep({"tt": measured({(0.02, 0.001): {P: 1.82, Q: 1.70}, (0.02, 0.25): {P: 2.4, Q: 2.3},
                                         (2.5, 0.001): {P: 1.72, Q: 2.00}, (2.5, 0.25): {P: 2.3, Q: 2.2}})}, *ENDS)
    places, searched = found[("A", "Y", "rise")]
    assert searched == 2
    assert places == {P: ["tt 0.02 ns 0.001 pF", "tt 0.02 ns 0.25 pF", "tt 2.5 ns 0.25 pF"],
                      Q: ["tt 2.5 ns 0.001 pF"]}


@pytest.mark.parametrize("order", [1, -1])
def test_a_state_within_the_tolerance_of_a_kept_one_is_not_kept(order):
    # Q is the slowest at one place, but by less than 1%, so P covers every place alone
    entries = {(0.02, 0.001): [(P, 1.0), (Q, 1.005), (R, 0.5)], (0.02, 0.25): [(P, 2.0), (Q, 1.0), (R, 0.5)],
               (2.5, 0.001): [(P, 1.0), (Q, 0.9), (R, 0.5)], (2.5, 0.25): [(P, 2.0), (Q, 1.9), (R, 0.5)]}
    found = search.keep({"tt": measured({key: dict(pairs[::order]) for key, pairs in entries.items()})}, *ENDS)
    assert list(found[("A", "Y", "rise")][0]) == [P]


def test_negative_delays_are_covered_too():
    # a slow ramp into a fast gate puts the output's 50% ahead of the input's
    entries = {key: {P: -0.025, Q: -0.0252} for key in [(0.02, 0.001), (0.02, 0.25), (2.5, 0.001), (2.5, 0.25)]}
    found = search.keep({"tt": measured(entries)}, *ENDS)
    assert list(found[("A", "Y", "rise")][0]) == [P]


def test_a_state_past_the_tolerance_is_kept():
    entries = {(0.02, 0.001): {P: 1.0, Q: 1.0102}, (0.02, 0.25): {P: 2.0, Q: 1.0},
               (2.5, 0.001): {P: 1.0, Q: 0.9}, (2.5, 0.25): {P: 2.0, Q: 1.9}}
    found = search.keep({"tt": measured(entries)}, *ENDS)
    assert set(found[("A", "Y", "rise")][0]) == {P, Q}


def test_a_place_with_no_timing_fails():
    with pytest.raises(ch.CharacteriseError, match="A to Y has no rise at tt 2.5 ns 0.25 pF"):
        search.keep({"tt": measured({(0.02, 0.001): {P: 1.0}, (0.02, 0.25): {P: 1.0},
                                     (2.5, 0.001): {P: 1.0}})}, *ENDS)


# SIDE-STATE RECORDS
def record(netlist_hash):
    arc = sides.ArcSides("A", "Y", "rise", 4, [sides.Kept(P, ["tt 0.02 ns 0.001 pF"])])
    other = sides.ArcSides("A", "Y", "fall", 4, [sides.Kept(Q, ["ss 2.5 ns 0.25 pF"])])
    cover = [[[0], [0, 1]], [[1], [0]], [[0], [1]]]
    grid = sides.PinGrid("A", [0.02, 0.5, 2.5], [0.001, 0.25], [P, Q], {"tt": cover, "ss": cover},
                         {"tt": "worst 0.5 of the allowance", "ss": "worst 0.7 of the allowance"}, 4,
                         {"tt": 0.5, "ss": 0.7}, [R], 4)
    return sides.Sides("AND3", netlist_hash, [grid], [arc, other], 1e-4, {"tt": "worst 0.5 of the allowance"},
                       {"A to Y": 1}, {"search_tt": 12.0})


def test_record_reads_back(tmp_path):
    netlist = tmp_path / "AND3.spice"
    netlist.write_text("* AND3\n")
    path = tmp_path / "AND3.toml"
    sides.write(record(sides.netlists.digest(netlist)), path, "AND3.spice")
    found = sides.read(path, "AND3", netlist, ["A", "B", "C"], ["Y"], ["tt", "ss"])
    assert found.sides_of("A") == [P, Q] and found.reltol == 1e-4
    grid = found.grid("A")
    assert grid.slews == [0.02, 0.5, 2.5] and grid.loads == [0.001, 0.25] and grid.states == [P, Q]
    assert grid.ratios == {"tt": 0.5, "ss": 0.7}
    assert found.hazards == {"A to Y": 1} and found.cpu == {"search_tt": 12.0}
    assert grid.capacitance == [R] and grid.capacitance_searched == 4 and grid.middle() == (0.5, 0.25)
    # state by state, each with the slews at which it is among the slowest at that load
    assert grid.needed("tt", 0) == [(P, 0.02), (P, 2.5), (Q, 0.5)]
    assert grid.needed("tt", 1) == [(P, 0.02), (P, 0.5), (Q, 0.02), (Q, 2.5)]


def test_stale_record_fails_with_the_cell_name(tmp_path):
    netlist = tmp_path / "AND3.spice"
    netlist.write_text("* AND3\n")
    sides.write(record("0" * 64), tmp_path / "AND3.toml", "AND3.spice")
    with pytest.raises(sides.SidesError, match="AND3: .* is stale: .* run make sides"):
        sides.read(tmp_path / "AND3.toml", "AND3", netlist)


def test_missing_record_fails_with_the_cell_name(tmp_path):
    with pytest.raises(sides.SidesError, match="AND3: no side-state record .*; run make sides"):
        sides.read(tmp_path / "AND3.toml", "AND3")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("slews = ", "slews = ["), "cannot read"),
    (lambda text: text.replace('cell = "AND3"\n', ""), "garbled: KeyError"),
    (lambda text: text.replace('side = "B=0,C=1"', 'side = "B=2,C=1"'), "not PIN=0 or PIN=1"),
    (lambda text: text.replace('edge = "rise"', 'edge = "up"'), "edge is not rise or fall"),
    (lambda text: text.replace('slews = [0.02, 0.5, 2.5]', 'slews = [0.5, 0.02]'), "increasing positive"),
    (lambda text: text.replace('tt = [[[0], [0, 1]]', 'tt = [[[0], [0, 2]]'), "not indices of its 2 states"),
    (lambda text: text.replace('tt = [[[0], [0, 1]]', 'tt = [[[0], []]'), "not indices of its 2 states"),
    (lambda text: text.replace('tt = [[[0], [0, 1]], ', 'tt = ['), "cover is not 3 x 2"),
    (lambda text: text.replace('reltol = 0.0001', 'reltol = 0.01'), "reltol 0.01"),
    (lambda text: text.replace('cell = "AND3"', 'cell = "AND2"'), "holds the side states of AND2"),
    (lambda text: text.replace('capacitance = ["B=0,C=0"]\n', ""), "garbled: KeyError"),
    (lambda text: text.replace('capacitance = ["B=0,C=0"]', "capacitance = []"), "capacitance from 0 of 4"),
    (lambda text: text.replace("capacitance_searched = 4", "capacitance_searched = 0"), "capacitance from 1 of 0"),
])
def test_garbled_record_fails_with_the_cell_name(tmp_path, change, message):
    path = tmp_path / "AND3.toml"
    sides.write(record("0" * 64), path, "AND3.spice")
    path.write_text(change(path.read_text()))
    with pytest.raises(sides.SidesError, match=f"AND3: .*{message}"):
        sides.read(path, "AND3")


def test_record_naming_a_foreign_pin_fails(tmp_path):
    path = tmp_path / "AND3.toml"
    sides.write(record("0" * 64), path, "AND3.spice")
    with pytest.raises(sides.SidesError, match="does not set every other input"):
        sides.read(path, "AND3", None, ["A", "B", "D"], ["Y"])


def record_with(tmp_path, old, new):
    path = tmp_path / "AND3.toml"
    sides.write(record("0" * 64), path, "AND3.spice")
    path.write_text(path.read_text().replace(old, new))
    return path


def test_capacitance_state_naming_too_few_pins_fails(tmp_path):
    path = record_with(tmp_path, 'capacitance = ["B=0,C=0"]', 'capacitance = ["B=0"]')
    with pytest.raises(sides.SidesError, match="side state B=0 does not set every other input"):
        sides.read(path, "AND3", None, ["A", "B", "C"], ["Y"])


def test_a_search_that_replaces_the_capacitance_states_reads_a_record_without_them(tmp_path):
    path = record_with(tmp_path, 'capacitance = ["B=0,C=0"]\n', "")
    assert sides.read(path, "AND3", capacitance=False).grid("A").capacitance == []


# PIN CAPACITANCE
def charge(side, edge, value):
    return sweep.PinCharge(side, 0.5, 0.02, edge, value)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_charge_of_each_edge_is_kept_in_either_order(order):
    charges = [charge(P, "rise", 0.10), charge(Q, "rise", 0.20), charge(R, "rise", 0.15),
               charge(P, "fall", 0.30), charge(Q, "fall", 0.05), charge(R, "fall", 0.29)][::order]
    assert search.largest_charges(charges, "AND3") == [Q, P]


def test_of_equal_charges_the_first_measured_stays():
    charges = [charge(P, "rise", 0.2), charge(Q, "rise", 0.2), charge(Q, "fall", 0.1), charge(P, "fall", 0.1)]
    assert search.largest_charges(charges, "AND3") == [P, Q]


def test_an_edge_with_no_charge_fails():
    with pytest.raises(ch.CharacteriseError, match="AND3: no fall charge was measured"):
        search.largest_charges([charge(P, "rise", 0.2)], "AND3")


def test_legal_sides_leave_out_a_state_illegal_at_either_level_of_the_pin():
    spec = CellSpec("NAND2", "core", {"A": "input", "B": "input", "Y": "output"}, {"Y": logic.Expression("!(A&B)")},
                    logic.Expression("!(A&B)"))
    assert ch.legal_sides(spec, "A") == [(("B", 0),)]
    assert ch.legal_sides(AND2, "A") == [(("B", 0),), (("B", 1),)]


def test_capacitance_states_join_the_middle_entry_once():
    grid = sides.PinGrid("A", [0.02, 0.5, 2.5], [0.001, 0.25], [P], {}, capacitance=[P, R])
    found = sides.Sides("AND3", "0" * 64, [grid], [])
    plans = {"A": ([0.02, 0.5, 2.5], [0.001, 0.25], [[(P, 0.02)], [(P, 0.5)]])}
    assert ch.with_capacitance(plans, found) == {"A": ([0.02, 0.5, 2.5], [0.001, 0.25],
                                                       [[(P, 0.02)], [(P, 0.5), (R, 0.5)]])}
    assert plans["A"][2][1] == [(P, 0.5)]


def test_timings_of_states_outside_the_plan_are_dropped_and_their_charges_kept():
    context = ch.Context(AND2, ["A", "B", "Y"], Path("none"), spice.corner("tt"), Path("none"))
    side, other = (("B", 1),), (("B", 0),)
    plans = {"A": ([0.5], [0.02], [[(side, 0.5)]])}
    timings = [sweep.Timing(found, 0.5, 0.02, "Y", edge, edge, delay, 0.1, 0.0)
               for found, delay in ((side, 0.2), (other, 0.9)) for edge in ("rise", "fall")]
    charges = [sweep.PinCharge(found, 0.5, 0.02, edge, value)
               for found, value in ((side, 0.01), (other, 0.03)) for edge in ("rise", "fall")]
    item = sweep.Sweep(AND2, context.corner, "A", [], [0.02], None)
    measured = ch.collect(context, plans, [item], [(timings, charges, [])])
    assert {t.side for t in measured.timings[("A", "Y")]} == {side}
    assert measured.points[("A", "Y")][(0.5, 0.02)].delay_rise == 0.2
    assert ch.pin_capacitance(context, measured.charges["A"], [0.5], [0.02]) == pytest.approx((0.03 / 3.3,) * 2)


def test_record_without_a_corner_fails(tmp_path):
    path = tmp_path / "AND3.toml"
    sides.write(record("0" * 64), path, "AND3.spice")
    with pytest.raises(sides.SidesError, match="AND3: .*pin A names no side state to simulate at ff"):
        sides.read(path, "AND3", None, ["A", "B", "C"], ["Y"], ["tt", "ss", "ff"])


# POINT COVER
def by_state(delays):
    """(A, Y, side) -> {(slew, load): Point} from {(slew, load): {side: delay}}, rise and fall alike."""
    found = {}
    for key, pairs in delays.items():
        for side, delay in pairs.items():
            found.setdefault(("A", "Y", side), {})[key] = ch.Point(delay, delay, 0.1, 0.1, 0.0, 0.0)
    return found


def test_point_cover_takes_the_slowest_at_each_entry():
    delays = {(0.1, 0.01): {P: 1.82, Q: 1.70}, (0.1, 0.1): {P: 2.4, Q: 2.41}, (1.0, 0.01): {P: 1.72, Q: 2.0},
              (1.0, 0.1): {P: 2.0, Q: 2.3}}
    rows = search.point_cover(by_state(delays), "A", [P, Q], [0.1, 1.0], [0.01, 0.1])
    # at 0.1 ns and 0.1 pF the two lie within 1%, and P comes first
    assert rows == [[[0], [0]], [[1], [1]]]


@pytest.mark.parametrize("order", [1, -1])
def test_point_cover_in_either_order_of_states(order):
    delays = {(0.1, 0.01): {P: 1.0, Q: 1.5, R: 1.2}}
    states = [P, Q, R][::order]
    rows = search.point_cover(by_state(delays), "A", states, [0.1], [0.01])
    assert [states[i] for i in rows[0][0]] == [Q]


# ALTERED PLANS
ROOT = Path(__file__).resolve().parent.parent


def test_later_loads_with_their_own_plans_match_decks_of_their_own(tmp_path):
    """The second transient of a deck runs on altered PWL sources and capacitors; it must time as a fresh deck."""
    netlist = ROOT / "build" / "extracted" / "HV_INV_X1.spice"
    assert netlist.is_file(), f"{netlist} is missing; make extract writes it"
    spec = ch.read_spec("HV_INV_X1")
    corner = spice.corner("tt")
    ports = spice.subckt_ports(netlist, "HV_INV_X1")
    plans = [[sweep.Segment((), 0.1)], [sweep.Segment((), 0.5), sweep.Segment((), 1.0)]]
    loads = [0.01, 0.05]
    leakage = {(("A", 0),): 0.0, (("A", 1),): 0.0}
    together = sweep.job(spec, ports, netlist, corner, "A", plans, loads, tmp_path / "together", "case")
    apart = [sweep.job(spec, ports, netlist, corner, "A", found, [load], tmp_path / f"apart{k}", "case")
             for k, (found, load) in enumerate(zip(plans, loads))]
    outcomes = sweep.run([together] + apart, lambda _: leakage, 3)
    joined = outcomes[0][0]
    separate = outcomes[1][0] + outcomes[2][0]
    assert [(t.slew, t.load, t.edge) for t in joined] == [(t.slew, t.load, t.edge) for t in separate]
    for a, b in zip(joined, separate):
        assert a.delay == pytest.approx(b.delay, rel=1e-3) and a.transition == pytest.approx(b.transition, rel=1e-3)


# SEARCH CACHE AND DOCUMENT
def test_cached_result_is_reused_only_under_its_key(tmp_path):
    context = ch.Context(INVERTER, ["A", "Y"], Path("none"), spice.corner("tt"), tmp_path)
    calls = []

    def make():
        calls.append(1)
        context.cpu += 30.0
        return {"grid": len(calls)}

    path = tmp_path / "step.pickle"
    contexts = {"tt": context}
    assert search.cached(path, ("a", 1), True, make, contexts) == {"grid": 1}
    assert search.cached(path, ("a", 1), True, make, contexts) == {"grid": 1}
    assert len(calls) == 1 and context.cpu == 60.0      # the reused result brings its CPU time along
    assert search.cached(path, ("a", 2), True, make, contexts) == {"grid": 2}
    assert search.cached(path, ("a", 2), False, make, contexts) == {"grid": 3}
    path.write_bytes(b"garbled")
    assert search.cached(path, ("a", 2), True, make, contexts) == {"grid": 4}


def test_side_state_document_is_current():
    records = [sides.read(path, path.stem) for path in sorted((ROOT / "sides").glob("*.toml"))]
    assert records, "sides/ holds no record"
    written = (ROOT / "doc" / "sides.md").read_text()
    assert written == sides.document(records), "doc/sides.md is stale; run python -m jigsaw.sides sides/*.toml"


# RELTOL COMPARISON
@pytest.mark.parametrize("order", [1, -1])
def test_reltol_comparison_takes_the_worst_figure_in_either_order(order):
    loose = [timing(P, 1.000, transition=0.100), timing(Q, 2.000, transition=0.100)][::order]
    tight = [timing(P, 1.005, transition=0.100), timing(Q, 2.000, transition=0.102)][::order]
    worst, where = search.differences(loose, tight)
    assert worst == pytest.approx(0.02 / 1.02) and where.startswith("transition of Y rise in B=1,C=0")


def test_reltol_comparison_of_other_edges_fails():
    with pytest.raises(ch.CharacteriseError, match="did not time the same edges twice"):
        search.differences([timing(P, 1.0)], [timing(Q, 1.0)])
    with pytest.raises(ch.CharacteriseError, match="did not time the same edges twice"):
        search.differences([], [])


def test_record_whose_grid_was_not_chosen_at_a_corner_fails(tmp_path):
    path = tmp_path / "AND3.toml"
    sides.write(record("0" * 64), path, "AND3.spice")
    path.write_text(path.read_text().replace("[pin.ratios]\ntt = 0.5\nss = 0.7\n", "[pin.ratios]\ntt = 0.5\n"))
    assert sides.read(path, "AND3", None, ["A", "B", "C"], ["Y"], ["tt"]).grid("A").ratios == {"tt": 0.5}
    with pytest.raises(sides.SidesError, match="AND3: .*pin A gives no grid error at ss"):
        sides.read(path, "AND3", None, ["A", "B", "C"], ["Y"], ["tt", "ss"])

from pathlib import Path

import pytest

from jigsaw import logic, options, spice, sweep
from jigsaw.cell import CellSpec

INVERTER = CellSpec("INV", "core", {"A": "input", "Y": "output"}, {"Y": logic.Expression("!A")})


def timing(delay=1.0, transition=0.5, output="Y", slew=0.1):
    return sweep.Timing((("B", 0),), slew, 0.01, output, "rise", "fall", delay, transition, 0.0)


def worst(reference, trial):
    return options.compare({"INV/tt A": reference}, {"INV/tt A": trial})


# LIMITS
@pytest.mark.parametrize("percent, kept", [(0.4, True), (0.6, False), (-0.4, True), (-0.6, False)])
def test_delay_just_inside_and_past_half_a_percent(percent, kept):
    found = worst([timing(delay=1.0)], [timing(delay=1.0 * (1 + percent / 100))])
    assert found["delay"].ratio == pytest.approx(abs(percent) / 0.5)
    assert options.accepted(found) == kept


@pytest.mark.parametrize("picoseconds, kept", [(0.4, True), (0.6, False)])
def test_short_delay_is_judged_on_half_a_picosecond(picoseconds, kept):
    found = worst([timing(delay=0.02)], [timing(delay=0.02 + picoseconds / 1000)])
    assert options.accepted(found) == kept


@pytest.mark.parametrize("percent, kept", [(0.9, True), (1.1, False)])
def test_transition_just_inside_and_past_one_percent(percent, kept):
    found = worst([timing(transition=0.5)], [timing(transition=0.5 * (1 + percent / 100))])
    assert found["transition"].ratio == pytest.approx(percent)
    assert options.accepted(found) == kept


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_arcs_in_either_order(order):
    reference = [timing(output="Y"), timing(output="Z")]
    trial = [timing(output="Y", delay=1.002), timing(output="Z", delay=1.004)]
    found = worst(reference[::order], trial[::order])
    assert found["delay"].ratio == pytest.approx(0.8) and " to Z " in found["delay"].where


def test_edge_timed_in_one_run_only_fails():
    with pytest.raises(options.OptionsError, match="did not time the same edges: .* to Z .* only in the present"):
        worst([timing(output="Y"), timing(output="Z")], [timing(output="Y")])
    with pytest.raises(options.OptionsError, match="only in the trial"):
        worst([timing(output="Y")], [timing(output="Y"), timing(slew=0.5)])


def test_empty_reference_fails():
    with pytest.raises(options.OptionsError, match="timed no edge"):
        options.compare({}, {})


# WAVES
def written_sweep(tmp_path, text):
    timeline = sweep.plan(["A"], "A", [sweep.Segment((), 0.6)], 2.0)
    job = spice.Job("INV/tt/case/A", tmp_path, "")
    if text is not None:
        (tmp_path / sweep.wave_name(0)).write_text(text)
    return sweep.Sweep(INVERTER, spice.corner("tt"), "A", [timeline], [0.01], job)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read wave file"),
    ("time v(in_a) v(out_y) i(vdd) i(va)\n0 0 3.3 0 0\n1e-9 x 3.3 0 0\n", "is not numbers"),
    ("time v(out_y)\n0 3.3\n1e-9 3.3\n", "has columns"),
])
def test_missing_or_garbled_wave_fails(tmp_path, text, message):
    with pytest.raises(options.OptionsError, match=message):
        options.read_sweeps([written_sweep(tmp_path, text)], {("INV", "tt"): {}})


# TRIALS
def test_trial_changes_one_setting_from_the_present():
    assert options.parse_trial("max_step=2") == sweep.Settings(max_step=2.0)
    assert options.parse_trial("trtol=7,method=gear").method == "gear"
    assert options.parse_trial("sized=1").sized


@pytest.mark.parametrize("text", ["max_step", "step=2", "max_step=fast", "method=euler", "sized=yes"])
def test_garbled_trial_fails(text):
    with pytest.raises(options.OptionsError, match=f"trial '{text}'"):
        options.parse_trial(text)

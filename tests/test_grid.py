import pytest

from jigsaw import characterise as ch

SLEWS, LOADS = [0.1, 0.3], [0.01, 0.03]
ARC = ("A", "Y")


def surface(value):
    """Points of one arc on the grid and its midpoints; value(slew, load) gives every figure in ns."""
    found = {}
    for slew in sorted(set(SLEWS) | set(ch.midpoints(SLEWS))):
        for load in sorted(set(LOADS) | set(ch.midpoints(LOADS))):
            figure = value(slew, load)
            found[(slew, load)] = ch.Point(figure, figure, figure, figure, 0.0, 0.0)
    return {ARC: found}


def flat(slew, load):
    return 1.0


def bent(percent):
    """1 ns at the middle slew and percent more at the two grid slews, so that the slew midpoint is off by
    percent of its own value."""
    return lambda slew, load: 1.0 if slew == ch.midpoints(SLEWS)[0] else 1.0 + percent / 100


# WORST CORNER
@pytest.mark.parametrize("order", [1, -1])
def test_worse_of_two_corners_is_found_in_either_order(order):
    known = dict([("tt", surface(bent(3.0))), ("ss", surface(bent(4.0)))][::order])
    slew_ratio, load_ratio, worst = ch.grid_error_over(known, SLEWS, LOADS)
    corner, (ratio, record) = ch.worst_corner(worst)
    assert corner == "ss" and ratio == pytest.approx(0.8)
    assert worst["tt"][0] == pytest.approx(0.6)
    assert slew_ratio == [pytest.approx(0.8)] and load_ratio == [pytest.approx(0.0, abs=1e-9)]


# THE ALLOWANCE AT SS
@pytest.mark.parametrize("percent, refused", [(4.9, False), (5.1, True)])
def test_grid_just_past_five_percent_at_ss_is_refused(percent, refused):
    known = {"tt": surface(flat), "ss": surface(bent(percent)), "ff": surface(flat)}
    slew_ratio, _, worst = ch.grid_error_over(known, SLEWS, LOADS)
    corner, (ratio, _) = ch.worst_corner(worst)
    assert corner == "ss" and ratio == pytest.approx(percent / 5)
    assert (ratio > 1) == refused
    assert ch.refine(SLEWS, slew_ratio) == (SLEWS[:1] + ch.midpoints(SLEWS) + SLEWS[1:] if refused else SLEWS)


def test_grid_search_refines_for_the_corner_that_needs_it():
    """Curvature in slew at ss alone gives the grid more slews than tt alone would."""
    def points(corners):
        def measured(slews, loads):
            found = {}
            for corner in corners:
                bend = 0.0 if corner == "tt" else 0.2
                found[corner] = {ARC: {(s, l): ch.Point(*(4 * [0.05 + 0.5 * s + 4 * l + bend * s * s]), 0, 0)
                                       for s in slews for l in loads}}
            return found
        return measured

    alone = ch.choose_grid(points(["tt"]), "FAKE", log=lambda message: None)
    both = ch.choose_grid(points(["tt", "ss"]), "FAKE", log=lambda message: None)
    assert len(alone[0]) == ch.START_POINTS and len(both[0]) > ch.START_POINTS
    assert set(both[2]) == {"tt", "ss"} and all(ratio <= 1 for ratio, _ in both[2].values())


def test_grid_with_no_corner_fails():
    with pytest.raises(ch.CharacteriseError, match="no corner was measured"):
        ch.grid_error_over({}, SLEWS, LOADS)

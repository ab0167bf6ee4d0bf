import copy
import math

import pytest

from jigsaw import liberty
from jigsaw.liberty import Table

SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.1]


def table(name, output_edge, input_edge, scale=1.0):
    values = [[scale * (0.05 + s + 2 * l) for l in LOADS] for s in SLEWS]
    return Table(name, list(SLEWS), list(LOADS), values, output_edge, input_edge)


def inverter_timing():
    tables = {
        "cell_rise": table("cell_rise", "rise", "fall"),
        "rise_transition": table("rise_transition", "rise", "fall"),
        "cell_fall": table("cell_fall", "fall", "rise", 0.8),
        "fall_transition": table("fall_transition", "fall", "rise", 0.8),
        "rise_power": table("rise_power", "rise", "fall", 0.1),
        "fall_power": table("fall_power", "fall", "rise", 0.1),
    }
    return liberty.Timing("A", "negative_unate", "", tables)


def library(timing=None):
    pins = [liberty.Pin("A", "input", 0.006, 0.0059, max_transition=SLEWS[-1]),
            liberty.Pin("Y", "output", function="!A", max_capacitance=LOADS[-1],
                        timings=[timing or inverter_timing()])]
    cell = liberty.Cell("HV_INV_X1", 14.515, "core", pins, [("!A", 0.39), ("A", 0.88)])
    tap = liberty.Cell("HV_TAP", 7.2576, "welltap", [], [("", 0.0)])
    return liberty.Library("jigsaw_hv_tt_3p30V_25C", 3.3, 25, "tt", [cell, tap], "generated")


# A GOOD LIBRARY
def test_library_text_has_header_units_and_thresholds():
    text = liberty.write(library())
    for line in ('time_unit : "1ns";', "capacitive_load_unit (1,pf);", 'leakage_power_unit : "1pW";',
                 "input_threshold_pct_rise : 50;", "slew_lower_threshold_pct_fall : 20;",
                 "slew_upper_threshold_pct_rise : 80;", "nom_voltage : 3.3;",
                 "operating_conditions (jigsaw_hv_tt_3p30V_25C)", "timing_sense : negative_unate;",
                 "cell_leakage_power : 0.635;", 'when : "!A";', "dont_use : true;"):
        assert line in text, line
    assert text.count("timing ()") == 1 and text.count("internal_power ()") == 1


def test_cell_with_no_input_has_no_state_groups():
    text = liberty.write(library())
    tap = text[text.index("cell (HV_TAP)"):]
    assert "leakage_power ()" not in tap and "cell_leakage_power : 0;" in tap


# REFUSED TABLES
def test_missing_table_is_refused():
    timing = inverter_timing()
    del timing.tables["fall_transition"]
    with pytest.raises(liberty.LibertyError, match="no fall_transition table"):
        liberty.write(library(timing))


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_nan_is_refused(bad):
    timing = inverter_timing()
    timing.tables["cell_rise"].values[1][2] = bad
    with pytest.raises(liberty.LibertyError, match="cell_rise holds"):
        liberty.write(library(timing))


def test_swapped_rise_and_fall_are_refused():
    timing = inverter_timing()
    tables = timing.tables
    tables["cell_rise"], tables["cell_fall"] = copy.deepcopy(tables["cell_fall"]), copy.deepcopy(tables["cell_rise"])
    tables["cell_rise"].name, tables["cell_fall"].name = "cell_rise", "cell_fall"
    with pytest.raises(liberty.LibertyError, match="cell_rise holds the output's fall edge"):
        liberty.write(library(timing))


def test_power_tables_swapped_are_refused():
    timing = inverter_timing()
    timing.tables["rise_power"], timing.tables["fall_power"] = timing.tables["fall_power"], timing.tables["rise_power"]
    with pytest.raises(liberty.LibertyError, match="the rise_power table holds fall_power"):
        liberty.write(library(timing))


def test_table_from_the_wrong_input_edge_is_refused():
    timing = inverter_timing()
    timing.sense = "positive_unate"
    with pytest.raises(liberty.LibertyError, match="input's fall edge, which a positive_unate arc does not take"):
        liberty.write(library(timing))


def test_wrong_shape_is_refused():
    timing = inverter_timing()
    timing.tables["rise_transition"].values.pop()
    with pytest.raises(liberty.LibertyError, match="rise_transition is not 3 x 3"):
        liberty.write(library(timing))


def test_index_out_of_order_is_refused():
    timing = inverter_timing()
    timing.tables["cell_fall"].index_2 = [0.001, 0.1, 0.01]
    with pytest.raises(liberty.LibertyError, match="index_2 is not increasing"):
        liberty.write(library(timing))


def test_transition_of_zero_is_refused():
    timing = inverter_timing()
    timing.tables["fall_transition"].values[0][0] = 0.0
    with pytest.raises(liberty.LibertyError, match="transition of zero or less"):
        liberty.write(library(timing))


def test_input_without_capacitance_is_refused():
    lib = library()
    lib.cells[0].pins[0].fall_capacitance = None
    with pytest.raises(liberty.LibertyError, match="HV_INV_X1/A: input capacitance None"):
        liberty.write(lib)


def test_leakage_nan_is_refused():
    lib = library()
    lib.cells[0].leakage[1] = ("A", math.nan)
    with pytest.raises(liberty.LibertyError, match="leakage nan when A"):
        liberty.write(lib)

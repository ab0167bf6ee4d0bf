from pathlib import Path

import pytest

from jigsaw import spice

CASES = Path(__file__).parent / "cases" / "spice"


def job(tmp_path, case, expect=()):
    return spice.Job(case, tmp_path / case, (CASES / f"{case}.sp").read_text(), list(expect))


# RUNS
def test_good_deck_gives_its_values(tmp_path):
    results = spice.run(job(tmp_path, "good", ["middle", "current"]))
    assert results["middle"] == pytest.approx(1.0)
    assert results["current"] == pytest.approx(1e-3)
    assert "set num_threads=1" in (tmp_path / "good" / ".spiceinit").read_text()


def test_garbled_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="garbled: unparsed result line 1"):
        spice.run(job(tmp_path, "garbled"))


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="failed_measure: Error: measure +crossing"):
        spice.run(job(tmp_path, "failed_measure", ["crossing"]))


def test_operating_point_that_does_not_converge_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no_convergence: Warning: singular matrix"):
        spice.run(job(tmp_path, "no_convergence", ["current"]))


@pytest.mark.parametrize("line, fault", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"out3\"", True),
    ("tran simulation(s) aborted", True),
    ("Error: Transient op failed, timestep too small", True),
    ("Warning: singular matrix:  check node vone#branch", True),
    ("doAnalyses: iteration limit reached", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", False),
    ("No. of Data Rows : 14020", False),
])
def test_log_lines_that_stop_a_run(line, fault):
    assert bool(spice.first_fault(f"Circuit: * deck\n{line}\n")) == fault


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing_model: ngspice exit 1 .*nokit/cornerMOShv.lib"):
        spice.run(job(tmp_path, "missing_model", ["current"]))


def test_missing_model_file_is_refused_before_a_run():
    with pytest.raises(spice.SimulationError, match="model file .*nokit.lib is missing"):
        spice.model_file("nokit.lib")


def test_missing_result_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no result for power"):
        spice.run(job(tmp_path, "good", ["middle", "power"]))


def test_unknown_kit_fails(tmp_path):
    bad = job(tmp_path, "good")
    bad.kit = "nokit"
    with pytest.raises(spice.SimulationError, match="kit 'nokit' is not installed"):
        spice.run(bad)


def test_pool_stops_on_the_failed_job(tmp_path):
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.run_all([job(tmp_path, "good"), job(tmp_path, "garbled")], workers=2, joblist=tmp_path / "jobs.txt")
    lines = (tmp_path / "jobs.txt").read_text().splitlines()
    assert len(lines) == 2 and all("ngspice -b deck.sp" in line for line in lines)


# RESULT TEXT
@pytest.mark.parametrize("text, message", [
    ("delay\n", "unparsed result line 1"),
    ("delay 1e-9 extra\n", "unparsed result line 1"),
    ("delay 1e-9\nslew $&slew\n", "unparsed result line 2"),
    ("delay nan\n", "delay is nan"),
    ("delay 1e-9\ndelay 2e-9\n", "given twice"),
])
def test_garbled_results_fail(text, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.parse_results(text, "case")


def test_results_read_back():
    assert spice.parse_results("delay 1.5E-11\n\nslew -2e-12\n", "case", ["delay"]) == {"delay": 1.5e-11, "slew": -2e-12}


# CORNERS
def test_corners_come_from_the_limits_file():
    found = {c.name: c for c in spice.corners()}
    assert found["tt"].liberty_name == "jigsaw_hv_tt_3p30V_25C"
    assert found["ss"].liberty_name == "jigsaw_hv_ss_3p00V_125C"
    assert found["ff"].liberty_name == "jigsaw_hv_ff_3p60V_m40C"


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="corner 'sf'"):
        spice.corner("sf")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\n")
    with pytest.raises(spice.SimulationError, match="cannot read the corners"):
        spice.corners(path)


def test_subckt_ports_read_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt CELL A B\n+ Y VDD VSS\n.ends\n")
    assert spice.subckt_ports(path, "CELL") == ("A", "B", "Y", "VDD", "VSS")
    with pytest.raises(spice.SimulationError, match="no subckt OTHER"):
        spice.subckt_ports(path, "OTHER")


@pytest.mark.parametrize("log, fault", [
    ("transient_op", "Note: Transient op started"),
    ("gmin_stepping", ""),
])
def test_transient_fallback_stops_a_run_and_completed_gmin_stepping_does_not(log, fault):
    assert spice.first_fault((CASES / "logs" / f"{log}.txt").read_text()) == fault


def test_fault_names_the_step_echoed_before_it():
    log = f"{spice.MARKER}state A=0\nNote: Starting dynamic gmin stepping\n{spice.MARKER}state A=1\n" \
          "Note: Transient op started\n"
    assert spice.first_fault(log) == "Note: Transient op started in state A=1"

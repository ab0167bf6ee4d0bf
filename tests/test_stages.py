import os
import subprocess
import sys
from pathlib import Path

import pytest

from jigsaw import stages

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "scripts" / "stage"
BUSY = "import time\nwhile time.process_time() < 0.4: pass\nprint(time.process_time())"


PROCESSOR = "processor: Intel Xeon Processor (Skylake), 2000 MHz, nproc 8\n"


def run_stage(tmp_path, *command):
    done = subprocess.run([str(STAGE), "probe", *command], cwd=tmp_path, capture_output=True, text=True)
    return done, stages.read(tmp_path / "build" / "stages.txt")[1]


# STAGE SCRIPT
# the two children run at once only on cores that no other test takes
@pytest.mark.alone
def test_cpu_of_a_stage_is_the_sum_of_its_processes(tmp_path):
    # two busy children at once, each reporting its own CPU time
    script = f'{sys.executable} -c "$0" > one.txt & {sys.executable} -c "$0" > two.txt; wait'
    done, recorded = run_stage(tmp_path, "sh", "-c", script, BUSY)
    assert done.returncode == 0, done.stderr
    children = sum(float((tmp_path / name).read_text()) for name in ("one.txt", "two.txt"))
    stage = recorded[0]
    assert stage.name == "probe" and stage.status == 0
    assert children - 0.1 <= stage.cpu <= children + 0.5        # one decimal is written
    assert stage.wall < stage.cpu


def test_record_opens_with_this_machine_once(tmp_path):
    run_stage(tmp_path, "true")
    done, recorded = run_stage(tmp_path, "true")
    machine, _ = stages.read(tmp_path / "build" / "stages.txt")
    assert done.returncode == 0 and len(recorded) == 2
    assert machine.cores == len(os.sched_getaffinity(0)) and machine.clock > 0 and machine.model


def test_failed_stage_keeps_its_status(tmp_path):
    done, recorded = run_stage(tmp_path, "sh", "-c", "exit 3")
    assert done.returncode == 3
    assert recorded[0].status == 3 and recorded[0].cpu < 0.5


# TABLE
def written(tmp_path, text, processor=PROCESSOR):
    path = tmp_path / "stages.txt"
    path.write_text(processor + text)
    return path


def test_table_totals_and_budgets(tmp_path):
    path = written(tmp_path, "generator   10.0 s   120.0 s  exit 0\nsignoff   20.5 s  2400.0 s  exit 1\n")
    lines = stages.table(*stages.read(path)).splitlines()
    assert lines[0] == "processor: Intel Xeon Processor (Skylake), 2000 MHz, nproc 8"
    assert lines[2].split() == ["generator", "10.0", "120.0", "2.00", "8", "0"]
    assert lines[3].split() == ["signoff", "20.5", "2400.0", "40.00", "125", "1"]
    assert lines[4].split() == ["total", "30.5", "2520.0", "42.00", "197"]


@pytest.mark.parametrize("cpu, over", [(420.0, False), (420.6, True)])
def test_stage_just_past_its_budget_is_flagged(tmp_path, cpu, over):
    path = written(tmp_path, f"unit-tests 1.0 s {cpu} s  exit 0\n")
    assert ("over budget" in stages.table(*stages.read(path)).splitlines()[2]) == over


@pytest.mark.parametrize("cpu, over", [(11820.0, False), (11820.6, True)])
def test_run_just_past_the_whole_budget_is_flagged(tmp_path, cpu, over):
    path = written(tmp_path, f"other 1.0 s {cpu} s  exit 0\n")
    assert ("over budget" in stages.table(*stages.read(path)).splitlines()[-1]) == over


@pytest.mark.parametrize("processor", [
    "",
    "processor: , 2000 MHz, nproc 8\n",
    "processor: AMD EPYC,  MHz, nproc 8\n",
    "processor: AMD EPYC, 2445 MHz\n",
])
def test_record_with_no_processor_line_is_refused(tmp_path, processor):
    path = written(tmp_path, "generator   10.0 s   120.0 s  exit 0\n", processor)
    with pytest.raises(stages.StageError, match="stages.txt:1: the record does not begin with the processor line"):
        stages.read(path)


@pytest.mark.parametrize("text, message", [
    ("venv             24.7 s  exit 0\n", "stages.txt:2: unparsed stage line"),
    ("venv 1.0 s 2.0 s  exit 0\nsignoff 1.0 s x s  exit 0\n", "stages.txt:3: unparsed stage line"),
    ("", "no stage was recorded"),
])
def test_garbled_or_empty_record_fails(tmp_path, text, message):
    with pytest.raises(stages.StageError, match=message):
        stages.read(written(tmp_path, text))


def test_missing_record_fails(tmp_path, capsys):
    assert stages.main([str(tmp_path / "stages.txt")]) == 1
    assert "cannot read the stage times" in capsys.readouterr().out


# STAGES INSIDE SIGNOFF
def test_inside_rows_are_summed_by_name_and_kept_out_of_the_total(tmp_path):
    path = written(tmp_path, "signoff   20.5 s  2400.0 s  exit 0\n")
    inside = tmp_path / "inside.txt"
    inside.write_text("qcrit-BPC51_X1 30.0 s 420.0 s exit 0\nqcrit-CMP42_X1 10.0 s 180.6 s exit 0\n")
    lines = stages.table(*stages.read(path), stages.read_inside(inside)).splitlines()
    assert lines[3].split() == ["total", "20.5", "2400.0", "40.00", "197"]
    assert lines[5].split() == ["qcrit", "40.0", "600.6", "10.01", "10", "0", "over", "budget"]


@pytest.mark.parametrize("text, message", [
    ("qcrit-HV_INV_X1 1.0 s exit 0\n", "inside.txt:1: unparsed stage line"),
    ("", "no stage was recorded"),
])
def test_garbled_or_empty_inside_record_fails(tmp_path, text, message):
    inside = tmp_path / "inside.txt"
    inside.write_text(text)
    with pytest.raises(stages.StageError, match=message):
        stages.read_inside(inside)


def test_missing_inside_record_fails(tmp_path):
    with pytest.raises(stages.StageError, match="cannot read the times of the stages inside signoff"):
        stages.read_inside(tmp_path / "inside.txt")

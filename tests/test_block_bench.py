import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "central_block.v"
BENCH = ROOT / "block" / "tb_central_block.v"
CELLS = sorted((ROOT / "verilog").glob("*.v"))
FAULTS = ROOT / "tests" / "faults"
SHORT = 4096


@pytest.fixture(scope="module", autouse=True)
def tools():
    # a missing simulator fails the bench tests, never skips them
    for tool in ("iverilog", "vvp", "git"):
        assert shutil.which(tool), f"{tool} is not on PATH; the block testbench needs it"
    assert CELLS, "no cell models in verilog/"


def compile_bench(tmp_path, netlist):
    program = tmp_path / "tb_central_block.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-o", str(program), str(BENCH), str(netlist), *map(str, CELLS)]
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    return done, program


def run_bench(tmp_path, netlist, vectors=SHORT):
    done, program = compile_bench(tmp_path, netlist)
    assert done.returncode == 0, done.stderr
    return subprocess.run(["vvp", "-n", str(program), f"+vectors={vectors}"],
                          cwd=tmp_path, capture_output=True, text=True)


# STRUCTURAL NETLIST
def test_netlist_passes_a_limited_run(tmp_path):
    done = run_bench(tmp_path, NETLIST)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"LIMITED by +vectors, {SHORT} of 1048576 vectors checked" in done.stdout
    assert "PASS" not in done.stdout


# PLANTED BUGS
@pytest.mark.parametrize("patch, message", [("block_swap.patch", "central_block: mismatch at vector"),
                                            ("block_swap_carries.patch", "central_block: output mismatch at vector")],
                         ids=["bottom-yi-zi", "compressor-ca-co"])
def test_planted_bug_fails(tmp_path, patch, message):
    copy = tmp_path / "block" / "central_block.v"
    copy.parent.mkdir()
    shutil.copy(NETLIST, copy)
    patched = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stderr
    assert copy.read_text() != NETLIST.read_text()

    done = run_bench(tmp_path, copy)
    assert done.returncode != 0
    assert message in done.stdout
    assert "LIMITED" not in done.stdout


# BROKEN INPUTS
def test_missing_netlist_fails(tmp_path):
    done, program = compile_bench(tmp_path, tmp_path / "central_block.v")
    assert done.returncode != 0
    assert "No such file" in done.stderr
    assert not program.exists()


def test_truncated_netlist_fails(tmp_path):
    text = NETLIST.read_text()
    garbled = tmp_path / "central_block.v"
    garbled.write_text(text[: text.index("BPC51_X1 counter_0")])
    done, program = compile_bench(tmp_path, garbled)
    assert done.returncode != 0
    assert not program.exists()

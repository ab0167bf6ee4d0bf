import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jigsaw import mapping

ROOT = Path(__file__).resolve().parent.parent
MAPPING = ROOT / "block" / "bpm6x6_mapping.toml"
GARBLED = ROOT / "tests" / "cases" / "mapping" / "garbled.toml"
FAULTS = ROOT / "tests" / "faults"
PRODUCT_23 = '    { name = "and_23", cell = "HV_AND2_X1", pins = { A = "j2_buf", B = "k3_buf", X = "pp23" } },\n'


def variant(tmp_path, *edits):
    """A copy of the committed mapping with each (old, new) made exactly once."""
    text = MAPPING.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"'{old}' is not in the mapping exactly once"
        text = text.replace(old, new)
    copy = tmp_path / "bpm6x6_mapping.toml"
    copy.write_text(text)
    return copy


def refused(path):
    with pytest.raises(mapping.MappingError) as error:
        mapping.check(path)
    return str(error.value)


def run(path):
    return subprocess.run([sys.executable, "-m", "jigsaw.mapping", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


# COMMITTED MAPPING
def test_committed_mapping_is_proven():
    done = run(MAPPING)
    assert done.returncode == 0, done.stderr
    line = done.stdout.strip()
    assert "\n" not in line
    for part in ("5 counters", "9 CMP42_X1", "36 AND gates", "10 ties", "12 buffers",
                 "1280 transistors (1236 M lines, m counted once)", "outputs by column 1 1 1 1 1 2 2 2 2 2 2",
                 "4096 operand pairs"):
        assert part in line


# WEIGHTS
def test_planted_wrong_weight_fails(tmp_path):
    copy = tmp_path / "block" / "bpm6x6_mapping.toml"
    copy.parent.mkdir()
    shutil.copy(MAPPING, copy)
    patched = subprocess.run(["git", "apply", str(FAULTS / "mapping_wrong_weight.patch")], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stderr
    assert copy.read_text() != MAPPING.read_text()

    done = run(copy)
    assert done.returncode == 1
    assert "proof fails at J = 3, K = 11: the weighted outputs sum to 65, J*K = 33" in done.stderr
    assert done.stdout == ""


def test_weight_one_column_low_fails(tmp_path):
    copy = variant(tmp_path, ('p9 = { net = "full_9_s", weight = 512 }', 'p9 = { net = "full_9_s", weight = 256 }'))
    assert "proof fails at J =" in refused(copy)


def test_weight_not_a_power_of_two_is_refused(tmp_path):
    copy = variant(tmp_path, ('weight = 1024 }\nq5', 'weight = 1023 }\nq5'))
    assert "output p10: weight 1023 is not a power of two" in refused(copy)


# PARTIAL PRODUCTS
def test_missing_product_gate_fails(tmp_path):
    copy = variant(tmp_path, (PRODUCT_23, ""))
    message = refused(copy)
    assert "net pp23 is used by counter_5.A2 but never driven" in message


def test_missing_partial_product_fails(tmp_path):
    copy = variant(tmp_path, (PRODUCT_23, ""), ('A2 = "pp23"', 'A2 = "lo_counter_5"'))
    assert "partial product j2 & k3 (weight 32) is made by no HV_AND2_X1" in refused(copy)


def test_partial_product_read_twice_fails(tmp_path):
    copy = variant(tmp_path, ('A2 = "pp23"', 'A2 = "pp32"'))
    message = refused(copy)
    assert "partial product j3 & k2 (weight 32) on net pp32 is used 2 times (counter_5.A2, counter_5.A3)" in message
    assert "partial product j2 & k3 (weight 32) on net pp23 is used 0 times" in message


def test_partial_product_made_twice_fails(tmp_path):
    copy = variant(tmp_path, (PRODUCT_23, PRODUCT_23 + PRODUCT_23.replace("and_23", "and_23_copy")
                              .replace('"pp23"', '"pp23_copy"')),
                   ('A4 = "lo_counter_1"', 'A4 = "pp23_copy"'))
    assert "partial product j2 & k3 (weight 32) is made twice, by and_23 and and_23_copy" in refused(copy)


@pytest.mark.parametrize("old, new", [('A4 = "lo_counter_1"', 'A4 = "pp24"'),
                                      ('Zi = "counter_5_xo"', 'Zi = "pp24"')], ids=["plain-pin", "second-zi"])
def test_in_stage_carry_pair_reads_once_and_a_third_read_fails(tmp_path, old, new):
    # pp24 on Xi of counter_5 and Zi of counter_4 is one bit; on a third pin it is two
    copy = variant(tmp_path, (old, new))
    assert "on net pp24 is used 2 times" in refused(copy)


# NETLIST
def test_net_driven_twice_fails(tmp_path):
    copy = variant(tmp_path, ('S = "half_3_s"', 'S = "half_2_s"'))
    assert "net half_2_s is driven twice, by half_2.S and half_3.S" in refused(copy)


def test_unconnected_input_fails(tmp_path):
    copy = variant(tmp_path, ('X3 = "half_3_co", ', ''))
    assert "instance full_4: input X3 of CMP42_X1 is not connected" in refused(copy)


def test_unknown_cell_fails(tmp_path):
    copy = variant(tmp_path, ('name = "full_9", cell = "CMP42_X1"', 'name = "full_9", cell = "FA_X1"'))
    assert "instance full_9: unknown cell FA_X1" in refused(copy)


def test_unknown_pin_fails(tmp_path):
    copy = variant(tmp_path, ('X4 = "lo_full_9"', 'X5 = "lo_full_9"'))
    message = refused(copy)
    assert "instance full_9: CMP42_X1 has no signal pin X5" in message
    assert "instance full_9: input X4 of CMP42_X1 is not connected" in message


def test_supply_pin_is_refused(tmp_path):
    copy = variant(tmp_path, ('pins = { LO = "lo_full_9" }', 'pins = { LO = "lo_full_9", VSS = "lo_full_9" }'))
    assert "HV_TIELO has no signal pin VSS" in refused(copy)


def test_dangling_net_fails(tmp_path):
    copy = variant(tmp_path, ('q9 = { net = "compressor_8_ca", weight = 512 }\n', ''))
    assert "net compressor_8_ca (compressor_8.CA) is driven but neither used nor an output" in refused(copy)


def test_loop_fails(tmp_path):
    copy = variant(tmp_path, ('X2 = "half_2_co"', 'X2 = "half_3_co"'), ('X3 = "half_3_co"', 'X3 = "half_2_co"'))
    message = refused(copy)
    assert "combinational loop, no order for half_3" in message


# BROKEN INPUTS
def test_garbled_mapping_is_refused_with_its_line():
    assert 'A3 = "pp30" A4' in GARBLED.read_text().splitlines()[56]
    done = run(GARBLED)
    assert done.returncode == 1
    assert "(at line 57," in done.stderr


def test_missing_mapping_fails(tmp_path):
    done = run(tmp_path / "bpm6x6_mapping.toml")
    assert done.returncode == 1
    assert "cannot read" in done.stderr and "No such file" in done.stderr


def test_missing_schematic_fails(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    (cells / "HV_TIELO.cdl").unlink()
    with pytest.raises(mapping.MappingError, match="cannot count the transistors of HV_TIELO"):
        mapping.check(MAPPING, cells)

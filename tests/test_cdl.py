from pathlib import Path

import pytest

from jigsaw import cdl

CASES = Path(__file__).parent / "cases" / "cdl"
CELLS = Path(__file__).parent.parent / "cells"


def test_inverter():
    circuit = cdl.read(CELLS / "HV_INV_X1.cdl")
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    kinds = sorted((d.kind, d.w, d.l) for d in circuit.devices)
    assert kinds == [("n", 1000, 450), ("p", 2000, 400)]


def test_continuation_and_fingers():
    circuit = cdl.read(CASES / "continued.cdl", "GOOD")
    nmos = circuit.devices[0]
    assert (nmos.w, nmos.ng) == (1000, 2)
    assert circuit.devices[1].w == 2000


@pytest.mark.parametrize("case, message", [
    ("garbled_line", "cannot read the line"),
    ("unknown_model", "unknown device model 'sg13_lv_nmos'"),
    ("bad_size", "cannot read the size"),
    ("no_ends", "has no .ENDS"),
])
def test_bad_input_fails(case, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.read(CASES / f"{case}.cdl", "BAD")


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="cannot read"):
        cdl.read(tmp_path / "nothing.cdl")


def test_missing_subcircuit_fails():
    with pytest.raises(cdl.CdlError, match="no subcircuit named OTHER"):
        cdl.read(CELLS / "HV_INV_X1.cdl", "OTHER")

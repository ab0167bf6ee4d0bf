from pathlib import Path

import pytest

from jigsaw import build

CASES = Path(__file__).parent / "cases" / "cells"


@pytest.mark.parametrize("cell, message", [
    ("GARBLED", "GARBLED.toml: Expected ']'"),
    ("LONG", "l = 500 nm"),
    ("WIDE", "the n row holds 1270 nm"),
    ("PORTS", "differ from the schematic"),
])
def test_bad_cell_fails(cell, message, tmp_path, capsys):
    assert build.main([cell, "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


def test_missing_cell_fails(tmp_path, capsys):
    assert build.main(["NOTHING", "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 1
    assert "cannot read the hint file" in capsys.readouterr().err


def test_views_of_the_inverter(tmp_path):
    assert build.main(["HV_INV_X1", "--out", str(tmp_path)]) == 0
    log = (tmp_path / "generator.log").read_text()
    assert "HV_INV_X1: placement at 2 columns, misalignment 0: OPTIMAL" in log
    assert "SIZE 1.920 BY 9.240" in (tmp_path / "lef" / "HV_INV_X1.lef").read_text()
    assert (tmp_path / "gds" / "HV_INV_X1.gds").stat().st_size > 0

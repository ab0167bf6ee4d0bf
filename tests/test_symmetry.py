import shutil
import subprocess
from pathlib import Path

import pytest

from jigsaw import build, cell, dc, onehot, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "BPC51_X1"


def swap_pins(text, first, second):
    """The schematic with every device terminal on one pin moved to the other, and back."""
    lines = []
    for line in text.splitlines():
        if line[:1] in "Mm":
            line = " ".join({first: second, second: first}.get(word, word) for word in line.split())
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_swap_pins_moves_only_device_terminals():
    text = ".SUBCKT X A1 A2 Y VDD VSS\nMN1 Y A1 A2 VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n"
    assert swap_pins(text, "A1", "A2") == ".SUBCKT X A1 A2 Y VDD VSS\nMN1 Y A2 A1 VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n"


@pytest.mark.long
def test_counter_is_symmetric_in_a1_and_a2(tmp_path):
    original = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert original.is_file(), f"{original} is missing; run make extract"

    # swapped copy, rebuilt and extracted
    project = tmp_path / "project"
    for folder in ("cells", "signoff", "rules"):
        shutil.copytree(ROOT / folder, project / folder)
    schematic = project / "cells" / f"{CELL}.cdl"
    schematic.write_text(swap_pins(schematic.read_text(), "A1", "A2"))
    assert build.main([CELL, "--cells-dir", str(project / "cells"), "--out", str(project / "build")]) == 0
    run = subprocess.run(["signoff", "extract", "signoff/jigsaw.toml", CELL, "-j", "1", "--to", "build/extracted"],
                         cwd=project, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    swapped = project / "build" / "extracted" / f"{CELL}.spice"

    # every output in every state: the original's from the tables that make dc wrote, the copy's solved here
    hints = ROOT / "cells" / f"{CELL}.toml"
    corners = [spice.corner("tt"), spice.corner("ss")]
    dc.solve([cell.read_spec(CELL)], swapped.parent, corners, tmp_path / "after", 2)
    before = onehot.check(CELL, original, hints, ROOT / "build" / "dc", corners)
    after = onehot.check(CELL, swapped, hints, tmp_path / "after", corners)
    values_before, values_after = onehot.logic_values(before), onehot.logic_values(after)
    assert len(values_before) == 2 * 256
    changed = [key for key in values_before if values_before[key] != values_after.get(key)]
    assert not changed, f"{len(changed)} states differ, first {changed[0]}"
    assert not before.logic_failures and not after.logic_failures

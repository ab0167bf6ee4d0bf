from pathlib import Path

import pytest

from jigsaw import characterise, sides, spice, synthesis

ROOT = Path(__file__).resolve().parent.parent
CELL = "CMP42_X1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib" / "jigsaw_hv_tt_3p30V_25C.lib"
SHORTFALL = 0.05                   # the Liberty may lie this far under the measured charge over VDD

# Side states that no timing arc of the pin is slowest in: X3 charges internal nodes through three
# transmission gates, and CI meets channels with both terminals low.
UNKEPT = [("X3", "X1=0,X2=0,X4=0,CI=1"), ("CI", "X1=0,X2=0,X3=0,X4=0")]


def committed(pin, edge):
    library = synthesis.read_liberty(LIBERTY)
    group = next(g for g in synthesis.cell_of(library, CELL).groups if g.kind == "pin" and g.args == [pin])
    where = f"pin {pin} of {CELL} in {LIBERTY}"
    return synthesis.number(synthesis.attribute(group.simple, f"{edge}_capacitance", where), where)


@pytest.mark.parametrize("pin, side", UNKEPT)
def test_committed_capacitance_covers_an_unkept_side_state(pin, side, tmp_path):
    assert NETLIST.is_file(), f"no {NETLIST}; run make lib"
    spec = characterise.read_spec(CELL, ROOT / "cells")
    tt = spice.corner("tt")
    record = sides.read(ROOT / "sides" / f"{CELL}.toml", CELL, NETLIST, spec.inputs, spec.outputs)
    grid = record.grid(pin)
    slew, load = grid.slews[len(grid.slews) // 2], grid.loads[len(grid.loads) // 2]

    context = characterise.contexts_of(spec, NETLIST, [tt], tmp_path, ROOT / "build" / "dc")["tt"]
    state = sides.parse_side(side, pin)
    measured = characterise.measure(context, {pin: [state]}, [slew], [load], "unkept", workers=1,
                                    reltol=record.reltol)
    for edge in ("rise", "fall"):
        charges = [c.charge for c in measured.charges[pin] if c.edge == edge]
        assert len(charges) == 1, f"{pin} {edge}: {len(charges)} charges measured"
        drawn = charges[0] / tt.vdd
        assert committed(pin, edge) >= (1 - SHORTFALL) * drawn, (
            f"{pin} {edge} in {side} at {slew:g} ns, {load:g} pF draws {drawn * 1000:.2f} fF, and the "
            f"Liberty gives {committed(pin, edge) * 1000:.2f} fF")

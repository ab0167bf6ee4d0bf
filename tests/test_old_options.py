from pathlib import Path

from jigsaw import characterise, options, sides, spice, sweep
from test_crosscheck import LIBRARIES, built, numbers, read_liberty

ROOT = Path(__file__).resolve().parent.parent
CELL = "BPC51_X1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


def timing_table(cell, output, pin, name):
    """index_1, index_2 and values of one table of the timing group of pin under output."""
    groups = [group for group in cell.child("pin", output).groups
              if group.kind == "timing" and group.value("related_pin") == pin]
    assert len(groups) == 1, f"{output} has {len(groups)} timing groups of {pin}"
    table = groups[0].child(name)
    slews, loads = (numbers(table.arguments(index)[0], name) for index in ("index_1", "index_2"))
    return slews, loads, [numbers(row, name) for row in table.arguments("values")]


def test_counter_at_one_grid_point_matches_the_options_before_the_study(tmp_path):
    """One load deck of make lib at tt, simulated again with the options that the study started from."""
    tt = spice.corner("tt")
    built(NETLIST)
    spec = characterise.read_spec(CELL)
    record = sides.read(ROOT / "sides" / f"{CELL}.toml", CELL, NETLIST, spec.inputs, spec.outputs, ["tt"])
    # the shortest deck of the record keeps the test short
    pin, index = min(((grid.pin, k) for grid in record.pins for k in range(len(grid.loads))),
                     key=lambda item: len(record.grid(item[0]).needed("tt", item[1])))
    grid = record.grid(pin)
    load = grid.loads[index]
    segments = [sweep.Segment(side, slew) for side, slew in grid.needed("tt", index)]
    slew = segments[0].slew
    old = sweep.with_reltol(sweep.PRESENT, record.reltol)
    job = sweep.job(spec, spice.subckt_ports(NETLIST, CELL), NETLIST, tt, pin, segments, [load], tmp_path / "old",
                    "old options", old)
    leakage = {characterise.state_key(state): 0.0 for state in spec.legal_states()}
    timings, _, _ = sweep.run([job], lambda _: leakage, 1)[0]
    worst = sweep.slowest([timing for timing in timings if timing.slew == slew])
    assert worst, f"{pin} timed nothing at {slew} ns"

    cell = read_liberty(built(LIBRARIES / f"{tt.liberty_name}.lib")).child("library").child("cell", CELL)
    compared = []
    for (output, edge, _, _), found in sorted(worst.items()):
        for figure, table in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            slews, loads, values = timing_table(cell, output, pin, table)
            made = values[slews.index(slew)][loads.index(load)]
            again = getattr(found, figure)
            compared.append((abs(made - again) / options.allowance(figure, again), figure, output, edge, made, again))
    ratio, figure, output, edge, made, again = max(compared)
    assert ratio <= 1, (f"{pin} to {output} {edge} {figure} at {slew} ns, {load} pF: Liberty {made * 1000:.4g} ps, "
                        f"{old.text()} {again * 1000:.4g} ps")

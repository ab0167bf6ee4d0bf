from pathlib import Path

import pytest

from jigsaw import cell, characterise, dc, fullswing, logic, onehot, spice
from jigsaw import netlist as netlists

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "dc"
ONEHOT = Path(__file__).parent / "cases" / "onehot"
BUILT = ROOT / "build" / "dc"
EXTRACTED = ROOT / "build" / "extracted"
TT = spice.corner("tt")


def count2():
    return cell.read_spec("COUNT2", ONEHOT)


def read_count2(folder=CASES, **kwargs):
    return dc.read(dc.table_path(folder, "COUNT2", "tt"), "COUNT2", TT, ONEHOT / "COUNT2.spice", **kwargs)


def edited(tmp_path, change):
    """The committed COUNT2 table with one change made to its lines, in a folder of its own."""
    lines = (CASES / "COUNT2.tt.tsv").read_text().splitlines()
    folder = tmp_path / "tables"
    folder.mkdir()
    dc.table_path(folder, "COUNT2", "tt").write_text("\n".join(change(lines)) + "\n")
    return folder


def without_column(lines, net):
    position = lines[4].split("\t").index(net)
    return lines[:4] + ["\t".join(f for i, f in enumerate(line.split("\t")) if i != position) for line in lines[4:]]


# SOLVER
def test_solver_writes_the_committed_table(tmp_path):
    tables = dc.solve([count2()], ONEHOT, [TT], tmp_path, 1)
    written = dc.table_path(tmp_path, "COUNT2", "tt").read_text().splitlines()
    committed = (CASES / "COUNT2.tt.tsv").read_text().splitlines()
    assert written[1:5] == committed[1:5]
    fresh, kept = tables[("COUNT2", "tt")], read_count2()
    assert list(fresh.rows) == list(kept.rows)
    for state, (amps, volts) in kept.rows.items():
        assert fresh.rows[state][0] == pytest.approx(amps, rel=1e-6)
        assert fresh.rows[state][1] == pytest.approx(volts, abs=1e-6)


def test_table_gives_levels_and_leakage():
    table = read_count2(states=count2().legal_states(), nets=["c0", "C1", "Y"])
    state = {"A": 0, "B": 1}
    assert table.inputs == ["A", "B"]
    assert table.volts(state, "c1") == pytest.approx(3.3, abs=1e-6)
    assert table.volts(state, "C0") == pytest.approx(0.0, abs=1e-6)
    assert table.leakage_pw(state) == pytest.approx(table.supply(state) * 3.3e12)
    assert 0 < table.leakage_pw(state) < 100


def test_state_with_no_operating_point_is_named(tmp_path):
    stale = dc.table_path(tmp_path, "STUCK", "tt")
    stale.write_text("left from an earlier run\n")
    with pytest.raises(spice.SimulationError, match=r"STUCK/tt/dc: Note: Transient op started in state A=1 "):
        dc.solve([cell.read_spec("STUCK", CASES)], CASES, [TT], tmp_path, 1)
    assert not stale.exists()


def test_ports_that_differ_from_the_hints_fail(tmp_path):
    netlist = tmp_path / "STUCK.spice"
    netlist.write_text((CASES / "STUCK.spice").read_text().replace("STUCK A Y VDD", "STUCK A Z VDD"))
    with pytest.raises(dc.DcError, match=r"STUCK: extracted ports \['A', 'Z', 'VDD', 'VSS'\] differ"):
        dc.solve([cell.read_spec("STUCK", CASES)], tmp_path, [TT], tmp_path, 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(dc.DcError, match="STUCK: cannot read the extracted netlist"):
        dc.solve([cell.read_spec("STUCK", CASES)], tmp_path, [TT], tmp_path, 1)


# PRINTED RESULTS
STATES = [{"A": 0}, {"A": 1}]
VECTORS = {"a": "v(n0)", "y": "v(x0.n1)"}


def printed(*blocks):
    lines = []
    for k, (plot, values) in enumerate(blocks):
        lines.append(f"state {k} {plot}")
        lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def block(a, y, current="-1.0e-13"):
    return {"v(n0)": a, "v(x0.n1)": y, "i(vvdd)": current}


def test_printed_blocks_give_rows():
    rows = dc.parse_results(printed(("op1", block("0", "3.3")), ("op2", block("3.3", "1e-9", "-2e-13"))),
                            "case", STATES, VECTORS)
    assert rows[(("A", 1),)] == (pytest.approx(2e-13), [3.3, 1e-9])


@pytest.mark.parametrize("text, message", [
    (printed(("op1", block("0", "3.3")), ("op1", block("3.3", "0"))), "no operating point in state A=1"),
    (printed(("op1", block("0", "3.3"))), "1 of 2 states were solved"),
    (printed(("op1", block("0", "3.3")), ("op2", {"v(n0)": "3.3", "i(vvdd)": "0"})),
     "no value of v\\(x0.n1\\) in state A=1"),
    (printed(("op1", block("0", "3.3")), ("op2", block("3.3", "nan"))), "v\\(x0.n1\\) is 'nan' in state A=1"),
    (printed(("op1", block("0", "3.3")), ("op2", block("3.3", "3.3V"))), "v\\(x0.n1\\) is '3.3V' in state A=1"),
    ("v(n0) = 0\n", "unparsed result line 1"),
    (printed(("op1", block("0", "3.3"))).replace("state 0", "state 1"), "state 1 where state 0 of 2 comes next"),
    (printed(("op1", block("0", "3.3")), ("op2", block("3.3", "0")), ("op3", block("0", "0"))),
     "state 2 where state 2 of 2 comes next"),
])
def test_garbled_or_short_results_fail(text, message):
    with pytest.raises(dc.DcError, match=message):
        dc.parse_results(text, "case", STATES, VECTORS)


# TABLE READER
@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + lines[6:], "state A=0,B=0 is missing"),
    (lambda lines: lines + [lines[5]], r"COUNT2.tt.tsv:10: state A=0,B=0 is given twice"),
    (lambda lines: lines + [lines[5].replace("A=0,B=0", "A=0,B=0,C=1")], "names other inputs"),
    (lambda lines: lines[:5] + [lines[5].rsplit("\t", 1)[0]] + lines[6:], r":6: garbled line, 14 fields"),
    (lambda lines: lines[:5] + [lines[5].replace("\t3.3\t", "\t3.3V\t", 1)] + lines[6:], "cannot read '3.3V'"),
    (lambda lines: lines[:5] + [lines[5].replace("A=0,B=0", "A=0,B=2")] + lines[6:], "garbled state 'A=0,B=2'"),
    (lambda lines: without_column(lines, "c1"), "no column for net C1"),
    (lambda lines: lines[:4], "no column line"),
    (lambda lines: lines[:5], "no state"),
    (lambda lines: [line for line in lines if not line.startswith("# netlist")], "no '# netlist' line"),
    (lambda lines: [line.replace("# cell COUNT2", "# cell COUNT3") for line in lines], "table of cell COUNT3"),
    (lambda lines: [line.replace("temp 25", "temp 27") for line in lines], "is not corner tt"),
    (lambda lines: [line.replace("sha256 6", "sha256 7") for line in lines], "made from another netlist"),
])
def test_bad_table_fails(tmp_path, change, message):
    folder = edited(tmp_path, change)
    with pytest.raises(dc.DcError, match=message):
        read_count2(folder, states=count2().legal_states(), nets=["c0", "C1", "Y"])


def test_state_that_is_not_legal_fails():
    spec = count2()
    spec.legal = spec.functions["Y"]                  # only A = B is legal here
    with pytest.raises(dc.DcError, match="state A=0,B=1 is not a legal state of COUNT2"):
        dc.load(CASES, spec, TT, ONEHOT / "COUNT2.spice")


def test_missing_table_fails(tmp_path):
    with pytest.raises(dc.DcError, match="COUNT2: no DC table .*COUNT2.tt.tsv .*run make dc"):
        dc.load(tmp_path, count2(), TT, ONEHOT / "COUNT2.spice")


# EVERY READER
def fullswing_reader(folder):
    fullswing.check("COUNT2", ONEHOT / "COUNT2.spice", ONEHOT / "COUNT2.toml", folder, ("tt",))


def onehot_reader(folder):
    onehot.check("COUNT2", ONEHOT / "COUNT2.spice", ONEHOT / "COUNT2.toml", folder, ("tt",))


def leakage_reader(folder):
    context = characterise.Context(count2(), ["A", "B", "Y", "VDD", "VSS"], ONEHOT / "COUNT2.spice", TT, folder)
    characterise.read_leakage([context], folder)


READERS = {"fullswing": (fullswing_reader, fullswing.FullSwingError, "c1"),
           "onehot": (onehot_reader, onehot.OneHotError, "c2"),
           "leakage": (leakage_reader, characterise.CharacteriseError, "Y")}


@pytest.mark.parametrize("reader", READERS)
def test_every_reader_takes_the_committed_table(reader):
    READERS[reader][0](CASES)


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("fault", ["missing state", "garbled line", "missing column"])
def test_every_reader_refuses_a_bad_table(tmp_path, reader, fault):
    run, error, column = READERS[reader]
    change, message = {
        "missing state": (lambda lines: lines[:-1], "state A=1,B=1 is missing"),
        "garbled line": (lambda lines: lines[:6] + [lines[6] + "\t1.0"] + lines[7:], ":7: garbled line"),
        "missing column": (lambda lines: without_column(lines, column), f"no column for net {column}"),
    }[fault]
    with pytest.raises(error, match=message):
        run(edited(tmp_path, change))


def test_output_off_its_function_fails_the_leakage_reader(tmp_path):
    spec = count2()
    spec.functions["Y"] = logic.Expression("A^B")
    context = characterise.Context(spec, ["A", "B", "Y", "VDD", "VSS"], ONEHOT / "COUNT2.spice", TT, tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="COUNT2/tt: Y is at 3.3 V in state A=0,B=0, "
                                                             "the function gives 0 V"):
        characterise.read_leakage([context], CASES)


# TABLES THAT MAKE WROTE
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))


@pytest.mark.parametrize("name", CELLS)
def test_every_cell_has_a_current_table_at_every_corner(name):
    spec = cell.read_spec(name)
    for corner in spice.corners():
        table = dc.load(BUILT, spec, corner, EXTRACTED / f"{name}.spice", spec.outputs)
        assert len(table.rows) == len(spec.legal_states())


@pytest.mark.parametrize("name", [name for name in CELLS if cell.read_spec(name).functions])
def test_every_output_follows_its_function_at_every_corner(name):
    """The characteriser's output check, run here on the cells that it does not characterise yet too."""
    spec = cell.read_spec(name)
    netlist = EXTRACTED / f"{name}.spice"
    contexts = [characterise.Context(spec, [], netlist, corner, BUILT) for corner in spice.corners()]
    characterise.read_leakage(contexts, BUILT)
    assert all(len(context.leakage) == len(spec.legal_states()) for context in contexts)


# SECOND SIMULATION
STATE = {"A1": 0, "A2": 1, "A3": 1, "A4": 1, "A5": 1, "Xi": 0, "Yi": 1, "Zi": 0}


def test_counter_table_agrees_with_a_separate_op_deck(tmp_path):
    """One state of BPC51_X1 at tt: every net within 1 mV and the supply current within 1%."""
    netlist = EXTRACTED / "BPC51_X1.spice"
    table = dc.load(BUILT, cell.read_spec("BPC51_X1"), TT, netlist)
    circuit = netlists.read_netlist(netlist, "BPC51_X1")
    ports = {port.lower() for port in circuit.ports}
    nets = [circuit.spelling[key] for key in circuit.spelling]
    lines = ["* BPC51_X1 in one state at tt, one .op", spice.header(TT), f".include {netlist.resolve()}",
             "vsupply vdd 0 3.3", "vground vss 0 0"]
    lines += [f"vpin_{pin} {pin} 0 {3.3 * level:g}" for pin, level in STATE.items()]
    lines.append(f"xcell {' '.join(circuit.ports)} BPC51_X1")
    lines += [".op", ".control", "run"]
    for index, net in enumerate(nets):
        node = net if net.lower() in ports else f"xcell.{net}"
        lines.append(f"let net{index} = v({node})")
    lines.append("let drawn = -i(vsupply)")
    lines.append(spice.echo([f"net{index}" for index in range(len(nets))] + ["drawn"]))
    lines += ["quit", ".endc", ".end"]
    values = spice.run(spice.Job("BPC51_X1/tt/op", tmp_path / "op", "\n".join(lines) + "\n"))

    assert len(nets) == len(table.nets)
    for index, net in enumerate(nets):
        assert values[f"net{index}"] == pytest.approx(table.volts(STATE, net), abs=1e-3), net
    assert values["drawn"] == pytest.approx(table.supply(STATE), rel=0.01)


# LEAKAGE UNDER THE RESOLUTION
def with_current(current):
    table = read_count2()
    state = next(iter(table.rows))
    table.rows[state] = (current, table.rows[state][1])
    return table, state


@pytest.mark.parametrize("current, expected", [(0.9e-15, 0.0), (-0.9e-15, 0.0), (1.1e-15, 1.1e-15 * 3.3e12),
                                               (0.0, 0.0)])
def test_supply_current_under_the_resolution_is_no_leakage(current, expected):
    table, state = with_current(current)
    assert table.leakage_pw(state) == pytest.approx(expected, abs=0)


def test_supply_current_back_into_vdd_past_the_resolution_fails():
    table, state = with_current(-1.1e-15)
    with pytest.raises(dc.DcError, match="flows back into VDD"):
        table.leakage_pw(state)


@pytest.mark.parametrize("name", ["HV_TIEHI", "HV_TIELO", "HV_TAP", "HV_FILL"])
def test_tie_and_tap_leak_nothing_that_the_operating_point_resolves(name):
    for corner in ("tt", "ss", "ff"):
        table = dc.read(dc.table_path(BUILT, name, corner), name, spice.corner(corner), EXTRACTED / f"{name}.spice")
        assert [table.leakage_pw(state) for state in table.rows] == [0.0]

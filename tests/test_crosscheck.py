import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from jigsaw import characterise, sides, spice, sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "crosscheck"
LIBRARIES = ROOT / "build" / "lib"
CELL = "HV_INV_X1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
REBUILD = "run `make lib`, which extracts the cells and runs python -m jigsaw.characterise"

LEAKAGE_TOLERANCE = 0.10
CAPACITANCE_TOLERANCE = 0.10
DELAY_TOLERANCE = (0.03, 0.002)    # fraction, ns
TRANSITION_TOLERANCE = (0.05, 0.002)
ENERGY_TOLERANCE = (0.05, 0.001)   # fraction, pJ

SLEW_SPAN = 0.6                    # 20% to 80% of a straight ramp
AC_POINTS = 31
AC_FREQUENCY = 1e6
AC_VOLTS = 1.0
AC_LOAD_PF = 0.004
EDGE_START_NS = 0.5
SETTLE_NS = 4.0
STEP_S = 1e-12


# LIBERTY READER
class LibertyFormatError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)     # name -> occurrences, a string or a list of arguments
    groups: list = field(default_factory=list)

    def label(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def child(self, kind, name=None):
        found = [g for g in self.groups if g.kind == kind and (name is None or g.args == [name])]
        if len(found) != 1:
            wanted = f"{kind} ({name})" if name else kind
            raise LibertyFormatError(f"{self.label()} holds {len(found)} {wanted} groups, not one")
        return found[0]

    def walk(self):
        for group in self.groups:
            yield group
            yield from group.walk()

    def value(self, name):
        found = self.attributes.get(name, [])
        if len(found) != 1 or not isinstance(found[0], str):
            raise LibertyFormatError(f"{self.label()} has {len(found)} simple attributes {name}, not one")
        return found[0]

    def arguments(self, name):
        found = self.attributes.get(name, [])
        if len(found) != 1 or not isinstance(found[0], list):
            raise LibertyFormatError(f"{self.label()} has {len(found)} complex attributes {name}, not one")
        return found[0]


PUNCTUATION = set("{}();:,")
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\r?\n|"[^"\n]*"|[{}();:,]|[^\s{}();:,"\\/]+', re.S)


def tokens(text):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyFormatError(f"line {line}: cannot read '{text[position:position + 20]}'")
        token = match.group()
        if not (token.isspace() or token.startswith("/*") or token.startswith("\\")):
            found.append((token.strip('"') if token.startswith('"') else token, token.startswith('"'), line))
        line += token.count("\n")
        position = match.end()
    return found


def read_liberty(text):
    stream = tokens(text)
    root = Group("file", [])
    end = statements(stream, 0, root)
    if end != len(stream):
        raise LibertyFormatError(f"line {stream[end][2]}: '}}' closes no group")
    return root


def statements(stream, position, group):
    while position < len(stream) and not (stream[position][0] == "}" and not stream[position][1]):
        name, _, line = stream[position]
        following = stream[position + 1][0] if position + 1 < len(stream) else ""
        if following == ":":
            if position + 3 >= len(stream) or stream[position + 3][0] != ";":
                raise LibertyFormatError(f"line {line}: attribute {name} is not one value ended by ';'")
            group.attributes.setdefault(name, []).append(stream[position + 2][0])
            position += 4
        elif following == "(":
            args, position = arguments(stream, position + 2, line)
            if position < len(stream) and stream[position][0] == "{":
                child = Group(name, args)
                position = statements(stream, position + 1, child)
                if position >= len(stream):
                    raise LibertyFormatError(f"line {line}: {child.label()} is not closed")
                group.groups.append(child)
                position += 1
            elif position < len(stream) and stream[position][0] == ";":
                group.attributes.setdefault(name, []).append(args)
                position += 1
            else:
                raise LibertyFormatError(f"line {line}: {name} (...) is followed by neither '{{' nor ';'")
        else:
            raise LibertyFormatError(f"line {line}: '{name}' is followed by '{following}', not ':' or '('")
    return position


def arguments(stream, position, line):
    args, expect_value = [], True
    while position < len(stream) and stream[position][0] != ")":
        token, quoted, _ = stream[position]
        if expect_value and (quoted or token not in PUNCTUATION):
            args.append(token)
        elif not expect_value and token == ",":
            pass
        else:
            raise LibertyFormatError(f"line {line}: unexpected '{token}' in an argument list")
        expect_value = not expect_value
        position += 1
    if position >= len(stream):
        raise LibertyFormatError(f"line {line}: argument list is not closed")
    if args and expect_value:
        raise LibertyFormatError(f"line {line}: argument list ends with ','")
    return args, position + 1


def numbers(text, where):
    try:
        found = [float(part) for part in text.split(",")]
    except ValueError:
        raise LibertyFormatError(f"{where}: garbled numbers '{text}'") from None
    if not all(math.isfinite(value) for value in found):
        raise LibertyFormatError(f"{where}: '{text}' is not finite")
    return found


def single_number(text, where):
    found = numbers(text, where)
    if len(found) != 1:
        raise LibertyFormatError(f"{where}: '{text}' is not one number")
    return found[0]


def cell_of(text, name=CELL):
    return read_liberty(text).child("library").child("cell", name)


def table(cell, pin, name):
    """index_1, index_2 and values[slew][load] of the one table called name under the pin."""
    found = [group for group in cell.child("pin", pin).walk() if group.kind == name]
    where = f"{cell.label()} {pin} {name}"
    if len(found) != 1:
        raise LibertyFormatError(f"{where}: {len(found)} tables, not one")
    group = found[0]
    indices = []
    for index in ("index_1", "index_2"):
        args = group.arguments(index)
        if len(args) != 1:
            raise LibertyFormatError(f"{where}: {index} holds {len(args)} strings, not one")
        indices.append(numbers(args[0], f"{where} {index}"))
    rows = [numbers(row, f"{where} values row {k + 1}") for k, row in enumerate(group.arguments("values"))]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyFormatError(f"{where}: values are not {len(indices[0])} x {len(indices[1])}")
    return indices[0], indices[1], rows


def leakage(cell):
    found = {}
    for group in cell.groups:
        if group.kind != "leakage_power":
            continue
        when = group.value("when")
        if when in found:
            raise LibertyFormatError(f"{cell.label()}: leakage_power when {when} is given twice")
        found[when] = single_number(group.value("value"), f"{cell.label()} leakage when {when}")
    return found


def capacitances(cell, pin):
    group = cell.child("pin", pin)
    return {name: single_number(group.value(name), f"{cell.label()} {pin} {name}")
            for name in ("capacitance", "rise_capacitance", "fall_capacitance")}


# NETLISTS AND DECKS
def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].startswith("sg13_"):
            if words[5] in found:
                raise ValueError(f"{words[5]} is placed twice")
            found[words[5]] = dict(word.split("=", 1) for word in words[6:])
    return found


def fill(template, **values):
    # Placeholders are @NAME@ because braces and dollars already mean something in a deck.
    text = (CASES / template).read_text()
    for key, value in values.items():
        marker = f"@{key.upper()}@"
        if marker not in text:
            raise KeyError(f"{template} has no {marker}")
        text = text.replace(marker, str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise KeyError(f"{template} still holds {', '.join(left)}")
    return text


def built(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; {REBUILD}")
    return Path(path).read_text()


def within(value, reference, fraction, floor=0.0):
    return abs(value - reference) <= max(fraction * abs(reference), floor)


def at_middle(cell, name, middle):
    slews, loads, values = table(cell, "Y", name)
    entry = (slews[len(slews) // 2], loads[len(loads) // 2])
    assert entry == middle, f"{name} middle entry {entry}, the bench ran at {middle}"
    return values[len(slews) // 2][len(loads) // 2]


def crossing(time, wave, level, start, stop, rising):
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window]
    if rising:
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise AssertionError(f"no {edge} crossing of {level:.4g} V between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    k = hits[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# FIXTURES
@pytest.fixture(scope="module")
def tt():
    return spice.corner("tt")


@pytest.fixture(scope="module")
def cell(tt):
    text = built(LIBRARIES / f"{tt.liberty_name}.lib")
    library = read_liberty(text).child("library")
    voltage = single_number(library.value("nom_voltage"), "nom_voltage")
    assert voltage == pytest.approx(tt.vdd), f"Liberty at {voltage} V, corner tt at {tt.vdd} V"
    return library.child("cell", CELL)


@pytest.fixture(scope="module")
def netlist():
    text = built(NETLIST)
    ports = next((line.split()[2:] for line in text.splitlines()
                  if line.lower().startswith(".subckt") and line.split()[1:2] == [CELL]), None)
    assert ports == ["A", "Y", "VDD", "VSS"], f"{NETLIST}: .subckt {CELL} ports {ports}, the benches expect A Y VDD VSS"
    return text


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("crosscheck")


@pytest.fixture(scope="module")
def middle(cell):
    slews, loads, _ = table(cell, "Y", "cell_rise")
    return slews[len(slews) // 2], loads[len(loads) // 2]


@pytest.fixture(scope="module")
def edges(tt, netlist, runs, middle):
    """Delays (ns), transitions (ns) and internal energies (pJ) of one cell at the middle entry."""
    slew, load = middle
    ramp = slew / SLEW_SPAN
    rise_start = EDGE_START_NS
    fall_start = rise_start + ramp + SETTLE_NS
    stop = fall_start + ramp + SETTLE_NS
    deck = fill("edges.sp", header=spice.header(tt).rstrip("\n"), netlist=NETLIST, vdd=spice.number(tt.vdd),
                rise_start=f"{spice.number(rise_start)}n", rise_end=f"{spice.number(rise_start + ramp)}n",
                fall_start=f"{spice.number(fall_start)}n", fall_end=f"{spice.number(fall_start + ramp)}n",
                load=f"{spice.number(load)}p", stop=f"{spice.number(stop)}n", waves="waves.txt",
                echo=spice.echo(["samples"]).rstrip("\n"))
    folder = runs / "edges"
    results = spice.run(spice.Job("crosscheck/edges", folder, deck, ["samples"]))

    with open(folder / "waves.txt") as handle:
        names = handle.readline().split()
        assert names == ["time", "v(a)", "v(y)", "i(vdd)"], f"waves.txt columns {names}"
        time, a, y, supply = np.loadtxt(handle, unpack=True)
    assert len(time) == results["samples"], f"waves.txt holds {len(time)} rows, ngspice {results['samples']:g}"
    assert np.max(np.diff(time)) <= STEP_S * 1.001, f"largest step {np.max(np.diff(time)):.3g} s"

    # settled rails
    vdd = tt.vdd
    for at, rail in ((fall_start, 0.0), (stop, vdd)):
        level = np.interp(at * 1e-9, time, y)
        assert abs(level - rail) < 0.01 * vdd, f"Y at {level:.4g} V at {at:.4g} ns, not settled at {rail:g} V"

    # crossings
    first = (rise_start * 1e-9, fall_start * 1e-9)
    second = (fall_start * 1e-9, stop * 1e-9)
    ns = 1e9
    measured = {
        "cell_fall": crossing(time, y, vdd / 2, *first, False) - crossing(time, a, vdd / 2, *first, True),
        "cell_rise": crossing(time, y, vdd / 2, *second, True) - crossing(time, a, vdd / 2, *second, False),
        "fall_transition": crossing(time, y, 0.2 * vdd, *first, False) - crossing(time, y, 0.8 * vdd, *first, False),
        "rise_transition": crossing(time, y, 0.8 * vdd, *second, True) - crossing(time, y, 0.2 * vdd, *second, True),
    }
    measured = {name: value * ns for name, value in measured.items()}

    # Internal energy is VDD times the trapezoid of the supply current over each window, from the
    # start of a ramp to the start of the next one (or the end). The output-rising window also
    # charges the load, so its C*VDD^2 is taken off, as the Liberty leaves it out of rise_power.
    # Leakage is left in, because under 1 pW over 5 ns it adds less than 0.01 fJ.
    def energy(start, end):
        window = (time >= start) & (time <= end)
        return -vdd * np.trapezoid(supply[window], time[window]) * 1e12

    measured["fall_power"] = energy(*first)
    measured["rise_power"] = energy(*second) - load * vdd * vdd
    return measured


# CROSS-CHECKS
def test_bench_devices_are_the_extracted_ones(netlist):
    bench = devices((CASES / "off_current.sp").read_text())
    extracted = devices(netlist)
    assert bench == extracted, f"off_current.sp devices {bench}, {NETLIST} devices {extracted}"


def test_leakage_is_the_off_current_times_vdd(tt, cell, runs):
    deck = fill("off_current.sp", header=spice.header(tt).rstrip("\n"), vdd=spice.number(tt.vdd),
                echo=spice.echo(["nmos_off", "pmos_off"]).rstrip("\n"))
    results = spice.run(spice.Job("crosscheck/off_current", runs / "off_current", deck, ["nmos_off", "pmos_off"]))
    nmos = results["nmos_off"] * tt.vdd * 1e12
    pmos = results["pmos_off"] * tt.vdd * 1e12
    states = leakage(cell)
    assert set(states) == {"A", "!A"}, f"leakage_power states {sorted(states)}"
    low, high = states["!A"], states["A"]

    assert nmos > 0 and pmos > 0, f"off currents times VDD: nmos {nmos:.4g} pW, pmos {pmos:.4g} pW"
    assert within(low, nmos, LEAKAGE_TOLERANCE), f"when !A: Liberty {low:.4g} pW, nmos I_off*VDD {nmos:.4g} pW"
    assert within(high, pmos, LEAKAGE_TOLERANCE), f"when A: Liberty {high:.4g} pW, pmos I_off*VDD {pmos:.4g} pW"
    assert not within(low, pmos, LEAKAGE_TOLERANCE), f"when !A: Liberty {low:.4g} pW, pmos I_off*VDD {pmos:.4g} pW too"
    assert not within(high, nmos, LEAKAGE_TOLERANCE), f"when A: Liberty {high:.4g} pW, nmos I_off*VDD {nmos:.4g} pW too"

    mean = single_number(cell.value("cell_leakage_power"), "cell_leakage_power")
    assert within(mean, (nmos + pmos) / 2, LEAKAGE_TOLERANCE), \
        f"cell_leakage_power: Liberty {mean:.4g} pW, bench mean {(nmos + pmos) / 2:.4g} pW"


def test_pin_capacitance_is_the_ac_mean(tt, cell, netlist, runs):
    expect = [f"{name}{k}" for k in range(AC_POINTS) for name in ("bias", "level", "current")]
    deck = fill("input_capacitance.sp", header=spice.header(tt).rstrip("\n"), netlist=NETLIST,
                vdd=spice.number(tt.vdd), ac_volts=spice.number(AC_VOLTS), load=f"{spice.number(AC_LOAD_PF)}p",
                points=AC_POINTS, frequency=spice.number(AC_FREQUENCY))
    results = spice.run(spice.Job("crosscheck/input_capacitance", runs / "input_capacitance", deck, expect))
    bias = np.array([results[f"bias{k}"] for k in range(AC_POINTS)])
    level = np.array([results[f"level{k}"] for k in range(AC_POINTS)])
    current = np.array([results[f"current{k}"] for k in range(AC_POINTS)])
    assert np.allclose(bias, np.linspace(0, tt.vdd, AC_POINTS), atol=1e-5), f"bias points {bias}"
    assert level[0] > 0.99 * tt.vdd and level[-1] < 0.01 * tt.vdd, f"Y at {level[0]:.4g} V and {level[-1]:.4g} V"

    # ngspice counts i(va) into the source's positive terminal, so a capacitive input gives a
    # negative imaginary part.
    farads = -current / (2 * math.pi * AC_FREQUENCY * AC_VOLTS)
    assert np.all(farads > 0), f"C(V) in fF {np.round(farads * 1e15, 3)}"

    # The 0.11 V step samples the Miller peak near 1.54 V (27 fF) coarsely. This puts the 31-point
    # mean 4% above that of a 301-point sweep (6.23 against 6.00 fF), well inside the 10% allowance.
    bench = np.trapezoid(farads, bias) / tt.vdd * 1e12

    found = capacitances(cell, "A")
    for name, value in found.items():
        assert within(value, bench, CAPACITANCE_TOLERANCE), \
            f"A {name}: Liberty {value * 1e3:.4g} fF, AC bench {bench * 1e3:.4g} fF (peak {farads.max() * 1e15:.3g} fF)"


# The rise and fall transitions of this cell lie closer together than the 5% allowance at the
# middle entry, so only the delays and energies can show a swapped edge.
@pytest.mark.parametrize("name, tolerance", [
    ("cell_rise", DELAY_TOLERANCE), ("cell_fall", DELAY_TOLERANCE),
    ("rise_transition", TRANSITION_TOLERANCE), ("fall_transition", TRANSITION_TOLERANCE),
])
def test_timing_matches_the_edge_bench(cell, middle, edges, name, tolerance):
    liberty = at_middle(cell, name, middle)
    bench = edges[name]
    where = f"{name} at {middle[0]:g} ns, {middle[1]:g} pF"
    assert within(liberty, bench, *tolerance), f"{where}: Liberty {liberty:.4g} ns, bench {bench:.4g} ns"


def test_rise_delay_is_not_the_fall_delay(cell, middle, edges):
    liberty = at_middle(cell, "cell_rise", middle)
    assert not within(liberty, edges["cell_fall"], *DELAY_TOLERANCE), \
        f"cell_rise {liberty:.4g} ns, bench output-falling delay {edges['cell_fall']:.4g} ns, within tolerance"


def test_internal_energy_matches_the_supply_charge(cell, middle, edges):
    found = {}
    for name in ("rise_power", "fall_power"):
        found[name] = at_middle(cell, name, middle)
    side_by_side = (f"at {middle[0]:g} ns, {middle[1]:g} pF: rise_power Liberty {found['rise_power']:.4g} pJ, "
                    f"bench {edges['rise_power']:.4g} pJ; fall_power Liberty {found['fall_power']:.4g} pJ, "
                    f"bench {edges['fall_power']:.4g} pJ")
    assert within(found["rise_power"], edges["rise_power"], *ENERGY_TOLERANCE), side_by_side
    assert within(found["fall_power"], edges["fall_power"], *ENERGY_TOLERANCE), side_by_side
    assert not within(found["rise_power"], edges["fall_power"], *ENERGY_TOLERANCE), side_by_side


# READER
def test_reader_finds_every_figure(cell):
    assert set(leakage(cell)) == {"A", "!A"}
    assert set(capacitances(cell, "A")) == {"capacitance", "rise_capacitance", "fall_capacitance"}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        slews, loads, values = table(cell, "Y", name)
        assert len(values) == len(slews) > 2 and len(values[0]) == len(loads) > 2


def test_missing_table_raises():
    cell = cell_of((CASES / "no_table.lib").read_text())
    assert table(cell, "Y", "cell_fall")[2] == [[0.024, 0.06], [0.037, 0.12]]
    with pytest.raises(LibertyFormatError, match="Y cell_rise: 0 tables"):
        table(cell, "Y", "cell_rise")


def test_garbled_values_raise():
    cell = cell_of((CASES / "garbled_values.lib").read_text())
    assert table(cell, "Y", "cell_fall")[2] == [[0.024, 0.06], [0.037, 0.12]]
    with pytest.raises(LibertyFormatError, match="values row 2: garbled numbers"):
        table(cell, "Y", "cell_rise")


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (HV_INV_X1) {\n", "is not closed"),
    ("library (x) {\n  time_unit : ;\n}\n", "not one value"),
    ("library (x) {\n  index_1 (\"1\" \"2\");\n}\n", "unexpected '2'"),
])
def test_broken_structure_raises(text, message):
    with pytest.raises(LibertyFormatError, match=message):
        read_liberty(text)


def test_missing_build_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="jigsaw.characterise"):
        built(tmp_path / "jigsaw_hv_tt_3p30V_25C.lib")


# FO4 OF THE KIT COMPARISON
def bilinear(entry, slew, load):
    slews, loads, values = entry
    i = min(max(int(np.searchsorted(slews, slew)) - 1, 0), len(slews) - 2)
    j = min(max(int(np.searchsorted(loads, load)) - 1, 0), len(loads) - 2)
    a, b = (slew - slews[i]) / (slews[i + 1] - slews[i]), (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - a) * (1 - b) * values[i][j] + a * (1 - b) * values[i + 1][j]
            + (1 - a) * b * values[i][j + 1] + a * b * values[i + 1][j + 1])


def compare_row(label):
    text = built(ROOT / "doc" / "compare.md")
    for line in text.splitlines():
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if cells[0] == label:
            return float(cells[1])
    raise AssertionError(f"doc/compare.md has no row '{label}'")


def test_fo4_of_the_comparison_matches_the_liberty(cell):
    """The chain of doc/compare.md against the tt tables at four input capacitances of load.

    The slews are the fixed point of the transition tables at that load, as in a long chain.
    """
    load = 4 * capacitances(cell, "A")["capacitance"]
    tables = {name: table(cell, "Y", name) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rise_slew = fall_slew = 0.1
    for _ in range(50):
        rise_slew, fall_slew = (bilinear(tables["rise_transition"], fall_slew, load),
                                bilinear(tables["fall_transition"], rise_slew, load))
    rise = bilinear(tables["cell_rise"], fall_slew, load) * 1000
    fall = bilinear(tables["cell_fall"], rise_slew, load) * 1000
    bench_rise, bench_fall = compare_row("FO4 delay, Y rising (ps)"), compare_row("FO4 delay, Y falling (ps)")
    assert within(rise, bench_rise, 0.10), f"Liberty FO4 rise {rise:.1f} ps, comparison bench {bench_rise} ps"
    assert within(fall, bench_fall, 0.10), f"Liberty FO4 fall {fall:.1f} ps, comparison bench {bench_fall} ps"
    assert not within(rise, bench_fall, 0.03), "rise and fall are too close to tell a swapped edge"


# COUNTER DELAY FROM THE SWEEP
COUNTER = "BPC51_X1"
COUNTER_NETLIST = ROOT / "build" / "extracted" / f"{COUNTER}.spice"
COUNTER_SLEW, COUNTER_LOAD = 0.5, 0.02          # ns, pF
# A1 moves every output in the middle state; the states before and after it leave history in the sweep
COUNTER_STATES = ["A2=0,A3=0,A4=0,A5=0,Xi=0,Yi=0,Zi=0", "A2=1,A3=0,A4=0,A5=1,Xi=0,Yi=1,Zi=0",
                  "A2=1,A3=1,A4=1,A5=1,Xi=1,Yi=1,Zi=1"]
SWEEP_AGREEMENT = 0.01


def single_edge_delays(corner, side, folder):
    """Delays of every output that moves when A1 rises and falls from the DC state, by .meas."""
    ramp = COUNTER_SLEW / SLEW_SPAN
    rise, fall = 1.0, 1.0 + ramp + 12.0
    stop = fall + ramp + 12.0
    spec = characterise.read_spec(COUNTER)
    levels = dict(side)
    lines = [f"* {COUNTER} single edges", spice.header(corner).rstrip("\n"), f".include {COUNTER_NETLIST}",
             f"vdd vdd 0 {corner.vdd}",
             f"va1 a1 0 pwl(0 0 {rise}n 0 {rise + ramp}n {corner.vdd} {fall}n {corner.vdd} {fall + ramp}n 0)"]
    lines += [f"v{pin} {pin} 0 {levels[pin] * corner.vdd}" for pin in spec.inputs if pin != "A1"]
    ports = spice.subckt_ports(COUNTER_NETLIST, COUNTER)
    lines.append(f"x1 {' '.join('0' if p == 'VSS' else p.lower() if p != 'VDD' else 'vdd' for p in ports)} {COUNTER}")
    lines += [f"c{output} {output.lower()} 0 {COUNTER_LOAD}p" for output in spec.outputs]
    names, control = [], [".control", f"tran 1p {stop}n 0 5p"]
    half = corner.vdd / 2
    for output, function in spec.functions.items():
        low, high = function({**levels, "A1": 0}), function({**levels, "A1": 1})
        if low == high:
            continue
        up, down = ("rise", "fall") if high else ("fall", "rise")
        control.append(f"meas tran {output}_r trig v(a1) val={half} rise=1 targ v({output.lower()}) val={half} {up}=1")
        control.append(f"meas tran {output}_f trig v(a1) val={half} fall=1 targ v({output.lower()}) val={half} "
                       f"td={fall}n {down}=1")
        names += [f"{output}_r", f"{output}_f"]
    control += [spice.echo(names).rstrip("\n"), "quit", ".endc", ".end"]
    results = spice.run(spice.Job("crosscheck/counter_edges", folder, "\n".join(lines + control) + "\n", names))
    return {(name[:-2], "rise" if name.endswith("_r") else "fall"): value * 1e9 for name, value in results.items()}


def test_counter_delay_from_the_sweep_matches_a_single_edge_deck(tt, runs):
    netlist = built(COUNTER_NETLIST) and COUNTER_NETLIST
    spec = characterise.read_spec(COUNTER)
    states = [sides.parse_side(text, "case") for text in COUNTER_STATES]
    segments = [sweep.Segment(side, COUNTER_SLEW) for side in states]
    ports = spice.subckt_ports(netlist, COUNTER)
    job = sweep.job(spec, ports, netlist, tt, "A1", segments, [COUNTER_LOAD], runs / "counter_sweep", "crosscheck")
    leakage = {characterise.state_key(state): 0.0 for state in spec.legal_states()}
    timings, _, _ = sweep.run([job], lambda _: leakage, 1)[0]
    middle = {(t.output, t.input_edge): t.delay for t in timings if t.side == states[1]}
    single = single_edge_delays(tt, states[1], runs / "counter_edges")
    assert set(middle) == set(single) and len(single) >= 4, f"sweep timed {sorted(middle)}, deck {sorted(single)}"
    for key, value in single.items():
        assert within(middle[key], value, SWEEP_AGREEMENT), \
            f"{key[0]} on A1 {key[1]}: sweep {middle[key]:.4g} ns, single-edge deck {value:.4g} ns"

import os
import re
import subprocess
from pathlib import Path

import pytest

from jigsaw import spice

ROOT = Path(__file__).parent.parent
CELL = "HV_BUF_X2"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
REPORT = ROOT / "doc" / "compare.md"
AGREEMENT = 0.02
ROWS = {"rise": "FO4 delay, X rising (ps)", "fall": "FO4 delay, X falling (ps)", "mean": "FO4 delay, mean (ps)"}

# STIMULUS, AS AT THE CHAIN INPUT OF MAKE COMPARE
START, RAMP, HOLD = 0.2, 0.1, 1.5       # ns


def reported(text, cell=CELL):
    """The FO4 rows of one cell's results table in the comparison document, in ps."""
    sections = [part for part in re.split(r"(?m)^# ", text) if part.startswith(f"{cell} against ")]
    if len(sections) != 1:
        raise ValueError(f"the comparison has {len(sections)} sections on {cell}")
    rows = {}
    for line in sections[0].split("\n## ", 2)[1].splitlines():
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if cells[0] in ROWS.values():
            try:
                rows[cells[0]] = float(cells[1])
            except (IndexError, ValueError):
                raise ValueError(f"unreadable row '{line}'") from None
    missing = [label for label in ROWS.values() if label not in rows]
    if missing:
        raise ValueError(f"{cell} has no row {', '.join(missing)}")
    return {edge: rows[label] for edge, label in ROWS.items()}


def agrees(value, reference, limit=AGREEMENT):
    return abs(value - reference) <= limit * reference


def buffer(name, a, x):
    return f"X{name} {a} {x} vdd 0 {CELL}"


def fanout(name, a):
    """A buffer on a whose output drives four buffers with open outputs."""
    return [buffer(name, a, f"{name}_x")] + [buffer(f"{name}_{index}", f"{name}_x", f"{name}_{index}_x")
                                             for index in range(4)]


def deck(corner):
    """Ramp, two shaping buffers and the measured one, flat; every node of the path carries four buffer inputs."""
    vdd = corner.vdd
    fall = START + RAMP + HOLD
    stop = fall + RAMP + HOLD
    lines = [
        f"* {CELL} FO4 by hand",
        *(f".lib {spice.model_file(name)} mos_{corner.process}" for name in ("cornerMOShv.lib", "cornerMOSlv.lib")),
        f".temp {corner.temp:g}",
        ".option reltol=1e-4",
        f".include {NETLIST}",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 {START}n 0 {START + RAMP}n {vdd} {fall}n {vdd} {fall + RAMP}n 0)",
    ]

    # The shaping stages and the measured one each drive the next stage and three dummies, and every
    # dummy drives four buffers, as in the chain of make compare. The measured buffer's four loads drive
    # four buffers each, so that their Miller charge on its output is that of the chain.
    for stage, (a, x) in enumerate((("in", "s1"), ("s1", "s2"), ("s2", "dut"))):
        lines.append(buffer(f"stage{stage}", a, x))
        if x != "dut":
            for index in range(3):
                lines += fanout(f"{x}_dummy{index}", x)
    for index in range(4):
        lines += fanout(f"load{index}", "dut")

    half = vdd / 2
    lines += [
        f".tran 1p {stop:g}n 0 2p",
        f".meas tran tplh trig v(s2) val={half} rise=1 targ v(dut) val={half} rise=1",
        f".meas tran tphl trig v(s2) val={half} fall=1 targ v(dut) val={half} fall=1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text, folder):
    """ngspice in batch mode on one thread, and the .meas results printed in its log, in s.

    Batch mode prints .meas results only after any control block, so no echo can write them to a
    file, and the log is read instead.
    """
    root = spice.kit_root()
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    settings = (root / spice.KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(settings + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(root), PDK=spice.KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], cwd=folder, env=environment,
                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    fault = spice.first_fault(log + done.stderr)
    assert done.returncode == 0 and not fault, f"ngspice exit {done.returncode}: {fault or 'no message'}"
    return measures(log, ["tplh", "tphl"])


def measures(log, names):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in names and words[1] == "=":
            if words[0] in found:
                raise ValueError(f"{words[0]} is printed twice")
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise ValueError(f"unparsed measure line '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log has no measure {', '.join(missing)}")
    return found


# REPORT AND LIMIT
def test_report_rows():
    assert reported(REPORT.read_text()) == {"rise": pytest.approx(177, abs=20), "fall": pytest.approx(177, abs=20),
                                            "mean": pytest.approx(177, abs=20)}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# HV_BUF_X2 against", "# HV_BUF_X3 against"), "0 sections on HV_BUF_X2"),
    (lambda text: text + "\n# HV_BUF_X2 against sg13g2_buf_2\n", "2 sections on HV_BUF_X2"),
    (lambda text: re.sub(r"\| FO4 delay, X falling \(ps\) \| [^|]+\|", "| FO4 delay, X falling (ps) | 1x7 |", text),
     "unreadable row"),
    (lambda text: re.sub(r"\| FO4 delay, X rising \(ps\) \|.*\n", "", text), "no row FO4 delay, X rising"),
])
def test_bad_report_fails(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        reported(change(REPORT.read_text()))


MEASURES = ("tplh                =  1.772434e-10 targ=  7.642687e-10 trig=  5.870253e-10\n"
            "tphl                =  1.766697e-10 targ=  2.367128e-09 trig=  2.190459e-09\n")


def test_measures_of_a_log():
    assert measures("  Measurements for Transient Analysis\n" + MEASURES, ["tplh", "tphl"]) == {
        "tplh": 1.772434e-10, "tphl": 1.766697e-10}


@pytest.mark.parametrize("log, message", [
    (MEASURES.split("\n")[0], "no measure tphl"),
    (MEASURES.replace("1.766697e-10", "failed"), "unparsed measure line 'tphl"),
    (MEASURES + MEASURES, "tplh is printed twice"),
])
def test_bad_measures_fail(log, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        measures(log, ["tplh", "tphl"])


@pytest.mark.parametrize("value, passes", [(101.9, True), (102.1, False), (98.1, True), (97.9, False)])
def test_agreement_just_inside_and_past(value, passes):
    assert agrees(value, 100.0) == passes


# SECOND SIMULATION
def test_fo4_of_a_separate_deck(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing, run 'signoff extract signoff/jigsaw.toml {CELL}'"
    corner = spice.corner("tt")
    results = simulate(deck(corner), tmp_path / "run")
    found = {"rise": results["tplh"] * 1e12, "fall": results["tphl"] * 1e12}
    found["mean"] = (found["rise"] + found["fall"]) / 2
    bench = reported(REPORT.read_text())
    misses = [f"{edge} {found[edge]:.1f} ps here, {bench[edge]:g} ps in the comparison"
              for edge in found if not agrees(found[edge], bench[edge])]
    assert not misses, "; ".join(misses)

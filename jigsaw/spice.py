"""ngspice decks and the job pool that runs them, one thread a process."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jigsaw.limits.toml"
KIT = "ihp-sg13g2"
RESULTS = "results.txt"
MARKER = "at: "                    # a deck echoes this before each step, so a fault names its step

# ngspice keeps going after these, so the log is searched for them
LOG_FAULTS = re.compile(
    r"^\s*(error\b|.*\bfailed!|.*timestep too small|.*singular matrix|.*simulation\(s\) aborted|"
    r".*no convergence|.*iteration limit reached|.*could not find|.*cannot open|.*not found|"
    r"note: transient op started)",
    re.IGNORECASE,
)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def liberty_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"jigsaw_hv_{self.name}_{volts}V_{temp}C"


def corners(path=LIMITS):
    try:
        rows = tomllib.loads(Path(path).read_text())["corner"]
        found = [Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"])) for row in rows]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"cannot read the corners from {path}: {error}") from error
    if not found:
        raise SimulationError(f"{path} lists no corner")
    return found


def corner(name, path=LIMITS):
    for candidate in corners(path):
        if candidate.name == name:
            return candidate
    raise SimulationError(f"corner '{name}' is not in {path}")


def kit_root(kit=KIT, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "")
    if not str(root) or not (root / kit).is_dir():
        raise SimulationError(f"kit '{kit}' is not installed under PDK_ROOT ('{root}')")
    return root


def model_file(name, kit=KIT, pdk_root=None):
    path = kit_root(kit, pdk_root) / kit / "libs.tech" / "ngspice" / "models" / name
    if not path.is_file():
        raise SimulationError(f"model file {path} is missing")
    return path


def header(corner, models=("cornerMOShv.lib",), kit=KIT, pdk_root=None, reltol=1e-4):
    """Model, temperature and option lines of a deck at one corner."""
    lines = [f".lib {model_file(name, kit, pdk_root)} mos_{corner.process}" for name in models]
    lines += [f".temp {corner.temp:g}", f".option reltol={reltol:g}"]
    return "\n".join(lines) + "\n"


def subckt_ports(path, name):
    """Ports of .subckt name in a netlist, continuation lines included."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read netlist {path}: {error}") from error
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            return tuple(word for word in words[2:] if "=" not in word)
    raise SimulationError(f"{path} has no subckt {name}")


def number(value):
    """A value written so that ngspice reads it back exactly."""
    return f"{value:.6g}"


# JOBS
@dataclass
class Job:
    name: str                      # cell/corner/deck, printed on a failure
    folder: Path
    deck: str
    expect: list = field(default_factory=list)
    kit: str = KIT
    pdk_root: str | None = None
    raw: bool = False              # hand back the text of results.txt, unparsed
    cpu: float = 0.0               # s of ngspice CPU, user and system, once it has run


def parse_results(text, name, expect=()):
    results = {}
    for number_, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise SimulationError(f"{name}: unparsed result line {number_}: '{line}'")
        try:
            value = float(parts[1])
        except ValueError:
            raise SimulationError(f"{name}: unparsed result line {number_}: '{line}'") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name}: {parts[0]} is {parts[1]}")
        if parts[0] in results:
            raise SimulationError(f"{name}: {parts[0]} is given twice")
        results[parts[0]] = value
    missing = [key for key in expect if key not in results]
    if missing:
        raise SimulationError(f"{name}: no result for {', '.join(missing[:5])}")
    return results


def run(job):
    """Run one deck in its own folder and return the values it echoed into results.txt."""
    root = kit_root(job.kit, job.pdk_root)
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)
    # ngspice 45 runs two threads unless told otherwise, whatever OMP_NUM_THREADS says
    spiceinit = (root / job.kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    env = dict(os.environ, PDK_ROOT=str(root), PDK=job.kit, OMP_NUM_THREADS="1")
    stderr = folder / "stderr.txt"
    try:
        with stderr.open("w") as errors:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], cwd=folder, env=env,
                                       stdout=subprocess.DEVNULL, stderr=errors)
            # wait4 gives this child's own CPU time, which getrusage cannot split between threads
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise SimulationError(f"{job.name}: cannot start ngspice: {error}") from error
    job.cpu = usage.ru_utime + usage.ru_stime
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    messages = stderr.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{job.name}: ngspice exit {process.returncode} in {folder}: "
                              f"{first_fault(log + messages) or 'no message'}")
    fault = first_fault(log + messages)
    if fault:
        raise SimulationError(f"{job.name}: {fault} (log {folder / 'ngspice.log'})")
    results = folder / RESULTS
    if not results.exists():
        raise SimulationError(f"{job.name}: ngspice wrote no {RESULTS} in {folder}")
    if job.raw:
        return results.read_text()
    return parse_results(results.read_text(), job.name, job.expect)


def first_fault(log):
    """The first line that stops a run, with the step that the deck last echoed before it."""
    step = ""
    for line in log.splitlines():
        if line.startswith(MARKER):
            step = line[len(MARKER):].strip()
        elif LOG_FAULTS.match(line):
            return line.strip() + (f" in {step}" if step else "")
    return ""


def run_all(jobs, workers=None, joblist=None):
    """Run the jobs on a pool sized by nproc; the first failure stops the build.

    Each job is also appended to joblist as the plain command that runs it, so that the same
    list can be handed to another scheduler.
    """
    workers = workers or len(os.sched_getaffinity(0))
    if not jobs:
        return []
    if joblist:
        with open(joblist, "a") as handle:
            for job in jobs:
                handle.write(f"cd {Path(job.folder).resolve()} && PDK={job.kit} OMP_NUM_THREADS=1 "
                             f"ngspice -b deck.sp -o ngspice.log\n")
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except SimulationError:
            for future in futures:
                future.cancel()
            raise


def echo(names):
    """Control lines that write each measured value to results.txt, one a line."""
    return "".join(f'  echo "{name} $&{name}" >> {RESULTS}\n' for name in names)

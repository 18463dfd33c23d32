# ------------------------------------------------------------------------------
# spice.py    ngspice runs, corner headers and netlists
# ------------------------------------------------------------------------------

import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "saplock.limits.toml"
SPICE = ROOT / "spice"
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

LEAF_CELLS = ["bias", "ring_stage", "band_bank", "fine_bank", "inj_switch", "ring_stop",
              "refbuf", "pulser", "divider", "detector", "corr_sense", "outbuf"]
PARENTS = ["ring", "saplock"]
# The wire loads between blocks, as .param values that the parents and the bench decks scale
WIRES = SPICE / "wires.sp"
# Corners outside sign-off: the doubled wire loads and the crossings of the ranges
EXTRA_CORNERS = ROOT / "bench" / "corners.toml"
KIT_CELLS = ["INVx1_ASAP7_75t_L"]

# Lines of an ngspice log that void a run
FATAL = re.compile(r"^[ \t]*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|Too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt|Cannot open", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|Error: measure\s+(\S+))", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that cannot be trusted: it aborted, failed a measure or never ran."""


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    """The sign-off corners, then the corners of the margins and crossings runs."""
    found = {entry["name"]: dict(entry, base=entry["name"]) for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    for entry in tomllib.loads(EXTRA_CORNERS.read_text())["corner"]:
        if entry["name"] in found or entry.get("base") not in found:
            raise SimulationError(f"{EXTRA_CORNERS.name}: corner '{entry['name']}' repeats a name or has no sign-off base")
        found[entry["name"]] = entry
    return found


def base_corner(name):
    """The sign-off corner whose bench choices a corner takes; a name that signoff gives is its own base."""
    known = corners()
    return known[name]["base"] if name in known else name


def corner_header(name):
    """The lines that signoff's header holds, for a run outside signoff."""
    known = corners()
    if name not in known:
        raise SystemExit(f"saplock: unknown corner '{name}'; the corners are {', '.join(known)}")
    corner = known[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {name}", f".include {models}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def kit_subcircuits(names):
    """The kit's subcircuits of these cells, with the parasitic subcircuits that they call."""
    text = KIT_NETLIST.read_text()
    blocks = {match[1]: match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    wanted, done = list(names), []
    while wanted:
        name = wanted.pop()
        if name in done:
            continue
        done.append(name)
        body = blocks[name]
        joined = re.sub(r"\n\+", " ", body)
        wanted += [called for called in re.findall(r"(?im)^x\S*\s.*?\s(\S+)\s*$", joined) if called in blocks]
    body = "\n".join(blocks[name] for name in reversed(done))
    # OSDI devices need instance names that begin with N
    return re.sub(r"(?im)^M(\S+)(.*?)\s+W=\S+", r"NM\1\2", body)


# ------------------------------------------------------------------------------
# Run set-up
# ------------------------------------------------------------------------------

@dataclass
class Setup:
    """Where a bench finds its corner and its cells."""

    corner: str
    header: Path
    netlist: Path
    folder: Path
    under_signoff: bool = False
    params: dict = field(default_factory=dict)
    parent_files: dict = field(default_factory=dict)

    @property
    def base(self):
        return base_corner(self.corner)

    def includes(self, parents=()):
        lines = [f".include {self.header}", f".include {WIRES}", f".include {self.netlist}"]
        lines += [f".include {self.parent(name)}" for name in parents]
        return "\n".join(lines)

    def parent(self, name):
        """The netlist of a parent block, a per-run copy where one is given."""
        return Path(self.parent_files.get(name, SPICE / f"{name}.sp"))


def setup(folder=None, corner=None):
    """Inside signoff, the header and netlist that it gives; elsewhere, files written here from the project."""
    if os.environ.get("SIGNOFF_HEADER"):
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        if not netlist.exists():
            raise SimulationError(f"the netlist {netlist} is missing")
        here = Path(folder or os.environ["SIGNOFF_DIR"]).resolve()
        here.mkdir(parents=True, exist_ok=True)
        name = os.environ.get("SIGNOFF_CORNER", "")
        return Setup(name, header, netlist, here, True, _params(header.read_text()))
    name = corner or os.environ.get("SAPLOCK_CORNER", "typical")
    here = Path(folder or ROOT / "build" / "runs" / name).resolve()
    here.mkdir(parents=True, exist_ok=True)
    text = corner_header(name)
    (here / "header.spice").write_text(text)
    cells = [(SPICE / f"{cell}.sp") for cell in LEAF_CELLS]
    missing = [str(path) for path in cells if not path.exists()]
    if missing:
        raise SimulationError(f"missing netlists: {', '.join(missing)}")
    (here / "cells.spice").write_text("\n".join(path.read_text() for path in cells) + "\n" + kit_subcircuits(KIT_CELLS) + "\n")
    return Setup(name, here / "header.spice", here / "cells.spice", here, False, _params(text))


def _params(text):
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    found.setdefault("cap_scale", 1.0)
    found.setdefault("wire_scale", 1.0)
    found.setdefault("res_scale", 1.0)
    return found


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

@dataclass
class Result:
    log: str
    values: dict
    folder: Path
    name: str

    def waves(self, stem=None):
        return read_waves(self.folder / f"{stem or self.name}.dat")


def _init_file(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {OSDI}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name, minutes=60, expect=()):
    """Run one deck. Any abort, error or failed measure raises SimulationError; expect names values that must appear."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck if deck.endswith("\n") else deck + "\n")
    return run_file(folder, f"{name}.sp", name, minutes, expect)


def check(log, name, folder=Path("."), returncode=0, expect=()):
    """Values of a finished run, or SimulationError with the first line that voids it."""
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}; see {Path(folder) / (name + '.log')}")
    fatal = FATAL.search(log)
    if fatal:
        begin = log.rfind("\n", 0, fatal.end() - 1) + 1
        line = log[begin:].split("\n", 1)[0].strip()
        raise SimulationError(f"{name}: ngspice: {line}; see {Path(folder) / (name + '.log')}")
    failed = [one or two for one, two in FAILED_MEASURE.findall(log)]
    if failed:
        raise SimulationError(f"{name}: measure {', '.join(failed)} failed; see {Path(folder) / (name + '.log')}")
    values = {key.lower(): float(value) for key, value in VALUE.findall(log)}
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}; the run ended early; see {Path(folder) / (name + '.log')}")
    return Result(log, values, Path(folder), name)


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise SimulationError(f"{path}: the first line holds no vector names (wrdata needs wr_vecnames)")
    if len({name.lower() for name in names}) != len(names):
        raise SimulationError(f"{path}: repeated vector names {' '.join(names)} (wrdata needs wr_singlescale)")
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise SimulationError(f"{path}: no waveform data under the names")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable waveform data ({error})") from None
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: the waveform data hold NaN or infinite values")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


WAVE_CONTROL = "set wr_singlescale\nset wr_vecnames\noption numdgt=10"


# ------------------------------------------------------------------------------
# Plain bench decks
# ------------------------------------------------------------------------------

BENCH = ROOT / "bench"


def corner_file(setup, parents=()):
    """corner.spice of a run folder: the corner header, the cells, the parents and the kit cells they call."""
    text = setup.includes(parents) + "\n"
    if "INVX1_ASAP7_75T_L" not in setup.netlist.read_text().upper():
        text += kit_subcircuits(KIT_CELLS) + "\n"
    return text


DAMPED_TRAP = ".options xmu=0.4\n"


def run_bench(setup, bench, name, stimulus, parents=(), minutes=60, expect=()):
    """Run the plain deck bench/BENCH.sp in its own folder, setup.folder/NAME.

    The folder receives corner.spice (corner and cells) and stimulus.spice (codes,
    sources and .param values of this run), which the deck includes, so the same
    deck can be run there again by hand: cd into the folder, ngspice BENCH.sp.
    The deck writes its waveforms to waves.dat. A run stopped by a collapsed
    time step is repeated once in NAME_damped with DAMPED_TRAP in its stimulus.
    """
    deck = BENCH / f"{bench}.sp"
    if not deck.exists():
        raise SimulationError(f"no bench deck {deck}")
    folder = bench_folder(setup, name, stimulus, parents)
    (folder / "waves.dat").unlink(missing_ok=True)
    try:
        return run_file(folder, str(deck), "waves", minutes, expect)
    except SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
    # Near a pulse at the fast corner the step can collapse to about 1e-24 s with no one device or setting to
    # blame (doc/failures/fast-pulse-stall.md). A slightly damped trapezoidal rule passed some such runs.
    folder = bench_folder(setup, f"{name}_damped", stimulus.rstrip("\n") + "\n" + DAMPED_TRAP, parents)
    (folder / "waves.dat").unlink(missing_ok=True)
    return run_file(folder, str(deck), "waves", minutes, expect)


def bench_folder(setup, name, stimulus, parents=()):
    """setup.folder/NAME with the corner.spice and stimulus.spice that a bench deck includes."""
    folder = Path(setup.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_file(setup, parents))
    (folder / "stimulus.spice").write_text(stimulus if stimulus.endswith("\n") else stimulus + "\n")
    return folder


# Simulators that the project's benches run at once on this machine, one a core. A sign-off run starts every
# bench and corner together, and the benches share these slots. A 10 ns piece of the lock deck took 130.7 CPU s
# alone and 129.8 to 132.6 CPU s each with six copies and three other simulators running on eight cores, so a
# slot a core costs no CPU.
SIMULATORS = int(os.environ.get("SAPLOCK_SIMULATORS") or os.cpu_count() or 1)
SLOT_DIR = Path(os.environ.get("SAPLOCK_SLOT_DIR", Path(tempfile.gettempdir()) / f"saplock-slots-{os.getuid()}"))
SLOT_WAIT = 0.2              # seconds between tries while every slot is taken


@contextmanager
def simulator_slot(slots=None, folder=None):
    """Hold one of the machine's simulator slots (lock files under SLOT_DIR) while the block runs."""
    slots = SIMULATORS if slots is None else slots
    if not (isinstance(slots, int) and slots >= 1):
        raise SimulationError(f"SAPLOCK_SIMULATORS must be a whole number of at least 1, not {slots!r}")
    folder = Path(folder or SLOT_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    held = None
    while held is None:
        for index in range(slots):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            held = handle
            break
        else:
            time.sleep(SLOT_WAIT)
    try:
        yield
    finally:
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()


_ledger = threading.local()


@contextmanager
def tally():
    """CPU seconds of the simulator runs that this thread makes inside the block, as tally().seconds."""
    outer = getattr(_ledger, "open", None)
    counter = _Counter()
    _ledger.open = counter
    try:
        yield counter
    finally:
        _ledger.open = outer
        if outer is not None:
            outer.seconds += counter.seconds


class _Counter:
    def __init__(self):
        self.seconds = 0.0


def book(seconds):
    """Add the CPU seconds of runs made in other threads to this thread's open tally."""
    counter = getattr(_ledger, "open", None)
    if counter is not None:
        counter.seconds += seconds


def watchdog(process, minutes):
    """An event that is set when the process is killed past minutes, and the started timer that kills it."""
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(minutes * 60, expire)
    timer.start()
    return expired, timer


def simulator_environment(folder):
    """Environment of an ngspice run in folder: one thread, and the project's .spiceinit there unless the caller's
    own environment names one."""
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in os.environ:
        _init_file(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def _simulate(arguments, folder, environment, minutes):
    """Output, exit code and CPU seconds of one simulator run, killed past minutes."""
    process = subprocess.Popen(arguments, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    expired, timer = watchdog(process, minutes)
    try:
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
        process.stdout.close()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise subprocess.TimeoutExpired(arguments, minutes * 60)
    return output, process.returncode, usage.ru_utime + usage.ru_stime


def run_file(folder, deck, name, minutes=60, expect=()):
    """Run a deck file with folder as the working folder; the log is NAME.log and the waveforms NAME.dat."""
    folder = Path(folder)
    environment = simulator_environment(folder)
    try:
        with simulator_slot():
            output, returncode, seconds = _simulate(["ngspice", "-b", deck], folder, environment, minutes)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder.name}: ngspice ran past {minutes} minutes") from None
    book(seconds)
    log = output.decode(errors="replace")
    (folder / f"{name}.log").write_text(log)
    return check(log, name, folder, returncode, expect)

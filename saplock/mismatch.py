# ------------------------------------------------------------------------------
# mismatch.py    fixed-seed threshold offsets and the loop residual
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import zlib
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from saplock import measure, ring, spice

SIGMA_V = 0.020               # threshold offset sigma, every device alike
F_REF = 250e6
RATIO = 18
RESIDUAL_MAX_PCT = 0.1
EQUILIBRIUM_MAX = 0.5

# Largest fine LSB at typical from the ring bench (tuning, fine_lsb_max_pct), as
# the datasheet gives it in its results section. The loop dithers over two codes,
# so one LSB is added to the equilibrium error.
FINE_LSB_PCT = 0.020

SEEDS = {
    "m01": 40213, "m02": 71829, "m03": 10457, "m04": 93361,
    "m05": 26683, "m06": 58109, "m07": 34771, "m08": 81239,
    "m09": 15173, "m10": 67343, "m11": 49927, "m12": 22511,
    "m13": 88057, "m14": 30881, "m15": 76597, "m16": 53759,
}


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*")


def subcircuits(text):
    """Subcircuit texts of a netlist by lower-case name, continuation lines joined."""
    found = {}
    for match in SUBCKT.finditer(text):
        name = match[1].lower()
        if name in found:
            raise ValueError(f"subcircuit {match[1]} is defined twice")
        found[name] = re.sub(r"\n[ \t]*\+", " ", match[0])
    return found


def _split_comment(line):
    code, mark, comment = line.partition(";")
    return code.rstrip(), (mark + comment) if mark else ""


@dataclass
class Element:
    """One device or instance line of a subcircuit body."""

    name: str
    pins: list
    model: str
    params: list

    @property
    def device(self):
        return self.name[0].lower() == "n"

    def touches(self, net):
        return self.device and net.lower() in (self.pins[0].lower(), self.pins[2].lower())


def element(line):
    """The device (N) or instance (X) on a line, or None for any other line."""
    code, _ = _split_comment(line)
    tokens = code.split()
    if not tokens or tokens[0][0].lower() not in "nx":
        return None
    plain = [token for token in tokens[1:] if "=" not in token]
    params = [token for token in tokens[1:] if "=" in token]
    if tokens[0][0].lower() == "n":
        if len(plain) != 5:
            raise ValueError(f"device line with {len(plain)} nodes and model, 5 expected: {line.strip()}")
        return Element(tokens[0], plain[:4], plain[4], params)
    if len(plain) < 2:
        raise ValueError(f"instance line without pins or subcircuit: {line.strip()}")
    return Element(tokens[0], plain[:-1], plain[-1], params)


def _with_offset(line, value):
    code, comment = _split_comment(line)
    if re.search(r"(?i)\bdelvtrand\s*=", code):
        raise ValueError(f"device already carries an offset: {line.strip()}")
    return f"{code} delvtrand={value:.6g}" + (f" {comment}" if comment else "")


@dataclass
class Draws:
    """Offsets drawn one a device, each from the seed and the device's own path, so that a device added to a
    block leaves the offsets of every other device as they were."""

    seed: int
    sigma: float = SIGMA_V
    devices: list = field(default_factory=list)

    def next(self, path):
        generator = np.random.default_rng([self.seed, zlib.crc32(path.lower().encode())])
        value = float(generator.normal(0.0, self.sigma))
        self.devices.append((path, value))
        return value


def offset_copy(cells, name, copy_name, draws, path, devices=None, instances=None, made=None):
    """Text of subcircuit name renamed copy_name, with an offset on the chosen devices (all when devices is None).

    Each chosen instance (all when instances is None) calls its own offset copy of its subcircuit, named
    copy_name_instance, so two instances of one subcircuit get different offsets. made collects those copies.
    """
    made = {} if made is None else made
    key = name.lower()
    if key not in cells:
        raise ValueError(f"subcircuit {name} is not in the netlist")
    lines = cells[key].split("\n")
    header = lines[0].split()
    lines[0] = " ".join([header[0], copy_name] + header[2:])
    lines[-1] = f".ends {copy_name}"
    for index, line in enumerate(lines[1:-1], start=1):
        item = element(line)
        if item is None:
            continue
        if item.device and (devices is None or item.name.lower() in devices):
            lines[index] = _with_offset(line, draws.next(f"{path}.{item.name}"))
        elif not item.device and (instances is None or item.name.lower() in instances):
            inner = f"{copy_name}_{item.name}".lower()
            if inner in cells or inner in made:
                raise ValueError(f"copy name {inner} is taken")
            made[inner] = None
            made[inner] = offset_copy(cells, item.model, inner, draws, f"{path}.{item.name}", made=made)
            code, comment = _split_comment(line)
            tokens = code.split()
            place = max(k for k, token in enumerate(tokens) if token.lower() == item.model.lower())
            tokens[place] = inner
            lines[index] = " ".join(tokens) + (f" {comment}" if comment else "")
    return "\n".join(lines)


def body(cells, name):
    """Elements of a subcircuit and the names of its ports."""
    lines = cells[name.lower()].split("\n")
    items = [item for item in (element(line) for line in lines[1:-1]) if item is not None]
    return items, [port.lower() for port in lines[0].split()[2:] if "=" not in port]


def divider_timing_path(cells):
    """Devices and the flop instance on the divider's timing path: the tap buffer (gate on clk), the retiming
    clock driver (on the retiming flop's clock), the retiming flop, and the output buffer (on div and on the
    gate net that drives it)."""
    items, ports = body(cells, "divider")
    for port in ("clk", "div"):
        if port not in ports:
            raise ValueError(f"the divider has no port {port}")
    flops = [item for item in items if not item.device and item.model.lower() == "divider_flop"]
    if len(flops) != 1:
        raise ValueError(f"the divider holds {len(flops)} divider_flop instances, 1 expected")
    clock = flops[0].pins[0]
    tap = [item for item in items if item.device and item.pins[1].lower() == "clk"]
    driver = [item for item in items if item.touches(clock)]
    last = [item for item in items if item.touches("div")]
    gates = {item.pins[1].lower() for item in last}
    output = last + [item for item in items if any(item.touches(gate) for gate in gates)]
    for group, least, what in ((tap, 2, "tap buffer"), (driver, 2, "retiming clock driver"),
                               (output, 4, "output buffer")):
        if len(group) < least:
            raise ValueError(f"the divider's {what} has {len(group)} devices, at least {least} expected")
    return {item.name.lower() for item in tap + driver + output}, {flops[0].name.lower()}


def _replace_model(line, instance, model, new_model):
    item = element(line)
    if item is None or item.device or item.name.lower() != instance:
        return line
    if item.model.lower() != model:
        raise ValueError(f"{item.name} calls {item.model}, not {model}")
    code, comment = _split_comment(line)
    tokens = code.split()
    place = max(k for k, token in enumerate(tokens) if token.lower() == model)
    tokens[place] = new_model
    return " ".join(tokens) + (f" {comment}" if comment else "")


STAGE_COPY = "ring_stage_offset"
SWITCH_COPY = "inj_switch_offset"
SENSOR = "corr_sense"


def seed_netlists(netlist_text, ring_text, seed):
    """The cells and the ring parent of one seed, and the offsets drawn (path, volts) in drawing order.

    Offsets go, in this order, on the detector, the whole pulser, the divider's timing path, ring stage 1, the
    injection switch and the whole correction sensor. The detector, pulser, divider and sensor are replaced in
    place. Stage 1 and the switch get offset copies that only the seed's ring parent calls, so the other three
    stages keep none. The sensor is drawn last, so that the other blocks keep the offsets they had before it
    joined the loop.
    """
    cells = subcircuits(netlist_text)
    draws = Draws(seed)
    made = {}

    # blocks replaced in place
    divider_devices, divider_flops = divider_timing_path(cells)
    replaced = {}
    for name, devices, instances in (("detector", None, None), ("pulser", None, None),
                                     ("divider", divider_devices, divider_flops)):
        replaced[name] = offset_copy(cells, name, name, draws, name, devices, instances, made)
    text = SUBCKT.sub(lambda match: replaced.get(match[1].lower(), match[0]), netlist_text)

    # ring stage 1 and the injection switch, as copies that the seed's ring calls
    copies = [offset_copy(cells, "ring_stage", STAGE_COPY, draws, "ring.Xstage1", made=made),
              offset_copy(cells, "inj_switch", SWITCH_COPY, draws, "ring.inj_switch", made=made)]

    # correction sensor, in place
    sensor = offset_copy(cells, SENSOR, SENSOR, draws, SENSOR, made=made)
    text = SUBCKT.sub(lambda match: sensor if match[1].lower() == SENSOR else match[0], text)
    copies += list(made.values())
    text = text.rstrip("\n") + f"\n\n* threshold offsets of seed {seed}\n" + "\n\n".join(copies) + "\n"

    lines = re.sub(r"\n[ \t]*\+", " ", ring_text).split("\n")
    items = [(index, element(line)) for index, line in enumerate(lines)]
    stages = [index for index, item in items if item and not item.device and item.name.lower() == "xstage1"]
    switches = [index for index, item in items if item and not item.device and item.model.lower() == "inj_switch"]
    if len(stages) != 1 or len(switches) != 1:
        raise ValueError(f"the ring holds {len(stages)} Xstage1 and {len(switches)} inj_switch instances, "
                         "1 of each expected")
    lines[stages[0]] = _replace_model(lines[stages[0]], "xstage1", "ring_stage", STAGE_COPY)
    switch = element(lines[switches[0]]).name.lower()
    lines[switches[0]] = _replace_model(lines[switches[0]], switch, "inj_switch", SWITCH_COPY)
    return text, "\n".join(lines), draws.devices


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Lateness is a tap_p rise less the pulse centre (ring edge late positive). A
# pulse's delay after the tap_p rise it follows is minus its lateness, wrapped,
# and its shift is positive when it moves the later ring edges later, as in
# ring.injection_shifts. The free-running error is positive when the ring runs
# fast.

def lateness(delays, period):
    """Lateness (s) of the tap_p rise nearest each pulse: minus the delay, wrapped into half a period."""
    delays = np.asarray(delays, dtype=float)
    return -((delays + period / 2) % period - period / 2)


def tap_p_neutral(delays, shifts, period, span=1 / 16):
    """Neutral lateness (s) and slope beta of the stable point nearest a tap_p rise.

    The stable point is where the shift turns from negative to positive as the delay grows (so as the
    lateness falls). beta is the slope of shift against delay over the points within span cycles of it.
    """
    delays, shifts = np.asarray(delays, dtype=float), np.asarray(shifts, dtype=float)
    if delays.ndim != 1 or delays.shape != shifts.shape or delays.size < 3:
        raise ValueError("the neutral point needs equal lists of at least 3 delays and shifts")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(shifts)) or not period > 0:
        raise ValueError("delays, shifts and period must be finite, with a positive period")
    offset = -lateness(delays, period)
    order = np.argsort(offset)
    offset, shifts = offset[order], shifts[order]
    stable = []
    for k in range(offset.size - 1):
        if shifts[k] < 0 <= shifts[k + 1]:
            stable.append(offset[k] - shifts[k] * (offset[k + 1] - offset[k]) / (shifts[k + 1] - shifts[k]))
    stable = [point for point in stable if abs(point) < period / 4]
    if not stable:
        raise ValueError("no stable neutral point within a quarter cycle of the tap_p rise")
    neutral = min(stable, key=abs)
    inside = np.abs(offset - neutral) <= span * period
    if inside.sum() < 3:
        raise ValueError(f"{int(inside.sum())} points within {span:.3g} cycles of the neutral point, 3 needed")
    beta = float(np.polyfit(offset[inside] - neutral, shifts[inside], 1)[0])
    if not beta > 0:
        raise ValueError(f"the correction falls through the neutral point (beta {beta:.3g})")
    return -neutral, beta


class Unbracketed(ValueError):
    """A correction peak that is the last point swept on its side."""


def bracketed_peaks(delays, shifts, period, neutral_delay):
    """ring.stable_peaks (early, late) in s, refused where a side's largest correction is the last point swept."""
    early, late = ring.stable_peaks(delays, shifts, period, neutral_delay)
    offset = (np.asarray(delays, dtype=float) - neutral_delay + period / 2) % period - period / 2
    shifts = np.asarray(shifts, dtype=float)
    for sign, name in ((-1, "early"), (1, "late")):
        side = sign * offset > 0
        toward = (sign * shifts[side])[np.argsort(sign * offset[side])]
        if toward.size == 0 or toward[0] <= 0:
            raise ValueError(f"no {name} correction next to the neutral point")
        walked = np.flatnonzero(toward <= 0)
        end = walked[0] if walked.size else toward.size
        if np.argmax(toward[:end]) == toward.size - 1:
            raise Unbracketed(f"the sweep ends at the {name} correction peak, so the peak is not bracketed")
    return early, late


def equilibrium(delays, shifts, zero, neutral, period, early, late, lsb_pct=FINE_LSB_PCT, f_ref=F_REF):
    """Where the tracking loop settles for one seed.

    The loop holds each pulse at the sensor's zero delay, skew_ps after the neutral delay, where one pulse
    moves the ring by the measured correction. That shift balances a free-running error of the same sign over
    one reference period (positive when the ring runs fast), and the dither over two fine codes adds one LSB
    to the residual. early and late are the correction peaks (s).
    """
    zero, neutral, period = (measure.number(value, name) for value, name in
                             ((zero, "zero"), (neutral, "neutral"), (period, "period")))
    early, late, lsb_pct = (measure.number(value, name) for value, name in
                            ((early, "early"), (late, "late"), (lsb_pct, "lsb_pct")))
    if lsb_pct < 0:
        raise ValueError("the fine LSB cannot be negative")
    reference = 1 / measure.number(f_ref, "f_ref")
    correction, error, ratio = ring.sense_equilibrium(delays, shifts, zero, period, early, late, reference)
    return {
        "skew_ps": ((zero - neutral + period / 2) % period - period / 2) * 1e12,
        "correction_ps": correction * 1e12,
        "error_pct": error,
        "residual_pct": abs(error) + lsb_pct,
        "hold_range_pct": 100 * min(early, late) / reference,
        "equilibrium_ratio": ratio,
    }


def summary(results):
    """Worst residual over the seeds, with its seed, and the worst equilibrium ratio. results maps seed names to
    equilibrium() figures; every seed is kept."""
    if not results:
        raise ValueError("no seed results")
    names = list(results)
    residual, index = measure.worst([results[name]["residual_pct"] for name in names])
    ratio, ratio_index = measure.worst([results[name]["equilibrium_ratio"] for name in names])
    unknown = [name for name in names if name not in SEEDS]
    if unknown:
        raise ValueError(f"unknown seeds {', '.join(unknown)}")
    worst = results[names[index]]
    figures = {
        "residual_pct": residual,
        "worst_seed": list(SEEDS).index(names[index]) + 1,
        "skew_worst_ps": worst["skew_ps"],
        "hold_range_worst_pct": worst["hold_range_pct"],
        "equilibrium_ratio_worst": ratio,
        "equilibrium_ratio_seed": list(SEEDS).index(names[ratio_index]) + 1,
        "seeds_over_residual": sum(results[name]["residual_pct"] > RESIDUAL_MAX_PCT for name in names),
        "seeds_over_ratio": sum(results[name]["equilibrium_ratio"] > EQUILIBRIUM_MAX for name in names),
    }
    for name in names:
        figures[f"skew_{name}_ps"] = results[name]["skew_ps"]
    for name in names:
        figures[f"residual_{name}_pct"] = results[name]["residual_pct"]
    for name in names:
        figures[f"equilibrium_ratio_{name}"] = results[name]["equilibrium_ratio"]
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Sweep points, pulse delay from the expected tap_p neutral point (ps), in the
# order they are placed. The sensor grid, 1 ps apart, goes first in rising
# order. A pulse's shift is predicted from a line through the expected neutral
# point, and an error in that guess then stretches the grid evenly instead of
# scattering it. The wider points follow, early and late in turn so that the
# shifts they leave mostly cancel. The netlist without offsets is swept wider,
# and its neutral point and sensor zero centre the sweeps of the seeds. The
# further points are only swept when a correction peak is not bracketed.
SWEEP_WIDE_PS = [-10.0, 10.0, -17.0, 16.0, -24.0, 22.0, -31.0]
SWEEP_WIDE_MORE_PS = [28.0, -40.0, 36.0, -50.0]
SWEEP_PS = [-10.0, 10.0, -20.0, 18.0, -30.0, 28.0]
SWEEP_MORE_PS = [-41.0, 38.0]
NEUTRAL_GUESS_PS = 4.0        # neutral lateness expected without offsets, placement only
SKEW_GUESS_PS = -1.0          # sensor zero less neutral delay without offsets, placement only
GRID_STEP_PS = 1.0
GRID_REACH_PS = 3.0
SLOPE_GUESS = 0.35            # shift over delay near the neutral point, placement only
ZERO_REACH_PS = 20.0          # the sensor's zero is searched this far from the neutral point
REFINE_GAP_PS = 1.5           # a zero between points further apart gets a second grid
PEAK_SKIP_PS = 1.5            # points this close to the neutral point are left out of the peak walk

# The offsets of the starved delay line move the pulse width by up to half,
# and the correction peaks move out with it. The points beyond the beta fit
# are therefore scaled by the seed's pulse width over the nominal one.
FIT_REACH_PS = 12.0
SPACING = 4                   # ring periods from pulse to pulse

# A pulse just after a tap_p rise disturbs that rise, and one just before a
# rise disturbs the rise after it. The line is therefore fitted through the
# third and second rises before the pulse, and the shift read on the second
# and third rises after it.
BEFORE, AFTER = (-3, -2), (1, 2)
FREE_RUN = 1.6e-9             # free-running time after release
SETTLE = 0.5e-9               # release to the first rise read for the period
MAX_STEP = 3e-12              # as on the ring bench
RUN_LIMIT = 60e-9             # run length given to the deck; every run pauses well before it
PAUSE_MARGIN = 10e-12         # a stage's first reference edge starts at least this long after the pause


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def seed_setup(base, name, seed):
    """A setup whose cells and ring parent carry the offsets of one seed, in base.folder/name."""
    folder = Path(base.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    cells, ring_text, devices = seed_netlists(Path(base.netlist).read_text(), base.parent("ring").read_text(), seed)
    (folder / "cells.spice").write_text(cells)
    (folder / "ring.sp").write_text(ring_text)
    (folder / "offsets.txt").write_text(f"* seed {name} = {seed}, sigma {SIGMA_V * 1e3:g} mV\n"
                                        + "".join(f"{path:40s} {value * 1e3:+9.3f} mV\n" for path, value in devices))
    return replace(base, netlist=folder / "cells.spice", folder=folder,
                   parent_files={**base.parent_files, "ring": folder / "ring.sp"})


def _pulses(waves, level):
    time, line = waves["time"], waves["v(pulse)"]
    up, down = measure.crossings(time, line, level, "rise"), measure.crossings(time, line, level, "fall")
    if up.size == 0 or up.size != down.size or np.any(down < up):
        raise spice.SimulationError(f"the pulse line shows {up.size} rises and {down.size} falls, not whole pulses")
    return (up + down) / 2, down - up


def sweep_points(points_ps, width_ps, nominal_width_ps=None):
    """Sweep points with those beyond FIT_REACH_PS scaled by the pulse width over the nominal width."""
    if nominal_width_ps is None:
        return list(points_ps)
    scale = measure.number(width_ps, "width_ps") / measure.number(nominal_width_ps, "nominal_width_ps")
    if not 0.25 < scale < 4:
        raise ValueError(f"a pulse of {width_ps:.3g} ps against {nominal_width_ps:.3g} ps without offsets")
    return [point if abs(point) <= FIT_REACH_PS else point * scale for point in points_ps]


def grid_points(centre_ps, reach_ps=GRID_REACH_PS, step_ps=GRID_STEP_PS):
    """Points step_ps apart within reach_ps of centre_ps, in rising order."""
    centre_ps, reach_ps, step_ps = (measure.number(value, name) for value, name in
                                    ((centre_ps, "centre_ps"), (reach_ps, "reach_ps"), (step_ps, "step_ps")))
    if step_ps <= 0 or reach_ps < 0:
        raise ValueError("the grid needs a positive step and a reach of at least zero")
    count = int(reach_ps / step_ps + 1e-9)
    return [centre_ps + k * step_ps for k in range(-count, count + 1)]


# ------------------------------------------------------------------------------
# Paused ring bench run
# ------------------------------------------------------------------------------
# The pulses of a sweep are placed from the ring's own free-running edges. The
# run pauses after the free stretch, takes the reference edges placed from it,
# and runs on, so the free stretch is simulated once. The deck is the ring
# bench deck without its control block, and ngspice takes its commands through
# a pipe. The commands are kept in commands.txt beside the deck, so the run can
# be repeated by hand (ngspice -p bench.sp < commands.txt).
#
# A PWL source that is altered in a paused run sets no further breakpoints, so
# the run would step over the reference edges. Each corner of the new edges is
# therefore made a breakpoint by a stop at it, which the run then resumes from.

PROMPT = re.compile(r"^ngspice \d+ -> ", re.M)


class PausedRun:
    """One ring bench run in setup.folder/name, held in a simulator slot until closed."""

    def __init__(self, setup, name, stimulus, minutes=60):
        deck = (spice.BENCH / f"{ring.BENCH}.sp").read_text()
        control = re.search(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", deck)
        written = control and re.search(r"(?im)^\s*wrdata\s+\S+\s+(.+?)\s*$", control[0])
        if not written:
            raise spice.SimulationError(f"the {ring.BENCH} deck has no control block that writes its waveforms")
        self.vectors = written[1]
        settings = [line.strip() for line in control[0].splitlines()[1:]
                    if re.match(r"(?i)\s*(set|option)\b", line)]
        self.folder = spice.bench_folder(setup, name, stimulus, ["ring"])
        (self.folder / "bench.sp").write_text(deck.replace(control[0], ""))
        for stale in self.folder.glob("*.dat"):
            stale.unlink()

        environment = spice.simulator_environment(self.folder)
        self.log, self.commands, self.marks, self.now, self.started = [], [], 0, 0.0, False
        self.slot = spice.simulator_slot()
        self.slot.__enter__()
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "bench.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.slot.__exit__(None, None, None)
            raise spice.SimulationError("ngspice is not on the PATH") from None
        self.expired, self.timer = spice.watchdog(self.process, minutes)
        self.minutes = minutes
        try:
            self.send(settings)
        except BaseException:
            self.close(failed=True)
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(failed=kind is not None)
        return False

    def send(self, lines):
        """Feed command lines and wait until ngspice has carried them out."""
        self.marks += 1
        mark = f"@@pause{self.marks}"
        text = "\n".join(list(lines) + [f"echo {mark}"]) + "\n"
        self.commands.append(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        done, output = re.compile(rf"(?m)^{mark}\s*$"), b""
        while not done.search(output.decode(errors="replace")):
            chunk = os.read(self.process.stdout.fileno(), 1 << 16)
            if not chunk:
                break
            output += chunk
        output = output.decode(errors="replace")
        self.log.append(output)
        if self.expired.is_set():
            raise spice.SimulationError(f"{self.folder.name}: ngspice ran past {self.minutes} minutes")
        spice.check(PROMPT.sub("", output), "run", self.folder)
        if not done.search(output):
            raise spice.SimulationError(f"{self.folder.name}: ngspice stopped before it had run every command; "
                                        f"see {self.folder / 'run.log'}")

    def advance(self, stop, stem, corners=()):
        """Run on to just past stop, with a time point on each corner, and return every waveform so far."""
        lines = pause_commands(corners, stop, self.now, self.started)
        self.started = True
        self.send(lines + [f"wrdata {stem}.dat {self.vectors}"])
        waves = spice.read_waves(self.folder / f"{stem}.dat")
        self.now = float(waves["time"][-1])
        if self.now <= stop:
            raise spice.SimulationError(f"{self.folder.name}: the run ended at {self.now * 1e9:.4f} ns, "
                                        f"before {stop * 1e9:.4f} ns")
        return waves

    def alter(self, source, pwl):
        self.send([f"alter @{source}[pwl] = [ {pwl} ]"])

    def close(self, failed=False):
        if self.process is None:
            return
        try:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            rest = self.process.stdout.read().decode(errors="replace")
            self.process.stdout.close()
            _, status, usage = os.wait4(self.process.pid, 0)
        finally:
            self.timer.cancel()
            self.slot.__exit__(None, None, None)
        spice.book(usage.ru_utime + usage.ru_stime)
        self.log.append(rest)
        (self.folder / "run.log").write_text("".join(self.log))
        (self.folder / "commands.txt").write_text("".join(self.commands) + "quit\n")
        self.process, returncode = None, os.waitstatus_to_exitcode(status)
        if not failed:
            spice.check(PROMPT.sub("", "".join(self.log)), "run", self.folder, returncode)


def pause_commands(corners, stop, now=0.0, started=True):
    """Commands that run on from the pause at now to just past stop, pausing just past each corner (times as
    written in the PWL) so that the run lands on it."""
    stop = measure.number(stop, "stop")
    times = [measure.number(float(corner), "corner") for corner in corners]
    if any(time <= now for time in times) or stop <= max(times + [now]):
        raise spice.SimulationError(f"the corners and the stop at {stop * 1e9:.4f} ns must all lie after the "
                                    f"pause at {now * 1e9:.4f} ns, with the stop last")
    lines = []
    for corner in sorted(corners, key=float) + [f"{stop:.9g}"]:
        lines += [f"stop when time > {corner}", "resume" if started else "run", "delete all"]
        started = True
    return lines


def place(points_ps, neutral_ps, period, lag, earliest, pause):
    """Rise that the first pulse follows and the pulse centres (s) for points (ps) from the neutral lateness
    neutral_ps, from the earliest tap_p rise whose pulses all have their reference edges after the pause.

    A pulse moves the later edges, so each next one is placed after a shift guessed from a line limited to 5 ps.
    """
    period, lag, earliest, pause = (measure.number(value, name) for value, name in
                                    ((period, "period"), (lag, "lag"), (earliest, "earliest"), (pause, "pause")))
    if not points_ps or period <= 0:
        raise ValueError("the placement needs points and a positive period")
    neutral = period - measure.number(neutral_ps, "neutral_ps") * 1e-12
    for later in range(SPACING + 1):
        first = earliest + later * period
        centres, moved = [], 0.0
        for k, point in enumerate(points_ps):
            centres.append(first + k * SPACING * period + neutral + measure.number(point, "point") * 1e-12 + moved)
            moved += float(np.clip(SLOPE_GUESS * point, -5.0, 5.0)) * 1e-12
        if centres[0] - lag - ring.EDGE / 2 > pause + PAUSE_MARGIN:
            return first, centres
    raise ValueError("no placement within a spacing of the earliest rise clears the pause")


def reference_pwl(vdd, codes, references):
    """PWL text of the reference source for these rises, and its corner times as written."""
    text = ring.stimulus(vdd, codes, RUN_LIMIT, references=references, inj_en=True, max_step=MAX_STEP)
    found = re.search(r"(?m)^(Vsrc_ref)\s+\S+\s+\S+\s+PWL\((.*)\)\s*$", text)
    if not found:
        raise spice.SimulationError("the ring stimulus has no PWL reference source Vsrc_ref")
    return found[1].lower(), found[2], found[2].split()[0::2]


# ------------------------------------------------------------------------------
# Injection sweeps
# ------------------------------------------------------------------------------

class Sweep:
    """Injection pulses on one netlist in one paused run: the free stretch gives the period, the phase, and the
    releasing pulse's width and lag, and each call of pulses() adds pulses after the last."""

    def __init__(self, setup, band, name="sweep"):
        self.vdd = setup.params.get("vdd", 0.7)
        self.level = self.vdd / 2
        self.codes = [(band, ring.FINES // 2, 0.0)]
        self.release = ring.T_RELEASE - ring.REF_TO_PULSE
        self.references = [self.release]
        self.run = PausedRun(setup, name, ring.stimulus(self.vdd, self.codes, RUN_LIMIT, references=self.references,
                                                        inj_en=True, max_step=MAX_STEP))
        self.name = Path(setup.folder).name
        try:
            self._free()
        except BaseException:
            self.run.close(failed=True)
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.run.close(failed=kind is not None)
        return False

    def _free(self):
        waves = self.run.advance(ring.T_RELEASE + FREE_RUN, "free")
        rises = measure.crossings(waves["time"], waves["v(tap_p)"], self.level, "rise")
        rises = rises[rises > ring.T_RELEASE + SETTLE]
        if rises.size < 4:
            raise spice.SimulationError(f"{self.name}: {rises.size} tap_p rises in the free run")
        self.period = float(np.polyfit(np.arange(rises.size), rises, 1)[0])
        found, widths = _pulses(waves, self.level)
        if found.size != 1:
            raise spice.SimulationError(f"{self.name}: {found.size} pulses for the releasing edge")
        self.lag = float(found[0] - self.release)
        self.width_ps = float(widths[0]) * 1e12
        self.earliest = float(rises[-1])

    def pulses(self, points_ps, neutral_ps, nominal_width_ps=None, stem="sweep"):
        """One pulse at each point from the neutral lateness neutral_ps. Returns delays, shifts (s) and the
        sensor's decision after each pulse, the ring period, and the releasing pulse's width and the pulse
        centre's lag after its source edge (ps)."""
        points_ps = sweep_points(points_ps, self.width_ps, nominal_width_ps)
        first, centres = place(points_ps, neutral_ps, self.period, self.lag, self.earliest, self.run.now)
        sources = [centre - self.lag for centre in centres]
        self.references += sources
        source, pwl, corners = reference_pwl(self.vdd, self.codes, self.references)
        self.run.alter(source, pwl)

        # The run pauses once the last pulse's sensor window, a spacing after its source edge, has closed.
        end = sources[-1] + SPACING * self.period
        waves = self.run.advance(end, stem, [corner for corner in corners if float(corner) > self.run.now])
        found, widths = _pulses(waves, self.level)
        mine = found > sources[0]
        if mine.sum() != len(sources):
            raise spice.SimulationError(f"{self.name}: {int(mine.sum())} pulses for {len(sources)} reference edges")
        found, widths = found[mine], widths[mine]
        time = waves["time"]
        edges = np.append(np.array(sources[1:]), end)
        leads = ring.sense_decisions(time, waves["v(lead_sense)"], found + widths / 2, edges, self.vdd)
        keep = time > first - 2.5 * self.period
        delays, shifts = ring.injection_shifts(time[keep], waves["v(tap_p)"][keep], waves["v(pulse)"][keep],
                                               self.level, self.period, before=BEFORE, after=AFTER)
        rises = measure.crossings(time, waves["v(tap_p)"], self.level, "rise")
        rises = rises[rises > found[-1]]
        if rises.size <= AFTER[1]:
            raise spice.SimulationError(f"{self.name}: {rises.size} tap_p rises after the last pulse")
        self.earliest = float(rises[AFTER[1]]) + self.period
        return {"delays": delays, "shifts": shifts, "leads": leads, "period": self.period, "width_ps": self.width_ps,
                "lag_ps": float(np.mean(found - np.array(sources))) * 1e12}


def sensed(delays, shifts, leads, period):
    """Neutral delay and lateness, beta, peaks, the sensor's zero and the gap of the points around it, and
    its sign errors, from one netlist's sweeps."""
    neutral_late, beta = tap_p_neutral(delays, shifts, period)
    neutral = ring.sense_neutral(delays, shifts, -neutral_late % period, period)

    # Grid points next to the neutral point carry shifts within their scatter of zero, and either sign would
    # end the walk out to the peaks, so the walk starts beyond them.
    outside = np.abs(-lateness(delays - neutral, period)) > PEAK_SKIP_PS * 1e-12
    early, late = bracketed_peaks(delays[outside], shifts[outside], period, neutral)
    zero, gap = ring.sense_zero(delays, leads, neutral, period, reach=ZERO_REACH_PS * 1e-12)
    errors, judged = ring.sense_sign_errors(delays, shifts, leads, neutral, zero, period)
    return {"neutral": neutral, "beta": beta, "early": early, "late": late, "zero": zero, "gap": gap,
            "errors": errors, "judged": judged}


def seed_figures(setup, band, lsb_pct=FINE_LSB_PCT, anchor=None):
    """Injection neutral point and peaks, the sensor's zero and the equilibrium of one netlist.

    The netlist without offsets (no anchor) is swept wider around a guessed neutral point. A seed's sweep is
    centred on the anchor's neutral point, with its grid on the anchor's zero. A peak that is the last point on
    its side gets the further points, and a zero that falls outside the grid gets a second grid, 1 ps apart,
    around where the first sweep put it. Both follow in the same run.
    """
    if anchor is None:
        points, more, neutral_ps, width_ps = (grid_points(SKEW_GUESS_PS) + SWEEP_WIDE_PS, SWEEP_WIDE_MORE_PS,
                                              NEUTRAL_GUESS_PS, None)
    else:
        points, more, neutral_ps, width_ps = (grid_points(anchor["skew_ps"]) + SWEEP_PS, SWEEP_MORE_PS,
                                              anchor["neutral_ps"], anchor["width_ps"])
    with Sweep(setup, band) as sweep:
        parts = [sweep.pulses(points, neutral_ps, width_ps)]

        def joined():
            return tuple(np.concatenate([part[key] for part in parts]) for key in ("delays", "shifts", "leads"))

        try:
            try:
                found = sensed(*joined(), sweep.period)
            except Unbracketed:
                if not more:
                    raise
                parts.append(sweep.pulses(more, neutral_ps, width_ps, "more"))
                found = sensed(*joined(), sweep.period)
            refined = found["gap"] > REFINE_GAP_PS * 1e-12
            if refined:
                skew = -float(lateness(found["zero"] - found["neutral"], sweep.period)) * 1e12
                parts.append(sweep.pulses(grid_points(skew, reach_ps=3.0),
                                          float(lateness(found["neutral"], sweep.period)) * 1e12, stem="grid"))
                found = sensed(*joined(), sweep.period)
            delays, shifts, _ = joined()
            figures = equilibrium(delays, shifts, found["zero"], found["neutral"], sweep.period, found["early"],
                                  found["late"], lsb_pct)
        except ValueError as error:
            raise spice.SimulationError(f"{setup.folder.name}: injection: {error}") from None
    period = sweep.period
    figures.update(neutral_ps=float(lateness(found["neutral"], period)) * 1e12,
                   zero_ps=float(lateness(found["zero"], period)) * 1e12,
                   zero_gap_ps=found["gap"] * 1e12, refined=int(refined), sign_errors=found["errors"],
                   sign_points=found["judged"], beta=found["beta"], early_ps=found["early"] * 1e12,
                   late_ps=found["late"] * 1e12, period_ps=period * 1e12, width_ps=sweep.width_ps,
                   lag_ps=parts[0]["lag_ps"])
    return figures


def _seed(base, name, band, lsb_pct, anchor):
    try:
        return name, seed_figures(seed_setup(base, name, SEEDS[name]), band, lsb_pct, anchor), None
    except (spice.SimulationError, ValueError) as error:
        return name, None, str(error)


def run(base, names=None, lsb_pct=FINE_LSB_PCT, jobs=1):
    """Figures of the netlist without offsets and of each seed, with the worst over the seeds. A seed that
    cannot be measured fails the run once every other seed has been measured and printed."""
    if base.under_signoff and base.corner != "typical":
        print(f"# mismatch is simulated at the typical corner only, nothing is run at {base.corner}")
        return {}
    names = list(SEEDS) if names is None else names

    # circuit revision, as the file times of the netlists and decks
    stamps = [path for folder in (spice.SPICE, spice.BENCH) for path in sorted(folder.glob("*.sp"))]
    (Path(base.folder) / "revision.txt").write_text("".join(
        f"{datetime.fromtimestamp(path.stat().st_mtime, timezone.utc):%Y-%m-%d %H:%M:%S} UTC  "
        f"{path.relative_to(spice.ROOT)}\n" for path in stamps))

    # The ring parent is copied once, so that every seed starts from the same one.
    parent = Path(base.folder) / "ring_parent.sp"
    parent.write_text(base.parent("ring").read_text())
    base = replace(base, parent_files={**base.parent_files, "ring": parent})

    band = ring.band_for(ring.ends(base), RATIO * F_REF)
    plain = replace(base, folder=Path(base.folder) / "nominal")
    plain.folder.mkdir(parents=True, exist_ok=True)
    anchor = seed_figures(plain, band, lsb_pct)
    print("# nominal: " + ", ".join(f"{key} {value:.4g}" for key, value in anchor.items()), flush=True)

    arguments = [(base, name, band, lsb_pct, anchor) for name in names]
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            done = list(pool.map(_seed, *zip(*arguments)))
    else:
        done = [_seed(*item) for item in arguments]
    results, failed = {}, []
    for name, figures, error in done:
        if error:
            failed.append(f"{name}: {error}")
            continue
        results[name] = figures
        print(f"# {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()), flush=True)

    if failed:
        raise spice.SimulationError("; ".join(failed))
    figures = summary(results)
    figures.update(lsb_pct=lsb_pct, band=band, skew_nominal_ps=anchor["skew_ps"],
                   residual_nominal_pct=anchor["residual_pct"], hold_range_nominal_pct=anchor["hold_range_pct"],
                   equilibrium_ratio_nominal=anchor["equilibrium_ratio"], beta_nominal=anchor["beta"],
                   neutral_nominal_ps=anchor["neutral_ps"], zero_nominal_ps=anchor["zero_ps"],
                   sign_errors_nominal=anchor["sign_errors"],
                   sign_errors_max=max(results[name]["sign_errors"] for name in results),
                   zero_gap_max_ps=max(results[name]["zero_gap_ps"] for name in results),
                   seeds_refined=sum(results[name]["refined"] for name in results))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            print(f"{name} = {int(value)}")
        elif isinstance(value, (float, np.floating)):
            print(f"{name} = {float(value):.6g}")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.mismatch",
                                     description="loop residual over fixed threshold-offset seeds")
    parser.add_argument("--corner", help="corner outside signoff (default typical)")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--seeds", help="comma-separated seed names (default all sixteen)")
    parser.add_argument("--lsb-pct", type=float, default=FINE_LSB_PCT, help="fine LSB added for the dither (%%)")
    parser.add_argument("--jobs", type=int, default=1, help="seeds run at once, one simulator each")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER") and args.corner:
        parser.error("--corner is set by signoff inside a sign-off run")
    names = args.seeds.split(",") if args.seeds else list(SEEDS)
    unknown = [name for name in names if name not in SEEDS]
    if unknown:
        parser.error(f"unknown seeds {', '.join(unknown)}; the seeds are m01 to m16")

    started = cpu_seconds()
    try:
        base = spice.setup(args.folder, args.corner)
        figures = run(base, names, args.lsb_pct, args.jobs)
    except (spice.SimulationError, ValueError) as error:
        print(f"saplock mismatch: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds() - started
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

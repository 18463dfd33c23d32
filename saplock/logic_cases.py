# ------------------------------------------------------------------------------
# logic_cases.py    cocotb cases of the logic around the model
# ------------------------------------------------------------------------------

import json
import math
import os
from dataclasses import replace

import cocotb
from cocotb.triggers import Timer

from saplock import model
from saplock.logicbench import (COLD_LIMIT, DRIFT_GRID, DRIFT_STEPS, DRIFT_TOP, HOP_CYCLES, RATIO_BUDGET,
                                RELOCK_LIMIT, STEP_SIZES, WAKE_PHASES, WAKE_RUN)

PERIOD_PS = 4000
OUTPUTS = ("band", "fine", "n", "bias_en", "ring_en", "inj_en", "restart", "locked", "lost", "cal_fail")
PHASE_LIMIT = 10e-12         # the relock row's phase error
HELD_WINDOW = 32             # cycles over which a held ring must stay within HELD_SPAN
HELD_SPAN = 10e-12
STANDBY_CYCLES = 20


class UnknownOutput(RuntimeError):
    """An output of the logic is X or Z."""


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    """The logic's loops closed around the model, one reference cycle a step.

    The clock rises at the start of a step, the model takes the outputs at its
    middle, where the clock falls, and sets lead, late and outside for the next
    rising edge. Input changes can be placed anywhere in a step as fractions of it.
    """

    def __init__(self, dut, parameters, noise_rms=0.0, seed=model.SEED):
        self.dut = dut
        self.parameters = parameters
        self.ring = model.Ring(parameters, noise_rms, seed)
        self.cycle = 0
        self.acting = None
        self.history = []
        self.drift = None
        self.steps = {}              # reference phase steps (s) by the step whose pulse they reach first
        self.stuck = {}              # decisions held at a value whatever the model gives, by input name
        self.began = 0               # cycle at which the figures of the current ratio began

    async def begin(self, ratio):
        self.dut.clk.value = 0
        self.dut.rst_n.value = 0
        self.dut.standby.value = 0
        self.dut.ratio.value = ratio
        self.dut.lead.value = 0
        self.dut.late.value = 0
        self.dut.outside.value = 0
        await Timer(PERIOD_PS // 2, unit="ps")

    def outputs(self):
        found = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise UnknownOutput(f"{name} is {value} at cycle {self.cycle}")
            found[name] = int(value)
        return found

    async def step(self, events=()):
        """One reference cycle; events are (fraction of the cycle, input, value)."""
        plan = sorted([(fraction, 1, name, value) for fraction, name, value in events] + [(0.5, 0, None, None)])
        self.dut.clk.value = 1
        elapsed = 0
        for fraction, _, name, value in plan:
            if not 0 < fraction < 1:
                raise ValueError(f"an input change must fall inside the cycle, not at {fraction}")
            wait = round((fraction - elapsed) * PERIOD_PS)
            if wait > 0:
                await Timer(wait, unit="ps")
            elapsed = fraction
            if name is None:
                self.dut.clk.value = 0
                self._model()
            else:
                getattr(self.dut, name).value = value
        await Timer(PERIOD_PS - round(elapsed * PERIOD_PS), unit="ps")
        self.cycle += 1
        return self.history[-1]

    def _model(self):
        current = self.outputs()
        acting = self.acting or current
        if self.cycle in self.steps:
            self.ring.step_reference(self.steps[self.cycle])
        record = self.ring.pulse(acting)
        if self.drift is not None:
            self.ring.scale = self.drift(self.cycle)
        self.ring.interval(acting, current)
        for name in ("lead", "late", "outside"):
            getattr(self.dut, name).value = self.stuck.get(name, getattr(self.ring, name))
        self.acting = current
        entry = dict(current, cycle=self.cycle, arrival=record["arrival"], corrected=record["corrected"],
                     divider=record["divider"], released=record["released"], lead_in=self.ring.lead,
                     late_in=self.ring.late, outside_in=self.ring.outside, period=self.ring.period,
                     scale=self.ring.scale)
        self.history.append(entry)

    async def run(self, cycles, until=None):
        """Up to cycles steps, stopping after the first whose entry meets until; the steps taken."""
        for taken in range(1, cycles + 1):
            entry = await self.step()
            if until is not None and until(entry):
                return taken
        return None

    async def reset(self, ratio, cycles=2, release=0.25):
        """rst_n low for cycles steps, released at a fraction of the next; the release time in cycles."""
        self.dut.ratio.value = ratio
        await self.step([(0.25, "rst_n", 0)])
        for _ in range(cycles - 1):
            await self.step()
        released = self.cycle + release
        await self.step([(release, "rst_n", 1)])
        return released

    def since(self, cycle):
        return [entry for entry in self.history if entry["cycle"] >= cycle]


def held(entries, window=HELD_WINDOW, span=HELD_SPAN):
    """The ring is held by the injection over the last window cycles: running, with its lateness inside span."""
    last = entries[-window:]
    if len(last) < window or any(entry["arrival"] is None for entry in last):
        return False
    values = [entry["arrival"] for entry in last] + [entry["corrected"] for entry in last]
    return max(values) - min(values) <= span


def slips(entries):
    """Where the model's ring went over entries: whole ring cycles slipped, and where it and the divider's edge end."""
    running = [entry for entry in entries if entry["arrival"] is not None]
    if not running:
        return "the ring never ran"
    first, last = running[0], running[-1]
    period = last["period"]
    cycles = round((last["arrival"] - first["arrival"]) / period)
    text = (f"the ring slipped {abs(cycles)} ring cycles {'late' if cycles > 0 else 'early'} and ends "
            f"{model._wrap(last['arrival'] / period) * period * 1e12:+.1f} ps from a tap_p point")
    if last["divider"] is not None:
        text += f", the divider's edge {model._wrap(last['divider'] / model.T_REF) * model.T_REF * 1e12:+.1f} ps off"
    return text + (", held" if held(entries) else ", not held")


def on_tap_p(entry):
    """The ring sits on the tap_p point and the divider counts the edge at the pulse: both within a quarter cycle."""
    if entry["arrival"] is None or entry["divider"] is None:
        return False
    period = entry["period"]
    # The detector pairs edges within a reference period, so whole periods of slip are not seen.
    divider = model._wrap(entry["divider"] / model.T_REF) * model.T_REF
    return abs(model._wrap(entry["arrival"] / period)) < 0.25 and abs(divider) < period / 4


# ------------------------------------------------------------------------------
# Figures for the blocks bench
# ------------------------------------------------------------------------------

def relock_cycle(entries, fall, pulse_centre, limit=PHASE_LIMIT):
    """Cycles from the wake (fall, in cycles) to the first pulse from which every edge to the end of entries lies
    within limit of the reference grid, as it arrives and after its correction, or None. A loop that lost lock, or
    moved its band, never relocked."""
    if not entries or any(entry["lost"] for entry in entries):
        return None
    if any(entry["band"] != entries[0]["band"] for entry in entries):
        return None
    found = None
    for entry in entries:
        inside = entry["arrival"] is not None and max(abs(entry["arrival"]), abs(entry["corrected"])) <= limit
        if inside and found is None:
            found = entry["cycle"]
        elif not inside:
            found = None
    return None if found is None else math.ceil(found + pulse_centre / model.T_REF - fall)


class Unlocked(Exception):
    """The loop did not lock again after a wake that lost lock."""


async def wake_trial(bench, ratio, drift, phase):
    """Standby, then a wake at phase of a cycle with the ring's free frequency at the kept codes drift (a fraction,
    positive fast) off ratio times the reference. Cycles from wake to relock, or None. Unlocked when a loop that
    lost lock does not lock again within its search limit."""
    await bench.step([(0.5, "standby", 1)])
    await bench.run(STANDBY_CYCLES - 1)
    kept = bench.history[-1]
    scale = model.T_REF / ratio / (bench.parameters.period(kept["band"], kept["fine"]) * (1 + drift))
    bench.drift = lambda cycle: scale
    fall = bench.cycle + phase
    first = bench.cycle
    await bench.step([(phase, "standby", 0)])
    await bench.run(WAKE_RUN - 1)
    cycles = relock_cycle(bench.since(first), fall, bench.parameters.pulse_centre)

    # A loop that lost lock searches again, and the next trial starts from its new lock
    if any(entry["lost"] for entry in bench.since(first)) or not bench.history[-1]["inj_en"]:
        if await bench.run(2 * COLD_LIMIT, until=lambda entry: entry["locked"]) is None:
            last = bench.history[-1]
            searches = sum(entry["band"] == 64 and entry["released"] and not entry["inj_en"]
                           for entry in bench.since(first))
            raise Unlocked(f"not locked within {2 * COLD_LIMIT} cycles of a wake at {drift * 100:+.4f}% that lost "
                           f"lock: {searches} searches, ending at band {last['band']} fine {last['fine']} with "
                           f"cal_fail {last['cal_fail']}")
    return cycles


async def trial(bench, ratio, drift, phase):
    """wake_trial, where a loop that cannot lock again after the wake is reset and locked at the ring's own
    frequency, and the wake counts as never relocked. Unlocked when even that fails, or when the ratio's trials
    have spent RATIO_BUDGET cycles."""
    if bench.cycle - bench.began > RATIO_BUDGET:
        raise Unlocked(f"the ratio's trials spent their {RATIO_BUDGET} cycles")
    try:
        return await wake_trial(bench, ratio, drift, phase)
    except Unlocked:
        bench.drift = lambda cycle: 1.0
        await bench.reset(ratio)
        if await bench.run(2 * COLD_LIMIT, until=lambda entry: entry["locked"]) is None:
            raise Unlocked(f"not locked within {2 * COLD_LIMIT} cycles of the reset after a wake at "
                           f"{drift * 100:+.4f}% that lost lock") from None
        return None


async def drift_passes(bench, ratio, drift, trials):
    """Relock within RELOCK_LIMIT at every wake phase, stopping at the first that fails. Each wake is followed by
    one with the opposite drift, which walks the fine code back, so that the codes stay near the lock codes."""
    for phase in WAKE_PHASES:
        cycles = await trial(bench, ratio, drift, phase)
        back = await trial(bench, ratio, -drift, phase)
        trials.append({"drift": drift, "phase": phase, "cycles": cycles, "back": back})
        if cycles is None or cycles > RELOCK_LIMIT:
            return False
    return True


async def ratio_figures(bench, ratio):
    """Cold start from reset, relock from standby over the wake phases and a standby drift of the ring across the
    hold range, and the largest drift on each side that relocks within RELOCK_LIMIT."""
    found = {"ratio": ratio}
    bench.began = bench.cycle
    released = await bench.reset(ratio)
    taken = await bench.run(COLD_LIMIT * 2, until=lambda entry: entry["locked"])
    if taken is None:
        found.update(cold_start_us=None, relock=[], cycles=bench.cycle - bench.began)
        return found
    locked = bench.history[-1]
    found.update(cold_start_us=(locked["cycle"] - released) * model.T_REF * 1e6, lock_band=locked["band"],
                 lock_fine=locked["fine"], cal_fail=locked["cal_fail"])
    hold = model.hold_range_pct(bench.parameters, ratio) / 100
    found["hold_range_pct"] = hold * 100

    # Relock over the grid of drifts, each at every wake phase
    # The grid's drifts come in opposite pairs, so the fine code walks back after each pair. A loop that cannot
    # lock again ends the ratio's trials, and the wakes left count as never relocked.
    relocks, passed, trials = [], dict.fromkeys(DRIFT_GRID, True), []
    found.update(relock=relocks, drift_trials=trials, relock_drift_fast_pct=0.0, relock_drift_slow_pct=0.0)
    try:
        for phase in WAKE_PHASES:
            for share in DRIFT_GRID:
                cycles = await trial(bench, ratio, share * hold, phase)
                relocks.append({"drift_share": share, "phase": phase, "cycles": cycles})
                passed[share] = passed[share] and cycles is not None and cycles <= RELOCK_LIMIT

        # Largest drift on each side that relocks, by bisection from the grid's results
        for sign, side in ((1, "fast"), (-1, "slow")):
            low, high = 0.0, DRIFT_TOP
            for _ in range(DRIFT_STEPS):
                middle = (low + high) / 2
                known = passed.get(sign * middle)
                ok = known if known is not None else await drift_passes(bench, ratio, sign * middle * hold, trials)
                low, high = (middle, high) if ok else (low, middle)
            found[f"relock_drift_{side}_pct"] = low * hold * 100 if passed[0.0] else 0.0
    except Unlocked as error:
        done = {(wake["drift_share"], wake["phase"]) for wake in relocks}
        relocks += [{"drift_share": share, "phase": phase, "cycles": None} for phase in WAKE_PHASES
                    for share in DRIFT_GRID if (share, phase) not in done]
        found.update(relock_drift_fast_pct=0.0, relock_drift_slow_pct=0.0, stopped=str(error))
    found["cycles"] = bench.cycle - bench.began
    return found


@cocotb.test()
async def model_figures(dut):
    """Cold start and relock at every ratio, written to SAPLOCK_LOGIC_RESULTS."""
    parameters = model.load(os.environ["SAPLOCK_MODEL_PARAMETERS"])
    ratios = [int(value) for value in os.environ.get("SAPLOCK_RATIOS", "12,13,14,15,16,17,18").split(",")]
    results = {"job": "model_figures", "parameters": os.environ["SAPLOCK_MODEL_PARAMETERS"], "ratios": []}
    bench = Bench(dut, parameters, float(os.environ.get("SAPLOCK_NOISE_RMS", "0")))
    await bench.begin(ratios[0])
    # Each ratio starts on a new ring, free of the standby drift that the last ratio's relock trials left
    for ratio in ratios:
        bench.ring = model.Ring(parameters, bench.ring.noise_rms)
        bench.acting = None
        bench.drift = None
        results["ratios"].append(await ratio_figures(bench, ratio))
    results["cycles"] = bench.cycle
    with open(os.environ["SAPLOCK_LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

class Miss(Exception):
    """A case's expectation not met, with the reason."""


def expect(condition, reason):
    if not condition:
        raise Miss(reason)


def releases(entries, injection=None):
    """Entries whose pulse released the ring, with injection on or off when given."""
    return [entry for entry in entries if entry["released"] and (injection is None or entry["inj_en"] == injection)]


def searched(entries):
    """A whole band and fine search: 15 windows released with injection off."""
    return len(releases(entries, injection=0)) >= 15


def recovered(entries, band):
    """A recovery without a band search: fine searches of 8 windows each, released with injection off at the kept
    band or its neighbours, and no more."""
    windows = releases(entries, injection=0)
    return bool(windows) and len(windows) % 8 == 0 and len(windows) <= 24 and \
        all(abs(entry["band"] - band) <= 2 for entry in windows)


def recovery_text(entries, band):
    """How the loop searched after a loss, for a case's reason."""
    windows = releases(entries, injection=0)
    bands = sorted({entry["band"] for entry in windows})
    return f"{len(windows)} search windows at bands {bands} against the kept band {band}"


def final_state(bench, entries, ratio=None):
    """Reasons why the loop is not locked and held on the tap_p point at the end."""
    last = entries[-1]
    reasons = []
    if not last["locked"]:
        reasons.append("locked is low at the end")
    if last["cal_fail"]:
        reasons.append("cal_fail is set")
    if ratio is not None and last["n"] != ratio:
        reasons.append(f"n is {last['n']}, not {ratio}")
    if not held(entries):
        reasons.append("the model's ring is not held by the injection over the last 32 cycles")
    elif not on_tap_p(last):
        reasons.append(f"the ring sits {last['arrival'] * 1e12:.1f} ps from the neutral point with the divider's edge "
                       f"{(last['divider'] or 0) * 1e12:.1f} ps off")
    return reasons


async def cold(bench, ratio, limit=COLD_LIMIT):
    released = await bench.reset(ratio)
    if await bench.run(limit, until=lambda entry: entry["locked"]) is None:
        raise Miss(f"not locked within {limit} cycles of reset release at ratio {ratio}")
    return released


async def after_lock(bench, cycles=64):
    first = bench.cycle
    await bench.run(cycles)
    return bench.since(first)


def fine_rate(bench, entry):
    """Relative change of the period that one fine LSB makes at an entry's codes."""
    return bench.parameters.fine_step(entry["band"], entry["fine"]) / bench.parameters.period(entry["band"], entry["fine"])


async def case_cold_start(bench, limit, ratio):
    released = await cold(bench, ratio, limit)
    locked = bench.history[-1]["cycle"]
    entries = await after_lock(bench)
    reasons = final_state(bench, entries, ratio)
    expect(not any(entry["lost"] for entry in entries), "lost is set in lock")
    expect(not reasons, "; ".join(reasons))
    return f"locked {locked - released:.0f} cycles after reset release at band {entries[-1]['band']} fine {entries[-1]['fine']}"


async def case_wake_kept(bench, limit):
    await cold(bench, 18)
    before = (await after_lock(bench))[-1]
    await bench.step([(0.5, "standby", 1)])
    await bench.run(STANDBY_CYCLES - 1)
    fall = bench.cycle + 0.5
    first = bench.cycle
    await bench.step([(0.5, "standby", 0)])
    await bench.run(limit - 1)
    entries = bench.since(first)
    cycles = relock_cycle(entries, fall, bench.parameters.pulse_centre)
    expect(cycles is not None, "the phase error never settles within 10 ps of the reference grid")
    expect(cycles <= RELOCK_LIMIT, f"the phase error settles within 10 ps {cycles} cycles after wake, the limit is 40")
    expect(all(entry["band"] == before["band"] for entry in entries), "the band code moved")
    expect(not releases(entries, injection=0), "a search window ran")
    expect(not any(entry["lost"] or entry["cal_fail"] for entry in entries), "lost or cal_fail was set")
    reasons = final_state(bench, entries)
    expect(not reasons, "; ".join(reasons))
    return f"phase error within 10 ps {cycles} cycles after wake, locked again"


async def case_wake_off(bench, limit, scale, stuck=None):
    await cold(bench, 18)
    band = (await after_lock(bench))[-1]["band"]
    bench.stuck = dict(stuck or {})
    await bench.step([(0.5, "standby", 1)])
    bench.ring.scale = scale
    bench.drift = lambda cycle: scale
    await bench.run(STANDBY_CYCLES - 1)
    first = bench.cycle
    await bench.step([(0.5, "standby", 0)])
    await bench.run(limit - 1, until=lambda entry: releases(bench.since(first), injection=0) and entry["locked"])
    entries = bench.since(first) + await after_lock(bench)
    lost = [entry["cycle"] - first for entry in entries if entry["lost"]]
    locked = [entry["cycle"] - first for entry in entries if entry["locked"]]
    expect(lost, "lost never rose after wake" + (f"; locked was declared {locked[0]} cycles after wake" if locked else "")
           + f"; {slips(entries)}")
    expect(recovered(entries, band), f"lost rose {lost[0]} cycles after wake, then {recovery_text(entries, band)}")
    reasons = final_state(bench, entries, 18)
    expect(not reasons, "; ".join(reasons))
    again = next(cycle for cycle in locked if cycle > lost[0])
    return f"lost {lost[0]} cycles after wake, {recovery_text(entries, band)}, locked again {again} cycles after wake"


async def case_ratio_in_standby(bench, limit):
    await cold(bench, 18)
    await after_lock(bench)
    await bench.step([(0.5, "standby", 1), (0.7, "ratio", 12)])
    await bench.run(STANDBY_CYCLES - 1)
    first = bench.cycle
    await bench.step([(0.5, "standby", 0)])
    await bench.run(limit - 1, until=lambda entry: searched(bench.since(first)) and entry["locked"])
    entries = bench.since(first)
    expect(searched(entries), "no new search on wake")
    entries += await after_lock(bench)
    reasons = final_state(bench, entries, 12)
    expect(not reasons, "; ".join(reasons))
    return f"searched and locked at n = 12, band {entries[-1]['band']} fine {entries[-1]['fine']}"


async def ramp(bench, rate, limit, until):
    """Scale the ring's period by 1 + rate every cycle until an entry meets until; that entry's cycle or None."""
    state = {"scale": bench.ring.scale}
    bench.drift = lambda cycle: state["scale"]
    for _ in range(limit):
        entry = await bench.step()
        state["scale"] *= 1 + rate
        if until(entry):
            return entry["cycle"]
    return None


def hold(bench):
    bench.drift = lambda cycle, scale=bench.ring.scale: scale


async def case_drift_return(bench, limit, share, wait):
    """A drift at a third of the tracking slew, ring getting faster, forces a hop up; wait cycles later it turns at
    share of the tracking slew until the band comes back. The hops' cycles, those with cal_fail set, the entries and
    how the band came back (by tracking, or on lost within the hop window)."""
    await cold(bench, 18)
    entry = (await after_lock(bench))[-1]
    band, first = entry["band"], bench.cycle
    slew = fine_rate(bench, entry) / 2**model.FRAC
    hops = []
    out = await ramp(bench, -slew / 3, limit, lambda entry: entry["band"] != band or entry["cal_fail"])
    expect(out is not None and not bench.history[-1]["cal_fail"], f"no band hop within {limit} cycles")
    hops.append(out)
    hold(bench)
    await bench.run(wait)
    # a hop back only counts while injection stays on; lost ends the case's drift
    back = await ramp(bench, share * slew, limit - (bench.cycle - first),
                      lambda entry: entry["band"] == band or entry["cal_fail"] or entry["lost"] or not entry["inj_en"])
    last = bench.history[-1]
    expect(not (last["lost"] or not last["inj_en"]) or last["cal_fail"],
           f"lost rose {last['cycle'] - hops[0]} cycles after the hop, before any hop back, and a new search began")
    if back is not None and last["band"] == band:
        hops.append(back)
    how = "on lost" if last["lost"] else "by tracking"
    hold(bench)
    entries = bench.since(first) + await after_lock(bench, 128)
    failed = [entry["cycle"] for entry in entries if entry["cal_fail"]]
    return hops, failed, entries, how


async def case_drift_slow_return(bench, limit):
    hops, failed, entries, how = await case_drift_return(bench, limit, share=1 / 3, wait=64)
    expect(len(hops) == 2, f"{len(hops)} hops within the limit, 2 expected")
    expect(hops[1] - hops[0] > HOP_CYCLES,
           f"the hop back came {hops[1] - hops[0]} cycles after the first, {HOP_CYCLES} or fewer")
    expect(not failed, "cal_fail was set")
    reasons = final_state(bench, entries, 18)
    expect(not reasons, "; ".join(reasons))
    return f"hop back {how} {hops[1] - hops[0]} cycles after the first, no cal_fail, locked"


async def case_drift_fast_return(bench, limit):
    hops, failed, entries, how = await case_drift_return(bench, limit, share=0.9, wait=1)
    expect(len(hops) == 2, f"{len(hops)} hops within the limit, 2 expected" + (" (cal_fail set)" if failed else ""))
    expect(hops[1] - hops[0] <= HOP_CYCLES, f"the hop back came {hops[1] - hops[0]} cycles after the first")
    expect(failed, "cal_fail was not set")
    return f"hop back {how} {hops[1] - hops[0]} cycles after the first, cal_fail set"


async def case_drift_past_end(bench, limit):
    """The ring locked at band 1 drifts slow at 0.9 of the tracking slew, past the fastest code. The codes left at
    cal_fail must be band 0, fine 0, the nearest to the ring that the loop reached."""
    p = bench.parameters
    scale = model.T_REF / 18 / p.period(1, 150)
    bench.ring.scale = scale
    bench.drift = lambda cycle: scale
    await cold(bench, 18)
    entry = (await after_lock(bench))[-1]
    expect(entry["band"] == 1, f"locked at band {entry['band']} fine {entry['fine']}, not at band 1")
    first = bench.cycle
    slew = fine_rate(bench, entry) / 2**model.FRAC
    out = await ramp(bench, 0.9 * slew, limit, lambda entry: entry["cal_fail"])
    expect(out is not None, f"cal_fail not set within {limit} cycles of the drift's start")
    hold(bench)
    entries = bench.since(first)
    hop = next((entry["cycle"] for entry in entries if entry["band"] == 0), None)
    expect(hop is not None, "no hop to band 0 before cal_fail")
    expect(not releases(entries, injection=0), "a search window ran before cal_fail")
    reached = any(entry["band"] == 0 and entry["fine"] == 0 for entry in entries)
    entries += await after_lock(bench, 32)
    last = entries[-1]
    expect((last["band"], last["fine"]) == (0, 0),
           f"codes left at band {last['band']} fine {last['fine']} with cal_fail, "
           f"{'after' if reached else 'and never'} reaching band 0 fine 0")
    expect(last["cal_fail"] and not last["locked"], "cal_fail low or locked high at the end")
    return f"hop to band 0 {hop - first} cycles into the drift, cal_fail {out - hop} cycles later at band 0 fine 0"


async def case_search_short(bench, limit):
    """The ring's target between the top of a band whose fine range ends short of the next band's middle and that
    middle, so that the band search keeps the lower band and the fine search ends at its top code. The logic must
    lock there or at the next band."""
    p = bench.parameters
    short = [band for band in range(2**model.BAND_BITS - 1) if p.period(band, model.FINE_TOP) < p.period(band + 1, 128)]
    expect(short, "no band's fine range ends short of the next band's middle code at these parameters")
    lock_band = model.lock_codes(p, 18)[0]
    band = min(short, key=lambda candidate: abs(candidate - lock_band))
    scale = model.T_REF / 18 / ((p.period(band, model.FINE_TOP) + p.period(band + 1, 128)) / 2)
    bench.ring.scale = scale
    bench.drift = lambda cycle: scale
    released = await bench.reset(18)
    await bench.run(limit, until=lambda entry: entry["locked"] or entry["lost"])
    ended = [entry for entry in bench.since(0) if entry["band"] == band and entry["fine"] >= 254]
    expect(ended, f"the search did not end at the top of band {band}")
    last = bench.history[-1]
    expect(last["locked"], f"not locked within {limit} cycles of reset release: the search ended at band {band} "
                           f"fine {ended[0]['fine']}, and the codes stand at band {last['band']} fine "
                           f"{last['fine']} with lost {last['lost']}")
    entries = await after_lock(bench)
    reasons = final_state(bench, entries, 18)
    expect(not reasons, "; ".join(reasons))
    return f"search ended at band {band} fine {ended[0]['fine']}, locked at band {entries[-1]['band']} " \
           f"{last['cycle'] - released:.0f} cycles after reset release"


async def case_band_gap(bench, limit):
    await cold(bench, 18)
    entry = (await after_lock(bench))[-1]
    band = entry["band"]

    # The lowest bit that the next band sets gets heavier, so that band's fine range starts 0.5% slow of the end of
    # this one's. The ring runs at this band, where that bit is clear, so nothing moves until a hop.
    p = bench.parameters
    bit = ((band + 1) & ~band).bit_length() - 1
    gap = p.period(band, model.FINE_TOP) * 1.005 - p.period(band + 1, 0)
    weights = list(p.band_weights)
    weights[bit] += gap * p.fine_weight / p.fine_step(band + 1, 0)
    bench.ring.p = replace(p, band_weights=weights)
    first = bench.cycle
    slew = fine_rate(bench, entry) / 2**model.FRAC
    out = await ramp(bench, -slew / 3, limit, lambda entry: entry["band"] != band or entry["cal_fail"])
    expect(out is not None, f"no band hop within {limit} cycles")
    hold(bench)

    # Run on until cal_fail, or until a loop that lost lock in the gap locks again and hops into it once more
    seen = {"lost": None, "again": None}

    def settled(entry):
        previous = bench.history[-2]
        if entry["lost"] and seen["lost"] is None:
            seen["lost"] = entry["cycle"]
        if seen["lost"] is not None and previous["locked"] and previous["band"] == band and entry["band"] == band + 1:
            seen["again"] = entry["cycle"]
        return entry["cal_fail"] or seen["again"] is not None

    await bench.run(limit - (bench.cycle - first), until=settled)
    last = bench.history[-1]
    if last["cal_fail"]:
        expect(last["band"] == band, f"cal_fail set {last['cycle'] - out} cycles after the hop, but the band stands "
                                     f"at {last['band']}, not {band}, the band just left")
        return f"cal_fail set {last['cycle'] - out} cycles after the hop, back at band {band}" + \
            (" on lost" if seen["lost"] is not None else "")
    reason = f"cal_fail not set {last['cycle'] - out} cycles after the hop into the gap"
    if seen["lost"] is not None:
        reason += f"; lost rose {seen['lost'] - out} cycles after the hop and a new search began"
    if seen["again"] is not None:
        reason += f"; the loop locked again at band {band} and hopped into the gap again {seen['again'] - out} cycles " \
                  "after the first hop"
    else:
        reason += f"; the codes stand at band {last['band']} fine {last['fine']}, locked is {last['locked']}"
    raise Miss(reason)


async def case_range(bench, limit, scale, band, fine):
    bench.ring.scale = scale
    bench.drift = lambda cycle: scale
    released = await bench.reset(18)
    await bench.run(limit, until=lambda entry: entry["cal_fail"])
    entries = await after_lock(bench, 32)
    last = entries[-1]
    expect(last["cal_fail"], f"cal_fail not set within {limit} cycles of reset release")
    raised = next(entry for entry in bench.history if entry["cal_fail"])
    expect((last["band"], last["fine"]) == (band, fine),
           f"codes end at band {last['band']} fine {last['fine']}, not {band} and {fine} (band {raised['band']} fine "
           f"{raised['fine']} when cal_fail rose; tracking moves the fine code after that)")
    expect(not last["locked"], "locked is set")
    return f"cal_fail {raised['cycle'] - released:.0f} cycles after release, band {band} fine {fine}"


async def case_refused(bench, limit, ratio):
    await cold(bench, 18)
    before = (await after_lock(bench))[-1]
    codes = [entry["fine"] for entry in bench.history[-64:]]
    first = bench.cycle
    await bench.step([(0.5, "ratio", ratio)])
    await bench.run(limit - 1)
    entries = bench.since(first)
    flagged = [entry["cycle"] - first for entry in entries if entry["cal_fail"]]
    expect(flagged and flagged[0] <= 3, "cal_fail not set within 3 cycles")
    expect(all(entry["n"] == 18 and entry["band"] == before["band"] for entry in entries), "n or the band moved")
    expect(all(min(codes) - 2 <= entry["fine"] <= max(codes) + 2 for entry in entries),
           f"the fine code left its dither {min(codes)} to {max(codes)} by more than 2 LSB")
    expect(held(entries), "the model's ring is not held")
    return f"cal_fail {flagged[0]} cycles after ratio {ratio}, n and codes kept"


async def case_reset_in_band(bench, limit):
    await bench.reset(18)
    await bench.run(COLD_LIMIT, until=lambda entry: len(releases(bench.history, injection=0)) >= 4)
    expect(len(releases(bench.history, injection=0)) >= 4, "BAND never reached its fourth window")
    await bench.run(8)
    first = bench.cycle
    released = await bench.reset(18, cycles=3)
    during = [entry for entry in bench.since(first) if entry["cycle"] < released]
    values = {"bias_en": 0, "ring_en": 0, "inj_en": 0, "restart": 1, "locked": 0, "lost": 0, "cal_fail": 0}
    wrong = sorted({name for entry in during[1:] for name, value in values.items() if entry[name] != value})
    expect(not wrong, f"{', '.join(wrong)} not at the reset value while rst_n is low")
    start = bench.cycle
    await bench.run(limit, until=lambda entry: entry["locked"])
    entries = bench.since(start)
    expect(searched(entries), "no whole search after the reset")
    entries += await after_lock(bench)
    reasons = final_state(bench, entries, 18)
    expect(not reasons, "; ".join(reasons))
    return f"reset values held, searched and locked {entries[-65]['cycle'] - released:.0f} cycles after release"


async def case_standby_in_fine(bench, limit):
    await bench.reset(18)
    await bench.run(COLD_LIMIT, until=lambda entry: len(releases(bench.history, injection=0)) >= 11)
    expect(len(releases(bench.history, injection=0)) >= 11, "FINE never reached its fourth window")
    await bench.run(8)
    await bench.step([(0.5, "standby", 1)])
    await bench.run(STANDBY_CYCLES - 1)
    first = bench.cycle
    await bench.step([(0.5, "standby", 0)])
    await bench.run(limit - 1, until=lambda entry: entry["locked"])
    entries = bench.since(first)
    expect(searched(entries), "no whole search after wake")
    expect(any(entry["band"] == 64 and entry["inj_en"] == 0 for entry in entries[:8]),
           "the band search did not restart from its middle")
    entries += await after_lock(bench)
    reasons = final_state(bench, entries, 18)
    expect(not reasons, "; ".join(reasons))
    return "searched again from wake and locked"


async def case_second_point(bench, limit):
    await bench.reset(18)

    # The ring released for INJECT lands half a ring cycle off, on the tap_n point.
    moved = False
    for _ in range(COLD_LIMIT):
        entry = await bench.step()
        if not moved and entry["ring_en"] and entry["inj_en"] and not bench.ring.running \
                and len(releases(bench.history, injection=0)) >= 15:
            bench.ring.release_extra = 0.5
            moved = True
        elif moved and not bench.ring.release_extra:
            break
    expect(moved, "INJECT never started")
    band = bench.history[-1]["band"]
    first = bench.cycle
    await bench.run(limit, until=lambda entry: releases(bench.since(first), injection=0) and entry["locked"])
    entries = bench.since(first)
    lost = [entry["cycle"] - first for entry in entries if entry["lost"]]
    locked = [entry["cycle"] - first for entry in entries if entry["locked"]]
    entries += await after_lock(bench)
    if not lost:
        raise Miss("lost never rose" + (f"; locked was declared {locked[0]} cycles after the release" if locked else "")
                   + f"; {slips(entries)}")
    expect(recovered(entries, band), f"lost rose {lost[0]} cycles after the release, then "
                                     f"{recovery_text(entries, band)}")
    reasons = final_state(bench, entries, 18)
    expect(not reasons, "; ".join(reasons))
    return f"lost {lost[0]} cycles after the release, {recovery_text(entries, band)}, locked on the tap_p point"


def within_cycle(entries, limit=PHASE_LIMIT):
    """The cycle of the first pulse from which every edge to the end of entries lies within limit of the reference
    grid, as it arrives and after its correction, whatever the logic's flags say, or None."""
    found = None
    for entry in entries:
        inside = entry["arrival"] is not None and max(abs(entry["arrival"]), abs(entry["corrected"])) <= limit
        if inside and found is None:
            found = entry["cycle"]
        elif not inside:
            found = None
    return found


def right_codes(bench, entry, ratio=18, spread=4):
    """The codes' free period, scaled as the ring now runs, lies within spread fine LSB of ratio times the
    reference period. The sensor's hold band keeps the code cycling over up to six LSB in lock."""
    p = bench.parameters
    period = p.period(entry["band"], entry["fine"]) * bench.ring.scale
    return abs(period - model.T_REF / ratio) <= spread * p.fine_step(entry["band"], entry["fine"]) * bench.ring.scale


async def ring_step(bench, limit, step):
    """A step of the ring's free period by step (a fraction, positive slow) while locked at N = 18, run until the
    loop locks again or limit cycles: the cycles from the step to lost, to the phase back within 10 ps and to locked,
    the search windows and the codes at the end, and the entries."""
    await cold(bench, 18)
    band = (await after_lock(bench))[-1]["band"]
    scale = bench.ring.scale * (1 + step)
    bench.drift = lambda cycle: scale
    first = bench.cycle
    await bench.run(limit, until=lambda entry: releases(bench.since(first), injection=0) and entry["locked"])
    entries = bench.since(first)
    lost = [entry["cycle"] - first for entry in entries if entry["lost"]]
    locked = [entry["cycle"] - first for entry in entries if entry["locked"] and entry["cycle"] - first > (lost or [0])[0]]
    entries += await after_lock(bench)
    back = within_cycle(entries)
    last = entries[-1]
    return {"step_pct": step * 100, "band": band, "lost": lost[0] if lost else None,
            "within": None if back is None else back - first, "locked": locked[0] if locked else None,
            "windows": len(releases(entries, injection=0)), "end_band": last["band"], "end_fine": last["fine"],
            "period_error_pct": (bench.parameters.period(last["band"], last["fine"]) * scale * 18 / model.T_REF - 1)
            * 100}, entries


async def case_ring_step(bench, limit, step):
    """A step of the ring's free period by step (a fraction, positive slow) while locked: lost, a recovery at the
    kept band or next to it without a band search, and locked again at codes that fit the stepped ring."""
    found, entries = await ring_step(bench, limit, step)
    band = found["band"]
    expect(found["lost"] is not None, f"lost never rose after a ring step of {step * 100:+.1f}%; {slips(entries)}")
    expect(found["locked"] is not None, f"not locked again within {limit} cycles of the step; "
                                        f"{recovery_text(entries, band)}")
    expect(recovered(entries, band), f"lost rose {found['lost']} cycles after the step, then "
                                     f"{recovery_text(entries, band)}")
    expect(not any(entry["cal_fail"] for entry in entries), "cal_fail was set")
    reasons = final_state(bench, entries, 18)
    expect(not reasons, "; ".join(reasons))
    expect(right_codes(bench, entries[-1]), f"the codes end at band {found['end_band']} fine {found['end_fine']}, "
                                            f"whose period is {found['period_error_pct']:+.3f}% off the target, more than 4 LSB")
    expect(found["within"] is not None, "the phase error never settles within 10 ps after the recovery")
    return (f"lost {found['lost']} cycles after the step, {recovery_text(entries, band)}, within 10 ps "
            f"{found['within']} and locked {found['locked']} cycles after the step at band {found['end_band']} fine "
            f"{found['end_fine']}")


@cocotb.test()
async def ring_steps(dut):
    """ring_step at each step of SAPLOCK_RING_STEPS (fractions, comma separated), each on a new ring, written to
    SAPLOCK_LOGIC_RESULTS."""
    parameters = model.load(os.environ["SAPLOCK_MODEL_PARAMETERS"])
    steps = [float(value) for value in os.environ["SAPLOCK_RING_STEPS"].split(",")]
    results = {"job": "ring_steps", "parameters": os.environ["SAPLOCK_MODEL_PARAMETERS"], "steps": []}
    bench = Bench(dut, parameters)
    await bench.begin(18)
    for step in steps:
        bench.ring = model.Ring(parameters)
        bench.acting, bench.drift, bench.history = None, None, []
        found, _ = await ring_step(bench, 1500, step)
        results["steps"].append(found)
    with open(os.environ["SAPLOCK_LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)


async def case_three_hops(bench, limit, share=0.5):
    """A drift at share of the tracking slew, ring getting faster, across three band hops, then held for the hop
    window and turned until three hops back: no loss of lock, no cal_fail, and held at the end."""
    await cold(bench, 18)
    entry = (await after_lock(bench))[-1]
    start, first = entry["band"], bench.cycle
    slew = fine_rate(bench, entry) / 2**model.FRAC
    hops = []

    def hopped(entry, toward):
        previous = bench.history[-2]
        if entry["band"] != previous["band"]:
            hops.append((entry["cycle"] - first, previous["band"], entry["band"]))
        return entry["lost"] or entry["cal_fail"] or (len([hop for hop in hops if (hop[2] - hop[1]) == toward]) >= 3)

    await ramp(bench, -share * slew, limit, lambda entry: hopped(entry, 1))
    hold(bench)
    await bench.run(HOP_CYCLES + 64)
    await ramp(bench, share * slew, limit - (bench.cycle - first), lambda entry: hopped(entry, -1))
    hold(bench)
    entries = bench.since(first) + await after_lock(bench, 256)
    path = ", ".join(f"{hop[1]} to {hop[2]} at {hop[0]}" for hop in hops)
    lost = [entry["cycle"] - first for entry in entries if entry["lost"]]
    failed = [entry["cycle"] - first for entry in entries if entry["cal_fail"]]
    if lost:
        raise Miss(f"lost rose {lost[0]} cycles into the drift (hops {path})")
    if failed:
        raise Miss(f"cal_fail rose {failed[0]} cycles into the drift (hops {path})")
    ups = sum(hop[2] > hop[1] for hop in hops)
    downs = len(hops) - ups
    expect(ups == 3 and downs == 3, f"{ups} hops up and {downs} down within {limit} cycles (hops {path})")
    expect(entries[-1]["band"] == start, f"the band ends at {entries[-1]['band']}, not {start}")
    reasons = final_state(bench, entries, 18)
    expect(not reasons, "; ".join(reasons))
    return f"hops {path}, locked throughout"


CASE_RUNS = {
    "cold_start_12": lambda bench, limit: case_cold_start(bench, limit, 12),
    "cold_start_18": lambda bench, limit: case_cold_start(bench, limit, 18),
    "wake_kept": case_wake_kept,
    "wake_fast": lambda bench, limit: case_wake_off(bench, limit, 0.99),
    "wake_slow": lambda bench, limit: case_wake_off(bench, limit, 1.01),
    "wake_outside_stuck": lambda bench, limit: case_wake_off(bench, limit, 1 / 1.015, {"outside": 0}),
    "ratio_in_standby": case_ratio_in_standby,
    "drift_slow_return": case_drift_slow_return,
    "drift_fast_return": case_drift_fast_return,
    "drift_past_end": case_drift_past_end,
    "search_short": case_search_short,
    "band_gap": case_band_gap,
    "range_slow": lambda bench, limit: case_range(bench, limit, range_scale(bench.parameters, slow=True), 0, 0),
    "range_fast": lambda bench, limit: case_range(bench, limit, range_scale(bench.parameters, slow=False), 127,
                                                  model.FINE_TOP),
    "ratio_11": lambda bench, limit: case_refused(bench, limit, 11),
    "ratio_19": lambda bench, limit: case_refused(bench, limit, 19),
    "reset_in_band": case_reset_in_band,
    "standby_in_fine": case_standby_in_fine,
    "second_point": case_second_point,
    "three_hops": case_three_hops,
    **{f"step_{corner}_{'p' if step > 0 else 'm'}{abs(step) * 1000:.0f}":
       (lambda bench, limit, step=step: case_ring_step(bench, limit, step))
       for corner in ("slow", "fast") for step in STEP_SIZES for step in (step, -step)},
}


def range_scale(parameters, slow, ratio=18):
    """Period scale that puts ratio times the reference 5% outside the ring's range."""
    target = model.T_REF / ratio
    if slow:
        return 1.05 * target / parameters.period(0, 0)
    return target / (1.05 * parameters.period(2**model.BAND_BITS - 1, model.FINE_TOP))


@cocotb.test()
async def logic_cases(dut):
    """The cases of the logic bench, written to SAPLOCK_LOGIC_RESULTS."""
    from saplock.logicbench import CASES

    parameters = model.load(os.environ["SAPLOCK_MODEL_PARAMETERS"])
    chosen = os.environ.get("SAPLOCK_CASES")
    noise = float(os.environ.get("SAPLOCK_NOISE_RMS", "0"))
    results = {"job": "logic_cases", "parameters": os.environ["SAPLOCK_MODEL_PARAMETERS"], "noise_rms": noise,
               "cases": []}
    bench = Bench(dut, parameters, noise)
    await bench.begin(18)
    for case in CASES:
        if chosen and case.name not in chosen.split(","):
            continue
        bench.parameters = model.load(model.CASES / f"model_{case.corner}.json") if case.corner else parameters
        bench.ring = model.Ring(bench.parameters, noise)
        bench.acting, bench.drift, bench.history, bench.stuck = None, None, [], {}
        dut._log.info(f"case {case.name}: expect {case.expected} (limit {case.limit} cycles)")
        first = bench.cycle
        try:
            detail = await CASE_RUNS[case.name](bench, case.limit)
            passed = True
        except Miss as miss:
            detail, passed = str(miss), False
        except UnknownOutput as error:
            detail, passed = f"unknown output: {error}", False
        dut._log.info(f"case {case.name}: {'pass' if passed else 'miss'}: {detail}")
        if os.environ.get("SAPLOCK_LOGIC_TRACE"):
            trace = os.path.join(os.path.dirname(os.environ["SAPLOCK_LOGIC_RESULTS"]), f"trace_{case.name}.json")
            with open(trace, "w") as handle:
                json.dump(bench.history, handle)
        results["cases"].append({"name": case.name, "passed": passed, "detail": detail,
                                 "cycles": bench.cycle - first})
    results["cycles"] = bench.cycle
    with open(os.environ["SAPLOCK_LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)


# ------------------------------------------------------------------------------
# Settling run of the lock bench
# ------------------------------------------------------------------------------

@cocotb.test()
async def settling_run(dut):
    """The logic built with kept codes, from reset, with a reference phase step; one entry per reference edge."""
    parameters = model.load(os.environ["SAPLOCK_MODEL_PARAMETERS"])
    plan = json.loads(os.environ["SAPLOCK_SETTLE"])
    bench = Bench(dut, parameters)
    await bench.begin(plan["ratio"])
    await bench.reset(plan["ratio"])

    # Edge 1 is the first reference edge after reset release, as the lock bench numbers them
    first = bench.cycle
    bench.steps = {first + plan["step_edge"] - 1: plan["step"]}
    await bench.run(plan["cycles"])
    names = ("arrival", "corrected", "band", "fine", "late_in", "lead_in", "outside_in", "locked", "lost", "cal_fail",
             "inj_en", "ring_en", "restart", "released")
    entries = bench.since(first)
    results = {"job": "settling_run", "parameters": os.environ["SAPLOCK_MODEL_PARAMETERS"], "plan": plan,
               "edges": [entry["cycle"] - first + 1 for entry in entries],
               **{name: [entry[name] for entry in entries] for name in names}}
    with open(os.environ["SAPLOCK_LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle)

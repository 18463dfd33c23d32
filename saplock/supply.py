# ------------------------------------------------------------------------------
# supply.py    supply-step recovery run on transistors
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from saplock import cosim, lock, measure, model, spice

RATIO = 18
# Sign-off lock bench at typical: band 24, dither between fine 182 and 183 with its centre at 182.375
LOCK_CODES = {"typical": (24, 182)}
STEPS_MV = (-1.0, -3.0)
TRACK_HOLD = 16              # cycles from release to the first tracking decision
STEP_EDGE = 22               # reference edge before the supply step, four edges into tracking
STEP_OFFSET = 1e-9           # step start after that edge
STEP_RAMP = 1e-9
# A recovery holds injection off for eight windows of 19 edges, and the lock detector then needs 16 cycles of hold
# and 64 steady ones, so locked comes back about 260 edges into the run.
CYCLES = 290
WITHIN = 10e-12              # lateness back within the reference grid
WITHIN_PULSES = 20           # pulses in a row within it that show the recovery
DECK = "supply_step"
# ngspice is killed past this, as a guard only. The run ends at its cycle count.
GUARD_MINUTES = 24 * 60
GENERATOR = "saplock.supply (python3 -m saplock supply-step)"


class SupplyError(RuntimeError):
    """A supply-step run or its waves that cannot give the figures."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def step_name(corner, step_mv):
    return f"{corner}_step_{'m' if step_mv < 0 else 'p'}{abs(step_mv):g}mv"


def reference_rises(cycles=CYCLES):
    return lock.reference_edges(cycles)


def step_start(rises, edge=STEP_EDGE, offset=STEP_OFFSET):
    return float(rises[edge - 1] + offset)


def stimulus(rises, vdd, step_mv, start, ramp=STEP_RAMP):
    """stimulus.spice of bench/supply_step.sp: the lock bench's sources and the supply step."""
    if not np.isfinite(step_mv) or step_mv == 0:
        raise SupplyError(f"a supply step of {step_mv!r} mV")
    if not rises[0] < start < rises[-1] or not ramp > 0:
        raise SupplyError(f"a step at {start!r} s with a {ramp!r} s ramp lies outside the run")
    text = lock.stimulus(rises, vdd, rises[-1] + lock.EDGE, lock.MAX_STEP)
    return text + f".param step_size={step_mv * 1e-3:.6g} step_start={start:.9g} step_ramp={ramp:.6g}\n"


def prepare(setup, step_mv, band, fine, cycles=CYCLES):
    """A run folder that bench/supply_step.sp runs in by hand: corner.spice, stimulus.spice, logic.vvp and a
    record of the plan in plan.json."""
    rises = reference_rises(cycles)
    start = step_start(rises)
    vdd = setup.params.get("vdd", 0.7)
    name = step_name(setup.corner, step_mv)
    folder = spice.bench_folder(setup, name, stimulus(rises, vdd, step_mv, start), parents=["ring", "saplock"])
    compiled = cosim.build(folder, band=band, fine=fine, ratio=RATIO, hold=TRACK_HOLD, arm=lock.TRANSISTOR_ARM)
    compiled.replace(folder / "logic.vvp")
    plan = {"corner": setup.corner, "ratio": RATIO, "band": band, "fine": fine, "step_mv": step_mv,
            "step_start": start, "step_ramp": STEP_RAMP, "step_edge": STEP_EDGE, "cycles": cycles,
            "vdd": vdd, "rises": rises.tolist()}
    (folder / "plan.json").write_text(json.dumps(plan) + "\n")
    return folder


def simulate(folder):
    """bench/supply_step.sp in its folder, in one of the machine's simulator slots."""
    return spice.run_file(folder, str(spice.BENCH / f"{DECK}.sp"), "waves", GUARD_MINUTES)

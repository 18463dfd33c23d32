# ------------------------------------------------------------------------------
# settle.py    lock bench settling run in the model
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from saplock import logicbench, model
from saplock.timing import cpu_seconds

RESULTS = ("arrival", "corrected", "band", "fine", "late", "lead", "outside", "locked", "lost", "cal_fail", "inj_en",
           "ring_en", "restart", "released")
# Names of the entries in the logic bench's history, where they differ
ENTRIES = {"late": "late_in", "lead": "lead_in", "outside": "outside_in"}


class SettleError(ValueError):
    """A settling run that cannot be set up, run or read."""


def _count(value, name, low, high):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise SettleError(f"{name} = {value!r} is not a whole number from {low} to {high}")
    return int(value)


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def run(folder, parameters, ratio, band, preset, step, step_cycle, cycles, hold=16, arm=4, frac=None):
    """The settling run: the logic built with band, preset and ratio kept, so that its first start after reset is a
    wake, around the model's ring. A reference phase step (s, later positive) reaches the pulses from reference
    edge step_cycle on, edge 1 being the first after reset release, and the run lasts cycles edges. Returns numpy
    arrays with one value per edge (edges, 1 on): the ring's lateness against the reference grid as its edge
    arrives at the pulse and after the correction (s, NaN before the release), the codes and enables the logic
    sets on the edge, the decisions late, lead and outside of the edge's pulse, and the status outputs. released
    is the edge whose pulse released the ring."""
    ratio = _count(ratio, "ratio", 12, 18)
    band = _count(band, "band", 0, 2**model.BAND_BITS - 1)
    preset = _count(preset, "preset", 0, model.FINE_TOP)
    cycles = _count(cycles, "cycles", 1, 10**6)
    step_cycle = _count(step_cycle, "step_cycle", 1, cycles)
    hold = _count(hold, "hold", 1, 255)
    arm = _count(arm, "arm", 0, 255)
    if frac is not None:
        frac = _count(frac, "frac", 0, 8)
    if isinstance(step, bool) or not isinstance(step, (int, float, np.floating)) or not math.isfinite(step) \
            or abs(step) > model.T_REF / 2:
        raise SettleError(f"the step must be a finite time within half a reference period, not {step!r}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(parameters, model.Parameters):
        path = folder / "settle_parameters.json"
        model.save(parameters, path)
    else:
        path = Path(parameters)
        model.load(path)
    defines = {"KEPT_BAND": band, "KEPT_FINE": preset, "KEPT_RATIO": ratio, "RATIO": ratio, "ARM_CYCLES": arm,
               "TRACK_HOLD": hold}
    if frac is not None:
        defines["TRACK_FRAC"] = frac
    plan = {"ratio": ratio, "band": band, "preset": preset, "step": float(step), "step_edge": step_cycle,
            "cycles": cycles, "hold": hold, "arm": arm, "frac": frac}

    began = cpu_seconds()
    data = logicbench.session(folder, "settling_run", path, {"SAPLOCK_SETTLE": json.dumps(plan)}, defines)
    found = read(data, cycles)
    found["cpu_s"] = cpu_seconds() - began
    return found


def read(data, cycles):
    """Arrays of a settling_run session's results; SettleError on a short or garbled record."""
    if data.get("job") != "settling_run":
        raise SettleError("the results are not those of a settling run")
    edges = data.get("edges")
    if edges != list(range(1, cycles + 1)):
        raise SettleError(f"the results hold {len(edges) if isinstance(edges, list) else 'no'} edges, "
                          f"{cycles} expected")
    found = {"edges": np.arange(1, cycles + 1)}
    for name in RESULTS:
        values = data.get(ENTRIES.get(name, name))
        if not isinstance(values, list) or len(values) != cycles:
            raise SettleError(f"the results hold no {name} for every edge")
        if name in ("arrival", "corrected"):
            if any(value is not None and not isinstance(value, (int, float)) for value in values):
                raise SettleError(f"{name} holds a value that is not a time")
            found[name] = np.array([np.nan if value is None else value for value in values], dtype=float)
        else:
            if any(isinstance(value, float) or not isinstance(value, int) for value in values):
                raise SettleError(f"{name} holds a value that is not a logic level or code")
            found[name] = np.array(values, dtype=int)
    released = np.flatnonzero(found.pop("released"))
    if released.size != 1:
        raise SettleError(f"the ring was released {released.size} times, once expected")
    found["released"] = int(found["edges"][released[0]])
    if np.any(np.isnan(found["arrival"][released[0]:])):
        raise SettleError("the ring stopped after its release")
    return found


def code_turns(codes):
    """Turns of a code sequence: reversals of its direction, with repeated values passed over.

    The first run away from the preset is the approach, so a code that only walks
    to its target has no turn, and a dither between two codes turns at each change.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a non-empty list of integers")
    steps = np.sign(np.diff(codes))
    steps = steps[steps != 0]
    return int(np.sum(steps[1:] != steps[:-1]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.settle", description="settling run in the model")
    parser.add_argument("--parameters", default=str(model.CASES / "model_typical.json"), help="model parameters")
    parser.add_argument("--folder", default="build/settle", help="run folder")
    parser.add_argument("--ratio", type=int, default=18)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--preset", type=int, required=True)
    parser.add_argument("--step-ps", type=float, default=45.0)
    parser.add_argument("--step-edge", type=int, default=12)
    parser.add_argument("--cycles", type=int, default=300)
    args = parser.parse_args(argv)
    try:
        found = run(args.folder, args.parameters, args.ratio, args.band, args.preset, args.step_ps * 1e-12,
                    args.step_edge, args.cycles)
    except (SettleError, model.ModelError, logicbench.LogicBenchError) as error:
        print(f"saplock settle: {error}", file=sys.stderr)
        return 1
    for k, edge in enumerate(found["edges"]):
        arrival = "" if np.isnan(found["arrival"][k]) else f"{found['arrival'][k] * 1e12:8.2f}"
        corrected = "" if np.isnan(found["corrected"][k]) else f"{found['corrected'][k] * 1e12:8.2f}"
        print(f"edge {edge:4d}  fine {found['fine'][k]:3d}  late {found['late'][k]}  outside {found['outside'][k]}  "
              f"locked {found['locked'][k]}  lost {found['lost'][k]}  arrival {arrival:>8s}  corrected {corrected:>8s}")
    print(f"released = {found['released']}")
    print(f"turns = {code_turns(found['fine'][found['released'] - 1:])}")
    print(f"cpu_s = {found['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

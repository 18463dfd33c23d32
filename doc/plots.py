# ------------------------------------------------------------------------------
# plots.py    datasheet plots from a lock bench run
# ------------------------------------------------------------------------------
# Writes doc/img/lock_CORNER.png and doc/img/step_CORNER.png from the lock
# bench's run folder, or one of them with lock or step, for example
#   python3 doc/plots.py build/signoff/saplock/spec/lock/typical typical step

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from saplock import lock  # noqa: E402


def settling(folder, ratio):
    """The record of the longest settling run in the folder, as the lock bench saved it."""
    runs = sorted(Path(folder).glob(f"*_settle{ratio}_*/settle.json"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"no settling run record in {folder}")
    return {key: np.asarray(value, dtype=float) for key, value in json.loads(runs[-1].read_text()).items()}


def main(folder, corner, ratio=18):
    record = settling(folder, ratio)
    released = int(record["released"])
    after, before = lock.segment_errors(record["arrival"][released - 1:], record["corrected"][released - 1:])
    edges = record["edges"][released - 1:-1]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(np.repeat(edges, 2) + np.tile([0.0, 0.95], edges.size), np.ravel(np.column_stack([after, before])) * 1e12,
               lw=0.8)
    upper.axhline(10, color="grey", lw=0.6, ls="--")
    upper.axhline(-10, color="grey", lw=0.6, ls="--")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"settling run, {corner}, N = {ratio} (logic around the model)")
    lower.step(record["edges"], record["fine"], where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle")
    figure.tight_layout()
    out = Path(__file__).resolve().parent / "img" / f"lock_{corner}.png"
    figure.savefig(out, dpi=90)
    print(out)


def step(folder, corner, ratio=18):
    """The step on transistors and in the model, from the step.json that the lock bench wrote."""
    path = Path(folder) / f"{corner}_locked{ratio}" / "step.json"
    if not path.is_file():
        raise SystemExit(f"no step record {path}")
    record = json.loads(path.read_text())
    pulses = np.arange(len(record["arrival"]))

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for name, colour, label in (("", "C0", "schematic"), ("model_", "C1", "model")):
        arrival = np.asarray(record[f"{name}arrival"]) * 1e12
        corrected = np.asarray(record[f"{name}corrected"]) * 1e12
        # each pulse moves the edge from its arrival to its corrected lateness
        x = np.ravel(np.column_stack([pulses, pulses + 0.02]))
        y = np.ravel(np.column_stack([arrival, corrected]))
        axes.plot(x, y, color=colour, lw=0.9, marker="o" if not name else None, ms=3, label=label)
    axes.axhline(0, color="grey", lw=0.6)
    axes.set_xlabel("reference pulse after the step")
    axes.set_ylabel("ring edge lateness (ps)")
    axes.set_title(f"{record['step'] * 1e12:+.0f} ps reference step, schematic and model, {corner}, N = {ratio}")
    axes.legend()
    figure.tight_layout()
    out = Path(__file__).resolve().parent / "img" / f"step_{corner}.png"
    figure.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    # a third word, lock or step, makes that plot alone
    which = sys.argv[3] if len(sys.argv) > 3 else "both"
    if which in ("lock", "both"):
        main(sys.argv[1], sys.argv[2])
    if which in ("step", "both"):
        step(sys.argv[1], sys.argv[2])

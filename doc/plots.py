# ------------------------------------------------------------------------------
# plots.py    datasheet plots from sign-off bench runs
# ------------------------------------------------------------------------------
# Writes doc/img/lock_CORNER.png and doc/img/step_CORNER.png from the lock
# bench's run folder, or one of them with lock or step, and doc/img/tuning.png
# from the blocks bench's folders of a sign-off run, for example
#   python3 doc/plots.py build/signoff/saplock/spec/lock/typical typical step
#   python3 doc/plots.py tuning build/signoff/saplock/spec

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from saplock import lock, model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "saplock" / "spec"
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "C0", "slow": "C2", "fast": "C3"}
OUTPUT_GHZ = (3.0, 4.5)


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


# ------------------------------------------------------------------------------
# Tuning over every band
# ------------------------------------------------------------------------------

def read_tuning(path):
    """The (band, fine, Hz) points of a tuning record that the blocks bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no tuning record {path}")
    try:
        record = json.loads(path.read_text())
        points = np.asarray(record["points"], dtype=float)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: not a tuning record ({error})") from None
    if points.ndim != 2 or points.shape[0] == 0 or points.shape[1] != 3 or not np.all(np.isfinite(points)):
        raise SystemExit(f"{path}: the record holds no (band, fine, Hz) points")
    return record.get("corner", ""), points


def corner_tuning(folder, corner):
    """The fitted model and the measured points of one blocks bench run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SystemExit(f"no blocks run folder {folder}")
    try:
        parameters = model.load(folder / f"model_{corner}.json")
    except model.ModelError as error:
        raise SystemExit(str(error)) from None
    recorded, points = read_tuning(folder / f"tuning_{corner}.json")
    if recorded != corner or parameters.corner != corner:
        raise SystemExit(f"{folder}: the records are of corner {recorded} and {parameters.corner}, not {corner}")
    return parameters, points


def model_error_pct(parameters, points):
    """Largest difference (%) between the model's frequency and the measured one at the measured codes."""
    return 100 * max(abs(1 / (parameters.period(int(band), int(fine)) * hz) - 1) for band, fine, hz in points)


def tuning(spec=SPEC, out=None):
    """Free-running frequency of every band at both fine ends, model fit and schematic points, at each corner."""
    folders = {corner: Path(spec) / "blocks" / corner for corner in CORNERS}
    found = {corner: corner_tuning(folder, corner) for corner, folder in folders.items()}
    bands = np.arange(2**model.BAND_BITS)

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for corner, (parameters, points) in found.items():
        colour = COLOURS[corner]
        fast = np.array([1 / parameters.period(band, 0) for band in bands]) * 1e-9
        slow = np.array([1 / parameters.period(band, model.FINE_TOP) for band in bands]) * 1e-9
        axes.fill_between(bands, slow, fast, color=colour, alpha=0.3, lw=0, label=f"{corner}, model fit")
        axes.plot(bands, fast, color=colour, lw=0.7)
        axes.plot(bands, slow, color=colour, lw=0.7)
        axes.plot(points[:, 0], points[:, 2] * 1e-9, ls="none", marker="o", ms=3.5, mfc="none", mew=0.9,
                  color=colour, label=f"{corner}, schematic")
        print(f"{corner}: model within {model_error_pct(parameters, points):.3f} % of {len(points)} measured points")
    for ghz in OUTPUT_GHZ:
        axes.axhline(ghz, color="grey", lw=0.8, ls="--")
    axes.text(bands[-1], OUTPUT_GHZ[1], "output range 3.0 to 4.5 GHz", ha="right", va="bottom", fontsize=7,
              color="grey")

    axes.set_xlim(bands[0] - 1, bands[-1] + 1)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.set_title(f"free-running ring, every band from fine code 0 (top edge) to {model.FINE_TOP}\n"
                   "model fit (strips) and transistor (schematic) tuning sweep (markers)", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    figure.tight_layout()
    out = Path(out) if out else Path(__file__).resolve().parent / "img" / "tuning.png"
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(out)
    return out


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "tuning":
        tuning(*sys.argv[2:3])
        sys.exit()
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 doc/plots.py FOLDER CORNER [lock|step], or python3 doc/plots.py tuning "
                         "[SPEC_FOLDER]")
    # a third word, lock or step, makes that plot alone
    which = sys.argv[3] if len(sys.argv) > 3 else "both"
    if which in ("lock", "both"):
        main(sys.argv[1], sys.argv[2])
    if which in ("step", "both"):
        step(sys.argv[1], sys.argv[2])

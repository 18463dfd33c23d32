# ------------------------------------------------------------------------------
# plots.py    datasheet plots from a lock bench run
# ------------------------------------------------------------------------------
# Writes doc/img/lock_CORNER.png from the lock bench's run folder, for example
#   python3 doc/plots.py build/signoff/saplock/spec/lock/typical typical

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from saplock import behavioural, lock, measure, spice  # noqa: E402


def settling(folder, ratio):
    """Phase error and fine code per cycle of the longest settling run in the folder."""
    runs = sorted(Path(folder).glob(f"*_settle{ratio}_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"no settling run in {folder}")
    cycles = int(runs[-1].name.rsplit("_", 1)[1])
    return spice.read_waves(runs[-1] / "waves.dat"), cycles


def main(folder, corner, ratio=18):
    waves, cycles = settling(folder, ratio)
    time = waves["time"]
    vdd = float(np.max(waves["v(ref)"])) if "v(ref)" in waves else 0.7
    edges = behavioural.phase_edges(time, waves["v(phi)"])
    rises = lock.reference_edges(cycles)
    edges = edges[edges > rises[lock.STEP_EDGE - 1]]
    moments, errors = measure.phase_error(edges, lock.F_REF, ratio, edges[-1], lock.FINAL_CYCLES)
    codes, _ = behavioural.cycle_figures(waves, rises, vdd)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(moments * 1e9, errors * 1e12, lw=0.8)
    upper.axhline(10, color="grey", lw=0.6, ls="--")
    upper.axhline(-10, color="grey", lw=0.6, ls="--")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"saplock settling run, {corner}, N = {ratio} (behavioural ring and divider)")
    lower.step((rises[:-1] + lock.T_REF / 2) * 1e9, codes, where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    out = Path(__file__).resolve().parent / "img" / f"lock_{corner}.png"
    figure.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

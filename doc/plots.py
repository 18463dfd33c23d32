# ------------------------------------------------------------------------------
# plots.py    datasheet plots from a lock run
# ------------------------------------------------------------------------------
# Writes doc/img/lock_CORNER.png from the waveforms of one lock run, for example
#   python3 doc/plots.py build/signoff/saplock.sim.lock/spec/lock/typical/typical_lock18.dat typical

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from saplock import lock, measure, spice  # noqa: E402


def main(path, corner, ratio=18, cycles=72, step=80e-12):
    waves = spice.read_waves(path)
    time, vdd = waves["time"], float(np.max(waves["v(ref)"]))
    rises = lock.reference_edges(cycles, step)
    edges = measure.crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    edges = edges[edges > rises[lock.STEP_EDGE - 1]]
    moments, errors = measure.phase_error(edges, lock.F_REF, ratio, edges[-1], lock.FINAL_CYCLES)
    codes = lock.codes_at(time, [waves[f"v({bit}_b)"] for bit in lock.FINE], rises[:-1] + lock.T_REF / 2, vdd / 2)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(moments * 1e9, errors * 1e12, lw=0.8)
    upper.axhline(10, color="grey", lw=0.6, ls="--")
    upper.axhline(-10, color="grey", lw=0.6, ls="--")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"saplock lock run, {corner}, N = {ratio} (schematic)")
    lower.step((rises[:-1] + lock.T_REF / 2) * 1e9, codes, where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    out = Path(__file__).resolve().parent / "img" / f"lock_{corner}.png"
    figure.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

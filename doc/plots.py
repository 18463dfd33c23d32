# ------------------------------------------------------------------------------
# plots.py    datasheet plots from a lock bench run
# ------------------------------------------------------------------------------
# Writes doc/img/lock_CORNER.png from the lock bench's run folder, for example
#   python3 doc/plots.py build/signoff/saplock/spec/lock/typical typical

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


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

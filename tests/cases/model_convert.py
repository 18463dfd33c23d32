# ------------------------------------------------------------------------------
# model_convert.py    model parameter files to the per-ratio layout
# ------------------------------------------------------------------------------
# The files under tests/cases were written by the blocks bench with one
# correction curve, measured at ratio 18. This rewrites such a file in the
# layout of saplock.model.Parameters, with that curve and its figures as the
# injection at ratio 18 and no anchors, and names itself as the generator.
#
#     python3 tests/cases/model_convert.py tests/cases/model_typical.json

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saplock import model  # noqa: E402

MOVED = ["correction", "neutral", "beta", "hold_range_pct", "sense_skew"]


def convert(data):
    if "injection" in data:
        raise SystemExit("the file is in the per-ratio layout already")
    found = {name: value for name, value in data.items() if name not in MOVED}
    found["anchors"] = []
    found["injection"] = {"18": {name: data[name] for name in MOVED}}
    found["note"] = (f"Phase-domain model parameters fitted by the blocks bench at the {data['corner']} corner from "
                     f"the block benches of one run ({data['source']}, written by {data['generator']}), with the "
                     "injection measured at ratio 18 alone, moved unchanged into the per-ratio layout. The logic "
                     "bench reads the typical file.")
    found["generator"] = f"tests/cases/model_convert.py from a file of {data['generator']}"
    return model.Parameters(**{name: found[name] for name in model.FIELDS})


def main(paths):
    for path in paths:
        parameters = convert(json.loads(Path(path).read_text()))
        model.save(parameters, path)
        print(f"{path}: ratio 18 moved into injection")


if __name__ == "__main__":
    main(sys.argv[1:])

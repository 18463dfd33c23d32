# ------------------------------------------------------------------------------
# test_plots.py    tuning record and the datasheet's tuning plot
# ------------------------------------------------------------------------------

import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from saplock import blocks, model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BANDS = (0, 1, 2, 63, 64, 127)


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    plots = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plots)
    return plots


def model_points(parameters, bands=BANDS):
    """Both fine ends of each band at the model's own frequency."""
    return [(band, fine, 1 / parameters.period(band, fine)) for band in bands for fine in (0, model.FINE_TOP)]


def spec_folder(root, leave_out=None):
    """A sign-off run's blocks folders, each with the typical case's model and its points, less one file."""
    parameters = model.load(CASES / "model_typical.json")
    for corner in ("typical", "slow", "fast"):
        folder = root / "blocks" / corner
        folder.mkdir(parents=True)
        data = json.loads((CASES / "model_typical.json").read_text())
        data["corner"] = corner
        (folder / f"model_{corner}.json").write_text(json.dumps(data))
        blocks.save_tuning(model_points(parameters), corner, folder)
    if leave_out:
        (root / leave_out).unlink()
    return root


# ------------------------------------------------------------------------------
# Tuning record
# ------------------------------------------------------------------------------

def test_tuning_record_reads_back(tmp_path):
    points = [(0, 0, 7.01e9), (0, 255, 6.62e9), (127, 0, np.float64(1.76e9)), (127, 255, 1.67e9)]
    path = blocks.save_tuning(points, "typical", tmp_path)
    assert path == tmp_path / "tuning_typical.json"

    record = json.loads(path.read_text())
    assert record["generator"] == "saplock.blocks.run (python3 -m saplock blocks)"
    assert record["corner"] == "typical"
    assert record["points"] == [[0, 0, 7.01e9], [0, 255, 6.62e9], [127, 0, 1.76e9], [127, 255, 1.67e9]]

    corner, read = load_plots().read_tuning(path)
    assert corner == "typical"
    np.testing.assert_array_equal(read, np.array(points, dtype=float))


# ------------------------------------------------------------------------------
# Tuning plot
# ------------------------------------------------------------------------------

def test_model_meets_its_own_points():
    parameters = model.load(CASES / "model_typical.json")
    assert load_plots().model_error_pct(parameters, model_points(parameters)) < 1e-9


def test_tuning_plot_is_drawn(tmp_path):
    out = load_plots().tuning(spec_folder(tmp_path / "spec"), tmp_path / "tuning.png")
    assert out.stat().st_size > 10000


@pytest.mark.parametrize("leave_out", ["blocks/slow/tuning_slow.json", "blocks/fast/model_fast.json"])
def test_tuning_plot_stops_on_a_missing_file(tmp_path, leave_out):
    spec = spec_folder(tmp_path / "spec", leave_out)
    with pytest.raises(SystemExit, match=leave_out.rsplit("/", 1)[1]):
        load_plots().tuning(spec, tmp_path / "tuning.png")
    assert not (tmp_path / "tuning.png").exists()


def test_tuning_plot_stops_on_a_missing_folder(tmp_path):
    spec = spec_folder(tmp_path / "spec")
    shutil.rmtree(spec / "blocks" / "fast")
    with pytest.raises(SystemExit, match="no blocks run folder .*fast"):
        load_plots().tuning(spec, tmp_path / "tuning.png")

# ------------------------------------------------------------------------------
# test_cli.py    refusals of the bench command line
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from saplock import lock


def run(*words):
    return subprocess.run([sys.executable, "-m", "saplock", *words], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": "."})


@pytest.mark.parametrize("ratio", [11, 19, 0, -18])
def test_ratio_outside_range_is_refused(ratio):
    done = run("lock", "--ratio", str(ratio))
    assert done.returncode != 0
    assert "outside 12 to 18" in done.stderr


def test_unknown_corner_is_refused():
    done = run("lock", "--corner", "nokit")
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr


@pytest.mark.parametrize("ratio", [12, 16, 18])
def test_ratio_inside_range_is_kept(ratio):
    assert lock.check_ratio(ratio) == ratio


def test_fractional_ratio_is_refused():
    with pytest.raises(SystemExit):
        lock.check_ratio(16.5)

# ------------------------------------------------------------------------------
# test_bankfeed.py    known answers for the bank-feed sweep
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from saplock import bankfeed, spice

PS = 1e-12


def row(resistance, f_low, f_high=7.0, mode=True):
    return {"resistance": resistance, "f_low_ghz": f_low, "f_high_ghz": f_high, "in_mode": mode}


def square(time, period, delay=0.0):
    """A clock of 0 and 0.7 V with its rises at delay + k * period."""
    return np.where(((time - delay) / period) % 1 < 0.5, 0.7, 0.0)


# ------------------------------------------------------------------------------
# Phase of the two taps
# ------------------------------------------------------------------------------

def test_opposite_taps_give_half_a_cycle():
    time = np.arange(0, 3e-9, 0.5 * PS)
    period = 250 * PS
    phase = bankfeed.opposite_phase(time, square(time, period), square(time, period, period / 2), 0.35, 0, 3e-9)
    assert phase == pytest.approx(0.5, abs=0.01)
    assert bankfeed.in_mode(phase)


def test_taps_in_step_or_a_quarter_apart_are_out_of_mode():
    time = np.arange(0, 3e-9, 0.5 * PS)
    period = 250 * PS
    quarter = bankfeed.opposite_phase(time, square(time, period), square(time, period, period / 4), 0.35, 0, 3e-9)
    late = bankfeed.opposite_phase(time, square(time, period), square(time, period, 0.75 * period), 0.35, 0, 3e-9)
    assert quarter == pytest.approx(0.25, abs=0.01)
    assert late == pytest.approx(0.75, abs=0.01)
    assert not bankfeed.in_mode(quarter) and not bankfeed.in_mode(late)
    assert not bankfeed.in_mode(float("nan"))


def test_a_stopped_ring_cannot_be_phased():
    time = np.arange(0, 3e-9, 0.5 * PS)
    with pytest.raises(spice.SimulationError):
        bankfeed.opposite_phase(time, np.zeros_like(time), square(time, 250 * PS), 0.35, 0, 3e-9)


# ------------------------------------------------------------------------------
# Pass and limit
# ------------------------------------------------------------------------------

def test_a_run_passes_only_inside_both_range_ends():
    assert bankfeed.passes(row(10, 2.99, 9.4))
    assert not bankfeed.passes(row(10, 3.01, 9.4))
    assert not bankfeed.passes(row(10, 1.0, 4.49))
    assert not bankfeed.passes(row(10, 2.0, 9.4, mode=False))


def test_swapped_or_missing_figures_fail():
    with pytest.raises(ValueError):
        bankfeed.passes(row(10, 9.4, 2.9))
    with pytest.raises(ValueError):
        bankfeed.passes({"resistance": 10, "f_low_ghz": 2.9, "in_mode": True})
    with pytest.raises(ValueError):
        bankfeed.passes(row(10, float("nan"), 9.4))
    with pytest.raises(ValueError):
        bankfeed.passes(row(10, None, 9.4))


def test_limit_is_the_last_pass_below_the_first_failure_in_either_order():
    rows = [row(0, 2.82), row(10, 2.89), row(20, 2.96), row(30, 3.05), row(50, 3.28), row(24, 2.997),
            row(25, 3.006)]
    assert bankfeed.feed_limit(rows) == (24, 25)
    assert bankfeed.feed_limit(rows[::-1]) == (24, 25)


def test_a_failure_below_a_pass_sets_the_limit():
    rows = [row(0, 2.0), row(20, 2.1, mode=False), row(40, 2.2)]
    assert bankfeed.feed_limit(rows) == (0, 20)
    assert bankfeed.feed_limit(rows[::-1]) == (0, 20)


def test_no_failure_leaves_the_limit_open():
    assert bankfeed.feed_limit([row(0, 1.0), row(120, 2.0)]) == (120, None)


def test_a_limit_needs_a_passing_run_without_resistance():
    with pytest.raises(ValueError):
        bankfeed.feed_limit([row(10, 2.0), row(20, 2.1)])
    with pytest.raises(ValueError):
        bankfeed.feed_limit([row(0, 3.1), row(20, 3.2)])
    with pytest.raises(ValueError):
        bankfeed.feed_limit([])
    with pytest.raises(ValueError):
        bankfeed.feed_limit([row(0, 2.0), row(0, 2.0)])


def test_bisection_halves_to_one_ohm():
    assert bankfeed.next_probe(20, 30) == 25
    assert bankfeed.next_probe(24, 25) is None
    assert bankfeed.next_probe(107, 110) == 108
    with pytest.raises(ValueError):
        bankfeed.next_probe(30, 20)


def test_f_low_crossing_interpolates_between_runs_in_mode():
    rows = [row(0, 2.8), row(20, 2.96), row(30, 3.06), row(40, 3.2, mode=False)]
    assert bankfeed.f_low_crossing(rows) == pytest.approx(24.0)
    assert bankfeed.f_low_crossing(rows[::-1]) == pytest.approx(24.0)
    assert bankfeed.f_low_crossing([row(0, 1.0), row(10, 1.1)]) is None


# ------------------------------------------------------------------------------
# Run set-up and the parent
# ------------------------------------------------------------------------------

def test_resistance_enters_the_header_and_the_parent(tmp_path):
    setup = bankfeed.feed_setup(tmp_path / "r24", "fast", 24)
    assert ".param r_feed=24" in setup.header.read_text()
    assert setup.parent("ring") == bankfeed.PARENT
    plain = bankfeed.feed_setup(tmp_path / "r0", "fast", 0)
    assert "r_feed" not in plain.header.read_text()
    assert plain.parent("ring") == spice.SPICE / "ring.sp"
    with pytest.raises(ValueError):
        bankfeed.feed_setup(tmp_path / "bad", "fast", -1)


def test_parent_is_the_ring_with_a_feed_on_every_node():
    ring = (spice.SPICE / "ring.sp").read_text()
    feed = bankfeed.PARENT.read_text()
    nodes = ("tap_p", "tap_n", "p2", "n2", "p3", "n3", "p4", "n4")
    assert all(re.search(rf"(?m)^Rfeed_{node}\s+{node}\s+bank_{node}\s+\{{r_feed\*res_scale\}}", feed) for node in nodes)
    # every bank hangs on a bank net, every stage and the switches on the ring's own nodes
    banks = re.findall(r"(?m)^X(?:band|fine)_\S+\s+(\S+)", feed)
    assert len(banks) == 10 and all(net.startswith("bank_") for net in banks)
    stages = lambda text: re.findall(r"(?m)^X(?:stage\d|inject|stop)\b.*$", text)
    assert stages(feed) == stages(ring)
    # the wire load of each node is split across its feed, and r_feed has no default
    for name in ("w_tap", "w_node", "w_node3"):
        assert ring.count(f"{{{name}*cap_scale*wire_scale}}") * 2 == feed.count(f"{{{name}/2*cap_scale*wire_scale}}")
    assert not re.search(r"(?im)^\.param\s+r_feed", feed)


# ------------------------------------------------------------------------------
# Ends of one run, on made-up waveforms
# ------------------------------------------------------------------------------

class FakeSetup:
    params = {"vdd": 0.7}


def fake_run(fast_hz, slow_hz, tap_n_share=0.5):
    """ring.run in place of the simulator: fast_hz up to the second window of ends_run, then slow_hz."""
    def run(setup, name, text, bench):
        time = np.arange(0, 7e-9, 0.25 * PS)
        switch = 2.0e-9 + 1.0e-9 + 4 / 6e9
        cycles = np.where(time < switch, time * fast_hz, switch * fast_hz + (time - switch) * slow_hz)
        tap_p = np.where(cycles % 1 < 0.5, 0.7, 0.0)
        tap_n = np.where((cycles - tap_n_share) % 1 < 0.5, 0.7, 0.0)
        return {"time": time, "v(tap_p)": tap_p, "v(tap_n)": tap_n}
    return run


def test_ends_read_both_frequencies(monkeypatch):
    monkeypatch.setattr(bankfeed.ring, "run", fake_run(9.0e9, 2.9e9))
    found = bankfeed.ends_run(FakeSetup(), "ends")
    assert found["f_high_ghz"] == pytest.approx(9.0, rel=2e-3)
    assert found["f_low_ghz"] == pytest.approx(2.9, rel=2e-3)
    assert found["in_mode"] and found["phase"] == pytest.approx(0.5, abs=0.01)


def test_ends_in_step_or_reversed_are_out_of_mode(monkeypatch):
    monkeypatch.setattr(bankfeed.ring, "run", fake_run(9.0e9, 2.9e9, tap_n_share=0.0))
    assert not bankfeed.ends_run(FakeSetup(), "ends")["in_mode"]
    monkeypatch.setattr(bankfeed.ring, "run", fake_run(5.2e9, 6.5e9))
    reversed_ends = bankfeed.ends_run(FakeSetup(), "ends")
    assert reversed_ends["f_low_ghz"] == pytest.approx(6.5, rel=2e-3)
    assert not reversed_ends["in_mode"] and not bankfeed.passes(dict(reversed_ends, resistance=200))


def test_a_stopped_ring_is_out_of_mode(monkeypatch):
    monkeypatch.setattr(bankfeed.ring, "run", fake_run(9.0e9, 1e6))
    found = bankfeed.ends_run(FakeSetup(), "ends")
    assert not found["in_mode"] and "tap_p" in found["note"]


def test_link_runs_take_the_link_parent_with_both_resistances(tmp_path):
    setup = bankfeed.feed_setup(tmp_path / "l50", "slow", 24, link=50)
    text = setup.header.read_text()
    assert ".param r_feed=24" in text and ".param r_link=50" in text
    assert setup.parent("ring") == bankfeed.LINK_PARENT
    assert bankfeed.feed_setup(tmp_path / "l0", "slow", 24, link=0).parent("ring") == bankfeed.PARENT
    with pytest.raises(ValueError):
        bankfeed.feed_setup(tmp_path / "bad", "slow", 0, link=50)


def test_link_parent_is_the_feed_parent_with_a_resistor_into_every_stage_input():
    feed = bankfeed.PARENT.read_text()
    link = bankfeed.LINK_PARENT.read_text()
    nodes = ("tap_p", "tap_n", "p2", "n2", "p3", "n3", "p4", "n4")
    assert all(re.search(rf"(?m)^Rlink_{node}\s+{node}\s+in_{node}\s+\{{r_link\*res_scale\}}", link) for node in nodes)
    inputs = re.findall(r"(?m)^Xstage\d\s+(\S+)\s+(\S+)", link)
    assert inputs == [("in_n4", "in_p4"), ("in_tap_p", "in_tap_n"), ("in_p2", "in_n2"), ("in_p3", "in_n3")]
    body = lambda text: [line for line in text.splitlines() if re.match(r"(?i)^(R|C|X(?!stage))", line)
                         and not line.startswith(("Rlink", "Cin_"))]
    assert body(link) == body(feed)
    assert not re.search(r"(?im)^\.param\s+r_link", link)

# ------------------------------------------------------------------------------
# test_timing.py    helpers of the timing-path benches
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from saplock import spice, timing


# ------------------------------------------------------------------------------
# Divider code
# ------------------------------------------------------------------------------

def test_ratio_bits_least_significant_first():
    assert timing.ratio_bits(12) == [0, 0, 1, 1, 0]
    assert timing.ratio_bits(18) == [0, 1, 0, 0, 1]
    assert timing.ratio_bits(13) == [1, 0, 1, 1, 0]


@pytest.mark.parametrize("bad", [11, 19, 0, 16.0, "16", True, None])
def test_ratio_bits_refuses_other_ratios(bad):
    with pytest.raises(ValueError):
        timing.ratio_bits(bad)


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

def test_pulse_widths_pair_each_rise_with_next_fall():
    rises = [1.0e-9, 5.0e-9]
    falls = [0.5e-9, 1.03e-9, 5.04e-9]
    assert timing.pulse_widths(rises, falls) == pytest.approx([30e-12, 40e-12])


def test_pulse_widths_refuse_missing_edges():
    with pytest.raises(ValueError):
        timing.pulse_widths([], [1e-9])
    with pytest.raises(ValueError):
        timing.pulse_widths([2e-9], [1e-9])


# ------------------------------------------------------------------------------
# Divider edge counts
# ------------------------------------------------------------------------------

def _clock(count, period=0.25e-9, first=1.0e-9):
    return first + period * np.arange(count)


def test_edge_counts_start_at_first_clock_after_release():
    # The first clock edge after the release is edge 0, so a divider by 16
    # whose output follows edge 16 and then edge 32 reads [16, 32]
    clock = _clock(60)
    start = clock[3] - 0.1e-9
    output = [clock[3 + 16] + 40e-12, clock[3 + 32] + 40e-12]
    counts, delays = timing.edge_counts(clock, output, start)
    assert list(counts) == [16, 32]
    assert delays == pytest.approx([40e-12, 40e-12])


def test_edge_counts_see_one_edge_short():
    clock = _clock(40)
    counts, _ = timing.edge_counts(clock, [clock[15] + 30e-12], clock[0] - 1e-12)
    assert list(counts) == [15]


def test_edge_counts_refuse_empty_inputs():
    with pytest.raises(ValueError):
        timing.edge_counts(_clock(5), [2e-9], 10e-9)
    with pytest.raises(ValueError):
        timing.edge_counts(_clock(5), [0.5e-9], 0.0)


# ------------------------------------------------------------------------------
# Detector zero
# ------------------------------------------------------------------------------

def test_lead_zero_midway_between_samples():
    assert timing.lead_zero([-2, -1, 0, 1, 2], [0, 0, 1, 1, 1]) == pytest.approx(-0.5)
    assert timing.lead_zero([-2, -1, 0, 1, 2], [0, 0, 0, 1, 1]) == pytest.approx(0.5)


def test_lead_zero_ignores_sample_order():
    assert timing.lead_zero([2, -1, 1, -2, 0], [1, 0, 1, 0, 1]) == pytest.approx(-0.5)


@pytest.mark.parametrize("leads", [
    [1, 1, 0, 0, 0],
    [0, 1, 0, 1, 1],
    [0, 0, 0, 0, 0],
    [0, 0, 2, 1, 1],
])
def test_lead_zero_refuses_bad_curves(leads):
    with pytest.raises(ValueError):
        timing.lead_zero([-2, -1, 0, 1, 2], leads)


def test_lead_zero_refuses_garbled_input():
    with pytest.raises(ValueError):
        timing.lead_zero([-1, 0, 1], [0, 1])
    with pytest.raises(ValueError):
        timing.lead_zero([0, 0, 1], [0, 1, 1])


# ------------------------------------------------------------------------------
# Logic levels
# ------------------------------------------------------------------------------

def test_logic_level_reads_rails():
    assert timing.logic_level([0.01, 0.02, 0.0], 0.7) == 0
    assert timing.logic_level([0.69, 0.7, 0.68], 0.7) == 1


def test_logic_level_refuses_moving_or_missing_level():
    with pytest.raises(ValueError):
        timing.logic_level([0.0, 0.7], 0.7)
    with pytest.raises(ValueError):
        timing.logic_level([0.35], 0.7)
    with pytest.raises(ValueError):
        timing.logic_level([], 0.7)


# ------------------------------------------------------------------------------
# Detector netlist
# ------------------------------------------------------------------------------

def _detector_devices():
    text = (spice.SPICE / "detector.sp").read_text()
    body = text.split(".subckt detector ", 1)[1].split(".ends detector", 1)[0]
    devices = []
    for line in body.splitlines():
        fields = line.split(";", 1)[0].split()
        if fields and fields[0].startswith("N"):
            drain, gate, source = fields[1:4]
            devices.append({"name": fields[0], "drain": drain, "gate": gate, "source": source, "model": fields[5]})
    return devices


def test_detector_lead_has_no_gate_inside_the_cell():
    # The keeper lost the decision when it was driven from the loaded lead line
    assert all(device["gate"] != "lead" for device in _detector_devices())


def test_detector_lead_is_driven_by_one_inverter():
    drivers = [device for device in _detector_devices() if "lead" in (device["drain"], device["source"])]
    assert sorted(device["model"] for device in drivers) == ["nmos_lvt", "pmos_lvt"]
    assert len({device["gate"] for device in drivers}) == 1

# ------------------------------------------------------------------------------
# test_mismatch.py    seed offsets, netlist copies and the residual
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from saplock import mismatch

NETLIST = """\
* cells
.subckt bias en vbp vdd vss
Ndiode vbp vbp vdd vdd pmos_lvt l=20n nfin=8 ; not on the timing path
.ends bias

.subckt detector refd div restart lead up dn vdd vss
Xup refd rst up vdd vss detector_edge
Xdn div  rst dn vdd vss detector_edge
Np1 rst up vdd vdd pmos_lvt l=20n nfin=1 ; reset
Nn1 rst up vss vss nmos_lvt l=20n nfin=1
Cup up vss {0.15f*cap_scale*wire_scale}
.ends detector

.subckt detector_edge ck rst q vdd vss
Np1 q ck vdd vdd pmos_lvt l=20n nfin=1
Nn1 q ck vss vss nmos_lvt l=20n nfin=1
.ends detector_edge

.subckt pulser refb inj_en pulse rel refd vdd vss
Nn1 d1 refb vss vss nmos_lvt l=20n nfin=2 ; delay line
Xflop d1 vss q y d1 vdd vss pulser_flop
Np2 refd q vdd vdd pmos_lvt l=20n
+ nfin=2
.ends pulser

.subckt pulser_flop ck d q y clr vdd vss
Nn1 q ck vss vss nmos_lvt l=20n nfin=1
.ends pulser_flop

.subckt divider clk n0 n1 n2 n3 n4 restart div vdd vss
Np1 clkb clk vdd vdd pmos_lvt l=20n nfin=2 ; tap buffer
Nn1 clkb clk vss vss nmos_lvt l=20n nfin=2 ; tap buffer
Np2 ckr clkb vdd vdd pmos_lvt l=20n nfin=2 ; retiming clock
Nn2 ckr clkb vss vss nmos_lvt l=20n nfin=2 ; retiming clock
Np3 ck0 clkb vdd vdd pmos_lvt l=20n nfin=2 ; counter clock
Nn3 ck0 clkb vss vss nmos_lvt l=20n nfin=2 ; counter clock
Xbit1 ck0 q1 clr vdd vss divider_bit
Xretime ckr tb q y restart vdd vss divider_flop
Np4 qb q vdd vdd pmos_lvt l=20n nfin=1 ; output buffer
Nn4 qb q vss vss nmos_lvt l=20n nfin=1 ; output buffer
Np5 div qb vdd vdd pmos_lvt l=20n nfin=2 ; output buffer
Nn5 div qb vss vss nmos_lvt l=20n nfin=2 ; output buffer
.ends divider

.subckt divider_bit ck q clr vdd vss
Nn1 q ck vss vss nmos_lvt l=20n nfin=1
.ends divider_bit

.subckt divider_flop ck d q y clr vdd vss
Np1 q ck vdd vdd pmos_lvt l=20n nfin=1
Nn1 q d vss vss nmos_lvt l=20n nfin=1
.ends divider_flop

.subckt ring_stage inp inn outp outn vbp vdd vss
Npn outn inp vdd vdd pmos_lvt l=20n nfin=220
Nnn outn inp vss vss nmos_lvt l=20n nfin=220
.ends ring_stage

.subckt inj_switch outp outn pulse vdd vss
Ninj outp pulse outn vss nmos_lvt l=20n nfin=23
.ends inj_switch

.subckt corr_sense tap_p tap_n pulse refb restart lead vdd vss
Nia a tap_p tail vss nmos_lvt l=20n nfin=2 ; steering pair
Nib b tap_n tail vss nmos_lvt l=20n nfin=2 ; steering pair
Ca a vss {2f*cap_scale}
.ends corr_sense
"""

RING = """\
.subckt ring vbp pulse tap_p tap_n vdd vss
Xstage1 n4 p4 tap_p tap_n vbp vdd vss ring_stage
Xstage2 tap_p tap_n p4 n4 vbp vdd vss ring_stage
Xinject tap_p tap_n pulse
+ vdd vss inj_switch
.ends ring
"""

TIMING_PATH = ["detector.Xup.Np1", "detector.Xup.Nn1", "detector.Xdn.Np1", "detector.Xdn.Nn1",
               "detector.Np1", "detector.Nn1", "pulser.Nn1", "pulser.Xflop.Nn1", "pulser.Np2",
               "divider.Np1", "divider.Nn1", "divider.Np2", "divider.Nn2", "divider.Xretime.Np1",
               "divider.Xretime.Nn1", "divider.Np4", "divider.Nn4", "divider.Np5", "divider.Nn5",
               "ring.Xstage1.Npn", "ring.Xstage1.Nnn", "ring.inj_switch.Ninj", "corr_sense.Nia", "corr_sense.Nib"]


def offsets_in(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def block(text, name):
    return re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends {name}\b", text)[0]


# ------------------------------------------------------------------------------
# Offsets and netlists
# ------------------------------------------------------------------------------

def test_offsets_repeat_for_a_seed_and_differ_between_seeds():
    first = mismatch.seed_netlists(NETLIST, RING, mismatch.SEEDS["m01"])
    again = mismatch.seed_netlists(NETLIST, RING, mismatch.SEEDS["m01"])
    other = mismatch.seed_netlists(NETLIST, RING, mismatch.SEEDS["m02"])
    assert first == again
    assert [value for _, value in first[2]] != [value for _, value in other[2]]
    assert len(set(mismatch.SEEDS.values())) == 16 and list(mismatch.SEEDS)[0] == "m01"


def test_offsets_are_one_normal_draw_a_device_from_the_seed_and_its_path():
    import zlib

    _, _, devices = mismatch.seed_netlists(NETLIST, RING, 1234)
    expected = [np.random.default_rng([1234, zlib.crc32(path.lower().encode())]).normal(0.0, 0.020)
                for path in TIMING_PATH]
    assert [path for path, _ in devices] == TIMING_PATH
    assert [value for _, value in devices] == pytest.approx(expected, rel=1e-12)
    values = np.array([value for _, value in devices])
    assert 0.01 < values.std() < 0.03 and len(set(values.tolist())) == values.size
    _, _, other = mismatch.seed_netlists(NETLIST, RING, 1235)
    assert [value for _, value in other] != [value for _, value in devices]


def test_only_the_timing_path_gets_offsets():
    cells, ring, devices = mismatch.seed_netlists(NETLIST, RING, 7)
    assert len(offsets_in(cells)) == len(TIMING_PATH)
    assert offsets_in(block(cells, "bias")) == []
    assert offsets_in(block(cells, "ring_stage")) == []
    assert offsets_in(block(cells, "inj_switch")) == []
    assert offsets_in(block(cells, "divider_bit")) == []
    divider = block(cells, "divider")
    assert re.search(r"(?m)^Np3 ck0 clkb vdd vdd pmos_lvt l=20n nfin=2 ; counter clock$", divider)
    assert "Xbit1 ck0 q1 clr vdd vss divider_bit" in divider
    assert len(offsets_in(divider)) == 8
    assert len(offsets_in(block(cells, "ring_stage_offset"))) == 2
    assert len(offsets_in(block(cells, "inj_switch_offset"))) == 1
    assert len(offsets_in(block(cells, "corr_sense"))) == 2
    assert "Ca a vss {2f*cap_scale}" in block(cells, "corr_sense")


def test_the_sensor_is_drawn_last_so_the_other_offsets_stay():
    _, _, with_sensor = mismatch.seed_netlists(NETLIST, RING, 7)
    sensor = re.search(r"(?ms)^\.subckt corr_sense.*?^\.ends corr_sense\n", NETLIST)[0]
    empty = "\n".join(line for line in sensor.split("\n") if not line.startswith("N"))
    _, _, without = mismatch.seed_netlists(NETLIST.replace(sensor, empty), RING, 7)
    assert with_sensor[:len(without)] == without
    with pytest.raises(ValueError, match="corr_sense"):
        mismatch.seed_netlists(NETLIST.replace(".subckt corr_sense", ".subckt corr_sense_old"), RING, 7)


def test_each_instance_gets_its_own_copy():
    cells, _, devices = mismatch.seed_netlists(NETLIST, RING, 7)
    detector = block(cells, "detector")
    assert "Xup refd rst up vdd vss detector_xup" in detector
    assert "Xdn div rst dn vdd vss detector_xdn" in detector
    up, dn = offsets_in(block(cells, "detector_xup")), offsets_in(block(cells, "detector_xdn"))
    assert len(up) == len(dn) == 2 and up != dn
    assert "divider_xretime" in block(cells, "divider") and "pulser_xflop" in block(cells, "pulser")


def test_offset_sits_before_the_comment_and_joins_continuations():
    cells, _, _ = mismatch.seed_netlists(NETLIST, RING, 7)
    assert re.search(r"(?m)^Nn1 d1 refb vss vss nmos_lvt l=20n nfin=2 delvtrand=\S+ ; delay line$", cells)
    assert re.search(r"(?m)^Np2 refd q vdd vdd pmos_lvt l=20n\s+nfin=2 delvtrand=\S+$", cells)


def test_only_stage_one_and_the_switch_of_the_ring_change():
    _, ring, _ = mismatch.seed_netlists(NETLIST, RING, 7)
    assert "Xstage1 n4 p4 tap_p tap_n vbp vdd vss ring_stage_offset" in ring
    assert "Xstage2 tap_p tap_n p4 n4 vbp vdd vss ring_stage\n" in ring
    assert "Xinject tap_p tap_n pulse vdd vss inj_switch_offset" in ring


def test_missing_blocks_and_repeated_offsets_fail():
    with pytest.raises(ValueError, match="detector"):
        mismatch.seed_netlists(NETLIST.replace(".subckt detector ", ".subckt detector_old "), RING, 7)
    with pytest.raises(ValueError, match="Xstage1"):
        mismatch.seed_netlists(NETLIST, RING.replace("Xstage1", "Xfirst"), 7)
    with pytest.raises(ValueError, match="already carries"):
        mismatch.seed_netlists(NETLIST.replace("nfin=23", "nfin=23 delvtrand=0.01"), RING, 7)
    with pytest.raises(ValueError, match="tap buffer"):
        mismatch.seed_netlists(NETLIST.replace("clkb clk ", "clkb clkin "), RING, 7)
    with pytest.raises(ValueError, match="5 expected"):
        mismatch.seed_netlists(NETLIST.replace("Ninj outp pulse outn vss", "Ninj outp pulse outn"), RING, 7)


# ------------------------------------------------------------------------------
# Neutral point and peaks
# ------------------------------------------------------------------------------

PERIOD = 222e-12


def curve(offsets_ps, neutral_late_ps=5.0, beta=0.3, early_reach=20.0, late_reach=16.0):
    """Shift against delay: a line of slope beta through the neutral point, turning down past each reach."""
    offsets = np.asarray(offsets_ps, dtype=float)
    shifts = np.where(offsets >= 0,
                      np.where(offsets <= late_reach, offsets, 2 * late_reach - offsets),
                      np.where(offsets >= -early_reach, offsets, -2 * early_reach - offsets))
    delays = (PERIOD - neutral_late_ps * 1e-12 + offsets * 1e-12) % PERIOD
    return delays, beta * shifts * 1e-12


def test_neutral_lateness_and_beta_have_known_answers():
    delays, shifts = curve(np.arange(-40.0, 41.0, 4.0) + 1.0)
    neutral, beta = mismatch.tap_p_neutral(delays, shifts, PERIOD)
    assert neutral == pytest.approx(5e-12, abs=1e-16)
    assert beta == pytest.approx(0.3, rel=1e-9)


def test_lateness_sign_follows_the_tap_p_rise():
    # A pulse 5 ps before a tap_p rise has that rise 5 ps late, one 5 ps after it has it 5 ps early
    assert mismatch.lateness([PERIOD - 5e-12, 5e-12], PERIOD) == pytest.approx([5e-12, -5e-12], rel=1e-6, abs=0)


def test_neutral_point_on_the_tap_n_side_is_not_taken():
    delays, shifts = curve(np.arange(-40.0, 41.0, 4.0) + 1.0)
    half = (delays + PERIOD / 2) % PERIOD
    both_delays, both_shifts = np.concatenate([delays, half]), np.concatenate([shifts, shifts])
    neutral, _ = mismatch.tap_p_neutral(both_delays, both_shifts, PERIOD)
    assert neutral == pytest.approx(5e-12, abs=1e-16)
    with pytest.raises(ValueError, match="quarter cycle"):
        mismatch.tap_p_neutral(half, shifts, PERIOD)


def test_falling_correction_has_no_stable_point():
    delays, shifts = curve(np.arange(-12.0, 13.0, 4.0) + 1.0)
    with pytest.raises(ValueError, match="no stable"):
        mismatch.tap_p_neutral(delays, -shifts, PERIOD)


def test_garbled_curves_fail():
    delays, shifts = curve(np.arange(-12.0, 13.0, 4.0) + 1.0)
    with pytest.raises(ValueError):
        mismatch.tap_p_neutral(delays[:-1], shifts, PERIOD)
    with pytest.raises(ValueError):
        mismatch.tap_p_neutral(np.where(delays == delays[2], np.nan, delays), shifts, PERIOD)
    with pytest.raises(ValueError, match="3 needed"):
        mismatch.tap_p_neutral(*curve([-30.0, -1.0, 30.0]), PERIOD)


def test_peaks_are_read_on_each_side_and_must_be_bracketed():
    delays, shifts = curve(np.arange(-40.0, 41.0, 4.0), early_reach=24.0, late_reach=16.0)
    early, late = mismatch.bracketed_peaks(delays, shifts, PERIOD, PERIOD - 5e-12)
    assert early == pytest.approx(0.3 * 24e-12, rel=1e-6, abs=0) and late == pytest.approx(0.3 * 16e-12, rel=1e-6, abs=0)
    short = np.arange(-40.0, 17.0, 4.0)
    with pytest.raises(mismatch.Unbracketed, match="late correction peak"):
        mismatch.bracketed_peaks(*curve(short), PERIOD, PERIOD - 5e-12)
    with pytest.raises(mismatch.Unbracketed, match="early correction peak"):
        mismatch.bracketed_peaks(*curve(np.arange(-20.0, 41.0, 4.0)), PERIOD, PERIOD - 5e-12)


# ------------------------------------------------------------------------------
# Equilibrium and the worst seed
# ------------------------------------------------------------------------------

def sensed_curve(neutral=214e-12, beta=0.3):
    offsets = np.arange(-8, 9) * 1e-12
    return (neutral + offsets) % PERIOD, beta * offsets


def test_equilibrium_of_a_zero_before_the_neutral_point():
    # Zero 5 ps early of neutral: each pulse pulls the ring 1.5 ps earlier, which balances a ring that runs
    # 1.5 ps in 4 ns slow.
    delays, shifts = sensed_curve()
    figures = mismatch.equilibrium(delays, shifts, 209e-12, 214e-12, PERIOD, 4e-12, 6e-12, lsb_pct=0.02)
    assert figures["skew_ps"] == pytest.approx(-5.0)
    assert figures["correction_ps"] == pytest.approx(-1.5)
    assert figures["error_pct"] == pytest.approx(-0.0375)
    assert figures["residual_pct"] == pytest.approx(0.0575)
    assert figures["hold_range_pct"] == pytest.approx(0.1)
    assert figures["equilibrium_ratio"] == pytest.approx(0.375)


def test_equilibrium_sign_follows_the_skew_across_the_tap_p_rise():
    delays, shifts = sensed_curve()
    figures = mismatch.equilibrium(delays, shifts, 219e-12 % PERIOD, 214e-12, PERIOD, 6e-12, 4e-12, lsb_pct=0.02)
    assert figures["skew_ps"] == pytest.approx(5.0)
    assert figures["error_pct"] == pytest.approx(0.0375)
    assert figures["residual_pct"] == pytest.approx(0.0575)
    assert figures["equilibrium_ratio"] == pytest.approx(0.375)


def test_equilibrium_refuses_garbled_inputs():
    delays, shifts = sensed_curve()
    for bad in ({"zero": None}, {"neutral": "five"}, {"early": -1e-12}, {"late": float("nan")},
                {"lsb_pct": -0.01}, {"shifts": shifts[:-1]}, {"zero": 100e-12}):
        arguments = {"delays": delays, "shifts": shifts, "zero": 209e-12, "neutral": 214e-12, "period": PERIOD,
                     "early": 4e-12, "late": 6e-12}
        arguments.update(bad)
        with pytest.raises((ValueError, TypeError)):
            mismatch.equilibrium(**arguments)


def seeds(residuals, ratios):
    return {name: {"residual_pct": residual, "equilibrium_ratio": ratio, "skew_ps": 10 * residual,
                   "hold_range_pct": 0.1 + residual}
            for name, residual, ratio in zip(mismatch.SEEDS, residuals, ratios)}


def test_worst_seed_is_found_in_both_orders_and_misses_are_kept():
    figures = mismatch.summary(seeds([0.05, 0.12, 0.03], [0.2, 0.6, 0.1]))
    assert figures["residual_pct"] == 0.12 and figures["worst_seed"] == 2
    assert figures["skew_worst_ps"] == pytest.approx(1.2)
    assert figures["hold_range_worst_pct"] == pytest.approx(0.22)
    assert figures["equilibrium_ratio_worst"] == 0.6
    assert figures["seeds_over_residual"] == 1 and figures["seeds_over_ratio"] == 1
    assert figures["residual_m02_pct"] == 0.12 and figures["skew_m03_ps"] == pytest.approx(0.3)
    figures = mismatch.summary(seeds([0.12, 0.05, 0.03], [0.1, 0.2, 0.6]))
    assert figures["worst_seed"] == 1 and figures["equilibrium_ratio_seed"] == 3


def test_summary_refuses_missing_or_unknown_seeds():
    with pytest.raises(ValueError):
        mismatch.summary({})
    with pytest.raises(ValueError, match="unknown"):
        mismatch.summary({"m17": seeds([0.05], [0.2])["m01"]})
    broken = seeds([0.05, float("nan")], [0.2, 0.3])
    with pytest.raises(ValueError):
        mismatch.summary(broken)


def test_grid_points_rise_through_the_centre():
    assert mismatch.grid_points(-1.0, reach_ps=2.0) == pytest.approx([-3.0, -2.0, -1.0, 0.0, 1.0])
    assert len(mismatch.grid_points(0.5, reach_ps=4.0)) == 9
    with pytest.raises(ValueError):
        mismatch.grid_points(0.0, step_ps=0.0)
    with pytest.raises(ValueError):
        mismatch.grid_points(float("nan"))


def test_outer_sweep_points_follow_the_pulse_width():
    points = [-4.0, 10.0, -20.0, 28.0]
    assert mismatch.sweep_points(points, 60.0, 40.0) == pytest.approx([-4.0, 10.0, -30.0, 42.0])
    assert mismatch.sweep_points(points, 30.0, 40.0) == pytest.approx([-4.0, 10.0, -15.0, 21.0])
    assert mismatch.sweep_points(points, 60.0) == points
    with pytest.raises(ValueError):
        mismatch.sweep_points(points, 400.0, 40.0)
    with pytest.raises(ValueError):
        mismatch.sweep_points(points, float("nan"), 40.0)


def test_setup_includes_a_per_seed_parent_and_keeps_the_others(tmp_path):
    from saplock import spice
    plain = spice.Setup("typical", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    seeded = spice.Setup("typical", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path,
                         parent_files={"ring": tmp_path / "m01" / "ring.sp"})
    assert plain.includes(["ring"]).splitlines()[-1] == f".include {spice.SPICE / 'ring.sp'}"
    assert seeded.includes(["ring", "saplock"]).splitlines()[-2:] == [
        f".include {tmp_path / 'm01' / 'ring.sp'}", f".include {spice.SPICE / 'saplock.sp'}"]


# ------------------------------------------------------------------------------
# Pulse placement and the paused run
# ------------------------------------------------------------------------------

def test_pulses_follow_the_earliest_rise_a_spacing_apart():
    period, lag = 220e-12, 80e-12
    first, centres = mismatch.place([-2.0, 0.0, 10.0, -20.0], 4.0, period, lag, 3.5e-9, 3.3e-9)
    assert first == pytest.approx(3.5e-9, abs=1e-18)
    neutral = period - 4e-12
    moved = np.cumsum([0.0, -0.7e-12, 0.0, 3.5e-12])
    expected = [first + k * 4 * period + neutral + point * 1e-12 + shift
                for k, (point, shift) in enumerate(zip([-2.0, 0.0, 10.0, -20.0], moved))]
    assert centres == pytest.approx(expected, abs=1e-18)
    assert np.diff(centres)[0] == pytest.approx(4 * period + 2e-12 - 0.7e-12, abs=1e-18)


def test_pulses_wait_a_period_for_a_late_pause():
    period, lag = 220e-12, 80e-12
    first, centres = mismatch.place([0.0], 4.0, period, lag, 3.5e-9, 3.5e-9 + 125e-12)
    assert first == pytest.approx(3.5e-9 + period, abs=1e-18)
    assert centres[0] - lag - 10e-12 > 3.5e-9 + 125e-12 + mismatch.PAUSE_MARGIN
    earlier, _ = mismatch.place([0.0], 4.0, period, lag, 3.5e-9, 3.5e-9 + 115e-12)
    assert earlier == pytest.approx(3.5e-9, abs=1e-18)


def test_placement_refuses_garbled_inputs():
    with pytest.raises(ValueError):
        mismatch.place([], 4.0, 220e-12, 80e-12, 3.5e-9, 3.3e-9)
    with pytest.raises(ValueError):
        mismatch.place([0.0], 4.0, float("nan"), 80e-12, 3.5e-9, 3.3e-9)
    with pytest.raises(ValueError):
        mismatch.place([0.0], 4.0, 220e-12, 80e-12, 3.5e-9, 5e-9)


def test_each_corner_becomes_a_pause_before_the_stop():
    lines = mismatch.pause_commands(["4.2e-09", "4.1e-09"], 5e-9, now=3.6e-9, started=False)
    assert lines == ["stop when time > 4.1e-09", "run", "delete all",
                     "stop when time > 4.2e-09", "resume", "delete all",
                     "stop when time > 5e-09", "resume", "delete all"]
    assert mismatch.pause_commands([], 5e-9, now=3.6e-9) == ["stop when time > 5e-09", "resume", "delete all"]


def test_corners_at_or_before_the_pause_fail():
    from saplock import spice
    with pytest.raises(spice.SimulationError):
        mismatch.pause_commands(["3.6e-09"], 5e-9, now=3.6e-9)
    with pytest.raises(spice.SimulationError):
        mismatch.pause_commands(["4.1e-09"], 4e-9, now=3.6e-9)
    with pytest.raises(ValueError):
        mismatch.pause_commands(["nan"], 5e-9, now=3.6e-9)


def test_reference_corners_sit_on_each_edge():
    source, pwl, corners = mismatch.reference_pwl(0.7, [(22, 128, 0.0)], [1.925e-9, 4.0e-9])
    assert source == "vsrc_ref"
    assert [float(corner) for corner in corners] == pytest.approx(
        [0.0, 1.915e-9, 1.935e-9, 2.415e-9, 2.435e-9, 3.99e-9, 4.01e-9, 4.49e-9, 4.51e-9], abs=1e-15)
    assert pwl.split()[0::2] == corners
    # the source is driven through an inverter, so a reference rise is a falling source edge
    assert [float(value) for value in pwl.split()[1::2][1:3]] == pytest.approx([0.7, 0.0])



FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
stop = 0.0
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[:3] == ["stop", "when", "time"]:
        stop = float(words[4])
    elif words[0] == "wrdata":
        with open(words[1], "w") as out:
            out.write("time v(tap_p)\\n")
            for k in range(4):
                out.write(f"{stop * k / 3 + (1e-12 if k == 3 else 0.0):.10e} 0.0\\n")
    elif words[0] == "quit":
        print("ngspice-45 done", flush=True)
        break
"""


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    from saplock import spice
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text("* cells\n.subckt INVx1_ASAP7_75t_L a y vdd vss\n.ends\n")
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path / "slots")
    monkeypatch.setattr(spice, "SIMULATORS", 1)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return spice.Setup("typical", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def fake_simulator(folder, monkeypatch, text):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(text)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{__import__('os').environ['PATH']}")


def test_paused_run_lands_past_each_stop(bench_folder, monkeypatch):
    fake_simulator(bench_folder.folder, monkeypatch, FAKE_NGSPICE)
    with mismatch.PausedRun(bench_folder, "sweep", ".param tstop=60n tmax=3p\n") as run:
        waves = run.advance(3.6e-9, "free")
        assert waves["time"][-1] == pytest.approx(3.601e-9, abs=1e-18)
        waves = run.advance(5e-9, "sweep", ["4.1e-09"])
        assert waves["time"][-1] > 5e-9
    commands = (bench_folder.folder / "sweep" / "commands.txt").read_text()
    assert "stop when time > 3.6e-09\nrun\n" in commands and "stop when time > 4.1e-09\nresume\n" in commands
    assert ".control" not in (bench_folder.folder / "sweep" / "bench.sp").read_text()
    assert commands.rstrip().endswith("quit")


def test_paused_run_that_stops_early_fails(bench_folder, monkeypatch):
    from saplock import spice
    fake_simulator(bench_folder.folder, monkeypatch, "#!/bin/sh\necho 'Error: no circuit loaded'\nexit 1\n")
    with pytest.raises(spice.SimulationError):
        with mismatch.PausedRun(bench_folder, "sweep", "* stimulus\n") as run:
            run.advance(3.6e-9, "free")
    # the slot is free again
    with spice.simulator_slot():
        pass

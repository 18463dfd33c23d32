# ------------------------------------------------------------------------------
# blocks.py    block benches of one corner
# ------------------------------------------------------------------------------

from saplock import ring, timing

# The detector's zero serves the calibration windows only, so a coarser sweep than its own bench's will do
DETECTOR_SWEEP_PS = [-20, -2, -1, -0.5, 0, 0.5, 1, 2, 20]


# The divider's delay is read at ratio 16, which the model and the calibration windows take. Its count at every
# ratio is the lock bench's, next to the loop that it closes.
DELAY_RATIO = 16


def run(setup):
    figures, cpu = {}, {}

    def timed(label, bench, *args, **options):
        started = timing.cpu_seconds()
        result = bench(setup, *args, **options)
        cpu[label] = timing.cpu_seconds() - started
        return result

    # ring tuning, injection and release
    # The fine steps around each carry are the lock bench's, since no row or model parameter reads them.
    tuning = timed("tuning", ring.tuning, fine_steps=False)
    figures.update({key: tuning[key] for key in ("f_high_ghz", "f_low_ghz", "overlap_pct", "band_step_max_pct",
                                                 "fine_lsb_max_pct", "fine_range_steps")})
    injection = timed("injection", ring.injection)
    figures.update({key: value for key, value in injection.items() if isinstance(value, (int, float))})
    release = ring.release(setup, injection)
    figures.update({key: release[key] for key in ("release_offset_ps", "release_delay_ps", "edges_before_release",
                                                  "edges_after_arm_low", "ring_power_mw")})

    # reference path, divider and detector
    pulser = timed("pulser", timing.pulser_bench)
    figures.update({key: pulser[key] for key in ("pulse_width_ps", "pulse_centre_ps", "refd_delay_ps",
                                                 "rel_width_ps")})
    figures["divider_delay_ps"] = timed("divider", timing.divider_bench, DELAY_RATIO, outputs=2)["delay_ps"]
    figures["detector_zero_ps"] = timed("detector", timing.detector_bench, DETECTOR_SWEEP_PS)["zero_ps"]

    # Ring edge lateness against the pulse centre at which the detector's lead flips, from the block figures.
    # It sets the calibration windows' start, not the tracking loop's equilibrium, which rests on the sensor.
    figures["detector_flip_ps"] = (figures["detector_zero_ps"] + pulser["refd_delay_ps"] - pulser["pulse_centre_ps"]
                                   - figures["divider_delay_ps"])

    figures.update({f"{label}_cpu_s": seconds for label, seconds in cpu.items()})
    return figures

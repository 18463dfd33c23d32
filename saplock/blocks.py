# ------------------------------------------------------------------------------
# blocks.py    block benches of one corner
# ------------------------------------------------------------------------------

from saplock import ring, timing

RATIOS = range(12, 19)


def divider_figures(setup):
    """Count errors of the divider over every ratio, and its clock-to-output delay at ratio 16."""
    errors, delay = 0, None
    for n in RATIOS:
        result = timing.divider_bench(setup, n)
        errors += int(result["first_count"] != n) + int(result["period_min"] != n) + int(result["period_max"] != n)
        if n == 16:
            delay = result["delay_ps"]
    return {"divider_count_errors": errors, "divider_delay_ps": delay}


def run(setup):
    figures = {}

    # ring tuning, release and injection
    tuning = ring.tuning(setup)
    figures.update({key: tuning[key] for key in ("f_high_ghz", "f_low_ghz", "overlap_pct", "band_step_max_pct",
                                                 "fine_lsb_max_pct", "fine_range_steps", "fine_step_worst")})
    release = ring.release(setup)
    figures.update({key: release[key] for key in ("release_delay_ps", "edges_before_release", "edges_after_arm_low",
                                                  "ring_power_mw")})
    injection = ring.injection(setup)
    figures.update({key: injection[key] for key in ("beta", "neutral_lead_ps", "hold_range_pct", "hold_range_peak_pct",
                                                    "sign_changes")})

    # reference path, divider and detector
    pulser = timing.pulser_bench(setup)
    figures.update({key: pulser[key] for key in ("pulse_width_ps", "pulse_centre_ps", "refd_delay_ps",
                                                 "rel_width_disabled_ps")})
    figures.update(divider_figures(setup))
    figures["detector_zero_ps"] = timing.detector_bench(setup)["zero_ps"]

    # The detector flips when the ring edge is detector_flip_ps after the pulse centre, and the injection is
    # neutral when it is neutral_lead_ps after; their difference is the skew that leaves a residual error in lock.
    # The replica tap edge is slowed to the ring's own, so against this bench's sharp clock edge the flip
    # moves up to about 11 ps late at slow; the sweep is widened to hold it.
    figures["detector_flip_ps"] = timing.skew_bench(setup, pulser["pulse_centre_ps"], step_ps=1.5, span_ps=15.0)["skew_ps"]
    figures["skew_ps"] = figures["detector_flip_ps"] - injection["neutral_lead_ps"]
    return figures

# ------------------------------------------------------------------------------
# blocks.py    block benches of one corner
# ------------------------------------------------------------------------------

import json
import resource
from pathlib import Path

from saplock import jitter, logicbench, model, ring, spice, timing

# The detector's zero serves the calibration windows only, so a coarser sweep than its own bench's will do
DETECTOR_SWEEP_PS = [-20, -2, -1, -0.5, 0, 0.5, 1, 2, 20]


# The divider's delay is read at ratio 16, which the model and the calibration windows take. Its count at every
# ratio is the lock bench's, next to the loop that it closes.
DELAY_RATIO = 16

# The specification states jitter at the slow corner, and the estimate costs about two CPU minutes, so it runs there
JITTER_CORNER = "slow"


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
    detector = timed("detector", timing.detector_bench, DETECTOR_SWEEP_PS)
    figures["detector_zero_ps"] = detector["zero_ps"]

    # The detector's flip and window as the lateness of the counted ring edge against the pulse centre. The flip
    # sets the calibration windows' start and the window the loss rule, while the tracking loop's equilibrium rests
    # on the sensor.
    try:
        lateness = model.detector_lateness(detector, pulser, figures["divider_delay_ps"])
    except model.ModelError as error:
        raise spice.SimulationError(f"detector bench at {setup.corner}: {error}") from None
    figures.update(window_late_ps=detector["window_late_ps"], window_early_ps=detector["window_early_ps"],
                   detector_flip_ps=lateness["flip_ps"])

    # phase-domain model fitted to the figures above, then run alone and around the logic
    began = _cpu_seconds()
    parameters = model.fit(tuning, {18: injection}, release, pulser, lateness, setup.corner, setup.params["vdd"],
                           setup.folder)
    path = Path(setup.folder) / f"model_{setup.corner}.json"
    model.save(parameters, path)
    figures.update(band_fit_error_pct=parameters.tuning_error_pct,
                   band_fit_residual_pct=model.tuning_error(parameters, tuning["points"]))
    figures.update(model.tracking_figures(parameters))
    cpu["model"] = _cpu_seconds() - began
    try:
        found = logicbench.figures(Path(setup.folder) / "logic", path)
    except logicbench.LogicBenchError as error:
        raise spice.SimulationError(f"logic around the model: {error}") from None
    cpu["logic"] = found.pop("logic_cpu_s")
    figures.update(found)

    # random jitter, a model estimate from the ring's ISF and .noise at its bias points, with the model's dither
    if setup.corner == JITTER_CORNER:
        dither = {ratio: figures[f"dither_rms_ps_{ratio}"] for ratio in model.RATIOS}
        # A ratio that never locked in the model gives no lock codes, and the ring is then measured where its end
        # periods put the ratio.
        locked = figures["lock_band_18"] >= 0 and figures["lock_fine_18"] >= 0
        codes = {18: (figures["lock_band_18"], figures["lock_fine_18"])} if locked else None
        found = jitter.figures(setup, injection["beta"], dither, codes=codes)
        record = jitter.spectra_record(found, setup.folder, "saplock.blocks.run (python3 -m saplock blocks)")
        (Path(setup.folder) / f"phase_noise_{setup.corner}.json").write_text(json.dumps(record, indent=1) + "\n")
        figures.update({key: value for key, value in found.items()
                        if isinstance(value, (int, float)) and not isinstance(value, bool)})

    figures.update({f"{label}_cpu_s": seconds for label, seconds in cpu.items()})
    return figures


def _cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

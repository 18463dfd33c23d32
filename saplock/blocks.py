# ------------------------------------------------------------------------------
# blocks.py    block benches of one corner
# ------------------------------------------------------------------------------

import json
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from saplock import jitter, logicbench, model, ring, spice, timing, tracking

# The detector's zero serves the calibration windows only, so a coarser sweep than its own bench's will do
DETECTOR_SWEEP_PS = [-20, -2, -1, -0.5, 0, 0.5, 1, 2, 20]


# The divider's delay is read at ratio 16, which the model and the calibration windows take. Its count at every
# ratio is the lock bench's, next to the loop that it closes.
DELAY_RATIO = 16

# Bookkeeping of one ratio's injection, which the per-ratio figures name
RATIO_KEYS = ("inject_ratio", "curve_points", "zero_fill_points", "ratio_cpu_s")

# Chains of codes that the hop runs take at a time, beside the ring's chain. The bench measures each band-bit
# pattern at its two fastest bands (ring.HOP_PATTERN_LEADS); make hops sweeps every band.
HOP_JOBS = 4

# The specification states jitter at the slow corner, and the estimate costs about two CPU minutes, so it runs there
JITTER_CORNER = "slow"


def run(setup):
    figures, cpu = {}, {}

    def timed(label, bench, *args, **options):
        with spice.tally() as spent:
            result = bench(setup, *args, **options)
        cpu[label] = spent.seconds
        return result

    # The block benches run side by side, each in its own simulator slot, once the ring's end periods that
    # they all place their codes from are known. The ring's chain runs the tuning sweep, the lock codes of the
    # measured ratios from it, then the injection at each ratio and the supply and temperature runs.
    ring.ends(setup)
    with ThreadPoolExecutor(max_workers=5) as pool:
        def ring_chain():
            tuning = timed("tuning", ring.tuning, ratios=ring.RATIOS, fine_steps=False)
            codes = timed("codes", ring.ratio_codes, points=tuning["points"])
            # The release and the supply and temperature runs take N = 18, or the highest ratio that a band
            # holds where 18 falls in a gap
            anchor = max(codes)
            drift = pool.submit(timed, "drift", ring.drift, *codes[anchor], anchor * model.F_REF)
            injected = timed("injection", ring.injections, ratios=tuple(sorted(codes)), codes=codes,
                             release_ratio=anchor)
            return tuning, codes, anchor, injected, drift.result()

        started = {
            "pulser": pool.submit(timed, "pulser", timing.pulser_bench),
            "divider": pool.submit(timed, "divider", timing.divider_bench, DELAY_RATIO, outputs=2),
            "detector": pool.submit(timed, "detector", timing.detector_bench, DETECTOR_SWEEP_PS),
            "hops": pool.submit(timed, "hops", ring.hops, jobs=HOP_JOBS),
        }
        tuning, codes, anchor, injected, drift = ring_chain()
        done = {name: job.result() for name, job in started.items()}
    pulser, detector = done["pulser"], done["detector"]
    injection = injected[anchor]

    # ring tuning, injection at each measured ratio and release
    figures.update({key: tuning[key] for key in ("f_high_ghz", "f_low_ghz", "overlap_pct", "band_step_max_pct",
                                                 "fine_lsb_max_pct", "fine_range_steps")})
    save_tuning(tuning["points"], setup.corner, setup.folder)
    figures.update({key: value for key, value in injection.items()
                    if isinstance(value, (int, float)) and key not in RATIO_KEYS})
    figures.update(ring.ratio_figures(injected))
    # A ratio in a gap between two bands has no lock codes and no curve, and the model takes its neighbours'
    figures["ratios_in_gap"] = len(ring.RATIOS) - len(injected)
    release = injection["release"]
    figures.update({key: release[key] for key in ("release_offset_ps", "release_delay_ps", "edges_before_release",
                                                  "edges_after_arm_low", "ring_power_mw")})

    # band hops with learned codes against half the smallest hold range of the measured ratios
    hops = done["hops"]
    try:
        limit = ring.hop_limit({n: ratio["hold_range_peak_pct"] for n, ratio in injected.items()})
    except ValueError as error:
        raise spice.SimulationError(f"band hops at {setup.corner}: {error}") from None
    figures.update({key: hops[key] for key in ("hop_max_pct", "hop_worst_band", "hop_worst_up", "hops_measured",
                                               "hop_first_max_pct")})
    figures.update(hop_limit_pct=limit, hop_hold_ratio=hops["hop_max_pct"] / limit)

    # supply pushing and temperature coefficient at the anchor's lock codes, and what the hold range covers
    figures.update(pushing_pct_per_mv=drift["pushing_pct_per_mv"], tempco_pct_per_c=drift["tempco_pct_per_c"])
    figures.update(ring.hold_equivalents(injection["hold_range_peak_pct"], drift["pushing_pct_per_mv"],
                                         drift["tempco_pct_per_c"]))

    # reference path, divider and detector
    figures.update({key: pulser[key] for key in ("pulse_width_ps", "pulse_centre_ps", "refd_delay_ps",
                                                 "rel_width_ps")})
    figures["divider_delay_ps"] = done["divider"]["delay_ps"]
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

    # phase-domain model fitted to the figures above, with the correction curve of each measured ratio
    began = _cpu_seconds()
    parameters = model.fit(tuning, injected, release, pulser, lateness, setup.corner, setup.params["vdd"],
                           setup.folder)
    path = Path(setup.folder) / f"model_{setup.corner}.json"
    model.save(parameters, path)
    figures.update(band_fit_error_pct=parameters.tuning_error_pct,
                   band_fit_residual_pct=model.tuning_error(parameters, tuning["points"]))
    linear = model.tracking_figures(parameters)
    figures.update(linear)
    figures.update(model.pull_in_figures(parameters))
    cpu["model"] = _cpu_seconds() - began

    # the logic around the model
    try:
        found = logicbench.figures(Path(setup.folder) / "logic", path)
    except logicbench.LogicBenchError as error:
        raise spice.SimulationError(f"logic around the model: {error}") from None
    cpu["logic"] = found.pop("logic_cpu_s")
    figures.update(found)

    # random jitter, a model estimate from the ring's ISF and .noise at its bias points at the anchor's lock
    # codes, with beta of every ratio and the model's dither
    if setup.base == JITTER_CORNER:
        dither = {ratio: figures[f"dither_rms_ps_{ratio}"] for ratio in model.RATIOS}
        # beta of every ratio as the model takes it, so that a ratio left out in a band gap takes its neighbours'
        beta = {ratio: parameters.beta(ratio) for ratio in model.RATIOS}
        found = timed("jitter", jitter.figures, beta, dither, codes={anchor: codes[anchor]}, measured=(anchor,))
        record = jitter.spectra_record(found, setup.folder, "saplock.blocks.run (python3 -m saplock blocks)")
        (Path(setup.folder) / f"phase_noise_{setup.corner}.json").write_text(json.dumps(record, indent=1) + "\n")
        # The estimate's ring power is the free-running ring's at the jitter code, not the release bench's
        found["jitter_ring_power_mw"] = found.pop("ring_power_mw")
        figures.update({key: value for key, value in found.items()
                        if isinstance(value, (int, float)) and not isinstance(value, bool)})

    # tracking bandwidth from the model's response to a step of the ring's period, with the ring's walk over a
    # reference cycle from the jitter estimate where it runs. Elsewhere the walk is left out, which gives the
    # fastest response and so the largest bandwidth against the row's maximum.
    noise = figures["jitter_within_cycle_ps"] * 1e-12 if setup.base == JITTER_CORNER else 0.0
    began = _cpu_seconds()
    # A loop whose response never settles tracks nothing, and is given half the reference rate as for a loop
    # with no dither, which no limit passes, rather than stopping the bench.
    try:
        figures.update(tracking.figures(parameters, noise, linear=linear))
        figures["tracking_settled"] = 1
    except tracking.TrackingError as error:
        print(f"# tracking response at {setup.corner}: {error}", flush=True)
        figures.update(tracking_bw_mhz=model.F_REF / 2 * 1e-6, tracking_settled=0,
                       tracking_bw_linear_mhz=linear["tracking_bw_mhz"])
    cpu["tracking"] = _cpu_seconds() - began

    figures.update({f"{label}_cpu_s": seconds for label, seconds in cpu.items()})
    return figures


def save_tuning(points, corner, folder):
    """tuning_CORNER.json in folder, the measured (band, fine, Hz) points of the tuning sweep for the plots."""
    record = {
        "generator": model.GENERATOR,
        "run": str(folder),
        "kind": "free-running ring on transistors, ngspice tuning sweep",
        "corner": corner,
        "columns": ["band", "fine", "hz"],
        "points": [[int(band), int(fine), float(hz)] for band, fine, hz in points],
    }
    path = Path(folder) / f"tuning_{corner}.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def _cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

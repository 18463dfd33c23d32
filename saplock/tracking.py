# ------------------------------------------------------------------------------
# tracking.py    tracking bandwidth from the model's step response
# ------------------------------------------------------------------------------

import math

import numpy as np

from saplock import model

STEP_LSB = 0.5               # ring period step, in fine LSBs at the lock codes
# The sensor's hold band makes the dither a slow cycle over 3 to 6 codes, in which the mean response to a step of
# half an LSB settles at most ratios but not at all. A response that does not settle is read again at the next
# step of the ladder. The loop slews one LSB in 32 decisions, so the smallest step that settles reads the
# shortest time and the largest bandwidth.
STEP_LADDER = (0.5, 1.0, 2.0)
RUNS = 48                    # ring offsets spread over one fine LSB, one noise seed each
SETTLE = 512                 # cycles from the lock codes to the first step
WINDOW = 1920                # cycles each step is held and read, several cycles of the slowest dither
STAGGER = 7                  # cycles between the first steps of successive runs, 329 over 48 runs
STEPS = 8                    # steps a run, rising and falling alternately
LEVEL = 1 - math.exp(-1)
SETTLED = 0.15               # largest distance of the response's last quarter from 1


class TrackingError(ValueError):
    """A tracking response that gives no bandwidth."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise TrackingError(f"{name} must be an integer of at least {least}, not {value!r}")
    return int(value)


def _number(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TrackingError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise TrackingError(f"{name} = {value!r} is outside {low:.4g} to {high:.4g}")
    return float(value)


def _ratio(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or int(value) not in model.RATIOS:
        raise TrackingError(f"ratio {value!r} is not one of {model.RATIOS.start} to {model.RATIOS.stop - 1}")
    return int(value)


# ------------------------------------------------------------------------------
# Step response at one ratio
# ------------------------------------------------------------------------------

def crossing(response, level=LEVEL):
    """First time (cycles, linear between cycles) at which response reaches level, or None."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 2 or not np.all(np.isfinite(response)):
        raise TrackingError("a response must be a finite sequence of at least two values")
    above = np.flatnonzero(response >= level)
    if above.size == 0:
        return None
    k = int(above[0])
    if k == 0:
        return 0.0
    return k - 1 + (level - response[k - 1]) / (response[k] - response[k - 1])


def bandwidth(tau, f_ref=model.F_REF):
    """-3 dB frequency (Hz) of a first-order loop whose 63 % time is tau reference cycles."""
    # A first-order loop steps as 1 - exp(-t / tau) and has its -3 dB point at 1 / (2 pi tau).
    return f_ref / (2 * math.pi * tau)


def accumulator(found, fine, frac):
    """The tracking accumulator per cycle, in fine LSBs, rebuilt from the run's decisions."""
    # The integrator steps once a cycle from the decision of the pulse before, from cycle 1 on. The rebuilt
    # accumulator must give the run's own fine codes, so a change of the integrator's timing or a code that
    # reached its end stops here rather than giving a figure.
    moves = np.where(np.asarray(found["late"]) == 1, -1, 1)
    total = (fine << frac) + (1 << (frac - 1)) + np.concatenate([[0], np.cumsum(moves)[:-1]])
    codes = np.asarray(found["codes"])
    if total.shape != codes.shape or np.any(total >> frac != codes):
        first = int(np.flatnonzero(total >> frac != codes)[0]) if total.shape == codes.shape else 0
        raise TrackingError(f"the run's fine codes do not follow its decisions from cycle {first} "
                            f"(code {codes[first] if codes.size else None}), so the accumulator is unknown")
    return total / 2**frac


def worst_sign(taus):
    """The step sign ("plus" or "minus") of the shorter 63 % time, that is the larger bandwidth; plus on a tie."""
    if set(taus) != {"plus", "minus"}:
        raise TrackingError(f"63 % times are needed for the plus and minus steps, not {sorted(taus)}")
    for label, tau in taus.items():
        if isinstance(tau, bool) or not isinstance(tau, (int, float, np.floating)) or not 0 < tau < math.inf:
            raise TrackingError(f"the 63 % time of the {label} step is {tau!r}")
    return "minus" if taus["minus"] < taus["plus"] else "plus"


def step_response(parameters, ratio, noise_rms=0.0, step_lsb=STEP_LSB, runs=RUNS, settle=SETTLE, window=WINDOW,
                  steps=STEPS, frac=model.FRAC):
    """63 % time (reference cycles) and bandwidth of the tracking loop at one ratio for a ring period step of
    step_lsb fine LSBs, either sign, with a random walk of noise_rms (s) a cycle on the ring.

    The ring is stepped through the reference: a ring period longer by d
    moves the ring's edge later against the reference by ratio * d every
    cycle, which is a reference step of -ratio * d taken before every pulse.
    The loop's period, and with it the correction in seconds and the fine
    step, then stays at the unstepped period, which d changes by about 1e-4.
    The loop's output is read as the tracking accumulator (the fine code with
    its fraction), whose settled change is the step in fine LSBs. The fine
    code alone toggles between two codes in the dither and moves by whole
    LSBs, so its mean over the runs still carries the dither's phase.
    """
    ratio = _ratio(ratio)
    noise_rms = _number(noise_rms, "noise_rms", 0.0, 20e-12)
    step_lsb = _number(step_lsb, "step_lsb", 0.05, 4.0)
    runs = _count(runs, "runs", 2)
    settle = _count(settle, "settle", 16)
    window = _count(window, "window", 16)
    steps = _count(steps, "steps", 2)
    frac = _count(frac, "frac", 1)
    if runs % 2 or steps % 2:
        raise TrackingError(f"runs ({runs}) and steps ({steps}) must be even")

    band, fine = model.lock_codes(parameters, ratio)
    if not 0 < fine < model.FINE_TOP:
        raise TrackingError(f"the lock code at ratio {ratio} is fine {fine}, at the end of its range")
    period = parameters.period(band, fine)
    lsb = (parameters.period(band, fine + 1) - parameters.period(band, fine - 1)) / 2

    # Step pattern: held windows of +d and of none in turn. Each run sets the ring a share of one fine LSB slow,
    # evenly spread over the runs, so that the lock point's place between two codes is averaged as on silicon.
    # A ring settled under +d is then the same set of runs as one settled under none, because +d moves the
    # shares onto each other (exactly so when the step is a whole number of their spacing, as half an LSB over an
    # even count is), so the falling steps serve as the negative steps.
    # Each run starts its steps a different number of cycles after the lock codes, spread over the slowest dither
    # cycle, so that the steps meet the dither at every phase rather than at the one a noiseless start gives.
    base = window // 4
    responses = {+1: [], -1: []}
    for run in range(runs):
        start = settle + run * STAGGER
        onsets = [start + k * window for k in range(steps)]
        pattern = {cycle: -ratio * step_lsb * lsb for k, onset in enumerate(onsets) if k % 2 == 0
                   for cycle in range(onset, onset + window)}
        scale = 1 + (run + 0.5) / runs * lsb / period
        found = model.run(parameters, ratio, band, fine, start + steps * window, steps=pattern, noise_rms=noise_rms,
                          seed=model.SEED + run, scale=scale, frac=frac)
        total = accumulator(found, fine, frac)
        for k, onset in enumerate(onsets):
            sign = +1 if k % 2 == 0 else -1
            before = float(np.mean(total[onset - base:onset]))
            # a slower ring is corrected by a lower code
            responses[sign].append((before - total[onset:onset + window]) / (sign * step_lsb))

    result = {"ratio": ratio, "band": band, "fine": fine, "noise_rms": noise_rms, "step_lsb": step_lsb}
    for sign, label in ((+1, "plus"), (-1, "minus")):
        mean = np.mean(responses[sign], axis=0)
        tau = crossing(mean)
        if tau is None:
            raise TrackingError(f"ratio {ratio}: the response to a {sign * step_lsb:+g} LSB step reaches "
                                f"{np.max(mean):.2f} of the step in {window} cycles, never {LEVEL:.2f}")
        if tau <= 0:
            raise TrackingError(f"ratio {ratio}: the response to a {sign * step_lsb:+g} LSB step is already at "
                                f"{mean[0]:.2f} on the step's own cycle")
        tail = float(np.mean(mean[-base:]))
        if abs(tail - 1) > SETTLED:
            raise TrackingError(f"ratio {ratio}: the response to a {sign * step_lsb:+g} LSB step ends at "
                                f"{tail:.2f} of the step after {window} cycles, not settled")
        result[label] = {"tau_cycles": float(tau), "bandwidth": bandwidth(tau), "settled": tail,
                         "response": mean}
    worst = worst_sign({label: result[label]["tau_cycles"] for label in ("plus", "minus")})
    result.update(worst=worst, tau_cycles=result[worst]["tau_cycles"], bandwidth=result[worst]["bandwidth"])
    return result


def ladder_response(parameters, ratio, noise_rms=0.0, ladder=STEP_LADDER, **options):
    """step_response at the smallest step of the ladder whose response settles, which gives the largest
    bandwidth that the loop shows. TrackingError from the last step when none settles."""
    if not ladder:
        raise TrackingError("the step ladder is empty")
    for step_lsb in ladder:
        try:
            return step_response(parameters, ratio, noise_rms, step_lsb=step_lsb, **options)
        except TrackingError as error:
            if step_lsb == ladder[-1] or not any(text in str(error) for text in ("not settled", "never", "already")):
                raise


# ------------------------------------------------------------------------------
# Worst over the ratios
# ------------------------------------------------------------------------------

def worst_ratio(bandwidths):
    """The largest bandwidth of a {ratio: Hz} table and its ratio; the higher ratio on a tie."""
    if not bandwidths:
        raise TrackingError("no ratio to take the worst of")
    for ratio, value in bandwidths.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not value > 0 \
                or not math.isfinite(value):
            raise TrackingError(f"the bandwidth at ratio {ratio} is {value!r}")
    ratio = max(bandwidths, key=lambda n: (bandwidths[n], n))
    return bandwidths[ratio], ratio


def figures(parameters, noise_rms=0.0, ratios=model.RATIOS, linear=None, **options):
    """Tracking bandwidth (MHz) from the step response, worst over the ratios and both step signs, with the
    linearised figure beside it. linear is model.tracking_figures(parameters) if already at hand."""
    ratios = [_ratio(n) for n in ratios]
    if not ratios:
        raise TrackingError("no ratio to run")
    found, bandwidths = {}, {}
    for n in ratios:
        response = ladder_response(parameters, n, noise_rms, **options)
        bandwidths[n] = response["bandwidth"]
        found[f"tracking_step_lsb_{n}"] = response["step_lsb"]
        found[f"tracking_bw_mhz_{n}"] = response["bandwidth"] * 1e-6
        found[f"tracking_tau_cycles_{n}"] = response["tau_cycles"]
        found[f"tracking_tau_plus_cycles_{n}"] = response["plus"]["tau_cycles"]
        found[f"tracking_tau_minus_cycles_{n}"] = response["minus"]["tau_cycles"]
    worst, ratio = worst_ratio(bandwidths)

    if linear is None:
        linear = model.tracking_figures(parameters, ratios)
    for key in ["tracking_bw_mhz", "tracking_bw_ratio"] + [f"tracking_bw_mhz_{n}" for n in ratios]:
        if key not in linear:
            raise TrackingError(f"the linearised figures give no {key}")
    summary = {
        "tracking_bw_mhz": worst * 1e-6,
        "tracking_bw_ratio": ratio,
        "tracking_tau_cycles": found[f"tracking_tau_cycles_{ratio}"],
        "tracking_noise_ps": float(noise_rms) * 1e12,
        "tracking_bw_linear_mhz": linear["tracking_bw_mhz"],
        "tracking_bw_linear_ratio": linear["tracking_bw_ratio"],
    }
    for n in ratios:
        found[f"tracking_bw_linear_mhz_{n}"] = linear[f"tracking_bw_mhz_{n}"]
    return {**summary, **found}

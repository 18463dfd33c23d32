# ------------------------------------------------------------------------------
# measure.py    figures from simulated waveforms and edge times
# ------------------------------------------------------------------------------

import math

import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _edges(edges):
    edges = _vector(edges, "edges")
    if edges.size and np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be strictly increasing")
    return edges


def number(value, name):
    """value as a finite float, or ValueError naming it."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def reading(value, name):
    """A figure read from a bench as a finite float; a bool, a string or None is refused, not converted."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    return number(value, name)


def _positive(value, name):
    value = number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def _count(value, name, least=1):
    try:
        whole = float(value).is_integer() and not isinstance(value, bool)
    except (TypeError, ValueError):
        whole = False
    if not whole or int(value) < least:
        raise ValueError(f"{name} must be an integer of at least {least}, not {value!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times (s) at which value crosses level upward ("rise") or downward ("fall")."""
    time, value = _vector(time, "time"), _vector(value, "value")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points and value {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least 2 points")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time is not increasing")
    level = number(level, "level")

    # A sample exactly at the level counts as high, so rises and falls alternate
    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    before, after = value[index], value[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def frequency(edges, start=None, stop=None):
    """Mean frequency (Hz) of the edges inside [start, stop], from a least-squares fit of time against index."""
    edges = _edges(edges)
    keep = np.ones(edges.size, dtype=bool)
    if start is not None:
        keep &= edges >= number(start, "start")
    if stop is not None:
        keep &= edges <= number(stop, "stop")
    inside = edges[keep]
    if inside.size < 3:
        raise ValueError(f"{inside.size} edges in the window, at least 3 are needed")

    # A lost or extra edge would pass as a small frequency error, so it is refused
    intervals = np.diff(inside)
    typical = np.median(intervals)
    if np.any(intervals < 0.5 * typical) or np.any(intervals > 1.5 * typical):
        raise ValueError("edge intervals vary by more than half a period, an edge is missing or extra")

    index = np.arange(inside.size) - (inside.size - 1) / 2
    offset = inside - inside.mean()
    period = np.sum(index * offset) / np.sum(index * index)
    return 1.0 / period


# ------------------------------------------------------------------------------
# Phase error against the reference grid
# ------------------------------------------------------------------------------

def _grid(edges, f_ref, ratio, t_ref0):
    edges = _edges(edges)
    if edges.size == 0:
        raise ValueError("no edges")
    f_ref = _positive(f_ref, "f_ref")
    ratio = _count(ratio, "ratio")
    t_ref0 = number(t_ref0, "t_ref0")

    period = 1.0 / (ratio * f_ref)
    slots = np.rint((edges - t_ref0) / period)
    steps = np.diff(slots)
    if np.any(steps == 0):
        first = int(np.flatnonzero(steps == 0)[0])
        raise ValueError(f"edges at {edges[first]:.6g} s and {edges[first + 1]:.6g} s fall on one grid point, "
                         "a cycle slipped or an edge is extra")
    if np.any(steps > 1):
        first = int(np.flatnonzero(steps > 1)[0])
        raise ValueError(f"no edge on the grid after {edges[first]:.6g} s, a cycle slipped or an edge is missing")
    return edges, edges - t_ref0 - slots * period, ratio


def time_interval_error(edges, f_ref, ratio, t_ref0):
    """TIE (s) of each edge against t_ref0 + k/(ratio*f_ref), positive when the edge is late."""
    return _grid(edges, f_ref, ratio, t_ref0)[1]


def _window(edges, f_ref, ratio, t_ref0, final_cycles, extra=0):
    edges, tie, ratio = _grid(edges, f_ref, ratio, t_ref0)
    final = _count(final_cycles, "final_cycles") * ratio
    if edges.size < final + extra:
        raise ValueError(f"{edges.size} edges, at least {final + extra} are needed")
    return edges, tie - tie[-final:].mean(), ratio, final


def phase_error(edges, f_ref, ratio, t_ref0, final_cycles=10):
    """Edge times and their TIE less its mean over the last final_cycles reference periods (s)."""
    edges, errors, _, _ = _window(edges, f_ref, ratio, t_ref0, final_cycles)
    return edges, errors


def peak_error(edges, f_ref, ratio, t_ref0, final_cycles=10):
    """Largest |phase error| (s) over the last final_cycles reference periods."""
    _, errors, _, final = _window(edges, f_ref, ratio, t_ref0, final_cycles)
    return float(np.max(np.abs(errors[-final:])))


def initial_error(edges, f_ref, ratio, t_ref0, final_cycles=10):
    """Largest |phase error| (s) over the first reference period of the edges."""
    _, errors, ratio, _ = _window(edges, f_ref, ratio, t_ref0, final_cycles, extra=_count(ratio, "ratio"))
    return float(np.max(np.abs(errors[:ratio])))


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def spur_dbc(edges, f_ref, ratio):
    """Reference spur (dBc) = 20 log10(2 pi f_out |X| / 2), X = (2 / M) sum x_k exp(-j 2 pi k / ratio) over M edges."""
    edges = _edges(edges)
    f_ref = _positive(f_ref, "f_ref")
    ratio = _count(ratio, "ratio", least=3)
    periods = edges.size // ratio
    if periods < 2:
        raise ValueError(f"{edges.size} edges hold fewer than 2 whole reference periods")

    # Leftover edges are dropped from the start, where the run is least settled
    used = edges[edges.size - periods * ratio:]
    period = 1.0 / (ratio * f_ref)
    intervals = np.diff(used)
    if np.any(intervals < 0.5 * period) or np.any(intervals > 1.5 * period):
        raise ValueError("an edge interval is off the output period by more than half, an edge is missing or extra")

    index = np.arange(used.size)
    tie = used - used[0] - index * period
    tie -= np.polyval(np.polyfit(index, tie, 1), index)

    component = 2.0 / used.size * np.sum(tie * np.exp(-2j * np.pi * index / ratio))
    modulation = 2 * np.pi * ratio * f_ref * abs(component)
    if modulation == 0:
        return float("-inf")
    return 20 * math.log10(modulation / 2)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power(time, current, vdd, start, stop):
    """Mean supply power (W) over [start, stop] from a source current that is negative when it delivers."""
    time, current = _vector(time, "time"), _vector(current, "current")
    if time.size != current.size:
        raise ValueError(f"time has {time.size} points and current {current.size}")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must hold at least 2 points and not decrease")
    vdd = _positive(vdd, "vdd")
    start, stop = number(start, "start"), number(stop, "stop")
    if not start < stop:
        raise ValueError(f"the window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window [{start}, {stop}] lies outside the waveform [{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    currents = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    watts = -vdd * charge / (stop - start)
    if watts <= 0:
        raise ValueError(f"the supply absorbs {-watts:.4g} W on average, check the sign of the current")
    return float(watts)


# ------------------------------------------------------------------------------
# Small helpers
# ------------------------------------------------------------------------------

def worst(values, bigger_is_worse=True):
    """The worst value and its index, the first one on a tie."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("worst needs a non-empty list of numbers")
    if np.any(np.isnan(array)):
        raise ValueError("a value is NaN")
    index = int(np.argmax(array) if bigger_is_worse else np.argmin(array))
    return float(array[index]), index


def hold_range(beta, ratio):
    """Injection hold range as a fraction of the output frequency, beta / (2 pi ratio)."""
    beta = _positive(beta, "beta")
    if beta > 1:
        raise ValueError(f"beta is a share of the phase error and cannot exceed 1, not {beta}")
    return beta / (2 * math.pi * _positive(ratio, "ratio"))

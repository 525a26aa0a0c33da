"""Pulse measurements on sampled waveforms."""

import numpy as np


class MeasureError(Exception):
    """A measurement that has no answer on the waveform it was given."""


def _window(t, v, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g}")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three samples from {start:.4g} to {stop:.4g}")
    return t[keep], v[keep]


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(t, clk, vdd, rising=True):
    """CLK edges at the mid-level."""
    return crossings(t, clk, vdd / 2, rising)


def peaks(t, v, start, stop):
    """Times and magnitudes of the half-cycle extrema of a carrier, by parabolic fit."""
    t, v = _window(t, v, start, stop)
    magnitude = np.abs(v)
    inner = (magnitude[1:-1] >= magnitude[:-2]) & (magnitude[1:-1] > magnitude[2:])
    index = np.nonzero(inner)[0] + 1
    times, values = [], []
    for k in index:
        # vertex of the parabola through three samples
        x = t[k - 1:k + 2]
        y = magnitude[k - 1:k + 2]
        denominator = (x[0] - x[1]) * (x[0] - x[2]) * (x[1] - x[2])
        a = (x[2] * (y[1] - y[0]) + x[1] * (y[0] - y[2]) + x[0] * (y[2] - y[1])) / denominator
        b = (x[2] ** 2 * (y[0] - y[1]) + x[1] ** 2 * (y[2] - y[0]) + x[0] ** 2 * (y[1] - y[2])) / denominator
        if a < 0:
            vertex = -b / (2 * a)
            if x[0] <= vertex <= x[2]:
                times.append(vertex)
                values.append(a * vertex ** 2 + b * vertex + (y[0] - a * x[0] ** 2 - b * x[0]))
                continue
        times.append(t[k])
        values.append(magnitude[k])
    return np.array(times), np.array(values)


def steady_amplitude(t, v, start, stop):
    """Mean half-cycle peak of a settled carrier."""
    _, values = peaks(t, v, start, stop)
    if len(values) < 4:
        raise MeasureError("no settled carrier in the window")
    return float(np.mean(values))


def startup_time(t, v, edge, fall, steady, fraction=0.9):
    """Time from the edge after which the envelope stays above fraction of steady until fall.

    Returns None for a carrier that never gets there (not started).
    """
    if steady <= 0:
        raise MeasureError("steady amplitude must be positive")
    times, values = peaks(t, v, edge, fall)
    threshold = fraction * steady
    if len(values) == 0 or values[-1] < threshold:
        return None
    below = np.nonzero(values < threshold)[0]
    if len(below) == 0:
        # above from the first peak on: count from that peak
        return float(times[0] - edge)
    last = below[-1]
    # interpolate the envelope between the last low peak and the next one
    t0, t1 = times[last], times[last + 1]
    y0, y1 = values[last], values[last + 1]
    crossing = t0 + (threshold - y0) * (t1 - t0) / (y1 - y0)
    return float(crossing - edge)


def frequency(t, v, start, stop):
    """Mean carrier frequency from rising zero crossings."""
    t, v = _window(t, v, start, stop)
    times = crossings(t, v, 0.0)
    if len(times) < 3:
        raise MeasureError("fewer than three zero crossings")
    return float((len(times) - 1) / (times[-1] - times[0]))


def peak_to_peak(t, v, start, stop):
    _, v = _window(t, v, start, stop)
    return float(np.max(v) - np.min(v))


def first_rising_crossing(t, v, after):
    """Time of the first rising zero crossing after a given instant."""
    keep = t >= after
    times = crossings(t[keep], v[keep], 0.0)
    if len(times) == 0:
        raise MeasureError(f"no rising zero crossing after {after:.4g}")
    return float(times[0])


def phase_spread(phases_deg):
    """Smallest arc, in degrees, that holds every phase."""
    if len(phases_deg) < 2:
        raise MeasureError("a spread needs two phases at least")
    angles = np.sort(np.mod(np.asarray(phases_deg, dtype=float), 360.0))
    gaps = np.diff(np.concatenate([angles, [angles[0] + 360.0]]))
    return float(360.0 - np.max(gaps))


def largest_phase_change(phases_deg):
    """Largest change, in degrees, from one pulse to the next, taken the short way round."""
    if len(phases_deg) < 2:
        raise MeasureError("a change needs two phases at least")
    steps = np.diff(np.asarray(phases_deg, dtype=float))
    return float(np.max(np.abs((steps + 180.0) % 360.0 - 180.0)))


def max_step(t, start, stop):
    """Largest simulator time step from start to stop."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no time steps in the window")
    return float(np.max(np.diff(t[keep])))


def half_maximum_width(t, v, start, stop):
    """Width at half maximum of a carrier pulse's envelope."""
    rise, fall = half_maximum_span(t, v, start, stop)
    return fall - rise


def half_maximum_span(t, v, start, stop):
    """Times at which a carrier pulse's envelope rises through and falls back below half maximum."""
    times, values = peaks(t, v, start, stop)
    if len(values) < 3:
        raise MeasureError("no pulse in the window")
    half = values.max() / 2
    above = np.nonzero(values >= half)[0]
    first, last = above[0], above[-1]
    if first == 0 or last == len(values) - 1:
        raise MeasureError("the pulse is not inside the window")
    rise = np.interp(half, [values[first - 1], values[first]], [times[first - 1], times[first]])
    fall = np.interp(half, [values[last + 1], values[last]], [times[last + 1], times[last]])
    return float(rise), float(fall)


def is_good_pulse(vpp, freq, min_vpp=0.150, band=(22.5e9, 26.5e9)):
    """A pulse with enough amplitude at the load and a carrier in band."""
    return vpp >= min_vpp and band[0] <= freq <= band[1]

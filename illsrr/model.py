"""Start-up, phase spread and spectrum of the pulsed oscillator.

The start-up follows the van der Pol equation of the quadrature pulse generator paper
(El-Gabaly and Saavedra, IEEE Transactions on Circuits and Systems I, 2011, Section II-A):

    v'' + eps w0 (v^2 / v0^2 - 1) v' + w0^2 v = 0,   eps w0 = w0 (A - 1) / Q        (1)

where 2 v0 is the limit amplitude, Q the tank's quality factor and A = gm R_P its loop gain.
Its envelope from an initial amplitude v(0) has the closed form

    a(t) = 2 v0 / sqrt(1 + ((2 v0 / v(0))^2 - 1) exp(-eps w0 t))                     (2)
"""

import math

import numpy as np

from illsrr import measure


class ModelError(Exception):
    """Parameters that the model cannot use."""


def _positive(**values):
    for name, value in values.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be a positive number, not {value}")


# tank and loop

def resonance(frequency, admittance):
    """Resonance, conductance and capacitance of a parallel tank from its admittance.

    The resonance is where the susceptance rises through zero, and C is half the slope of
    the susceptance against angular frequency there.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or len(frequency) != len(admittance):
        raise ModelError("an admittance needs three or more points on one frequency axis")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise ModelError("the admittance has values that are not finite")
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) != 1:
        raise ModelError(f"{len(rising)} resonances in the sweep instead of one")
    k = rising[0]
    f0 = frequency[k] - susceptance[k] * (frequency[k + 1] - frequency[k]) / (susceptance[k + 1] - susceptance[k])
    conductance = float(np.interp(f0, frequency, admittance.real))
    slope = (susceptance[k + 1] - susceptance[k]) / (2 * math.pi * (frequency[k + 1] - frequency[k]))
    return float(f0), conductance, float(slope / 2)


def tank_q(f0, conductance, capacitance):
    """Q = R_P w0 C of a tank that loses energy."""
    _positive(f0=f0, conductance=conductance, capacitance=capacitance)
    return 2 * math.pi * f0 * capacitance / conductance


def loop_gain(q, f0, net_conductance, capacitance):
    """A = gm R_P, from the net conductance -(gm - 1/R_P) of the running tank and its Q."""
    _positive(q=q, f0=f0, capacitance=capacitance)
    return 1 + q * (-net_conductance) / (2 * math.pi * f0 * capacitance)


def growth_rate(q, gain, f0):
    """eps w0 = w0 (A - 1) / Q, in 1/s."""
    _positive(q=q, f0=f0)
    return 2 * math.pi * f0 * (gain - 1) / q


# start-up

def envelope(t, initial, limit, rate):
    """Closed form (2) of the van der Pol envelope."""
    _positive(initial=initial, limit=limit)
    ratio = limit / initial
    return limit / np.sqrt(1 + (ratio ** 2 - 1) * np.exp(-rate * np.asarray(t, dtype=float)))


def settling_time(initial, limit, level, rate):
    """Time for envelope (2) to reach level; (3) of the paper is its form for level 0.9 limit."""
    _positive(initial=initial, limit=limit, level=level, rate=rate)
    if not initial < level < limit:
        raise ModelError("the level must lie between the initial amplitude and the limit")
    return math.log(((limit / initial) ** 2 - 1) / ((limit / level) ** 2 - 1)) / rate


def van_der_pol(stop, initial, limit, q, gain, f0, steps_per_period=200):
    """Integrate (1) by fourth-order Runge-Kutta from v = v(0), v' = 0."""
    _positive(stop=stop, initial=initial, limit=limit, q=q, f0=f0)
    omega = 2 * math.pi * f0
    rate = growth_rate(q, gain, f0)
    half = limit / 2
    step = 1 / (f0 * steps_per_period)
    count = int(math.ceil(stop / step))

    def slope(state):
        v, dv = state
        return np.array([dv, -rate * ((v / half) ** 2 - 1) * dv - omega ** 2 * v])

    t = np.arange(count + 1) * step
    v = np.empty(count + 1)
    state = np.array([initial, 0.0])
    v[0] = initial
    for k in range(count):
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        v[k + 1] = state[0]
    return t, v


def startup(start, initial, limit, steady, q, gain, f0, stop=1e-9):
    """Start-up time from the CLK edge: the integrated carrier measured as the transistors' is.

    start is the edge-to-start delay, steady the long-gate amplitude whose 90% counts.
    Returns the time and the waveform, or None for a carrier that never gets there.
    """
    t, v = van_der_pol(stop, initial, limit, q, gain, f0)
    time = measure.startup_time(t, v, 0.0, t[-1], steady)
    return (None if time is None else start + time), (t + start, v)


# phase spread

def noise_phase(noise_rms, initial):
    """RMS phase, in radians, that tank noise leaves on the carrier that the injection started.

    Noise integrated by the growing tank adds a quadrature part of v_n rms to the injected
    phasor of amplitude v(0), where v_n is the tank's integrated noise voltage.
    """
    _positive(initial=initial)
    if noise_rms is None or not np.isfinite(noise_rms) or noise_rms < 0:
        raise ModelError(f"noise must be zero or more, not {noise_rms}")
    return noise_rms / initial


def jitter_phase(jitter_rms, f0):
    """RMS carrier phase, in radians, from RMS timing jitter of the CLK edge."""
    _positive(f0=f0)
    if jitter_rms < 0:
        raise ModelError("jitter must be zero or more")
    return 2 * math.pi * f0 * jitter_rms


def integrated_noise(frequency, density):
    """RMS voltage of a noise density in V/sqrt(Hz) over its frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise ModelError("a noise spectrum needs two or more points on one axis")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise spectrum is garbled")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)))


# spectrum

def spectrum(t, pulse, resolution=10e6):
    """Power spectrum of one pulse, zero-padded to the given resolution; the envelope of a train's lines."""
    t = np.asarray(t, dtype=float)
    step = t[1] - t[0]
    if len(t) < 8 or np.any(np.abs(np.diff(t) - step) > 1e-3 * step):
        raise ModelError("a spectrum needs a uniform time axis")
    size = int(2 ** math.ceil(math.log2(1 / (resolution * step))))
    values = np.fft.rfft(pulse, size) * step
    return np.fft.rfftfreq(size, step), np.abs(values) ** 2


def band(frequency, power, level_db=-10.0):
    """Lower and upper edge of the band about the peak where the power stays above level_db."""
    power = np.asarray(power, dtype=float)
    if len(power) < 3 or not np.all(np.isfinite(power)) or power.max() <= 0:
        raise ModelError("the spectrum is empty or garbled")
    peak = int(np.argmax(power))
    level = power[peak] * 10 ** (level_db / 10)
    low = peak
    while low > 0 and power[low - 1] >= level:
        low -= 1
    high = peak
    while high < len(power) - 1 and power[high + 1] >= level:
        high += 1
    if low == 0 or high == len(power) - 1:
        raise ModelError("the band reaches the end of the spectrum")
    lower = np.interp(level, [power[low - 1], power[low]], [frequency[low - 1], frequency[low]])
    upper = np.interp(level, [power[high + 1], power[high]], [frequency[high + 1], frequency[high]])
    return float(lower), float(upper)

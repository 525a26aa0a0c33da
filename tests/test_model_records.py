"""Long model records on known cases."""

import math

import numpy as np
import pytest

from illsrr import model, model_records

F0 = 24e9
ARGS = dict(start=0.2e-9, initial=0.05, limit=2.0, q=10.0, gain=2.0, f0=F0, delay=0.5e-9)


def rms(phases):
    return float(np.std((phases - np.median(phases) + 180.0) % 360.0 - 180.0))


def test_pulses_without_noise_share_one_phase():
    phases = model_records.noisy_pulses(32, noise_rms=0.0, **ARGS)
    assert np.ptp(phases) < 1e-6


def test_phase_rms_matches_noise_over_injected_voltage():
    # far below the limit the tank is linear, so the estimate v_n / v(0) holds
    phases = model_records.noisy_pulses(2000, noise_rms=1e-3, **ARGS)
    expected = math.degrees(model.noise_phase(1e-3, ARGS["initial"]))
    assert rms(phases) == pytest.approx(expected, rel=0.15)


def test_phase_rms_doubles_with_the_noise():
    low = rms(model_records.noisy_pulses(2000, noise_rms=0.5e-3, **ARGS))
    high = rms(model_records.noisy_pulses(2000, noise_rms=1e-3, **ARGS))
    assert high / low == pytest.approx(2.0, rel=0.1)


def test_group_spreads_take_consecutive_runs():
    phases = np.concatenate([np.zeros(16), np.linspace(0, 3, 16)])
    assert model_records.group_spreads(phases) == pytest.approx([0.0, 3.0])
    assert model_records.group_spreads(phases[::-1]) == pytest.approx([3.0, 0.0])
    with pytest.raises(model.ModelError):
        model_records.group_spreads(np.zeros(15))


def test_train_spectrum_has_lines_at_the_pulse_rate():
    step, period = 1e-12, 2e-9
    t = np.arange(0, 1e-9, step)
    pulse = np.exp(-((t - 0.5e-9) / 0.1e-9) ** 2) * np.cos(2 * math.pi * F0 * t)
    frequency, power = model_records.train_spectrum(t, pulse, period, np.zeros(64), F0)
    peak = frequency[np.argmax(power)]
    assert peak % 500e6 == pytest.approx(0, abs=1e6) or peak % 500e6 == pytest.approx(500e6, abs=1e6)
    assert abs(peak - F0) < 0.5e9

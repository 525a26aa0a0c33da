"""Pulse measurements against signals with known answers."""

import numpy as np
import pytest

from illsrr import measure

F0 = 24e9


def carrier(t, envelope, freq=F0, phase=0.0):
    return envelope * np.sin(2 * np.pi * freq * t + phase)


def test_frequency_of_a_sine():
    t = np.arange(0, 2e-9, 0.1e-12)
    assert measure.frequency(t, carrier(t, 0.2), 0, 2e-9) == pytest.approx(F0, rel=1e-4)
    assert measure.frequency(t, carrier(t, 0.2, 12e9), 0, 2e-9) == pytest.approx(12e9, rel=1e-4)


def test_frequency_needs_crossings():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.ones_like(t), 0, 1e-9)


def test_crossings_rising_and_falling():
    t = np.linspace(0, 1, 1001)
    v = t - 0.25
    assert measure.crossings(t, v, 0.0) == pytest.approx([0.25])
    assert len(measure.crossings(t, v, 0.0, rising=False)) == 0
    assert measure.crossings(t, -v, 0.0, rising=False) == pytest.approx([0.25])


def test_steady_amplitude():
    t = np.arange(0, 2e-9, 0.2e-12)
    assert measure.steady_amplitude(t, carrier(t, 0.3), 0.5e-9, 2e-9) == pytest.approx(0.3, rel=1e-3)


def test_peak_to_peak():
    t = np.arange(0, 2e-9, 0.2e-12)
    assert measure.peak_to_peak(t, carrier(t, 0.1), 0, 2e-9) == pytest.approx(0.2, rel=1e-3)


def rising_envelope(t, edge, tau, final):
    return np.where(t > edge, final * (1 - np.exp(-(t - edge) / tau)), 0.0)


def test_startup_of_an_exponential_envelope():
    t = np.arange(0, 1e-9, 0.1e-12)
    edge, tau = 0.1e-9, 0.1e-9
    v = carrier(t, rising_envelope(t, edge, tau, 0.2))
    expected = tau * np.log(10)
    assert measure.startup_time(t, v, edge, 1e-9, 0.2) == pytest.approx(expected, abs=3e-12)
    # a slower start takes longer, by the ratio of time constants
    slow = carrier(t, rising_envelope(t, edge, 2 * tau, 0.2))
    assert measure.startup_time(t, slow, edge, 1e-9, 0.2) == pytest.approx(2 * expected, abs=5e-12)


def test_startup_ignores_the_collapse_after_the_clock_falls():
    t = np.arange(0, 1.5e-9, 0.1e-12)
    edge, fall = 0.0, 1.0e-9
    envelope = rising_envelope(t, edge, 0.1e-9, 0.2) * np.where(t > fall + 0.05e-9, np.exp(-(t - fall - 0.05e-9) / 0.05e-9), 1.0)
    v = carrier(t, envelope)
    result = measure.startup_time(t, v, edge, fall, 0.2)
    assert result == pytest.approx(0.1e-9 * np.log(10), abs=3e-12)


def test_startup_of_an_envelope_that_dips_again():
    t = np.arange(0, 1e-9, 0.1e-12)
    envelope = np.where(t < 0.3e-9, 0.2, np.where(t < 0.5e-9, 0.1, 0.2))
    v = carrier(t, envelope)
    # stays above 90% only from the recovery at 0.5 ns
    assert measure.startup_time(t, v, 0.0, 1e-9, 0.2) == pytest.approx(0.5e-9, abs=25e-12)


def test_startup_never_started():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = carrier(t, 0.01 * np.ones_like(t))
    assert measure.startup_time(t, v, 0.0, 1e-9, 0.2) is None
    assert measure.startup_time(t, np.zeros_like(t), 0.0, 1e-9, 0.2) is None


def test_startup_needs_a_steady_state():
    t = np.arange(0, 1e-9, 0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(t, carrier(t, 0.2), 0.0, 1e-9, 0.0)


def test_first_rising_crossing_and_phase_sign():
    t = np.arange(0, 1e-9, 0.05e-12)
    period = 1 / F0
    # a carrier delayed by a quarter period crosses a quarter period later
    early = measure.first_rising_crossing(t, carrier(t, 0.2), 0.5e-9)
    late = measure.first_rising_crossing(t, carrier(t, 0.2, phase=-np.pi / 2), 0.5e-9)
    assert (late - early) % period == pytest.approx(period / 4, abs=0.1e-12)


def test_phase_spread_in_either_order_and_across_zero():
    assert measure.phase_spread([10.0, 20.0, 15.0]) == pytest.approx(10.0)
    assert measure.phase_spread([20.0, 10.0, 15.0]) == pytest.approx(10.0)
    assert measure.phase_spread([355.0, 5.0]) == pytest.approx(10.0)
    assert measure.phase_spread([5.0, 355.0]) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_spread([1.0])


def test_max_step():
    t = np.array([0.0, 1.0, 1.5, 3.5, 4.0, 10.0])
    assert measure.max_step(t, 0.0, 4.0) == pytest.approx(2.0)
    assert measure.max_step(t, 0.0, 1.5) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.max_step(t, 20.0, 30.0)


def test_half_maximum_width_of_a_trapezoid():
    t = np.arange(0, 2e-9, 0.1e-12)
    ramp = 0.1e-9
    envelope = np.clip(np.minimum((t - 0.4e-9) / ramp, (1.2e-9 - t) / ramp), 0, 1) * 0.2
    v = carrier(t, envelope)
    # half maximum is half-way up each ramp
    assert measure.half_maximum_width(t, v, 0, 2e-9) == pytest.approx(0.7e-9, abs=15e-12)


def test_half_maximum_span_of_a_trapezoid():
    t = np.arange(0, 2e-9, 0.1e-12)
    ramp = 0.1e-9
    envelope = np.clip(np.minimum((t - 0.4e-9) / ramp, (1.2e-9 - t) / ramp), 0, 1) * 0.2
    rise, fall = measure.half_maximum_span(t, carrier(t, envelope), 0, 2e-9)
    assert rise == pytest.approx(0.45e-9, abs=15e-12)
    assert fall == pytest.approx(1.15e-9, abs=15e-12)


def test_half_maximum_width_needs_the_whole_pulse():
    t = np.arange(0, 1e-9, 0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.half_maximum_width(t, carrier(t, 0.2), 0, 1e-9)


def test_good_pulse_limits():
    assert measure.is_good_pulse(0.151, 24e9)
    assert not measure.is_good_pulse(0.149, 24e9)
    assert not measure.is_good_pulse(0.2, 22.4e9)
    assert not measure.is_good_pulse(0.2, 26.6e9)


def test_largest_phase_change_known_answer_in_either_order():
    assert measure.largest_phase_change([10.0, 13.2, 15.1, 16.0]) == pytest.approx(3.2)
    assert measure.largest_phase_change([16.0, 15.1, 13.2, 10.0]) == pytest.approx(3.2)


def test_largest_phase_change_across_the_wrap():
    assert measure.largest_phase_change([359.0, 1.5, 2.0]) == pytest.approx(2.5)
    assert measure.largest_phase_change([1.5, 359.0]) == pytest.approx(2.5)


def test_largest_phase_change_needs_two_phases():
    with pytest.raises(measure.MeasureError):
        measure.largest_phase_change([5.0])

"""Start-up model against known answers."""

import math

import numpy as np
import pytest

from illsrr import measure, model, model_bench

F0 = 24e9


def test_integrated_envelope_follows_the_closed_form_at_small_loop_gain():
    # eps = (A - 1) / Q = 0.02
    q, gain, initial, limit = 10.0, 1.2, 0.02, 0.4
    t, v = model.van_der_pol(4e-9, initial, limit, q, gain, F0)
    times, peaks = measure.peaks(t, v, 0.0, t[-1])
    expected = model.envelope(times, initial, limit, model.growth_rate(q, gain, F0))
    assert np.max(np.abs(peaks - expected) / expected) < 0.02


def test_integrated_envelope_settles_at_the_limit_at_large_loop_gain():
    # eps = 0.5: the closed form no longer holds cycle by cycle, the limit still does
    q, gain, initial, limit = 10.0, 6.0, 0.02, 0.4
    t, v = model.van_der_pol(2e-9, initial, limit, q, gain, F0)
    _, peaks = measure.peaks(t, v, 1.5e-9, t[-1])
    assert np.mean(peaks) == pytest.approx(limit, rel=0.03)


def test_settling_time_takes_the_form_of_the_paper():
    # The paper's (Q / (w0 (A - 1))) (2 ln(2 v0 / v(0) - 1) + 1.45) holds for 2 v0 >> v(0).
    q, gain = 12.0, 3.0
    rate = model.growth_rate(q, gain, F0)
    exact = model.settling_time(0.004, 0.4, 0.36, rate)
    paper = q / (2 * math.pi * F0 * (gain - 1)) * (2 * math.log(100 - 1) + 1.45)
    assert exact == pytest.approx(paper, rel=0.01)


def test_settling_time_goes_as_c_over_gm_at_large_loop_gain():
    q, capacitance = 12.0, 120e-15
    conductance = 2 * math.pi * F0 * capacitance / q
    gm = 200 * conductance
    rate = model.growth_rate(q, gm / conductance, F0)
    assert 1 / rate == pytest.approx(capacitance / gm, rel=0.01)


def test_settling_time_halves_when_the_excess_gain_doubles():
    slow = model.settling_time(0.05, 0.5, 0.45, model.growth_rate(10, 1.5, F0))
    fast = model.settling_time(0.05, 0.5, 0.45, model.growth_rate(10, 2.0, F0))
    assert slow / fast == pytest.approx(2.0, rel=1e-9)


def test_startup_counts_from_the_start_and_matches_the_closed_form():
    q, gain, initial, limit = 10.0, 1.5, 0.05, 0.4
    rate = model.growth_rate(q, gain, F0)
    found, _ = model.startup(100e-12, initial, limit, limit, q, gain, F0, stop=3e-9)
    expected = 100e-12 + model.settling_time(initial, limit, 0.9 * limit, rate)
    assert found == pytest.approx(expected, abs=25e-12)


def test_startup_is_none_without_gain():
    found, _ = model.startup(0.0, 0.05, 0.4, 0.4, 10.0, 0.8, F0, stop=1e-9)
    assert found is None


def test_resonance_of_a_known_tank():
    conductance, capacitance, inductance = 1.5e-3, 110e-15, 0.35e-9
    frequency = np.linspace(10e9, 40e9, 601)
    omega = 2 * math.pi * frequency
    admittance = conductance + 1j * (omega * capacitance - 1 / (omega * inductance))
    f0, g, c = model.resonance(frequency, admittance)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)), rel=1e-3)
    assert g == pytest.approx(conductance, rel=1e-3)
    assert model.tank_q(f0, g, c) == pytest.approx(2 * math.pi * f0 * c / conductance)


def test_resonance_capacitance_is_the_tank_capacitance():
    capacitance, inductance = 110e-15, 0.35e-9
    frequency = np.linspace(10e9, 40e9, 601)
    omega = 2 * math.pi * frequency
    admittance = 1e-3 + 1j * (omega * capacitance - 1 / (omega * inductance))
    _, _, c = model.resonance(frequency, admittance)
    assert c == pytest.approx(capacitance, rel=0.01)


def test_loop_gain_from_net_conductance_has_its_sign():
    q, capacitance = 12.0, 120e-15
    conductance = 2 * math.pi * F0 * capacitance / q
    assert model.loop_gain(q, F0, -conductance, capacitance) == pytest.approx(2.0)
    assert model.loop_gain(q, F0, conductance / 2, capacitance) == pytest.approx(0.5)


def test_resonance_needs_exactly_one():
    frequency = np.linspace(10e9, 40e9, 11)
    with pytest.raises(model.ModelError, match="resonances"):
        model.resonance(frequency, 1e-3 + 1j * np.ones(11))
    with pytest.raises(model.ModelError):
        model.resonance(frequency[:2], np.ones(2))


def test_noise_phase_scales_as_noise_over_injected_voltage():
    assert model.noise_phase(300e-6, 0.1) == pytest.approx(3e-3)
    assert model.noise_phase(600e-6, 0.1) == pytest.approx(2 * model.noise_phase(300e-6, 0.1))
    assert model.noise_phase(300e-6, 0.2) == pytest.approx(model.noise_phase(300e-6, 0.1) / 2)


def test_jitter_phase_is_carrier_phase_of_the_delay():
    # 1 ps at 25 GHz is 9 degrees
    assert math.degrees(model.jitter_phase(1e-12, 25e9)) == pytest.approx(9.0)


def test_integrated_noise_of_a_tank_is_kt_over_c_like():
    # current noise S into G and C: v_n^2 = S / (4 G C)
    conductance, capacitance, inductance = 2e-3, 110e-15, 0.35e-9
    density_i = 1e-22
    frequency = np.linspace(1e9, 400e9, 400001)
    omega = 2 * math.pi * frequency
    impedance = 1 / (conductance + 1j * (omega * capacitance - 1 / (omega * inductance)))
    density = np.sqrt(density_i) * np.abs(impedance)
    expected = math.sqrt(density_i / (4 * conductance * capacitance))
    assert model.integrated_noise(frequency, density) == pytest.approx(expected, rel=0.02)


def test_integrated_noise_rejects_garbled_spectra():
    with pytest.raises(model.ModelError):
        model.integrated_noise([1, 2, 3], [1e-9, -1e-9, 1e-9])
    with pytest.raises(model.ModelError):
        model.integrated_noise([1, 3, 2], [1e-9, 1e-9, 1e-9])
    with pytest.raises(model.ModelError):
        model.integrated_noise([1], [1e-9])


def test_band_of_a_gaussian_pulse():
    sigma, step = 0.1e-9, 0.2e-12
    t = np.arange(-1e-9, 1e-9, step)
    pulse = np.exp(-t ** 2 / (2 * sigma ** 2)) * np.cos(2 * math.pi * F0 * t)
    frequency, power = model.spectrum(t, pulse, resolution=5e6)
    lower, upper = model.band(frequency, power)
    assert upper - lower == pytest.approx(math.sqrt(math.log(10)) / (math.pi * sigma), rel=0.01)
    assert (upper + lower) / 2 == pytest.approx(F0, rel=1e-3)


def test_band_halves_when_the_pulse_doubles():
    step = 0.2e-12
    t = np.arange(-2e-9, 2e-9, step)
    widths = []
    for sigma in (0.1e-9, 0.2e-9):
        pulse = np.exp(-t ** 2 / (2 * sigma ** 2)) * np.cos(2 * math.pi * F0 * t)
        lower, upper = model.band(*model.spectrum(t, pulse, resolution=5e6))
        widths.append(upper - lower)
    assert widths[0] / widths[1] == pytest.approx(2.0, rel=0.02)


def test_band_fails_on_an_empty_spectrum():
    with pytest.raises(model.ModelError):
        model.band(np.linspace(0, 1, 10), np.zeros(10))


def test_parameters_must_be_positive():
    with pytest.raises(model.ModelError):
        model.tank_q(24e9, -1e-3, 100e-15)
    with pytest.raises(model.ModelError):
        model.envelope([0.0], 0.0, 0.4, 1e10)
    with pytest.raises(model.ModelError):
        model.van_der_pol(1e-9, 0.05, 0.4, float("nan"), 2.0, F0)


def write_sweep(path, axis, columns):
    with open(path, "w") as handle:
        for k, x in enumerate(axis):
            handle.write(" ".join(f"{x:.10e} {column[k]:.10e}" for column in columns) + "\n")


def test_tank_admittance_reads_a_unit_current_impedance(tmp_path):
    frequency = np.linspace(10e9, 40e9, 5)
    impedance = 100 + 1j * np.linspace(-50, 50, 5)
    write_sweep(tmp_path / "tank", frequency, [impedance.real, impedance.imag])
    axis, admittance = model_bench.tank_admittance(tmp_path / "tank")
    assert np.allclose(axis, frequency)
    assert np.allclose(admittance, 1 / impedance)


def test_sweep_reader_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(model.ModelError, match="no file"):
        model_bench.read_sweep(tmp_path / "missing", 1)
    (tmp_path / "garbled").write_text("1 2 3\nx y z\n")
    with pytest.raises(model.ModelError):
        model_bench.read_sweep(tmp_path / "garbled", 1)
    write_sweep(tmp_path / "short", [1, 2, 3], [[1, 2, 3]])
    with pytest.raises(model.ModelError, match="columns"):
        model_bench.read_sweep(tmp_path / "short", 2)


def injection_run(skew=20e-12, join=40e-12, amplitude=0.1, limit=0.5, steady=0.35):
    """A CLK gate, the second switch after the skew, and a carrier that grows and sags."""
    t = np.arange(0, 4.2e-9, 0.5e-12)
    edge = 1e-9
    clk = np.clip((t - edge) / 40e-12 + 0.5, 0, 1) * np.clip((4e-9 - t) / 40e-12 + 0.5, 0, 1) * 1.2
    clkb = np.where(t > edge + 0.1e-9 + skew, 1.2, 0.0)
    e1 = np.full_like(t, 0.3)
    e2 = np.where(t < edge + 0.1e-9 + skew + join, 0.6, 0.25)
    start = edge + 0.1e-9 + skew + join
    grow = np.where(t < start, amplitude * np.clip((t - edge - 0.1e-9) / (skew + join), 0, 1),
                    limit / np.sqrt(1 + ((limit / amplitude) ** 2 - 1) * np.exp(-(t - start) / 30e-12)))
    sag = np.where(t > start + 0.5e-9, (limit - steady) * (1 - np.exp(-(t - start - 0.5e-9) / 0.3e-9)), 0)
    carrier = (grow - sag) * np.sin(2 * math.pi * F0 * t)
    return {"time": t, "clk": clk, "clkb": clkb, "xosc.e1": e1, "xosc.e2": e2,
            "ta": carrier / 2, "tb": -carrier / 2, "i(vcentre)": np.full_like(t, -1.2e-3)}


def test_injection_reads_delay_end_amplitude_and_limit():
    found = model_bench.injection(injection_run(skew=20e-12, join=40e-12), 1.2)
    assert found["delay"] == pytest.approx(120e-12, abs=2e-12)
    assert found["start"] == pytest.approx(160e-12, abs=2e-12)
    assert found["initial"] == pytest.approx(0.1, rel=0.05)
    assert found["limit"] == pytest.approx(0.5, rel=0.02)
    assert found["steady"] == pytest.approx(0.35, rel=0.02)
    assert found["current"] == pytest.approx(1.2e-3)


def test_injection_tells_a_later_join_from_a_longer_skew():
    late_join = model_bench.injection(injection_run(skew=10e-12, join=60e-12), 1.2)
    long_skew = model_bench.injection(injection_run(skew=40e-12, join=30e-12), 1.2)
    assert late_join["delay"] < long_skew["delay"]
    assert late_join["start"] == pytest.approx(170e-12, abs=2e-12)
    assert long_skew["start"] == pytest.approx(170e-12, abs=2e-12)


def test_injection_needs_the_emitters_to_join():
    waves = injection_run()
    waves["xosc.e2"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(measure.MeasureError, match="emitter"):
        model_bench.injection(waves, 1.2)


def test_injection_current_stops_where_the_tank_first_reaches_its_steady_state():
    # the envelope still falls by a third over the last nanosecond, as at slow_cold
    waves = injection_run(skew=20e-12, join=40e-12, amplitude=0.1, limit=0.5, steady=0.45)
    t = waves["time"]
    fade = np.where(t > 3e-9, 1 - 0.35 * (t - 3e-9) / 1e-9, 1.0)
    waves["ta"] = waves["ta"] * fade
    waves["tb"] = waves["tb"] * fade
    first = t[np.nonzero((t > 1.16e-9) & (np.abs(waves["ta"] - waves["tb"]) >= 0.3))[0][0]]
    waves["i(vcentre)"] = np.where(t < first + 100e-12, -1.5e-3, -0.5e-3)
    found = model_bench.injection(waves, 1.2)
    assert found["current"] == pytest.approx(1.5e-3, rel=0.05)


def test_injection_that_never_reaches_its_steady_state_fails():
    waves = injection_run()
    waves["ta"] = np.where(waves["time"] > 1.16e-9, 0.0, waves["ta"])
    waves["tb"] = np.where(waves["time"] > 1.16e-9, 0.0, waves["tb"])
    with pytest.raises((measure.MeasureError, model.ModelError)):
        model_bench.injection(waves, 1.2)

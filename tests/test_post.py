"""Bench figures from synthetic waveforms with known answers."""

import numpy as np
import pytest

from illsrr import measure, post
from illsrr.waveform import WaveformError

VDD = 1.2
STEP = 0.2e-12
F0 = 24e9


def clock(t, rises, highs):
    clk = np.zeros_like(t)
    for rise, high in zip(rises, highs):
        clk[(t >= rise) & (t < rise + high)] = VDD
    return clk


def synthetic_full(phase_steps_deg, tau=0.1e-9, done_pulse=20, amplitude=0.2, code=5, scale=None):
    """Calibration-like run: pulses, DONE, 16 pulses and a long gate.

    scale maps the index of a pulse after DONE to a factor on its output.
    """
    rises = [1e-9 + 2e-9 * k for k in range(done_pulse + 17)]
    highs = [1e-9] * len(rises)
    rises.append(rises[-1] + 2e-9)
    highs.append(4e-9)
    t = np.arange(0, rises[-1] + 5e-9, STEP)
    clk = clock(t, rises, highs)
    done = np.where(t > rises[done_pulse] + 1.05e-9, VDD, 0.0)

    tank = np.zeros_like(t)
    after = 0
    for k, (rise, high) in enumerate(zip(rises, highs)):
        on = (t >= rise) & (t < rise + high)
        shift = 0.0
        if rise > rises[done_pulse] + 1.05e-9 and after < len(phase_steps_deg):
            shift = np.deg2rad(phase_steps_deg[after])
            after += 1
        envelope = amplitude * (1 - np.exp(-(t[on] - rise) / tau))
        tank[on] = envelope * np.sin(2 * np.pi * F0 * (t[on] - rise) + shift)
    out = 0.5 * tank
    for index, factor in (scale or {}).items():
        rise = rises[done_pulse + 1 + index]
        out[(t >= rise) & (t < rise + 2e-9)] *= factor
    return {
        "time": t,
        "clk": clk,
        "done": done,
        "code0": np.full_like(t, VDD * (code & 1)),
        "code1": np.full_like(t, VDD * (code >> 1 & 1)),
        "code2": np.full_like(t, VDD * (code >> 2 & 1)),
        "rst_n": np.where(t > 4.5e-9, VDD, 0.0),
        "xdut.xcore.ta": tank / 2 + 1.2,
        "xdut.xcore.tb": -tank / 2 + 1.2,
        "outp": out / 2,
        "outn": -out / 2,
        "i(vsupply)": np.full_like(t, -5e-3),
    }


def test_full_figures_known_answers():
    phases = [0.0] * 15 + [6.0]
    figures = post.full_figures(synthetic_full(phases), VDD)
    assert figures["good_pulses"] == 16
    assert figures["startup_ns"] == pytest.approx(0.1 * np.log(10), abs=0.005)
    # a later crossing is a larger phase, so a 6 degree advance shows as 6 degrees of spread
    assert figures["phase_spread_deg"] == pytest.approx(6.0, abs=0.5)
    assert figures["phase_max_step_ps"] == pytest.approx(0.2, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-3)
    assert figures["frequency_ghz"] == pytest.approx(24.0, rel=1e-3)
    # 0.2 V of tank through half the gain: 200 mV peak to peak at the load
    assert figures["output_min_mvpp"] == pytest.approx(200.0, rel=0.01)
    assert figures["calibrated_code"] == 5


@pytest.mark.parametrize("index", [0, 15])
def test_full_least_output_is_the_smallest_pulse(index):
    other = 15 - index
    waves = synthetic_full([0.0] * 16, scale={index: 0.6, other: 0.8})
    figures = post.full_figures(waves, VDD)
    assert figures["output_min_mvpp"] == pytest.approx(120.0, rel=0.01)
    assert figures["good_pulses"] == 15


@pytest.mark.parametrize("code", [1, 4, 6])
def test_full_reads_the_code_after_done(code):
    assert post.full_figures(synthetic_full([0.0] * 16, code=code), VDD)["calibrated_code"] == code


def test_full_small_output_is_not_good():
    waves = synthetic_full([0.0] * 16, amplitude=0.25)
    waves["outp"] = waves["outp"] * 0.5
    waves["outn"] = waves["outn"] * 0.5
    # 0.25 V differential tank, 0.0625 V peak at the load: 125 mV peak to peak
    assert post.full_figures(waves, VDD)["good_pulses"] == 0


def test_full_late_done_counts_nothing():
    # DONE 36.8 periods after RST_N rose, then 35.8
    late = post.full_figures(synthetic_full([0.0] * 16, done_pulse=38), VDD)
    assert late["done_periods"] == pytest.approx(36.775, abs=0.01)
    assert late["good_pulses"] == 0
    in_time = post.full_figures(synthetic_full([0.0] * 16, done_pulse=37), VDD)
    assert in_time["done_periods"] == pytest.approx(35.775, abs=0.01)
    assert in_time["good_pulses"] == 16


def test_full_slow_start_is_reported_slow():
    fast = post.full_figures(synthetic_full([0.0] * 16, tau=0.1e-9), VDD)["startup_ns"]
    slow = post.full_figures(synthetic_full([0.0] * 16, tau=0.2e-9), VDD)["startup_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_full_needs_done():
    waves = synthetic_full([0.0] * 16)
    waves["done"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="DONE"):
        post.full_figures(waves, VDD)


def carrier_waves(vce_peak):
    """Three short pulses, a long gate, GATE_EN low and CLK held high."""
    t = np.arange(0, 17e-9, 0.5e-12)
    clk = np.zeros_like(t)
    for rise, fall in ((1e-9, 2e-9), (3e-9, 4e-9), (5e-9, 6e-9), (7e-9, 11e-9), (13e-9, 17.1e-9)):
        clk[(t >= rise) & (t < fall)] = VDD
    gate_en = np.where(t < 12e-9, VDD, 0.0)
    carrier = 0.2 * np.sin(2 * np.pi * F0 * t) * (clk > 0)
    out = carrier * np.where(gate_en > 0, 1.0, 0.01)
    collector = VDD + vce_peak * 0.5 * (1 + np.sin(2 * np.pi * F0 * t))
    return {"time": t, "clk": clk, "gate_en": gate_en, "xdut.ta": carrier / 2 + VDD,
            "xdut.tb": -carrier / 2 + VDD, "outp": out / 2, "outn": -out / 2,
            "xdut.c1": collector, "xdut.e1": np.full_like(t, VDD),
            "v(q.xdut.xq1.qnpn13g2#collci)": collector, "v(q.xdut.xq2.qnpn13g2#collci)": collector}


HBTS = [("xdut.xq1", "xdut.c1", "xdut.e1"), ("xdut.xq2", "xdut.c1", "0")]


def test_carrier_figures_known_answers():
    figures = post.carrier_figures(carrier_waves(0.3), VDD, HBTS)
    assert figures["frequency_ghz"] == pytest.approx(24.0, rel=1e-3)
    assert figures["output_mvpp"] == pytest.approx(400.0, rel=0.01)
    assert figures["leakage_db"] == pytest.approx(40.0, abs=0.2)
    # the emitter at ground gives the larger voltage, whichever order the pairs come in
    assert figures["vce_max_v"] == pytest.approx(VDD + 0.3, abs=1e-3)
    swapped = post.carrier_figures(carrier_waves(0.3), VDD, HBTS[::-1])
    assert swapped["vce_max_v"] == pytest.approx(VDD + 0.3, abs=1e-3)
    assert figures["hbt_count"] == 2


def test_carrier_fails_on_an_hbt_that_the_walk_missed():
    with pytest.raises(measure.MeasureError, match="1 npn13G2 found in the netlist, 2 simulated"):
        post.carrier_figures(carrier_waves(0.3), VDD, HBTS[:1])


def test_carrier_fails_on_an_hbt_that_was_not_simulated():
    waves = carrier_waves(0.3)
    del waves["v(q.xdut.xq2.qnpn13g2#collci)"]
    with pytest.raises(measure.MeasureError, match="2 npn13G2 found in the netlist, 1 simulated"):
        post.carrier_figures(waves, VDD, HBTS)


def test_carrier_needs_the_hold():
    waves = carrier_waves(0.3)
    waves["gate_en"] = np.full_like(waves["time"], VDD)
    with pytest.raises(measure.MeasureError, match="GATE_EN"):
        post.carrier_figures(waves, VDD, HBTS)


def oscillator_waves(frequency, gate=4.5e-9):
    """One short pulse and a long gate, the carrier at the tank."""
    t = np.arange(0, 3e-9 + gate + 0.5e-9, 0.5e-12)
    clk = clock(t, [1e-9, 3e-9], [1e-9, gate])
    carrier = 0.4 * np.sin(2 * np.pi * frequency * t) * (clk > 0)
    return {"time": t, "clk": clk, "xdut.ta": VDD + carrier / 2, "xdut.tb": VDD - carrier / 2}


def test_oscillator_frequency_known_answers():
    assert post.oscillator_figures(oscillator_waves(24e9), VDD)["frequency_ghz"] == pytest.approx(24.0, rel=1e-3)
    assert post.oscillator_figures(oscillator_waves(12e9), VDD)["frequency_ghz"] == pytest.approx(12.0, rel=1e-3)
    # the differential sign does not change the frequency
    waves = oscillator_waves(22.5e9)
    waves["xdut.ta"], waves["xdut.tb"] = waves["xdut.tb"], waves["xdut.ta"]
    assert post.oscillator_figures(waves, VDD)["frequency_ghz"] == pytest.approx(22.5, rel=1e-3)


def test_oscillator_needs_a_long_gate():
    with pytest.raises(measure.MeasureError, match="long gates"):
        post.oscillator_figures(oscillator_waves(24e9, gate=1e-9), VDD)


def test_oscillator_needs_the_tank():
    waves = oscillator_waves(24e9)
    del waves["xdut.tb"]
    with pytest.raises(WaveformError, match="xdut.tb"):
        post.oscillator_figures(waves, VDD)


def test_oscillator_needs_a_carrier():
    waves = oscillator_waves(24e9)
    waves["xdut.ta"] = np.full_like(waves["time"], VDD)
    waves["xdut.tb"] = np.full_like(waves["time"], VDD)
    with pytest.raises(measure.MeasureError):
        post.oscillator_figures(waves, VDD)

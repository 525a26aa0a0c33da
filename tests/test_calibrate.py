"""Calibration figures from synthetic waveforms."""

import numpy as np
import pytest

from illsrr import calibrate, measure

VDD = 1.2


def code_pins(code, done_at=10e-9):
    t = np.arange(0, 14e-9, 1e-12)
    waves = {"time": t, "done": np.where(t > done_at, VDD, 0.0)}
    for bit in range(3):
        level = VDD if (code >> bit) & 1 else 0.0
        waves[f"code{bit}"] = np.where(t > done_at - 1e-9, level, 0.0)
    return waves


@pytest.mark.parametrize("code", [1, 4, 5, 6])
def test_calibrated_code_reads_the_pins_in_order(code):
    found, done_at = calibrate.calibrated_code(code_pins(code), VDD)
    assert found == code
    assert done_at == pytest.approx(10e-9, abs=2e-12)


def test_calibrated_code_needs_done():
    waves = code_pins(3)
    waves["done"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="DONE"):
        calibrate.calibrated_code(waves, VDD)


def test_calibrated_code_needs_time_after_done():
    with pytest.raises(measure.MeasureError, match="too soon"):
        calibrate.calibrated_code(code_pins(3, done_at=13.5e-9), VDD)


def code_run(tau, amplitude=0.2):
    """One pulse at 1 ns, then a long gate from 3 ns to 7 ns, at the tank."""
    t = np.arange(0, 8e-9, 0.2e-12)
    clk = np.where(((t > 1e-9) & (t < 2e-9)) | ((t > 3e-9) & (t < 7e-9)), VDD, 0.0)
    tank = np.zeros_like(t)
    for rise, fall in ((1e-9, 2e-9), (3e-9, 7e-9)):
        on = (t >= rise) & (t < fall)
        tank[on] = amplitude * (1 - np.exp(-(t[on] - rise) / tau)) * np.sin(2 * np.pi * 24e9 * (t[on] - rise))
    return {"time": t, "clk": clk, "xdut.ta": 0.5 * tank + 1.2, "xdut.tb": -0.5 * tank + 1.2}


def test_code_startup_known_answer_and_order():
    fast = calibrate.code_startup(code_run(0.1e-9), VDD, 0.2)
    slow = calibrate.code_startup(code_run(0.15e-9), VDD, 0.2)
    assert fast == pytest.approx(0.1e-9 * np.log(10), abs=5e-12)
    assert slow == pytest.approx(1.5 * fast, rel=0.05)


def test_code_startup_of_a_single_pulse_run():
    run = code_run(0.1e-9)
    keep = run["time"] < 2.3e-9
    single = {name: values[keep] for name, values in run.items()}
    assert calibrate.code_startup(single, VDD, 0.2) == pytest.approx(0.1e-9 * np.log(10), abs=5e-12)


def test_code_startup_needs_a_short_pulse():
    run = code_run(0.1e-9)
    run["clk"] = np.where((run["time"] > 3e-9) & (run["time"] < 7e-9), VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="short pulse"):
        calibrate.code_startup(run, VDD, 0.2)


def test_reference_steady_reads_the_long_gate():
    steady, carrier = calibrate.reference_steady(code_run(0.1e-9, amplitude=0.2), VDD)
    assert steady == pytest.approx(0.2, rel=0.02)
    assert carrier == pytest.approx(24e9, rel=0.01)


def test_code_startup_of_a_code_that_never_starts():
    assert calibrate.code_startup(code_run(0.1e-9, amplitude=0.05), VDD, 0.2) is None


def test_startup_ratio_against_the_fastest_in_either_order():
    assert calibrate.startup_ratio({0: 0.5, 1: 0.4, 2: 0.44}, 2) == (pytest.approx(1.1), 1)
    assert calibrate.startup_ratio({0: 0.44, 1: 0.4, 2: 0.5}, 0) == (pytest.approx(1.1), 1)
    assert calibrate.startup_ratio({0: 0.4, 1: 0.5}, 0) == (pytest.approx(1.0), 0)


def test_startup_ratio_leaves_out_codes_that_never_started():
    assert calibrate.startup_ratio({0: None, 1: 0.45, 2: 0.4}, 1) == (pytest.approx(1.125), 2)
    assert calibrate.startup_ratio({0: None, 1: 0.45}, 0) == (None, 1)
    assert calibrate.startup_ratio({0: None, 1: None}, 0) == (None, None)

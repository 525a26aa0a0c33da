"""Figures that the datasheet plots read from the runs."""

import numpy as np
import pytest

from illsrr import datasheet, measure

VDD = 1.2
F0 = 24e9

LOG = """calibrate at typical in build/plots/calibrate/spec/calibrate/typical
  code0 done
  calibrated code 4, its long gate next
calibrated_code = 4
done_ns = 73.0512
steady_mv = 311.2
frequency_ghz = 24.17
startup_code0_ns has no value: that code never reached 90% of the steady state
startup_code1_ns = 0.412
startup_code2_ns = 0.361
startup_code3_ns = 0.342
startup_code4_ns = 0.338
startup_code5_ns = 0.345
startup_code6_ns = 0.361
startup_code7_ns = 0.381
best_code = 4
startup_ns = 0.338
startup_ratio = 1
"""


def test_startup_of_every_code_and_the_calibrated_code():
    startups, code = datasheet.startup_by_code(LOG)
    assert code == 4
    assert startups[0] is None
    assert startups[3] == pytest.approx(0.342)
    assert startups[7] == pytest.approx(0.381)
    assert min((value, c) for c, value in startups.items() if value is not None) == (0.338, 4)


def test_startup_needs_every_code():
    with pytest.raises(datasheet.LogError, match="startup_code5_ns"):
        datasheet.startup_by_code(LOG.replace("startup_code5_ns = 0.345\n", ""))


def test_startup_rejects_a_garbled_value():
    with pytest.raises(datasheet.LogError, match="garbled"):
        datasheet.startup_by_code(LOG.replace("startup_code2_ns = 0.361", "startup_code2_ns = 0.3x1"))
    with pytest.raises(datasheet.LogError):
        datasheet.startup_by_code(LOG.replace("startup_code2_ns = 0.361", "startup_code2_ns = nan"))


def test_startup_needs_a_calibrated_code():
    with pytest.raises(datasheet.LogError, match="calibrated_code"):
        datasheet.startup_by_code(LOG.replace("calibrated_code = 4\n", ""))
    with pytest.raises(datasheet.LogError, match="not one of"):
        datasheet.startup_by_code(LOG.replace("calibrated_code = 4", "calibrated_code = 9"))


def test_widths_of_every_setting():
    text = "fwhm_width0_ns = 0.26\nfwhm_width1_ns = 0.31\nfwhm_width2_ns = 0.38\nfwhm_width3_ns = 0.451\n"
    assert datasheet.widths_by_setting(text) == {0: 0.26, 1: 0.31, 2: 0.38, 3: 0.451}
    with pytest.raises(datasheet.LogError, match="fwhm_width2_ns"):
        datasheet.widths_by_setting(text.replace("fwhm_width2_ns = 0.38\n", ""))
    with pytest.raises(datasheet.LogError):
        datasheet.widths_by_setting(text.replace("0.31", "-0.31"))


def carrier_run():
    """Three short pulses of growing amplitude and a long gate; the output is half the tank."""
    t = np.arange(0, 13e-9, 0.5e-12)
    clk = np.zeros_like(t)
    tank = np.zeros_like(t)
    for amplitude, (rise, fall) in zip((0.1, 0.2, 0.3, 0.3), ((1e-9, 2e-9), (3e-9, 4e-9),
                                                                 (5e-9, 6e-9), (7e-9, 11e-9))):
        on = (t >= rise) & (t < fall)
        clk[on] = VDD
        tank[on] = amplitude * np.sin(2 * np.pi * F0 * (t[on] - rise))
    return {"time": t, "clk": clk, "xdut.ta": tank / 2 + VDD, "xdut.tb": -tank / 2 + VDD,
            "outp": tank / 4, "outn": -tank / 4}


def test_short_pulse_is_the_third_and_timed_from_its_edge():
    t, diff, out, (rise, fall) = datasheet.short_pulse(carrier_run(), VDD)
    assert rise == pytest.approx(5e-9, abs=1e-12)
    assert fall - rise == pytest.approx(1e-9, abs=1e-12)
    assert t[0] == pytest.approx(-datasheet.BEFORE, abs=1e-12)
    assert np.max(diff) == pytest.approx(0.3, rel=1e-3)
    assert measure.peak_to_peak(t, out, 0, 1e-9) == pytest.approx(0.3, rel=1e-3)


def test_short_pulse_needs_three_short_pulses():
    waves = carrier_run()
    waves["clk"][(waves["time"] >= 5e-9) & (waves["time"] < 6e-9)] = 0
    with pytest.raises(measure.MeasureError, match="2 short pulses"):
        datasheet.short_pulse(waves, VDD)


def test_startup_plot_is_small(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec/calibrate" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG)
    (tmp_path / "commit").write_text("abc1234\n")
    target = tmp_path / "startup.png"
    datasheet.startup_plot(tmp_path, target)
    image = datasheet.plt.imread(target)
    assert image.shape[:2] == (500, 800)
    assert target.stat().st_size < 100_000

"""Width sweep: deck settings and the pulse that each setting is read from."""

import numpy as np
import pytest

from illsrr import measure, width_sweep

VDD = 1.2
F0 = 24e9


def test_deck_sets_both_width_bits_of_each_pair():
    lines = width_sweep.deck(1, 2).splitlines()
    assert lines[0].startswith("*")
    assert ".param early0=1 early1=0 late0=0 late1=1" in lines
    assert not any(line.startswith(".param early0=0") for line in lines)
    assert all(len(pair) == 2 for pair in width_sweep.PAIRS)
    assert sorted(w for pair in width_sweep.PAIRS for w in pair) == list(width_sweep.WIDTHS)


def four_pulses(windows):
    """Four pulses whose output envelope is a trapezoid of the given half-maximum width each."""
    t = np.arange(0, 9e-9, 0.2e-12)
    clk = np.zeros_like(t)
    envelope = np.zeros_like(t)
    ramp = 0.1e-9
    for k, window in enumerate(windows):
        rise = 1e-9 + 2e-9 * k
        clk[(t >= rise) & (t < rise + 1e-9)] = VDD
        start = rise + 0.2e-9
        envelope += np.clip(np.minimum((t - start) / ramp, (start + window + ramp - t) / ramp), 0, 1)
    out = 0.2 * envelope * np.sin(2 * np.pi * F0 * t)
    return {"time": t, "clk": clk, "outp": out / 2, "outn": -out / 2}


def test_second_pulse_of_each_setting():
    widths = width_sweep.pair_widths(four_pulses([0.9e-9, 0.3e-9, 0.9e-9, 0.6e-9]), VDD, (2, 3))
    assert widths[2] == pytest.approx(0.3, abs=0.015)
    assert widths[3] == pytest.approx(0.6, abs=0.015)


def test_a_missing_pulse_fails():
    waves = four_pulses([0.3e-9, 0.3e-9, 0.6e-9, 0.6e-9])
    waves["clk"][waves["time"] > 6.5e-9] = 0
    with pytest.raises(measure.MeasureError, match="3 pulses"):
        width_sweep.pair_widths(waves, VDD, (0, 1))


def test_figure_lines_name_every_setting():
    lines = width_sweep.figure_lines({1: 0.31, 0: 0.26})
    assert lines == ["fwhm_width0_ns = 0.26", "fwhm_width1_ns = 0.31"]

"""Figures of the full, carrier, width and oscillator benches, from the raw file of each run."""

import math
import os
import pathlib
import re
import sys

import numpy as np

from illsrr import measure
from illsrr.netlist import hbt_terminals
from illsrr.waveform import read_raw, vector

ROOT = pathlib.Path(__file__).resolve().parent.parent

PERIOD = 2e-9
LONG_GATE = 3e-9
PHASE_DELAY = 0.5e-9
RINGING = 0.3e-9
CALIBRATED_PULSES = 16
DONE_PERIODS = 36


def tank(waves, prefix="xdut.xcore."):
    return vector(waves, prefix + "ta") - vector(waves, prefix + "tb")


def node(waves, name):
    """Node voltage by name, with the ground node as zeros."""
    if name in ("0", "gnd"):
        return np.zeros_like(vector(waves, "time"))
    return vector(waves, name)


def pulse_edges(t, clk, vdd):
    """Rising edges, and the falling edge that closes each."""
    rises = measure.clock_edges(t, clk, vdd, rising=True)
    falls = measure.clock_edges(t, clk, vdd, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    if not pairs:
        raise measure.MeasureError("no clock pulse")
    return pairs


def long_gate(pairs):
    gates = [pair for pair in pairs if pair[1] - pair[0] > LONG_GATE]
    if len(gates) != 1:
        raise measure.MeasureError(f"{len(gates)} long gates instead of one")
    return gates[0]


def settled(t, v, gate):
    """Steady amplitude and frequency over the last nanosecond of the long gate."""
    rise, fall = gate
    start, stop = fall - 1.2e-9, fall - 0.2e-9
    return measure.steady_amplitude(t, v, start, stop), measure.frequency(t, v, start, stop)


def calibrated_code(waves, vdd):
    """Code on the CODE pins half a period after DONE rose, and when DONE rose."""
    t = vector(waves, "time")
    done = measure.crossings(t, vector(waves, "done"), vdd / 2)
    if len(done) == 0:
        raise measure.MeasureError("DONE never rose")
    at = done[0] + PERIOD / 2
    if at > t[-1]:
        raise measure.MeasureError("the run ends too soon after DONE")
    bits = [float(np.interp(at, t, vector(waves, f"code{k}"))) > vdd / 2 for k in range(3)]
    return sum(bit << k for k, bit in enumerate(bits)), done[0]


def full_figures(waves, vdd):
    t = vector(waves, "time")
    clk = vector(waves, "clk")
    done = vector(waves, "done")
    diff = tank(waves)
    out = vector(waves, "outp") - vector(waves, "outn")
    supply = vector(waves, "i(vsupply)")

    pairs = pulse_edges(t, clk, vdd)
    gate = long_gate(pairs)
    steady, carrier = settled(t, diff, gate)

    # DONE and the pulses after it
    done_rises = measure.crossings(t, done, vdd / 2)
    if len(done_rises) == 0:
        raise measure.MeasureError("DONE never rose")
    done_at = done_rises[0]
    reset_rises = measure.crossings(t, vector(waves, "rst_n"), vdd / 2)
    if len(reset_rises) == 0:
        raise measure.MeasureError("RST_N never rose")
    done_periods = (done_at - reset_rises[0]) / PERIOD
    code, _ = calibrated_code(waves, vdd)
    done_in_time = done_periods <= DONE_PERIODS
    after = [pair for pair in pairs if pair[0] > done_at and pair != gate][:CALIBRATED_PULSES]
    if len(after) < CALIBRATED_PULSES:
        raise measure.MeasureError(f"{len(after)} pulses after DONE, not {CALIBRATED_PULSES}")

    good = 0
    startups, phases, outputs = [], [], []
    for rise, fall in after:
        vpp = measure.peak_to_peak(t, out, rise, fall + 0.2e-9)
        outputs.append(vpp)
        try:
            freq = measure.frequency(t, diff, rise + 0.3e-9, fall)
        except measure.MeasureError:
            freq = 0.0
        good += measure.is_good_pulse(vpp, freq)
        startups.append(measure.startup_time(t, diff, rise, fall, steady))
        crossing = measure.first_rising_crossing(t, diff, rise + PHASE_DELAY)
        phases.append(360.0 * (crossing - rise) * carrier)

    window_start, window_stop = after[0][0], after[-1][0] + PERIOD
    step = measure.max_step(t, window_start, after[-1][1] + RINGING)
    charge = np.trapezoid(-supply[(t >= window_start) & (t <= window_stop)],
                          t[(t >= window_start) & (t <= window_stop)])
    power = vdd * charge / (window_stop - window_start)

    return {
        "good_pulses": good if done_in_time else 0,
        "done_periods": done_periods,
        "calibrated_code": code,
        "startup_ns": None if None in startups else max(startups) * 1e9,
        "output_min_mvpp": min(outputs) * 1e3,
        "phase_spread_deg": measure.phase_spread(phases),
        "phase_max_change_deg": measure.largest_phase_change(phases),
        "phase_max_step_ps": step * 1e12,
        "power_mw": power * 1e3,
        "frequency_ghz": carrier * 1e-9,
        "tank_steady_mv": steady * 1e3,
    }


def simulated_hbts(waves):
    """Instance paths of every npn13G2 that the simulator ran, from its devices' inner nodes."""
    found = set()
    for name in waves:
        match = re.fullmatch(r"(?:v\()?q\.(.+)\.qnpn13g2#\w+\)?", name)
        if match:
            found.add(match.group(1))
    return found


def check_hbt_count(waves, hbts):
    """The netlist walk must have found exactly the HBTs that were simulated."""
    walked = {path for path, _, _ in hbts}
    simulated = simulated_hbts(waves)
    if walked != simulated:
        missing = sorted(simulated - walked)[:4]
        raise measure.MeasureError(f"{len(walked)} npn13G2 found in the netlist, {len(simulated)} "
                                   f"simulated; not found: {', '.join(missing) or 'none'}")
    return len(walked)


def carrier_figures(waves, vdd, hbts):
    t = vector(waves, "time")
    clk = vector(waves, "clk")
    gate_en = vector(waves, "gate_en")
    diff = tank(waves, "xdut.")
    out = vector(waves, "outp") - vector(waves, "outn")

    pairs = pulse_edges(t, clk, vdd)
    gate = long_gate(pairs)
    _, carrier = settled(t, diff, gate)
    pulses = [pair for pair in pairs if pair[0] < gate[0]]
    if len(pulses) < 3:
        raise measure.MeasureError("fewer than three short pulses")
    peak = min(measure.peak_to_peak(t, out, rise, fall + 0.2e-9) for rise, fall in pulses[:3])

    # leakage: CLK held high after GATE_EN fell
    gate_off = measure.crossings(t, gate_en, vdd / 2, rising=False)
    hold = measure.clock_edges(t, clk, vdd)[-1]
    if len(gate_off) == 0 or gate_off[-1] > hold:
        raise measure.MeasureError("GATE_EN did not fall before the hold")
    if t[-1] - hold < 2e-9:
        raise measure.MeasureError("the hold is shorter than 2 ns")
    leak = measure.peak_to_peak(t, out, hold + 1e-9, t[-1])

    count = check_hbt_count(waves, hbts)
    vce = max(np.max(node(waves, c) - node(waves, e)) for _, c, e in hbts)
    return {
        "hbt_count": count,
        "frequency_ghz": carrier * 1e-9,
        "output_mvpp": peak * 1e3,
        "leakage_db": 20 * math.log10(peak / leak),
        "vce_max_v": vce,
    }


def oscillator_figures(waves, vdd):
    t = vector(waves, "time")
    pairs = pulse_edges(t, vector(waves, "clk"), vdd)
    _, carrier = settled(t, tank(waves, "xdut."), long_gate(pairs))
    return {"frequency_ghz": carrier * 1e-9}


def width_figures(waves, vdd):
    t = vector(waves, "time")
    clk = vector(waves, "clk")
    out = vector(waves, "outp") - vector(waves, "outn")
    pairs = pulse_edges(t, clk, vdd)
    if len(pairs) != 4:
        raise measure.MeasureError(f"{len(pairs)} pulses instead of four")
    short, long = pairs[1], pairs[3]
    return {
        "fwhm_short_ns": measure.half_maximum_width(t, out, short[0], short[1] + 0.3e-9) * 1e9,
        "fwhm_long_ns": measure.half_maximum_width(t, out, long[0], long[1] + 0.3e-9) * 1e9,
    }


def print_figures(figures, what):
    """Each figure as name = value, and a plain line for one that has no value."""
    for name, value in figures.items():
        if value is None:
            print(f"{name} has no value: {what} never reached 90% of the steady state")
        else:
            print(f"{name} = {value:.6g}")


def main():
    bench = sys.argv[1]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = read_raw(folder / f"{bench}.raw")
    if bench == "full":
        figures = full_figures(waves, vdd)
    elif bench == "carrier":
        texts = [(folder / name).read_text() for name in ("cells.spice", "run.sp")
                 if (folder / name).exists()]
        texts.append((ROOT / "spice/pulse_source.sp").read_text())
        hbts = hbt_terminals(texts)
        if not hbts:
            raise SystemExit("no npn13G2 found in the netlist")
        figures = carrier_figures(waves, vdd, hbts)
    elif bench == "width":
        figures = width_figures(waves, vdd)
    elif bench == "oscillator":
        figures = oscillator_figures(waves, vdd)
    else:
        raise SystemExit(f"no figures for bench {bench}")
    print_figures(figures, "a pulse")


if __name__ == "__main__":
    main()

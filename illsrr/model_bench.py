"""Model bench: block runs for the model's parameters, the transistors at the same code, then the model."""

import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

from illsrr import calibrate, measure, model, ngspice
from illsrr.post import PERIOD, print_figures, pulse_edges, settled
from illsrr.waveform import WaveformError, read_raw, vector

# Code 4 is the middle of the range and the calibrated code at typical. The model takes its
# injected voltage at this code, so any code would serve, and the middle one keeps both the
# injection and the growth typical of a calibrated pulse at every corner.
CODE = 4
GATE_STOP = "8n"
WORKERS = int(os.environ.get("ILLSRR_WORKERS", "2"))
WINDOW_FLOOR = 0.1
TAIL_PERCENT = (100, 150, 200, 250, 300, 350, 400, 500)
MARGIN = 0.3e-9


def load_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise model.ModelError(f"no file {path}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise model.ModelError(f"{path}: garbled ({error})") from None


def read_sweep(path, columns):
    """Columns of a wrdata file, whose every vector comes with its own copy of the axis."""
    table = load_table(path)
    if table.shape[0] < 3 or table.shape[1] != 2 * columns:
        raise model.ModelError(f"{path}: {table.shape[1]} columns instead of {2 * columns}")
    axis = table[:, 0]
    if any(not np.array_equal(axis, table[:, 2 * k]) for k in range(columns)):
        raise model.ModelError(f"{path}: the axes of its vectors differ")
    return axis, [table[:, 2 * k + 1] for k in range(columns)]


def tank_admittance(path):
    """Admittance across the tank from the impedance that a unit current gives."""
    frequency, (real, imaginary) = read_sweep(path, 2)
    impedance = real + 1j * imaginary
    if np.any(impedance == 0):
        raise model.ModelError(f"{path}: zero impedance")
    return frequency, 1 / impedance


def injection(waves, vdd):
    """Delay to the second switch, the end of the injection, and the tank amplitude there.

    The injection ends when the second emitter has come down to the first, so that both
    halves of the pair conduct. The amplitude there is the phase-plane envelope.
    """
    t = vector(waves, "time")
    diff = vector(waves, "ta") - vector(waves, "tb")
    edges = measure.clock_edges(t, vector(waves, "clk"), vdd)
    if len(edges) != 1:
        raise measure.MeasureError(f"{len(edges)} CLK edges in the injection run instead of one")
    edge = edges[0]
    second = measure.crossings(t, vector(waves, "clkb"), vdd / 2)
    if len(second) == 0:
        raise measure.MeasureError("the second switch never closed")
    after = t > second[0]
    emitters = vector(waves, "xosc.e2") - vector(waves, "xosc.e1")
    joined = measure.crossings(t[after], emitters[after], 0.0, rising=False)
    if len(joined) == 0:
        raise measure.MeasureError("the second emitter never came down to the first")
    fall = measure.clock_edges(t, vector(waves, "clk"), vdd, rising=False)
    if len(fall) == 0:
        raise measure.MeasureError("the gate never closed")

    # steady state over the last nanosecond, limit over the whole gate
    steady, carrier = settled(t, diff, (edge, fall[0]))
    _, peaks = measure.peaks(t, diff, edge, fall[0])
    envelope = np.hypot(diff, np.gradient(diff, t) / (2 * math.pi * carrier))

    # pair current from the end of the injection until the tank first reaches 90% of its steady
    # state, since at slow_cold the bias still lowers the amplitude after that
    times, values = measure.peaks(t, diff, edge, fall[0])
    reached = measure.crossings(times, values, 0.9 * steady)
    reached = reached[reached > joined[0]]
    if len(reached) == 0:
        raise measure.MeasureError("the injection run never reaches 90% of its steady state")
    growing = (t >= joined[0]) & (t <= reached[0])
    current = float(np.mean(-vector(waves, "i(vcentre)")[growing]))
    return {
        "delay": second[0] - edge,
        "start": joined[0] - edge,
        "initial": float(np.interp(joined[0], t, envelope)),
        "limit": float(np.max(peaks)),
        "steady": steady,
        "current": current,
    }


def running_tank(folder, current):
    """Tank of the running oscillator at a given pair current, from the sweep of the tail current.

    Frequency, net conductance, capacitance and noise are interpolated in the pair current.
    """
    rows = []
    for percent in TAIL_PERCENT:
        values = load_table(folder / f"centre_{percent}")
        if values.shape != (1, 2):
            raise model.ModelError(f"centre_{percent}: not one operating point")
        frequency, admittance = tank_admittance(folder / f"tank_on_{percent}")
        f0, conductance, capacitance = model.resonance(frequency, admittance)
        noise_frequency, (density,) = read_sweep(folder / f"noise_on_{percent}", 1)
        noise = model.integrated_noise(noise_frequency, density)
        rows.append((-values[0, 1], f0, conductance, capacitance, noise))
    rows = np.array(rows)
    currents = rows[:, 0]
    if np.any(np.diff(currents) <= 0):
        raise model.ModelError("the pair current does not rise with the tail current")
    if not currents[0] <= current <= currents[-1]:
        raise model.ModelError(f"the pair current {current * 1e3:.3g} mA lies outside the sweep, "
                               f"{currents[0] * 1e3:.3g} to {currents[-1] * 1e3:.3g} mA")
    return [float(np.interp(current, currents, rows[:, k])) for k in range(1, 5)]


def transistor_pulse(waves, vdd):
    """Start-up of the first short pulse at the tank, its steady state, and its output window."""
    t = vector(waves, "time")
    clk = vector(waves, "clk")
    steady, _ = calibrate.reference_steady(waves, vdd)
    startup = calibrate.code_startup(waves, vdd, steady)
    rise, fall = pulse_edges(t, clk, vdd)[0]
    diff = vector(waves, "xdut.ta") - vector(waves, "xdut.tb")
    out = vector(waves, "outp") - vector(waves, "outn")
    return startup, steady, (t - rise, diff, out, fall - rise)


def window(grid, waves_after_edge, steady):
    """Transmission from the tank to the load over one pulse, from the transistors' envelopes.

    Where the tank is below a tenth of its steady state the window is read as closed.
    """
    t, diff, out, stop = waves_after_edge
    tank_times, tank_peaks = measure.peaks(t, diff, 0.0, stop + MARGIN)
    out_times, out_peaks = measure.peaks(t, out, 0.0, stop + MARGIN)
    tank_envelope = np.interp(grid, tank_times, tank_peaks, left=0.0, right=0.0)
    out_envelope = np.interp(grid, out_times, out_peaks, left=0.0, right=0.0)
    open_ = tank_envelope > WINDOW_FLOOR * steady
    return np.where(open_, out_envelope / np.where(open_, tank_envelope, 1.0), 0.0)


def figures(folder, vdd):
    folder = pathlib.Path(folder)

    # tank with the core off and on
    frequency, admittance = tank_admittance(folder / "tank/tank_off.txt")
    f_off, g_off, c_off = model.resonance(frequency, admittance)
    q = model.tank_q(f_off, g_off, c_off)

    # injection, and the running tank at the pair current of the start-up
    inject = injection(read_raw(folder / "inject/inject.raw"), vdd)
    f0, g_on, c_on, noise = running_tank(folder / "tank", inject["current"])
    gain = model.loop_gain(q, f0, g_on, c_on)

    # transistors at the same code
    transistor, steady, pulse = transistor_pulse(read_raw(folder / "transistor/code.raw"), vdd)

    # model start-up against the transistors
    predicted, (t_model, v_model) = model.startup(inject["start"], inject["initial"], inject["limit"],
                                                  inject["steady"], q, gain, f0,
                                                  stop=pulse[3] - inject["start"])
    if transistor is None or predicted is None:
        error = None
    else:
        error = 100 * abs(predicted - transistor) / transistor

    # model pulse through the measured window, and its spectrum
    shaped = window(t_model, pulse, steady) * v_model
    f_spectrum, power = model.spectrum(t_model, shaped)
    lower, upper = model.band(f_spectrum, power)

    jitter_deg_per_ps = math.degrees(model.jitter_phase(1e-12, f0))
    return {
        "startup_error_pct": error,
        "bandwidth_ghz": (upper - lower) * 1e-9,
        "model_startup_ns": None if predicted is None else predicted * 1e9,
        "transistor_startup_ns": None if transistor is None else transistor * 1e9,
        "tank_q": q,
        "loop_gain": gain,
        "tank_frequency_ghz": f0 * 1e-9,
        "tank_capacitance_ff": c_on * 1e15,
        "injected_mv": inject["initial"] * 1e3,
        "injection_end_ps": inject["start"] * 1e12,
        "second_switch_ps": inject["delay"] * 1e12,
        "limit_mv": inject["limit"] * 1e3,
        "steady_mv": inject["steady"] * 1e3,
        "pair_current_ma": inject["current"] * 1e3,
        "tank_noise_uv": noise * 1e6,
        "noise_phase_deg": math.degrees(model.noise_phase(noise, inject["initial"])),
        "jitter_phase_deg_per_ps": jitter_deg_per_ps,
        "band_low_ghz": lower * 1e-9,
        "band_high_ghz": upper * 1e-9,
    }, {"model": (t_model, v_model), "shaped": shaped, "spectrum": (f_spectrum, power),
        "pulse": pulse, "period": PERIOD, "inject": inject}


def main():
    if "SIGNOFF_HEADER" not in os.environ:
        calibrate.standalone(sys.argv[1] if len(sys.argv) > 1 else "typical", "model")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    print(f"model at {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)

    # block runs and the transistors side by side
    jobs = {
        "transistor": calibrate.code_deck(CODE, GATE_STOP),
        "inject": (ngspice.ROOT / "benches/model/inject.sp").read_text(),
        "tank": (ngspice.ROOT / "benches/model/tank.sp").read_text(),
    }
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(calibrate.simulate, name, text, folder / name, header, netlist)
                   for name, text in jobs.items()]
        for future in futures:
            future.result()

    try:
        values, _ = figures(folder, vdd)
    except (model.ModelError, measure.MeasureError, WaveformError) as error:
        raise SystemExit(f"model: {error}")
    print("The tank noise is an estimate from .noise at the running operating point: ngspice has "
          "no periodic noise analysis and its devices are silent in transient.")
    print_figures(values, "a carrier")


if __name__ == "__main__":
    sys.exit(main())

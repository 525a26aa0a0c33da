"""Long model records: phase over many pulses with tank noise, the spectrum of a long train, and plots."""

import argparse
import math
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from illsrr import measure, model, model_bench  # noqa: E402
from illsrr.ngspice import ROOT, corners  # noqa: E402
from illsrr.post import PHASE_DELAY  # noqa: E402

RUNS = ROOT / "build/signoff/illsrr.sim.model/spec/model"
CORNERS = tuple(corners())
PULSES = 4096
GROUP = 16
SEED = 2026
JITTERS_PS = (0.1, 0.3, 1.0)


def noisy_pulses(count, start, initial, limit, q, gain, f0, noise_rms, delay, seed=SEED,
                 steps_per_period=100):
    """Carrier phase at a fixed delay after the edge for many pulses of (1) with tank noise.

    The Lienard form of (1) takes a white noise current whose density gives the running tank
    the integrated noise voltage noise_rms. Every pulse starts from the same injected phasor.
    Returns phases in degrees.
    """
    model._positive(count=count, initial=initial, limit=limit, q=q, f0=f0, delay=delay)
    if delay <= start:
        raise model.ModelError("the phase delay must follow the start")
    omega = 2 * math.pi * f0
    rate = model.growth_rate(q, gain, f0)
    half = limit / 2
    step = 1 / (f0 * steps_per_period)
    kick = math.sqrt(2 * noise_rms ** 2 * abs(rate) * step)
    generator = np.random.default_rng(seed)

    # integrate every pulse at once, past the delay by two periods
    v = np.full(count, float(initial))
    flux = np.zeros(count)
    stop = delay - start + 2 / f0
    times = [0.0]
    trace = [v.copy()]
    for k in range(int(math.ceil(stop / step))):
        # semi-implicit Euler keeps the tank's energy over many periods
        flux = flux + step * v
        dv = rate * (v - v ** 3 / (3 * half ** 2)) - omega ** 2 * flux
        v = v + step * dv + kick * generator.standard_normal(count)
        times.append((k + 1) * step)
        trace.append(v.copy())
    t = np.array(times) + start
    trace = np.array(trace)

    # first rising zero crossing after the delay, as for the transistors
    phases = np.empty(count)
    for pulse in range(count):
        crossing = measure.first_rising_crossing(t, trace[:, pulse], delay)
        phases[pulse] = 360.0 * crossing * f0
    return phases


def group_spreads(phases, group=GROUP):
    """Spread of each run of consecutive pulses, as the phase row takes it."""
    count = len(phases) // group
    if count == 0:
        raise model.ModelError(f"fewer than {group} pulses")
    return np.array([measure.phase_spread(phases[k * group:(k + 1) * group]) for k in range(count)])


def train_spectrum(t, pulse, period, phases_deg, f0):
    """Power spectrum of a train of pulses, each delayed by its phase error at the carrier.

    The phase errors are deviations in degrees, a few degrees at most, not absolute phases.
    """
    step = t[1] - t[0]
    per_pulse = int(round(period / step))
    if len(pulse) > per_pulse:
        pulse = pulse[:per_pulse]
    train = np.zeros(per_pulse * len(phases_deg))
    for k, phase in enumerate(phases_deg):
        shift = phase / (360.0 * f0)
        delayed = np.interp(t[:len(pulse)] - shift, t[:len(pulse)], pulse, left=0.0, right=0.0)
        train[k * per_pulse:k * per_pulse + len(pulse)] = delayed
    values = np.fft.rfft(train) * step
    frequency = np.fft.rfftfreq(len(train), step)
    return frequency, np.abs(values) ** 2 / (len(train) * step)


def corner_record(runs, corner):
    folder = runs / corner
    vdd = corners()[corner]["vdd"]
    values, waves = model_bench.figures(folder, vdd)
    inject = waves["inject"]
    f0 = values["tank_frequency_ghz"] * 1e9
    noise = values["tank_noise_uv"] * 1e-6
    print(f"  {corner}: {PULSES} pulses with tank noise", flush=True)
    phases = noisy_pulses(PULSES, inject["start"], inject["initial"], inject["limit"],
                          values["tank_q"], values["loop_gain"], f0, noise, PHASE_DELAY)
    spreads = group_spreads(phases)
    centred = (phases - np.median(phases) + 180.0) % 360.0 - 180.0
    return {"corner": corner, "values": values, "waves": waves, "phases": centred,
            "noise_rms_deg": float(np.std(centred)), "spread_mean_deg": float(np.mean(spreads)),
            "spread_max_deg": float(np.max(spreads)), "f0": f0}


def write_table(records, path):
    lines = [
        "| Corner | Estimate, rms (deg) | Simulated, rms (deg) | 16-pulse spread, mean (deg) | "
        "16-pulse spread, largest (deg) | Jitter: 0.1 / 0.3 / 1 ps rms (deg rms) |",
        "|---|---|---|---|---|---|",
    ]
    for record in records:
        jitter = " / ".join(f"{math.degrees(model.jitter_phase(j * 1e-12, record['f0'])):.2f}"
                            for j in JITTERS_PS)
        lines.append(f"| {record['corner']} | {record['values']['noise_phase_deg']:.3f} | "
                     f"{record['noise_rms_deg']:.3f} | {record['spread_mean_deg']:.3f} | "
                     f"{record['spread_max_deg']:.3f} | {jitter} |")
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def plot_envelopes(records, path, label):
    figure, axes = plt.subplots(1, len(records), figsize=(10, 3.4), sharey=True)
    for axis, record in zip(np.atleast_1d(axes), records):
        t_model, v_model = record["waves"]["model"]
        t, diff, _, stop = record["waves"]["pulse"]
        times, peaks = measure.peaks(t, diff, 0.0, stop)
        model_times, model_peaks = measure.peaks(t_model, v_model, t_model[0], t_model[-1])
        axis.plot(times * 1e9, peaks * 1e3, ".", markersize=3, label="transistors")
        axis.plot(model_times * 1e9, model_peaks * 1e3, label="model")
        values = record["values"]
        axis.axhline(0.9 * values["steady_mv"], color="gray", linestyle=":", linewidth=0.8)
        axis.set_title(f"{record['corner']}: {values['startup_error_pct']:.1f}% apart", fontsize=9)
        axis.set_xlabel("time after the CLK edge (ns)")
        axis.set_xlim(0, 0.9)
    np.atleast_1d(axes)[0].set_ylabel("tank envelope, differential (mV)")
    np.atleast_1d(axes)[0].legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Start-up at code 4, model against transistors ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


def plot_spectrum(record, path, label):
    values = record["values"]
    t_model, _ = record["waves"]["model"]
    frequency, power = record["waves"]["spectrum"]
    train_f, train_power = train_spectrum(t_model, record["waves"]["shaped"], record["waves"]["period"],
                                          record["phases"][:512], record["f0"])
    reference = power.max()
    figure, axis = plt.subplots(figsize=(8, 4))
    keep = (train_f > 10e9) & (train_f < 40e9)
    train_db = 10 * np.log10(np.maximum(train_power[keep], 1e-30) / train_power[keep].max())
    axis.plot(train_f[keep] * 1e-9, train_db, color="lightsteelblue", linewidth=0.5,
              label="train of 512 pulses, 500 MHz lines")
    keep = (frequency > 10e9) & (frequency < 40e9)
    axis.plot(frequency[keep] * 1e-9, 10 * np.log10(power[keep] / reference), color="navy",
              label="one pulse")
    axis.axhline(-10, color="gray", linestyle=":", linewidth=0.8)
    axis.axvspan(values["band_low_ghz"], values["band_high_ghz"], color="orange", alpha=0.2,
                 label=f"-10 dB band, {values['bandwidth_ghz']:.2f} GHz")
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power (dB)")
    axis.legend(loc="lower center", fontsize=8)
    axis.set_title(f"Model spectrum at the shortest window, {record['corner']} ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Long model records from the model bench's runs")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the model bench's corner runs")
    parser.add_argument("--label", default="oscillator and attenuator extracted")
    parser.add_argument("--table", default=str(ROOT / "build/model_records.md"))
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)
    records = []
    for corner in CORNERS:
        if not (runs / corner).is_dir():
            raise SystemExit(f"no model bench run at {corner} in {runs}: run make model-runs first")
        records.append(corner_record(runs, corner))
    write_table(records, pathlib.Path(args.table))
    plot_envelopes(records, ROOT / "doc/model_envelope.png", args.label)
    plot_spectrum(records[0], ROOT / "doc/model_spectrum.png", args.label)


if __name__ == "__main__":
    main()

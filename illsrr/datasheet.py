"""Datasheet plots of the transistor benches."""

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from illsrr import crossings, measure, ngspice  # noqa: E402
from illsrr.post import long_gate, pulse_edges, tank  # noqa: E402
from illsrr.waveform import read_raw, vector  # noqa: E402
from illsrr.width_sweep import WIDTHS  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CODES = range(8)
EXTRACTED = "oscillator and attenuator extracted with resistance"

# the carrier bench's last short pulse, which follows one at the same settings
PULSE = 2
BEFORE, AFTER = 0.1e-9, 0.5e-9


class LogError(Exception):
    """A run log that lacks a figure or holds one that is not a number."""


def read_figures(text, names):
    """Named figures of a log, None for one printed without a value.

    A name that is not printed, or printed with anything but a finite number, fails.
    """
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                number = float(value.split()[0])
            except (ValueError, IndexError):
                raise LogError(f"{name.strip()}: garbled value '{value.strip()}'") from None
            if not math.isfinite(number):
                raise LogError(f"{name.strip()}: value {number}")
            found[name.strip()] = number
            continue
        name, absent, _ = line.partition(" has no value")
        if absent and name.strip() in names:
            found[name.strip()] = None
    missing = [name for name in names if name not in found]
    if missing:
        raise LogError(f"not printed: {', '.join(missing)}")
    return found


def startup_by_code(text):
    """Start-up of every code in ns (None for a code that never started), and the calibrated code."""
    names = ["calibrated_code"] + [f"startup_code{code}_ns" for code in CODES]
    figures = read_figures(text, names)
    code = figures["calibrated_code"]
    if code is None or code != int(code) or int(code) not in CODES:
        raise LogError(f"calibrated code {code} is not one of 0 to 7")
    startups = {c: figures[f"startup_code{c}_ns"] for c in CODES}
    if any(value is not None and value <= 0 for value in startups.values()):
        raise LogError("a start-up that is not positive")
    return startups, int(code)


def widths_by_setting(text):
    """Width at half maximum in ns at every WIDTH setting, from the sweep's figures."""
    figures = read_figures(text, [f"fwhm_width{width}_ns" for width in WIDTHS])
    if any(value is None or value <= 0 for value in figures.values()):
        raise LogError("a width that is missing or not positive")
    return {width: figures[f"fwhm_width{width}_ns"] for width in WIDTHS}


def short_pulse(waves, vdd, index=PULSE):
    """One short pulse of a carrier run: time from its CLK edge, tank and output, and the edges."""
    t = vector(waves, "time")
    pairs = pulse_edges(t, vector(waves, "clk"), vdd)
    gate = long_gate(pairs)
    shorts = [pair for pair in pairs if pair[0] < gate[0]]
    if len(shorts) <= index:
        raise measure.MeasureError(f"{len(shorts)} short pulses, none at index {index}")
    rise, fall = shorts[index]
    keep = (t >= rise - BEFORE) & (t <= fall + AFTER)
    out = vector(waves, "outp") - vector(waves, "outn")
    return t[keep] - rise, tank(waves, "xdut.")[keep], out[keep], (rise, fall)


def envelope(t, v):
    """Half-cycle peak magnitudes over the whole of a window."""
    return measure.peaks(t, v, t[0], t[-1])


def commit_of(folder):
    path = pathlib.Path(folder) / "commit"
    return path.read_text().strip() if path.exists() else "an unrecorded commit"


def stamp(folder):
    """Record the checkout's commit beside a finished run."""
    path = pathlib.Path(folder) / "commit"
    path.write_text(crossings.commit() + "\n")
    print(f"wrote {path}")


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)
    print(f"wrote {target}")


def carrier_plot(folder, target):
    folder = pathlib.Path(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for corner in CORNERS:
        vdd = ngspice.corners()[corner]["vdd"]
        waves = read_raw(folder / "spec/carrier" / corner / "carrier.raw")
        t, diff, out, (rise, fall) = short_pulse(waves, vdd)
        del waves

        # report the figures that the plot shows
        tank_times, tank_peaks = envelope(t, diff)
        out_times, out_peaks = envelope(t, out)
        before = tank_times < fall - rise
        held = tank_peaks[before].max()
        late = np.argmax(np.where(before, 0, tank_peaks))
        vpp = measure.peak_to_peak(t, out, 0, fall - rise + 0.2e-9)
        opens, closes = measure.half_maximum_span(t, out, 0, t[-1])
        print(f"{corner}, times from the CLK edge: tank envelope up to {held * 1e3:.1f} mV "
              f"before CLK falls and {tank_peaks[late] * 1e3:.1f} mV after it, at "
              f"{tank_times[late] * 1e9:.3f} ns, output {vpp * 1e3:.1f} mVpp, above half maximum "
              f"from {opens * 1e9:.3f} to {closes * 1e9:.3f} ns ({(closes - opens) * 1e9:.3f} ns)",
              flush=True)

        # draw the typical carrier behind the envelopes
        if corner == "typical":
            top.plot(t * 1e9, diff * 1e3, color="0.8", linewidth=0.4)
            bottom.plot(t * 1e9, out * 1e3, color="0.8", linewidth=0.4)
        colour = COLOURS[corner]
        top.plot(tank_times * 1e9, tank_peaks * 1e3, color=colour)
        bottom.plot(out_times * 1e9, out_peaks * 1e3, color=colour,
                    label=f"{corner}, {vpp * 1e3:.0f} mVpp")
    for axes in (top, bottom):
        axes.axvline((fall - rise) * 1e9, color="gray", linestyle="--", linewidth=0.8)
    top.annotate("CLK falls", ((fall - rise) * 1e9, 0), xytext=(4, 0), textcoords="offset points",
                 color="gray", fontsize="small")
    top.set_ylabel("tank, differential (mV)")
    bottom.set_ylabel("output, 100 ohm (mV)")
    bottom.set_xlabel("time after the CLK edge (ns)")
    bottom.legend(loc="upper right", fontsize="small")
    figure.suptitle(f"Envelope of the third short pulse, carrier bench at {commit_of(folder)},\n"
                    f"{EXTRACTED}, typical carrier in grey", fontsize="medium")
    save(figure, target)


def startup_plot(folder, target):
    folder = pathlib.Path(folder)
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in CORNERS:
        log = (folder / "spec/calibrate" / corner / "command.log").read_text(errors="replace")
        startups, code = startup_by_code(log)
        shown = ", ".join("none" if value is None else f"{value:.3f}" for value in startups.values())
        print(f"{corner}: calibrated code {code}, start-up of codes 0 to 7 {shown} ns", flush=True)

        codes = [c for c in CODES if startups[c] is not None]
        colour = COLOURS[corner]
        axes.plot(codes, [startups[c] for c in codes], marker="o", color=colour, label=corner)
        if startups[code] is not None:
            axes.plot(code, startups[code], marker="o", markersize=14, markerfacecolor="none",
                      color=colour)
        for c in CODES:
            if startups[c] is None:
                axes.annotate("no start", (c, 0), xytext=(0, 4), textcoords="offset points",
                              ha="center", color=colour, fontsize="small")
    axes.plot([], [], marker="o", markersize=14, markerfacecolor="none", color="black",
              linestyle="none", label="calibrated code")
    axes.set_xticks(list(CODES))
    axes.set_ylim(bottom=0)
    axes.set_xlabel("skew code")
    axes.set_ylabel("start-up to 90% at the tank (ns)")
    axes.legend(loc="upper right", fontsize="small")
    axes.grid(alpha=0.3)
    axes.set_title(f"Start-up of each code alone, calibrate bench at {commit_of(folder)},\n{EXTRACTED}",
                   fontsize="medium")
    save(figure, target)


def width_plot(folder, target):
    folder = pathlib.Path(folder)
    figure, axes = plt.subplots(figsize=(8, 5))
    revisions = set()
    for corner in CORNERS:
        widths = widths_by_setting((folder / corner / "figures.log").read_text(errors="replace"))
        revisions.add(commit_of(folder / corner))
        shown = ", ".join(f"{value:.3f}" for value in widths.values())
        print(f"{corner}: width at half maximum for WIDTH 0 to 3 {shown} ns", flush=True)
        axes.plot(list(widths), list(widths.values()), marker="o", color=COLOURS[corner], label=corner)
    axes.set_xticks(list(WIDTHS))
    axes.set_ylim(bottom=0)
    axes.set_xlabel("WIDTH")
    axes.set_ylabel("output pulse width at half maximum (ns)")
    axes.legend(loc="lower right", fontsize="small")
    axes.grid(alpha=0.3)
    axes.set_title(f"Pulse width, width sweep at {' and '.join(sorted(revisions))},\n{EXTRACTED}",
                   fontsize="medium")
    save(figure, target)


PLOTS = {"carrier": carrier_plot, "startup": startup_plot, "width": width_plot}


def main():
    if sys.argv[1:2] == ["stamp"] and len(sys.argv) == 3:
        stamp(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] in PLOTS:
        PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
    else:
        raise SystemExit(f"usage: python -m illsrr.datasheet {{{','.join(PLOTS)}}} FOLDER PNG, "
                         "or stamp FOLDER")


if __name__ == "__main__":
    main()

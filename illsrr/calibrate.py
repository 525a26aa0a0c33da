"""Calibration bench: the co-simulated calibration, then every skew code alone."""

import concurrent.futures
import os
import pathlib
import sys

from illsrr import measure, ngspice
from illsrr.post import (LONG_GATE, calibrated_code, long_gate, print_figures, pulse_edges,
                         settled)
from illsrr.waveform import read_raw, vector

CODES = range(8)
WORKERS = int(os.environ.get("ILLSRR_WORKERS", "2"))

# one pulse through its fall, or the pulse and the long gate
PULSE_STOP = "2.3n"
GATE_STOP = "8n"


def code_deck(code, stop_time):
    text = (ngspice.ROOT / "benches/calibrate_code.sp").read_text()
    title, _, body = text.partition("\n")
    bits = "".join(f" bit{k}={(code >> k) & 1}" for k in range(3))
    return f"{title}\n.param{bits} stop_time={stop_time}\n{body}"


def simulate(name, text, folder, header, netlist):
    """Run a deck that includes the corner header, the netlist and the kit's cells."""
    try:
        ngspice.run(ngspice.compose(text, f".include {header}\n", cells=netlist), folder)
    except RuntimeError as error:
        raise RuntimeError(f"{name}: {error}") from None
    print(f"  {name} done", flush=True)
    return name


def code_startup(waves, vdd, steady):
    """Start-up of the first short pulse, None when it never starts."""
    t = vector(waves, "time")
    diff = vector(waves, "xdut.ta") - vector(waves, "xdut.tb")
    pulses = [pair for pair in pulse_edges(t, vector(waves, "clk"), vdd)
              if pair[1] - pair[0] <= LONG_GATE]
    if not pulses:
        raise measure.MeasureError("no short pulse")
    rise, fall = pulses[0]
    return measure.startup_time(t, diff, rise, fall, steady)


def reference_steady(waves, vdd):
    """Steady amplitude and carrier of the long gate."""
    t = vector(waves, "time")
    diff = vector(waves, "xdut.ta") - vector(waves, "xdut.tb")
    return settled(t, diff, long_gate(pulse_edges(t, vector(waves, "clk"), vdd)))


def figures(folder, vdd):
    waves = read_raw(folder / "logic/calibrate.raw")
    code, done_at = calibrated_code(waves, vdd)

    # every code shares one steady state, so the calibrated code's long gate is the reference
    steady, carrier = reference_steady(read_raw(folder / "reference/code.raw"), vdd)
    runs = {c: read_raw(folder / f"code{c}/code.raw") for c in CODES}

    startups = {c: code_startup(runs[c], vdd, steady) for c in CODES}
    result = {"calibrated_code": code, "done_ns": done_at * 1e9,
              "steady_mv": steady * 1e3, "frequency_ghz": carrier * 1e-9}
    for c in CODES:
        result[f"startup_code{c}_ns"] = None if startups[c] is None else startups[c] * 1e9
    ratio, best = startup_ratio(startups, code)
    result["best_code"] = best
    result["startup_ns"] = None if startups[code] is None else startups[code] * 1e9
    result["startup_ratio"] = ratio
    return result


def startup_ratio(startups, code):
    """Start-up of the chosen code over the fastest code that started, and that code.

    Codes that never started (None) are left out of the best. A chosen code that never
    started has no ratio.
    """
    started = {c: value for c, value in startups.items() if value is not None}
    if not started:
        return None, None
    best = min(started, key=started.get)
    if startups.get(code) is None:
        return None, best
    return startups[code] / started[best], best


def standalone(corner, bench="calibrate"):
    """Header and netlist of one corner, for a run outside signoff."""
    folder = ngspice.ROOT / "build" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(ngspice.corner_header(corner))
    (folder / "cells.spice").write_text(ngspice.block_netlist())
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner,
                      SIGNOFF_VDD=str(ngspice.corners()[corner]["vdd"]),
                      SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"))


def main():
    if "SIGNOFF_HEADER" not in os.environ:
        standalone(sys.argv[1] if len(sys.argv) > 1 else "typical")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    print(f"calibrate at {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)

    # calibration and single pulses side by side, then the long gate at the chosen code
    jobs = {"logic": (ngspice.ROOT / "benches/calibrate_logic.sp").read_text()}
    jobs.update({f"code{c}": code_deck(c, PULSE_STOP) for c in CODES})
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, text, folder / name, header, netlist)
                   for name, text in jobs.items()}
        futures["logic"].result()
        code, _ = calibrated_code(read_raw(folder / "logic/calibrate.raw"), vdd)
        print(f"  calibrated code {code}, its long gate next", flush=True)
        futures["reference"] = pool.submit(simulate, "reference", code_deck(code, GATE_STOP),
                                           folder / "reference", header, netlist)
        for future in futures.values():
            future.result()

    print_figures(figures(folder, vdd), "that code")


if __name__ == "__main__":
    sys.exit(main())

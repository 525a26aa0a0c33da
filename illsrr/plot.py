"""Plot of a calibration run: the code, the tank and the first calibrated pulse."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from illsrr import measure  # noqa: E402
from illsrr.post import tank  # noqa: E402
from illsrr.waveform import read_raw, vector  # noqa: E402


def main():
    source = pathlib.Path(sys.argv[1])
    target = pathlib.Path(sys.argv[2])
    views = sys.argv[3] if len(sys.argv) > 3 else "schematic"
    vdd = 1.2
    waves = read_raw(source)
    t = vector(waves, "time")
    diff = tank(waves)
    out = vector(waves, "outp") - vector(waves, "outn")
    code = sum((vector(waves, f"code{k}") > vdd / 2) * (1 << k) for k in range(3))
    done_at = measure.crossings(t, vector(waves, "done"), vdd / 2)[0]
    rises = measure.clock_edges(t, vector(waves, "clk"), vdd)
    pulse = rises[rises > done_at][0]

    # thin the long trace for the overview
    stride = max(1, len(t) // 100000)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 8))
    top.plot(t[::stride] * 1e9, code[::stride], drawstyle="steps-post")
    top.axvline(done_at * 1e9, color="gray", linestyle="--", label="DONE")
    top.set_ylabel("skew code")
    top.legend(loc="upper left")
    middle.plot(t[::stride] * 1e9, diff[::stride] * 1e3, linewidth=0.3)
    middle.set_ylabel("tank (mV)")
    middle.set_xlabel("time (ns)")
    window = (t > pulse - 0.1e-9) & (t < pulse + 1.3e-9)
    bottom.plot((t[window] - pulse) * 1e9, diff[window] * 1e3, label="tank")
    bottom.plot((t[window] - pulse) * 1e9, out[window] * 1e3, label="output, 100 ohm")
    bottom.set_xlabel("time after the CLK edge (ns)")
    bottom.set_ylabel("differential (mV)")
    bottom.legend(loc="upper right")
    figure.suptitle(f"Calibration and the first calibrated pulse, typical corner, {views}")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()

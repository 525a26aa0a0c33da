"""Pulse width at every WIDTH setting, outside signoff."""

import concurrent.futures
import re
import sys

from illsrr import crossings, ngspice
from illsrr.post import width_figures
from illsrr.waveform import read_raw

WIDTHS = range(4)
FOLDER = ngspice.ROOT / "build/plots/width"

# each run holds two settings, as the width bench holds WIDTH 0 and 3
PAIRS = [(0, 1), (2, 3)]


def deck(early, late):
    """The width bench with WIDTH early for the first two pulses and late for the last two."""
    text = (ngspice.ROOT / "benches/width.sp").read_text()
    settings = re.findall(r"^\.param early0=.*$", text, re.MULTILINE)
    if len(settings) != 1:
        raise ValueError(f"{len(settings)} WIDTH setting lines in the width bench instead of one")
    bits = " ".join(f"{name}{k}={(width >> k) & 1}"
                    for name, width in (("early", early), ("late", late)) for k in range(2))
    return text.replace(settings[0], f".param {bits}")


def pair_widths(waves, vdd, pair):
    """Width at half maximum of the second pulse at each setting of one run, by WIDTH."""
    figures = width_figures(waves, vdd)
    early, late = pair
    return {early: figures["fwhm_short_ns"], late: figures["fwhm_long_ns"]}


def figure_lines(widths):
    return [f"fwhm_width{width}_ns = {widths[width]:.6g}" for width in sorted(widths)]


def simulate(pair, header, cells, folder):
    name = f"width{pair[0]}{pair[1]}"
    ngspice.run(ngspice.compose(deck(*pair), header), folder / name, cells)
    print(f"  {name} done", flush=True)
    return folder / name / "width.raw"


def sweep(corner):
    vdd = ngspice.corners()[corner]["vdd"]
    header = ngspice.corner_header(corner)
    cells = crossings.netlist()
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    revision = crossings.commit()
    print(f"width sweep at {corner} in {folder}", flush=True)

    # run both decks of a corner side by side
    with concurrent.futures.ThreadPoolExecutor(len(PAIRS)) as pool:
        raws = {pair: pool.submit(simulate, pair, header, cells, folder) for pair in PAIRS}
        widths = {}
        for pair, raw in raws.items():
            widths.update(pair_widths(read_raw(raw.result()), vdd, pair))

    # record the figures and the commit for the plot
    lines = figure_lines(widths)
    (folder / "figures.log").write_text("\n".join(lines) + "\n")
    (folder / "commit").write_text(revision + "\n")
    for line in lines:
        print(line)


def main():
    corners = sys.argv[1:] or ["typical"]
    unknown = [corner for corner in corners if corner not in ngspice.corners()]
    if unknown:
        raise SystemExit(f"no corner {', '.join(unknown)}")
    for corner in corners:
        sweep(corner)


if __name__ == "__main__":
    main()

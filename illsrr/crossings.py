"""Range crossings: every block bench and the carrier bench beyond the three corners."""

import concurrent.futures
import os
import pathlib
import subprocess
import sys
import tomllib

from illsrr import ngspice

# Every crossing of the supply and temperature limits at each MOS corner, with the passives and
# IBIAS that the corners tie to it, and the passives against the transistors. The two crossings
# that are sign-off corners keep their names.
MOS_CORNERS = {"typical": ("tt", "typ", 50e-6), "slow": ("ss", "wcs", 45e-6), "fast": ("ff", "bcs", 55e-6)}
SUPPLIES = {"low": 1.08, "high": 1.32}
TEMPERATURES = {"cold": -40, "hot": 105}
CORNER_NAMES = {"slow_low_cold": "slow_cold", "fast_high_hot": "fast_hot"}


def range_crossings():
    table = {}
    for mos, (process, passives, ibias) in MOS_CORNERS.items():
        for supply, vdd in SUPPLIES.items():
            for temperature, temp in TEMPERATURES.items():
                name = f"{mos}_{supply}_{temperature}"
                table[CORNER_NAMES.get(name, name)] = {
                    "process": process, "vdd": vdd, "temp": temp, "res": passives, "cap": passives,
                    "hbt": passives, "params": {"ibias": ibias}}
    table["slow_mos_fast_passives"] = {"process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs",
                                       "cap": "bcs", "hbt": "bcs", "params": {"ibias": 45e-6}}
    table["fast_mos_slow_passives"] = {"process": "ff", "vdd": 1.32, "temp": 105, "res": "wcs",
                                       "cap": "wcs", "hbt": "wcs", "params": {"ibias": 55e-6}}
    return table


CROSSINGS = range_crossings()


def within(low=None, high=None):
    def check(value):
        return (low is None or value >= low) and (high is None or value <= high)
    check.text = (f"{low} to {high}" if low is not None and high is not None
                  else f"at least {low}" if low is not None else f"at most {high}")
    return check


def measured(value):
    return True


measured.text = "measured"


def skew_rises(figures):
    skews = [figures[f"skew_code{code}"] for code in range(8)]
    return all(later > earlier for earlier, later in zip(skews, skews[1:]))


skew_rises.text = "skew rises with every code"


# figures judged at each crossing: the rows of the specification, and whether the block still works
CHECKS = {
    "carrier": {"frequency_ghz": within(22.5, 26.5), "output_mvpp": within(150),
                "leakage_db": within(25), "vce_max_v": within(high=1.5)},
    "oscillator": {"started": within(1), "startup_ns": within(high=0.8),
                   "frequency_ghz": within(22.5, 26.5), "vce_max_v": within(high=1.5),
                   "residue_pct": measured, "injected_mv": measured},
    "attenuator": {"on_off_ratio_db": within(25), "on_loss_db": measured},
    "clock_tree": {"clk_int_rise_delay_ps": measured, "trig_rise_delay_ps": measured,
                   "strobe_rise_delay_ps": measured, "fsm_clk_fall_delay_ps": measured},
    "glitch_gen": {"window_ns_width0": measured, "window_ns_width3": measured,
                   "close_before_clock_fall_ps": within(0), "disabled_vctrl_max_v": within(high=0.12)},
    "skew_delay": {"skew_code1": measured, "skew_code7": measured, "skew_rises": skew_rises,
                   "first_pulse_error_ps": measured},
    "comparator": {"margin_mv12_ps": within(0), "margin_mv5_ps": measured},
    "comparator_hold": {"firing_best_move_30_mv": measured, "swap_share": measured},
    "env_detector": {"live_split_mv": within(0), "live_minus_best_mv": measured,
                     "best_move_30_mv": measured},
}


def drawn_cells():
    """Cells that the illsrr configuration simulates extracted, with their netlists."""
    with open(ngspice.ROOT / "signoff/illsrr.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {cell["name"]: cell["extracted"].replace("{cell}", cell["name"])
            for cell in table.get("cell", []) if cell.get("layout")}


def netlist():
    """Every leaf block, the drawn ones as the sign-off benches simulate them (make merged)."""
    parts = []
    drawn = drawn_cells()
    for block in ngspice.BLOCKS:
        path = ngspice.ROOT / (drawn[block] if block in drawn else f"spice/{block}.sp")
        if not path.exists():
            raise SystemExit(f"no {path}: run make merged first")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def figures_of(text):
    """Every 'name = number' line of a log, the last value of a name kept."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or " " in name.strip():
            continue
        try:
            found[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return found


def carrier_figures(folder, vdd):
    """Run the carrier post on a finished carrier run."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, "-m", "illsrr.post", "carrier"], env=env,
                            cwd=ngspice.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"carrier post failed: {result.stderr.strip() or result.stdout.strip()}")
    return figures_of(result.stdout)


def judge(bench, figures):
    """Rows of (figure, value, bound, verdict) for one run."""
    rows = []
    for name, check in CHECKS[bench].items():
        if name in figures:
            value = figures[name]
            rows.append((name, f"{value:.4g}", check.text, "pass" if check(value) else "fail"))
        elif name == check.__name__:
            try:
                verdict = "pass" if check(figures) else "fail"
            except KeyError as missing:
                verdict = f"fail, {missing} not measured"
            rows.append((name, "", check.text, verdict))
        else:
            rows.append((name, "not measured", check.text, "fail"))
    return rows


def run_one(bench, crossing, cells):
    settings = CROSSINGS[crossing]
    deck = ngspice.ROOT / ("benches/carrier.sp" if bench == "carrier" else f"benches/blocks/{bench}.sp")
    folder = ngspice.ROOT / "build/crossings" / bench / crossing
    text = ngspice.compose(deck.read_text(), ngspice.header_lines(settings))
    try:
        log = ngspice.run(text, folder, cells)
        figures = carrier_figures(folder, settings["vdd"]) if bench == "carrier" else figures_of(log)
    except RuntimeError as error:
        return [("run", "", "completes", f"fail, {error}")]
    return judge(bench, figures)


def commit(folder=None):
    """Short hash of the checkout that holds folder, marked when it had uncommitted changes."""
    where = folder or ngspice.ROOT
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=where,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RuntimeError(f"no git checkout at {where}")
    # the document that this script writes does not count as a change
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                            cwd=where, capture_output=True, text=True).stdout.splitlines()
    dirty = [line for line in status if not line.endswith("doc/crossings.md")]
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


DOCUMENT = ngspice.ROOT / "doc/crossings.md"
CROSSING_HEADER = "| Block | Crossing | Figure | Value | Bound | Result | Commit |"
MISMATCH_HEADER = "| Corner | Sample | Calibrated code | Best code | Ratio | Start-up (ns) | Result | Commit |"

# bounds of the calibration's mismatch rows in the specification
RATIO_MAX = 1.10
STARTUP_MAX_NS = 0.8


def cells_of(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def earlier_rows(text):
    """Crossing and mismatch rows already in the document. Rows marked 'not run yet' are dropped."""
    crossing, mismatch, section = [], [], None
    for line in text.splitlines():
        if line.startswith("| Block | Crossing |"):
            section = crossing
            continue
        if line.startswith("| Corner | Sample |"):
            section = mismatch
            continue
        if not line.startswith("|"):
            section = None
            continue
        if section is None or line.startswith("|---"):
            continue
        cells = cells_of(line)
        if len(cells) != (7 if section is crossing else 8):
            raise ValueError(f"unread row: {line}")
        if cells[5 if section is crossing else 6] == "not run yet":
            continue
        section.append(tuple(cells))
    return crossing, mismatch


def update_document(crossing_rows=(), mismatch_rows=(), pending=()):
    """Replace the rows of the same block and crossing, or corner and sample, in the document as it is now.

    The document is read again at every update, so that runs in other folders or at the same
    time keep their rows.
    """
    crossing, mismatch = earlier_rows(DOCUMENT.read_text()) if DOCUMENT.exists() else ([], [])
    for fresh, table in ((crossing_rows, crossing), (mismatch_rows, mismatch)):
        keys = {(row[0], row[1]) for row in fresh}
        table[:] = [row for row in table if (row[0], row[1]) not in keys] + list(fresh)
    return write_document(crossing, mismatch, pending)


def write_document(crossing_rows, mismatch_rows, pending=()):
    """The crossings document: the crossings, then the mismatch runs."""
    benches, names = list(CHECKS), list(CROSSINGS)
    crossing_rows = sorted(crossing_rows, key=lambda row: (benches.index(row[0]), names.index(row[1])))
    lines = [
        "# Range crossings",
        "",
        "Each block bench from benches/blocks/ and the carrier bench runs once at each crossing below "
        "through `make crossings` (`python -m illsrr.crossings`, with `-j N` for N runs side by side, "
        "or with block names and `--at CROSSING` for a few runs). The drawn cells are simulated as the sign-off benches simulate them, "
        "extracted by signoff with their parallel fingers merged, and every other block on its "
        "schematic. A bound is a row of the specification or what the block needs to work. A figure "
        "marked measured has no bound and is recorded. Each row names the commit at which it ran.",
        "",
        "| Crossing | MOS | HBT, resistors, capacitors | VDD | Temperature | IBIAS |",
        "|---|---|---|---|---|---|",
    ]
    for name, settings in CROSSINGS.items():
        lines.append(f"| {name} | {settings['process']} | {settings['hbt']} | {settings['vdd']} V "
                     f"| {settings['temp']} C | {settings['params']['ibias'] * 1e6:.0f} uA |")
    lines += ["", CROSSING_HEADER, "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in crossing_rows]
    done = {(row[0], row[1]) for row in crossing_rows}
    lines += [f"| {bench} | {crossing} | | | | not run yet | |" for bench in pending
              for crossing in CROSSINGS if (bench, crossing) not in done]
    lines += [
        "",
        "## Mismatch",
        "",
        "Each row is one run of the calibration bench with mismatch on, through `signoff sim "
        "signoff/illsrr.toml calibrate --corner CORNER --samples N`, with the drawn cells extracted. "
        "The seeds are fixed, so the first four samples at typical are those of the sign-off run. "
        "A sample is judged against the specification's bounds on the calibrated code's start-up "
        f"over the best code's (at most {RATIO_MAX}) and on its start-up (at most {STARTUP_MAX_NS} ns). "
        "The rows are written by `python -m illsrr.crossings --mismatch FOLDER`. Rows at 4784301 "
        "ran on the drawn cells extracted as capacitance only, and later rows on the cells extracted "
        "with their wiring resistance. Rows at e0c3d0e and c07681d ran on the present circuit.",
        "",
        MISMATCH_HEADER,
        "|---|---|---|---|---|---|---|---|",
    ]
    mismatch_rows = sorted(mismatch_rows, key=lambda row: (row[0] != "typical", row[0],
                                                           0 if row[1] == "nominal" else int(row[1])))
    lines += ["| " + " | ".join(row) + " |" for row in mismatch_rows]
    DOCUMENT.write_text("\n".join(lines) + "\n")
    return DOCUMENT


def mismatch_row(run, revision):
    """One calibration run folder of signoff sim as a row of the mismatch table."""
    log = run / "command.log"
    if not log.exists():
        raise ValueError(f"no {log}")
    figures = figures_of(log.read_text(errors="replace"))
    missing = [name for name in ("calibrated_code", "best_code", "startup_ratio", "startup_ns")
               if name not in figures]
    corner, _, sample = run.name.partition("_sample_")
    if missing:
        return (corner, sample or "nominal", "", "", "", "", f"fail, {', '.join(missing)} not printed",
                revision)
    ratio, startup = figures["startup_ratio"], figures["startup_ns"]
    passed = ratio <= RATIO_MAX and startup <= STARTUP_MAX_NS
    return (corner, sample or "nominal", f"{figures['calibrated_code']:.0f}", f"{figures['best_code']:.0f}",
            f"{ratio:.3f}", f"{startup:.3f}", "pass" if passed else "fail", revision)


def add_mismatch(folders):
    """Rows of every run under the given calibrate folders, replacing the same corner and sample."""
    fresh = []
    for folder in map(pathlib.Path, folders):
        runs = [run for run in sorted(folder.iterdir()) if run.is_dir()]
        if not runs:
            raise SystemExit(f"no calibration runs under {folder}")
        revision = commit(folder)
        for run in runs:
            row = mismatch_row(run, revision)
            print("  " + " | ".join(row), flush=True)
            fresh.append(row)
    return update_document(mismatch_rows=fresh)


def main():
    if sys.argv[1:2] == ["--mismatch"]:
        target = add_mismatch(sys.argv[2:])
        print(f"wrote {target}")
        return
    arguments = sys.argv[1:]
    crossings, workers = list(CROSSINGS), 1
    if "-j" in arguments:
        where = arguments.index("-j")
        workers = int(arguments[where + 1])
        del arguments[where:where + 2]
    if "--at" in arguments:
        where = arguments.index("--at")
        crossings = arguments[where + 1:where + 2]
        del arguments[where:where + 2]
        if not crossings or crossings[0] not in CROSSINGS:
            raise SystemExit(f"--at takes one of {', '.join(CROSSINGS)}")
    benches = arguments or list(CHECKS)
    unknown = [bench for bench in benches if bench not in CHECKS]
    if unknown:
        raise SystemExit(f"no crossing checks for {', '.join(unknown)}")
    cells = netlist()
    here = commit()
    table = []

    # one ngspice run a worker, each in its own folder; the document is written here alone
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(run_one, bench, crossing, cells): (bench, crossing)
                   for bench, crossing in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, crossing = futures[future]
            rows = [(bench, crossing) + row + (here,) for row in future.result()]
            print(f"{bench} at {crossing}", flush=True)
            for row in rows:
                print("  " + " | ".join(row[2:6]), flush=True)
            table += rows

            # keep what has run, so that a run cut short still leaves its rows
            target = update_document(crossing_rows=rows, pending=benches)
    failed = sum(1 for row in table if row[5].startswith("fail"))
    print(f"wrote {target}: {len(table) - failed} passed, {failed} failed")


if __name__ == "__main__":
    main()

"""Range crossings: every block bench and the carrier bench beyond the three corners."""

import os
import pathlib
import subprocess
import sys
import tomllib

from illsrr import ngspice

# slow and cold is the slow_cold corner of the sign-off run; IBIAS follows the MOS corner
CROSSINGS = {
    "slow_cold": ngspice.corners()["slow_cold"],
    "fast_hot_low_supply": {"process": "ff", "vdd": 1.08, "temp": 105, "res": "bcs", "cap": "bcs",
                            "hbt": "bcs", "params": {"ibias": 55e-6}},
    "slow_mos_fast_passives": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs",
                               "hbt": "bcs", "params": {"ibias": 45e-6}},
    "fast_mos_slow_passives": {"process": "ff", "vdd": 1.32, "temp": 105, "res": "wcs", "cap": "wcs",
                               "hbt": "wcs", "params": {"ibias": 55e-6}},
}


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


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ngspice.ROOT,
                            capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=ngspice.ROOT, capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_table(table, benches):
    """The crossings document, with every bench that has not run yet listed as such."""
    lines = [
        "# Range crossings",
        "",
        f"This table was written by `make crossings` (`python -m illsrr.crossings`) at commit {commit()}, "
        f"with {' and '.join(drawn_cells())} extracted (parallel fingers merged) and every other block on its schematic. Each block bench "
        "from benches/blocks/ and the carrier bench ran once at each crossing below, one at a time. A bound "
        "is a row of the specification or what the block needs to work. A figure marked measured has no "
        "bound and is recorded.",
        "",
        "| Crossing | MOS | HBT, resistors, capacitors | VDD | Temperature | IBIAS |",
        "|---|---|---|---|---|---|",
    ]
    for name, settings in CROSSINGS.items():
        lines.append(f"| {name} | {settings['process']} | {settings['hbt']} | {settings['vdd']} V "
                     f"| {settings['temp']} C | {settings['params']['ibias'] * 1e6:.0f} uA |")
    lines += ["", "| Block | Crossing | Figure | Value | Bound | Result |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in table]
    done = {(row[0], row[1]) for row in table}
    lines += [f"| {bench} | {crossing} | | | | not run yet |" for bench in benches
              for crossing in CROSSINGS if (bench, crossing) not in done]
    target = ngspice.ROOT / "doc/crossings.md"
    target.write_text("\n".join(lines) + "\n")
    return target


def main():
    benches = sys.argv[1:] or list(CHECKS)
    cells = netlist()
    table = []
    for bench in benches:
        for crossing in CROSSINGS:
            print(f"{bench} at {crossing}", flush=True)
            for row in run_one(bench, crossing, cells):
                table.append((bench, crossing) + row)
                print("  " + " | ".join(row), flush=True)
            # keep what has run, so that a run cut short still leaves its table
            target = write_table(table, benches)
    failed = sum(1 for row in table if row[-1].startswith("fail"))
    print(f"wrote {target}: {len(table) - failed} passed, {failed} failed")


if __name__ == "__main__":
    main()

"""Calibration logic through the stock flow"""

import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_fsm"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def worst_slack(report):
    """Setup and hold slack in ns from OpenSTA's report_worst_slack -max and -min."""
    figures = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} {NUMBER}\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of worst slack {kind} instead of one")
        figures[kind] = float(found[0])
    return figures["max"], figures["min"]


def worst_over_corners(reports):
    """Smallest setup and hold slack over the reports of every corner."""
    if not reports:
        raise FlowError("no corner reports")
    slacks = [worst_slack(report) for report in reports.values()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def route_violations(log):
    """Violations that the detailed router left at its last iteration."""
    found = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not found:
        raise FlowError("the detailed routing log gives no violation count")
    return int(found[-1])


def cell_usage(metrics):
    """Cell count and cell area in um2, fill excluded, from the final metrics."""
    try:
        data = json.loads(metrics)
        return (int(data["finish__design__instance__count__stdcell"]),
                float(data["finish__design__instance__area__stdcell"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable final metrics: {error}") from error


def folder(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


def run(command, log, environment=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=environment, cwd=ROOT)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from error
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n"
                        + "\n".join(tail))


def run_flow():
    # start from empty work folders, so that make redoes every step
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    print(f"flow: {DESIGN} on {PLATFORM} to a routed layout in {WORK}", flush=True)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={CORES}", "finish"], WORK / "flow.log")


def time_corners():
    reports = {}
    for corner, liberty in LIBERTY.items():
        print(f"flow: timing the routed layout at the {corner} corner", flush=True)
        environment = dict(os.environ,
                           LIBERTY=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / liberty),
                           RESULTS_DIR=str(folder("results")))
        report = WORK / f"slack_{corner}.rpt"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)],
            report, environment)
        reports[corner] = read_text(report)
        setup, hold = worst_slack(reports[corner])
        print(f"flow: {corner} setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
    return reports


def main():
    start = time.monotonic()
    try:
        # route, then time each corner alone
        run_flow()
        reports = time_corners()
        setup, hold = worst_over_corners(reports)

        # read the router's count and the cell usage
        violations = route_violations(read_text(folder("logs") / "5_2_route.log"))
        cells, area = cell_usage(read_text(folder("logs") / "6_report.json"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # report the run's cost, then the figures
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {cells} cells, {area:.1f} um2 of cells, fill excluded")
    print(f"flow: wall time {time.monotonic() - start:.0f} s, "
          f"CPU time {children.ru_utime + children.ru_stime:.0f} s")
    print(f"worst_setup_slack_ns = {setup:.4f}")
    print(f"worst_hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

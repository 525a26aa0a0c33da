"""Flow report parsing"""

import json

import pytest

from illsrr import flow


def report(setup, hold):
    return (f"[INFO ODB-0227] LEF file: sg13g2_stdcell.lef\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            f"Startpoint: done$_DFFE_NN0P_\n")


def test_worst_slack_reads_setup_and_hold():
    assert flow.worst_slack(report("0.3125", "-0.0420")) == (0.3125, -0.042)


def test_worst_slack_reads_exponents():
    assert flow.worst_slack(report("1.5e-01", "2e-3")) == (0.15, 0.002)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_takes_the_smallest_of_each(order):
    texts = {"slow": report("-0.1881", "0.2893"), "fast": report("0.2841", "0.1222")}
    reports = {corner: texts[corner] for corner in order}
    assert flow.worst_over_corners(reports) == (-0.1881, 0.1222)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.2\n",
    "worst slack min 0.2\n",
    "worst slack max abc\nworst slack min 0.1\n",
    "worst slack max 0.2\nworst slack max 0.3\nworst slack min 0.1\n",
])
def test_worst_slack_fails_on_a_garbled_report(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


def test_worst_over_corners_fails_without_reports():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


def test_route_violations_takes_the_last_iteration():
    log = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
           "[INFO DRT-0199]   Number of violations = 40.\n"
           "[INFO DRT-0199]   Number of violations = 6.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n"
           "[INFO DRT-0198] Complete detail routing.\n")
    assert flow.route_violations(log) == 3


def test_route_violations_fails_without_a_count():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_cell_usage_reads_the_final_metrics():
    metrics = json.dumps({"finish__design__instance__count__stdcell": 149,
                          "finish__design__instance__area__stdcell": 2099.26})
    assert flow.cell_usage(metrics) == (149, 2099.26)


@pytest.mark.parametrize("metrics", ["", "{", json.dumps({"finish__design__instance__count": 3})])
def test_cell_usage_fails_on_garbled_metrics(metrics):
    with pytest.raises(flow.FlowError):
        flow.cell_usage(metrics)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "slack_slow.rpt")


def test_failing_step_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "step.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run([str(tmp_path / "nokit")], tmp_path / "step.log")

"""Judging of the crossing runs."""

import pytest

from illsrr import crossings

LOG = """Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
t_out               =  2.572798e-09
frequency_ghz = 24.97
output_mvpp = 140.0
output_mvpp = 210.5
leakage_db = garbled
vce_max_v = 1.62
"""


def test_figures_of_a_log_keeps_the_last_value_and_skips_the_rest():
    figures = crossings.figures_of(LOG)
    assert figures["frequency_ghz"] == 24.97
    assert figures["output_mvpp"] == 210.5
    assert figures["t_out"] == 2.572798e-09
    assert "leakage_db" not in figures
    assert "Doing analysis at TEMP" not in figures


def test_carrier_rows_against_the_specification():
    rows = {row[0]: row for row in crossings.judge("carrier", crossings.figures_of(LOG))}
    assert rows["frequency_ghz"][3] == "pass"
    assert rows["output_mvpp"][3] == "pass"
    assert rows["vce_max_v"][3] == "fail"
    assert rows["leakage_db"][1:] == ("not measured", "at least 25", "fail")


def test_bounds_on_either_side():
    band = crossings.within(22.5, 26.5)
    assert band(22.5) and band(26.5) and not band(22.4) and not band(26.6)
    assert crossings.within(high=1.5)(1.5) and not crossings.within(high=1.5)(1.51)
    assert crossings.within(25)(25.0) and not crossings.within(25)(24.9)


def test_skew_must_rise_with_every_code():
    rising = {f"skew_code{code}": 6.0 * code for code in range(8)}
    rows = {row[0]: row for row in crossings.judge("skew_delay", rising)}
    assert rows["skew_rises"][3] == "pass"
    stuck = dict(rising, skew_code5=rising["skew_code4"])
    assert {row[0]: row for row in crossings.judge("skew_delay", stuck)}["skew_rises"][3] == "fail"
    reversed_codes = {f"skew_code{code}": 42.0 - 6.0 * code for code in range(8)}
    assert {row[0]: row for row in crossings.judge("skew_delay", reversed_codes)}["skew_rises"][3] == "fail"


def test_a_skew_that_was_not_measured_fails():
    partial = {f"skew_code{code}": 6.0 * code for code in range(7)}
    verdict = {row[0]: row for row in crossings.judge("skew_delay", partial)}["skew_rises"][3]
    assert verdict.startswith("fail") and "skew_code7" in verdict


DOCUMENT = """# Range crossings

Each row names the commit at which it ran.

| Block | Crossing | Figure | Value | Bound | Result | Commit |
|---|---|---|---|---|---|---|
| carrier | slow_cold | frequency_ghz | 23.28 | 22.5 to 26.5 | pass | abc1234 |
| env_detector | slow_cold | | | | not run yet | |

## Mismatch

| Corner | Sample | Calibrated code | Best code | Ratio | Start-up (ns) | Result | Commit |
|---|---|---|---|---|---|---|---|
| typical | 2 | 4 | 4 | 1.000 | 0.367 | pass | def5678 |
"""


def test_earlier_rows_drop_runs_not_made():
    crossing, mismatch = crossings.earlier_rows(DOCUMENT)
    assert crossing == [("carrier", "slow_cold", "frequency_ghz", "23.28", "22.5 to 26.5", "pass", "abc1234")]
    assert mismatch == [("typical", "2", "4", "4", "1.000", "0.367", "pass", "def5678")]


def test_a_garbled_row_fails():
    with pytest.raises(ValueError):
        crossings.earlier_rows(DOCUMENT.replace("| 23.28 | 22.5 to 26.5 | pass |", "| 23.28 | pass |"))


def calibration_run(tmp_path, name, text):
    run = tmp_path / name
    run.mkdir()
    (run / "command.log").write_text(text)
    return run


def test_mismatch_row_reads_the_calibration_figures(tmp_path):
    run = calibration_run(tmp_path, "slow_cold_sample_3", "calibrate at slow_cold\ncalibrated_code = 7\n"
                          "best_code = 3\nstartup_ns = 0.62\nstartup_ratio = 1.07\n")
    assert crossings.mismatch_row(run, "abc1234") == (
        "slow_cold", "3", "7", "3", "1.070", "0.620", "pass", "abc1234")


def test_mismatch_row_fails_over_either_bound(tmp_path):
    ratio = calibration_run(tmp_path, "typical_sample_5", "calibrated_code = 7\nbest_code = 3\n"
                            "startup_ns = 0.5\nstartup_ratio = 1.2\n")
    late = calibration_run(tmp_path, "typical_sample_6", "calibrated_code = 3\nbest_code = 3\n"
                           "startup_ns = 0.9\nstartup_ratio = 1.0\n")
    assert crossings.mismatch_row(ratio, "x")[6] == "fail"
    assert crossings.mismatch_row(late, "x")[6] == "fail"


def test_mismatch_row_without_a_figure_fails(tmp_path):
    run = calibration_run(tmp_path, "typical", "calibrated_code = 4\nstartup_ns = 0.4\n")
    row = crossings.mismatch_row(run, "x")
    assert row[1] == "nominal"
    assert row[6].startswith("fail") and "startup_ratio" in row[6]
    with pytest.raises(ValueError):
        crossings.mismatch_row(tmp_path / "missing", "x")


def test_an_update_keeps_the_rows_that_it_does_not_replace(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "DOCUMENT", tmp_path / "crossings.md")
    crossings.DOCUMENT.write_text(DOCUMENT)
    fresh = ("carrier", "slow_cold", "frequency_ghz", "23.30", "22.5 to 26.5", "pass", "fed9876")
    other = ("carrier", "slow_mos_fast_passives", "frequency_ghz", "25.48", "22.5 to 26.5", "pass", "fed9876")
    crossings.update_document(crossing_rows=[fresh])
    crossings.update_document(crossing_rows=[other])
    crossing, mismatch = crossings.earlier_rows(crossings.DOCUMENT.read_text())
    assert crossing == [fresh, other]
    assert mismatch == [("typical", "2", "4", "4", "1.000", "0.367", "pass", "def5678")]

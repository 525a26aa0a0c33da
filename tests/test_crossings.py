"""Judging of the crossing runs."""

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

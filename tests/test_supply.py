"""Buffer loads found in an extracted oscillator, and the drop measured to them."""

import pytest

from illsrr.supply import SupplyError, deck, load_nodes

EXTRACTED = """* oscillator, extracted by Magic
.subckt oscillator clka clkb clk_int ibias ta tb bufp bufn vdd vss
X2 vdd__label11xt15 col1__label17xt0 vss__label18xt126 rppd l=3.4u w=8u b=0 postsim=1
X80 col2__label16xt0 vdd__label11xt14 vss__label18xt115 rppd l=3.4u w=8u b=0 postsim=1
X35 nbias__w_1t1 b1__w_2t0 vss__label18xt82 rppd l=7.5u w=0.5u b=0 postsim=1
Rw1 vdd vdd__label11xt15 0.5
.ends oscillator
"""


def test_each_load_by_its_collector_either_way_round():
    assert load_nodes(EXTRACTED) == {"col1": "vdd__label11xt15", "col2": "vdd__label11xt14"}


def test_a_missing_load_fails():
    with pytest.raises(SupplyError, match="col1"):
        load_nodes(EXTRACTED.replace("X2 vdd", "X2 vss").replace("w=8u b=0 postsim=1\nX80", "w=4u\nX80"))


def test_a_load_off_the_supply_fails():
    with pytest.raises(SupplyError, match="not between vdd"):
        load_nodes(EXTRACTED.replace("vdd__label11xt15 col1", "nbias__w_1t2 col1"))


def test_no_oscillator_fails():
    with pytest.raises(SupplyError, match="no oscillator"):
        load_nodes(EXTRACTED.replace(".subckt oscillator", ".subckt other"))


def test_the_drop_is_supply_less_load_in_millivolts():
    text = deck({"col1": "vdd__label11xt15", "col2": "vdd__label11xt14"})
    assert "let drop_col1 = 1000*(v(vdd) - v(xosc.vdd__label11xt15))" in text
    assert "let drop_col2 = 1000*(v(vdd) - v(xosc.vdd__label11xt14))" in text
    assert text.count(".endc") == 1 and text.rstrip().endswith(".end")
    assert text.index("drop_col1") > text.index("\n.control")

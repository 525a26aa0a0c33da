"""HBT terminals found through the hierarchy."""

import pytest

from illsrr.netlist import NetlistError, hbt_terminals

CELLS = """* two levels
.subckt core c1 c2 tail vdd vss
xq1 c1 b1 e1 vss npn13G2 Nx=2
xq2 c2 b2 tail vss npn13G2 Nx=2  $ shares the tail
xm1 e1 g tail vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt top a b vdd vss
xcore a b
+ t vdd vss core
xbuf vdd a out vss npn13G2
.ends
"""

BENCH = """* bench
xdut n1 n2 vdd 0 top
"""


def test_every_hbt_with_its_full_node_names():
    found = hbt_terminals([CELLS, BENCH])
    assert sorted(found) == sorted([
        ("xdut.xcore.xq1", "n1", "xdut.xcore.e1"),
        ("xdut.xcore.xq2", "n2", "xdut.t"),
        ("xdut.xbuf", "vdd", "xdut.out"),
    ])


def test_an_unread_wrapper_cell_fails():
    # the core sits in a wrapper whose text was never read, as an included extracted netlist would
    wrapped = CELLS.replace("xcore a b\n+ t vdd vss core", "xcore a b t vdd vss core_wrapper")
    with pytest.raises(NetlistError, match="core_wrapper"):
        hbt_terminals([wrapped, BENCH])


def test_kit_devices_and_standard_cells_need_no_text():
    text = """* kit only
xr a b vss rppd w=0.5u l=2u
xc a vss cap_cmim w=2u l=2u
xbuf y a vdd vss sg13g2_buf_1
xq c b e vss npn13G2l
"""
    assert hbt_terminals([text]) == [("xq", "c", "e")]


def test_port_count_mismatch_fails():
    with pytest.raises(NetlistError):
        hbt_terminals([CELLS, "* bench\nxdut n1 n2 vdd top\n"])


def test_no_hbt():
    assert hbt_terminals(["* empty\nr1 a b 1k\n"]) == []

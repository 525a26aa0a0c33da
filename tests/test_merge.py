"""Parallel fingers of an extracted netlist merged into one device with a multiplier."""

import pytest

from illsrr.merge import count, merge, parse_device, value

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.4u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=12u as=4p ps=14u w=10u l=0.4u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=1u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.4u pre_layout=0
X4 a b cap_cmim l=6.4u w=6.4u
X5 a g b vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=5u l=0.4u pre_layout=0
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    return {parse_device(line)[0]: parse_device(line) for line in text.splitlines()
            if parse_device(line) is not None}


def test_fingers_on_the_same_nets_and_size_become_one_device():
    merged = merge(EXTRACTED)
    assert count(EXTRACTED) == 5
    assert count(merged) == 4
    name, nets, model, parameters = devices(merged)["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert parameters["m"] == "2"
    assert "ng" not in parameters
    assert value(parameters["w"]) == pytest.approx(10e-6)
    assert parameters["l"] == "0.4u"


def test_areas_follow_their_nets_when_a_finger_is_turned_round():
    # X1 has b as its drain, so its ad belongs to b and its as to a
    parameters = devices(merge(EXTRACTED))["X0"][3]
    assert value(parameters["ad"]) == pytest.approx((2e-12 + 4e-12) / 2)
    assert value(parameters["pd"]) == pytest.approx((10e-6 + 14e-6) / 2)
    assert value(parameters["as"]) == pytest.approx((1e-12 + 3e-12) / 2)
    assert value(parameters["ps"]) == pytest.approx((5e-6 + 12e-6) / 2)


def test_other_length_width_or_net_stays_apart():
    merged = devices(merge(EXTRACTED))
    for name in ("X2", "X3", "X5"):
        assert merged[name][3].get("m", "1") == "1"


def test_other_lines_kept_in_place():
    lines = merge(EXTRACTED).splitlines()
    assert "X4 a b cap_cmim l=6.4u w=6.4u" in lines
    assert "C0 a vss 1.5f" in lines
    assert lines[-1] == ".ends cell"


def test_continued_device_line_fails():
    text = EXTRACTED.replace("w=10u l=0.4u pre_layout=0\nX1", "w=10u\n+ l=0.4u pre_layout=0\nX1")
    with pytest.raises(ValueError):
        merge(text)


def test_device_without_its_areas_fails():
    with pytest.raises(ValueError):
        merge(EXTRACTED.replace("ad=3p ", ""))


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge(EXTRACTED.replace("ad=3p", "ad=3q"))


def test_multi_finger_input_fails():
    with pytest.raises(ValueError):
        merge(EXTRACTED.replace("w=5u l=0.4u", "w=5u l=0.4u ng=2"))

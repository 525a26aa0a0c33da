"""Parallel fingers of an extracted netlist merged into one device with a multiplier."""

import numpy as np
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


# two fingers whose drains have their own contacts on one strap, as a resistance extraction writes them
STRAP = """* cell, extracted by Magic
.subckt cell d g s vss
X0 d__t0 g s vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=10u l=0.4u pre_layout=0
X1 d__t1 g s vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=10u l=0.4u pre_layout=0
X2 d g vss npn13g2 nx=1
Rw0 d__t0 d__n0 {first}
Rw1 d__t1 d__n0 {second}
Rw2 d d__n0 1
Cw0 d vss 1f
Rfloat0 net_1_2 0 1e15
.ends cell
"""


def wires(text):
    return {tuple(line.split()[1:3]): value(line.split()[3]) for line in text.splitlines() if line.startswith("Rw")}


def test_fingers_on_a_strap_become_one_device_on_one_node():
    merged = merge(STRAP.format(first=0.4, second=0.4))
    name, nets, model, parameters = devices(merged)["X0"]
    assert count(merged) == 1
    assert nets == ["d__x0d", "g", "s", "vss"]
    assert parameters["m"] == "2"

    # two 0.4 ohm contacts with half the current each, in series with the 1 ohm to the port
    assert wires(merged) == {("d", "d__x0d"): pytest.approx(1.2)}


def test_unequal_strap_reads_the_fingers_mean_voltage():
    # equal currents I/2 through 0.2 and 0.6 ohm put the mean at 0.2 I, not the 0.15 I of the two in parallel
    merged = merge(STRAP.format(first=0.2, second=0.6))
    assert wires(merged) == {("d", "d__x0d"): pytest.approx(1.2)}


def test_contact_with_a_capacitor_stays_and_joins_the_merged_node():
    text = STRAP.format(first=0.5, second=1).replace("Rw0 d__t0 d__n0 0.5", "Rw0 d__t0 d 0.5")
    text = text.replace("Rw1 d__t1 d__n0 1", "Rw1 d__t1 d__t0 1").replace("Rw2 d d__n0 1\n", "")
    text = text.replace("Cw0 d vss 1f", "Cw0 d__t0 vss 1f")
    merged = merge(text)
    assert "Cw0 d__t0 vss 1f" in merged.splitlines()

    # half the current enters at t0, half through 1 ohm at t1, so the mean is 0.25 ohm above t0
    assert wires(merged) == {("d", "d__t0"): pytest.approx(0.5), ("d__t0", "d__x0d"): pytest.approx(0.25)}


def test_loose_strap_keeps_its_fingers_apart():
    # contacts 4 ohm apart: each finger's contact is 2 ohm off the pair's mean for its own current
    text = STRAP.format(first="1m", second=4)
    apart = []
    merged = merge(text, apart, spread=1)
    assert count(merged) == 2
    assert [group.fingers[0].name for group in apart] == ["X0"]
    assert "2 ohm a finger" in apart[0].kept_apart
    assert count(merge(text, spread=3)) == 1


def test_other_elements_kept():
    lines = merge(STRAP.format(first=0.4, second=0.4)).splitlines()
    for line in ("X2 d g vss npn13g2 nx=1", "Cw0 d vss 1f", "Rfloat0 net_1_2 0 1e15", ".ends cell"):
        assert line in lines


def test_fingers_whose_contacts_all_hold_other_elements_stay_apart():
    text = STRAP.format(first=0.4, second=0.4).replace("Cw0 d vss 1f", "Cw0 d__t0 vss 1f\nCw1 d__t1 vss 1f")
    assert count(merge(text)) == 2


def test_reduced_wiring_against_the_full_network():
    """Random strap and bulk wiring, solved with equal finger currents, against the merged wiring."""
    rng = np.random.default_rng(1)
    lines = ["* cell", ".subckt cell d g s vss"]
    for n in range(4):
        lines.append(f"X{n} d__t{n} g s vss__b{n} sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=0.4u")
    pairs = [(f"d__t{n}", f"d__t{n + 1}") for n in range(3)] + [(f"d__t{n}", "d") for n in (0, 3)]
    pairs += [(f"vss__b{n}", "vss") for n in range(4)] + [("vss__b0", "vss__b1"), ("vss__b2", "vss__b3")]
    lines += [f"Rw{n} {a} {b} {rng.uniform(0.05, 0.2):.6g}" for n, (a, b) in enumerate(pairs)]
    text = "\n".join(lines + [".ends cell"]) + "\n"
    merged = merge(text)
    assert count(merged) == 1

    # a milliampere into each terminal, shared equally among the fingers, with d and vss grounded
    def solve(wiring, injected):
        nodes = sorted({node for pair in wiring for node in pair} - {"d", "vss"})
        index = {node: n for n, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for (a, b), ohms in wiring.items():
            for x, y in ((a, b), (b, a)):
                if x in index:
                    matrix[index[x], index[x]] += 1 / ohms
                    if y in index:
                        matrix[index[x], index[y]] -= 1 / ohms
        voltages = np.linalg.solve(matrix, [injected.get(node, 0.0) for node in nodes])
        return dict(zip(nodes, voltages))

    full = solve(wires(text), {**{f"d__t{n}": 0.25e-3 for n in range(4)}, **{f"vss__b{n}": 0.25e-3 for n in range(4)}})
    nets = devices(merged)["X0"][1]
    reduced = solve(wires(merged), {nets[0]: 1e-3, nets[3]: 1e-3})
    assert reduced[nets[0]] == pytest.approx(np.mean([full[f"d__t{n}"] for n in range(4)]), rel=1e-7)
    assert reduced[nets[3]] == pytest.approx(np.mean([full[f"vss__b{n}"] for n in range(4)]), rel=1e-7)


def test_garbled_lines_fail():
    text = STRAP.format(first=0.4, second=0.4)
    for old, new in (("Rw2 d d__n0 1", "Rw2 d d__n0"), ("Rw2 d d__n0 1", "Rw2 d d__n0 1x"),
                     ("Cw0 d vss 1f", "Q0 d g vss npn"), ("X2 d g vss npn13g2 nx=1", "X2 d=g vss npn13g2 nx=1")):
        with pytest.raises(ValueError):
            merge(text.replace(old, new))

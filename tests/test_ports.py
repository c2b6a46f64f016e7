import math

import pytest

from shaper import ports

FOUND = {
    "c_cn1": 11e-12, "cref_cn1": 10e-12,
    "c_cn2": 4.5e-12, "cref_cn2": 4e-12,
    "c_cpl": 0.8e-12, "gleg": 1 / 750,
}


def test_criteria_known_values():
    found = ports.criteria(FOUND, f_high=6.5e6)
    assert found["cap_ratio"] == pytest.approx(8.0)
    assert found["cn1_parasitic_ff"] == pytest.approx(1000)
    pole = 1 / (2 * math.pi * 750 * 0.8e-12)
    assert found["pole_ratio"] == pytest.approx(pole / 6.5e6)


def test_smaller_ratio_is_taken_from_either_side():
    swapped = dict(FOUND, c_cn1=10.5e-12, c_cn2=4.2e-12)
    assert ports.criteria(swapped)["cap_ratio"] == pytest.approx(20.0)
    assert "pole_ratio" not in ports.criteria(swapped)


def test_missing_figure_fails():
    found = dict(FOUND)
    del found["cref_cn2"]
    with pytest.raises(ValueError, match="cref_cn2"):
        ports.criteria(found)


def test_node_below_its_capacitor_fails():
    with pytest.raises(ValueError, match="CN2"):
        ports.criteria(dict(FOUND, c_cn2=3.9e-12))


def test_deck_drives_three_copies(cases):
    text = ports.deck(cases / "ports" / "mcc.sp", root="ROOT")
    assert text.count(" mcc\n") == 3
    assert "xmcc_cn1 port1_cn1 port2_cn1 vpt_cn1 std_cn1 stx_cn1 pl_cn1 nb_cn1 pb_cn1 vdd 0 cn1_cn1 cn2_cn1 cpl_cn1 mcc" in text
    assert "vcn2_cn2 cn2_cn2 0 dc {0.72*vdd} ac 1" in text
    assert "vcn2_cn1 cn2_cn1 0 dc {0.72*vdd}\n" in text
    assert text.count("cap_cmim") == 3
    assert "xleg_0 vdd leg 0 rppd l=15.8u w=4u b=0" in text
    assert "xleg_1 leg 0 0 rppd l=40.8u w=4u b=0" in text
    assert ".include ROOT/spice/bias.sp" in text


def test_deck_takes_blocks_from_the_netlist(cases):
    text = ports.deck(cases / "ports" / "cells.sp", root="ROOT")
    assert ".include" not in text
    assert text.count(" mcc\n") == 3


@pytest.mark.parametrize("name, message", [("one_leg.sp", "1 rppd legs"), ("extra_port.sp", "TEST"), ("../spice/divider.sp", "no complete subcircuit mcc")])
def test_broken_mcc_fails(cases, name, message):
    with pytest.raises(ValueError, match=message):
        ports.deck(cases / "ports" / name, root="ROOT")

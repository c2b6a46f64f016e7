import math

import pytest

from shaper import ports

FOUND = {
    "cx1": 0.6e-12, "cn1": 0.4e-12, "cc1": 0.5e-12, "ccap1": 10e-12,
    "cx2": 0.1e-12, "cn2": 0.1e-12, "cc2": 0.3e-12, "ccap2": 4e-12,
    "gleg": 1 / 750,
}


def test_criteria_known_values():
    found = ports.criteria(FOUND, f_high=6.5e6)
    assert found["cap_ratio"] == pytest.approx(10.0)
    pole = 1 / (2 * math.pi * 750 * 0.8e-12)
    assert found["pole_ratio"] == pytest.approx(pole / 6.5e6)


def test_smaller_ratio_is_taken_in_both_orders():
    swapped = dict(FOUND, cx1=0.1e-12, cn1=0.1e-12, cx2=0.24e-12, cn2=0.16e-12)
    assert ports.criteria(swapped, f_high=6.5e6)["cap_ratio"] == pytest.approx(10.0)


def test_missing_figure_fails():
    found = dict(FOUND)
    del found["cn2"]
    with pytest.raises(ValueError, match="cn2"):
        ports.criteria(found, f_high=6.5e6)


def test_deck_uses_the_mcc_instances():
    text = ports.deck(ports.Path(__file__).resolve().parents[1] / "spice" / "mcc.sp")
    assert text.count(" vdta ") == 6
    assert "xcap1 cap1 0 cap_cmim" in text
    assert text.count("rppd") == 2

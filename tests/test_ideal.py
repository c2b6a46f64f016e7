import math

import pytest

from shaper.ideal import coupled_pair, coupling, double_tuned_ripple_db, resonance, vdta_coupling


def test_mutually_coupled_prototype():
    pair = coupled_pair(lp=100e-6, ls=100e-6, m=50e-6, cp=100e-12, cs=100e-12, rp=5e3, rs=5e3)
    assert pair.omega0 == pytest.approx(1e7, rel=1e-9)
    assert pair.f0 == pytest.approx(1e7 / (2 * math.pi), rel=1e-9)
    assert pair.q == pytest.approx(5, rel=1e-9)
    assert pair.k == pytest.approx(0.5, rel=1e-9)


def test_unequal_sides():
    assert resonance(100e-6, 400e-12) == pytest.approx(5e6, rel=1e-9)
    assert coupling(50e-6, 100e-6, 400e-6) == pytest.approx(0.25, rel=1e-9)
    pair = coupled_pair(lp=100e-6, ls=100e-6, m=20e-6, cp=100e-12, cs=400e-12, rp=5e3, rs=5e3)
    assert pair.omega0 == pytest.approx(math.sqrt(1e7 * 5e6), rel=1e-9)
    assert pair.q == pytest.approx(math.sqrt(5 * 10), rel=1e-9)


@pytest.mark.parametrize("resistance, k", [(105.7, 0.2), (281.89, 0.4)])
def test_vdta_coupling(resistance, k):
    assert vdta_coupling(resistance, 422.83, 422.83) == pytest.approx(k, abs=2e-4)


def test_vdta_coupling_unequal_gm():
    # k = R / sqrt((1/gm1 + R)(1/gm2 + R))
    assert vdta_coupling(100, 300, 700) == pytest.approx(100 / math.sqrt(400 * 800), rel=1e-12)


def test_ripple_of_the_prototype():
    assert double_tuned_ripple_db(5, 0.5) == pytest.approx(20 * math.log10(7.25 / 5), rel=1e-12)
    assert double_tuned_ripple_db(5, 0.2) == 0

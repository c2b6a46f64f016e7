import cmath
import math

import numpy as np
import pytest

from shaper import budget, model
from shaper.sweep import SweepError
from shaper.waveform import Harmonics

TONE = 5e6

# the published ideal filter of the model tests: Lp = Ls = 100 uH, M = 50 uH, 100 pF and 5 kOhm on each side
INVERSE_GMF = 422.83
GMS = 280e-12 * INVERSE_GMF / 50e-6
PUBLISHED = model.ideal(c1=280e-12, c2=280e-12, gmf1=1 / INVERSE_GMF, gmf2=1 / INVERSE_GMF, gms1=GMS, gms2=GMS,
                        resistance=INVERSE_GMF, rp=5e3, cp=100e-12, rs=5e3, cs=100e-12)


def secondary(freq, injected):
    """PORT2 of the published tanks and transformer, by nodal analysis, for currents into the primary and the secondary."""
    s = 2j * math.pi * freq
    matrix = np.linalg.inv(s * np.array([[100e-6, 50e-6], [50e-6, 100e-6]])) + np.diag([1 / 5e3 + s * 100e-12] * 2)
    return np.linalg.solve(matrix, np.asarray(injected, dtype=complex))[1]


def harmonics(*phasors, dc=0.0):
    return Harmonics(dc, np.array(phasors, dtype=complex))


def test_reads_level_amplitude_and_phase(cases):
    found = budget.read_harmonics(cases / "budget" / "record.txt", {"a": "v(a)", "b": "i(vb)"}, TONE, periods=4)
    assert found["a"].dc == pytest.approx(0.6, abs=1e-6)
    np.testing.assert_allclose(found["a"].phasors, [0.1 * cmath.exp(0.4j), 0.002 * cmath.exp(-1j), 0.0005 * cmath.exp(2.5j)],
                               atol=2e-6)
    np.testing.assert_allclose(found["b"].phasors[:2], [2e-5 * cmath.exp(-0.3j), -4e-7 * cmath.exp(0.9j)], atol=2e-9)


@pytest.mark.parametrize("name, column, error", [
    ("record_truncated.txt", "v(a)", "fields"),
    ("record.txt", "v(xdut.port1)", "no column"),
    ("missing.txt", "v(a)", "no such file"),
])
def test_a_missing_vector_or_a_truncated_record_fails(cases, name, column, error):
    with pytest.raises(SweepError, match=error):
        budget.read_harmonics(cases / "budget" / name, {"a": column}, TONE)


@pytest.mark.parametrize("fraction", [0.3, -0.3])
def test_quad_keeps_only_what_it_adds_to_its_fraction(fraction):
    pair = harmonics(8e-5 * cmath.exp(0.2j), 2e-7 * cmath.exp(-1j), 1e-6)
    own = np.array([0, 1e-6 * cmath.exp(0.7j), 3e-8j])
    quad = Harmonics(4e-5, fraction * pair.phasors + own)
    np.testing.assert_allclose(budget.quad_harmonics(quad, pair), -own, atol=1e-15)


def test_relative_phase_takes_the_order_times_the_fundamental():
    fundamental = 0.1 * cmath.exp(0.4j)
    found = budget.relative(0.001 * cmath.exp(1j * (0.8 + 0.5)), fundamental, 2)
    assert abs(found) == pytest.approx(0.01)
    assert cmath.phase(found) == pytest.approx(0.5)
    with pytest.raises(budget.BudgetError):
        budget.relative(0.001, 0j, 2)


def stage_record():
    """Harmonics of every stage output: currents into nodes, voltages at the tia and OUT."""
    return {
        ("tia", "tia"): harmonics(0.25, 2e-3, 1e-4j),
        ("gmf1", "port1"): harmonics(5e-5, 1e-6, 2e-7),
        ("gmf1", "cpl"): harmonics(5e-5, -1e-6j, 1e-7),
        ("gms1", "cn1"): harmonics(3e-5, 1e-6, 0),
        ("gms1", "quad"): harmonics(3e-5, 1e-6, 0),
        ("gms1", "pair"): harmonics(1e-4, 0, 0),
        ("gmf2", "port2"): harmonics(4e-5, -5e-7, 1e-7j),
        ("gmf2", "cpl"): harmonics(4e-5, 2e-7, 0),
        ("gms2", "cn2"): harmonics(1e-5, 3e-7j, 0),
        ("gms2", "quad"): harmonics(1e-5, 2e-7, 0),
        ("gms2", "pair"): harmonics(3e-5, 1e-7, 0),
        ("buffer", "out"): harmonics(0.1, 3e-4, -2e-4),
    }


def test_carry_takes_each_output_through_its_transfer():
    out = 0.1 * cmath.exp(0.4j)
    rows = budget.carry(PUBLISHED, stage_record(), out, TONE)
    turn = {order: cmath.exp(-1j * order * 0.4) / 0.1 for order in (2, 3)}

    # the primary and the secondary by nodal analysis, the tia through the front's 5 kOhm, the follower at OUT
    assert rows[("gmf1", "port1")][2] == pytest.approx(1e-6 * secondary(2 * TONE, [1, 0]) * turn[2], rel=1e-6)
    assert rows[("gmf2", "port2")][3] == pytest.approx(1e-7j * secondary(3 * TONE, [0, 1]) * turn[3], rel=1e-6)
    assert rows[("tia", "tia")][2] == pytest.approx(2e-3 * secondary(2 * TONE, [1 / 5e3, 0]) * turn[2], rel=1e-6)
    assert rows[("buffer", "out")][3] == pytest.approx(-2e-4 * turn[3], rel=1e-12)

    # inner nodes through the network, the quad's own part out of X+ with the pair's passing at its fraction
    assert rows[("gms2", "cn2")][2] == pytest.approx(3e-7j * model.injection_to_out(PUBLISHED, 2 * TONE, "cn2") * turn[2], rel=1e-9)
    quad = -(2e-7 - 1e-7 / 3)
    assert rows[("gms2", "quad")][2] == pytest.approx(quad * model.injection_to_out(PUBLISHED, 2 * TONE, "cn2") * turn[2], rel=1e-9)
    assert ("gms1", "pair") not in rows


def test_figures_add_magnitudes_and_phasors():
    rows = {
        ("tia", "tia"): {2: 0.003, 3: 0.004j},
        ("gmf1", "port1"): {2: 0.002, 3: 0},
        ("gmf1", "cpl"): {2: -0.0015, 3: 0.001},
        ("gms1", "cn1"): {2: 0.001j, 3: 0},
        ("gms1", "quad"): {2: 0.0008j, 3: 0.0001},
        ("gmf2", "port2"): {2: -0.002, 3: 0},
        ("gms2", "cn2"): {2: 0, 3: -0.002},
        ("gms2", "quad"): {2: -0.0003, 3: 0},
        ("buffer", "out"): {2: 0.0001, 3: 0.0001},
    }
    found = budget.figures(rows)
    assert found["share_tia_pct"] == pytest.approx(0.5)
    assert found["share_gmf1_pct"] == pytest.approx(100 * math.hypot(0.0005, 0.001))
    assert found["share_gmf2_pct"] == pytest.approx(0.2)
    assert found["share_quad1_pct"] == pytest.approx(0.08)
    assert found["share_quad2_pct"] == pytest.approx(0.03)

    # the quads are part of their gmS stage and are not added again
    assert found["share_gms1_pct"] == pytest.approx(0.1)
    assert found["hd2_sum_pct"] == pytest.approx(0.3 + 0.05 + 0.1 + 0.2 + 0 + 0.01)
    assert found["hd2_phasor_pct"] == pytest.approx(100 * abs(0.003 + 0.0005 + 0.001j - 0.002 + 0.0001))
    assert found["hd3_sum_pct"] == pytest.approx(0.4 + 0.1 + 0.2 + 0.01)
    assert found["hd3_phasor_pct"] == pytest.approx(100 * abs(0.004j + 0.001 - 0.002 + 0.0001))


def test_carry_fails_without_a_stage():
    record = stage_record()
    del record[("gms2", "cn2")]
    with pytest.raises(budget.BudgetError, match="gms2"):
        budget.carry(PUBLISHED, record, 0.1, TONE)
    record = stage_record()
    del record[("gms1", "pair")]
    with pytest.raises(budget.BudgetError, match="pair"):
        budget.carry(PUBLISHED, record, 0.1, TONE)


def test_table_lists_every_output_and_the_shaper():
    record = stage_record()
    rows = budget.carry(PUBLISHED, record, 0.1, TONE)
    nodes = {"out": harmonics(0.1, 0.001, 0.0002, dc=0.6), "port1": harmonics(0.12j, 0, 0, dc=0.78)}
    text = budget.format_table(rows, nodes, "title")
    lines = text.splitlines()
    assert lines[0] == "title"
    assert sum(line.startswith(("tia ", "gmf1 ", "gms1 ", "gmf2 ", "gms2 ", "buffer ")) for line in lines) == 10 + 6
    assert lines[lines.index(next(line for line in lines if line.startswith("shaper")))].split()[2:] == ["1.000", "0.0", "0.200", "0.0"]
    assert next(line for line in lines if line.startswith("port1")).split()[1:] == ["0.7800", "120.00", "90.0"]

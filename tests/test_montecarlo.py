import math

import numpy as np
import pytest

from shaper import model, montecarlo
from shaper.sweep import Sweep


@pytest.fixture
def header(cases):
    return (cases / "model" / "tt_header.spice").read_text()


def test_header_of_a_process_point(header):
    text = montecarlo.derived_header(header, mos="ss")
    assert ".lib models/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib models/cornerMOShv.lib mos_ss\n" in text
    assert ".lib models/cornerRES.lib res_typ\n" in text
    assert ".lib models/cornerHBT.lib hbt_typ\n" in text


def test_header_of_a_mismatch_sample(header):
    text = montecarlo.derived_header(header, mismatch=True, seed=7)
    assert ".lib models/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert ".lib models/cornerRES.lib res_typ_mismatch\n" in text
    assert ".lib models/cornerCAP.lib cap_typ_mismatch\n" in text
    assert ".option seed=7 reltol=1e-4\n" in text


def test_header_without_typical_sections_fails(header):
    with pytest.raises(montecarlo.HeaderError, match="res"):
        montecarlo.derived_header(header.replace("res_typ", "res_wcs"), cap="wcs")


def test_header_without_seed_fails(header):
    with pytest.raises(montecarlo.HeaderError, match="seed"):
        montecarlo.derived_header(header.replace("seed=1 ", ""), mismatch=True, seed=3)


SLOW = {"name": "slow", "process": "ss", "vdd": 1.08, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
FAST = {"name": "fast", "process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"}


def test_header_of_another_corner_from_the_typical_one(header):
    text = montecarlo.corner_header(header, SLOW)
    for line in (".lib models/cornerMOSlv.lib mos_ss", ".lib models/cornerMOShv.lib mos_ss", ".lib models/cornerRES.lib res_wcs",
                 ".lib models/cornerCAP.lib cap_wcs", ".lib models/cornerHBT.lib hbt_wcs", ".lib models/cornerDIO.lib dio_ss",
                 ".temp 0", ".param vdd=1.08", ".option seed=1 reltol=1e-4"):
        assert line + "\n" in text


def test_header_of_the_typical_corner_from_another(header):
    slow = montecarlo.corner_header(header, SLOW)
    assert montecarlo.corner_header(slow, TYPICAL) == header
    fast = montecarlo.corner_header(slow, FAST)
    assert ".lib models/cornerRES.lib res_bcs\n" in fast and ".lib models/cornerDIO.lib dio_ff\n" in fast
    assert "wcs" not in fast and "mos_ss" not in fast


def test_header_of_a_mismatch_sample_keeps_its_sections_mismatched(header):
    sample = montecarlo.derived_header(header, mismatch=True, seed=4)
    text = montecarlo.corner_header(sample, FAST)
    assert ".lib models/cornerMOSlv.lib mos_ff_mismatch\n" in text
    assert ".lib models/cornerCAP.lib cap_bcs_mismatch\n" in text
    assert ".lib models/cornerDIO.lib dio_ff\n" in text


@pytest.mark.parametrize("library", ["cornerMOShv", "cornerCAP", "cornerDIO"])
def test_header_without_a_corner_library_fails(header, library):
    text = "\n".join(line for line in header.splitlines() if library not in line)
    with pytest.raises(montecarlo.HeaderError, match=library):
        montecarlo.corner_header(text, FAST)


# an ideal shaper whose centre is 5 MHz at code 16, gmS following a dac of 6 base units
F0 = 5e6
NAMES = model.parameter_names()


def ideal_table(scale_gms=1.0, scale_r=1.0, scale_c=1.0):
    lp = 100e-6
    cp = 1 / ((2 * math.pi * F0) ** 2 * lp)
    rp = 2.5 / (2 * math.pi * F0 * cp)
    gms = 280e-12 * 422.83 / 50e-6
    rows = []
    for code in range(32):
        values = model.ideal(280e-12 * scale_c, 280e-12 * scale_c, 1 / 422.83, 1 / 422.83,
                             gms * scale_gms * (6 + code) / 22, gms * scale_gms * (6 + code) / 22,
                             422.83 * scale_r, rp * scale_r, cp * scale_c, rp * scale_r, cp * scale_c)
        rows.append([values[name] for name in NAMES])
    return np.array(rows)


@pytest.fixture(scope="module")
def spread():
    points = {
        "tt": ideal_table(),
        "mos_ss": ideal_table(scale_gms=0.8),
        "mos_ff": ideal_table(scale_gms=1.25),
        "res_wcs": ideal_table(scale_r=1.1),
        "cap_wcs": ideal_table(scale_c=1.1),
    }
    return montecarlo.Spread(NAMES, points, {"vdta1_gms_s": 0.003, "c1_f": 0.001})


def test_trim_of_the_typical_part(spread):
    # the tones level where the difference changes sign; mutual-inductance coupling tilts the skirts, so fc sits above 5 MHz here
    table = spread.points["tt"]
    outcome = montecarlo.trim_part(NAMES, table, np.random.default_rng(1), tester_db=0.0)

    def difference(code):
        low, high = model.levels(montecarlo.as_values(NAMES, table[code]), [4.167e6, 6.0e6])
        return 20 * math.log10(low / high)

    assert difference(outcome.code - 1) > 0 > difference(outcome.code + 1)
    assert abs(difference(outcome.code)) <= min(abs(difference(outcome.code - 1)), abs(difference(outcome.code + 1)))
    assert outcome.fc == model.band(montecarlo.as_values(NAMES, table[outcome.code])).fc


def test_runs_repeat_with_one_seed(spread):
    first = montecarlo.run(spread, draws=20, seed=3)
    second = montecarlo.run(spread, draws=20, seed=3)
    assert first == second


def test_summary_counts_every_draw(spread):
    outcomes = montecarlo.run(spread, draws=40, seed=5)
    figures, histogram = montecarlo.summary(outcomes)
    assert figures["draws"] == 40
    assert sum(histogram) + figures["out_of_range"] == 40
    assert 0 <= figures["yield_pct"] <= 100
    assert figures["fc_low_mhz"] <= figures["fc_mean_mhz"] <= figures["fc_high_mhz"]


def test_out_of_range_part_fails_the_window():
    outcomes = [montecarlo.Outcome(-1, math.nan, True), montecarlo.Outcome(16, 5.01e6, False)]
    figures, histogram = montecarlo.summary(outcomes)
    assert figures["yield_pct"] == 50
    assert figures["out_of_range"] == 1
    assert histogram[16] == 1


def test_missing_process_point_fails():
    with pytest.raises(ValueError, match="mos_ff"):
        montecarlo.Spread(NAMES, {"tt": ideal_table(), "mos_ss": ideal_table(), "res_wcs": ideal_table(), "cap_wcs": ideal_table()}, {})


def test_mismatch_of_an_unknown_part_fails():
    points = {point: ideal_table() for point in montecarlo.POINTS}
    with pytest.raises(ValueError, match="rp_ohm"):
        montecarlo.Spread(NAMES, points, {"rp_ohm": 0.01})


def test_no_draws_fails(spread):
    with pytest.raises(ValueError, match="one draw"):
        montecarlo.run(spread, draws=0)


def test_spread_round_trip(spread, tmp_path):
    spread.save(tmp_path / "spread.npz")
    loaded = montecarlo.Spread.load(tmp_path / "spread.npz")
    assert loaded.names == spread.names and loaded.mismatch == spread.mismatch
    for point in montecarlo.POINTS:
        np.testing.assert_array_equal(loaded.points[point], spread.points[point])


def test_garbled_spread_fails(tmp_path):
    path = tmp_path / "spread.npz"
    path.write_text("not a spread")
    with pytest.raises(ValueError, match="not a saved spread"):
        montecarlo.Spread.load(path)


def test_records_of_the_ideal_spread(spread, tmp_path):
    from shaper import records

    maps = records.trim_maps(spread, samples=2)
    assert [row["corner"] for row in maps] == ["tt", "slow", "fast"]
    assert all(row["monotonic"] == 2 for row in maps)
    sweep = Sweep("frequency", "vm(out)", np.geomspace(0.5e6, 50e6, 201), np.full(201, 1e4))
    code, points = records.spectrum(spread, sweep)
    assert len(points) == len(records.SPECTRUM_HZ)
    assert all(reference == pytest.approx(80) for _, _, reference, _ in points)
    text = records.document("a test", 5, {"yield_pct": 100.0}, [0] * 32, maps, code, points)
    assert text.startswith(".. Generated by make records")

from dataclasses import replace

import pytest

from shaper import design, model

# ideal VDTAs at 5 MHz: k 0.40 with the 0.9 kOhm coupling, primary Q near 1.4, secondary Q near 4
IDEAL = model.ideal(10e-12, 4e-12, 1.45e-3, 0.44e-3, 0.314e-3, 0.126e-3, 900, 4e3, 20e-12, 16e3, 10e-12)
POINT = design.Point(drive_f=8e-12, damping_ohm=2.2e3, primary_f=20e-12, secondary_f=15.74e-12,
                     secondary_ohm=8e3, coupling_ohm=900)


def offsets(point, factors=(0.8, 1.0, 1.25)):
    """Trimmed offsets with both damping resistors moved together, as R and C move them once the trim fixes w0."""
    return [design.figures(design.apply(IDEAL, IDEAL, replace(point, damping_ohm=point.damping_ohm * factor,
                                                                secondary_ohm=point.secondary_ohm * factor)))["offset_pct"]
            for factor in factors]


def test_equal_level_scale_levels_the_tones():
    values = design.apply(IDEAL, IDEAL, POINT)
    scale = design.equal_level_scale(values)
    assert design.tone_difference_db(values, scale) == pytest.approx(0, abs=1e-6)
    assert design.equal_level_scale(design.with_gms(values, 2.0)) == pytest.approx(scale / 2, rel=1e-6)


def test_capacitive_drive_is_centred_for_any_damping():
    # staggered tanks with a factor s on the drive: the trimmed centre holds while both Q move by 25%
    tuned = design.tuned_secondary(POINT, IDEAL, IDEAL, 14e-12, 17e-12, steps=8)
    assert len(tuned) == 1
    point = replace(POINT, secondary_f=tuned[0])
    assert max(abs(offset) for offset in offsets(point)) < 0.01
    rows = design.figures(design.apply(IDEAL, IDEAL, point))
    assert rows["k"] == pytest.approx(0.401, abs=0.002)
    assert 2.9 < rows["bw_mhz"] < 3.2


def test_resistive_drive_moves_with_the_damping():
    point = replace(POINT, drive_f=0.0)
    tuned = design.tuned_secondary(point, IDEAL, IDEAL, 6e-12, 40e-12, steps=60)
    assert tuned
    for capacitance in tuned:
        low, centre, high = offsets(replace(point, secondary_f=capacitance))
        assert centre == pytest.approx(0, abs=1e-3)
        assert abs(high - low) > 0.5


def test_losses_scale_the_own_conductances_only():
    values = dict(IDEAL, vdta1_xp_g_s=40e-6, vdta2_zp_g_s=30e-6, cpl_g_s=100e-6)
    removed = design.with_losses(values, 0.0)
    assert removed["vdta1_xp_g_s"] == 0 and removed["vdta2_zp_g_s"] == 0
    assert removed["cpl_g_s"] == 100e-6
    assert design.with_losses(values, 0.5)["vdta1_xp_g_s"] == pytest.approx(20e-6)
    with pytest.raises(design.DesignError, match="negative"):
        design.with_losses(values, -1)


def test_point_follows_the_sets_r_and_c():
    # a set with R 10% high and C 5% low gets every passive of the point moved alike
    corner = dict(IDEAL, coupling_g_s=IDEAL["coupling_g_s"] / 1.1, c1_f=IDEAL["c1_f"] * 0.95)
    values = design.apply(corner, IDEAL, POINT)
    assert values["rs_ohm"] == pytest.approx(POINT.secondary_ohm * 1.1)
    assert 1 / values["damping_g_s"] == pytest.approx(POINT.damping_ohm * 1.1)
    assert values["front_c_f"] == pytest.approx(POINT.drive_f * 0.95)
    assert values["cp_f"] + values["front_c_f"] == pytest.approx(POINT.primary_f * 0.95)
    assert 1 / values["coupling_g_s"] == pytest.approx(POINT.coupling_ohm * 1.1)


def test_rippled_band_has_no_single_trim():
    # coupled past critical with a light secondary: the tones come out equal at two gmS factors
    point = replace(POINT, secondary_f=21.79e-12, damping_ohm=2.75e3, secondary_ohm=25e3, coupling_ohm=1500)
    with pytest.raises(design.DesignError, match="level at"):
        design.figures(design.apply(IDEAL, IDEAL, point))


@pytest.mark.parametrize("arguments, message", [
    (["tt"], "NAME=FILE"),
    (["slow=absent.txt"], "no such parameter file"),
])
def test_bad_sets(arguments, message, capsys):
    assert design.main(arguments + ["--as-built"]) == 1
    assert message in capsys.readouterr().err


def test_sets_need_tt(tmp_path, capsys):
    path = tmp_path / "slow.txt"
    model.write_parameters(path, IDEAL)
    assert design.main([f"slow={path}", "--as-built"]) == 1
    assert "no set named tt" in capsys.readouterr().err


def test_search_ranks_centred_points():
    sets = {"tt": IDEAL, "wide": dict(IDEAL, coupling_g_s=IDEAL["coupling_g_s"] / 1.1, c1_f=IDEAL["c1_f"] * 1.1)}
    grid = {"drive_f": [8e-12], "damping_ohm": [2.2e3, 2.6e3], "primary_f": [20e-12], "secondary_ohm": [8e3], "coupling_ohm": [900]}
    ranked = design.search(sets, IDEAL, grid, design.Limits(2.6, 3.6, 1.0, 0.0), tune=("tt", 14e-12, 17e-12))
    assert ranked
    worst = [item[0] for item in ranked]
    assert worst == sorted(worst)
    for offset, point, rows in ranked:
        assert rows["tt"]["offset_pct"] == pytest.approx(0, abs=1e-3)
        assert offset == pytest.approx(design.worst_offset(rows))

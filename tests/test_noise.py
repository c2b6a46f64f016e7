import pytest

from shaper import noise


def test_known_shares(cases):
    result = noise.table(cases / "noise_good.txt")
    shares = {share.block: share for share in result.shares}

    assert result.frequency == pytest.approx(5e6)
    assert result.input_pa == pytest.approx(10.0)
    assert shares["bias"].input_pa == pytest.approx(8.0)
    assert shares["opamp"].input_pa == pytest.approx(6.0)
    assert shares["bias"].percent == pytest.approx(64.0)
    assert result.closure == pytest.approx(1.0)


def test_parts_are_not_counted_twice(cases):
    names, _ = noise.read_raw(cases / "noise_good.txt")
    totals = [names[index] for index in noise.device_totals(names)]

    assert totals == [
        "onoise_n.xdut.xtia.xamp.xinn.nsg13_lv_nmos",
        "onoise_n.xdut.xbias.xrb.nr1",
        "onoise_r.xdut.xtia.xcf.r1",
        "onoise_n.xdut.xspare.xr1.nr1",
    ]


def test_unknown_instance_keeps_its_name():
    assert noise.block_of("onoise_n.xdut.xspare.xr1.nr1") == "xspare"
    assert noise.block_of("onoise_n.xdut.xmcc.xv2.xmlxp.nsg13_lv_pmos") == "VDTA2"
    assert noise.block_of("onoise_r.xdut.xlines.xcnb.r1") == "lines"
    assert noise.block_of("onoise_n.xdut.xtia.xrs.nr1") == "level shift"


def test_table_lists_every_block(cases):
    text = noise.format_table(noise.table(cases / "noise_good.txt"), "tt, code 8")

    assert text.splitlines()[0] == "tt, code 8"
    assert "root sum of squares 10.000" in text


@pytest.mark.parametrize(
    "name, message",
    [
        ("noise_unbalanced.txt", "add up to"),
        ("noise_truncated.txt", "expected 42"),
        ("noise_garbled.txt", "not a number"),
        ("noise_missing.txt", "no such file"),
    ],
)
def test_bad_input_fails(cases, name, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.table(cases / name)


def test_command_fails_on_bad_input(cases, capsys):
    assert noise.main([str(cases / "noise_good.txt")]) == 0
    assert noise.main([str(cases / "noise_unbalanced.txt")]) == 1
    assert "add up to" in capsys.readouterr().err


def test_extracted_mcc_splits_into_its_blocks(cases):
    found = noise.mcc_blocks(cases / "ports" / "extracted_mcc.sp")
    assert found == {
        "x1": "VDTA1",
        "x2": "VDTA1 or VDTA2",
        "x3": "VDTA2",
        "x4": "C1",
        "x5": "C2",
        "x6": "coupling legs",
        "x7": "mcc other",
        "x8": "VDTA2",
    }


def test_table_of_an_extracted_mcc(cases):
    blocks = noise.mcc_blocks(cases / "ports" / "extracted_mcc.sp")
    shares = {share.block: share for share in noise.table(cases / "noise_extracted.txt", mcc=blocks).shares}
    assert shares["VDTA1"].input_pa == pytest.approx(6.0)
    assert shares["VDTA1 or VDTA2"].input_pa == pytest.approx(8.0)
    assert shares["C1"].input_pa == 0 and shares["mcc other"].input_pa == 0

    # without the netlist the extraction's numbers are all the table has
    lumped = {share.block for share in noise.table(cases / "noise_extracted.txt").shares}
    assert lumped == {"mcc other"}


def test_schematic_mcc_names_its_blocks_directly():
    assert noise.block_of("onoise_r.xdut.xmcc.xc1c.r1") == "C1"
    assert noise.block_of("onoise_r.xdut.xmcc.xc2b.r1") == "C2"
    assert noise.block_of("onoise_n.xdut.xmcc.xrdn.nr1") == "coupling legs"
    assert noise.block_of("onoise_n.xdut.xmcc.xv1.xmlzn.nsg13_lv_pmos", {"x2": "VDTA1 or VDTA2"}) == "VDTA1"


def test_shaper_blocks_follow_the_cell_table():
    assert noise.block_of("onoise_n.xdut.xriso.nr1") == "drive"
    assert noise.block_of("onoise_n.xdut.xrpd.nr1") == "damping legs"
    assert noise.block_of("onoise_n.xdut.xrsu.nr1") == "secondary legs"
    assert noise.block_of("onoise_r.xdut.xcsb.r1") == "Cs"


def test_command_splits_the_mcc_with_the_netlist(cases, capsys):
    assert noise.main([str(cases / "noise_extracted.txt"), "--netlist", str(cases / "ports" / "extracted_mcc.sp")]) == 0
    assert "VDTA1 or VDTA2" in capsys.readouterr().out
    assert noise.main([str(cases / "noise_extracted.txt"), "--netlist", str(cases / "ports" / "missing.sp")]) == 1

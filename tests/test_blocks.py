import pytest

from shaper import blocks, model, spice

LEVELS = {f"level_{name}": 0.5 + 0.01 * index for index, name in enumerate(blocks.HELD)}


def test_terminations_of_the_shaper():
    parts, wires = blocks.terminations((spice.ROOT / "spice" / "shaper.sp").read_text())
    assert [part.name for part in parts["front"]] == ["xriso", "xcina", "xcinb"]
    assert sorted(part.name for part in parts["damping"]) == ["xrpd", "xrpu"]
    assert [part.name for part in parts["cp"]] == ["xcp"]
    assert [part.name for part in parts["cs"]] == ["xcsa", "xcsb"]
    assert sorted(part.name for part in parts["legs"]) == ["xrsd", "xrsu"]
    assert wires == {"PORT1": pytest.approx(30e-15), "PORT2": pytest.approx(30e-15), "TIA": pytest.approx(30e-15)}


def test_shaper_without_front_fails():
    text = (spice.ROOT / "spice" / "shaper.sp").read_text()
    text = text.replace("xcina PORT1 DRIVE", "xcina PORT9 DRIVE").replace("xcinb PORT1 DRIVE", "xcinb PORT9 DRIVE")
    text = text.replace("xriso TIA DRIVE", "xriso TIA DRIVE9")
    with pytest.raises(blocks.BlockError, match="front"):
        blocks.terminations(text)


def test_resistive_front_has_no_damping_legs():
    text = (spice.ROOT / "spice" / "shaper.sp").read_text()
    text = text.replace("xcina PORT1 DRIVE cap_cmim", "xrin PORT1 TIA rppd").replace("xcinb", "* xcinb").replace("xriso", "* xriso")
    text = text.replace("xrpu VDD PORT1", "* xrpu").replace("xrpd PORT1", "* xrpd")
    parts, _ = blocks.terminations(text)
    assert [part.name for part in parts["front"]] == ["xrin"]
    assert parts["damping"] == []


@pytest.mark.parametrize("text, value", [("30f", 30e-15), ("2p", 2e-12), ("1.5meg", 1.5e6), ("4.7", 4.7)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


def test_decks_hold_every_port(cases):
    ac, noise = blocks.decks(cases / "ports" / "mcc.sp", spice.ROOT / "spice" / "shaper.sp", LEVELS, "ROOT")
    for driven in blocks.DRIVEN:
        assert f"xmcc_d{driven} " in ac
        assert f"v{driven}_d{driven} {driven}_d{driven} 0 dc {LEVELS[f'level_{driven}']!r} ac 1" in ac
    assert "xmcc_noise " in noise and "xmcc_noise " not in ac
    assert "hsport1_noise sport1_noise 0 vsport1_noise 1" in noise
    assert ac.count("cap_cmim l=36.5u w=36.5u") == 3
    assert "xfront_a0 tia_a drive_a 0 rppd w=2u l=2.95u" in ac
    assert "xfront_a1 p1_a drive_a cap_cmim w=52.9u l=52.9u" in ac
    assert "xdamping_0 vdd damping 0 rppd w=2u l=63.23u" in ac
    assert "let noise_buffer = inoise_spectrum[1]" in noise
    assert "let noise_cpl = onoise_spectrum[1]" in noise


def test_decks_need_every_level(cases):
    levels = dict(LEVELS)
    del levels["level_pb"]
    with pytest.raises(blocks.BlockError, match="pb"):
        blocks.decks(cases / "ports" / "mcc.sp", spice.ROOT / "spice" / "shaper.sp", levels, "ROOT")


def test_code_sweep_alters_every_bit(cases):
    text = blocks.code_sweep_deck(cases / "ports" / "mcc.sp", LEVELS, "ROOT", range(3), 1.2)
    assert "alter vc0 dc = 1.2\nalter vc1 dc = 0.0" in text
    assert text.count("ac lin 1 5e+06 5e+06") == 3
    assert "xmcc_dport1 port1_dport1 port2_dport1 vpt_dport1 std_dport1 stx_dac pl_dac" in text


def test_mismatch_deck_switches_on_the_capacitor_mismatch(cases):
    text = blocks.mismatch_deck(cases / "ports" / "mcc.sp", LEVELS)
    assert text.count("mm_ok=1") == 3


def test_missing_figure_fails():
    with pytest.raises(blocks.BlockError, match="low_tia_b"):
        blocks.parameters({}, 300.15)


def test_code_out_of_the_sweep_fails():
    values = model.ideal(10e-12, 4e-12, 1.4e-3, 0.45e-3, 0.3e-3, 0.12e-3, 1e3, 4e3, 20e-12, 16e3, 10e-12)
    with pytest.raises(blocks.BlockError, match="code5"):
        blocks.at_code(values, {}, 5, 16)


def test_stability_deck_loads_the_tia_as_the_shaper_does():
    # the deck holds its own copy of the drive and the primary, which must follow spice/shaper.sp
    parts, _ = blocks.terminations((spice.ROOT / "spice" / "shaper.sp").read_text())
    deck = {line.split()[0]: line.split() for line in (spice.ROOT / "benches" / "stability.sp").read_text().splitlines()
            if line.startswith("x")}
    for key in ("front", "damping", "cp"):
        for part in parts[key]:
            assert part.cell in deck.get(part.name, []), part.name
            tokens = deck[part.name]
            assert sorted(tokens[tokens.index(part.cell) + 1:]) == sorted(part.params.split()), part.name

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from shaper import spice
from shaper.bench import (BENCHES, Setting, code_bits, full_scale_thd, least_margin, level_drive, read_margins,
                          smallest_step_pct, trim_step_pct)

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "standin"

TT = {"header": "header_tt.sp", "corner": "tt", "vdd": "1.2", "temp": "27"}
FAST = {"header": "header_fast.sp", "corner": "fast", "vdd": "1.32", "temp": "85"}

# stand-in answers: the tank capacitance goes as (51 - code) / 35, so code 16 sits on the trim centre
CENTRE_MHZ = math.sqrt(4.167 * 6.0)
FAST_CODE = 12
FAST_TRIM_MHZ = CENTRE_MHZ * math.sqrt(35 / (0.9 * 39))
FAST_AC_MHZ = FAST_TRIM_MHZ / math.sqrt((1 + 5e-4 * 58) * (1 - 0.1 * 0.12))
ZT_DBOHM = 20 * math.log10(math.sqrt(10e3 * 10e3 / 1.9841) / 2) - 0.5

# the cubic stage turns the small-signal 0.1 V into 208 mVpp, and one rescaled run lands inside 1%
CUBIC_FIRST = 0.1
CUBIC_LEVEL = CUBIC_FIRST * 0.2 / (2 * (CUBIC_FIRST + 4 * CUBIC_FIRST**3))


def signoff(name, folder, corner=TT, benches=STANDIN, argument=False, environment=None):
    """Run a bench the way the sign-off tool does and return the process and its figures."""
    env = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "SHAPER_"))}
    env.update(
        SIGNOFF_HEADER=str(STANDIN / corner["header"]),
        SIGNOFF_NETLIST=str(STANDIN / "cells.sp"),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_CORNER=corner["corner"],
        SIGNOFF_VDD=corner["vdd"],
        SIGNOFF_TEMP=corner["temp"],
        PYTHONDONTWRITEBYTECODE="1",
    )
    command = [sys.executable, "-m", "shaper.bench", name]
    if argument:
        command += ["--benches", str(benches)]
    else:
        env["SHAPER_BENCHES"] = str(benches)
    env.update(environment or {})
    process = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = {}
    for line in process.stdout.splitlines():
        key, value = line.split(" = ")
        found[key] = float(value)
    return process, found


def test_code_bits():
    assert code_bits(19) == {"b0": 1, "b1": 1, "b2": 0, "b3": 0, "b4": 1}
    assert code_bits(0) == {f"b{bit}": 0 for bit in range(5)}
    assert code_bits(31) == {f"b{bit}": 1 for bit in range(5)}


@pytest.mark.parametrize("centres, step", [
    ([1.0, 1.1, 1.15, 1.3], (1.15 / 1.1 - 1) * 100),
    ([1.0, 1.02, 1.2, 1.3], 2.0),
    ([1.0, 1.1, 1.09, 1.3], (1.09 / 1.1 - 1) * 100),
])
def test_smallest_step(centres, step):
    assert smallest_step_pct(centres) == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("centres, code, step", [
    ([1.0, 1.1, 1.12, 1.3], 1, 10.0),
    ([1.0, 1.1, 1.12, 1.3], 2, (1.3 / 1.12 - 1) * 100),
    ([1.0, 1.04, 1.12, 1.3], 0, 4.0),
    ([1.0, 1.04, 1.12, 1.3], 3, (1.3 / 1.12 - 1) * 100),
    ([1.0, 1.2, 1.05, 1.1], 2, (1.2 / 1.05 - 1) * 100),
])
def test_trim_step(centres, code, step):
    assert trim_step_pct(centres, code) == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("centres, code", [
    ([1.0, 1.1, 1.2], 3),
    ([1.0, 1.1, 1.2], -1),
    ([1.0, float("nan"), 1.2], 1),
    ([1.0, 0.0, 1.2], 0),
    ([1.0], 0),
])
def test_trim_step_refuses_a_garbled_map(centres, code):
    with pytest.raises(ValueError):
        trim_step_pct(centres, code)


def test_level_drive_corrects_a_compressing_stage():
    # level = 2 * gain * drive / (1 + drive), so the estimate from the small-signal gain falls short
    runs = []

    def measure(drive):
        runs.append(drive)
        return 2 * drive / (1 + drive), None

    drive, level, _ = level_drive(measure, 0.1, target=0.2, tolerance=0.001)
    assert level == pytest.approx(0.2, rel=1e-3)
    assert drive == pytest.approx(0.1 / 0.9, rel=2e-3)
    assert runs[0] == 0.1 and len(runs) > 1


def test_level_drive_takes_a_level_within_tolerance_at_once():
    drive, level, record = level_drive(lambda drive: (0.2015, "first"), 3e-6)
    assert (drive, level, record) == (3e-6, 0.2015, "first")


@pytest.mark.parametrize("level", [float("nan"), 0.0, -0.1])
def test_level_drive_refuses_a_garbled_level(level):
    with pytest.raises(ValueError):
        level_drive(lambda drive: (level, None), 1e-6)


def test_level_drive_gives_up_on_a_clipped_output():
    with pytest.raises(ValueError, match="after 4 runs"):
        level_drive(lambda drive: (min(drive, 0.15), None), 0.1)


def test_table_lists_every_bench():
    assert sorted(BENCHES) == ["ac", "codes", "coupling", "function", "headroom", "model", "noise", "ports", "stages", "supply", "thd", "trim",
                              "yield"]


def test_trim_typical(tmp_path):
    process, found = signoff("trim", tmp_path)
    assert process.returncode == 0, process.stderr
    assert found == {"code": 16, "fc_mhz": pytest.approx(CENTRE_MHZ, rel=5e-4)}


def test_trim_fast_is_searched_at_nominal(tmp_path):
    process, found = signoff("trim", tmp_path, FAST)
    assert process.returncode == 0, process.stderr
    assert found["code"] == FAST_CODE
    assert found["fc_mhz"] == pytest.approx(FAST_TRIM_MHZ, rel=5e-4)
    searched = (tmp_path / "search" / f"code_{FAST_CODE:02d}" / "deck.sp").read_text().splitlines()
    assert searched[1] == f".include {STANDIN / 'header_fast.sp'}"
    assert searched[2:4] == [".temp 27", ".param vdd=1.2"]
    assert searched[-6:-1] == [".param b0=0", ".param b1=0", ".param b2=1", ".param b3=1", ".param b4=0"]


def test_trim_takes_the_bench_folder_as_argument(tmp_path):
    process, found = signoff("trim", tmp_path, argument=True)
    assert process.returncode == 0, process.stderr
    assert found["code"] == 16


def test_ac_typical(tmp_path):
    process, found = signoff("ac", tmp_path)
    assert process.returncode == 0, process.stderr
    assert found["code"] == 16
    assert found["fc_mhz"] == pytest.approx(CENTRE_MHZ, rel=5e-4)
    assert found["bw_mhz"] == pytest.approx(3.016, rel=2e-3)
    assert found["ripple_db"] == pytest.approx(0.5, abs=0.01)
    assert found["zt_dbohm"] == pytest.approx(ZT_DBOHM, abs=0.02)


def test_ac_fast_runs_at_the_corner(tmp_path):
    process, found = signoff("ac", tmp_path, FAST)
    assert process.returncode == 0, process.stderr
    assert found["code"] == FAST_CODE
    assert found["fc_mhz"] == pytest.approx(FAST_AC_MHZ, rel=5e-4)
    assert (tmp_path / "ac" / "ac.txt").is_file()
    assert len(list((tmp_path / "search").iterdir())) == 7


def test_codes_typical(tmp_path):
    process, found = signoff("codes", tmp_path)
    assert process.returncode == 0, process.stderr
    assert found["span_ratio"] == pytest.approx(math.sqrt(51 / 20), rel=1e-3)
    assert found["min_step_pct"] == pytest.approx((math.sqrt(51 / 50) - 1) * 100, abs=0.01)
    assert len(list((tmp_path / "codes").iterdir())) == 32

    # code 16 leaves 35 units of tank against 34 above and 36 below, so the step above is the larger
    assert found["code"] == 16
    assert found["trim_step_pct"] == pytest.approx((math.sqrt(35 / 34) - 1) * 100, abs=0.003)


def test_codes_fast_maps_at_the_trim_conditions(tmp_path):
    process, found = signoff("codes", tmp_path, FAST)
    assert process.returncode == 0, process.stderr
    assert found["code"] == FAST_CODE
    assert found["trim_step_pct"] == pytest.approx((math.sqrt(39 / 38) - 1) * 100, abs=0.003)

    assert found["span_ratio"] == pytest.approx(math.sqrt(51 / 20), rel=1e-3)
    deck = (tmp_path / "codes" / "code_00" / "deck.sp").read_text()
    assert ".temp 27" in deck and ".param vdd=1.2" in deck


def test_codes_with_a_weak_dac_bit(tmp_path):
    corner = {**TT, "header": "header_dac_fault.sp"}
    process, found = signoff("codes", tmp_path, corner)
    assert process.returncode == 0, process.stderr
    # code 23 to 24 trades 7 units for 6.5, the worst of the backward steps
    assert found["min_step_pct"] == pytest.approx((math.sqrt(28 / 28.5) - 1) * 100, abs=0.01)
    assert found["span_ratio"] == pytest.approx(math.sqrt(51 / 21.5), rel=1e-3)


def test_thd_typical(tmp_path, monkeypatch):
    # the stand-in has no mcc to take a budget by stage from, so the full-scale part runs alone
    for name, value in (("SIGNOFF_HEADER", STANDIN / TT["header"]), ("SIGNOFF_NETLIST", STANDIN / "cells.sp"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", TT["vdd"]), ("SIGNOFF_TEMP", TT["temp"])):
        monkeypatch.setenv(name, str(value))
    found, drive, path = full_scale_thd(Setting.from_environment(STANDIN))
    assert path == tmp_path / "thd" / "full_scale" / "thd.txt"
    assert drive == pytest.approx(CUBIC_LEVEL / 10 ** (ZT_DBOHM / 20), rel=3e-3)

    # v at the cubic stage input: fundamental v + 0.75 * 4 * v^3, third harmonic 4 * v^3 / 4, peak v + 4 v^3;
    # the level lands within 1% of 200 mVpp, so v is taken from the TIA's swing that the run reached
    assert found["out_vpp_mv"] == pytest.approx(200, rel=0.01)
    v = found["tia_vpp_mv"] / 2e3
    assert v == pytest.approx(CUBIC_LEVEL, rel=0.01)
    assert found["thd_pct"] == pytest.approx(100 * v**3 / (v + 3 * v**3), rel=2e-3)
    assert found["out_vpp_mv"] == pytest.approx(2 * (v + 4 * v**3) * 1e3, abs=0.1)
    assert found["tia_thd_pct"] < 0.01
    # coarse runs level the drive, then the deck runs once at it with its own time step
    assert sorted(path.name for path in (tmp_path / "thd").iterdir()) == ["full_scale", "level_0", "level_1"]
    assert "\ntran 2n 2u 0 2n\n" in (tmp_path / "thd" / "level_1" / "deck.sp").read_text()
    assert "\ntran 0.5n 4u 0 0.5n\n" in (tmp_path / "thd" / "full_scale" / "deck.sp").read_text()
    assert "iin=" in (tmp_path / "thd" / "full_scale" / "deck.sp").read_text().splitlines()[-2]


def test_thd_bench_fails_without_the_node_swings(tmp_path):
    process, found = signoff("thd", tmp_path)
    assert process.returncode == 1 and not found
    assert "no column 'v(xdut.port1)'" in process.stderr


def test_headroom_gets_the_code_and_the_drive(tmp_path):
    process, found = signoff("headroom", tmp_path)
    assert process.returncode == 0, process.stderr
    assert found["code"] == 16
    assert found["drive_ua"] == pytest.approx(CUBIC_LEVEL / 10 ** (ZT_DBOHM / 20) * 1e6, rel=3e-3)

    # light runs level the drive, then one probe runs at it with the deck's own time step
    assert found["out_vpp_mv"] == pytest.approx(200, rel=0.01)
    assert sorted(path.name for path in (tmp_path / "headroom").iterdir()) == ["level_0", "level_1", "probe"]
    assert "\ntran 2n 2u 0 2n\n" in (tmp_path / "headroom" / "level_1" / "deck.sp").read_text()
    assert "\ntran 0.5n 3u 0 0.5n\n" in (tmp_path / "headroom" / "probe" / "deck.sp").read_text()

    # the stand-in's second device echoes the code as its margin, far below the first's room at the peak
    assert found["margin_mv"] == pytest.approx(16)
    assert set(found) == {"code", "margin_mv", "out_vpp_mv", "drive_ua"}
    line = (tmp_path / "headroom_devices.txt").read_text().splitlines()
    assert line == ["tt, code 16: margin_mv 16.000 at xm2 = no schematic device (sg13_lv_pmos w=2u l=1u, d vdd, g port1, s cpl)"]
    assert "at xm2" in process.stderr


def slow_header(folder):
    models = STANDIN / "models"
    sections = (("MOSlv", "mos_ss"), ("MOShv", "mos_ss"), ("RES", "res_wcs"), ("CAP", "cap_wcs"), ("HBT", "hbt_wcs"),
                ("DIO", "dio_ss"))
    lines = ["* stand-in slow corner"] + [f".lib {models}/corner{library}.lib {section}" for library, section in sections]
    path = folder / "header_slow.sp"
    path.write_text("\n".join(lines + [".option seed=1", ".temp 0", ".param vdd=1.08"]) + "\n")
    return path


def test_headroom_at_slow_reports_tt_and_fast(tmp_path):
    slow = {"header": str(slow_header(tmp_path)), "corner": "slow", "vdd": "1.08", "temp": "0"}
    process, found = signoff("headroom", tmp_path / "run", slow)
    assert process.returncode == 0, process.stderr

    # the tank capacitance comes from the corner's cap section: 1.1 at slow, 1 at tt, 0.9 at fast
    assert found["code"] == 19
    assert (found["code_tt"], found["code_fast"]) == (16, FAST_CODE)
    assert (found["margin_tt_mv"], found["margin_fast_mv"]) == (pytest.approx(16), pytest.approx(FAST_CODE))

    fast = (tmp_path / "run" / "fast" / "header.spice").read_text()
    assert "cornerCAP.lib cap_bcs\n" in fast and "cornerMOSlv.lib mos_ff\n" in fast and "cornerDIO.lib dio_ff\n" in fast
    probe = (tmp_path / "run" / "fast" / "headroom" / "probe" / "deck.sp").read_text().splitlines()
    assert probe[2:4] == [".temp 85", ".param vdd=1.32"]
    lines = (tmp_path / "run" / "headroom_devices.txt").read_text().splitlines()
    assert [line.split(":")[0] for line in lines] == ["slow, code 19", "tt, code 16", f"fast, code {FAST_CODE}"]


def test_headroom_in_a_mismatch_sample_runs_its_own_corner_only(tmp_path):
    slow = {"header": str(slow_header(tmp_path)), "corner": "slow", "vdd": "1.08", "temp": "0"}
    process, found = signoff("headroom", tmp_path / "run", slow, environment={"SIGNOFF_SEED": "3"})
    assert process.returncode == 0, process.stderr
    assert set(found) == {"code", "margin_mv", "out_vpp_mv", "drive_ua"}
    assert not (tmp_path / "run" / "tt").exists()


@pytest.mark.parametrize("margins", [
    {"x3": 12.5, "x10": -4.25, "x7": 0.5},
    {"x7": 0.5, "x10": -4.25, "x3": 12.5},
])
def test_least_margin_in_either_order(margins):
    assert least_margin(margins) == ("x10", -4.25)


def test_least_margin_of_equals_takes_the_first_name():
    assert least_margin({"xb": 1.0, "xa": 1.0}) == ("xa", 1.0)
    assert least_margin({"xa": 1.0, "xb": 1.0}) == ("xa", 1.0)


def test_margins_are_read_from_the_probe_log():
    log = "worst = 1.2e-02 at= 2e-06\nmargin_mv x4 12.0\nmargin_mv xv1.xmfn -86.5\nmargin_mv x9 3\n"
    assert read_margins(log) == {"x4": 12.0, "xv1.xmfn": -86.5, "x9": 3.0}


@pytest.mark.parametrize("log, message", [
    ("worst = 1.2e-02\n", "no device margins"),
    ("margin_mv x4 nan\n", "not finite"),
    ("margin_mv x4 12 mV\n", "not 'margin_mv DEVICE VALUE'"),
    ("margin_mv x4 twelve\n", "no number"),
    ("margin_mv x4 12\nmargin_mv x4 13\n", "given twice"),
])
def test_garbled_margins_fail(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        read_margins(log)


def test_headroom_deck_without_the_probe_step_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    for deck in STANDIN.glob("*.sp"):
        text = deck.read_text()
        (benches / deck.name).write_text(text.replace("tran 0.5n 3u 0 0.5n", "tran 0.5n 4u 0 0.5n"))
    process, found = signoff("headroom", tmp_path / "run", benches=benches)
    assert process.returncode != 0
    assert found == {}
    assert "no line 'tran 0.5n 3u 0 0.5n'" in process.stderr


def test_noise_passes_the_deck_figures_through(tmp_path):
    process, found = signoff("noise", tmp_path)
    assert process.returncode == 0, process.stderr
    assert set(found) == {"code", "in_pa"}

    # the source resistor alone gives sqrt(4 k T / 10 kohm) = 1.29 pA/rtHz
    assert 1.29 < found["in_pa"] < 3

    table = (tmp_path / "noise_table.txt").read_text()
    assert "tt, code 16" in table.splitlines()[0]
    assert "devices 100.00%" in table


def test_out_of_range_fails(tmp_path):
    corner = {**TT, "header": "header_out_of_range.sp"}
    process, found = signoff("ac", tmp_path, corner)
    assert process.returncode != 0
    assert found == {}
    assert "stopped at code 31: the centre is still below the target" in process.stderr


def test_broken_deck_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    for deck in STANDIN.glob("*.sp"):
        (benches / deck.name).write_text(deck.read_text())
    ac = (benches / "ac.sp").read_text().replace("ac dec 200", "ac dex 200")
    (benches / "ac.sp").write_text(ac)
    process, found = signoff("ac", tmp_path / "run", benches=benches)
    assert process.returncode != 0
    assert found == {}
    assert "run.log" in process.stderr


def test_missing_deck_fails(tmp_path):
    process, found = signoff("supply", tmp_path)
    assert process.returncode != 0
    assert "supply.sp: no such deck" in process.stderr


def test_missing_environment_fails(tmp_path):
    process, found = signoff("trim", tmp_path, environment={"SIGNOFF_NETLIST": ""})
    assert process.returncode != 0
    assert "SIGNOFF_NETLIST not set" in process.stderr


def test_unknown_bench(tmp_path):
    process, found = signoff("gain", tmp_path)
    assert process.returncode == 2


def test_level_drive_follows_the_secant_on_a_compressing_stage():
    # level = 2 d / (1 + 4 d): from d = 0.1 a ratio step alone needs ten runs to reach 1e-4, the secant five
    runs = []

    def measure(drive):
        runs.append(drive)
        return 2 * drive / (1 + 4 * drive), None

    drive, level, _ = level_drive(measure, 0.1, target=0.2, tolerance=1e-4, runs=5)
    assert drive == pytest.approx(1 / 6, rel=1e-3)
    assert len(runs) == 5

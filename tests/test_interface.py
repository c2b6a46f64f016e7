import math
import os
import shutil
import time

import numpy as np
import pytest

from shaper import interface, runs
from shaper.runs import RunError, read_figures
from shaper.interface import (InterfaceError, crossing, full_scale_current, input_levels, largest_load, load_holds,
                              load_limits, peak_above_band, phase_at, skirt_db, supply_rejection_db,
                              worst_levels)

FREQ = np.logspace(np.log10(0.05e6), np.log10(50e6), 301)
F0 = 5e6


def band_pass(freq, q=1.5, f0=F0):
    """Second-order band-pass of unit peak at F0."""
    s = 1j * freq / f0
    return np.abs((s / q) / (s * s + s / q + 1))


# impedance phase

def test_phase_at_reads_a_known_ramp():
    degrees = 90 * np.log10(FREQ / 1e6)
    assert phase_at(FREQ, degrees, 5e6) == pytest.approx(90 * math.log10(5), abs=1e-3)
    assert phase_at(FREQ, -degrees, 5e6) == pytest.approx(-90 * math.log10(5), abs=1e-3)


def test_phase_at_follows_a_wrapped_phase():
    degrees = -120 * np.log10(FREQ / 0.05e6)
    wrapped = (degrees + 180) % 360 - 180
    assert phase_at(FREQ, wrapped, 10e6) == pytest.approx((-120 * math.log10(200) + 180) % 360 - 180, abs=1e-3)


def test_phase_at_outside_the_sweep_fails():
    with pytest.raises(InterfaceError):
        phase_at(FREQ, np.zeros_like(FREQ), 100e6)


# supply rejection and skirts

def test_supply_rejection_is_positive_for_attenuation():
    gain = np.full_like(FREQ, 0.1)
    assert supply_rejection_db(FREQ, gain, 1e6) == pytest.approx(20.0, abs=1e-9)
    assert supply_rejection_db(FREQ, 2 * gain, 1e6) == pytest.approx(20.0 - 6.0206, abs=1e-3)
    assert supply_rejection_db(FREQ, np.full_like(FREQ, 2.0), 1e6) == pytest.approx(-6.0206, abs=1e-3)


def test_skirt_of_a_known_band_pass():
    q = 1.5
    magnitude = band_pass(FREQ, q)
    for frequency in (1e6, 15e6):
        x = frequency / F0
        expected = 20 * math.log10((x / q) / math.sqrt((1 - x * x) ** 2 + (x / q) ** 2))
        assert skirt_db(FREQ, magnitude, frequency) == pytest.approx(expected, abs=0.02)
        assert skirt_db(FREQ, 2 * magnitude, frequency) == pytest.approx(expected, abs=0.02)
    assert skirt_db(FREQ, magnitude, 1e6) < -10


def test_skirt_without_a_band_fails():
    with pytest.raises(ValueError):
        skirt_db(FREQ, np.linspace(1, 2, len(FREQ)), 1e6)


# full-scale input current

def test_full_scale_current_of_a_known_transimpedance():
    assert full_scale_current(40e3) == pytest.approx(5e-6)
    assert full_scale_current(80e3) == pytest.approx(2.5e-6)
    for bad in (0.0, -40e3, math.nan):
        with pytest.raises(InterfaceError):
            full_scale_current(bad)


# load at OUT

def test_peak_above_band():
    magnitude = band_pass(FREQ)
    assert not peak_above_band(FREQ, magnitude)
    ringing = magnitude + 0.3 * np.exp(-((np.log(FREQ / 30e6)) / 0.05) ** 2)
    assert peak_above_band(FREQ, ringing)


def test_load_holds_at_its_limits():
    limits = (2.6, 3.6, 45)
    assert load_holds(3.0, 60, False, limits)
    assert load_holds(2.6, 45, False, limits)
    assert not load_holds(2.59, 60, False, limits)
    assert not load_holds(3.61, 60, False, limits)
    assert not load_holds(3.0, 44.9, False, limits)
    assert not load_holds(3.0, 60, True, limits)
    assert not load_holds(math.nan, 60, False, limits)


def test_largest_load_stops_at_the_first_failure():
    assert largest_load([2, 5, 10, 20], [True, True, False, True]) == 5
    assert largest_load([20, 10, 5, 2], [True, False, True, True]) == 5
    assert largest_load([2, 5, 10], [True, True, True]) == 10
    assert largest_load([10, 5, 2], [True, True, True]) == 10


def test_largest_load_is_zero_when_the_smallest_fails():
    assert largest_load([2, 5], [False, True]) == 0
    assert largest_load([5, 2], [True, False]) == 0
    assert interface.load_text(0) == "none, 2 pF fails"
    assert interface.load_text(50) == "50"


def test_largest_load_of_unequal_lists_fails():
    with pytest.raises(InterfaceError):
        largest_load([2, 5], [True])
    with pytest.raises(InterfaceError):
        largest_load([], [])


def test_load_limits_read_from_the_rows(cases):
    folder = cases / "interface"
    assert load_limits(folder / "limits.toml", folder / "shaper.toml") == (2.6, 3.6, 45)
    with pytest.raises(InterfaceError):
        load_limits(folder / "limits_without_bw.toml", folder / "shaper.toml")
    with pytest.raises(InterfaceError):
        load_limits(folder / "no_such_file.toml", folder / "shaper.toml")


def test_project_limits_are_the_bw_row():
    low, high, margin = load_limits()
    assert (low, high) == (2.6, 3.6)
    assert margin == 45


# code inputs

def inverter(level, vdd, start, stop):
    """Output that stays at VDD up to START and falls linearly to 0 at STOP."""
    return vdd * np.clip((stop - level) / (stop - start), 0, 1)


def test_input_levels_of_a_known_inverter():
    vdd = 1.2
    level = np.arange(0, vdd + 1e-9, 0.005)
    vil, vih = input_levels(level, inverter(level, vdd, 0.5, 0.7), vdd)
    assert vil == pytest.approx(0.52, abs=1e-9)
    assert vih == pytest.approx(0.68, abs=1e-9)
    vil, vih = input_levels(level, inverter(level, vdd, 0.4, 0.8), vdd)
    assert (vil, vih) == (pytest.approx(0.44), pytest.approx(0.76))


def test_crossing_needs_a_falling_output():
    level = np.linspace(0, 1.2, 241)
    with pytest.raises(InterfaceError):
        crossing(level, 1.2 - inverter(level, 1.2, 0.5, 0.7), 1.08)
    with pytest.raises(InterfaceError):
        crossing(level, np.full_like(level, 1.2), 0.12)
    with pytest.raises(InterfaceError):
        crossing(level[:5], inverter(level, 1.2, 0.5, 0.7), 0.12)


def test_worst_levels_in_both_orders():
    assert worst_levels([(0.53, 0.59), (0.51, 0.62)]) == (0.51, 0.62)
    assert worst_levels([(0.51, 0.62), (0.53, 0.59)]) == (0.51, 0.62)
    assert worst_levels([(0.51, 0.59), (0.53, 0.62)]) == (0.51, 0.62)
    with pytest.raises(InterfaceError):
        worst_levels([])


# decks

def test_pins_deck_runs_every_load():
    text = interface.pins_deck((2, 50))
    assert "alter cload = 2p" in text and "alter cload = 50p" in text
    assert "wrdata load_50pf.txt vm(out)" in text
    assert "ecode4 code4s 0 vdd 0 {b4}" in text
    assert "{{" not in text


def test_replica_deck_probes_every_load():
    text = interface.replica_deck((2, 20))
    assert "print pm_2p" in text and "print pm_20p" in text
    assert "cload bout 0 2p" in text
    assert "{$voltage_run}.iv" in text
    assert "vdd vdd 0 {vdd}" in text


def test_code_deck_sweeps_each_pin_to_the_supply():
    text = interface.code_deck(1.08)
    for bit in range(5):
        assert f"dc vcode{bit} 0 1.08 0.005" in text
        assert f"v(xdut.xdac.g{bit}) i(vcode{bit})" in text
    assert "vdd vdd 0 {vdd}" in text


# table

def test_read_figures(cases):
    found = read_figures(cases / "interface" / "pins.log")
    assert found["code"] == 10
    assert found["zout_5mhz_ohm"] == 625.6
    assert found["psrr_5000khz_db"] == -2.868
    assert "load 2 pF" not in " ".join(found)


def test_read_figures_fails_on_bad_logs(cases, tmp_path):
    for name in ("pins_garbled.log", "pins_empty.log", "no_such.log"):
        with pytest.raises(RunError):
            read_figures(cases / "interface" / name)
    (tmp_path / "infinite.log").write_text("code = 10\nzout_5mhz_ohm = inf\n")
    with pytest.raises(RunError):
        read_figures(tmp_path / "infinite.log")


def build_tree(cases, tmp_path, pins="pins.log", skip=None):
    build = tmp_path / "build"
    for bench, log in (("pins", pins), ("code_inputs", "code_inputs.log")):
        for corner in interface.CORNERS:
            if (bench, corner) == skip:
                continue
            folder = build / "corners" / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(cases / "interface" / log, folder / "command.log")
    return build


def test_document_of_complete_runs(cases, tmp_path):
    build = build_tree(cases, tmp_path)
    newest = runs.run_folder(build, "code_inputs", "slow") / "command.log"
    stamp = time.mktime((2031, 5, 6, 7, 8, 0, 0, 0, -1))
    for log in build.rglob("command.log"):
        os.utime(log, (stamp - 3600, stamp - 3600))
    os.utime(newest, (stamp, stamp))
    text = interface.document(build, "abc1234+changes")
    first = text.splitlines()[0]
    expected = time.strftime("%Y-%m-%d %H:%M", time.gmtime(stamp))
    assert first == (f".. Generated by make interface (shaper/interface.py) from the runs of benches/interface.toml "
                     f"at {expected} UTC, commit abc1234+changes.")
    assert "| OUT       | largest load tried that holds" in text
    assert "tt, code 10" in text
    assert "| 626 " in text
    assert "| 3.01 " in text and "| 4.83 " in text
    assert "| replica loop (deg) | 63.9 " in text
    assert "| VIH at 1.32 V" in text


def test_document_fails_on_a_missing_figure(cases, tmp_path):
    with pytest.raises(RunError, match="load_max_pf"):
        interface.document(build_tree(cases, tmp_path, pins="pins_missing.log"), "abc1234")


def test_document_fails_on_a_missing_run(cases, tmp_path):
    with pytest.raises(RunError, match="no such file"):
        interface.document(build_tree(cases, tmp_path, skip=("code_inputs", "fast")), "abc1234")


def test_bench_without_the_tool_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert interface.main(["pins"]) == 1
    assert "not set" in capsys.readouterr().err


def test_table_of_missing_runs_fails(tmp_path, capsys):
    assert interface.main(["table", "--runs", str(tmp_path), "--out", str(tmp_path / "table.rst")]) == 1
    assert not (tmp_path / "table.rst").exists()
    assert "no such file" in capsys.readouterr().err


def test_number_keeps_three_digits():
    assert interface.number(20.0) == "20.0"
    assert interface.number(3.0) == "3.00"
    assert interface.number(-2.868) == "-2.87"
    assert interface.number(625.6) == "626"
    assert interface.number(0.2737) == "0.274"


def test_centre_limits_are_the_fc_pvt_row(cases):
    assert interface.centre_limits() == (4.7, 5.3)
    with pytest.raises(InterfaceError):
        interface.centre_limits(cases / "interface" / "limits_without_bw.toml")

import math
import os
import re
import shutil
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import pytest

from shaper.bench import Setting
from shaper.sweep import SweepError
from shaper import runs
from shaper.runs import RunError
from shaper.transients import (LEVELS_MVPP, STEP_FIGURES, SettlingError, Settling, bench_code_step, bench_thd_level,
                               check_settled, collect, compressed_drive, fixed, level_workers, period_amplitudes,
                               settle_record, settling, table_text, transient_length, write_table)
from shaper.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "standin"
RUNS_CASE = ROOT / "tests" / "cases" / "transients" / "runs"

F0 = 5e6
PERIOD = 1 / F0


def uneven_time(length, seed=3):
    """A transient-like grid with steps between 1 and 7 ns."""
    steps = np.random.default_rng(seed).uniform(1e-9, 7e-9, int(length / 3e-9) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < length - 0.5e-9], length)


def envelope_record(length, final, excess, tau, start=0.0, seed=3):
    """A 5 MHz tone whose amplitude approaches FINAL as final (1 + excess exp(-(t - start) / tau)), on a drifting offset."""
    time = uneven_time(length, seed)
    after = np.clip(time - start, 0, None)
    amplitude = final * (1 + excess * np.exp(-after / tau))
    return time, 0.6 + 0.01 * time / length + amplitude * np.sin(2 * math.pi * F0 * time + 0.4)


def expected_settle(excess, tau, tolerance=0.01):
    """End of the last period whose centre lies outside the band, for the envelope above."""
    crossing = tau * math.log(abs(excess) / tolerance)
    return (math.floor(crossing / PERIOD - 0.5) + 1) * PERIOD


def settle_from(time, value, start):
    starts, amplitudes = period_amplitudes(time, value, start)
    return settling(starts, amplitudes), amplitudes


def test_amplitude_of_each_period():
    time = uneven_time(4e-6)
    value = 0.7 + 2e4 * time + 0.05 * np.sin(2 * math.pi * F0 * time + 1.0)
    starts, amplitudes = period_amplitudes(time, value, 1e-6)
    assert len(starts) == 15
    assert starts[0] == pytest.approx(1e-6) and np.diff(starts) == pytest.approx(PERIOD)
    assert amplitudes == pytest.approx(0.05, rel=1e-4)


def test_amplitude_rejects_the_harmonics():
    time = uneven_time(2e-6)
    value = 0.03 * np.sin(2 * math.pi * F0 * time) + 0.01 * np.sin(4 * math.pi * F0 * time + 0.3)
    _, amplitudes = period_amplitudes(time, value, 0.0)
    assert amplitudes == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("excess", [0.3, -0.3])
def test_settling_from_above_and_below(excess):
    tau = 2e-6
    time, value = envelope_record(40e-6, 0.05, excess, tau, start=1e-6)
    result, _ = settle_from(time, value, 1e-6)
    assert result.time == pytest.approx(expected_settle(excess, tau), abs=1e-12)
    assert result.time == pytest.approx(6.8e-6, abs=1e-12)
    assert result.final == pytest.approx(0.05, rel=1e-5)
    assert abs(result.drift) < 1e-6
    check_settled(result, "record")


def test_settling_scales_with_the_time_constant():
    short, _ = settle_from(*envelope_record(40e-6, 0.05, 0.3, 1e-6), 0.0)
    long, _ = settle_from(*envelope_record(40e-6, 0.05, 0.3, 2e-6), 0.0)
    assert short.time == pytest.approx(expected_settle(0.3, 1e-6), abs=1e-12)
    assert long.time == pytest.approx(expected_settle(0.3, 2e-6), abs=1e-12)
    assert long.time / short.time == pytest.approx(2, rel=0.05)


def test_settling_ignores_the_record_before_the_start():
    time, value = envelope_record(20e-6, 0.05, 0.0, 1e-6)
    value = np.where(time < 1.5e-6, 5 * value, value)
    result, _ = settle_from(time, value, 2e-6)
    assert result.time == 0.0 and result.inside == 90


def test_a_record_that_is_still_moving_is_refused():
    result, _ = settle_from(*envelope_record(20e-6, 0.05, 0.3, 6e-6), 0.0)
    assert result.drift < -2e-4
    with pytest.raises(SettlingError, match="differ by"):
        check_settled(result, "record")


def test_too_few_periods_inside_the_band_are_refused():
    with pytest.raises(SettlingError, match="only the last 4 periods"):
        check_settled(Settling(time=1e-6, final=0.05, drift=0.0, inside=4), "record")


def test_a_record_that_never_settles_fails():
    amplitudes = np.tile([0.05, 0.06], 10)
    with pytest.raises(SettlingError, match="last period is outside"):
        settling(np.arange(20) * PERIOD, amplitudes)


def test_a_record_without_a_tone_fails():
    with pytest.raises(SettlingError, match="no tone"):
        settling(np.arange(20) * PERIOD, np.zeros(20))


@pytest.mark.parametrize("time, value, start, message", [
    (np.linspace(0, 1e-6, 500)[::-1], np.zeros(500), 0.0, "ascending"),
    (np.linspace(0, 1e-6, 500), np.full(500, np.nan), 0.0, "non-finite"),
    (np.linspace(0, 1e-6, 500), np.zeros(500), 2e-6, "outside the record"),
    (np.linspace(0, 1e-6, 500), np.zeros(500), 0.9e-6, "shorter than one period"),
    (np.linspace(0, 1e-6, 30), np.zeros(30), 0.0, "fewer than 8"),
    (np.linspace(0, 1e-6, 500), np.zeros(400), 0.0, "equal length"),
])
def test_garbled_records_fail(time, value, start, message):
    with pytest.raises(WaveformError, match=message):
        period_amplitudes(time, value, start)


def test_records_are_read_from_the_bench_files(cases):
    result, amplitudes = settle_record(cases / "transients" / "step_good.txt", 1e-6)
    assert result.final == pytest.approx(0.04, rel=1e-4)
    assert result.time == pytest.approx(expected_settle(0.5, 0.5e-6), abs=1e-12)
    assert result.time == pytest.approx(2e-6, abs=1e-12)
    assert len(amplitudes) == 40


@pytest.mark.parametrize("name, error", [
    ("step_missing.txt", SweepError),
    ("step_garbled.txt", SweepError),
    ("step_no_out.txt", SweepError),
    ("step_short.txt", SettlingError),
])
def test_bad_bench_files_fail(cases, name, error):
    with pytest.raises(error):
        settle_record(cases / "transients" / name, 1e-6)


@pytest.mark.parametrize("line, length", [
    ("tran 8n 32u 0 8n", 32e-6),
    ("tran 8n 80u 0 8n uic", 80e-6),
    ("tran 0.5n 4000n", 4e-6),
])
def test_transient_length(line, length):
    assert transient_length(line) == pytest.approx(length)


@pytest.mark.parametrize("line", ["ac lin 3 4meg 6meg", "tran 8n", "tran 8n 32q"])
def test_garbled_transient_lines_fail(line):
    with pytest.raises(ValueError):
        transient_length(line)


def standin_setting(folder, lagtau):
    header = folder / "header.sp"
    header.write_text(f".param cscale=1 w3=8 lagtau={lagtau}\n.temp 27\n.param vdd=1.2\n")
    return Setting(header=header, netlist=STANDIN / "cells.sp", folder=folder, corner="tt", benches=STANDIN,
                   overrides=(".temp 27", ".param vdd=1.2"))


def test_code_step_on_the_stand_in(tmp_path):
    # the gain goes from 1 to 2 kohm, so up the amplitude is final (1 - exp(-t / tau) / 2), down final (1 + exp(-t / tau))
    found = bench_code_step(standin_setting(tmp_path, "1u"))
    drive = found["drive_na"] * 1e-9
    assert found["settle_up_us"] == pytest.approx(expected_settle(-0.5, 1e-6) * 1e6, abs=1e-6)
    assert found["settle_up_us"] == pytest.approx(4.0, abs=1e-6)
    assert found["settle_down_us"] == pytest.approx(expected_settle(1.0, 1e-6) * 1e6, abs=1e-6)
    assert found["settle_down_us"] == pytest.approx(4.6, abs=1e-6)
    assert found["out_31_mvpp"] == pytest.approx(2 * drive * 2e3 * 1e3, rel=1e-3)
    assert found["out_00_mvpp"] == pytest.approx(2 * drive * 1e3 * 1e3, rel=1e-3)
    assert found["run_up_us"] == found["run_down_us"] == 44
    assert abs(found["drift_up_pct"]) < 1e-3 and abs(found["drift_down_pct"]) < 1e-3
    assert sorted(path.name for path in tmp_path.iterdir() if path.is_dir()) == ["ac_00", "ac_31", "step_down", "step_up"]


def test_code_step_runs_longer_once_when_the_first_run_is_still_moving(tmp_path):
    found = bench_code_step(standin_setting(tmp_path, "8u"))
    assert found["run_up_us"] == found["run_down_us"] == 88
    assert found["settle_down_us"] == pytest.approx(expected_settle(1.0, 8e-6) * 1e6, abs=1e-6)
    assert (tmp_path / "step_up_longer_1" / "amplitudes.txt").is_file()
    assert not (tmp_path / "step_up" / "amplitudes.txt").exists()


def test_code_step_fails_when_the_longer_run_is_still_moving(tmp_path):
    with pytest.raises(SettlingError, match="differ by"):
        bench_code_step(standin_setting(tmp_path, "30u"))


def test_a_deck_without_the_run_line_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "code_step.sp").write_text((STANDIN / "code_step.sp").read_text().replace("tran 8n 44u", "tran 8n 40u"))
    (benches / "ac.sp").write_text((STANDIN / "ac.sp").read_text())
    setting = standin_setting(tmp_path, "1u")
    with pytest.raises(ValueError, match="no line 'tran 8n 44u 0 8n'"):
        bench_code_step(Setting(**{**setting.__dict__, "benches": benches}))


def test_main_prints_the_figures_and_fails_without_the_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    process = subprocess.run([sys.executable, "-m", "shaper.transients", "code_step"], cwd=ROOT, env=env,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert process.returncode == 1 and not process.stdout
    assert "SIGNOFF_HEADER" in process.stderr

    setting = standin_setting(tmp_path, "1u")
    env.update(SIGNOFF_HEADER=str(setting.header), SIGNOFF_NETLIST=str(setting.netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    process = subprocess.run([sys.executable, "-m", "shaper.transients", "code_step", "--benches", str(STANDIN)],
                             cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert process.returncode == 0, process.stderr
    found = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert float(found["settle_down_us"]) == pytest.approx(4.6, abs=1e-6)
    assert set(found) == set(STEP_FIGURES)


@pytest.mark.parametrize("text", ["", "0", "-2", "two"])
def test_level_workers_must_be_a_positive_count(monkeypatch, text):
    monkeypatch.setenv("SHAPER_LEVEL_WORKERS", text)
    with pytest.raises(ValueError, match="SHAPER_LEVEL_WORKERS"):
        level_workers()


# generated table

def copy_runs(folder):
    shutil.copytree(RUNS_CASE, folder / "runs")
    return folder / "runs"


def run_log(folder, bench, corner):
    return runs.run_folder(folder, bench, corner) / "command.log"


def test_table_puts_each_corner_in_its_column(tmp_path):
    folder = copy_runs(tmp_path)
    stamp = datetime(2026, 12, 25, 1, 2, tzinfo=timezone.utc).timestamp()
    for log in folder.rglob("command.log"):
        os.utime(log, (stamp - 3600, stamp - 3600))
    os.utime(run_log(folder, "power_up", "slow"), (stamp, stamp))
    text = table_text(collect(folder), "abc1234+changes")
    lines = text.splitlines()
    assert lines[0] == (".. Generated by make interface (shaper/transients.py) from the runs of "
                        "benches/interface.toml at 2026-12-25 01:02 UTC, commit abc1234+changes.")
    cells = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
             for line in lines if line.strip().startswith("|")}
    assert cells["code step 0 to 31 (us)"] == ["11.2", "12.2", "13.2"]
    assert cells["code step 31 to 0 (us)"] == ["21.4", "22.4", "23.4"]
    assert cells["power-up from the start of the ramp (us)"] == ["31.6", "32.6", "33.6"]
    assert cells["trimmed code at power-up"] == ["7", "14", "21"]
    assert cells["length of the run, step 31 to 0 (us)"] == ["44", "88", "44"]
    assert cells["100"] == ["100.2", "0.500", "1.000"]
    assert cells["300"] == ["300.6", "1.500", "3.000"]
    assert "code 10" in text and "at 2026-12-25 01:02 UTC on commit abc1234+changes" in text
    assert "thd_level run of benches/interface.toml at 2026-12-25 00:02 UTC" in text


def test_table_keeps_the_thd_table_of_the_file(tmp_path):
    folder = copy_runs(tmp_path)
    out = tmp_path / "table.rst"
    write_table(folder, out)
    before = out.read_text()
    kept = before[before.index(".. table:: THD against the level"):]
    shutil.rmtree(runs.run_folder(folder, "thd_level", "tt"))
    log = run_log(folder, "code_step", "tt")
    log.write_text(log.read_text().replace("settle_up_us = 11.2", "settle_up_us = 17.5"))
    write_table(folder, out, keep_level=True)
    after = out.read_text()
    assert after.endswith(kept) and "| 17.5 " in after and "| 17.5 " not in before
    with pytest.raises(RunError, match="no such file"):
        write_table(folder, out)


def test_keeping_the_thd_table_needs_one(tmp_path):
    folder = copy_runs(tmp_path)
    out = tmp_path / "table.rst"
    with pytest.raises(RunError, match="no such file"):
        write_table(folder, out, keep_level=True)
    out.write_text(".. table:: Settling of the amplitude at OUT\n")
    with pytest.raises(RunError, match="no THD table"):
        write_table(folder, out, keep_level=True)


def test_write_table_names_the_commit(tmp_path):
    out = tmp_path / "table.rst"
    write_table(RUNS_CASE, out)
    assert re.fullmatch(r"[0-9a-f]{4,40}(\+changes)?", out.read_text().splitlines()[0].split("commit ")[1][:-1])


@pytest.mark.parametrize("bench, corner", [("code_step", "fast"), ("power_up", "tt"), ("thd_level", "tt")])
def test_a_missing_run_fails(tmp_path, bench, corner):
    folder = copy_runs(tmp_path)
    run_log(folder, bench, corner).unlink()
    with pytest.raises(RunError, match="no such file"):
        collect(folder)


@pytest.mark.parametrize("name", ["settle_down_us", "code", "thd_250_pct"])
def test_a_missing_figure_fails(tmp_path, name):
    folder = copy_runs(tmp_path)
    for log in folder.rglob("command.log"):
        log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(f"{name} =")))
    with pytest.raises(RunError, match=f"no {name}"):
        collect(folder)


@pytest.mark.parametrize("line, message", [
    ("settle_us = fast", "no number"),
    ("settle_us = nan", "not finite"),
    ("drive_na = 3", "given twice"),
])
def test_garbled_figures_fail(tmp_path, line, message):
    folder = copy_runs(tmp_path)
    log = run_log(folder, "power_up", "fast")
    log.write_text(log.read_text().replace("settle_us = 33.6\n", "") + line + "\n")
    with pytest.raises(RunError, match=message):
        collect(folder)


def test_make_target_fails_in_the_generator_without_runs(tmp_path):
    process = subprocess.run([sys.executable, "-m", "shaper.transients", "table", "--runs", str(tmp_path),
                              "--out", str(tmp_path / "table.rst")], cwd=ROOT, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    assert process.returncode == 1 and "no such file" in process.stderr
    assert not (tmp_path / "table.rst").exists()


def test_thd_against_level_on_the_stand_in(tmp_path, monkeypatch):
    # the cubic stage of the stand-in: fundamental v + 3 v^3, third harmonic v^3, peak to peak 2 (v + 4 v^3)
    monkeypatch.setenv("SHAPER_LEVEL_WORKERS", "2")
    found = bench_thd_level(standin_setting(tmp_path, "1u"))
    assert found["code"] == 16
    for level in LEVELS_MVPP:
        reached = found[f"out_{level}_mvpp"] / 1e3
        assert reached == pytest.approx(level / 1e3, rel=0.01)
        v = np.roots([8, 0, 2, -reached])
        v = float(v[np.isreal(v)].real[0])
        assert found[f"thd_{level}_pct"] == pytest.approx(100 * v**3 / (v + 3 * v**3), rel=5e-3)
    assert found["drive_100_ua"] / found["drive_200_ua"] == pytest.approx(0.5, rel=0.05)
    assert found["thd_300_pct"] > found["thd_200_pct"] > found["thd_50_pct"]

    # full scale is levelled as the thd bench levels it, every other level takes one run at the drive of the curve
    assert sorted(path.name for path in tmp_path.iterdir() if path.name.startswith("thd")) == [
        "thd", "thd_050", "thd_100", "thd_150", "thd_250", "thd_300"]
    assert sorted(path.name for path in (tmp_path / "thd_100").iterdir()) == ["run_0"]
    first = float((tmp_path / "thd_100" / "run_0" / "deck.sp").read_text().split("iin=")[-1].split()[0])
    assert first == pytest.approx(found["drive_100_ua"] * 1e-6, rel=1e-9)


def test_compressed_drive_of_a_known_curve():
    # vpp = 2 g d (1 + a d^2) with g = 1e5 and a = -2e10: full scale at d = 1e-6 gives 0.196 V
    gain, cubic = 1e5, -2e10

    def vpp(drive):
        return 2 * gain * drive * (1 + cubic * drive**2)

    for level in (0.05, 0.1, 0.3):
        drive = compressed_drive(gain, 1e-6, vpp(1e-6), level)
        assert vpp(drive) == pytest.approx(level, rel=1e-9)
    assert compressed_drive(gain, 1e-6, 0.2, 0.1) == pytest.approx(0.5e-6, rel=1e-9)

    # an expanding stage needs less drive than the linear estimate, a compressing one more
    assert compressed_drive(gain, 1e-6, 0.21, 0.1) < 0.5e-6 < compressed_drive(gain, 1e-6, 0.19, 0.1)


def test_compressed_drive_beyond_the_curve_fails():
    with pytest.raises(ValueError, match="beyond"):
        compressed_drive(1e5, 1e-6, 0.1, 0.5)
    with pytest.raises(ValueError, match="positive"):
        compressed_drive(1e5, 1e-6, -0.2, 0.1)


def test_thd_against_level_needs_full_scale(tmp_path):
    with pytest.raises(ValueError, match="leave out full scale"):
        bench_thd_level(standin_setting(tmp_path, "1u"), levels=(50, 100))


@pytest.mark.parametrize("value, digits, text", [(-4.8e-7, 4, "0.0000"), (-0.00046, 4, "-0.0005"), (16.84, 1, "16.8"),
                                                 (0.04, 1, "0.0"), (-12.0, 0, "-12")])
def test_fixed_drops_the_sign_of_a_rounded_zero(value, digits, text):
    assert fixed(value, digits) == text

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path
from typing import NamedTuple

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402

from . import spice, trim  # noqa: E402
from .bench import FULL_SCALE_VPP, LEVEL_TRAN, THD_TONE_HZ, THD_TRAN, Setting, code_bits  # noqa: E402
from .sweep import read_sweep  # noqa: E402
from .waveform import thd_percent  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TOP_CODE = (1 << trim.BITS) - 1
COMMAND = "make interface-transients (shaper/transients.py)"
CONFIG = "benches/interface.toml"

# settling of the amplitude at OUT, period by period
WINDOW_SAMPLES = 64
HARMONICS = 9
SETTLE_TOLERANCE = 0.01
FINAL_PERIODS = 5
SETTLED_PERIODS = 10
DRIFT_LIMIT = 2e-4

# the tone stays at half the full scale at the louder end of the step and at the trimmed code
SMALL_AMPLITUDE = 0.05
STEP_AT = 1e-6

# transient lines of the decks, and the longer runs that replace them while a record has not settled
STEP_TRAN = "tran 8n 44u 0 8n"
STEP_RUNS = (STEP_TRAN, "tran 8n 88u 0 8n")
POWER_TRAN = "tran 8n 40u 0 8n uic"
POWER_RUNS = (POWER_TRAN, "tran 8n 80u 0 8n uic")

LEVELS_MVPP = (50, 100, 150, 200, 250, 300)
LEVEL_WORKERS = 3


class SettlingError(ValueError):
    pass


class Settling(NamedTuple):
    time: float
    final: float
    drift: float
    inside: int


def period_amplitudes(time, value, start, frequency=THD_TONE_HZ):
    """Amplitude of the tone in each whole period from START on, fitted beside an offset, a slope and the harmonics."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise SettlingError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettlingError("non-finite time or value")
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise SettlingError("time is not strictly ascending")
    if not frequency > 0:
        raise SettlingError(f"tone frequency {frequency!r} is not positive")
    # a record from uic can open one small step after zero
    period = 1 / frequency
    if not time[0] - period / 100 <= start < time[-1]:
        raise SettlingError(f"start {start:g} s is outside the record, {time[0]:g} to {time[-1]:g} s")

    count = int(math.floor((time[-1] - start) / period + 1e-6))
    if count < 1:
        raise SettlingError(f"the record after {start:g} s is shorter than one period")
    starts = start + period * np.arange(count)

    # a window with few simulated points would be made up by the spline
    points = np.diff(np.searchsorted(time, np.append(starts, starts[-1] + period)))
    if np.any(points < 8):
        raise SettlingError(f"{int(np.sum(points < 8))} periods hold fewer than 8 simulated points")

    # the harmonics are fitted as well, because a slope alone would take part of them and pass it to the tone
    offsets = period * np.arange(WINDOW_SAMPLES) / WINDOW_SAMPLES
    phase = 2 * math.pi * frequency * offsets
    columns = [np.ones(WINDOW_SAMPLES), offsets / period]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    samples = CubicSpline(time, value)(starts[:, None] + offsets[None, :])
    fit = np.linalg.lstsq(np.column_stack(columns), samples.T, rcond=None)[0]
    return starts, np.hypot(fit[2], fit[3])


def settling(starts, amplitudes, tolerance=SETTLE_TOLERANCE, final_periods=FINAL_PERIODS):
    """Time from the first window's start until the amplitude stays within TOLERANCE of its final value.

    The final value is the mean of the last FINAL_PERIODS windows, and drift compares it with the mean of the
    windows before them."""
    starts = np.asarray(starts, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if starts.shape != amplitudes.shape or starts.ndim != 1:
        raise SettlingError("starts and amplitudes must be one-dimensional and of equal length")
    if len(amplitudes) < 2 * final_periods:
        raise SettlingError(f"{len(amplitudes)} periods, at least {2 * final_periods} are needed")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise SettlingError("an amplitude is negative or not finite")

    final = float(np.mean(amplitudes[-final_periods:]))
    earlier = float(np.mean(amplitudes[-2 * final_periods:-final_periods]))
    if not final > 0 or not earlier > 0:
        raise SettlingError("no tone at the end of the record")
    outside = np.nonzero(np.abs(amplitudes / final - 1) > tolerance)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if first == len(amplitudes):
        raise SettlingError("the last period is outside the band")
    return Settling(float(starts[first] - starts[0]), final, final / earlier - 1, len(amplitudes) - first)


def check_settled(result, where):
    """Refuse a record whose end is still moving or holds too few periods inside the band."""
    if result.inside < SETTLED_PERIODS:
        raise SettlingError(f"{where}: only the last {result.inside} periods are inside the band, "
                            f"{SETTLED_PERIODS} are needed")
    if abs(result.drift) > DRIFT_LIMIT:
        raise SettlingError(f"{where}: the last {FINAL_PERIODS} periods differ by {result.drift * 100:+.3f}% "
                            f"from those before them, at most {DRIFT_LIMIT * 100:g}% is allowed")


def settle_record(path, start):
    record = read_sweep(path, "v(out)", scale="time")
    starts, amplitudes = period_amplitudes(record.scale, record.values, start)
    return settling(starts, amplitudes), amplitudes


def transient_length(line):
    fields = line.split()
    if len(fields) < 3 or fields[0] != "tran":
        raise ValueError(f"not a transient line: {line!r}")
    return spice_number(fields[2])


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    lower = text.lower()
    if lower and lower[-1] in scales:
        return float(lower[:-1]) * scales[lower[-1]]
    return float(lower)


def settled_run(setting, deck, label, params, output, runs, start):
    """Run DECK with each transient line of RUNS in turn until its record has settled; the last must settle."""
    path = setting.benches / f"{deck}.sp"
    if not path.is_file() or f"\n{runs[0]}\n" not in path.read_text():
        raise ValueError(f"{path}: no line '{runs[0]}' to set the run length")
    problem = None
    for index, line in enumerate(runs):
        name = label if index == 0 else f"{label}_longer_{index}"
        _, folder = setting.simulate(deck, name, params, output=output, lines={runs[0]: line})
        result, amplitudes = settle_record(folder / output, start)
        try:
            check_settled(result, str(folder / output))
        except SettlingError as error:
            problem = error
            print(f"{label}: {error}", file=sys.stderr)
            continue
        np.savetxt(folder / "amplitudes.txt", np.column_stack([start + np.arange(len(amplitudes)) / THD_TONE_HZ,
                                                                amplitudes]),
                   header="period_start_s amplitude_v", comments="")
        return result, amplitudes, transient_length(line)
    raise problem


# benches

def bench_code_step(setting):
    """Settling of OUT's amplitude after the code steps from 0 to 31 and back, with a 5 MHz tone at IN."""
    gains = {code: setting.gain(code, f"ac_{code:02d}") for code in (0, TOP_CODE)}
    drive = SMALL_AMPLITUDE / max(gains.values())
    found = {"drive_na": drive * 1e9}
    peak = 0.0
    for name, before, after in (("up", 0, TOP_CODE), ("down", TOP_CODE, 0)):
        params = {**{f"before{bit}": value for bit, value in enumerate(code_bits(before).values())},
                  **{f"after{bit}": value for bit, value in enumerate(code_bits(after).values())},
                  "iin": drive, "tstep": STEP_AT}
        result, amplitudes, length = settled_run(setting, "code_step", f"step_{name}", params, "code_step.txt",
                                                 STEP_RUNS, STEP_AT)
        peak = max(peak, float(amplitudes.max()))
        found[f"settle_{name}_us"] = result.time * 1e6
        found[f"drift_{name}_pct"] = result.drift * 100
        found[f"out_{after:02d}_mvpp"] = 2 * result.final * 1e3
        found[f"run_{name}_us"] = length * 1e6
    found["peak_mvpp"] = 2 * peak * 1e3
    if found["peak_mvpp"] > FULL_SCALE_VPP * 1e3:
        raise ValueError(f"OUT reached {found['peak_mvpp']:.1f} mVpp during a step, over the full scale")
    return found


def bench_power_up(setting):
    """Settling of OUT's amplitude from the start of the supply ramp, tone present, at the corner's code."""
    code = setting.search()
    drive = SMALL_AMPLITUDE / setting.gain(code, "ac")
    params = {**code_bits(code), "iin": drive}
    result, _, length = settled_run(setting, "power_up", "power_up", params, "power_up.txt", POWER_RUNS, 0.0)
    return {"code": code, "drive_na": drive * 1e9, "settle_us": result.time * 1e6,
            "out_mvpp": 2 * result.final * 1e3, "drift_pct": result.drift * 100, "run_us": length * 1e6}


def thd_at(setting, code, level, start=None):
    """THD at OUT with the drive levelled for LEVEL (volts peak to peak), as the thd bench levels full scale."""
    label = "thd" if start is None else f"thd_{level * 1e3:03.0f}"
    drive, vpp, (_, record, _) = setting.full_scale(code, light=(THD_TRAN, LEVEL_TRAN), target=level, start=start,
                                                     label=label)
    return drive, vpp, thd_percent(record.scale, record.values, THD_TONE_HZ).thd_pct


def level_workers():
    text = os.environ.get("SHAPER_LEVEL_WORKERS", str(LEVEL_WORKERS))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"SHAPER_LEVEL_WORKERS is {text!r}, not a positive whole number")
    return int(text)


def bench_thd_level(setting, levels=LEVELS_MVPP):
    """THD against the level at OUT; full scale is levelled first and every other level starts from its drive."""
    workers = level_workers()
    if round(FULL_SCALE_VPP * 1e3) not in levels:
        raise ValueError(f"the levels {levels} leave out full scale, whose drive the others start from")
    code = setting.search()
    full_drive, full_vpp, full_thd = thd_at(setting, code, FULL_SCALE_VPP)
    points = {round(FULL_SCALE_VPP * 1e3): (full_drive, full_vpp, full_thd)}

    others = [level for level in levels if level not in points]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {level: pool.submit(thd_at, setting, code, level / 1e3, full_drive * level / (FULL_SCALE_VPP * 1e3))
                   for level in others}
        for level, future in futures.items():
            points[level] = future.result()

    found = {"code": code}
    for level in levels:
        drive, vpp, distortion = points[level]
        found[f"thd_{level}_pct"] = distortion
        found[f"out_{level}_mvpp"] = vpp * 1e3
        found[f"drive_{level}_ua"] = drive * 1e6
    return found


BENCHES = {
    "code_step": bench_code_step,
    "power_up": bench_power_up,
    "thd_level": bench_thd_level,
}


# generated table

STEP_FIGURES = ("drive_na", "settle_up_us", "drift_up_pct", "out_31_mvpp", "run_up_us", "settle_down_us",
                "drift_down_pct", "out_00_mvpp", "run_down_us", "peak_mvpp")
POWER_FIGURES = ("code", "drive_na", "settle_us", "out_mvpp", "drift_pct", "run_us")
LEVEL_FIGURES = ("code",) + tuple(f"{kind}_{level}_{unit}" for level in LEVELS_MVPP
                                  for kind, unit in (("thd", "pct"), ("out", "mvpp"), ("drive", "ua")))
RUNS = (("code_step", CORNERS, STEP_FIGURES), ("power_up", CORNERS, POWER_FIGURES),
        ("thd_level", ("tt",), LEVEL_FIGURES))
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class TableError(ValueError):
    pass


def read_values(log):
    """Figures that a bench printed as 'name = number' into its command.log."""
    log = Path(log)
    if not log.is_file():
        raise TableError(f"{log}: no such file")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{log}: {name} is no number: {text!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{log}: {name} is not finite")
        if name in found:
            raise TableError(f"{log}: {name} is given twice")
        found[name] = value
    return found


def run_log(runs, bench, corner):
    return Path(runs) / f"interface.sim.{bench}" / "spec" / bench / corner / "command.log"


def collect(runs):
    """Every figure of the table from the run folders, and the time of the newest run read."""
    values, newest = {}, None
    for bench, corners, names in RUNS:
        for corner in corners:
            log = run_log(runs, bench, corner)
            found = read_values(log)
            missing = [name for name in names if name not in found]
            if missing:
                raise TableError(f"{log}: no {', '.join(missing)}")
            values[bench, corner] = found
            stamp = log.stat().st_mtime
            newest = stamp if newest is None else max(newest, stamp)
    return values, newest


def revision(root=spice.ROOT):
    """Short hash of HEAD, marked when spice/ or shaper/ differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise TableError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    return commit + ("+changes" if git("status", "--porcelain", "--", "spice", "shaper") else "")


def fixed(value, digits):
    """VALUE with DIGITS decimals, without the sign of a value that rounds to zero."""
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def table_text(values, newest, commit):
    from .datasheet import titled

    def row(label, bench, name, digits):
        return [label] + [fixed(values[bench, corner][name], digits) for corner in CORNERS]

    stamp = datetime.fromtimestamp(newest, timezone.utc).strftime("%Y-%m-%d %H:%M")
    lines = [f".. Generated by {COMMAND} from the runs of {CONFIG} at {stamp} UTC, commit {commit}.", ""]
    codes = [str(int(values["power_up", corner]["code"])) for corner in CORNERS]
    lines += titled("Settling of the amplitude at OUT to within 1% of its final value", ["Figure", *CORNERS], [
        row("code step 0 to 31 (us)", "code_step", "settle_up_us", 1),
        row("code step 31 to 0 (us)", "code_step", "settle_down_us", 1),
        row("power-up from the start of the ramp (us)", "power_up", "settle_us", 1),
        ["trimmed code at power-up", *codes],
        row("OUT at code 31 (mVpp)", "code_step", "out_31_mvpp", 1),
        row("OUT at code 0 (mVpp)", "code_step", "out_00_mvpp", 1),
        row("OUT at the trimmed code (mVpp)", "power_up", "out_mvpp", 1),
        row("largest period during the steps (mVpp)", "code_step", "peak_mvpp", 1),
        row("tone at IN, code steps (nA peak)", "code_step", "drive_na", 0),
        row("tone at IN, power-up (nA peak)", "power_up", "drive_na", 0),
        row("drift at the end, step 0 to 31 (%)", "code_step", "drift_up_pct", 4),
        row("drift at the end, step 31 to 0 (%)", "code_step", "drift_down_pct", 4),
        row("drift at the end, power-up (%)", "power_up", "drift_pct", 4),
        row("length of the run, step 0 to 31 (us)", "code_step", "run_up_us", 0),
        row("length of the run, step 31 to 0 (us)", "code_step", "run_down_us", 0),
        row("length of the run, power-up (us)", "power_up", "run_us", 0),
    ])

    level = values["thd_level", "tt"]
    lines += [""] + titled(f"THD against the level at OUT, tt, code {int(level['code'])}",
                           ["Level (mVpp)", "Reached (mVpp)", "THD (%)", "Tone at IN (uA peak)"], [
        [str(target), fixed(level[f"out_{target}_mvpp"], 1), fixed(level[f"thd_{target}_pct"], 3),
         fixed(level[f"drive_{target}_ua"], 3)] for target in LEVELS_MVPP])
    lines += ["", f"Figures from the runs of {CONFIG} at {stamp} UTC on commit {commit}, with the mcc simulated from "
              "its extracted layout."]
    return "\n".join(lines) + "\n"


def write_table(runs, out):
    values, newest = collect(runs)
    text = table_text(values, newest, revision())
    Path(out).write_text(text)
    print(f"wrote {out}", file=sys.stderr)


def number_text(value):
    return str(value) if isinstance(value, int) else f"{value:.10g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shaper.transients",
                                     description="Transient benches for integration, and their datasheet table.")
    parser.add_argument("name", choices=sorted(BENCHES) + ["table"])
    parser.add_argument("--benches", default=str(spice.ROOT / "benches"), help="folder of the bench decks")
    parser.add_argument("--runs", default=str(spice.ROOT / "build" / "signoff"), help="folder of the run folders (table)")
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "interface_transients.rst"), help="table file (table)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.name == "table":
            write_table(Path(arguments.runs), Path(arguments.out))
            return 0
        setting = Setting.from_environment(arguments.benches)
        found = BENCHES[arguments.name](setting)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"{arguments.name}: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {number_text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

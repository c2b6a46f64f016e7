import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402

from . import bench, runs, spice, trim  # noqa: E402
from .bench import (FULL_SCALE_VPP, LEVEL_TOLERANCE, LEVEL_TRAN, OUT_AMPLITUDE, THD_TONE_HZ, THD_TRAN,  # noqa: E402
                    code_bits)
from .blocks import spice_number  # noqa: E402
from .datasheet import titled  # noqa: E402
from .stamp import commit_label, generated_line  # noqa: E402
from .sweep import read_sweep  # noqa: E402
from .waveform import WaveformError, checked_record, peak_to_peak, thd_percent  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TOP_CODE = (1 << trim.BITS) - 1
COMMAND = "make interface (shaper/transients.py)"
CONFIG = "benches/interface.toml"
TABLE = spice.ROOT / "doc" / "interface_transients.rst"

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
LEVEL_ACCURACY = 0.003
LEVEL_RUNS = 2


class SettlingError(WaveformError):
    pass


class Settling(NamedTuple):
    time: float
    final: float
    drift: float
    inside: int


def period_amplitudes(time, value, start, frequency=THD_TONE_HZ):
    """Amplitude of the tone in each whole period from START on, fitted beside an offset, a slope and the harmonics."""
    time, value = checked_record(time, value)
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


def compressed_drive(gain, full_drive, full_vpp, level):
    """Drive for LEVEL (volts peak to peak) on the curve 2 gain d (1 + a d^2) through the levelled full-scale point.

    GAIN is the small-signal transimpedance at the tone, and the cubic term takes the compression (or expansion) that
    the full-scale run showed."""
    if not (gain > 0 and full_drive > 0 and full_vpp > 0 and level > 0):
        raise ValueError(f"gain {gain!r}, full-scale drive {full_drive!r} and levels must be positive")
    cubic = (full_vpp / (2 * gain * full_drive) - 1) / full_drive**2
    roots = np.roots([2 * gain * cubic, 0.0, 2 * gain, -level])
    rising = sorted(root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0)
    if not rising:
        raise ValueError(f"{level * 1e3:.0f} mVpp lies beyond the compressed curve through full scale")
    return float(rising[0])


def thd_run(setting, code, drive, label):
    """Level and THD at OUT of one run of the thd deck at DRIVE."""
    _, folder = setting.simulate("thd", label, {**code_bits(code), "iin": drive}, output="thd.txt")
    record = read_sweep(folder / "thd.txt", "v(out)", scale="time")
    return peak_to_peak(record.scale, record.values, THD_TONE_HZ), thd_percent(record.scale, record.values, THD_TONE_HZ).thd_pct


def thd_at(setting, code, gain, full, level):
    """THD at LEVEL from runs of the full thd deck alone, starting at the drive that the full-scale point predicts.

    A run that misses LEVEL by more than LEVEL_ACCURACY is repeated once at the drive scaled by the miss, and the
    last must land within the thd bench's tolerance."""
    drive = compressed_drive(gain, *full, level)
    for attempt in range(LEVEL_RUNS):
        used = drive
        vpp, distortion = thd_run(setting, code, used, f"thd_{level * 1e3:03.0f}/run_{attempt}")
        if abs(vpp / level - 1) <= LEVEL_ACCURACY:
            break
        drive = used * level / vpp
    if abs(vpp / level - 1) > LEVEL_TOLERANCE:
        raise ValueError(f"{vpp * 1e3:.1f} mVpp against {level * 1e3:.0f} after {LEVEL_RUNS} runs of the thd deck")
    return used, vpp, distortion


def level_workers():
    text = os.environ.get("SHAPER_LEVEL_WORKERS", str(LEVEL_WORKERS))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"SHAPER_LEVEL_WORKERS is {text!r}, not a positive whole number")
    return int(text)


def bench_thd_level(setting, levels=LEVELS_MVPP):
    """THD against the level at OUT; full scale is levelled as the thd bench levels it, and every other level is
    driven from the curve through that point."""
    workers = level_workers()
    if round(FULL_SCALE_VPP * 1e3) not in levels:
        raise ValueError(f"the levels {levels} leave out full scale, whose drive the others start from")
    code = setting.search()
    gain = setting.gain(code, "ac")
    full_drive, full_vpp, (_, record, _) = setting.full_scale(code, light=(THD_TRAN, LEVEL_TRAN), start=OUT_AMPLITUDE / gain,
                                                              label="thd")
    full_thd = thd_percent(record.scale, record.values, THD_TONE_HZ).thd_pct
    points = {round(FULL_SCALE_VPP * 1e3): (full_drive, full_vpp, full_thd)}

    others = [level for level in levels if level not in points]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {level: pool.submit(thd_at, setting, code, gain, (full_drive, full_vpp), level / 1e3) for level in others}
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
RUNS = (("code_step", CORNERS, STEP_FIGURES), ("power_up", CORNERS, POWER_FIGURES))
LEVEL_RUN = ("thd_level", ("tt",), LEVEL_FIGURES)
LEVEL_TITLE = ".. table:: THD against the level at OUT"


def collect(folder, level=True):
    """Each run of the tables, by bench and corner, with every figure that they need."""
    return {(name, corner): runs.load_run(folder, name, corner, names)
              for name, corners, names in RUNS + ((LEVEL_RUN,) if level else ()) for corner in corners}


def fixed(value, digits):
    """VALUE with DIGITS decimals, without the sign of a value that rounds to zero."""
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def stamp_text(time):
    return f"{time:%Y-%m-%d %H:%M} UTC"


def settling_lines(loaded, commit):
    def row(label, name, figure, digits):
        return [label] + [fixed(loaded[name, corner].figures[figure], digits) for corner in CORNERS]

    settling = [run for run in loaded.values() if run.bench != "thd_level"]
    codes = [str(int(loaded["power_up", corner].figures["code"])) for corner in CORNERS]
    lines = titled("Settling of the amplitude at OUT to within 1% of its final value", ["Figure", *CORNERS], [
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
    return lines + ["", f"Settling figures from the runs of {CONFIG} at {stamp_text(runs.newest(settling))} on commit "
                        f"{commit}, with the mcc simulated from its extracted layout."]


def level_lines(run, commit):
    level = run.figures
    lines = titled(f"THD against the level at OUT, tt, code {int(level['code'])}",
                   ["Level (mVpp)", "Reached (mVpp)", "THD (%)", "Tone at IN (uA peak)"], [
        [str(target), fixed(level[f"out_{target}_mvpp"], 1), fixed(level[f"thd_{target}_pct"], 3),
         fixed(level[f"drive_{target}_ua"], 3)] for target in LEVELS_MVPP])
    return lines + ["", f"THD figures from the thd_level run of {CONFIG} at {stamp_text(run.finished)} on commit {commit}, "
                        "with the mcc simulated from its extracted layout."]


def kept_level_lines(path):
    """The THD table of an earlier table file, kept as it stands with its own line naming its run."""
    path = Path(path)
    if not path.is_file():
        raise runs.RunError(f"{path}: no such file to keep the THD table from")
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith(LEVEL_TITLE)), None)
    if start is None or not any(line.startswith(("THD figures", "Figures from")) for line in lines[start:]):
        raise runs.RunError(f"{path}: no THD table with the line that names its run")
    return lines[start:]


def table_text(loaded, commit, kept=None):
    """Both tables; KEPT, the lines of an earlier THD table, stands in for the thd_level run."""
    lines = [generated_line(COMMAND, f"the runs of {CONFIG}", runs.newest(loaded.values()), commit), ""]
    lines += settling_lines(loaded, commit) + [""]
    lines += kept if kept is not None else level_lines(loaded["thd_level", "tt"], commit)
    return "\n".join(lines) + "\n"


def write_table(folder, out, keep_level=False):
    kept = kept_level_lines(out) if keep_level else None
    text = table_text(collect(folder, level=not keep_level), commit_label(("spice", "shaper")), kept)
    Path(out).write_text(text)
    return text


def main(argv=None):
    return bench.main(argv, BENCHES, "python3 -m shaper.transients", "Transient benches for integration.",
                      bench.Table(write_table, TABLE, (("keep_level", "keep the THD table of the file and read no thd_level run"),)))


if __name__ == "__main__":
    sys.exit(main())

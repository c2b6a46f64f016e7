import math
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

PERIODS = 5


class WaveformError(ValueError):
    pass


class Distortion(NamedTuple):
    thd_pct: float
    fundamental: float


def checked_record(time, value):
    """TIME and VALUE as arrays, refused unless finite, of equal length and on a strictly ascending time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise WaveformError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("non-finite time or value")
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly ascending")
    return time, value


def _window(time, value, f0, periods, harmonics):
    """The last whole periods, resampled onto a uniform grid that spans them exactly."""
    time, value = checked_record(time, value)
    if not (f0 > 0 and periods >= 1 and harmonics >= 1):
        raise WaveformError("f0, periods and harmonics must be positive")
    if periods != int(periods):
        raise WaveformError(f"periods = {periods} is not a whole number")

    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise WaveformError(
            f"the record lasts {time[-1] - time[0]:.4g} s, {periods} periods of {f0:g} Hz need {span:.4g} s"
        )
    first = max(int(np.searchsorted(time, start)) - 2, 0)
    inside = len(time) - first
    needed = (2 * harmonics + 2) * periods
    if inside < needed:
        raise WaveformError(
            f"{inside} samples in the last {periods} periods, {harmonics} harmonics need {needed}"
        )

    samples = max(64, 8 * harmonics) * periods
    grid = start + np.arange(samples) * (span / samples)
    return grid, CubicSpline(time[first:], value[first:])(grid)


def _harmonics(time, value, f0, periods, harmonics):
    return np.abs(harmonic_phasors(time, value, f0, harmonics, periods).phasors)


def thd_percent(time, value, f0, harmonics=9, periods=PERIODS):
    """THD up to the given harmonic, and the fundamental amplitude, over the last whole periods."""
    levels = _harmonics(time, value, f0, periods, harmonics)
    if levels[0] == 0:
        raise WaveformError(f"no component at {f0:g} Hz")
    return Distortion(float(100 * math.sqrt(np.sum(levels[1:] ** 2)) / levels[0]), float(levels[0]))


def amplitude(time, value, f0, periods=PERIODS):
    return float(_harmonics(time, value, f0, periods, 1)[0])


def peak_to_peak(time, value, f0, periods=PERIODS):
    _, resampled = _window(time, value, f0, periods, 1)
    return float(resampled.max() - resampled.min())


class Harmonics(NamedTuple):
    dc: float
    phasors: np.ndarray


def harmonic_phasors(time, value, f0, harmonics=3, periods=PERIODS):
    """DC level and complex amplitude of each harmonic over the last whole periods, phase referred to time zero.

    Harmonic k is |P[k - 1]| cos(2 pi k f0 t + arg P[k - 1]), so records of one run, or of runs that start their tones
    at the same time zero, can be added as phasors."""
    grid, resampled = _window(time, value, f0, periods, harmonics)
    spectrum = np.fft.rfft(resampled) * (2 / len(resampled))
    orders = np.arange(1, harmonics + 1)
    phasors = spectrum[periods : periods * (harmonics + 1) : periods] * np.exp(-2j * np.pi * orders * f0 * grid[0])
    return Harmonics(float(spectrum[0].real / 2), phasors)

import math
from dataclasses import dataclass

import numpy as np

EDGE_DB = 3.0103


class BandError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    f_peak: float
    f_low: float
    f_high: float
    fc: float
    bw: float
    ripple_db: float
    zt: float
    zt_dbohm: float


def _checked(freq, magnitude):
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.ndim != 1 or magnitude.ndim != 1:
        raise BandError("frequency and magnitude must be one-dimensional")
    if len(freq) != len(magnitude):
        raise BandError(f"{len(freq)} frequencies but {len(magnitude)} magnitudes")
    if len(freq) < 3:
        raise BandError(f"{len(freq)} points, at least 3 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise BandError("non-finite frequency or magnitude")
    if np.any(freq <= 0) or np.any(magnitude <= 0):
        raise BandError("frequency and magnitude must be positive")
    if np.any(np.diff(freq) <= 0):
        raise BandError("frequency is not strictly ascending")
    return np.log(freq), 20 * np.log10(magnitude)


def _vertex(x, y, k):
    """Extremum of the parabola through samples k-1, k and k+1, or the sample itself at an end."""
    if k == 0 or k == len(x) - 1:
        return x[k], y[k]
    x0, x1, x2 = x[k - 1 : k + 2]
    y0, y1, y2 = y[k - 1 : k + 2]
    first = (y1 - y0) / (x1 - x0)
    second = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    if second == 0:
        return x1, y1
    u = min(max((x0 + x1) / 2 - first / (2 * second), x0), x2)
    return u, y0 + first * (u - x0) + second * (u - x0) * (u - x1)


def _crossing(x, y, below, above, level):
    share = (level - y[below]) / (y[above] - y[below])
    return x[below] + share * (x[above] - x[below])


def magnitude_at(freq, magnitude, frequency):
    """Magnitude at one frequency, interpolated in log frequency and dB."""
    log_freq, db = _checked(freq, magnitude)
    start, stop = math.exp(log_freq[0]), math.exp(log_freq[-1])
    if not start * (1 - 1e-12) <= frequency <= stop * (1 + 1e-12):
        raise BandError(f"{frequency:g} Hz is outside the sweep {start:g} to {stop:g} Hz")
    return float(10 ** (np.interp(math.log(frequency), log_freq, db) / 20))


def find_band(freq, magnitude):
    log_freq, db = _checked(freq, magnitude)
    count = len(db)

    # peak
    top = int(np.argmax(db))
    if top in (0, count - 1):
        raise BandError("the peak is at an end of the sweep")
    peak_x, peak_db = _vertex(log_freq, db, top)
    level = peak_db - EDGE_DB

    # lower edge
    low = top
    while low > 0 and db[low - 1] >= level:
        low -= 1
    if low == 0:
        raise BandError(f"the lower -3 dB edge is below the sweep start {math.exp(log_freq[0]):g} Hz")
    f_low = math.exp(_crossing(log_freq, db, low - 1, low, level))

    # upper edge
    high = top
    while high < count - 1 and db[high + 1] >= level:
        high += 1
    if high == count - 1:
        raise BandError(f"the upper -3 dB edge is above the sweep end {math.exp(log_freq[-1]):g} Hz")
    f_high = math.exp(_crossing(log_freq, db, high + 1, high, level))

    # ripple between the outer peaks of the passband
    peaks = [
        k for k in range(low, high + 1)
        if db[k] > db[k - 1] and db[k] >= db[k + 1]
    ]
    ripple = 0.0
    if len(peaks) > 1:
        valley = peaks[0] + int(np.argmin(db[peaks[0] : peaks[-1] + 1]))
        ripple = max(float(peak_db - _vertex(log_freq, db, valley)[1]), 0.0)

    # centre and midband
    fc = math.sqrt(f_low * f_high)
    zt_db = float(np.interp(math.log(fc), log_freq, db))
    return Band(
        f_peak=math.exp(peak_x),
        f_low=f_low,
        f_high=f_high,
        fc=fc,
        bw=f_high - f_low,
        ripple_db=ripple,
        zt=10 ** (zt_db / 20),
        zt_dbohm=zt_db,
    )

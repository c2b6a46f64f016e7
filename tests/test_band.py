import math

import numpy as np
import pytest

from shaper.band import BandError, find_band, magnitude_at
from shaper.ideal import double_tuned, double_tuned_ripple_db
from shaper.sweep import read_sweep

F0 = 5e6


def second_order(freq, q):
    return 1 / np.sqrt(1 + q**2 * (freq / F0 - F0 / freq) ** 2)


def log_grid(points=401, start=5e5, stop=5e7):
    return np.logspace(math.log10(start), math.log10(stop), points)


def test_second_order_band_pass():
    freq = log_grid()
    band = find_band(freq, 1e4 * second_order(freq, 2.0))

    # edges of a second-order band-pass: f0 * (sqrt(1 + 1/(4 q^2)) -+ 1/(2 q))
    f_low = F0 * (math.sqrt(1 + 1 / 16) - 0.25)
    f_high = F0 * (math.sqrt(1 + 1 / 16) + 0.25)
    assert band.f_low == pytest.approx(f_low, rel=5e-3)
    assert band.f_high == pytest.approx(f_high, rel=5e-3)
    assert band.fc == pytest.approx(F0, rel=5e-3)
    assert band.bw == pytest.approx(F0 / 2, rel=5e-3)
    assert band.f_peak == pytest.approx(F0, rel=5e-3)
    assert band.ripple_db == 0
    assert band.zt == pytest.approx(1e4, rel=1e-3)
    assert band.zt_dbohm == pytest.approx(80, abs=0.01)


def test_edges_on_a_coarse_grid():
    freq = log_grid(points=41)
    band = find_band(freq, second_order(freq, 2.0))
    assert band.f_low == pytest.approx(3.903882e6, rel=5e-3)
    assert band.f_high == pytest.approx(6.403882e6, rel=5e-3)


@pytest.mark.parametrize("product, ripple", [(2.0, 1.9382), (1.2, 0.1436)])
def test_double_tuned_ripple(product, ripple):
    q = 4.0
    freq = log_grid(points=2001)
    band = find_band(freq, double_tuned(freq, F0, q, product / q))
    assert double_tuned_ripple_db(q, product / q) == pytest.approx(ripple, abs=1e-4)
    assert band.ripple_db == pytest.approx(ripple, abs=0.05)
    assert band.fc == pytest.approx(F0, rel=1e-3)


def test_double_tuned_on_a_coarse_grid():
    freq = log_grid(points=201)
    band = find_band(freq, double_tuned(freq, F0, 4.0, 0.5))
    assert band.ripple_db == pytest.approx(1.9382, abs=0.05)


@pytest.mark.parametrize("tilt", [0.4, -0.4])
def test_unequal_peaks_in_both_orders(tilt):
    freq = log_grid(points=4001)
    magnitude = double_tuned(freq, F0, 4.0, 0.5) * (freq / F0) ** tilt
    band = find_band(freq, magnitude)

    # brute force on a far denser grid: the higher peak over the lowest point between the peaks
    dense = np.logspace(math.log10(2e6), math.log10(1.2e7), 400001)
    db = 20 * np.log10(double_tuned(dense, F0, 4.0, 0.5) * (dense / F0) ** tilt)
    inner = (db[1:-1] > db[:-2]) & (db[1:-1] >= db[2:])
    peaks = np.flatnonzero(inner) + 1
    expected = db.max() - db[peaks[0] : peaks[-1] + 1].min()
    assert expected > 1.9382 + 0.2
    assert band.ripple_db == pytest.approx(expected, abs=0.02)
    assert band.f_peak == pytest.approx(dense[np.argmax(db)], rel=2e-3)
    assert (band.f_peak > F0) == (tilt > 0)


def test_stand_in_sweep_file(cases):
    sweep = read_sweep(cases / "sweep_good.txt", "vm(out)")
    band = find_band(sweep.scale, sweep.values)
    assert band.fc == pytest.approx(5.0002e6, rel=2e-3)
    assert band.bw == pytest.approx(3.016e6, rel=5e-3)
    assert band.ripple_db == pytest.approx(0.5, abs=0.05)
    assert band.f_low < band.f_peak < band.f_high


def test_magnitude_at():
    freq = log_grid()
    magnitude = 1e3 * second_order(freq, 2.0)
    assert magnitude_at(freq, magnitude, F0) == pytest.approx(1e3, rel=1e-4)
    assert magnitude_at(freq, magnitude, 3.903882e6) == pytest.approx(1e3 / math.sqrt(2), rel=2e-3)
    with pytest.raises(BandError, match="outside the sweep"):
        magnitude_at(freq, magnitude, 1e8)


def test_descending_sweep_fails():
    freq = log_grid()
    with pytest.raises(BandError, match="ascending"):
        find_band(freq[::-1], second_order(freq, 2.0)[::-1])


def test_unequal_lengths_fail():
    freq = log_grid()
    with pytest.raises(BandError, match="401 frequencies but 400"):
        find_band(freq, second_order(freq, 2.0)[:-1])


def test_non_positive_values_fail():
    freq = log_grid()
    magnitude = second_order(freq, 2.0)
    magnitude[10] = 0
    with pytest.raises(BandError, match="positive"):
        find_band(freq, magnitude)
    with pytest.raises(BandError, match="positive"):
        find_band(-freq[::-1], second_order(freq, 2.0))


def test_lower_edge_outside_the_sweep():
    freq = log_grid(start=4.5e6)
    with pytest.raises(BandError, match="lower -3 dB edge"):
        find_band(freq, second_order(freq, 2.0))


def test_upper_edge_outside_the_sweep():
    freq = log_grid(stop=6e6)
    with pytest.raises(BandError, match="upper -3 dB edge"):
        find_band(freq, second_order(freq, 2.0))

import math

import numpy as np
import pytest

from shaper.waveform import WaveformError, amplitude, peak_to_peak, thd_percent

F0 = 5e6


def uneven_time(periods=12, seed=7):
    """A transient-like grid: steps between 0.1 and 1.9 ns, never uniform."""
    steps = np.random.default_rng(seed).uniform(0.1e-9, 1.9e-9, int(periods / F0 / 1e-9))
    return np.concatenate([[0.0], np.cumsum(steps)])


def tone(time, *components, offset=0.0):
    value = np.full_like(time, offset)
    for harmonic, level, phase in components:
        value += level * np.sin(2 * math.pi * harmonic * F0 * time + phase)
    return value


def test_one_percent_third_harmonic():
    time = uneven_time()
    distortion = thd_percent(time, tone(time, (1, 0.1, 0.3), (3, 0.001, 1.1), offset=0.6), F0)
    assert distortion.thd_pct == pytest.approx(1.00, abs=0.002)
    assert distortion.fundamental == pytest.approx(0.1, rel=1e-4)


def test_harmonics_add_in_power():
    time = uneven_time()
    value = tone(time, (1, 1.0, 0.0), (2, 0.02, 0.5), (5, 0.03, 2.0), (9, 0.01, 1.0))
    assert thd_percent(time, value, F0).thd_pct == pytest.approx(100 * math.sqrt(0.02**2 + 0.03**2 + 0.01**2), rel=1e-3)


def test_harmonics_beyond_the_count_are_left_out():
    time = uneven_time()
    value = tone(time, (1, 1.0, 0.0), (3, 0.01, 0.0), (11, 0.05, 0.0))
    assert thd_percent(time, value, F0, harmonics=11).thd_pct == pytest.approx(math.hypot(1, 5), rel=1e-3)
    assert thd_percent(time, value, F0, harmonics=9).thd_pct == pytest.approx(1.0, rel=1e-3)


def test_only_the_last_periods_count():
    time = uneven_time(periods=12)
    value = tone(time, (1, 0.2, 0.0))
    early = time < 6 / F0
    value[early] += tone(time[early], (3, 0.05, 0.0))
    assert thd_percent(time, value, F0, periods=5).thd_pct < 1e-3
    assert thd_percent(time, value, F0, periods=11).thd_pct > 1


def test_amplitude_and_peak_to_peak():
    time = uneven_time()
    value = tone(time, (1, 0.25, 0.7), offset=-0.3)
    assert amplitude(time, value, F0) == pytest.approx(0.25, rel=1e-4)
    assert peak_to_peak(time, value, F0) == pytest.approx(0.5, rel=1e-3)


def test_record_too_short():
    time = uneven_time(periods=3)
    with pytest.raises(WaveformError, match="5 periods"):
        thd_percent(time, tone(time, (1, 1.0, 0.0)), F0, periods=5)


def test_record_too_coarse():
    time = np.linspace(0, 10 / F0, 40)
    with pytest.raises(WaveformError, match="harmonics need"):
        thd_percent(time, tone(time, (1, 1.0, 0.0)), F0)


def test_time_not_ascending():
    time = uneven_time()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(WaveformError, match="ascending"):
        thd_percent(time, tone(time, (1, 1.0, 0.0)), F0)


def test_whole_periods_only():
    time = uneven_time()
    with pytest.raises(WaveformError, match="whole number"):
        amplitude(time, tone(time, (1, 1.0, 0.0)), F0, periods=2.5)


def test_harmonic_phasors_give_level_amplitude_and_phase():
    from shaper.waveform import harmonic_phasors

    time = uneven_time()
    # sin(x + phase) is cos(x + phase - pi / 2)
    value = tone(time, (1, 0.1, 0.3), (2, 0.002, -1.2), (3, 0.0007, 2.0), offset=0.6)
    found = harmonic_phasors(time, value, F0)
    assert found.dc == pytest.approx(0.6, abs=1e-6)
    np.testing.assert_allclose(np.abs(found.phasors), [0.1, 0.002, 0.0007], rtol=1e-3)
    np.testing.assert_allclose(np.angle(found.phasors), [0.3 - math.pi / 2, -1.2 - math.pi / 2, 2.0 - math.pi / 2], atol=2e-3)


def test_harmonic_phasors_refer_to_time_zero_whatever_the_window():
    from shaper.waveform import harmonic_phasors

    time = uneven_time(periods=9.37)
    value = tone(time, (1, 1.0, 0.0), (2, 0.01, 0.8))
    for periods in (3, 5):
        found = harmonic_phasors(time, value, F0, harmonics=2, periods=periods)
        assert np.angle(found.phasors[1]) == pytest.approx(0.8 - math.pi / 2, abs=2e-3)


def test_harmonic_phasors_need_the_periods():
    from shaper.waveform import harmonic_phasors

    time = uneven_time(periods=3)
    with pytest.raises(WaveformError, match="periods"):
        harmonic_phasors(time, tone(time, (1, 1.0, 0.0)), F0, periods=5)

import math

import pytest

from shaper import trim
from shaper.trim import TONE_HIGH_HZ, TONE_LOW_HZ, OutOfRangeError, TrimError, difference_db, search


def linear_map(crossing, slope=0.9):
    """measure() whose level difference falls by slope dB per code and crosses zero at crossing."""
    def measure(code):
        return 1e3 * 10 ** (slope * (crossing - code) / 20), 1e3
    return measure


def test_tones_centre_on_5_mhz():
    assert math.sqrt(TONE_LOW_HZ * TONE_HIGH_HZ) == pytest.approx(5e6, rel=1e-4)


def test_difference_sign():
    assert difference_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert difference_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)


def test_monotonic_log(cases):
    result = search(trim.TesterLog(cases / "trim_monotonic.log"))
    assert result.code == 20
    assert result.difference_db == pytest.approx(0.18, abs=1e-3)
    assert [code for code, _ in result.steps] == [0, 31, 15, 23, 19, 21, 20]


@pytest.mark.parametrize("name, code, difference", [
    ("trim_nearer_below.log", 12, 0.27),
    ("trim_nearer_above.log", 13, -0.27),
])
def test_nearer_neighbour_in_both_orders(cases, name, code, difference):
    result = search(trim.TesterLog(cases / name))
    assert result.code == code
    assert result.difference_db == pytest.approx(difference, abs=1e-3)
    evaluated = dict(result.steps)
    assert 12 in evaluated and 13 in evaluated


@pytest.mark.parametrize("crossing, code", [(6.45, 6), (6.55, 7), (29.6, 30), (0.4, 0), (30.6, 31)])
def test_nearer_neighbour_on_synthetic_maps(crossing, code):
    assert search(linear_map(crossing)).code == code


def test_exact_zero_stops_the_search():
    result = search(linear_map(15))
    assert result.code == 15
    assert result.difference_db == 0
    assert len(result.steps) == 3


def test_smaller_bit_count():
    result = search(linear_map(2.2), bits=3)
    assert result.code == 2
    assert result.steps[1][0] == 7


def test_out_of_range_at_code_31(cases):
    with pytest.raises(OutOfRangeError, match="stopped at code 31: the centre is still below the target"):
        search(trim.TesterLog(cases / "trim_range_top.log"))


def test_out_of_range_at_code_0(cases):
    with pytest.raises(OutOfRangeError, match="stopped at code 0: the centre is still above the target"):
        search(trim.TesterLog(cases / "trim_range_bottom.log"))


def test_out_of_range_names_the_end_nearer_the_target():
    # a map that bends back still stops at whichever end came closer
    def bent(code):
        return (10 ** ((3 if code == 0 else 5) / 20), 1.0)
    with pytest.raises(OutOfRangeError, match="stopped at code 0: the centre is still below"):
        search(bent)


@pytest.mark.parametrize("levels", [(math.nan, 1.0), (1.0, math.inf), (0.0, 1.0), (1.0, -2.0)])
def test_rejects_bad_amplitudes(levels):
    with pytest.raises(TrimError, match="not a positive amplitude"):
        search(lambda code: levels)


def test_garbled_log(cases):
    with pytest.raises(TrimError, match="line 16: not a number"):
        trim.TesterLog(cases / "trim_garbled.log")


def test_truncated_log(cases):
    with pytest.raises(TrimError, match="line 33: 2 fields"):
        trim.TesterLog(cases / "trim_truncated.log")


def test_code_missing_from_log(cases):
    log = trim.TesterLog(cases / "trim_gap.log")
    with pytest.raises(TrimError, match="code 15 is not in the log"):
        search(log)


def test_log_without_header(tmp_path):
    path = tmp_path / "bare.log"
    path.write_text("0 1.0 2.0\n1 1.0 2.0\n")
    with pytest.raises(TrimError, match="header"):
        trim.TesterLog(path)


def test_missing_log(tmp_path):
    with pytest.raises(TrimError, match="no such file"):
        trim.TesterLog(tmp_path / "absent.log")


def test_repeated_code(tmp_path):
    path = tmp_path / "twice.log"
    path.write_text("code a_low a_high\n3 1.0 2.0\n3 1.0 2.0\n")
    with pytest.raises(TrimError, match="code 3 is repeated"):
        trim.TesterLog(path)

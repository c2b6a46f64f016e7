import numpy as np
import pytest

from shaper.sweep import SweepError, read_sweep


def test_reads_ngspice_wrdata(cases):
    sweep = read_sweep(cases / "sweep_good.txt", "vm(out)")
    assert len(sweep) == 70
    assert sweep.scale[0] == pytest.approx(1e6)
    assert sweep.scale[-1] == pytest.approx(25e6)
    assert sweep.values[0] == pytest.approx(41.700086909)
    assert np.all(np.diff(sweep.scale) > 0)


def test_error_is_a_value_error():
    assert issubclass(SweepError, ValueError)


@pytest.mark.parametrize(
    "name, message",
    [
        ("sweep_descending.txt", "not strictly ascending"),
        ("sweep_columns.txt", r"first column is 'vm\(out\)'"),
        ("sweep_truncated.txt", "1 fields, the header has 2"),
        ("sweep_garbled.txt", "not a number"),
        ("sweep_no_header.txt", "no header"),
        ("sweep_nan.txt", "non-finite"),
        ("sweep_short.txt", "2 rows"),
        ("sweep_empty.txt", "empty"),
        ("no_such_sweep.txt", "no such file"),
    ],
)
def test_rejects_bad_files(cases, name, message):
    with pytest.raises(SweepError, match=message):
        read_sweep(cases / name, "vm(out)")


def test_rejects_wrong_scale(cases):
    with pytest.raises(SweepError, match="expected the scale 'time'"):
        read_sweep(cases / "sweep_good.txt", "vm(out)", scale="time")


def test_rejects_absent_column(cases):
    with pytest.raises(SweepError, match="no column 'vp\\(out\\)'"):
        read_sweep(cases / "sweep_good.txt", "vp(out)")


def test_names_the_line_of_the_fault(cases):
    with pytest.raises(SweepError, match="line 32"):
        read_sweep(cases / "sweep_garbled.txt", "vm(out)")


def test_picks_the_named_column(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" time v(a) v(b)\n 0 1 4\n 1 2 5\n 2 3 6\n")
    assert list(read_sweep(path, "v(b)", scale="time").values) == [4, 5, 6]
    assert list(read_sweep(path, "v(a)", scale="time").values) == [1, 2, 3]


def test_rejects_repeated_scale(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 4\n 1 2 1 5\n 2 3 2 6\n")
    with pytest.raises(SweepError, match="repeated"):
        read_sweep(path, "v(a)", scale="time")


def test_rejects_equal_scale_points(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text(" frequency vm(out)\n 1 1\n 2 1\n 2 1\n 3 1\n")
    with pytest.raises(SweepError, match="line 4"):
        read_sweep(path, "vm(out)")

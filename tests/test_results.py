import pytest

from shaper import results


def test_table_per_corner(cases):
    rows, status = results.load(cases / "results")
    text = results.table(rows, status, ["fc_trim", "bw"])
    assert "| fc_trim | MHz | 4.95 | 5.05 | - | pass |" in text
    assert "| bw | MHz | 3.1 | - | 2.9 to 3.3 | fail |" in text


def test_garbled_value_fails(cases):
    with pytest.raises(ValueError, match="no number"):
        results.load(cases / "results_garbled")


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        results.load(tmp_path)


def test_stretch_rows_from_the_notes(cases):
    rows, status = results.load(cases / "results_stretch")
    text = results.table(rows, status, ["bw", "ripple_tight", "trim_yield", "zt"])
    assert "| ripple_tight | dB | 0.2 | - | - | stretch, met |" in text
    assert "| trim_yield | % | 40 | - | - | stretch, missed |" in text
    assert "| zt |  | - | - | - | not run |" in text

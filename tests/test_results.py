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


def test_sources_tell_the_port_deck_and_the_model_from_the_transistors(cases):
    folder = cases / "results_sources"
    origins = results.sources(folder, results.row_figures(folder / "config.toml"))
    assert origins == {
        "bw": "extracted core",
        "cap_ratio": "port deck of the model bench, extracted core",
        "model_fc": "model against extracted core",
        "stability": "schematic",
        "thd": "not run",
    }
    rows, status = results.load(folder)
    text = results.table(rows, status, ["cap_ratio", "thd"], origins)
    assert text.splitlines()[0] == "| Row | Unit | Source | tt | slow | fast | Status |"
    assert "| cap_ratio |  | port deck of the model bench, extracted core | 13.3 | - | - | pass |" in text
    assert "| thd |  | not run | - | - | - | fail |" in text


def test_missing_configuration_fails(cases, capsys):
    assert results.main([str(cases / "results_sources"), "--config", str(cases / "results_sources" / "none.toml")]) == 1
    assert "no such file" in capsys.readouterr().err

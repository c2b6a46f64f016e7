import pytest

from shaper import spice
from shaper.spice import SpiceError, compose, figures, run


def test_compose_order(cases):
    text = compose(
        cases / "spice" / "divider.sp",
        header=cases / "spice" / "header.sp",
        netlist=cases / "spice" / "cells.sp",
        overrides=(".temp 27", ".param vdd=1.2"),
        params={"rtop": "3k", "b4": 1},
    )
    lines = text.splitlines()
    assert lines[0] == "resistive divider"
    assert lines[1] == f".include {(cases / 'spice' / 'header.sp').resolve()}"
    assert lines[2:4] == [".temp 27", ".param vdd=1.2"]
    assert lines[4] == f".include {(cases / 'spice' / 'cells.sp').resolve()}"
    assert lines[5] == ".param rtop=1k"
    assert lines[-3:] == [".param rtop=3k", ".param b4=1", ".end"]
    assert sum(line.strip().lower() == ".end" for line in lines) == 1
    assert ".endc" in lines


def test_compose_without_header_or_netlist(cases):
    text = compose(cases / "spice" / "broken.sp")
    assert text.splitlines()[0] == "deck with an unknown subcircuit"
    assert ".include" not in text


def test_spiceinit(tmp_path):
    lines = spice.spiceinit(tmp_path).splitlines()
    assert lines[:4] == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    assert lines[-1] == f"setcs sourcepath = ( $sourcepath '{tmp_path.resolve()}' )"


def test_figures_from_a_log():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "a_low               =  9.980319e+02",
        "good                =  9.998452e-01 at=  1.252800e-06",
        "vm(a)[2] = 9.9957500273e+02",
        "z = 1.0e+00,2.0e+00",
        "label = text",
        "Stack = 0 bytes.",
    ])
    assert figures(log) == {"a_low": 998.0319, "good": 0.9998452, "vm(a)[2]": 999.57500273, "z": 1.0}


def test_runs_an_ideal_deck(cases, tmp_path):
    text = compose(cases / "spice" / "divider.sp", netlist=cases / "spice" / "cells.sp", overrides=(".param vdd=1.2",))
    found = run(text, tmp_path / "run")
    assert found["ratio"] == pytest.approx(0.5, rel=1e-9)
    assert found["level"] == pytest.approx(0.6, rel=1e-9)
    assert (tmp_path / "run" / "deck.sp").read_text() == text
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert (tmp_path / "run" / "run.log").is_file()


def test_last_parameter_wins(cases, tmp_path):
    text = compose(
        cases / "spice" / "divider.sp",
        netlist=cases / "spice" / "cells.sp",
        overrides=(".param vdd=1.2",),
        params={"rtop": "3k"},
    )
    assert run(text, tmp_path)["ratio"] == pytest.approx(0.25, rel=1e-9)


def test_overrides_follow_the_header(cases, tmp_path):
    header = cases / "spice" / "header.sp"
    deck = cases / "spice" / "temperature.sp"
    assert run(compose(deck, header=header), tmp_path / "corner") == pytest.approx({"temp_c": 50, "supply": 1.08})
    nominal = compose(deck, header=header, overrides=(".temp 27", ".param vdd=1.2"))
    assert run(nominal, tmp_path / "nominal") == pytest.approx({"temp_c": 27, "supply": 1.2})


def test_include_through_the_source_path(cases, tmp_path):
    text = compose(cases / "spice" / "sourcepath.sp")
    assert run(text, tmp_path, root=cases / "project")["result"] == pytest.approx(1.0, rel=1e-9)


def test_deck_with_an_error(cases, tmp_path):
    with pytest.raises(SpiceError, match="unknown subckt"):
        run(compose(cases / "spice" / "broken.sp"), tmp_path)


def test_failed_measurement(cases, tmp_path):
    with pytest.raises(SpiceError, match="beyond"):
        run(compose(cases / "spice" / "failed_measure.sp"), tmp_path)


def test_allowed_measurement_failure(cases, tmp_path):
    found = run(compose(cases / "spice" / "failed_measure.sp"), tmp_path, allow=("beyond",))
    assert "beyond" not in found
    assert found["gain"] == pytest.approx(1e3 / (1 + (2 * 3.141592653589793 * 1e4 * 1e-6) ** 2) ** 0.5, rel=1e-6)


def test_undefined_parameter(cases, tmp_path):
    with pytest.raises(SpiceError, match="exited with 1"):
        run(compose(cases / "spice" / "divider.sp", netlist=cases / "spice" / "cells.sp"), tmp_path)


def test_failures_in_a_log():
    log = "\n".join([
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node \"out\"",
        "    Simulation interrupted due to error!",
        "no simulations run!",
        "Error: measure  edge  when(WHEN) : out of interval",
        " meas tran edge when v(out)=0.5 rise=1 failed!",
        "fc_error_pct = 1.2",
        "Warning: singular matrix: check node out",
    ])
    assert len(spice.failures(log)) == 5
    assert len(spice.failures(log, allow=("edge",))) == 3
    assert spice.failures("fc_error_pct = 1.2\nripple_db = 0.4") == []

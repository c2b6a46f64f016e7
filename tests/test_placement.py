import os
import shutil
import subprocess
from datetime import datetime, timezone
from pathlib import Path

import pytest

from shaper import placement, runs, spice, stamp
from shaper.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
NAMES = [block.name for block in placement.BLOCKS]

# stand-in currents at 1 V, from the resistors of tests/cases/placement/cells.sp, shaper.sp and tia.sp
STANDIN_UA = {
    "opamp": 400.0, "level_shift": 10.0, "mcc": 1000.0, "coupling_legs": 100.0, "dac": 125.0, "bias": 50.0,
    "vref": 10.0, "buffer": 160.0, "lines": 0.0, "primary_legs": 20.0, "secondary_legs": 10.0,
}


def standin(cases, shaper="shaper.sp"):
    folder = cases / "placement"
    return (read_netlist(folder / "cells.sp"), read_netlist(folder / shaper), read_netlist(folder / "tia.sp"))


def rail_elements(text, rail="VDD"):
    """Names of the elements in TEXT that sit on the rail itself, by subcircuit."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            continue
        if words[0].lower().startswith("."):
            continue
        first, last = placement.node_span(words)
        if rail in words[first:last]:
            found.setdefault(cell, []).append(words[0].lower())
    return found


def test_split_of_the_project_shaper_covers_every_block_on_vdd(cases):
    mcc = read_netlist(cases / "placement" / "cells.sp")
    text, paths = placement.split_copies(mcc, read_netlist(ROOT / "spice" / "shaper.sp"), read_netlist(ROOT / "spice" / "tia.sp"))
    assert sorted(paths) == sorted(NAMES)
    on_rail = rail_elements(text)

    # on VDD itself only the sense sources and the two instances that are split inside their own copies
    assert sorted(on_rail["shaper"]) == sorted(["xtia", "xmcc", *(f"vsense_{name}" for name in
                                                ("bias", "vref", "lines", "dac", "buffer", "primary_legs", "secondary_legs"))])
    assert sorted(on_rail["tia"]) == ["vsense_level_shift", "vsense_opamp"]
    assert sorted(on_rail[placement.MCC_COPY]) == ["vsense_coupling_legs", "vsense_mcc"]

    # every instance of the netlist that touched VDD now has its block's rail
    original = rail_elements(read_netlist(ROOT / "spice" / "shaper.sp"))["shaper"]
    copy = {line.split()[0].lower(): line for line in text.split(".subckt shaper")[1].splitlines()[1:] if line.strip()}
    for name in original:
        if name in placement.SPLIT_INSIDE:
            continue
        assert f"VDD_{placement.SHAPER_BLOCKS[name]}" in copy[name].split()
    assert "mcc_split" in copy["xmcc"].split()


def test_an_instance_on_vdd_outside_every_block_fails(cases):
    with pytest.raises(placement.SplitError, match="xpad"):
        placement.split_copies(*standin(cases, "shaper_extra.sp"))


def test_a_block_left_out_of_the_map_fails(cases, monkeypatch):
    blocks = {name: group for name, group in placement.SHAPER_BLOCKS.items() if name != "xdac"}
    monkeypatch.setattr(placement, "SHAPER_BLOCKS", blocks)
    with pytest.raises(placement.SplitError, match="xdac"):
        placement.split_copies(*standin(cases))


def test_a_map_entry_without_its_instance_fails(cases, monkeypatch):
    monkeypatch.setattr(placement, "SHAPER_BLOCKS", {**placement.SHAPER_BLOCKS, "xgone": "bias"})
    with pytest.raises(placement.SplitError, match="xgone"):
        placement.split_copies(*standin(cases))


def test_an_mcc_without_coupling_legs_fails(cases):
    mcc, shaper, tia = standin(cases)
    with pytest.raises(placement.SplitError, match="coupling_legs"):
        placement.split_copies(mcc.replace("X2 VDD CPL", "X2 VSS CPL"), shaper, tia)


def test_a_missing_subcircuit_fails(cases):
    mcc, shaper, _ = standin(cases)
    with pytest.raises(placement.SplitError, match="tia"):
        placement.split_copies(mcc, shaper, "* empty\n")


def test_coupling_leg_is_told_apart_by_its_nets():
    assert placement.mcc_group("x2", "rppd", ["VDD", "CPL", "VSS"]) == "coupling_legs"
    assert placement.mcc_group("x2", "rppd", ["CPL", "VDD", "VSS"]) == "coupling_legs"
    assert placement.mcc_group("x1", "rppd", ["VDD", "VSS", "VSS"]) == "mcc"
    assert placement.mcc_group("x5", "sg13_lv_pmos", ["VDD", "CPL", "VDD", "VDD"]) == "mcc"


def test_block_currents_of_the_standin_are_known(cases, tmp_path):
    copies, paths = placement.split_copies(*standin(cases))
    (tmp_path / "blocks.sp").write_text(copies)
    text = placement.split_deck((cases / "placement" / "supply.sp").read_text(), tmp_path / "blocks.sp", paths)
    (tmp_path / "split.sp").write_text(text)
    found = spice.run(spice.compose(tmp_path / "split.sp", netlist=cases / "placement" / "cells.sp"), tmp_path / "run")

    currents = placement.block_currents(found, NAMES)
    for name, expected in STANDIN_UA.items():
        assert currents[name] == pytest.approx(expected, rel=1e-3, abs=1e-3), name
    assert placement.check_total(currents, sum(STANDIN_UA.values()) / 1e3, found["idd_ma"]) == pytest.approx(1.885, rel=1e-3)


def test_split_deck_keeps_the_supply_window(cases):
    text = placement.split_deck((cases / "placement" / "supply.sp").read_text(), "/x/blocks.sp", {"bias": "vsense_bias", "mcc": "xmcc.vsense_mcc"})
    assert "meas tran isense_bias avg i(v.xdut.vsense_bias) from=8u to=10u" in text
    assert "meas tran isense_mcc avg i(v.xdut.xmcc.vsense_mcc) from=8u to=10u" in text
    assert "save i(vdd) i(v.xdut.vsense_bias) i(v.xdut.xmcc.vsense_mcc)" in text
    assert text.count(".include") == 1 and ".include /x/blocks.sp" in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".include spice/tia.sp\n", ""),
    lambda text: text.replace("save i(vdd)\n", ""),
    lambda text: text.replace("save i(vdd)\n", "save i(vdd)\nsave i(vdd)\n"),
    lambda text: text.replace("meas tran iavg avg", "meas tran iavg max"),
    lambda text: text.replace(" shaper\n", " other\n"),
])
def test_split_deck_needs_the_supply_deck_lines(cases, change):
    text = change((cases / "placement" / "supply.sp").read_text())
    with pytest.raises(placement.SplitError):
        placement.split_deck(text, "/x/blocks.sp", {"bias": "vsense_bias"})


def test_block_currents_need_every_block():
    with pytest.raises(placement.SplitError, match="dac_ua"):
        placement.block_currents({"bias_ua": 1.0}, ["bias", "dac"])


def test_total_is_held_to_the_supply_bench():
    currents = {"a": 1500.0, "b": 500.0}
    assert placement.check_total(currents, 2.0, 2.0) == pytest.approx(2.0)
    assert placement.check_total(currents, 2.015, 2.0) == pytest.approx(2.0)

    # a block counted twice, a swapped sign, or a bench 2% away
    with pytest.raises(placement.SplitError):
        placement.check_total({"a": 1500.0, "b": 500.0, "c": 2000.0}, 2.0)
    with pytest.raises(placement.SplitError):
        placement.check_total({"a": -1500.0, "b": -500.0}, 2.0)
    with pytest.raises(placement.SplitError):
        placement.check_total(currents, 2.04)
    with pytest.raises(placement.SplitError):
        placement.check_total(currents, -2.0)

    # current on the rail outside every block
    with pytest.raises(placement.SplitError, match="no block"):
        placement.check_total(currents, 2.0, 2.01)


def copy_runs(cases, tmp_path):
    shutil.copytree(cases / "placement" / "runs", tmp_path / "runs")
    return tmp_path / "runs"


def corner_log(folder, corner):
    return folder / "corners" / "spec" / "supply_blocks" / corner / "command.log"


def set_time(log, stamp_text):
    moment = datetime.fromisoformat(stamp_text).replace(tzinfo=timezone.utc).timestamp()
    os.utime(log, (moment, moment))


@pytest.mark.parametrize("newest", ["tt", "fast"])
def test_table_names_the_newest_run_and_the_commit(cases, tmp_path, newest):
    folder = copy_runs(cases, tmp_path)
    for corner in placement.CORNERS:
        set_time(corner_log(folder, corner), "2026-12-25T10:00:00" if corner == newest else "2026-12-25T09:00:00")
    out = tmp_path / "table.rst"
    text = placement.write_table(folder, out, commit="abc1234")
    assert text.splitlines()[0] == (".. Generated by make interface (shaper/placement.py) from the runs of "
                                    "benches/interface.toml at 2026-12-25 10:00 UTC, commit abc1234.")
    assert out.read_text() == text

    # columns in corner order, the values as the runs printed them
    opamp = next(line for line in text.splitlines() if "TIA opamp" in line)
    assert [cell.strip() for cell in opamp.split("|")[3:6]] == ["482.4", "323.4", "690.4"]
    total = next(line for line in text.splitlines() if "| total" in line)
    assert [cell.strip() for cell in total.split("|")[3:6]] == ["2275.1", "1600.9", "3135.3"]


def test_table_fails_on_a_missing_figure(cases, tmp_path):
    folder = copy_runs(cases, tmp_path)
    log = corner_log(folder, "slow")
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("dac_ua")))
    with pytest.raises(runs.RunError, match="dac_ua"):
        placement.write_table(folder, tmp_path / "table.rst", commit="abc1234")
    assert not (tmp_path / "table.rst").exists()


def test_table_fails_on_a_missing_corner(cases, tmp_path):
    folder = copy_runs(cases, tmp_path)
    shutil.rmtree(corner_log(folder, "fast").parent)
    with pytest.raises(runs.RunError, match="no such file"):
        placement.write_table(folder, tmp_path / "table.rst", commit="abc1234")


@pytest.mark.parametrize("line", ["mcc_ua = 1.2.3", "mcc_ua = nan", "code = 10"])
def test_figures_fail_on_a_garbled_or_repeated_value(cases, tmp_path, line):
    log = corner_log(copy_runs(cases, tmp_path), "tt")
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(runs.RunError):
        runs.read_figures(log)


def test_main_fails_without_the_signoff_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    process = subprocess.run(["python3", "-m", "shaper.placement", "supply_blocks"], cwd=ROOT, env=env,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert process.returncode != 0
    assert "SIGNOFF_HEADER" in process.stderr
    assert process.stdout == ""


def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)


def test_commit_label_marks_changes_in_the_watched_folders(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "spice").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "spice" / "a.sp").write_text("* one\n")
    (tmp_path / "doc" / "a.rst").write_text("one\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True, text=True).stdout.strip()

    assert stamp.commit_label(("spice", "shaper"), tmp_path) == head
    (tmp_path / "doc" / "a.rst").write_text("two\n")
    assert stamp.commit_label(("spice", "shaper"), tmp_path) == head
    (tmp_path / "spice" / "a.sp").write_text("* two\n")
    assert stamp.commit_label(("spice", "shaper"), tmp_path) == f"{head}+changes"


def test_commit_label_fails_outside_a_repository(tmp_path):
    with pytest.raises(stamp.StampError):
        stamp.commit_label(("spice",), tmp_path)

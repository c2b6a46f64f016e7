import pytest

from shaper import netlist
from shaper.bench import Setting, probe_lists


def test_transistors_follow_the_hierarchy(cases):
    text = netlist.read_netlist(cases / "ports" / "hierarchy.sp")
    found = netlist.transistors(text, "mcc")
    assert found == [
        ("xa.xm1", "sg13_lv_nmos"), ("xa.xm2", "sg13_lv_nmos"), ("xa.xm4", "sg13_lv_pmos"),
        ("xb.xm1", "sg13_lv_nmos"), ("xb.xm2", "sg13_lv_nmos"), ("xb.xm4", "sg13_lv_pmos"),
    ]


def test_includes_are_read_in_place(cases):
    text = netlist.read_netlist(cases / "ports" / "cells.sp")
    assert netlist.defines(text, "mcc") and netlist.defines(text, "bias")
    assert len(netlist.subcircuit(text, "mcc").instances) == 7


def test_missing_subcircuit_fails(cases):
    text = netlist.read_netlist(cases / "ports" / "hierarchy.sp")
    with pytest.raises(ValueError, match="vdta"):
        netlist.transistors(text, "vdta")


def test_headroom_lists_are_filled_in(cases, tmp_path):
    (tmp_path / "headroom.sp").write_text("headroom\n.control\nset nmos = ( )\nset pmos = ( )\n.endc\n")
    (tmp_path / "plain.sp").write_text("plain\n.control\n.endc\n")
    setting = Setting(header=tmp_path, netlist=cases / "ports" / "hierarchy.sp", folder=tmp_path, corner="tt", benches=tmp_path)
    lines = probe_lists(setting, "headroom")
    assert lines["set pmos = ( )"] == "set pmos = ( xa.xm4 xb.xm4 )"
    assert probe_lists(setting, "plain") == {}


def test_headroom_without_pmos_fails(cases, tmp_path):
    (tmp_path / "headroom.sp").write_text("headroom\n.control\nset nmos = ( )\nset pmos = ( )\n.endc\n")
    setting = Setting(header=tmp_path, netlist=cases / "ports" / "mcc.sp", folder=tmp_path, corner="tt", benches=tmp_path)
    with pytest.raises(ValueError, match="no nmos or no pmos"):
        probe_lists(setting, "headroom")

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


def test_devices_carry_flat_nets(cases):
    text = netlist.read_netlist(cases / "ports" / "hierarchy.sp")
    found = {device.path: device for device in netlist.devices(text, "mcc")}
    assert found["xa.xm1"].nets == ("a", "b", "xa_s", "vss")
    assert found["xb.xm1"].nets == ("vdd", "b", "xb_s", "vss")
    assert found["xc"].cell == "cap_cmim" and found["xc"].size() == "w=10u l=10u"


def test_roles_of_an_extraction(cases):
    schematic = netlist.read_netlist(cases / "ports" / "hierarchy.sp")
    extracted = netlist.read_netlist(cases / "ports" / "extracted.sp")
    found = netlist.roles(extracted, schematic)

    # fingers and swapped drain and source map to their device, shared nets to both, a dummy to none
    assert found["x1"] == found["x2"] == ("xa.xm1",)
    assert found["x3"] == ("xb.xm1",)
    assert found["x4"] == ("xa.xm4",)
    assert found["x8"] == ("xa.xm2", "xb.xm2")
    assert found["x5"] == ()
    assert found["x6"] == ("xc",)


def test_roles_of_the_schematic_are_its_own_paths(cases):
    schematic = netlist.read_netlist(cases / "ports" / "hierarchy.sp")
    found = netlist.roles(schematic, schematic)
    assert found["xa.xm4"] == ("xa.xm4",) and found["xb.xm4"] == ("xb.xm4",)

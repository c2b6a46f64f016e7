import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from shaper import stages
from shaper.netlist import read_netlist
from shaper.waveform import harmonic_phasors

MCC = """\
.subckt mcc PORT1 PORT2 VPT STD STX PL NB PB VDD VSS CN1 CN2 CPL
* primary
xv1 CPL CN1 PORT1 CPL CN1 VDD VPT STD STX PL NB PB VDD VSS vdta
+ wf=90u lf=0.8u ntf=26
xv2 CPL CN2 PORT2 CPL CN2 VDD VPT STD STX PL NB PB VDD VSS vdta wf=30u nts=9
xc1 CN1 VSS cap_cmim w=36.5u l=36.5u
.ends mcc
"""


def test_sizes_come_from_the_mcc(tmp_path):
    path = tmp_path / "mcc.sp"
    path.write_text(MCC)
    assert stages.instance_sizes(read_netlist(path)) == {"xv1": "wf=90u lf=0.8u ntf=26", "xv2": "wf=30u nts=9"}


def test_missing_instance_fails(tmp_path):
    path = tmp_path / "mcc.sp"
    path.write_text(MCC.replace("xv2 ", "xv3 "))
    with pytest.raises(ValueError, match="no vdta instance xv2"):
        stages.instance_sizes(read_netlist(path))


ROOT = Path(__file__).resolve().parents[1]
VDTA = """\
.subckt vdta P N ZP ZN XP XM VPT STD STX PL NB PB VDD VSS wf=54u ws=40u
xmfp ZN P sfp VSS sg13_lv_nmos w={wf} l=0.5u
xmfn ZP N sfn VSS sg13_lv_nmos w={wf} l=0.5u
xrdf sfp sfn VSS rppd w=2u l=1u
xmtf sfp NB VSS VSS sg13_lv_nmos w=4u l=1u
xmlzp ZP PB VDD VDD sg13_lv_pmos w=8u l=1u
xmsa da ZP ss VSS sg13_lv_nmos w={ws} l=0.5u
xmsb db VPT ss VSS sg13_lv_nmos w={ws} l=0.5u
xmts ss NB VSS VSS sg13_lv_nmos w=4u l=1u
xmxb XP STX db VSS sg13_lv_nmos w=10u l=1u
xmdb VDD STD db VSS sg13_lv_nmos w=10u l=1u
xmxa XM STX da VSS sg13_lv_nmos w=10u l=1u
xmlxp XP PL VDD VDD sg13_lv_pmos w=8u l=1u
.ends vdta
"""
NODES = {"port1": (0.78, 0.1 * cmath.exp(0.5j)), "port2": (0.77, 0.11 * cmath.exp(-2.0j)),
         "cn1": (0.87, 0.08j), "cn2": (0.84, -0.07), "cpl": (0.86, 0.03 * cmath.exp(1.0j))}


def test_split_gives_each_half_its_devices_and_sensors():
    text, ports = stages.split_vdta(VDTA)
    gmf, gms = text.split(".ends stage_gmf\n")
    assert ports == {"gmf": ["P", "N", "ZP", "ZN", "NB", "PB", "VDD", "VSS"],
                     "gms": ["ZP", "XP", "XM", "VPT", "STD", "STX", "PL", "NB", "VDD", "VSS"]}
    assert gmf.splitlines()[0] == ".subckt stage_gmf P N ZP ZN NB PB VDD VSS wf=54u ws=40u"
    assert [line.split()[0] for line in gmf.splitlines()[1:]] == ["xmfp", "xmfn", "xrdf", "xmtf", "xmlzp"]
    lines = gms.splitlines()
    assert [line.split()[0] for line in lines[1:-1]] == ["vquad", "vpair", "xmsa", "xmsb", "xmts", "xmxb", "xmdb", "xmxa", "xmlxp"]

    # the sensors sit in the drains of the x+ steering device and of the pair device under it
    assert lines[1] == "vquad XP quad_sense 0" and lines[2] == "vpair DB pair_sense 0"
    assert "xmxb quad_sense STX db VSS" in gms and "xmsb pair_sense VPT ss VSS" in gms
    assert "xmsa da ZP ss VSS" in gms and "xmxa XM STX da VSS" in gms


def test_split_of_the_project_vdta_keeps_every_device():
    text, _ = stages.split_vdta((ROOT / "spice" / "vdta.sp").read_text())
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert len(names) == 18 and len(set(names)) == 18


@pytest.mark.parametrize("change, message", [
    (("xmdb VDD STD db", "xmdb XP STD db"), "2 steering devices"),
    (("xmsb db VPT ss", "xmsb ss VPT db"), "0 pair devices"),
    (("xmlxp XP PL VDD", "xmlxp XP PL sfp"), "share a net"),
    (("xmtf sfp NB VSS VSS sg13_lv_nmos w=4u l=1u", "xmtf sfp NB VSS VSS sg13_lv_nmos w=4u l=1u\nr1 sfp sfn 1k"),
     "13 lines, of which only 12 are subcircuit instances"),
    (("XP XM VPT", "XP XQ VPT"), "do not begin with"),
])
def test_split_refuses_a_vdta_it_cannot_tell_apart(change, message):
    with pytest.raises(stages.StageError, match=message):
        stages.split_vdta(VDTA.replace(*change, 1))


def sine_value(line, time):
    """The value of an ngspice sin(VO VA FREQ TD) source line."""
    level, amplitude, freq, delay = (float(word) for word in line.split("sin(")[1].rstrip(")").split())
    return np.where(time < delay, level, level + amplitude * np.sin(2 * math.pi * freq * (time - delay)))


def test_budget_deck_drives_each_terminal_with_its_node(tmp_path):
    (tmp_path / "mcc.sp").write_text(MCC)
    (tmp_path / "cells.sp").write_text(VDTA)
    deck = stages.budget_deck(tmp_path / "cells.sp", ROOT, NODES, 3e-6, mcc_path=tmp_path / "mcc.sp")
    text, columns = deck.text, deck.columns
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}

    # every source holds its level until its first rising zero crossing, then carries the node's fundamental
    time = np.linspace(0, 1.2e-6, 6001)
    for source, node in (("vp_gmf1", "cpl"), ("vn_gmf1", "cn1"), ("vzp_gmf1", "port1"), ("vzn_gmf1", "cpl"),
                         ("vzp_gms1", "port1"), ("vxp_gms1", "cn1"), ("vn_gmf2", "cn2"), ("vxp_gms2", "cn2"),
                         ("vzp_gmf2", "port2"), ("vport1_tia", "port1"), ("vport2_buffer", "port2")):
        value = sine_value(lines[source], time)
        assert value[0] == NODES[node][0], source
        found = harmonic_phasors(time, value, 5e6, 1, 4)
        assert found.dc == pytest.approx(NODES[node][0], abs=1e-6)
        assert found.phasors[0] == pytest.approx(NODES[node][1], abs=1e-5), source
    assert lines["iin_tia"].endswith("sin(0 3e-06 5e+06)")

    # sizes from the mcc's instances, halves on the vdta's own nets, x- on VDD
    assert lines["xs_gmf1"].endswith("p_gmf1 n_gmf1 zp_gmf1 zn_gmf1 nbf_gmf1 pbf_gmf1 vdd 0 stage_gmf")
    assert lines["xs_gms2"].endswith("zp_gms2 xp_gms2 vdd vptf_gms2 stdf_gms2 stxf_gms2 plf_gms2 nbf_gms2 vdd 0 stage_gms")
    assert "+ wf=90u lf=0.8u ntf=26" in text and "+ wf=30u nts=9" in text
    assert "vdta.sp" not in text and deck.origin.startswith("the schematic's")

    assert columns == {
        ("gmf1", "port1"): "i(vzp_gmf1)", ("gmf1", "cpl"): "i(vzn_gmf1)",
        ("gms1", "cn1"): "i(vxp_gms1)", ("gms1", "quad"): "i(v.xs_gms1.vquad)", ("gms1", "pair"): "i(v.xs_gms1.vpair)",
        ("gmf2", "port2"): "i(vzp_gmf2)", ("gmf2", "cpl"): "i(vzn_gmf2)",
        ("gms2", "cn2"): "i(vxp_gms2)", ("gms2", "quad"): "i(v.xs_gms2.vquad)", ("gms2", "pair"): "i(v.xs_gms2.vpair)",
        ("tia", "tia"): "v(tia_tia)", ("buffer", "out"): "v(out_buffer)",
    }
    assert f"wrdata {stages.RECORD} {' '.join(columns.values())}" in text


def test_budget_deck_takes_the_sizes_from_the_netlist_where_it_has_them(tmp_path):
    (tmp_path / "cells.sp").write_text(VDTA + MCC)
    deck = stages.budget_deck(tmp_path / "cells.sp", ROOT, NODES, 1e-6, mcc_path=tmp_path / "missing.sp")
    assert "+ wf=90u lf=0.8u ntf=26" in deck.text
    assert deck.origin == "the netlist's vdta and mcc instances"


def test_budget_deck_needs_every_node(tmp_path):
    (tmp_path / "cells.sp").write_text(VDTA + MCC)
    with pytest.raises(stages.StageError, match="cn2"):
        stages.budget_deck(tmp_path / "cells.sp", ROOT, {key: value for key, value in NODES.items() if key != "cn2"}, 1e-6)

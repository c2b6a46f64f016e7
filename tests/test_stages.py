import pytest

from shaper import stages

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
    assert stages.sizes(path) == {"xv1": "wf=90u lf=0.8u ntf=26", "xv2": "wf=30u nts=9"}

    text = stages.deck(path)
    lines = text.splitlines()
    for stage, size in (("xv1", "wf=90u lf=0.8u ntf=26"), ("xf1", "wf=90u lf=0.8u ntf=26"), ("xv2", "wf=30u nts=9"), ("xf2", "wf=30u nts=9")):
        index = next(k for k, line in enumerate(lines) if line.startswith(f"{stage} "))
        assert lines[index].endswith(" vdta") and lines[index + 1] == f"+ {size}"
    assert ".include spice/vdta.sp" in lines
    assert "wrdata gms.txt i(vx1) i(vx2) i(vzp1) i(vzp2)" in lines


def test_vdta_from_the_netlist_is_not_included_again(tmp_path):
    (tmp_path / "mcc.sp").write_text(MCC)
    (tmp_path / "cells.sp").write_text(".subckt vdta P N ZP ZN XP XM VPT STD STX PL NB PB VDD VSS\n.ends vdta\n")
    assert ".include" not in stages.deck(tmp_path / "mcc.sp", tmp_path / "cells.sp")


def test_missing_instance_fails(tmp_path):
    path = tmp_path / "mcc.sp"
    path.write_text(MCC.replace("xv2 ", "xv3 "))
    with pytest.raises(ValueError, match="no vdta instance xv2"):
        stages.deck(path)
    assert stages.main([str(tmp_path / "gms.sp"), "--mcc", str(path)]) == 1
    assert not (tmp_path / "gms.sp").exists()

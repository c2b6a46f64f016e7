"""The stage deck, each VDTA stage of the mcc alone at its full-scale swing with the sizes of the mcc's own instances."""

import argparse
import sys
from pathlib import Path
from string import Template

from . import spice
from .netlist import defines, read_netlist, subcircuit

SIZED = ("xv1", "xv2")

TEMPLATE = Template("""\
vdta gmS and gmF stages at their full-scale swings
$include.param b0=0 b1=0 b2=0 b3=0 b4=0
.param swing1=81m swing2=108m cswing1=82m cswing2=94m

vdd vdd 0 {vdd}
xbias vdd 0 nb pb bias
vc4 code4 0 {b4*vdd}
vc3 code3 0 {b3*vdd}
vc2 code2 0 {b2*vdd}
vc1 code1 0 {b1*vdd}
vc0 code0 0 {b0*vdd}
xdac code4 code3 code2 code1 code0 vpt std stx pl nb pb vdd 0 dac

* ports swing around VPT, the level the gyrator holds them at; every other node is held at its dc level
* the x+ sources take the stage's output current, so their harmonics are the stage's own
vport1 port1 vpt dc 0 sin(0 {swing1} 5meg)
vport2 port2 vpt dc 0 sin(0 {swing2} 5meg)
vcpl cpl 0 {0.725*vdd}
vcn1 cn1 0 {0.74*vdd}
vcn2 cn2 0 {0.69*vdd}
vx1 x1 0 {0.74*vdd}
vx2 x2 0 {0.69*vdd}

xv1 cpl cn1 port1 cpl x1 vdd vpt std stx pl nb pb vdd 0 vdta
+ $primary
xv2 cpl cn2 port2 cpl x2 vdd vpt std stx pl nb pb vdd 0 vdta
+ $secondary

* gmF stages: N swings at the c-node amplitude, ZP is held at the dc level of VPT and takes the stage's current
vcf1 cf1 cn1 dc 0 sin(0 {cswing1} 5meg)
vcf2 cf2 cn2 dc 0 sin(0 {cswing2} 5meg)
vzp1 zp1 0 {0.649*vdd}
vzp2 zp2 0 {0.649*vdd}
vxf1 xf1 0 {0.74*vdd}
vxf2 xf2 0 {0.69*vdd}
xf1 cpl cf1 zp1 cpl xf1 vdd vpt std stx pl nb pb vdd 0 vdta
+ $primary
xf2 cpl cf2 zp2 cpl xf2 vdd vpt std stx pl nb pb vdd 0 vdta
+ $secondary

.option method=gear reltol=1e-4
.control
save i(vx1) i(vx2) i(vzp1) i(vzp2)
tran 0.25n 2u 0 0.25n
set wr_vecnames
set wr_singlescale
wrdata gms.txt i(vx1) i(vx2) i(vzp1) i(vzp2)
.endc
.end
""")


def sizes(mcc_path):
    """Parameters of the mcc's VDTA instances xv1 and xv2."""
    cell = subcircuit(read_netlist(mcc_path), "mcc")
    found = {part.name.lower(): part.params for part in cell.instances if part.cell == "vdta"}
    missing = [name for name in SIZED if name not in found]
    if missing:
        raise ValueError(f"mcc: no vdta instance {' or '.join(missing)}")
    return {name: found[name] for name in SIZED}


def deck(mcc_path, netlist_path=None):
    """The stage deck with the sizes of MCC_PATH, taking vdta from its own file unless NETLIST_PATH defines it."""
    found = sizes(mcc_path)
    netlist = read_netlist(netlist_path) if netlist_path else ""
    include = "" if defines(netlist, "vdta") else ".include spice/vdta.sp\n"
    return TEMPLATE.substitute(include=include, primary=found["xv1"], secondary=found["xv2"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shaper.stages", description=__doc__)
    parser.add_argument("out", help="deck to write")
    parser.add_argument("--mcc", default=str(spice.ROOT / "spice" / "mcc.sp"), help="netlist of the mcc (default spice/mcc.sp)")
    parser.add_argument("--netlist", help="netlist the deck will run with, which may define vdta")
    arguments = parser.parse_args(argv)

    try:
        text = deck(arguments.mcc, arguments.netlist)
    except (ValueError, OSError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

receive shaper dc levels at the mcc's nodes and filtered lines
.include spice/tia.sp
.include spice/shaper.sp
.param b0=0 b1=0 b2=0 b3=0 b4=0

vdd vdd 0 {vdd}
vc4 c4s 0 {b4*vdd}
vc3 c3s 0 {b3*vdd}
vc2 c2s 0 {b2*vdd}
vc1 c1s 0 {b1*vdd}
vc0 c0s 0 {b0*vdd}
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

iin 0 in dc 0
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cadc out 0 2p

.control
op
let level_port1 = v(xdut.port1)
let level_port2 = v(xdut.port2)
let level_cn1 = v(xdut.cn1)
let level_cn2 = v(xdut.cn2)
let level_cpl = v(xdut.cpl)
let level_vpt = v(xdut.vpt_filtered)
let level_std = v(xdut.std_filtered)
let level_stx = v(xdut.stx_filtered)
let level_pl = v(xdut.pl_filtered)
let level_nb = v(xdut.nb_filtered)
let level_pb = v(xdut.pb_filtered)
print level_port1 level_port2 level_cn1 level_cn2 level_cpl
print level_vpt level_std level_stx level_pl level_nb level_pb
.endc
.end

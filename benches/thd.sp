receive shaper distortion of a 5 MHz tone
.include spice/tia.sp
.include spice/shaper.sp
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param iin=5u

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

* element with a 5 MHz tone from the operating point
iin 0 in dc 0 sin(0 {iin} 5meg)
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cadc out 0 2p

.option method=gear reltol=1e-4
.control
* nodes of the shaper's level only, because the extracted mcc keeps no inner net
save v(out) v(xdut.tia) v(xdut.port1) v(xdut.port2) v(xdut.cn1) v(xdut.cn2) v(xdut.cpl)
tran 0.5n 4u 0 0.5n
set wr_vecnames
set wr_singlescale
wrdata thd.txt v(out) v(xdut.tia) v(xdut.port1) v(xdut.port2) v(xdut.cn1) v(xdut.cn2) v(xdut.cpl)
.endc
.end

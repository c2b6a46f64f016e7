receive shaper input-referred noise spectrum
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

* element: current source with its 5 pF
iin 0 in dc 0 ac 1
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cadc out 0 2p

.control
* KLU is left off: it breaks .noise
noise v(out) iin dec 20 1meg 20meg
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata spectrum.txt inoise_spectrum
.endc
.end

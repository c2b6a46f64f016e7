receive shaper supply current after power-up
.include spice/tia.sp
.include spice/shaper.sp
.param b0=0 b1=0 b2=0 b3=0 b4=0

vdd vdd 0 pwl(0 0 5u {vdd})
vc4 c4s 0 pwl(0 0 5u {b4*vdd})
vc3 c3s 0 pwl(0 0 5u {b3*vdd})
vc2 c2s 0 pwl(0 0 5u {b2*vdd})
vc1 c1s 0 pwl(0 0 5u {b1*vdd})
vc0 c0s 0 pwl(0 0 5u {b0*vdd})
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

iin 0 in dc 0
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cadc out 0 2p

.option method=gear reltol=1e-4
.control
save i(vdd)
* the filtered gate lines settle with a time constant of up to 5 us, so the current is taken 43 us after the ramp
tran 5n 50u 0 10n uic
meas tran iavg avg i(vdd) from=48u to=50u
let idd_ma = -iavg*1e3
print idd_ma
.endc
.end

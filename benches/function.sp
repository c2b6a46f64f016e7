receive shaper from power-up with a 5 MHz tone
.include spice/tia.sp
.include spice/shaper.sp
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param iin=3u

* supply ramp, code pins follow it through their source resistance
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

* element, tone starting at 24 us once the bias lines and couplings have settled
iin 0 in dc 0 sin(0 {iin} 5meg 24u)
* copies of the drive and supply levels for the measurements
vlevel level 0 {iin}
vsupply supply 0 {vdd}
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cadc out 0 2p

.option method=gear reltol=1e-4
.control
save v(out) v(level) v(supply)
tran 1n 27u 0 1n uic
meas tran vtop max v(out) from=26u to=27u
meas tran vbottom min v(out) from=26u to=27u
meas tran vdc avg v(out) from=23u to=24u
meas tran drive find v(level) at=26u
meas tran rail find v(supply) at=26u
let zt_dbohm = 20*log10((vtop - vbottom)/2/drive)
let out_dc_ratio = vdc/rail
print zt_dbohm
print out_dc_ratio
.endc
.end

receive shaper output from power-up, 5 MHz tone at IN from the start of the ramp
.include spice/tia.sp
.include spice/shaper.sp
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param iin=1u

* supply ramp of the function bench, code pins follow it through their source resistance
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

iin 0 in dc 0 sin(0 {iin} 5meg)
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cadc out 0 2p

* trapezoidal at 8 ns, as in the code-step deck
.option method=trap reltol=1e-4
.control
save v(out)
tran 8n 40u 0 8n uic
set wr_vecnames
set wr_singlescale
wrdata power_up.txt v(out)
.endc
.end

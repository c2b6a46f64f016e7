* two-resonator lc band-pass standing in for the shaper, no transistors
* its response is geometrically symmetric, so the trim search centres it on sqrt(4.167 MHz * 6 MHz)
.subckt lcband in out b0=0 b1=0 b2=0 b3=0 b4=0 a3=4
* 0.5 dB chebyshev prototype, fractional bandwidth 0.434, at code 16
.param g1=1.4029 g2=0.7071 g3=1.9841 delta=0.434 rsource=10k
.param w0={6.283185307179586*sqrt(4.167e6*6e6)}
.param weight={b0 + 2*b1 + 4*b2 + w3*b3 + 16*b4}
.param scale={cscale*(51 - weight)/35*(1 - 0.1*(vdd - 1.2))}
r1 in 0 {rsource}
c1 in 0 {scale*g1/(rsource*w0*delta)} tc1=5e-4
l1 in 0 {rsource*delta/(g1*w0)}
ls in mid {g2*rsource/(w0*delta)}
cs mid load {scale*delta/(g2*rsource*w0)} tc1=5e-4
r2 load 0 {rsource/g3}
* cubic output stage, so the thd bench has a known answer
bout out 0 v=v(load) + a3*v(load)*v(load)*v(load)
rout out 0 1meg
* linear copy of the stage input where the shaper has its tia output
btia tia 0 v=v(load)
rtia tia 0 1meg
.ends lcband
* an mcc of two devices, never placed, for the names of the headroom bench's margins
.subckt mcc port1 cpl vdd vss
xm1 port1 cpl vss vss sg13_lv_nmos w=1u l=0.5u
xm2 vdd port1 cpl vdd sg13_lv_pmos w=2u l=1u
.ends mcc

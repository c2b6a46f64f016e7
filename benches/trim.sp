receive shaper trim levels at 4.167 and 6.0 MHz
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
* three points because ngspice 45 returns one for "ac lin 2"
ac lin 3 4.167meg 6meg
let level = mag(v(out))
let a_low = level[0]
let a_high = level[2]
print a_low
print a_high
.endc
.end

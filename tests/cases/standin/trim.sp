stand-in trim levels
.param b0=0 b1=0 b2=0 b3=0 b4=0
iin 0 in dc 0 ac 1
xdut in out lcband b0={b0} b1={b1} b2={b2} b3={b3} b4={b4}
.control
* ngspice 45 returns one point for "ac lin 2", so three are swept and the middle one is unused
ac lin 3 4.167meg 6meg
let level = mag(v(out))
let a_low = level[0]
let a_high = level[2]
print a_low
print a_high
.endc
.end

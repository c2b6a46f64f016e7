vref operating point
vdd vdd 0 {vdd}
xdut vdd 0 ref vref
.control
op
let ratio = v(ref)/v(vdd)
print ratio
let idd = -i(vdd)
print idd
.endc
.end

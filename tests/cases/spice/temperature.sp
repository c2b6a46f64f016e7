temperature and supply readback
vdd vdd 0 {vdd}
bt t 0 v=temper
.control
op
let temp_c = v(t)
let supply = v(vdd)
print temp_c
print supply
.endc
.end

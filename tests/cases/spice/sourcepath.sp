cell found through the source path
.include spice/half.sp
vin in 0 2
xhalf in out half
.control
op
let result = v(out)
print result
.endc
.end

stand-in headroom, echoing the drive level and the code it was given
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param iin=1u
vdrive drive 0 {iin}
vcode code 0 {b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4}
.control
op
let drive_ua = v(drive)*1e6
let dac_code = v(code)
print drive_ua
print dac_code
.endc
.end

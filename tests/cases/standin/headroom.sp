stand-in headroom, echoing the drive level and the code it was given as two device margins
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param iin=1u
iin 0 in dc 0 sin(0 {iin} 5meg)
xdut in out lcband b0={b0} b1={b1} b2={b2} b3={b3} b4={b4}
vdrive drive 0 {iin}
vcode code 0 {b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4}
.control
save v(out) v(drive) v(code)
tran 0.5n 3u 0 0.5n
set wr_vecnames
set wr_singlescale
wrdata out.txt v(out)
* the peak's room and the code, in mV, as the margins of two devices of the stand-in mcc
let peak_mv = 1e3*(0.5 - vecmax(v(out)))
let code_mv = v(code)[0]
echo "margin_mv xm1 $&peak_mv"
echo "margin_mv xm2 $&code_mv"
.endc
.end

stand-in distortion
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param iin=1u
iin 0 in dc 0 sin(0 {iin} 5meg)
xdut in out lcband b0={b0} b1={b1} b2={b2} b3={b3} b4={b4}
.control
tran 0.5n 4u 0 0.5n
set wr_vecnames
set wr_singlescale
wrdata thd.txt v(out) v(xdut.tia)
.endc
.end

stand-in ac response
.param b0=0 b1=0 b2=0 b3=0 b4=0
iin 0 in dc 0 ac 1
xdut in out lcband b0={b0} b1={b1} b2={b2} b3={b3} b4={b4}
.control
ac dec 200 0.5meg 50meg
set wr_vecnames
set wr_singlescale
wrdata ac.txt vm(out)
.endc
.end

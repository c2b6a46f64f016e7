stand-in input-referred noise
.param b0=0 b1=0 b2=0 b3=0 b4=0
iin 0 in dc 0 ac 1
xdut in out lcband b0={b0} b1={b1} b2={b2} b3={b3} b4={b4}
.control
noise v(out) iin lin 3 4.9meg 5.1meg 1
setplot noise1
let in_pa = inoise_spectrum[1]*1e12
print in_pa
set filetype=ascii
write contributions.txt all
.endc
.end

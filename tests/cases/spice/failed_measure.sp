rc low-pass with a measurement outside its sweep
iin 0 a dc 0 ac 1
r1 a 0 1k
c1 a 0 1n
.control
ac dec 10 1e3 1e6
meas ac gain find vm(a) at=1e4
meas ac beyond find vm(a) at=1e9
.endc
.end

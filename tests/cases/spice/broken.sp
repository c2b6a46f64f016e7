deck with an unknown subcircuit
vdd vdd 0 1
xdut vdd mid nosuchcell
.control
op
print v(mid)
.endc
.end

resistive divider
.param rtop=1k
vdd vdd 0 {vdd}
xdut vdd mid divider rtop={rtop}
.control
op
let ratio = v(mid)/v(vdd)
let level = v(mid)
print ratio
print level
.endc
.end

stand-in supply deck with the structure of the supply bench
.include spice/tia.sp
.include spice/shaper.sp
vdd vdd 0 pwl(0 0 1u 1)
xdut in out c4 c3 c2 c1 c0 vdd 0 shaper
vin in 0 0
.control
save i(vdd)
tran 10n 10u 0 10n uic
meas tran iavg avg i(vdd) from=8u to=10u
let idd_ma = -iavg*1e3
print idd_ma
.endc
.end

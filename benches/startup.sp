constant-gm bias start-up from a supply ramp
vdd vdd 0 pwl(0 0 1u 0 21u {vdd} 40u {vdd})
xbias vdd 0 nb pb bias
vsense vdd sense 0
xcopy sense nb 0 0 sg13_lv_nmos w=2u l=1u

.control
let ifinal = 0
let tout = -1
tran 10n 40u 0 20n
meas tran ifinal find i(vsense) at=40u

* a core that never started leaks nanoamperes, so below 2 uA no figure is printed
if ifinal > 2e-6
  let band = abs(i(vsense)/ifinal - 1)
  meas tran tout when band=0.1 cross=last
  if tout > 0
    let settle_us = (tout - 21u)*1e6
    if settle_us < 0
      let settle_us = 0
    end
    print settle_us
  end
end
.endc
.end

constant-gm bias and filtered gate lines, start-up from a supply ramp
.include spice/tia.sp
.include spice/shaper.sp

* bias core alone, with a copy of one consumer
vdd vdd 0 pwl(0 0 1u 0 21u {vdd} 40u {vdd})
xbias vdd 0 nb pb bias
vsense vdd sense 0
xcopy sense nb 0 0 sg13_lv_nmos w=2u l=1u

* whole macro on its own supply with the code pins low
* its current settles only once the filtered lines have reached the filter's tails and loads
vmacro vdd supply 0
iin 0 in dc 0
cel in 0 5p
xdut in out 0 0 0 0 0 supply 0 shaper
cadc out 0 2p

.option method=gear reltol=1e-4
.control
save i(vsense) i(vmacro)
let ifinal = 0
let imacro = 0
let tout = -1
let tmacro = -1
tran 10n 40u 0 20n
meas tran ifinal find i(vsense) at=40u
meas tran imacro find i(vmacro) at=40u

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

* a macro whose bias never started draws 0.36 to 0.45 mA, a started one 1.6 mA or more
if imacro > 1e-3
  let macro_band = abs(i(vmacro)/imacro - 1)
  meas tran tmacro when macro_band=0.1 cross=last
  if tmacro > 0
    let settle_us = (tmacro - 21u)*1e6
    if settle_us < 0
      let settle_us = 0
    end
    print settle_us
  end
end
.endc
.end

tia loop stability with the 5 pf element
vdd vdd 0 {vdd}
xbias vdd 0 nb pb bias
xref vdd 0 ref vref
.include spice/tia.sp
xtia in out fb ref nb pb vdd 0 tia

* element and primary tank load
celement in 0 5p
xrp out port 0 rppd w=1u l=15.3u
xcp port 0 cap_cmim w=115.4u l=115.4u

* tian probe between out and fb
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
let ugf = -1
let phase_ugf = 1000

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100k 2g
set voltage_run = $curplot
let vx = v(out)
let iv = i(vprobe)

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100k 2g
let loop = -1/(1-1/(2*({$voltage_run}.iv*v(out) - {$voltage_run}.vx*i(vprobe)) + {$voltage_run}.vx + i(vprobe)))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

if loop_db[0] > 0
  meas ac ugf when loop_db=0 cross=1
  meas ac phase_ugf find loop_phase when loop_db=0 cross=1
end
if ugf > 0
  if phase_ugf < 1000
    let pm_deg = 180 + phase_ugf
    let ugf_mhz = ugf/1e6
    print pm_deg
    print ugf_mhz
  end
end
.endc
.end

tia loop stability against the element capacitance, and the buffer's replica loop
vdd vdd 0 {vdd}
xbias vdd 0 nb pb bias
xref vdd 0 ref vref
.include spice/tia.sp
xtia in out fb ref nb pb vdd 0 tia

* element and primary tank load as in the shaper: cin into cp with the damping legs
.param cel=5p
celement in 0 {cel}
xriso out drive 0 rppd w=2u l=2.95u
xcina port drive cap_cmim w=52.9u l=52.9u
xcinb port drive cap_cmim w=52.9u l=52.9u
xcp port 0 cap_cmim w=48.9u l=48.9u
xrpu vdd port 0 rppd w=2u l=63.23u
xrpd port 0 0 rppd w=2u l=117.66u

* tian probe between out and fb
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0

* buffer with its input on the reference and the adc load, opened between amp and bias
xbuf ref bout nb amp bias vdd 0 buffer_stage
cadc bout 0 2p
vbprobe amp bias dc 0 ac 0
ibprobe 0 amp dc 0 ac 0

* the sign-off tool takes the cells from the instances it finds, so the closed buffer sits beside the opened one
xclosed ref closed_out nb vdd 0 buffer
cclosed closed_out 0 2p

* starting levels
* from zero volts newton lost its way in the opamp and the buffer loops, and at ss, 1.08 V and 0 C the
* operating point came only from the transient fallback. these levels of that corner let it converge directly at all three.
.nodeset v(nb)=0.44 v(pb)=0.54 v(ref)=0.78 v(in)=0.77 v(out)=0.53
+ v(xtia.xamp.tail)=0.36 v(xtia.xamp.d1)=0.55 v(xtia.xamp.n1)=0.56 v(xtia.xamp.mid)=0.56
+ v(xtia.xamp.ng)=0.40 v(xtia.xamp.nd)=0.40 v(xtia.xamp.nb_tail)=0.44
+ v(amp)=0.95 v(bias)=0.95 v(xbuf.tail)=0.27 v(xbuf.replica)=0.54 v(xbuf.pair1)=0.46 v(xbuf.pair2)=0.48 v(xbuf.cascode)=0.76
+ v(xclosed.bias)=0.95 v(xclosed.xstage.tail)=0.27 v(xclosed.xstage.replica)=0.54 v(xclosed.xstage.pair1)=0.46
+ v(xclosed.xstage.pair2)=0.48 v(xclosed.xstage.cascode)=0.76

.control
* bias level on nb
op
let nb_v = v(nb)
print nb_v

* tia loop first, then the buffer's replica loop
foreach index 1 2
  if $index = 1
    set loop = tia
    set probe = vprobe
    set source = iprobe
    set node = out
  else
    set loop = buffer
    set probe = vbprobe
    set source = ibprobe
    set node = amp
  end
  let ugf = -1
  let phase_ugf = 1000

  alter $probe acmag=1
  alter $source acmag=0
  ac dec 40 1k 2g
  set voltage_run = $curplot
  let vx = v($node)
  let iv = i($probe)

  alter $probe acmag=0
  alter $source acmag=1
  ac dec 40 1k 2g
  let loop = -1/(1-1/(2*({$voltage_run}.iv*v($node) - {$voltage_run}.vx*i($probe)) + {$voltage_run}.vx + i($probe)))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  alter $source acmag=0

  if loop_db[0] > 0
    meas ac ugf when loop_db=0 cross=1
    meas ac phase_ugf find loop_phase when loop_db=0 cross=1
  end
  if ugf > 0
    if phase_ugf < 1000
      let pm_deg = 180 + phase_ugf
      let ugf_mhz = ugf/1e6
      echo loop $loop
      print pm_deg
      print ugf_mhz
    end
  end
end
.endc
.end

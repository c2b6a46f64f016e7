receive shaper vdta headroom at full scale
.include spice/tia.sp
.include spice/mcc.sp
.include spice/shaper.sp
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param iin=5u

vdd vdd 0 {vdd}
vc4 c4s 0 {b4*vdd}
vc3 c3s 0 {b3*vdd}
vc2 c2s 0 {b2*vdd}
vc1 c1s 0 {b1*vdd}
vc0 c0s 0 {b0*vdd}
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

* element: current source with its 5 pF
iin 0 in dc 0 sin(0 {iin} 5meg)
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cadc out 0 2p

.option method=gear reltol=1e-4
.control
* x- of both cells goes to VDD, so their x- loads are shorted and left out
save @n.xdut.xmcc.xv1.xmfp.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmfp.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmfn.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmfn.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmtfp.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmtfp.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmtfn.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmtfn.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmlzp.nsg13_lv_pmos[vds] @n.xdut.xmcc.xv1.xmlzp.nsg13_lv_pmos[vdss]
save @n.xdut.xmcc.xv1.xmlzn.nsg13_lv_pmos[vds] @n.xdut.xmcc.xv1.xmlzn.nsg13_lv_pmos[vdss]
save @n.xdut.xmcc.xv1.xmsa.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmsa.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmsb.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmsb.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmtsa.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmtsa.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmtsb.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmtsb.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmxa.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmxa.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmda.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmda.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmxb.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmxb.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmdb.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv1.xmdb.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv1.xmlxp.nsg13_lv_pmos[vds] @n.xdut.xmcc.xv1.xmlxp.nsg13_lv_pmos[vdss]
save @n.xdut.xmcc.xv2.xmfp.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmfp.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmfn.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmfn.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmtfp.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmtfp.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmtfn.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmtfn.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmlzp.nsg13_lv_pmos[vds] @n.xdut.xmcc.xv2.xmlzp.nsg13_lv_pmos[vdss]
save @n.xdut.xmcc.xv2.xmlzn.nsg13_lv_pmos[vds] @n.xdut.xmcc.xv2.xmlzn.nsg13_lv_pmos[vdss]
save @n.xdut.xmcc.xv2.xmsa.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmsa.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmsb.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmsb.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmtsa.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmtsa.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmtsb.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmtsb.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmxa.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmxa.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmda.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmda.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmxb.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmxb.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmdb.nsg13_lv_nmos[vds] @n.xdut.xmcc.xv2.xmdb.nsg13_lv_nmos[vdss]
save @n.xdut.xmcc.xv2.xmlxp.nsg13_lv_pmos[vds] @n.xdut.xmcc.xv2.xmlxp.nsg13_lv_pmos[vdss]
tran 0.5n 3u 0 0.5n
let m0 = abs(@n.xdut.xmcc.xv1.xmfp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmfp.nsg13_lv_nmos[vdss])
meas tran d0 min m0 from=1.6u to=3u
let m1 = abs(@n.xdut.xmcc.xv1.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmfn.nsg13_lv_nmos[vdss])
meas tran d1 min m1 from=1.6u to=3u
let m2 = abs(@n.xdut.xmcc.xv1.xmtfp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmtfp.nsg13_lv_nmos[vdss])
meas tran d2 min m2 from=1.6u to=3u
let m3 = abs(@n.xdut.xmcc.xv1.xmtfn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmtfn.nsg13_lv_nmos[vdss])
meas tran d3 min m3 from=1.6u to=3u
let m4 = abs(@n.xdut.xmcc.xv1.xmlzp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcc.xv1.xmlzp.nsg13_lv_pmos[vdss])
meas tran d4 min m4 from=1.6u to=3u
let m5 = abs(@n.xdut.xmcc.xv1.xmlzn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcc.xv1.xmlzn.nsg13_lv_pmos[vdss])
meas tran d5 min m5 from=1.6u to=3u
let m6 = abs(@n.xdut.xmcc.xv1.xmsa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmsa.nsg13_lv_nmos[vdss])
meas tran d6 min m6 from=1.6u to=3u
let m7 = abs(@n.xdut.xmcc.xv1.xmsb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmsb.nsg13_lv_nmos[vdss])
meas tran d7 min m7 from=1.6u to=3u
let m8 = abs(@n.xdut.xmcc.xv1.xmtsa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmtsa.nsg13_lv_nmos[vdss])
meas tran d8 min m8 from=1.6u to=3u
let m9 = abs(@n.xdut.xmcc.xv1.xmtsb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmtsb.nsg13_lv_nmos[vdss])
meas tran d9 min m9 from=1.6u to=3u
let m10 = abs(@n.xdut.xmcc.xv1.xmxa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmxa.nsg13_lv_nmos[vdss])
meas tran d10 min m10 from=1.6u to=3u
let m11 = abs(@n.xdut.xmcc.xv1.xmda.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmda.nsg13_lv_nmos[vdss])
meas tran d11 min m11 from=1.6u to=3u
let m12 = abs(@n.xdut.xmcc.xv1.xmxb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmxb.nsg13_lv_nmos[vdss])
meas tran d12 min m12 from=1.6u to=3u
let m13 = abs(@n.xdut.xmcc.xv1.xmdb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv1.xmdb.nsg13_lv_nmos[vdss])
meas tran d13 min m13 from=1.6u to=3u
let m14 = abs(@n.xdut.xmcc.xv1.xmlxp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcc.xv1.xmlxp.nsg13_lv_pmos[vdss])
meas tran d14 min m14 from=1.6u to=3u
let m15 = abs(@n.xdut.xmcc.xv2.xmfp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmfp.nsg13_lv_nmos[vdss])
meas tran d15 min m15 from=1.6u to=3u
let m16 = abs(@n.xdut.xmcc.xv2.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmfn.nsg13_lv_nmos[vdss])
meas tran d16 min m16 from=1.6u to=3u
let m17 = abs(@n.xdut.xmcc.xv2.xmtfp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmtfp.nsg13_lv_nmos[vdss])
meas tran d17 min m17 from=1.6u to=3u
let m18 = abs(@n.xdut.xmcc.xv2.xmtfn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmtfn.nsg13_lv_nmos[vdss])
meas tran d18 min m18 from=1.6u to=3u
let m19 = abs(@n.xdut.xmcc.xv2.xmlzp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcc.xv2.xmlzp.nsg13_lv_pmos[vdss])
meas tran d19 min m19 from=1.6u to=3u
let m20 = abs(@n.xdut.xmcc.xv2.xmlzn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcc.xv2.xmlzn.nsg13_lv_pmos[vdss])
meas tran d20 min m20 from=1.6u to=3u
let m21 = abs(@n.xdut.xmcc.xv2.xmsa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmsa.nsg13_lv_nmos[vdss])
meas tran d21 min m21 from=1.6u to=3u
let m22 = abs(@n.xdut.xmcc.xv2.xmsb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmsb.nsg13_lv_nmos[vdss])
meas tran d22 min m22 from=1.6u to=3u
let m23 = abs(@n.xdut.xmcc.xv2.xmtsa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmtsa.nsg13_lv_nmos[vdss])
meas tran d23 min m23 from=1.6u to=3u
let m24 = abs(@n.xdut.xmcc.xv2.xmtsb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmtsb.nsg13_lv_nmos[vdss])
meas tran d24 min m24 from=1.6u to=3u
let m25 = abs(@n.xdut.xmcc.xv2.xmxa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmxa.nsg13_lv_nmos[vdss])
meas tran d25 min m25 from=1.6u to=3u
let m26 = abs(@n.xdut.xmcc.xv2.xmda.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmda.nsg13_lv_nmos[vdss])
meas tran d26 min m26 from=1.6u to=3u
let m27 = abs(@n.xdut.xmcc.xv2.xmxb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmxb.nsg13_lv_nmos[vdss])
meas tran d27 min m27 from=1.6u to=3u
let m28 = abs(@n.xdut.xmcc.xv2.xmdb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcc.xv2.xmdb.nsg13_lv_nmos[vdss])
meas tran d28 min m28 from=1.6u to=3u
let m29 = abs(@n.xdut.xmcc.xv2.xmlxp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcc.xv2.xmlxp.nsg13_lv_pmos[vdss])
meas tran d29 min m29 from=1.6u to=3u
let least = d0
if d1 < least
  let least = d1
end
if d2 < least
  let least = d2
end
if d3 < least
  let least = d3
end
if d4 < least
  let least = d4
end
if d5 < least
  let least = d5
end
if d6 < least
  let least = d6
end
if d7 < least
  let least = d7
end
if d8 < least
  let least = d8
end
if d9 < least
  let least = d9
end
if d10 < least
  let least = d10
end
if d11 < least
  let least = d11
end
if d12 < least
  let least = d12
end
if d13 < least
  let least = d13
end
if d14 < least
  let least = d14
end
if d15 < least
  let least = d15
end
if d16 < least
  let least = d16
end
if d17 < least
  let least = d17
end
if d18 < least
  let least = d18
end
if d19 < least
  let least = d19
end
if d20 < least
  let least = d20
end
if d21 < least
  let least = d21
end
if d22 < least
  let least = d22
end
if d23 < least
  let least = d23
end
if d24 < least
  let least = d24
end
if d25 < least
  let least = d25
end
if d26 < least
  let least = d26
end
if d27 < least
  let least = d27
end
if d28 < least
  let least = d28
end
if d29 < least
  let least = d29
end
let margin_mv = least*1e3
print margin_mv
.endc
.end

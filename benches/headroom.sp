receive shaper vdta headroom at full scale
.include spice/tia.sp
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
* the bench fills in every transistor of the mcc but those with drain and source on one net; the runs that
* level the drive leave the lists empty and a longer time step in place of this one
set nmos = ( )
set pmos = ( )
foreach dev $nmos
  save @n.xdut.xmcc.{$dev}.nsg13_lv_nmos[vds] @n.xdut.xmcc.{$dev}.nsg13_lv_nmos[vdss]
end
foreach dev $pmos
  save @n.xdut.xmcc.{$dev}.nsg13_lv_pmos[vds] @n.xdut.xmcc.{$dev}.nsg13_lv_pmos[vdss]
end
save v(out)
tran 0.5n 3u 0 0.5n
set wr_vecnames
set wr_singlescale
wrdata out.txt v(out)

* least vds - vdsat of each device after the start-up of the tone
foreach dev $nmos
  let margin = @n.xdut.xmcc.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xmcc.{$dev}.nsg13_lv_nmos[vdss]
  meas tran worst min margin from=1.6u to=3u
  let worst_mv = worst*1e3
  echo "margin_mv $dev $&worst_mv"
end
foreach dev $pmos
  let margin = abs(@n.xdut.xmcc.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcc.{$dev}.nsg13_lv_pmos[vdss])
  meas tran worst min margin from=1.6u to=3u
  let worst_mv = worst*1e3
  echo "margin_mv $dev $&worst_mv"
end
.endc
.end

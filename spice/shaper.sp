.subckt shaper IN OUT CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* references
xbias VDD VSS NB PB bias
xvref VDD VSS REF vref

* front end, its feedback tap tied to the output
xtia IN TIA TIA REF NB PB VDD VSS tia

* primary drive through cin, so that the drive current goes as s v(tia) ahead of every nonlinear stage
* 417 ohm outside the tia loop keeps the series cin and cp off the opamp's output, which lost 20 degrees to them
* the bottom plates (MINUS) face the drive, which is the low-impedance side
xriso TIA DRIVE VSS rppd w=2u l=2.95u
xcina PORT1 DRIVE cap_cmim w=52.9u l=52.9u
xcinb PORT1 DRIVE cap_cmim w=52.9u l=52.9u

* primary tank: cp and cin make its 12 pF, legs of 5.3 kohm to 0.65 vdd damp it
* the legs sit at the level the gyrator holds PORT1 at, so they carry no dc into the port
xcp PORT1 VSS cap_cmim w=48.9u l=48.9u
xrpu VDD PORT1 VSS rppd w=2u l=63.23u
xrpd PORT1 VSS VSS rppd w=2u l=117.66u

* secondary tank: cs tunes it below the primary, and 21.7 kohm legs to 0.35 vdd damp it three times less
* with that tuning and damping the trim tones level close to the centre of the band at every corner
xcsa PORT2 VSS cap_cmim w=60.5u l=60.5u
xcsb PORT2 VSS cap_cmim w=60.5u l=60.5u
xrsu VDD PORT2 VSS rppd w=1u l=240.7u
xrsd PORT2 VSS VSS rppd w=1u l=129.5u

* synthetic transformer and its trim
* the mcc takes its gate lines through the line filters
xlines NB PB PL STX STD VPT NB_FILTERED PB_FILTERED PL_FILTERED STX_FILTERED STD_FILTERED VPT_FILTERED VDD VSS lines
xmcc PORT1 PORT2 VPT_FILTERED STD_FILTERED STX_FILTERED PL_FILTERED NB_FILTERED PB_FILTERED VDD VSS CN1 CN2 CPL mcc
xdac CODE4 CODE3 CODE2 CODE1 CODE0 VPT STD STX PL NB PB VDD VSS dac

* output
xbuf PORT2 OUT NB VDD VSS buffer

* wire loads
cwtia TIA VSS 30f
cwp1 PORT1 VSS 30f
cwp2 PORT2 VSS 30f
cwnb NB VSS 100f
cwpb PB VSS 100f
cwref REF VSS 50f
.ends shaper

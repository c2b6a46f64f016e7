.subckt shaper IN OUT CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* references
xbias VDD VSS NB PB bias
xvref VDD VSS REF vref

* front end, its feedback tap tied to the output
xtia IN TIA TIA REF NB PB VDD VSS tia

* primary drive through cin, so that the drive current goes as s v(tia) ahead of every nonlinear stage
* 250 ohm outside the tia loop keeps the series cin and cp off the opamp's output, which lost 20 degrees to them
* the bottom plates (MINUS) face the drive, which is the low-impedance side
xriso TIA DRIVE VSS rppd w=2u l=1.7u
xcina PORT1 DRIVE cap_cmim w=68.3u l=68.3u
xcinb PORT1 DRIVE cap_cmim w=68.3u l=68.3u

* primary tank: cp and cin make its 20 pF, legs of 3.2 kohm to 0.65 vdd damp it (Q_p near 2)
* the legs sit at the level the gyrator holds PORT1 at, so they carry no dc into the port
xcp PORT1 VSS cap_cmim w=63.2u l=63.2u
xrpu VDD PORT1 VSS rppd w=2u l=37.83u
xrpd PORT1 VSS VSS rppd w=2u l=70.49u

* secondary tank: cs tuned below the primary and 13 kohm legs to 0.35 vdd
* the tuning and the unequal damping make the response geometrically symmetric for any rc
xcsa PORT2 VSS cap_cmim w=63.9u l=63.9u
xcsb PORT2 VSS cap_cmim w=63.9u l=63.9u
xcsc PORT2 VSS cap_cmim w=63.9u l=63.9u
xrsu VDD PORT2 VSS rppd w=1u l=144.3u
xrsd PORT2 VSS VSS rppd w=1u l=77.57u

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

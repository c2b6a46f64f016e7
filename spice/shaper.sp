.subckt shaper IN OUT CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* references
xbias VDD VSS NB PB bias
xvref VDD VSS REF vref

* front end, its feedback tap tied to the output
xtia IN TIA TIA REF NB PB VDD VSS tia

* primary tank: Rp sets Q_p = 2.5 against Cp
xrp TIA PORT1 VSS rppd w=2u l=30.5u
xcp PORT1 VSS cap_cmim w=115.5u l=115.5u

* secondary tank: Cs with 16 kOhm to 0.35 VDD as its damping, made as rail legs like the coupling resistor
xcs PORT2 VSS cap_cmim w=81.6u l=81.6u
xrsu VDD PORT2 VSS rppd w=1u l=175.8u
xrsd PORT2 VSS VSS rppd w=1u l=94.7u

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

.subckt mcc PORT1 PORT2 VPT STD STX PL NB PB VDD VSS CN1 CN2 CPL

* primary: gmF1 1.48 mS, gmS1 0.26 mS at tt's code, tails 2.5x the peak signal current
xv1 CPL CN1 PORT1 CPL CN1 VDD VPT STD STX PL NB PB VDD VSS vdta
+ wf=86u lf=0.8u ntf=25 nlf=25 wdf=2.7u rdf=0.5u ws=40u nts=15 rds=0.6u wst=150u nlx=15

* secondary: gmF2 0.50 mS, gmS2 0.092 mS at tt's code
* gmF2 tails at about 132 uA at tt: ZP2 takes one side of the pair alone, and its second harmonic follows the modulation
* x-2 goes to VDD as on the primary, and the secondary is damped by its legs in the shaper
xv2 CPL CN2 PORT2 CPL CN2 VDD VPT STD STX PL NB PB VDD VSS vdta
+ wf=35u lf=0.8u ntf=14 nlf=14 wdf=2u rdf=5.5u ws=40u nts=8 rds=6.4u wst=80u nlx=8

* tau = C1/gmS1 = C2/gmS2, about 1.3/w0 at tt's code
* both are arrays of one unit, because a single MIM may not exceed 5625 um2
xc1a CN1 VSS cap_cmim w=37.4u l=37.4u
xc1b CN1 VSS cap_cmim w=37.4u l=37.4u
xc1c CN1 VSS cap_cmim w=37.4u l=37.4u
xc1d CN1 VSS cap_cmim w=37.4u l=37.4u
xc1e CN1 VSS cap_cmim w=37.4u l=37.4u
xc2a CN2 VSS cap_cmim w=37.4u l=37.4u
xc2b CN2 VSS cap_cmim w=37.4u l=37.4u

* coupling resistor as its thevenin equivalent: 1.3 kOhm at 0.72 VDD
* more coupling would widen the band at slow, but the legs alone set the coupling node's pole (pole_ratio)
xrup VDD CPL VSS rppd w=4u l=27.59u
xrdn CPL VSS VSS rppd w=4u l=71.38u

.ends mcc

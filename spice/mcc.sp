.subckt mcc PORT1 PORT2 VPT STD STX PL NB PB VDD VSS CN1 CN2 CPL

* primary: gmF devices at 0.5u and half the degeneration, so gmF1 rises about 1.5 times at the same tail current
* and k rises with it; tails 2.5x the peak signal current
xv1 CPL CN1 PORT1 CPL CN1 VDD VPT STD STX PL NB PB VDD VSS vdta
+ wf=120u lf=0.5u ntf=25 nlf=25 wdf=5.4u rdf=0.5u ws=40u nts=15 rds=0.6u wst=150u lst=2u nlx=15

* secondary: gmF2 raised as gmF1
* gmF2 tails at about 132 uA at tt: ZP2 takes one side of the pair alone, and its second harmonic follows the modulation
* x-2 goes to VDD as on the primary, and the secondary is damped by its legs in the shaper
xv2 CPL CN2 PORT2 CPL CN2 VDD VPT STD STX PL NB PB VDD VSS vdta
+ wf=49u lf=0.5u ntf=14 nlf=14 wdf=2u rdf=3.7u ws=40u nts=8 rds=6.4u wst=80u lst=2u nlx=8

* w0 C1/gmS1 is about 1.6 and w0 C2/gmS2 about 1.85 at tt's code (port over c-node swing in the thd bench)
* both are arrays of one unit, because a single MIM may not exceed 5625 um2
xc1a CN1 VSS cap_cmim w=41u l=41u
xc1b CN1 VSS cap_cmim w=41u l=41u
xc1c CN1 VSS cap_cmim w=41u l=41u
xc1d CN1 VSS cap_cmim w=41u l=41u
xc1e CN1 VSS cap_cmim w=41u l=41u
xc2a CN2 VSS cap_cmim w=41u l=41u
xc2b CN2 VSS cap_cmim w=41u l=41u

* coupling resistor as its thevenin equivalent: 1.24 kOhm at 0.72 VDD
* the legs alone set the coupling node's pole (pole_ratio); 1.3 kOhm left it at 9.76 at slow once the trim law
* placed slow's own centre at 5.07 MHz, and 5% more conductance costs about 1.5% of bandwidth
xrup VDD CPL VSS rppd w=4u l=26.21u
xrdn CPL VSS VSS rppd w=4u l=67.81u

.ends mcc

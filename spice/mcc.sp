.subckt mcc PORT1 PORT2 VPT STD STX PL NB PB VDD VSS

* primary: gmF1 1.45 mS, gmS1 0.314 mS at the typical code, tails 2.5x the peak signal current
xv1 CPL CN1 PORT1 CPL CN1 VDD VPT STD STX PL NB PB VDD VSS vdta
+ wf=86u lf=0.8u ntf=25 nlf=47 ll=2u rdf=0.3u ws=40u nts=15 rds=0.6u wst=225u lst=2u nlx=30 llx=2u

* secondary scaled to 0.6 of its first admittance level (C2, Cs, gmF2, gmS2) to raise PORT2 over PORT1: gmF2 0.26 mS, gmS2 76 uS
* x-2 on PORT2 damps the secondary with gmS2, so Q_s = Cs/C2 whatever the trim code
xv2 CPL CN2 PORT2 CPL CN2 PORT2 VPT STD STX PL NB PB VDD VSS vdta
+ wf=21u lf=0.8u ntf=6 nlf=11 ll=2u rdf=7.5u ws=24u nts=5 rds=10.7u wst=75u lst=2u nlx=10 llx=2u

* tau = C1/gmS1 = C2/gmS2 = 1/w0
xc1 CN1 VSS cap_cmim w=81.6u l=81.6u
xc2 CN2 VSS cap_cmim w=40u l=40u

* coupling resistor as its thevenin equivalent: 1.3 kOhm at 0.66 VDD
* the coupling node sits below the ports' 0.72 VDD so that the x+ loads keep their vdsat at the slow corner's c-node peaks
xrup VDD CPL VSS rppd w=4u l=29.9u
xrdn CPL VSS VSS rppd w=4u l=58.0u

* wire loads
cwcpl CPL VSS 30f
cwcn1 CN1 VSS 20f
cwcn2 CN2 VSS 20f
.ends mcc

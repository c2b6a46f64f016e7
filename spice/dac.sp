.subckt dac CODE4 CODE3 CODE2 CODE1 CODE0 VPT STD STX PL NB PB VDD VSS

* code inverters: a high bit pulls its switch gate low
xin0 g0 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip0 g0 CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xin1 g1 CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip1 g1 CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xin2 g2 CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip2 g2 CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xin3 g3 CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip3 g3 CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xin4 g4 CODE4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip4 g4 CODE4 VDD VDD sg13_lv_pmos w=1u l=0.13u

* binary cells of 1u/1u unit fingers on PB, base of 6 units always on
xcb sb PB VDD VDD sg13_lv_pmos w=6u l=1u ng=6
xc0 s0 PB VDD VDD sg13_lv_pmos w=1u l=1u ng=1
xc1 s1 PB VDD VDD sg13_lv_pmos w=2u l=1u ng=2
xc2 s2 PB VDD VDD sg13_lv_pmos w=4u l=1u ng=4
xc3 s3 PB VDD VDD sg13_lv_pmos w=8u l=1u ng=8
xc4 s4 PB VDD VDD sg13_lv_pmos w=16u l=1u ng=16
xsb STX VSS sb VDD sg13_lv_pmos w=4u l=0.13u
xs0 STX g0 s0 VDD sg13_lv_pmos w=4u l=0.13u
xs1 STX g1 s1 VDD sg13_lv_pmos w=4u l=0.13u
xs2 STX g2 s2 VDD sg13_lv_pmos w=4u l=0.13u
xs3 STX g3 s3 VDD sg13_lv_pmos w=4u l=0.13u
xs4 STX g4 s4 VDD sg13_lv_pmos w=4u l=0.13u

* steering replica: the diode carries I_DAC of the 68 uA tail, so STX - STD sets the steered fraction
xrx STX STX sr VSS sg13_lv_nmos w=60u l=2u ng=12
xrd VDD STD sr VSS sg13_lv_nmos w=60u l=2u ng=12
xrt sr NB VSS VSS sg13_lv_nmos w=13.6u l=1u ng=7 $ 68 uA, which puts the fast corner's equal-level point on a code

* load replica: a 30 uA half circuit steered as in the vdta, its x current sets PL
xlt sl NB VSS VSS sg13_lv_nmos w=6u l=1u ng=3
xlx PL STX sl VSS sg13_lv_nmos w=30u l=2u ng=6
xld VDD STD sl VSS sg13_lv_nmos w=30u l=2u ng=6
xlp PL PL VDD VDD sg13_lv_pmos w=24u l=1u ng=3

* steering line at 0.835 VDD
* the steering line sits high for the gmS pair devices, whose drains must clear the ports' peaks at slow
xstu VDD STD VSS rppd w=0.5u l=45.7u
xstd STD VSS VSS rppd w=0.5u l=231.2u

* port reference from a replica of the gmF device on ZP, pole near 70 kHz on its 45 pF
* VS sits one gmF Vgs under the coupling node's level and VPT takes 0.22 of it, so the ports rise where
* the threshold falls and the gmF device on ZP keeps its room at ff, 85 C, 1.32 V
xgu VDD G73 VSS rppd w=0.5u l=124u
xgd G73 VSS VSS rppd w=0.5u l=336u
xvf VDD G73 VS VSS sg13_lv_nmos w=7.5u l=0.5u $ about 2.5 uA/um, near the gmF devices' density
xvs VS NB VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xpa VDD VPT VSS rppd w=0.5u l=168.4u
xpb VPT VS VSS rppd w=0.5u l=442u
xpc VPT VSS VSS rppd w=0.5u l=447.5u
xcstd STD VSS cap_cmim w=60u l=60u
* 45 pF on VPT as six 70.7 um units, because one MIM may hold at most 5625 um2
xcvpt1 VPT VSS cap_cmim w=70.7u l=70.7u
xcvpt2 VPT VSS cap_cmim w=70.7u l=70.7u
xcvpt3 VPT VSS cap_cmim w=70.7u l=70.7u
xcvpt4 VPT VSS cap_cmim w=70.7u l=70.7u
xcvpt5 VPT VSS cap_cmim w=70.7u l=70.7u
xcvpt6 VPT VSS cap_cmim w=70.7u l=70.7u

* wire loads
cwstx STX VSS 50f
cwpl PL VSS 50f
cwsr sr VSS 10f
cwsl sl VSS 10f
cwvs VS VSS 10f
cwg73 G73 VSS 10f
.ends dac

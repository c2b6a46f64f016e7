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

* steering replica: the diode carries I_DAC of the 70 uA tail, so STX - STD sets the steered fraction
xrx STX STX sr VSS sg13_lv_nmos w=60u l=1u ng=12
xrd VDD STD sr VSS sg13_lv_nmos w=60u l=1u ng=12
xrt sr NB VSS VSS sg13_lv_nmos w=14u l=1u ng=7

* load replica: a 30 uA half circuit steered as in the vdta, its x current sets PL
xlt sl NB VSS VSS sg13_lv_nmos w=6u l=1u ng=3
xlx PL STX sl VSS sg13_lv_nmos w=30u l=1u ng=6
xld VDD STD sl VSS sg13_lv_nmos w=30u l=1u ng=6
xlp PL PL VDD VDD sg13_lv_pmos w=24u l=1u ng=3

* steering line at 0.815 VDD and port reference at 0.65 VDD
* the steering line sits high for the gmS2 pair device, whose drain must clear PORT2's peak at slow
* the port reference feeds the gmS pairs directly, so its pole sits near 100 kHz
xstu VDD STD VSS rppd w=0.5u l=51.2u
xstm STD VPT VSS rppd w=0.5u l=45.7u
xstd VPT VSS VSS rppd w=0.5u l=180u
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
.ends dac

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

* unit line: one PB finger into 130 unit fingers, about 0.08 uA each
* 130 rather than a round count keeps the slow trim point inside fc_trim; 134 put the fast corner's operating point at code 28 into the transient fallback
* the units are 4 um long because in weak inversion a 1u/1u finger mismatches by about 10%
xpf NU PB VDD VDD sg13_lv_pmos w=8u l=1u
xnd NU NU VSS VSS sg13_lv_nmos w=16u l=4u ng=4 $ large, so the copy adds under 1% of mismatch
xuf PU NU VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xud PU PU VDD VDD sg13_lv_pmos w=130u l=4u ng=130

* numerator dac into the divider's diode: base of 22 units, then 1, 2, 4, 8, 16
xcb sb PU VDD VDD sg13_lv_pmos w=22u l=4u ng=22
xc0 s0 PU VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xc1 s1 PU VDD VDD sg13_lv_pmos w=2u l=4u ng=2
xc2 s2 PU VDD VDD sg13_lv_pmos w=4u l=4u ng=4
xc3 s3 PU VDD VDD sg13_lv_pmos w=8u l=4u ng=8
xc4 s4 PU VDD VDD sg13_lv_pmos w=16u l=4u ng=16
xsb GA VSS sb VDD sg13_lv_pmos w=1u l=0.5u $ always on, matches the switches' drop
xs0 GA g0 s0 VDD sg13_lv_pmos w=1u l=0.5u
xs1 GA g1 s1 VDD sg13_lv_pmos w=1u l=0.5u
xs2 GA g2 s2 VDD sg13_lv_pmos w=1u l=0.5u
xs3 GA g3 s3 VDD sg13_lv_pmos w=1u l=0.5u
xs4 GA g4 s4 VDD sg13_lv_pmos w=1u l=0.5u

* denominator dac into the divider's tail, five units a code step
xd0 t0 PU VDD VDD sg13_lv_pmos w=5u l=4u ng=5
xd1 t1 PU VDD VDD sg13_lv_pmos w=10u l=4u ng=10
xd2 t2 PU VDD VDD sg13_lv_pmos w=20u l=4u ng=20
xd3 t3 PU VDD VDD sg13_lv_pmos w=40u l=4u ng=40
xd4 t4 PU VDD VDD sg13_lv_pmos w=80u l=4u ng=80
xt0 CA g0 t0 VDD sg13_lv_pmos w=1u l=0.5u
xt1 CA g1 t1 VDD sg13_lv_pmos w=1u l=0.5u
xt2 CA g2 t2 VDD sg13_lv_pmos w=1u l=0.5u
xt3 CA g3 t3 VDD sg13_lv_pmos w=1u l=0.5u
xt4 CA g4 t4 VDD sg13_lv_pmos w=1u l=0.5u

* weak-inversion divider
* pair A splits its tail, 216 units less the denominator dac, so that its diode carries the numerator dac.
* pair B sees the same gate step on its own tail of one PB finger and passes I_B (22 + code) / (216 - 5 code).
* that fraction keeps the centre's step near 2% from fast to slow, where a linear fraction gave 4.7% at the
* fast code. near its pole the fraction goes as the 2.8th power of the tail's units, so the tail is made of
* units too, and only I_B from PB over the replica's tail from NB carries the bias lines' ratio.
* that ratio falls with the supply and offsets the rise of the gmS pairs' current with it.
* the reference gates sit on PU, one Vsg under VDD like B's output BO, so xaa and xba keep equal drain
* voltages at every supply; from a fraction of VDD the split of B rose 11% from 1.08 to 1.32 V
xaa GA GA CA VSS sg13_lv_nmos w=320u l=1u ng=64 $ inversion coefficient near 0.1 at 20 uA
xab VDD PU CA VSS sg13_lv_nmos w=320u l=1u ng=64
xct NT PU VDD VDD sg13_lv_pmos w=108u l=4u ng=108 $ half the tail's 216 units
xnt NT NT VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xat CA NT VSS VSS sg13_lv_nmos w=32u l=4u ng=8 $ twice xnt
xba BO GA CB VSS sg13_lv_nmos w=320u l=1u ng=64
xbb VDD PU CB VSS sg13_lv_nmos w=320u l=1u ng=64
xpb NL PB VDD VDD sg13_lv_pmos w=8u l=1u
xnl NL NL VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xbt CB NL VSS VSS sg13_lv_nmos w=16u l=4u ng=4

* B's output, 3.5 times into the steering replica, 4 um long for matching
xmd BO BO VDD VDD sg13_lv_pmos w=64u l=4u ng=4
xmo STX BO VDD VDD sg13_lv_pmos w=224u l=4u ng=14

* steering replica at the quads' density, 1 uA/um: STX - STD passes the divider's output of 30 uA
xrx STX STX sr VSS sg13_lv_nmos w=30u l=2u ng=6
xrd VDD STD sr VSS sg13_lv_nmos w=30u l=2u ng=6
xrt sr NB VSS VSS sg13_lv_nmos w=6u l=1u ng=3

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
cwga GA VSS 20f
cwca CA VSS 20f
cwcb CB VSS 20f
cwbo BO VSS 20f
cwpu PU VSS 20f
cwsl sl VSS 10f
cwvs VS VSS 10f
cwg73 G73 VSS 10f
.ends dac

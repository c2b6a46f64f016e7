.subckt opamp INP INN OUT NB PB VDD VSS
* pb is not used in this cell

* input stage
* the loop gain at 5 MHz sets the tia's tilt between the trim tones, so the pair runs at twice the current it needed with RF at 40 kohm
xtail tail NB VSS VSS sg13_lv_nmos w=64u l=1u ng=32 $ 290 uA at tt
xinn d1 INN tail VSS sg13_lv_nmos w=64u l=0.4u ng=8 $ about 2.6 mS at tt, sets the noise
xinp n1 INP tail VSS sg13_lv_nmos w=64u l=0.4u ng=8
xld d1 d1 VDD VDD sg13_lv_pmos w=96u l=0.8u ng=16 $ low gm/id to keep its noise below the pair, vsg limited by the pair headroom at slow
xlo n1 d1 VDD VDD sg13_lv_pmos w=112u l=0.8u ng=16 $ wider than xld to cancel the systematic offset from its lower vsd

* output stage
xout OUT n1 VDD VDD sg13_lv_pmos w=640u l=0.2u ng=64 $ near weak inversion at the 190 uA peak so that it stays out of triode 90 mV below vdd at slow
xsink OUT NB VSS VSS sg13_lv_nmos w=34u l=1u ng=17 $ 170 uA at tt, 120 uA at slow against a 62 uA load peak

* compensation
xrz n1 mid VSS rppd w=2u l=2u $ about 1/gm of xout
xcc mid OUT cap_cmim w=7u l=7u

* wire load
ctail tail VSS 10f
cd1 d1 VSS 10f
cn1 n1 VSS 15f
cmid mid VSS 5f
.ends opamp

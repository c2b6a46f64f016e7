.subckt opamp INP INN OUT NB PB VDD VSS

* input stage
* the loop gain at 5 MHz sets the tia's tilt between the trim tones, so the pair runs at twice the current it needed with RF at 40 kohm
xtail tail nb_tail VSS VSS sg13_lv_nmos w=62u l=1u ng=31 $ 300 uA at tt
xinn d1 INN tail VSS sg13_lv_nmos w=64u l=0.4u ng=8 $ about 2.5 mS at tt, sets the noise
xinp n1 INP tail VSS sg13_lv_nmos w=64u l=0.4u ng=8
xld d1 d1 VDD VDD sg13_lv_pmos w=96u l=0.8u ng=16 $ low gm/id to keep its noise below the pair, vsg limited by the pair headroom at slow
xlo n1 d1 VDD VDD sg13_lv_pmos w=112u l=0.8u ng=16 $ wider than xld to cancel the systematic offset from its lower vsd

* tail bias filter
* unfiltered, the noise that NB carries into the tail gave the bias core 0.27 pA/rtHz at the input at tt.
* 205 kohm and 2 pF take it out above 0.4 MHz.
xrnb NB nb_tail VSS rppd w=0.5u l=400u
xcnb nb_tail VSS cap_cmim w=36u l=36u

* output stage, class AB
* xcab carries n1 to the sink's gate, so both devices push the load. at equal gm/id their second harmonics cancel.
xout OUT n1 VDD VDD sg13_lv_pmos w=80u l=0.2u ng=8 $ gm/id near 14 at 175 uA, matched to the sink
xsink OUT ng VSS VSS sg13_lv_nmos w=60u l=0.5u ng=30 $ 15 times xnd: 178 uA at tt, gm/id near 15
xcab ng n1 cap_cmim w=36u l=36u $ 2 pF, 0.83 of the n1 swing reaches ng
xrab nd ng VSS rppd w=0.5u l=400u $ 205 kohm, high-pass near 0.35 MHz with xcab
xpd nd PB VDD VDD sg13_lv_pmos w=8u l=1u $ 10 uA at tt
xnd nd nd VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* compensation
xrz n1 mid VSS rppd w=2u l=2u $ about 1/gm of xout
xcc mid OUT cap_cmim w=7u l=7u

* wire load
ctail tail VSS 10f
cd1 d1 VSS 10f
cn1 n1 VSS 15f
cmid mid VSS 5f
cng ng VSS 10f
cnd nd VSS 5f
.ends opamp

.subckt buffer IN OUT NB VDD VSS
* the replica loop closes here, so that a testbench can open it between AMP and BIAS
xstage IN OUT NB bias bias VDD VSS buffer_stage
.ends buffer

.subckt buffer_stage IN OUT NB AMP BIAS VDD VSS
* ac coupling
* bottom plate (MINUS) faces IN, where its substrate parasitic only adds to the 10 pF already there
xcc gate IN cap_cmim w=45u l=45u
* 400k with the 3 pF puts the high-pass near 125 kHz and keeps its noise at the gate near 2 nV/rtHz
xrg BIAS gate VSS rppd w=0.5u l=770u

* bias filter
* 200k and 4 pF take out the bias line noise (7.5 nV/rtHz at OUT without them) and keep OUT off the shared NB line
xrnb NB nb_filtered VSS rppd w=0.5u l=385u
xcnb nb_filtered VSS cap_cmim w=52u l=52u

* follower and sink
* isolated p-well, body tied to source: no body effect, so the gate stays below VDD at ss/1.08 V/0 C
* l=1u lowers the Id(Vds) curvature that sets HD2, w=44u keeps Vgs at 0.44 V at ss/0 C
xmf VDD gate OUT OUT sg13_lv_nmos w=44u l=1u ng=22
* l=2u: its Id(Vds) curvature partly cancels the follower one, 145 uA at tt holds THD under 0.1%
xms OUT nb_filtered VSS VSS sg13_lv_nmos w=44u l=2u ng=22

* replica
* one finger of each device above (1/22), same terminal voltages, isolated p-well as xmf
xmr VDD BIAS replica replica sg13_lv_nmos w=2u l=1u
xmrs replica nb_filtered VSS VSS sg13_lv_nmos w=2u l=2u

* half-supply divider
* the extra tap at 0.7 VDD biases the cascodes
xrd1 VDD cascode VSS rppd w=0.5u l=346.3u
xrd2 cascode mid VSS rppd w=0.5u l=231u
xrd3 mid VSS VSS rppd w=0.5u l=577u

* error amplifier
* pair and cascodes share one isolated p-well tied to tail, for input headroom at 1.08 V
xm1 pair1 mid tail tail sg13_lv_nmos w=20u l=2u ng=4
xm2 pair2 replica tail tail sg13_lv_nmos w=20u l=2u ng=4
* cascodes hold both pair drains at one voltage, because the pair's low intrinsic gain turned the drain mismatch into 6 to 12 mV offset
xmc1 mirror cascode pair1 tail sg13_lv_nmos w=20u l=1u ng=4
xmc2 AMP cascode pair2 tail sg13_lv_nmos w=20u l=1u ng=4
* wide and long for a small Vdsat, because AMP rises to 0.1 V below VDD at ss/1.08 V/0 C
xm3 mirror mirror VDD VDD sg13_lv_pmos w=16u l=3u ng=4
xm4 AMP mirror VDD VDD sg13_lv_pmos w=16u l=3u ng=4
xmt tail nb_filtered VSS VSS sg13_lv_nmos w=2u l=2u
* dominant pole of the replica loop
xcb AMP VSS cap_cmim w=40u l=40u

* wire loads
cw1 gate VSS 10f $ wire load
cw2 AMP VSS 10f $ wire load
cw3 replica VSS 5f $ wire load
cw4 mid VSS 5f $ wire load
cw5 cascode VSS 5f $ wire load
cw6 tail VSS 5f $ wire load
cw7 pair1 VSS 5f $ wire load
cw8 pair2 VSS 5f $ wire load
cw9 mirror VSS 5f $ wire load
cw10 nb_filtered VSS 10f $ wire load
.ends buffer_stage

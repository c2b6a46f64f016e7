Design review
=============

The plan was reviewed by hand analysis before any circuit was drawn, and every finding below was worked into it. A second reading of the plan and the specification added the last three lines. No limit was eased. The first whole circuit and its repairs had a review of their own, in the second table, the model and the yield run the third, the built circuit the fourth, and the distortion plan the last.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The C nodes swing V_port / (w0 tau). With w0 tau near 0.5 the X2 node swung about 275 mV at tt and more at slow, leaving the X+2 load and the gmF2 tail without headroom.
     - high
     - tau = 1/w0 at the typical code: C1 10 pF, gmS1 0.314 mS, C2 4 pF, gmS2 0.126 mS, with gmF1 1.45 mS and gmF2 0.44 mS.
     - headroom row at the slow corner's own code (least Vds - Vdsat over a full-scale transient), thd row
   * - 2
     - VDTA2's tails had to carry their peak signal current at about 95% modulation, so THD was several percent.
     - high
     - Every tail carries at least 2.5 times its side's peak signal current. In an operating point of the shaper at tt and code 11 (a .op on the netlists of the sign-off run of 2026-12-24 15:21 UTC, mcc extracted), VDTA1's gmF tails carry 239 uA a side (478 uA) and its gmS tails 138 uA a side (277 uA), and VDTA2's 132 and 75 uA a side (264 and 149 uA).
     - thd row at every corner
   * - 3
     - With the DAC setting the gmS tail current, f0 went as I^0.3, so code 31 could not reach the slow corner and the steps at fast were 2.6 to 4%.
     - high
     - The gmS pairs run at a fixed bias and a steering quad passes the fraction I_DAC / I_REF to the X outputs, so gmS is proportional to I_DAC.
     - fc_trim at the three corners, trim_span, the codes bench
   * - 4
     - A target outside the DAC's range ended the search at code 0 or 31 with no error.
     - medium
     - The search stops with an error naming the end it reached when the difference has one sign at both ends.
     - tests/test_trim.py (maps that never cross, at each end); the trim bench then gives no value, so fc_trim fails
   * - 5
     - The 7.5 MHz tilt pole left the trimmed centre 0.5 to 1.4% low across the corners.
     - medium
     - Centre the tilt on the slow and fast offsets. In the built circuit the RF CF pole moves the trim point by under 0.3% and the coupling resistor sets it instead (notes/design-failures.md).
     - fc_trim at slow and fast
   * - 6
     - At slow the TIA swings 424 mVpp for full scale and its output PMOS has about 90 mV left at the peak.
     - medium
     - The output device is sized for a low Vdsat at the slow corner's peak current.
     - thd row at slow; the TIA's least Vsd is reported by its block bench
   * - 7
     - The filter noise budget omitted the gmS loads and the steering devices, which alone reach about 3.6 pA/rtHz input-referred.
     - high
     - RF raised from 20 to 80 kOhm with CF cut in proportion, so the filter refers to the input through 12 dB more gain, and the gate lines NB, PB, PL, STX, STD and VPT filtered at about 62 kHz before the mcc. The built circuit measures 2.88 pA/rtHz at tt, 2.34 at slow and 3.76 at fast on the extracted core.
     - noise row; the table by block from make noise-table
   * - 8
     - At 1.08 V, ss, 0 C an NMOS follower needs its gate above VDD to hold OUT at 0.5 VDD, and no AC figure would show OUT settling low.
     - high
     - Follower and replica with body tied to source (isolated p-well) near weak inversion, and a replica loop with cascodes. The function bench prints OUT's DC level.
     - out_dc row of signoff/shaper.toml (0.5 VDD within 50 mV at every corner)
   * - 9
     - The trim budget has no term for the tester's relative level error between the two tones; 0.1 dB moves the trimmed centre by about 0.6%.
     - medium
     - The procedure must state equal input currents at both tones and a calibrated relative level error, readout included, of 0.05 dB or less, and the trim budget and Monte Carlo must carry it. Not built yet: the datasheet and the model are still to come.
     - listed on signoff/pending (datasheet, yield)

Checked in the same review and found to close: transimpedance, supply current, the coupling-node pole, the bandwidth over the corners in the ideal model and the CPU time of a sign-off run.

Review of the first cut
-----------------------

The first whole circuit was read as netlists and run results: its sign-off run, a .noise run with per-device contributions, a full-scale transient with the harmonics at each internal node, and the AC, noise and THD benches at crossings of MOS and passive corners. Each finding was checked against the ideal port equations before it was taken into the design. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - Noise of 9.7 pA/rtHz at tt and 11.8 at fast. The bias core gave half of the output noise power and the dac's load replica a fifth, because the gate lines reached the tails, loads and steering gates with 2 pF on them and mirror ratios up to 25.
     - high
     - The cell lines filters NB, PB, PL, STX, STD and VPT before the mcc with 320 kOhm of rppd and 8 pF of cmim each, pole near 62 kHz. The bias core and the dac now give 0.15 and 0.02 pA/rtHz at tt.
     - noise row at every corner; the table by block of make noise-table; startup row (the filtered lines settle within 10 us)
   * - 11
     - With clean lines the filter core alone still gave about 4.9 pA/rtHz at tt and 6.1 at fast. A higher steered fraction does not help, because the X load carries the same current for a given gmS whatever the fraction is.
     - high
     - RF is 80 kOhm with CF at 0.28 pF (the same RF CF pole), so every contribution after the TIA is halved at the input. The opamp's input stage runs 290 uA, which holds the loop gain at 5 MHz. Noise is 2.88, 2.34 and 3.76 pA/rtHz at tt, slow and fast, with the mcc at 3.53 of the 3.76 at fast.
     - noise row; stability_element row (the TIA loop with a 3, 5 and 8 pF element at every corner)
   * - 12
     - Bandwidth of 2.39 MHz at slow. Both tanks are damped by resistors, so their Q follows R and C once the trim fixes the centre, and the ports' own conductance adds a share that follows the MOS corner.
     - high
     - Damping the secondary with X-2 of VDTA2 gave 2.73 MHz at slow but put the X-2 steering device into triode at the PORT2 peak (next case), so the legs stay. The coupling resistor is 1.0 kOhm, which gives 2.77, 2.43 and 3.05 MHz at tt, slow and fast with the filtered lines (the unfiltered lines had damped the tanks too). The ports' own conductance is not cut, because the gmF pair cannot take a longer channel without losing the C nodes' parasitic ratio. Open.
     - bw and bw_mismatch rows; listed on signoff/pending
   * - 13
     - With X-2 on PORT2, the X-2 steering device and the gmS2 pair device share a node whose room is the pair's gate-source voltage, about 0.3 V at fast against 0.22 V of PORT2 swing plus two saturation voltages. VPT and STD do not change that sum.
     - high
     - X-2 stays on VDD and the secondary keeps its legs. The headroom bench probes every transistor of the drawn mcc from the simulated netlist, so any later placement of the damping is covered.
     - headroom row at slow and headroom_mismatch (20 samples at slow)
   * - 14
     - The trim step next to the fast corner's code was 4.9%, so half a step alone exceeded the 2% limit. The range needed is about 3.2 times from fast to slow, of which R and C alone take 2.7, while a linear DAC with steps of 3% or less holds 2.8.
     - high
     - The unit fingers were checked against the reference, so narrow-width effects are not the MOS share. The DAC now drives a weak-inversion divider whose output, (22 + code) / (216 - 5 code) of a PB finger's current, sets the steering replica, so the steered fraction grows steeper than linear and the centre's step stays near 2% over the map. Every corner trims inside it (codes 16, 28 and 2) with steps of 1.63, 2.37 and 1.94% next to the trimmed code (sign-off run of commit 3965c21), and 1.91 to 2.40% at the four crossings (commit 68d0278).
     - trim_step row (the larger step next to the trimmed code), met at tt, slow and fast; fc_trim at every corner; the codes bench's map; the crossings in notes/crossings.md
   * - 15
     - The equal-level trim point sits 2.3 to 3.4% below 5.0 MHz (interpolated between the codes next to the crossing), and neither the RF CF tilt pole nor a high-pass at the buffer re-centres it.
     - high
     - Open. A resistor between the ports re-centres it within 0.5% but narrows the band at slow to 2.38 MHz and widens it at fast to 3.60 MHz, because its damping goes as 1/(RC). Each attempt is recorded in notes/design-failures.md with its figure.
     - fc_trim and fc_pvt rows; listed on signoff/pending
   * - 16
     - Biasing the gmF2 pair at the bias core's diode density adds 22 to 45 mV of gate-source voltage, and the X2 node has only about 25 mV to spare at slow.
     - medium
     - The gmF pairs keep the density of the first cut, so no gate-source voltage is added, and the full-scale drive of the headroom and thd benches is levelled on the transient's own output (the small-signal estimate left the first cut's output at 165 mVpp at slow, which had hidden a margin of -2.4 mV).
     - headroom and headroom_mismatch rows
   * - 17
     - THD of 2.3% at tt, almost all second harmonic, made by both VDTAs. VDTA2's gmF stage gave the largest share, because its ZP output takes one side of the pair alone and its even harmonics follow the modulation of that side.
     - high
     - VDTA2's gmF tails carry about 132 uA a side at tt with more degeneration, which brought that stage from 2.43 to 1.30% at tt. The gmS stages (0.9 to 1.4%) remain, and THD is 1.87, 1.77 and 3.95% at tt, slow and fast. Open.
     - thd row at every corner; benches/blocks/nodes.sp and the stage deck of shaper/stages.py place the harmonics by node and by stage
   * - 18
     - The current that a higher steered fraction frees was counted twice over; the faster opamp costs about 0.15 mA.
     - medium
     - Every block's current is given in the README's cell table, 2.26 mA in all at tt.
     - supply row at tt

Review of the model and the yield run
-------------------------------------

The model was read against the port equations of the VDTA paper (section 3) and compared with the transistors at each corner's trimmed code: the transistors' ac and .noise runs against the model with parameters from block runs at the same corner (model bench), and, while it was built, the model with the block runs' measured admittances at every frequency against the same model with its entries fitted at 5 MHz. The yield run was read for what it draws and what it leaves out. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - The first block runs fed the mcc from copies of the bias, the DAC and the line filters, with its ports at their own levels. The filtered VPT then sagged by 33 mV, the CN1 source took 228 uA and the measured admittances did not close the shaper's nodal equations at tt (4 to 12% residual).
     - high
     - A levels deck reads the shaper's own DC levels at the corner and code, and every port and line of the mcc is held at them. The measured admittances then give the shaper's centre within 0.13% at tt.
     - model bench at every corner (levels deck, then the block decks)
   * - 20
     - The bias lines NB and PB are no AC ground at 5 MHz (8 pF is 4 kOhm there), and they carry the tails' and the Z loads' transconductances. With the lines held, the model's centre was 3.6% low at tt.
     - high
     - The model has NB and PB as nodes, with the filter's admittance and the mcc's couplings to them measured with every other port held. The other four lines move the centre by 0.13% or less and stay held.
     - model_fc at every corner
   * - 21
     - Eq. 16 gives ZP one gain from P and N. The measured gains differ by about 1% (finite common-mode rejection), and with one gain the model's centre was 1.1% low at tt, because V(P) and V(N) are close in the mcc.
     - high
     - Each input drives ZP with its own tracking gain in the model's port matrix. The return of ZP's conductance through ZN and the coupling of P to N through the pair's source are kept too (0.2% each).
     - model_fc at every corner; tests of the port matrix against eqs. 8 to 13, 25, 26 and 36
   * - 22
     - The extraction of the mcc is flat, so the admittances of ports that share a node are known only as sums: X+ and N on CN1 and CN2, P and ZN of both VDTAs on CPL.
     - low
     - The model lumps them as eqs. 27 to 29 do. The port-matrix function still takes every port's own admittance, and the tests give them separately.
     - the model's parameter file names each sum
   * - 23
     - Every entry of the model is fitted at 5 MHz (conductance and capacitance, gains with a small delay), so the model is exact at the band and approximate at its edges.
     - medium
     - The centre is within 0.3, 0.02 and 0.9% of the transistors' at tt, slow and fast and the model's bandwidth 1.5 to 3% lower. The bandwidth is not gated on the model.
     - model_fc at every corner; the model table of the datasheet
   * - 24
     - The model's noise takes the mcc's short-circuit noise currents at its five nodes as uncorrelated.
     - low
     - Measured with noise runs of the sums of two sensed currents at tt, the correlation between PORT1 and CPL is -0.03 and between PORT2 and CPL under 0.01. The model's noise is within 1.1% of the .noise figure at every corner.
     - the model bench prints both figures at every corner
   * - 25
     - ngspice's notes on stderr were written into the middle of printed figures when both streams shared the run log, and a figure split that way went missing.
     - medium
     - Each run writes stderr to run.err of its own, and both files are searched for errors.
     - every bench; a missing figure fails its bench
   * - 26
     - The yield run draws the MOS spread as one variable between the kit's ss and ff sections taken as 3 sigma, so parts with skewed NMOS and PMOS (sf, fs) are not drawn, and the parameters of every process point are added linearly.
     - medium
     - Kept, and stated with the figures. The block runs at each process point are at 1.2 V and 27 C, where the trim is made, and the typical part of the model trims to code 11 at 4.919 MHz against the transistors' code 11 at 4.911 MHz.
     - yield bench (nominal_code, nominal_fc_mhz) against the codes and trim benches at tt
   * - 27
     - The kit's cap_cmim has no mismatch unless an instance sets mm_ok=1, which the drawn core's capacitors do not, so a mismatch run of the mcc shows no C1 or C2 mismatch.
     - medium
     - The mismatch deck of the yield bench instantiates C1 and C2 again from the extracted netlist's sizes with mm_ok=1, and takes their spread from those (0.012 and 0.020% at 1 sigma, against 0.56 and 0.60% for gmS1 and gmS2).
     - yield bench (c1_mismatch_pct, c2_mismatch_pct)
   * - 28
     - gmS at each code is swept with the mcc's ports held at the mid-scale code's levels, and only the gmS stages and X+ nodes follow the code in the model.
     - low
     - The DAC sets STX and PL in the sweep, as it does in the shaper. The code map of the model's typical part follows the transistors' map near the trimmed code (code 11 against 11).
     - yield bench; make records (trim maps)
   * - 29
     - With 2,000 parts the model trims 39.8% within 2% of 5.0 MHz (mean 4.888 MHz, 0.67% standard deviation), short of the 99% of the stretch row trim_yield. The equal-level point of the procedure lies 2 to 3% below the band's centre (item 15), so most parts land just under 4.9 MHz.
     - high
     - Open with item 15. The yield will follow once the trim point is re-centred.
     - trim_yield (stretch) in the yield bench
   * - 30
     - The symmetric coupling of eq. 14 is 12% off in the drawn design: the model's M12 / M21 is 0.88 at tt, because gmS1 / gmS2 is 2.8 while C1 / C2 with their parasitics is 2.5.
     - low
     - Kept: unequal mutual terms scale the gain between the ports and leave k, which sets the band, as it is. The coupling_symmetry row (0.8 to 1.25) catches a miscounted C1 or C2 unit, and the C2 fault moves it to about 0.6.
     - coupling_symmetry at every corner; fault tests/faults/c2_three_units.patch

Review of the built circuit
---------------------------

The whole built circuit was read as netlists and run results: its sign-off run on a clean clone, an operating point of every VDTA device at tt, slow and fast, the own admittance of each node of the mcc with the others held, full-scale transients with every internal node, the model on the sign-off's parameter files with the VDTAs' port conductances as built, cut and removed, ideal coupled tanks, and the rows at mixed MOS corners. The items below are the findings of that review and what became of each. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - The VDTAs' own port conductances (X+ 50.6 and 27.4 uS, 16 and 22% of gmS; ZP 101.5 and 38.7 uS, 16 and 12% of w0 C) absorbed up to 70% of the signal power, so PORT2 over the TIA's output was 0.39, 0.46 and 0.29 at tt, slow and fast.
     - high
     - Open. Longer Z loads cut the ports' share by 1 to 3 points but lowered the coupling node, which put VDTA2's steering device into triode at fast and cost pole_ratio. Longer or wider steering devices and X loads did not fit the cap_ratio margin at fast. Each attempt is in the design notes with its figures.
     - loss_cn1_pct, loss_cn2_pct, loss_port1_pct and loss_port2_pct of the model bench at every corner
   * - 32
     - The lossy tanks were undercoupled (k 0.28 with kQ near 0.7), so the bandwidth followed the MOS conductances: 2.43 MHz at slow.
     - high
     - The coupling legs went to 1.3 kOhm, as far as the coupling node's pole allows (pole_ratio 10.6 to 11.1), and the tanks' damping was set in the model search. The band is 2.96, 2.70 and 3.10 MHz at tt, slow and fast.
     - bw and bw_mismatch rows; the model search (make design)
   * - 33
     - The equal-level point of the trim tones sat under the centre of the band (ideal tanks -2.9% at k 0.40), and elements between the ports made the offset depend on Q, which moves with R and C after the trim.
     - high
     - The primary is driven through 8.4 pF, which puts a factor s ahead of every nonlinear stage, and the secondary is tuned below the primary and damped about three times less. For such tanks the response is geometrically symmetric whatever R and C do to both Q (design notes, "Trim point below the centre of the band"). fc_trim is 4.975, 4.987 and 5.021 MHz at tt, slow and fast, and the equal-level point sits at -0.42, +0.11 and -0.52% of 5.0 MHz, against the 0.2% that the trim budget asks for.
     - fc_trim and fc_pvt rows; tests/test_design.py; make design
   * - 34
     - For 200 mVpp at OUT the TIA swung 559, 494 and 727 mVpp with 1.36, 0.99 and 5.7% THD at its own output.
     - high
     - Open with item 31. The TIA swings 514, 416 and 719 mVpp at tt, slow and fast, with 1.57, 2.32 and 6.74% THD at its output, against an aim of 400 mVpp.
     - tia_vpp_mv and tia_thd_pct of the thd bench at every corner; thd row
   * - 35
     - make tt failed on a fresh clone because the drawn core's GDS was missing, the stability deck's operating point at slow came only from ngspice's transient fallback, and the stage bench copied the VDTA sizes by hand.
     - medium
     - make tt, corners and noise-table draw the core first. The stability deck starts from the slow corner's levels and prints nb_v. The stage deck is written by shaper/stages.py from spice/mcc.sp.
     - make tt on a fresh clone; stability bench log; tests/test_stages.py
   * - 36
     - Longer channels at X+ add capacitance on the C nodes, where cap_ratio had 10% of margin at fast, and the steering device cascodes by only 1 + alpha.
     - high
     - No longer device went onto the C nodes. The C units grew from 36.5 to 37.4 um, and the steered fraction at the port bench's code fell with the 70 uA replica tail. cap_ratio of the drawn core is 13.12, 14.96 and 11.18 at tt, slow and fast.
     - cap_ratio of signoff/mcc.toml; cap_ratio of the model bench
   * - 37
     - The gmF device on ZP has Vds - Vdsat of about Vth - (V_CPL - V_PT) - swings whatever its size, and raising VPT takes the same room from the gmS stack, both being fractions of VDD.
     - high
     - Not built: VPT is still 0.65 VDD. The steering line went from 0.80 to 0.815 VDD, which gives the gmS2 pair's drain 17.15 mV of margin at slow (10.43 to 31.07 mV in the mismatch run).
     - headroom and headroom_mismatch rows; loss figures at fast
   * - 38
     - With a 0.5% offset and 0.3% of tester error the step must be 2.4% or less, and the square-root trim law gives 4.58% at the fast code.
     - high
     - The step is 3% or less at every corner's code: the divider's law gives 1.63, 2.37 and 1.94% at tt, slow and fast. The offset budget of 0.2% is not met: the equal-level point lies -0.4, +1.7 and -1.1% from 5.0 MHz (trim error budget of the datasheet, sign-off run of commit 3965c21), so fc_trim holds with 0.4% to spare at slow and 0.5% at fast.
     - fc_trim and trim_step rows; trim_yield
   * - 39
     - An output taken from the secondary capacitor's current weights each harmonic by its order, doubling HD2 and tripling HD3 at OUT.
     - high
     - The factor s is put at the input instead, where it acts ahead of every nonlinear stage. OUT is still the follower on PORT2.
     - thd row
   * - 40
     - With a resistive source and Q near 1/k in both tanks PORT2 over the TIA's output cannot pass 0.5 sqrt(Cp / Cs), about 0.71.
     - medium
     - The capacitive drive is not held to that ceiling. The ratio is about 0.42, 0.52 and 0.30 at tt, slow and fast (217 mVpp at PORT2 for 200 mVpp at OUT), held down by the ports' own losses (26 and 11% of w0 C at tt).
     - tia_vpp_mv of the thd bench

Review of the distortion plan
-----------------------------

The circuit as signed off was read as netlists and runs: its sign-off run on a clean clone, the thd bench with the opamp replaced by an ideal amplifier in a copy, the harmonics at every node of the mcc at tt, slow and fast, the TIA's levels, the supply current of each block and the shortest benches at the four crossings. The plan for the distortion repairs was then checked by hand calculation against the specification and the netlists, and the plan was changed for each item below. The fixes are the design repairs of that plan, and the last column names the figure that will cover each once the repaired design is run. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 41
     - Critical coupling at today's losses. The primary carries 367 uS against w0 Cp of 377 uS (legs 189, PORT1's own 100, CN1's loss seen at the port 49 and the drive resistor 29 uS), so Qp is about 1.0 and Qs about 2.4, and kQ = 1 would need k near 0.64 at tt and more at fast. There the symmetric tuning of the secondary has no real root ((g1 + g2)^2 (1 - k^2) = 1.15 against 4 g1 g2 = 1.64). Equal tuning gives 2.62 MHz with the equal-level point 3.8% high, and tuning for 0.3% of offset narrows the band to 1.90 MHz. The model bench gives qp 0.94, qs 2.52, k 0.304 and kq 0.47 at tt (model bench at tt on the netlists of the sign-off run).
     - high
     - Losses and coupling are set in one step: k of 0.38 to 0.44 with a geometric Q of 2.3 to 2.6 and Qs / Qp near 3, which leaves 0.19 of w0 Cp for the primary's own losses and 0.10 of w0 Cs for the secondary's with the present legs. The lever is w0 tau: C1 and C2 larger and gmF raised, with the inductances held.
     - kq, with qp, qs and k, of the model bench at every corner; bw and fc_trim rows; the crossings. Built as 0.5 um gmF devices at about 1.5 times gmF per tail current and C1 and C2 of 41 um units: k 0.452, 0.446 and 0.440, kq 0.88, 1.05 and 0.72, bw 3.36, 3.22 and 3.42 MHz at tt, slow and fast (sign-off run of commit 1d5e410)
   * - 42
     - Raising k through gmF alone pushes the fast corner off the DAC map. Raising k from 0.266 to 0.40 at fast through gmF with C1 and C2 fixed needs tau 1.58 times larger to hold the centre, so gmS falls to 0.63 and the DAC current to 0.56 of the present, 5.1 units against a base of 6. The search then stops at code 0 with the tones 7% high, and tt's code falls from 11 to about 5.5, where the step is 3.5%. The model's continuous gmS does not show this.
     - high
     - C1 and C2 rise with tau (about 1.4 times), so that gmS, the DAC map and the codes stay. The model run that sets k shows every corner's code and its step.
     - every corner's code and the trim_step row; the trim search at fast. Built with C1 and C2 1.2 times larger, which held the codes at 10, 28 and 2 (sign-off run of commit 1d5e410); with the divider's trim law the codes are 16, 28 and 2 and trim_step is met
   * - 43
     - Steering quad at a gm/Id of 25 per volt at 85 C. The weak-inversion ceiling 1/(n kT/q) is 24.9 per volt for n = 1.3 and 23.1 for n = 1.4 at 85 C, so the quad cannot reach it there. At 27 C it would need about three times the present width, which adds about 130 fF on CN2 against 40 fF of cap_ratio margin at fast (about 8 instead of 11).
     - high
     - The quad's own HD2 share at OUT is held to 0.1% or less at every corner instead of a gm/Id. The dump devices, whose drains sit on VDD, are widened freely, and the drain capacitance of the X+ devices is paid from the larger C1 and C2 of item 42.
     - share_quad1_pct and share_quad2_pct of the stage budget at every corner; cap_ratio rows. The quads' shares are 0.27 and 0.61% at tt, 0.13 and 0.51% at slow, 0.49 and 0.83% at fast, still over 0.1%: the steering device's output conductance times its signal current makes them, and 2 um steering devices halved it. cap_ratio of the drawn core 11.94 at fast (sign-off run of commit 1d5e410)
   * - 44
     - Six shares of 0.35% do not close a 0.8% budget. Harmonics of one order add with fixed phases (the TIA's HD2 cancels part of the mcc's at fast), so four VDTA stages at 0.35% in phase give 1.4%, and even the power sum of six such shares is 0.86%.
     - medium
     - Each harmonic is budgeted on the sum of magnitudes (HD2 0.6%, HD3 0.5%), the phasor sum is printed beside it, and no cancellation is relied on.
     - hd2_sum_pct and hd3_sum_pct at every corner; thd row. HD2 sums 1.23, 1.45 and 1.82% against 0.6, HD3 sums 0.23, 0.39 and 0.26% against 0.5; thd 1.004, 1.224 and 1.325% stays open with its trials in the design notes (sign-off run of commit 1d5e410)
   * - 45
     - gmF devices on the ports leave saturation at fast. At full scale the least Vds - Vdsat over a levelled transient at fast (schematic, code 3) is -86.5 mV for VDTA1's gmF device on PORT1 and -40.0 mV for VDTA2's on PORT2, with VDTA1's gmS pair device at -20.4 mV, and the headroom row looks at slow only. A trial that cut the swings (gmF 1.5 times, C1 and C2 1.4 times, NB and PB at AC ground) still left them at -46 and -45 mV and THD at 2.17% at fast. On the extracted core the headroom bench gives -92.67 mV at fast, set by VDTA1's gmF device on PORT1 (headroom bench at slow on the netlists of the sign-off run).
     - high
     - The port level follows the threshold (VPT from a replica), so that the gmF device on ZP covers the port's swing at fast while the gmS stack keeps its margin at slow. The headroom bench prints the least margin at tt and fast beside the slow row, with the device that sets each.
     - margin_tt_mv and margin_fast_mv of the headroom bench; thd row at fast; headroom at the crossings. Built: VPT from a network to a replica of the gmF device on ZP, 0.648 to 0.674 VDD. The gmF devices now hold at fast, and the least margin there is -25.2 mV on VDTA2's gmS pair device on PORT2 (8.3 mV at tt, 24.4 at slow); -68.6 mV at ff, 85 C and 1.08 V on VDTA1's gmF device (sign-off run of commit 1d5e410, crossings of commit eb00602)
   * - 46
     - NB and PB carry the signal at fast. Behind 320 kOhm and 8 pF (about 4 kOhm at 5 MHz) they pick up the swinging tails and loads and move every stage. Held at AC ground in a copy, the TIA's swing at fast fell from 822 to 556 mVpp and THD with an ideal amplifier from 3.94 to 2.12%. In the model on the parameter set of the model bench run at tt, holding them at AC ground takes about 76 uS off the primary's load and 29 uS off the secondary's.
     - high
     - NB and PB are held at a low impedance at the band where the mcc takes them, with the noise filter and the start-up kept.
     - tia_vpp_mv and thd at fast; the output's reach at ff, 85 C and 1.08 V. Built as 80 kOhm and 32 pF on NB and PB, the same pole at a quarter of the impedance: the TIA swings 454 mVpp at fast and the output reaches 200.1 mVpp at ff, 85 C and 1.08 V (sign-off run of commit 1d5e410, crossings of commit eb00602)

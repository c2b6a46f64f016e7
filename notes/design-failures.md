# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at tt unless a corner is named.

## Wide single-finger devices carry the wrong current
A PMOS of w=80u l=1u with one finger, on the gate of an 8u/1u reference at 10 uA, carried 1.5 uA instead of 100 uA. The kit's model misbehaves for single fingers far beyond the reference width, and even at 20u the NMOS current per micron differs from a 2u finger by about 20%. Every mirror device is now built from fingers of its reference's own width (2u for NB copies, 8u for PB copies), with ng equal to the finger count.

## Coupling node 100 mV low
The gmF tails (NB) and loads (PB) of both VDTAs differed by about 20%, and the split-tail pair passes the whole difference of both sides into ZN, so the coupling node sat at 0.77 V instead of 0.86 V. The cause was the finger widths above. With matched fingers the residual is under 5 uA per VDTA.

## gmS pair in triode
With the pair's reference gate and the steering gates both at VREF, the pair's drain sat 0.09 V above its source (vdsat 0.15 V) and gmS was a third below target. The steering quad now has its own line STD and the pair compares ZP with a lower port reference VPT, both made by one divider in the dac (0.77 VDD and 0.65 VDD). VPT is decoupled with 45 pF, six MIM units of 70.7 um, because it is a signal reference of the gmS pairs.

## Steering replica in triode
A PMOS follower from the replica's drain to STX was meant to give the DAC cells more headroom, but its Vsg exceeds the replica device's Vgs, so the replica ran at 12 mV of Vds. The replica device is diode-connected instead.

## Secondary overdamped
With X-2 on PORT2 as the planned damping, the ports' own output conductance (about 50 uS at PORT2, 140 uS at PORT1) added to gmS2 and the band came out 3.6 MHz wide with 80 dBOhm. X-2 now goes to VDD and the secondary is damped by 16 kOhm of rppd legs to 0.35 VDD. Note that Q_p and Q_s now depend on transistor output conductance, so the bandwidth follows the process (open at slow).

## Trim point 2.8% low
The equal-amplitude search left the centre at 4.86 MHz. Moving the RF CF pole either way changed it by less than 0.3%, because the tilt also moves the upper edge. Less coupling moves the trim point up: the coupling resistor went from 0.90 to 0.75 kOhm, which gives 4.92 MHz at a bandwidth of 2.64 MHz.

## Slow corner out of trim range
At slow the search ended at code 31 with the low tone still 4.1 dB above the high one, because the typical code sat at 20 of 31. Lowering the replica tail and the DAC base then pushed the fast corner off code 0. The process spread of gmS is wider than the ideal model said (fast needs about 0.45 times the typical fraction, slow 1.4 times), so the range was widened: the replica tail is 60 uA and the base 9 units, which trims tt at code 9, slow at 22 and fast at 1. The price is coarse steps near code 0 (about 5% in centre frequency at the fast corner).

## Bias started by leakage
Without its start-up the constant-gm core still started from subthreshold leakage at ff and 85 C, so a dead start-up would have passed unnoticed. A wide off NMOS on NB sinks about five times the core's leakage. It costs about 11% of the bias current at fast.

## NB and PB lines 7% apart
Channel-length modulation made the PB copies differ from the NB copies. The core's xp4 is 7% narrower than xp3, which equalises both lines with the consumer drain at mid-supply.

## TIA output device and distortion at slow
At 424 mVpp and slow the output PMOS entered triode at the positive peak and THD was 0.77%. A wider device at lower quiescent current gave 0.39%. The kit's PMOS vdss stays near 0.1 V at 0 C, so the margin Vsd - vdss is still -20 mV there.

## Buffer replica offset
OUT came out 6 mV low at tt and 14 mV low at slow because the replica amplifier's NMOS have an intrinsic gain of 25 to 48. Cascodes biased from a 0.7 VDD tap brought it to about 1 mV.

## Buffer noise from NB
The NB line gave 7.5 nV/rtHz at OUT. An RC filter (200 kOhm, 4 pF) on NB inside the buffer brought the total to about 5 nV/rtHz.

## Noise from the gate lines
The input-referred noise was 9.7 pA/rtHz at 5 MHz at tt and 11.8 at fast against 4. A .noise run with per-device sources at tt (code 9) gave the bias core 52% of the output noise power and the dac's replicas 23%, because NB, PB, PL and STX reached the tails, loads and steering gates with only 2 pF on them and mirror ratios up to 25 multiplied the core's noise. The lines NB, PB, PL, STX, STD and VPT now reach the mcc through the cell lines, 320 kOhm of rppd and 8 pF of cmim each, pole near 62 kHz at tt (75 kHz at fast). With RF at 80 kOhm as well, the noise bench gives 2.93 pA/rtHz at tt (code 8) and 2.38 at slow (code 20), and the bias core's share is 0.15 pA/rtHz at tt.

## Trim point moved by RF at 80 kOhm
RF went to 80 kOhm with CF at 0.28 pF (RF CF within 0.1% of the old product at tt, slow and fast). With the opamp unchanged the tt search then picked code 7 with fc 4.862 MHz (ac bench, tt), below the 4.9 MHz limit. The loop gain at 5 MHz halved with the feedback factor, which changed the TIA's tilt between the trim tones by about 0.1 dB, and the difference at codes 7 and 8 was +0.35 and -0.38 dB. The opamp's tail and loads are doubled (290 uA in the pair at tt), which restores code 8 and fc 4.954 MHz and costs 152 uA. A pair of twice the width lowered the opamp's noise from 0.89 to 0.75 pA/rtHz at fast but left the total at 3.77, because the input capacitance rose, so it was not kept.

## Fast corner out of trim range with filtered lines
With the line filters in, the fast search stops at code 0 with the high tone 0.44 dB above the low one (trim bench, fast), where it trimmed at code 1 before. The tt code moved from 9 to 8 and the bandwidth at tt fell from 2.71 to 2.62 MHz (ac bench at code 8). Filtering one line at a time (trim deck at fast, code 0, 1.2 V and 27 C) shows the share of each: PB -0.65 dB, PL -0.25, NB -0.21, STX -0.17, STD and VPT under 0.05. The signal currents through the gate capacitance of the loads and tails used to move the unfiltered lines, and that coupling set part of the centre frequency and damping. The filter core and the DAC range must be set with the filtered lines. The DAC base went from 9 to 6 units, which trims tt at code 11, slow at 23 and fast at 3 (trim bench, drawn core). Bases of 5 and 7 moved every code by one and left each trimmed centre the same.

## Dead-bias guard of the start-up bench
The start-up bench also measures the settling of the whole macro's supply current, because the filtered lines reach the mcc with a time constant of about 2.6 us (4.8 us at slow with the gate load). With the start-up fault applied the macro still draws 0.36 mA at tt and 0.45 mA at fast from its dividers and the parts on raw lines, so a guard of 0.5 mA would have passed a dead bias at a slightly higher leakage. The guard is 1 mA, against 1.6 mA for a started macro at slow. Settling after the ramp was 2.1 us at tt, 6.3 us at slow and 1.2 us at fast (startup bench on the design of that time, with the tt code at 8, before the DAC base of 6 and the drive capacitor). The figures in this section are from that design. On the present design the sign-off run of 2026-12-24 15:21 UTC gives 2.84, 7.14 and 1.76 us for the macro (startup row).

## Supply current read before the lines settled
With the line filters in, the supply bench read 2.219 mA at tt (code 8) in its window 13 to 15 us after a 5 us ramp, while the current settles at 2.274 mA. The lines reach the mcc's tails and loads through 320 kOhm, and the gate load of those devices adds about 5 pF to each line's 8 pF. The bench now averages from 43 to 45 us after the ramp, which gave 2.274 mA (supply bench, tt, on the design of that time with the tt code at 8). On the present design the sign-off run of 2026-12-24 15:21 UTC gives 2.248 mA (supply row).

## Replica loop probe not netlisted
The stability bench opened the buffer's replica loop at the ports AMP and BIAS of buffer_stage, the cell that buffer wraps. The sign-off tool only netlists cells that a deck instantiates by name, so buffer.sp was left out and ngspice stopped with "Mismatch: 0 formal but 3 actual params" (stability bench, slow). The bench places the closed buffer beside the opened stage.

## Noise at the fast corner
The aim was 3.5 pA/rtHz at the worst corner. While the fast corner was out of trim range, noise bench runs at fast with the code set by hand gave 3.75 pA/rtHz with the line filters and RF at 80 kOhm (code 1), 3.77 with the doubled opamp input stage (code 0, opamp share from 1.04 to 0.89), and 3.77 with a pair twice as wide (opamp 0.75). With the DAC base at 6 units and the drawn core, the noise bench gives 2.88, 2.34 and 3.76 pA/rtHz at tt, slow and fast (codes 11, 23 and 3), within the 4.0 limit but above the aim. The mcc gives 3.53 of the 3.76 at fast, so the aim can only be met in the filter core.

## Degeneration resistor too short to draw
VDTA1's gmF degeneration (rppd 2u by 0.3u) is below the PCell's least length of 0.5 um, and the PCell silently draws 0.5 um, so LVS found W=2 L=0.5 against L=0.3. It is now 2.7u by 0.5u, which has the same resistance within 0.2% (73.9 against 73.8 Ohm at tt, head resistance included). vdta.sp takes the width as the parameter wdf.

## C1 larger than one MIM may be
C1 as one 81.6 um MIM broke MIM.g (at most 5625 um2 per device). C1 and C2 became arrays of one 36.5 um unit, five for C1 and two for C2, which kept both areas within 0.1% and made their ratio a whole number of units. The unit was later enlarged to 37.4 um for cap_ratio at fast (see "Bandwidth and PORT2 over the TIA's output" and the design review, item 36), so C1 is five 37.4 um units and C2 two. The bottom plates are joined by narrow Metal5 bridges, because a Metal5 plane over the array is wider than 30 um and needs slits (Slt.c.M5).

## C node parasitic at the fast corner
The first drawn core gave cap_ratio 10.03 at fast, against 11.6 on the schematic. The extraction adds about 150 fF on CN1 and 70 fF on CN2, most of it to VSS and to the neighbouring lanes of the routing channel. CN1 and CN2 now share the channel lane next to the output stages, and an empty lane on either side of them and of CPL keeps the lateral coupling down, which gave 10.79. VDTA2 is drawn mirrored, so that its gmF pair and X stages sit next to C2 and the CN2 lane is short, which gave 10.92, and segments with an even finger count keep the X drains inside the segments, which gave 11.04. Note that each MIM unit (then 36.5 um) adds about 8 fF of top-plate fringe to VSS in the extraction, about 40 fF of the 135 fF that the layout adds on CN1.

## Full-scale drive short at slow
The thd and headroom benches set the tone from the small-signal gain at 5 MHz. At slow the transient then gave 165 mVpp at OUT instead of 200, because the gmS pairs compress at full scale and detune the filter. The first cut's headroom margin of 0.14 mV was measured at that level. Both benches then scaled the drive until OUT was within 1% of 200 mVpp (at most four transients). The thd bench still does; the headroom bench now levels on light transients first ("Headroom bench no cheaper with fewer saved vectors"). At full scale the first cut reads -2.4 mV of headroom and 3.09% THD at slow (code 22).

## Shorted x- load read as triode
Once the headroom bench covered the x- loads, the x- load of a VDTA whose X- goes to VDD (drain and source both on VDD) read -139 mV, its own vdsat. The bench now leaves out a load whose |Vds| never exceeds 1 mV.

## Bandwidth at slow
The first cut gave 2.39 MHz at slow. Three attempts:

1. X-2 of VDTA2 on PORT2, legs removed, ZP and ZN loads at l=2u, X loads and the dac's load replica at l=2u, steering quad and its replica at l=2u, the secondary at 0.6 of its admittance level (C2, Cs, gmF2, gmS2) and the coupling resistor at 1.3 kOhm and 0.66 VDD. Bandwidth 3.00, 2.73 and 3.08 MHz at tt, slow and fast, 2.70 to 2.81 in the mismatch run at slow. It was taken back for the trim point and the X-2 chain below.
2. Coupling resistor 0.55 kOhm with Rp 3.2 kOhm and X-2 on PORT2: 2.83 MHz at tt and 2.61 at slow, too close to the limit.
3. The first cut with the coupling resistor at 1.0 kOhm: 3.00, 2.70 and 3.12 MHz, 2.63 to 2.79 in the mismatch run at slow. This is the built version, with the gmF2 tails below. Q_p and Q_s still follow the ports' own conductance, so the band narrows towards slow by 10%.

## X-2 chain on PORT2
With X-2 of VDTA2 on PORT2, the X-2 steering device (xmxa) and the gmS2 pair device (xmsa) share their middle node, and the sum of their Vds is the pair's Vgs. At ff and 85 C that is about 0.3 V against 0.22 Vpp of PORT2 swing plus both vdsat, and neither VPT nor STD changes the sum. In the full-scale transient xmxa sat 137 mV into triode at fast and 45 mV at slow, and THD was 1.85, 2.16 and 7.16% at tt, slow and fast (signoff sim thd, first attempt above). A pair at 4.7 uA per square and l=1u gained 31 mV at fast and left THD at 10.9%. The PORT2 swing is set by OUT and the follower's loss, so the damping was moved back to the legs.

## Ports' own conductance
PORT1's real admittance (own conductance plus the gyrator's loss) is 80, 122 and 222 uS at slow, tt and fast against 250 uS of Rp, and PORT2's own part is 30 to 42 uS against 126 uS of gmS2. Both ports sit at VPT, so the gmF N-side drain has about 0.3 V of Vds and dominates (196 uS raw at tt). ZP loads at l=2u cut the load's share from 38 to 24 uS only. The gmF pair cannot take a longer channel without losing cap_ratio, which is set by C2 and was 11.1 at fast in the first attempt. Open, so Q_p and Q_s and the trim point still follow the MOS corner.

## Trim point low
The equal-level point of the trim procedure sits below 5.0 MHz by 1.5% at tt, 0.7% at slow and 2.0% at fast with the 1.0 kOhm coupling resistor (centre interpolated between the two codes next to the crossing). The RF CF tilt pole does not re-centre it. Three attempts:

1. CF for a pole at 13.4 MHz: slow -1.49%, fast -2.14%. At 5 MHz: slow -0.14%, tt -1.29%, fast -1.99%. At 3.4 MHz: slow +0.33%, fast -2.10%. The fast corner stays near -2% whatever the pole, so a spread of 0.2% is out of reach and CF stays at 0.57 pF (7 MHz). An ideal pole applied to the transistor response moved the offset down, not up (-2.75% to -2.85% at 7 MHz), unlike the ideal coupled pair, where a 7 MHz pole moves -2.9% to +0.6%.
2. Less coupling and lower Q: each 0.1 kOhm less coupling gains about 0.15% and costs about 0.1 MHz of bandwidth at slow.
3. Coupling capacitors from PORT1 or PORT2 to the other side's C node, or between the ports, all lowered it by 0.4 to 1.0%. A high-pass at the buffer input (1.1 pF, 25 kOhm) gained 1.1%, but raises every internal swing for the same OUT.

With the gmF2 tails below, fc_trim is 4.896, 4.919 and 4.875 MHz at tt, slow and fast (codes 10, 23 and 1), so tt and fast are missed, and fc_pvt falls to 4.68 and 4.65 MHz at 85 C and 1.08 V for slow and fast. A 5 MHz tilt pole on this version moved the tt trim to code 11 and 4.875 MHz and raised the noise from 9.7 to 11.4 pA/rtHz, so it was not kept.

## Trim resolution
The trim step next to the fast corner's code is 3.95% (code 1, codes bench at fast), 3.3 to 4.2% in the mismatch run. It is 2.0% at tt and 1.4% at slow. The DAC current needed at the trim point spans 3.2 times from fast to slow (8.8 to 28.0 units in a map with a base of 3). Crossings give 2.73 times for the passives alone (tt MOS with wcs and bcs R and C) and 1.18 for the MOS alone (ss at 0 C against ff at 85 C with typical R and C). A linear DAC with steps of 3% or less at the fast code holds at most (17 + 31)/17 = 2.8 times, so the passives alone use it up. The 1u/1u unit finger carries 1.150, 1.125 and 1.175 times an eighth of an 8u/1u finger at tt, ss and ff, so narrow-width effects are not the MOS share (eight 8u/1u fingers in series track to 0.8%). Open: a trim law steeper than linear in the DAC current is needed for the step row.

## Distortion from VDTA2's gmF stage
THD at full scale was 2.36, 3.22 and 2.52% at tt, slow and fast with the 1.0 kOhm coupling resistor, almost all second harmonic. The node bench (benches/blocks/nodes.sp, tt, code 11) gave HD2 of 0.20% at the TIA output, 1.57% at PORT1, 1.69% at the C1 node, 0.22% at the coupling node and 2.39% at PORT2, the C2 node and OUT. The stage bench (the deck that shaper/stages.py writes with the sizes of spice/mcc.sp, each stage alone at its full-scale swing, code 11 at tt and 25 at slow, where the swings are 92, 108, 110 and 120 mV) placed it:

| Stage | Swing, tt | HD2 tt | HD3 tt | HD2 slow | HD3 slow |
|---|---|---|---|---|---|
| VDTA1 gmS (PORT1 to X+) | 81 mV | 0.92% | 0.93% | 0.90% | 1.74% |
| VDTA2 gmS (PORT2 to X+) | 108 mV | 1.25% | 0.66% | 0.89% | 0.92% |
| VDTA1 gmF (C1 node to ZP) | 82 mV | 0.58% | 0.99% | 1.10% | 3.01% |
| VDTA2 gmF (C2 node to ZP) | 94 mV | 2.43% | 0.71% | 5.25% | 2.11% |

VDTA2's gmF stage takes one side of its split-tail pair alone at ZP, so that half's even harmonics are not cancelled, and its signal current was 42 uA against 100 uA per side. Its tails and loads went to 14 fingers (about 132 uA per side at tt) with rdf at 5.5u to hold gmF2. The 80 uA are paid by the coupling legs (68 uA less at 1.0 kOhm), a 30 uA load replica in the dac (was 40) and a divider 1.2 times longer. The stage bench then gives HD2 of 1.30% at tt and 2.92% at slow for that stage (codes 10 and 23), against 1.22 and 1.41% for the two gmS stages at tt. THD is now 1.66% at tt and 1.68% at slow. Two other tries: 13 fingers with rdf at 5.2u gave 1.78 and 1.91%, and 14 fingers with rdf at 7u gave 1.50 and 1.48% but narrowed the band at slow to 2.65 MHz.

## Headroom of the gmS2 pair device
With the gmF2 tails at about 132 uA the gmS2 pair device on PORT2 (xmsa) reached -5.7 mV at the PORT2 peak at slow. Its drain sits one steering Vgs below STD, so STD went from 0.77 to 0.80 VDD (the X+ steering devices keep 34 mV). The least margin at slow is then 16.1 mV, and 5.2 to 23.8 mV in the mismatch run.

## Open: distortion at fast
THD stays at about 3% at fast (code 1), and with the filtered lines and the drawn core it is 3.95% at fast (code 3), 1.87% at tt and 1.77% at slow (thd bench). A larger, more degenerated gmS1 stage did not change the total and cost 200 uA and C1's parasitic ratio, so it was taken back. The port node is both the gmF drain and the gmS gate, so raising or lowering VPT moves the deficit from one stack to the other. Listed on signoff/pending.

## Trim point 2.85% low with the drawn core
With the drawn core and the filtered lines the equal-level point sits 2.85% below 5.0 MHz at tt, 2.25% at slow and 3.43% at fast (centre interpolated between the two codes next to the crossing, codes 10 and 11 at tt, 22 and 23 at slow, 2 and 3 at fast). The bandwidth at the trimmed code and the corner's own supply and temperature is 2.77, 2.43 and 3.05 MHz.

The shape is the cause. At code 11 and tt the peak sits at 5.17 MHz against a centre of 4.91 MHz, and the lower skirt is much flatter than the upper one (-4.9 dB at fc/1.5 and -13.6 dB at fc/4, against -7.9 and -47.6 dB at 1.5 fc and 4 fc). The TIA's tilt is 0.92 dB between the tones. At a fixed code it moves the centre from 5.08 to 4.91 MHz through the flat lower skirt, while the code it adds to the search gains only about 3.1%, so the tilt costs 0.3% instead of re-centring. The buffer is flat between the tones within 0.01 dB. The tilt pole at 14 MHz (CF 0.14 pF) gave -2.45, -1.96 and -3.05%, at 4.7 MHz (CF 0.42 pF) -3.87, -2.81 and -4.72%, and a high-pass at the buffer input (Rg 50 kOhm against Cc 3 pF, 1.1 MHz) -3.02, -2.42 and -3.56%.

Attempts, each against the figures above (tt, slow, fast):

| Change | Offset | Bandwidth |
|---|---|---|
| Rp and the secondary legs 15% higher | -2.66, -2.18, -3.11% | slow 2.52 MHz at 1.2 V and 27 C (2.58 before) |
| Rp and the secondary legs 30% higher | -2.55, -2.14, -2.90% | slow 2.50 MHz at 1.2 V and 27 C |
| Cp 10% larger | -2.90% at tt, -3.52% at fast | tt 2.69 MHz |
| Cs 10% larger | -2.65% at tt, -3.17% at fast | tt 2.78 MHz |
| 8 kOhm and 4 pF in series from PORT2 to VSS | -4.32% at tt | tt 3.30 MHz |
| 8 kOhm between the ports, legs kept | -2.24, -1.01, -3.11% | 2.53 MHz at slow, 3.65 at fast |
| 8 kOhm between the ports, legs removed | -1.11% at tt | tt 2.77 MHz |
| 6 kOhm between the ports, legs replaced by 35 kOhm to VSS | -1.59, -0.59, -2.20% | 2.38 MHz at slow, 3.53 at fast |
| 4 kOhm between the ports, 35 kOhm to VSS, Rp 6.0 kOhm, Cs 7.5 pF, CF 0.16 pF | -0.31, -0.07, -0.41% | 2.38 MHz at slow, 2.98 at tt, 3.60 at fast |
| the same without the resistor between the ports | -2.37, -2.05, -2.72% | 2.22 MHz at slow, 2.47 at tt, 2.71 at fast |

Lighter damping and a detuned tank move the point by 0.2% or less. A damping that rises with frequency on PORT2 lowers it. With a resistor between the ports in place, CF at 0.36 pF lowered it by a further 0.4% at tt and 0.5% at fast.

A resistor between the ports is the only element that moves the point by more than 1%. It damps the mode in which the ports swing apart, which is the upper one. Without the secondary legs CN2 rises by 53 mV, because the legs sink about 22 uA from PORT2 (their Thevenin level is 0.35 VDD), so a 35 kOhm leg to VSS keeps that current. The combination with the 4 kOhm resistor meets the aim of 0.5% at every corner, and it keeps the TIA's phase margin (63.9 degrees or more with CF 0.16 pF) and brings the noise to 2.70 pA/rtHz at tt. It was not kept, because the bandwidth at slow falls from 2.43 to 2.38 MHz (2.33 to 2.47 MHz over 20 mismatch samples) and the fast corner reaches 3.60 MHz. The resistor between the ports, Rp and the leg are rppd, so once the trim fixes w0 their coupling and damping against the tanks go as 1/(RC), and the ratio of the fast to the slow bandwidth grows from 1.26 to 1.51. A real coupling between the ports that tracks the trim would avoid this, for example one taken from a DAC-scaled X output. The unused X- outputs have the wrong sign for it, because they inject -gmS V(PORT) into the other port.

Capacitive coupling of the same sense as the mutual inductance was tried on the schematic (no wire loads; the schematic's own figures are -2.68, -2.10 and -3.24%). X-2 of VDTA2 drove a node of 8 kOhm rail legs, which carries 0.89 V(PORT2) at 166 degrees, and a cap from PORT1 to that node gave -2.72% at tt with 0.6 pF and -3.05% with 1.3 pF. With 4 kOhm and 2.4 pF it gave -3.15%. A direct 1.1 pF between the ports gave -2.30% with the band at tt narrowed to 2.49 MHz, which is the same trade as less coupling resistance. The point follows the strength of the coupling rather than its frequency law, unlike an ideal nodal model of the mcc with the ports' own conductance (122 and 36 uS). That model moved the point by 2% for 0.5 pF and overstates most sensitivities several times (Cs 10% larger gives +2.2% there).

## Sign-off run of 35 minutes
With the drawn core and the levelled drive, `signoff run signoff/shaper.toml` took 35 minutes on 8 cores shared with another simulation job, and the headroom bench alone used 140 CPU minutes of it. Its mismatch row runs 20 samples at slow, and each sample ran up to four thd transients to level the drive and then the headroom transient. The headroom deck then wrote OUT itself and levelled on its own runs, which spared one transient per level. The whole run then took 18 minutes (headroom 43 CPU minutes). The levelling has changed again since ("Headroom bench no cheaper with fewer saved vectors").

## Headroom bench no cheaper with fewer saved vectors
Each headroom run levelled its drive on the probe deck itself, which saves Vds and Vdsat of all 489 transistors of the extracted mcc, so the saves were taken to be what made a mismatch sample cost 109 s (slow, sample 1: trim search 16 s, ac 2 s, two probe transients of 44 and 47 s). The same deck with no device saved took 45 s as well (0.5 ns step over 3 us, slow sample 1), so the transient's time step, not the saves, sets the cost. The bench now levels on the deck with the lists empty and a 2 ns step over 2 us (6 to 12 s a run, 0.08% under the probe's level), aims at 0.5% there, and runs the probe once at 0.5 ns. A sample then takes 89 s (both counted in runs of two samples side by side, signoff sim headroom at slow with two samples), about 18% less, and the probe is 50 of them. A 4 ns level step took longer than 2 ns (10 s, with smaller steps forced) and read 0.5% low. A probe at 1 ns would halve the probe (26 s) but moves the least margin by +0.025 mV at slow and -0.04 mV at fast (2 ns: +0.14 and -0.20 mV), so the probe keeps the row's own 0.5 ns step. At fast the compressing output needed four light runs to land within 0.5%, so the light runs may take six.

## Trim step at the fast code with base 6
With the base at 6 units the fast corner trims at code 3 and the step next to it is 4.58% (codes bench, fast), against 2.28% at tt and 1.46% at slow. The map needs about 3.3 times of DAC current (8.7 to 28.5 units, interpolated) from fast to slow with the filtered lines, against the 2.8 times that a linear DAC with a step of 3% or less at the fast code can hold (see "Trim resolution"). Bases of 5 and 7 moved every code by one and gave the same centres.

## Model blocks fed by their own bias and DAC
The first block runs of the model drove each mcc copy from its own bias, DAC and line filters, with the signal ports held at the shaper's levels. The filtered VPT sagged by 33 mV against the DAC's output and the CN1 source took 228 uA, so the gmS pair ran unbalanced, and the measured admittances left 4 to 12% of the shaper's node currents unexplained at tt. The levels deck now reads every port and line of the mcc from the shaper's own operating point at the corner and code, and the block runs hold them there. The measured admittances then reproduce the shaper's centre within 0.13%.

## Model without the bias lines
With every line held at AC ground the model's centre came out 3.6% low at tt (4.736 against 4.911 MHz, on the design with 20 pF tanks driven through Rp). On the present design the parameter set of a model bench run at tt gives 3.7% low with NB and PB held. NB and PB carry the tails' and the Z loads' transconductances, and 8 pF is only 4 kOhm at 5 MHz, so the signal moves them by about 1%. The model has both lines as nodes with their filters, which brings it to -0.10%. The other four lines move the centre by 0.13% or less.

## Model with one gain into ZP
With the two inputs of each gmF stage given one gain, as eq. 16 of the VDTA paper has it, the model's centre came out 1.1% low at tt although the gains differ by only about 1% (design with 20 pF tanks driven through Rp). The model bench's parameter set of the present design at tt gives 0.86% low with the mean of the two gains and 1.46% low with the P input's. V(CN1) and V(CPL) are close in the mcc, so a small common-mode gain weighs much. Each input now has its own gain.

## Figures split by ngspice's notes
In the code sweep of the yield bench a figure went missing: ngspice wrote "Note: Starting dynamic gmin stepping" to stderr in the middle of a printed line, because both streams shared the run log. Each run now writes stderr to a file of its own.

## Stability operating point from the transient fallback
At slow the stability bench found its operating point only through ngspice's transient fallback, before the first ac run of each loop. Newton iteration from zero volts, gmin stepping and source stepping all failed (stability bench, slow). At tt and fast it needed dynamic gmin stepping. The bias core alone converges directly, and with NB and PB taken from ideal sources the deck still needed gmin stepping, as did the TIA alone and the closed buffer alone. The opamp and the buffers' replica loops lead the iteration astray, and a start on NB and PB alone still ended in source stepping. A start on four nodes converged at some levels and failed at others 5 mV away.

The deck now gives a .nodeset on the lines, the TIA's nodes and the inner nodes of the opamp and both buffer stages, at the slow corner's operating point rounded to 10 mV. The operating point then converges directly at tt, slow and fast and at the four crossings, and in six trials at each of the three corners with every level moved at random by up to 25 mV. The phase margins moved by 0.01 degree or less (69.877 against 69.886 degrees for the replica loop at slow). The deck also prints nb_v, the NB level of the operating point, which is 0.413, 0.439 and 0.387 V at tt, slow and fast.

## Ports' own conductance with longer Z loads
With 20 pF and 18.4 pF tanks (before their impedance level was raised), the model bench gave these own losses at tt: 12.13% for the C1 node and 18.89% for the C2 node, each against its gmS, and 15.76% for PORT1 and 6.54% for PORT2, each against w0 C of its tank. At fast they are 17.20, 27.85, 22.74 and 8.91%. At slow the bench's search stops at code 31 with the centre still below the target, so it gives no figures there. The aim is 6% for each.

Held-level runs of the mcc at tt and code 14 split PORT1's 99 uS into 28 uS from the ZP load and about 71 uS from the gmF N-side device. With a fixed gmF the degenerated device gives about gmF gds / gm, so its share falls only with its intrinsic gain. Its Vds is 0.32 V, and longer channels at the same W/L barely help: 1.0, 1.2 and 1.6 um took PORT1 to 96, 93 and 89 uS and added 0.14 to 0.75 pF on CN1. The C nodes are mostly the X+ steering device, which cascodes by only about 2. A steering quad of 2 um by twice the width took the C1 node from 12.1 to 10.3% and added about 120 fF on CN1, and X loads of 8u by 2u fingers took it to 11.3%. Neither fits the cap_ratio margin at fast.

Z loads of 8u by 2u fingers, 47 and 26 of them to match the 8u by 1u PB reference at tt, gave 14.08 and 5.51% at the ports at tt and 19.48 and 7.33% at fast. The drawn core passed its sign-off with cap_ratio 12.71, 14.45 and 10.64. They were not kept. pole_ratio fell to 9.95 at tt, because the ZN loads add their drain capacitance to the coupling node. The finger also carries about 3% less than half of a reference finger at fast, so the coupling node and CN2 sit 26 and 37 mV lower there. VDTA2's X+ steering device then goes into triode, and the C2 node loss rose to 36.3% at fast. Fingers of 8u by 1.5u, 36 and 20 of them, gave 14.72 and 5.89% at tt and 20.76 and 7.92% at fast, with pole_ratio 10.14 at tt. The C2 node rose from 27.85 to 30.67% at fast for the same reason, so they were not kept either. That steering device has only about 20 mV above its Vdsat at fast in the built core, so any change that lowers the coupling node there costs the C2 node first. Open.

## Trim point below the centre of the band
The equal-level point of the trim tones sat 2.3 to 3.4% below 5.0 MHz with the primary driven through Rp, so fc_trim missed at fast and fc_pvt at slow and fast. The mutually coupled pair's transfer, s M over a fourth-order D(s), is not geometrically symmetric, and with a fractional bandwidth near 0.6 the tones lie inside the passband, where a tilt of about 0.24 dB between them moves the equal-level point by 1%.

Driven through a capacitor, the primary takes a current s Cin V(TIA) and the transfer becomes s^2 Gm / (Cp Cs P(s)) with P(s) = (s^2 + g1 s + w1^2)(s^2 + g2 s + w2^2) - k^2 w1^2 w2^2. Here w1 and w2 are the tanks' resonances with the other port shorted and g1 and g2 their damping rates G/C. The response is geometrically symmetric when P is self-reciprocal, that is when g1 w2^2 + g2 w1^2 = W^2 (g1 + g2) with W^4 = w1^2 w2^2 (1 - k^2). Equal tanks miss this by the factor sqrt(1 - k^2), which is why a drive capacitor alone leaves ideal tanks at k 0.40 and Q 2.5 3.0% low. With unequal damping the condition is met by a secondary tuned below the primary, at w2 / w1 = y with g1 y^2 - sqrt(1 - k^2)(g1 + g2) y + g2 = 0. That has a real root once (g1 + g2)^2 (1 - k^2) >= 4 g1 g2, for a secondary damped about 2.3 times less than the primary or more at k 0.40. Because it depends on k and on g1 / g2 only, it holds whatever R and C do to both damping resistors. Ideal tanks at k 0.40 with Q 1.4 and 4.2 and y = 0.811 stay at 0.00% for R C at 0.79, 1 and 1.21, with 2.86 to 2.99 MHz of bandwidth (tests/test_design.py holds the same case on the model's ideal VDTAs).

The search in the model (shaper/design.py) ran over the parameter sets of tt, slow, fast and the crossings of ss MOS with bcs R and C and of ff MOS with wcs R and C, with the secondary capacitor tuned to centre tt. The first point built was a drive of 14 pF into a 20 pF primary, damping legs of 3.2 kOhm, an 17.4 pF secondary with 20 kOhm legs and 1.2 kOhm of coupling. The trim bench then gave 5.001, 4.997 and 5.045 MHz at tt, slow and fast (codes 14, 29 and 4).

Three changes followed:

1. The series capacitors on the opamp's output took the TIA loop's phase margin with a 3 pF element from 63.9 to 43.9 degrees at tt. A resistor between the TIA's output and the drive capacitors, outside the loop, restored it: 250 Ohm gave 53.8, 52.3 and 56.0 degrees at tt, slow and fast, 500 Ohm 60.3 degrees at tt and 1 kOhm 63.9 degrees. Its damping rises with frequency (w^2 Cin^2 R), so it moved the trim up by about three codes and cost about 0.2 MHz of bandwidth at slow in the model.
2. The trim then ran out of the map at slow (still +0.39 dB at code 31), because the 20 pF primary and the 18.4 pF secondary needed about 1.6 times the gmS of the first cut. Less gmS degeneration and a DAC base of 7 units brought slow back to code 30, but the X loads then carried so much steered current that the headroom bench read -67.4 mV at slow, and THD rose to 3.17% at slow (the TIA's own output 9.5% at 387 mVpp, from the drive capacitors' current).
3. Both tanks went to 0.6 of their capacitance with every resistor of the tanks 1/0.6 times larger: 8.4 pF of drive behind 417 Ohm, 12 pF in the primary with 5.3 kOhm legs to 0.65 VDD, 11 pF in the secondary with 21.7 kOhm legs to 0.35 VDD. The shape in the model is the same, the trim needs 0.6 of the gmS, and the gmS stages and the steered fraction are back near the first cut's. The replica tail went to 70 uA so that fast and slow trim at codes 3 and 25. The model gives -0.53, +0.56 and -0.65% of offset at tt, slow and fast for this point (the model search, make design, on the parameter sets measured before this change). Its figures for the two crossings are not kept here, because the make design run below gives them on the built point's own parameter sets.

The built point as recorded by `make design` (the model bench's parameter sets of the final design at each set's own supply and temperature, the gmS of both VDTAs scaled continuously to the equal-level point, run on 2026-12-24 after the sign-off run below):

| Set | gmS factor | Offset (%) | Bandwidth (MHz) | PORT2 / TIA | 1 MHz against peak (dB) | k |
|---|---|---|---|---|---|---|
| tt | 1.011 | -0.01 | 2.98 | 0.44 | -28.6 | 0.305 |
| slow | 1.069 | +0.71 | 2.76 | 0.56 | -31.4 | 0.321 |
| fast | 0.975 | -0.29 | 3.09 | 0.33 | -26.7 | 0.266 |
| ss MOS, bcs R and C (ss_fast_rc) | 1.137 | +0.08 | 2.82 | 0.39 | -30.2 | 0.275 |
| ff MOS, wcs R and C (ff_slow_rc) | 1.046 | -0.66 | 3.07 | 0.44 | -25.7 | 0.320 |

No ripple at any set. The first cut gave -16, -20 and -11 dB at 1 MHz at tt, slow and fast, so the drive capacitor steepens the lower skirt by about 10 to 15 dB there.

With the steering line at 0.815 VDD (below) the sign-off run of 2026-12-24 15:21 UTC gives fc_trim of 4.975, 4.987 and 5.021 MHz at tt, slow and fast (codes 11, 25 and 3). The equal-level point, interpolated between the two codes next to the sign change, sits at -0.42, +0.11 and -0.52% of 5.0 MHz, against -2.85, -2.25 and -3.43% before. The offset of 0.2% at every corner that the trim budget asks for is not reached. The model's spread between slow and fast stays near 1.2% over every point of the search. The crossing of ff MOS with slow R and C is -0.66% in the make design run of the built point above, which is the figure kept for it. The search on the parameter sets measured before the built point had put it at -2.24% for this point and 2 to 3.5% low for every point searched, and those sets no longer describe the built circuit. Three attempts are recorded above: the drive capacitor with the tuned secondary (tt 0.00, slow +0.57, fast 0.00% in the model with the first cut's losses), the same with 250 Ohm before the drive (+0.20, +0.98 and -0.16%), and the tanks at 0.6 of their impedance level (-0.53, +0.56 and -0.65%).

## Bandwidth and PORT2 over the TIA's output
The own conductances of the ports and the C nodes were cut neither at the ports nor at the C nodes (see "Ports' own conductance with longer Z loads"), so the coupling was raised with the coupling legs only. 1.3 kOhm is as far as pole_ratio allows: the model bench gives 10.82, 10.68 and 11.18 at tt, slow and fast. In the model, bandwidth at slow and PORT2 over the TIA's output pull in opposite directions through the secondary's damping: 10 kOhm of secondary legs (20 pF tanks) gave 2.66 MHz at slow with 0.35 at tt, and 20 kOhm gave 2.36 MHz with 0.52. The built point gives 2.94, 2.68 and 3.09 MHz at tt, slow and fast and 2.91 to 3.01 MHz in the mismatch run (sign-off run of 2026-12-24 15:21 UTC). PORT2 over the TIA's output is about 0.42 at tt, so the TIA swings 514 mVpp at full scale there (thd bench, tia_vpp_mv), 416 at slow and 719 at fast. The 0.55 aim needs the ports' own losses cut.

## Headroom of the gmS2 pair device with the 12 pF tanks
With the tanks at 0.6 of their impedance level the headroom bench read 6.7 mV at slow (code 25). Per device, the least margins were VDTA2's gmS pair device on PORT2 at 6.7 mV, VDTA1's on PORT1 at 22.6 mV, the X+ load of VDTA1 at 41.6 mV and VDTA2's X+ steering device at 72.4 mV (headroom deck at slow with each device's margin printed). The steering line went from 0.80 to 0.815 VDD, which lifts the pair devices' drains by about 16 mV at 1.08 V and takes the same from the steering devices. The sign-off run gives 17.15 mV at slow and 10.43 to 31.07 mV in the mismatch run. It cost about 1% of fc at slow, 85 C and 1.08 V (4.818 against 4.762 MHz in the ac bench), because the steering devices sit nearer the edge of triode when hot.

## Centre frequency over supply and temperature
With each corner's trimmed code held, the ac bench of the sign-off run of 2026-12-24 15:21 UTC gives these centres (MHz):

| Corner, code | 0 C, 1.08 V | 0 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|
| tt, 11 | 4.865 | 5.056 | 4.822 | 5.020 |
| slow, 25 | 4.887 | 5.089 | 4.762 | 5.006 |
| fast, 3 | 4.903 | 5.097 | 4.824 | 5.030 |

The supply part is +4.1% at slow and +4.0% at fast from 1.08 to 1.32 V at 0 C (+5.1 and +4.3% at 85 C). The temperature part is -2.6% at slow and -1.6% at fast from 0 to 85 C at 1.08 V (-1.6 and -1.3% at 1.32 V). Every corner now meets fc_pvt, with 1.3% to spare at slow, 85 C and 1.08 V.

The parts were placed in the model on the design with 20 pF tanks (slow, code 29): substituting the block runs' parameters of 1.32 V into those of 1.08 V one group at a time moved the centre by +3.1% through gmF, +1.4% through gmS and +0.6% through the X+ losses. The constant-gm core's lines carry about 21% more current at 1.32 V than at 1.08 V at slow (the tails went from 162 to 196 uA in an operating point), because its uncascoded devices see the supply on their drains. Substituting the 85 C parameters moved it by -5.7% through gmS and -1.1% through gmF: at 85 C the X+ steering device of VDTA1 sat 53 mV above its Vdsat, the steered fraction fell from 0.87 to 0.81 and the gmS pair ran unbalanced (97 against 160 uA). Twice as wide X loads did not change the temperature part (-6.1% against -6.3%, ac at fixed code 31), and a steering line at 0.78 VDD recovered 0.4%. The 0.6 scaling of the tanks brought the steered fraction at the slow code from about 0.9 down to 0.55, which is most of the improvement in the table above. A cascoded bias core and a steering line that follows the threshold are the remaining levers.

## Stage sources started at their phase
The first stage deck started every sinusoidal source at its node's phase at time zero, so the operating point held each node at its level plus the tone's value at that instant. The follower's coupling capacitor (3 pF with Rg of 400 kOhm, 1.2 us) and the line filters charged to that offset, which then decayed through the 1.2 us transient and leaked into the harmonics. The follower read 1.05% HD2 and 0.71% HD3 at OUT, and the phasor sum of the stages gave 1.71% HD2 and 0.84% HD3 against 1.11 and 0.13% in the shaper's own record (thd bench, tt, schematic, code 11). Each source now holds its level until its first rising zero crossing, at most one period in, and then carries the node's fundamental at its phase. The follower then reads 0.054% HD2 and 0.022% HD3, and the phasor sums 1.126 and 0.155%.

## TIA distortion at REF with a class A output
The TIA's own THD was 1.57, 2.32 and 6.74% at tt, slow and fast at full scale (thd bench, tia_thd_pct, sign-off run of 2026-12-24 15:21 UTC), and 1.38, 2.03 and 4.32% from the schematics. RF held its output at REF (0.72 VDD), so at fast the peak came within 28 mV of VDD, and the class A sink of 170 uA at tt saw load peaks of 70 to 95 uA through the drive capacitors. The output PMOS sat near weak inversion, so its current followed n1 almost exponentially.

Trials, thd bench from the schematics unless named (tia_thd_pct, tt / slow / fast):

| Trial | tt | slow | fast |
|---|---|---|---|
| 101.8 kOhm from IN to VDD alone, output at 0.5 VDD | 1.35 | - | 1.06 |
| and a class AB sink: its gate on NB through 205 kOhm, 1 pF from n1 | 0.41 | 0.68 | 0.35 |
| and the sink's gate on its own diode (built) | 0.10 | 0.12 | 0.27 |
| built, extracted core | 0.116 | 0.142 | 0.311 |

The level shift alone was not run at slow. It took the fast peak off the rail but left the class A stage's second harmonic (1.31% at tt). The first class AB trial missed 0.5% at slow (HD2 0.67%), because the PMOS ran at a gm/Id near 24 against about 10 for the sink (1u long, at NB's density), so the two devices' second harmonics did not cancel. Transients at that trial's level at slow (code 26) gave 0.59% with 2 pF from n1, 0.55% with the PMOS at 320u and 0.37% with the PMOS at 160u and 2 pF. A sink of twice the width on NB gave 0.15% but drew twice its current, so it was not kept.

The built stage biases the sink (60u by 0.5u) from its own diode (4u by 0.5u, 10 uA from PB) through 205 kOhm, and 2 pF carry n1 to its gate. The PMOS is 80u wide, so both devices run at a gm/Id of 14 to 15. The tail is 2u narrower to pay the diode's 10 uA, and the TIA takes 0.486 mA at tt against 0.491 before. The supply bench gives 2.243 mA at tt (extracted core).

THD at OUT was 1.131, 1.219 and 2.259% and is now 1.295, 1.192 and 3.119% (extracted core), because the TIA's own second harmonic had cancelled part of the mcc's at tt and fast. The mcc's distortion stays open on signoff/pending.

## TIA gain fell with the class AB output
With CF at 0.28 pF the class AB opamp took the TIA's transimpedance at 5 MHz from 69.1 to 66.2 kOhm at tt (ac of the shaper with the TIA's output probed, code 11, schematic). The ac bench's centre at tt fell from 4.973 to 4.945 MHz, and the noise bench rose from 2.424 to 2.558 pA/rtHz at tt, mostly because every contribution after the TIA rose by about 4%. The TIA loop now crosses at 71 instead of 40 MHz with the 5 pF element, at about the same phase margin (stability deck, tt), so the closed loop lost the peaking that the old opamp added below the RF CF pole. CF went to 0.25 pF (12.8 um), which gives 72.14, 69.14 and 65.15 kOhm at 4.17, 5.0 and 5.83 MHz against 72.15, 69.10 and 65.03 kOhm before at tt, within 1% at slow and fast. The ac bench then gives 4.980 MHz at tt and 5.037 MHz at fast against 4.973 and 5.033 before.

## Bias share of the input noise with the sink off NB
With the sink biased from its own diode, the bias core's share of the input noise rose from 0.160 to 0.274 pA/rtHz at tt (noise bench, schematic). An ideal current source in place of the diode's PB device left it at 0.277, so it came through NB into the tail. 205 kOhm and 2 pF on the tail's gate took it to 0.058 and the total from 2.468 to 2.454 pA/rtHz at tt.

The noise bench (extracted core) now gives 2.535, 1.866 and 3.794 pA/rtHz at tt, slow and fast against 2.505, 1.836 and 3.739 before. The level shift adds 0.403, 0.368 and 0.462 pA/rtHz of its own, and the opamp gives 0.846, 0.882 and 0.902.

## Distortion of the mcc at full scale
THD stayed above 1% at some corner in every trial below. The trials were made on the schematic with a transient of the whole shaper at a fixed code, levelled by its drive to 200 mVpp at OUT (0.5 ns step, the last five periods read), outside the sign-off. Each row adds to the one before unless it says otherwise. The least margin is the least Vds - Vdsat over the mcc in the last 1.4 us, with the device that sets it.

| Trial | Code tt / slow / fast | THD tt / slow / fast (%) | Least margin at fast (mV) |
|---|---|---|---|
| landed design, fast only | - / - / 3 | - / - / 2.18 (210 mVpp) | -93.0, xv1.xmfn |
| NB and PB behind 80 kOhm and 32 pF | - / - / 3 | - / - / 2.18 (233 mVpp, same drive) | -100.0, xv1.xmfn |
| gmF devices 0.5u long and about 1.5 times gmF, C1 seven and C2 three 37.4 um units | 17.5 / over 31 / 5.5 | - / - / 1.68 (code 6) | -46.0, xv1.xmfn |
| and VPT at 0.68 VDD, STD at 0.835 VDD | - / - / 6 | - / - / 0.99 | -41.4, xv2.xmxb |
| as the row before with C1 and C2 as built in 41 um units | 12 / 29 / 3 | 1.06 / 1.30 / 1.26 | -33.5, xv2.xmxb |
| and STD at 0.82 VDD | - / - / 3 | - / - / 1.16 | -19.3, xv2.xmxb |
| dump devices four times wider | - / - / 6 | - / - / 1.32 | -31.2, xv2.xmxb |
| VPT and STD on a divider to a replica foot instead (STD 0.97 V at tt) | 12 / 29 / 3 | 1.06 / 1.45 / 1.30 | -37.2, xv2.xmxb |
| dump devices eight and steering devices three times wider | 13 / 25 / 5 | 1.58 / 1.62 / 1.31 | -53.5, xv1.xmxb |
| STD at 0.815 VDD, VPT from the replica network as built | 12 / 29 / 3 | 1.06 / 1.39 / 1.18 | -28.9, xv2.xmsa |
| steering devices and their replica 2u long | 11 / 28 / 2 | 0.84 / 1.13 / 1.51 | -70.5, xv2.xmsa |
| STD at 0.835 VDD and the class AB TIA (built) | 11 / 29 / 2 | 1.02 / 1.21 / 1.36 | -25.7, xv2.xmsa |

The landed design's fast corner was set by saturation: at the peaks the gmF device on PORT1 stood 93 mV in triode, and the primary swung 1.4 times the secondary. The shorter, wider gmF devices raised k from 0.27 to 0.44 at fast (model bench), so PORT1 now swings less than PORT2 at every corner, and the replica lifts VPT at fast so that the gmF devices on the ports stay within a few millivolts of saturation there.

What remains is the stack of the gmS side at fast. The X+ steering device (drain on the C node), the gmS pair device under it and the pair device on the port share the room between the C node and VPT, and their margins add up to about Vth of the gmF device plus Vth of the pair device, less the steering device's Vdsat and the swings. At ff, 85 C and 1.32 V that sum is below zero at full scale in every trial, so moving STD or VPT only moves the miss from one device to the other.

At tt and slow the stacks are saturated, and the stage budget of the thd bench shows where the second harmonic comes from: the steering quads make most of each gmS stage's HD2 (0.68 and 0.91% shares at OUT at tt with the wide quad, target 0.1%). The mechanism is the steering device's output conductance times its signal current: its drain sits on the C node, whose swing modulates the passed fraction by about gds / Id times the swing (1.35 per volt times 53 mV, 7%, in the landed design), and that product with the current's own modulation is a second harmonic of about half of it. Widening the quad deepened its weak inversion but lowered the dumps' Vgs, so the steering device lost Vds and the product grew (the row with eight times wider dumps). Lengthening the steering devices to 2u halved gds / Id and took tt from 1.06 to 0.84%, but their higher Vgs took the room of the pair devices at fast.

The next step is more room for the steering device: a C-node swing cut by a larger w0 tau (gmF higher again with the coupling node's conductance), or a steering device whose drain is held by a cascode of its own, which needs more than the sixteen transistors of each VDTA.

## Start-up at slow near its limit
The macro's supply current settles within 10% 9.53 us after the supply ramp at slow (startup row, limit 10 us; sign-off run of commit 1d5e410), against 7.14 us for the landed design. The bias core itself settles at once. A run with the VPT network at half its resistance (and twice its current) gave 9.49 us (startup bench at slow, extracted core), so the network's own time constant is not the cause. The lines keep their 62 kHz pole, and the class AB TIA alone gave 7.2 us, so the rest is the repaired mcc's settling behind the lines. It was not found in this work and is left as a risk: the row holds with 0.47 us to spare.

## Tian probe in the follower's source lead
To show the follower's own stability with a large load, a probe was put between the follower's source and OUT inside the whole shaper (a copy of buffer_stage and shaper generated with the source lead brought out, pins bench at tt, code 10, 2 pF). Tian's formula gave -95 dB at 1 kHz falling to -195 dB at 2 GHz with no 0 dB crossing, so no phase margin exists. The follower's feedback acts through its own Vgs inside one device, so cutting the source lead splits two one-ports (the device's 1/gm, about 600 Ohm at 5 MHz, and the load) instead of opening a loop. Not kept. The pins bench gives the margin of the replica loop, the follower's only loop, with each load, and requires the transfer not to rise again above the band.

## Code input sweeps over the target's time
The first code_inputs bench swept each pin in 2 mV steps with the other four held low and then high, which took 140 s of CPU at tt, about 7 CPU minutes over the three corners against 10 for the whole of `make interface-pins`. Holding the others high moved no VIL or VIH by 0.1 mV at tt at either supply, because each code inverter sits alone on its pin. The bench now holds the others low and steps 5 mV (36 s at tt). A trial with abstol 1e-15 for the pin current changed the fast corner's current at 0 V by less than 0.1% and at VDD from 125.7 to 128.4 pA (1.32 V, one pin), at four times the run time, so ngspice's default abstol of 1 pA was kept, and the table notes that currents of a few pA lie near it.

## Integration transients with gear at 8 ns
The code-step deck first ran with gear integration at 8 ns, half the cost of gear at 4 ns. In a 24 us run at tt (code 0 to 31 at 2 us) the amplitude of OUT differed from the 4 ns run by up to 2.3% of the final amplitude from 4 us after the step on, and its 1% settling time came out 0.4 us short. Trapezoidal integration at 8 ns stayed within 0.05% of the 4 ns envelope from 2 us after the step on and gave the same settling time, so the code-step and power-up decks use it.

## Amplitude fit without the harmonics
The period-by-period amplitude was first fitted with an offset, a slope and the tone alone. Over one period the slope is not orthogonal to the harmonics, so it took part of them and passed it to the tone: a tone with a second harmonic of a third of its amplitude read 25% low in the unit test. The fit now carries the harmonics up to the ninth.

## Code-step run of 32 us
The first code-step runs lasted 32 us with the step at 1 us. At tt the step from 31 to 0 had not settled in them (the last five periods 0.034% under the five before, against 0.02%), and the longer run of 64 us gave 22.2 us. The deck now runs 44 us, in which every corner settled at the first run (slowest 25.4 us, step from 31 to 0 at slow).

## Trim law as the square of the DAC current
A current law fed ideally into the steering replica (a behavioural source in a scratch copy of the DAC, schematic mcc, 32-code AC maps at 1.2 V and 27 C over the tt, ss and ff sections with their R and C) placed the square law first. With the steered fraction as (b + code) squared and bases of 20, 22 and 24, the fast corner trimmed at code 2 with steps of 3.32, 3.03 and 2.77%, and slow at codes 24, 26 and 28. The centre does not go as the square root of the steered fraction. The model gives f as gmS to the power 0.45 (the equal-level centre with both gmS scaled), and the quads' split of the signal current, in moderate inversion, gives gmS as the DC fraction to the power 0.75, so the square law makes f go as I_DAC to the power 0.68. That leaves two codes at the fast end and steps near 3%. Not kept.

## Hyperbolic fraction from the replica's own tail
The ideal law a (b + code) / (N - b - code) with b 22 and N 74 gave codes 3, 15 and 27 at fast, tt and slow and steps of 2.14, 1.83 and 2.35%. Built the cheap way, as a second DAC that shrinks the replica's tail, the replica's current density falls with the code while the quads' stays, so the quads' split drifts from the replica's. With the same parameters fast trimmed at code 0, out of range low, and the best retuning (b 18, N 66) gave fast at code 2 with 2.54% and steps up to 3.98% above slow. Not kept: the replica stays at the quads' density, and the division is done apart from it.

## Weak-inversion divider, first cuts
The divider of spice/dac.sp with three denominator units a code step and 78 unit fingers starved pair A's dump device at code 31 (A's split 0.986), so B's output stopped rising. With 87 unit fingers the map was too flat: span 1.63 to 1.69 and the fast corner out of range low (code 0 at 5.086 MHz). Five units a step, 120 unit fingers and pair devices of 320u gave codes 3, 17 and 29 and steps of 1.93, 1.74 and 2.69% (schematic mcc).

## Node names that differ only in case
Pair B's common source was named SB beside the base cell's node sb. SPICE names are case-insensitive, so the base current flowed into B's tail and A's diode carried 7 nA. The common sources are CA and CB.

## Divider's gate reference at a fraction of VDD
With the pairs' reference gates on a tap of the STD divider at 0.6 VDD, B's output device sat one Vsg under VDD on BO while A's diode sat at its own Vgs over CA. B's split rose 11% from 1.08 to 1.32 V through DIBL, and fc_pvt fell to 4.686 MHz at tt, 85 C, 1.08 V (extracted core). Pair devices of 4 um cut it to 8% only. With the gates on PU, one Vsg under VDD like BO, both drains keep their voltages and the steered fraction moves 1.1% over the supply.

## Unit line fed from NB
Fed from an NMOS finger on NB, the unit line made the steered fraction nearly flat with the supply (-1.5% from 1.08 to 1.32 V at 0 C), where the older DAC's cells on PB made it fall 7.2% and so offset the rise of the gmS pairs' current with the supply. fc_pvt reached only 4.701 MHz (fast, 85 C, 1.08 V). A 2 um long NMOS feeder gave -4.5% with the supply but a temperature term of its own: slow at 85 C and 1.08 V fell to 4.601 MHz and slow at 0 C and 1.32 V rose to 5.345 MHz. The unit line now takes one 8u/1u finger of PB through an NMOS mirror. At 85 C and 1.08 V the fraction stands 5.3% above its 27 C, 1.2 V value (2.5% before), and fc_pvt is 4.725 to 5.260 MHz over the three corners (ac benches at fast, tt and slow on the extracted core, before the final run).

## Divider's tail from NB, and mismatch at slow
With pair A's tail on two NB fingers (2u/1u) and pair B's on one, the sign-off run of commit 3cb641c stopped in the headroom_mismatch row: at slow, sample 4 needed a code above 31 (the trim tones still 0.125 dB apart at code 31), and the other samples trimmed at codes 24 to 29 against 27 nominal (tt samples 13 to 19 against 16). Near the pole of (22 + code) / (216 - 5 code) the fraction goes as the 2.8th power of the ratio of unit current to tail current, so the 1u-long mirrors that set that ratio (about 6% of mismatch) spread the slow code over five. The tail is now 216 units of the unit line through a large NMOS mirror, B's tail one PB finger through another, and B's output mirror is 4 um long. A trim run with 20 mismatch samples at slow then gave codes 27 to 29 (sigma 0.64 code) and 5.039 to 5.144 MHz, and the extracted ac benches gave fc_pvt 4.753 to 5.158 MHz over the three corners.

## pole_ratio at slow after the trim law
The sign-off run of commit 68d0278 (a clean clone, outside CI) met every row but thd and pole_ratio: 9.76 at slow against 10. The legs' pole is fixed, but the upper -3 dB edge is taken at slow's own 1.08 V and 0 C at its trimmed code, and the divider's supply term (B's tail from PB) lifts the centre there to 5.07 MHz, where the older DAC left it near 4.93 MHz. In the model on that run's parameter sets, 4% more coupling conductance kept every code (the equal-level gmS moved by 0.5%) and cost 1.5% of bandwidth. The legs are now 5% lower in resistance (1.24 kOhm), and the model bench at slow, tt and fast gives pole_ratio 10.31, 10.88 and 11.41 with codes 28, 16 and 2.

## fc_trim at slow after the legs
With the coupling legs at 1.24 kOhm, `bash .ci/run` on a clean clone of commit e4ab592 gave fc_trim 5.1076 MHz at slow (code 28) against 5.1, with 4.9296 at fast and 4.9879 at tt. Slow's equal-level point lies about 1% above the centre and its step is 2.4%, so half a step plus that offset reach the limit. Trim runs at the three corners with 124, 125, 126, 130 and 134 fingers on the unit line's diode gave 5.105, 5.103, 5.100, 5.090 and 5.081 MHz at slow and 4.929 to 4.920 MHz at fast, all at codes 28, 16 and 2. 134 fingers leave slow and fast about 0.4% inside the row. The fault patch for C2 also needed its context renewed after the legs' comment changed.

## Operating point at 134 unit fingers
`bash .ci/run` on a clean clone of commit 7ca10a5 (134 fingers) failed the monotonic row at fast: -2.39% from code 27 to 28. The schematic map at fast is smooth there (steps 2.02 and 2.13%), but in the extracted run at code 28 gmin and source stepping failed and ngspice's transient fallback left an operating point whose response peaked 4% low. The same run fell back twice more (a headroom mismatch sample at slow and the coupling bench's levels at slow). With 130 fingers the codes benches at fast, slow and tt ran without a fallback (steps 1.94, 2.37 and 1.63% next to codes 2, 28 and 16), and the trim runs give 4.923, 5.090 and 4.978 MHz at fast, slow and tt.

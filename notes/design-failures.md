# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at tt unless a corner is named.

## Wide single-finger devices carry the wrong current
A PMOS of w=80u l=1u with one finger, on the gate of an 8u/1u reference at 10 uA, carried 1.5 uA instead of 100 uA. The kit's model misbehaves for single fingers far beyond the reference width, and even at 20u the NMOS current per micron differs from a 2u finger by about 20%. Every mirror device is now built from fingers of its reference's own width (2u for NB copies, 8u for PB copies), with ng equal to the finger count.

## Coupling node 100 mV low
The gmF tails (NB) and loads (PB) of both VDTAs differed by about 20%, and the split-tail pair passes the whole difference of both sides into ZN, so the coupling node sat at 0.77 V instead of 0.86 V. The cause was the finger widths above. With matched fingers the residual is under 5 uA per VDTA.

## gmS pair in triode
With the pair's reference gate and the steering gates both at VREF, the pair's drain sat 0.09 V above its source (vdsat 0.15 V) and gmS was a third below target. The steering quad now has its own line STD and the pair compares ZP with a lower port reference VPT, both made by one divider in the dac (0.77 VDD and 0.65 VDD). VPT is decoupled with 30 pF because it is a signal reference of the gmS pairs.

## Steering replica in triode
A PMOS follower from the replica's drain to STX was meant to give the DAC cells more headroom, but its Vsg exceeds the replica device's Vgs, so the replica ran at 12 mV of Vds. The replica device is diode-connected instead.

## Secondary overdamped
With X-2 on PORT2 as the planned damping, the ports' own output conductance (about 50 uS at PORT2, 140 uS at PORT1) added to gmS2 and the band came out 3.6 MHz wide with 80 dBOhm. X-2 now goes to VDD and the secondary is damped by 16 kOhm of rppd legs to 0.65 VDD. Note that Q_p and Q_s now depend on transistor output conductance, so the bandwidth follows the process (open at slow).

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
With the line filters in, the fast search stops at code 0 with the high tone 0.44 dB above the low one (trim bench, fast), where it trimmed at code 1 before. The tt code moved from 9 to 8 and the bandwidth at tt fell from 2.71 to 2.62 MHz (ac bench at code 8). Filtering one line at a time (trim deck at fast, code 0, 1.2 V and 27 C) shows the share of each: PB -0.65 dB, PL -0.25, NB -0.21, STX -0.17, STD and VPT under 0.05. The signal currents through the gate capacitance of the loads and tails used to move the unfiltered lines, and that coupling set part of the centre frequency and damping. The filter core and the DAC range must be set with the filtered lines. Open, for the DAC's base and range.

## Dead-bias guard of the start-up bench
The start-up bench also measures the settling of the whole macro's supply current, because the filtered lines reach the mcc with a time constant of about 2.6 us (4.8 us at slow with the gate load). With the start-up fault applied the macro still draws 0.36 mA at tt and 0.45 mA at fast from its dividers and the parts on raw lines, so a guard of 0.5 mA would have passed a dead bias at a slightly higher leakage. The guard is 1 mA, against 1.6 mA for a started macro at slow. Settling after the ramp is 2.1 us at tt, 6.3 us at slow and 1.2 us at fast (startup bench).

## Supply current read before the lines settled
With the line filters in, the supply bench read 2.219 mA at tt (code 8) in its window 13 to 15 us after a 5 us ramp, while the current settles at 2.274 mA. The lines reach the mcc's tails and loads through 320 kOhm, and the gate load of those devices adds about 5 pF to each line's 8 pF. The bench now averages from 43 to 45 us after the ramp, which gives 2.274 mA (supply bench, tt).

## Replica loop probe not netlisted
The stability bench opened the buffer's replica loop at the ports AMP and BIAS of buffer_stage, the cell that buffer wraps. The sign-off tool only netlists cells that a deck instantiates by name, so buffer.sp was left out and ngspice stopped with "Mismatch: 0 formal but 3 actual params" (stability bench, slow). The bench places the closed buffer beside the opened stage.

## Open: noise at the fast corner
The aim is 3.5 pA/rtHz at the worst corner. The fast corner is out of trim range, so these are noise bench runs at fast on the schematic with the code set by hand: line filters with RF at 80 kOhm gave 3.75 pA/rtHz (code 1), the doubled opamp input stage 3.77 (code 0, opamp share from 1.04 to 0.89), and a pair twice as wide 3.77 (opamp 0.75). VDTA2 alone gives 3.32 pA/rtHz there and VDTA1 1.23, so the aim can only be met in the filter core. The blocks of the front end and bias (opamp, RF, lines, buffer, bias, vref) add up to 1.26 pA/rtHz at fast.

## Open: distortion and headroom
THD is 2.3% at tt and 3.0% at slow, almost all second harmonic, which comes from the gmS2 pair and the X-side steering devices of VDTA2 running within a few mV of vdsat at the signal peaks (the headroom row is met at slow by 0.14 mV only). A larger, more degenerated gmS1 stage did not change it and cost 200 uA and C1's parasitic ratio, so it was taken back. The port node is both the gmF drain and the gmS gate, so raising or lowering VPT moves the deficit from one stack to the other. Listed on signoff/pending.

## Degeneration resistor too short to draw
VDTA1's gmF degeneration (rppd 2u by 0.3u) is below the PCell's least length of 0.5 um, and the PCell silently draws 0.5 um, so LVS found W=2 L=0.5 against L=0.3. It is now 2.7u by 0.5u, which has the same resistance within 0.2% (73.9 against 73.8 Ohm at tt, head resistance included). vdta.sp takes the width as the parameter wdf.

## C1 larger than one MIM may be
C1 as one 81.6 um MIM broke MIM.g (at most 5625 um2 per device). C1 and C2 are now arrays of one 36.5 um unit, five for C1 and two for C2, which keeps both areas within 0.1% and makes their ratio a whole number of units. The bottom plates are joined by narrow Metal5 bridges, because a Metal5 plane over the array is wider than 30 um and needs slits (Slt.c.M5).

## C node parasitic at the fast corner
The first drawn core gave cap_ratio 10.03 at fast, against 11.6 on the schematic. The extraction adds about 150 fF on CN1 and 70 fF on CN2, most of it to VSS and to the neighbouring lanes of the routing channel. CN1 and CN2 now share the channel lane next to the output stages, and an empty lane on either side of them and of CPL keeps the lateral coupling down, which gave 10.79. VDTA2 is drawn mirrored, so that its gmF pair and X stages sit next to C2 and the CN2 lane is short, which gave 10.92, and segments with an even finger count keep the X drains inside the segments, which gave 11.04. Note that each 36.5 um MIM unit adds about 8 fF of top-plate fringe to VSS in the extraction, about 40 fF of the 135 fF that the layout adds on CN1.

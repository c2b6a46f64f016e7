# hospitalechoshaper

A receive shaper for one channel of a wearable ultrasound patch chip on IHP SG13G2. The analog hard macro turns the piezo element's current into a 5 MHz band-pass voltage for the channel's ADC. A resistive-feedback TIA converts the current, a synthetic transformer of two VDTAs forms a double-tuned band-pass, and an AC-coupled source follower drives the ADC. A 5-bit current DAC trims the centre frequency, and a tester procedure picks the code at 1.2 V and 27 C.

```
            +-------+ 417  8.4p PORT1 +-----------------------+ PORT2  Cc  +--------+
 IN o---+---|  tia  |-/\/\-||---+---| mcc: VDTA1  VDTA2      |---+---||--+-| buffer |---o OUT
        |   | RF|CF |             |   | C1, C2, R (rail legs)  |   |       | +--------+    2 pF
  5 pF ===  +-------+   5.3k legs + === 3.6p                  |  === 11p    Rg from replica
 (element)     REF                |   +-----------------------+   |  21.7k legs to 0.35 VDD
                                        ^ NB, PB      ^ STX, STD, PL, VPT
                                        +--- lines ---+   (rppd and cmim, pole near 62 kHz)
                                        |             |
   bias (constant-gm, start-up) --------+             |
   vref (0.72 VDD)                             dac <--+-- CODE[4:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | input | element current; the element (a current source with 5 pF) is between IN and VSS; DC at REF |
| OUT | output | band-pass voltage, DC 0.5 VDD, 200 mVpp full scale into 2 pF |
| CODE4 to CODE0 | input | static trim code, CMOS levels, binary, CODE4 is the MSB |
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 85 C |

## Design

Each block is one hand-written subcircuit in spice/. The leaf cells bias, vref, opamp, dac, buffer and lines and the drawn core mcc are listed for sign-off, and the benches simulate mcc from its extracted layout. The levels above (tia, shaper) are included by the benches.

| Cell | Contents |
|---|---|
| bias | beta-multiplier constant-gm core with rppd R_B, leakage sink and start-up branch; lines NB and PB |
| vref | rppd divider to 0.72 VDD with 50 pF of cmim |
| tia | two-stage Miller opamp (300 uA input pair, class AB output of a PMOS common-source device and an NMOS sink whose gate follows the first stage through 2 pF) with RF 80 kOhm and CF 0.25 pF, RF CF pole near 8 MHz, and 101.8 kOhm from IN to VDD, whose current through RF holds the output at 0.5 VDD |
| mcc | VDTA1 and VDTA2 (gmF devices 0.5 um long, steering quads 2 um long), C1 (five 41 um cmim units, about 12.6 pF) and C2 (two units), coupling resistor of 1.24 kOhm made as rppd legs to the rails at 0.72 VDD |
| lines | 320 kOhm of rppd and 8 pF of cmim on each of PL, STX, STD and VPT before the mcc, and 80 kOhm with 32 pF on NB and PB, the same pole at a quarter of the impedance in the band |
| dac | code inverters, a unit line of about 0.08 uA per finger (one PB finger into 130), a numerator DAC (base of 22 units, then 1, 2, 4, 8 and 16) and a denominator DAC (5, 10, 20, 40 and 80 units), a weak-inversion divider (pair A on a tail of 216 units less the denominator DAC, pair B on one PB finger) whose output goes 3.5 times into a steering replica on a 30 uA tail, load replica for PL, divider for STD (0.835 VDD), and VPT from a replica of the gmF device on ZP, which sets it near 0.65 VDD at tt and slow and 0.67 VDD at fast |
| buffer | NMOS source follower in an isolated p-well, AC-coupled through Cc of 3 pF, biased through Rg of 400 kOhm by a cascoded replica loop that holds OUT at 0.5 VDD |
| shaper | drive of 417 Ohm and 8.4 pF from the TIA into PORT1, Cp 3.6 pF with 5.3 kOhm legs to 0.65 VDD, Cs 11 pF with 21.7 kOhm legs to 0.35 VDD |

The supply bench gives 2.320 mA for the whole macro at tt.

The mcc follows the mutually coupled circuit of "Design of mutually coupled circuit employing voltage differencing transconductance amplifiers (VDTAs)" (section 2). Each VDTA has a degenerated gmF pair with split tails and a fixed-bias gmS pair whose drain currents pass through a steering quad. The quad sends a fraction of each drain current to the X outputs, set by STX against STD. In the DAC a weak-inversion divider makes that fraction grow as (22 + code) / (216 - 5 code) at tt, steeper than linear in the code, so the centre frequency rises by a step near 2% at every corner's code (a fraction linear in the DAC current gave 4.7% at the fast corner's code, because the centre goes as about the 0.34 power of the fraction). The gmS pairs compare ZP with the port reference VPT, and the quad compares STX with STD. The DAC's replica steering pair sets STX and its load replica sets the X load line PL. X- of both VDTAs goes to VDD. VDTA2's gmF tails carry about 132 uA per side at tt, because its ZP output takes one side of the pair alone and the second harmonic follows the modulation of that side.

The gmF devices are 0.5 um long with half the degeneration of a 0.8 um design, so gmF is about 1.5 times higher at the same tail current. That raises k to about 0.44 (model bench), so PORT1 swings less than PORT2 at every corner, and C1 and C2 are made of 41 um units to hold the trim codes. The steering devices are 2 um long, as is the DAC's replica, because the steering device's output conductance times its signal current gives most of the gmS stage's second harmonic, and a longer device halves it.

The gmF device on ZP has Vds - Vdsat of about VPT - V(CN) + Vth less the swings, so a port reference that is a fraction of VDD leaves it in triode at ff, 85 C and 1.32 V, where Vth is lowest. VPT therefore comes from a network of three resistors to VDD, VSS and the source of a replica of that device (gate at 0.73 VDD, at the gmF devices' current density), which puts VPT at 0.648 VDD at slow, 0.661 VDD at tt and 0.674 VDD at fast. The steering line STD is a divider at 0.835 VDD.

The TIA drives PORT1 through 417 Ohm and 8.4 pF, so the current into the primary goes as s V(TIA). The primary (12 pF in all) is damped by 5.3 kOhm legs to 0.65 VDD, the level at which the gyrator holds PORT1, and the secondary (11 pF) by 21.7 kOhm legs to 0.35 VDD. The secondary is tuned below the primary and damped about three times less. With that tuning, that damping and the factor s of the drive the response is close to geometrically symmetric, so the trim tones level near the centre of the band at every corner. The derivation and the model search that chose the point are in the design notes. The 417 Ohm keep the drive capacitors off the opamp's output. With them shorted the loop has 45.5 degrees of phase margin at tt with a 3 pF element, against 54.6 degrees with them (the stability deck at tt with cel at 3 pF, run with and without the 417 Ohm outside the sign-off on the netlists of the run in Results).

The gate lines reach the mcc through the cell lines, so the noise of the bias core and the DAC's replicas is filtered near 62 kHz. NB and PB feed the tails and loads whose drains and sources swing, so they have 80 kOhm and 32 pF instead of 320 kOhm and 8 pF, which keeps the pole and cuts their impedance in the band to a quarter. The opamp (in the TIA) and the dac take the raw NB and PB, the buffer takes the raw NB, and vref takes neither. RF at 80 kOhm refers every contribution after the TIA to the input through twice the gain.

The trim procedure (shaper/trim.py) reads the output amplitude at 4.167 MHz and 6.0 MHz and binary-searches the code until the two are equal, keeping the neighbour with the smaller difference. When the difference has one sign at codes 0 and 31 it stops with an error that names the end it reached. At 1.2 V and 27 C it picks code 16 at tt, 28 at slow and 2 at fast.

## Layout

The synthetic transformer mcc is the drawn core. layout/mcc.py draws it with the kit's PCells (`make gds` writes build/gds/mcc.gds), and `make layout-png` renders doc/mcc-layout.png. Every device sits in one of two rows on either side of a routing channel, in which each net has its own Metal2 lane and every terminal drops to its lane on a Metal3 column. The gmF and gmS input pairs are placed ABBA with dummies at both ends, and the tails, steering quads and loads are interdigitated in segments of at most six fingers. Each group has its own ptap1 or ntap1 strip along its outer edge. C1 and C2 are MIM arrays beside the channel, the coupling legs lie between the two VDTAs, and CN1 and CN2 share the lane next to the output stages with an empty lane on either side.

The drawing takes the sizes from two tables at the top of layout/mcc.py, one for each VDTA, which hold the pin nets and the parameters of the instance in spice/mcc.sp. After a resize, the same values are entered there and `make gds` redraws the core. The capacitor arrays and the legs have their own lines below the tables.

mcc has three test pins beside its ports (CN1, CN2 and the coupling node CPL), which the port bench drives. The bench `ports` holds mcc alone with the bias and the DAC at mid-scale code, drives each of the three nodes in turn with every other port at its DC level, and prints cap_ratio, the smaller of C1 and C2 over the rest of their node's capacitance at 5 MHz.

| Check | Result |
|---|---|
| drc | no errors in the kit's KLayout deck |
| lvs | match |
| pex | capacitance only |
| cap_ratio | tt 14.21, slow 16.62, fast 11.69 (at least 10) |
| own rules | LU.b and the wide-line spacing rules: no violation |

Figures from `signoff run signoff/mcc.toml` and `make rules` in the same run of `bash .ci/run` as the Results below. The fault tests/faults/x_load_on_pb.patch straps the X+ loads to PB and is caught by lvs.

layout/rules.py measures two of the kit's rules on the GDS apart from the kit's deck: every part of an N+ area outside a well within 20 um of a contacted substrate tie (LU.b), and the space beside a wide line (0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um; 0.6 um where width and run both pass 10 um; 5 um beside TopMetal2 wider than 5 um over a run above 50 um). It prints each violation with its place and what it measured, and exits non-zero on any violation and on a missing or unreadable GDS.

## Model

shaper/model.py computes the transfer and the input-referred noise of the whole shaper from the non-ideal port equations of "Design of mutually coupled circuit employing voltage differencing transconductance amplifiers (VDTAs)" (section 3). One function gives a VDTA's port matrix (eq. 16 with the tracking gains and the port admittances of its fig. 5), one assembles the network (both VDTAs, C1, C2, the coupling resistor, the TIA as a two-pole transimpedance with its output impedance, the drive into PORT1, the damping legs, Cp, Cs, the follower and the bias lines NB and PB behind their filters), and one sums the noise. Each input of a gmF stage has its own gain into ZP, and the lines NB and PB are nodes of the network, because either simplification moves the centre by more than 1% (doc/design_review.rst, items 20 and 21).

The parameters come from block runs (shaper/blocks.py) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner's supply, temperature and code: a levels deck reads the shaper's DC levels, then the extracted mcc is held at them with one port driven at a time, and the TIA, the follower and the passives run alone. Every entry is fitted at 5 MHz and written to a parameter file beside the run. The model bench prints fc_error_pct (the model's centre against the transistors' ac run), the model's noise beside the transistors' .noise figure, and the loaded Q of each tank (qp, qs), the coupling k and kq = k sqrt(Qp Qs). A tank's Q is w0 times its capacitance (the port's own with Cp and the drive capacitor, or with Cs and the follower's input) over every load on the port: the legs, the port's own conductance, the drive's or the follower's share, and the rest of the mcc seen at the port with the other port open (the C node's loss through the gyrator with the coupling node's and the lines' shares). At tt the model bench gives qp 0.938, qs 2.521, k 0.304 and kq 0.468 (signoff sim model at tt on the netlists of the run in Results), so the tanks are far from critical coupling. Of the primary's 413 uS at tt the legs take 187, the port's own conductance 100, the rest of the mcc 88 and the drive 38 uS, against w0 C of 387 uS. The coupling bench prints the mcc's k and M12 / M21 at mid-scale code, which the C2 fault (tests/faults/c2_three_units.patch) moves out of its row.

The yield bench trims model parts with the tester procedure of shaper/trim.py and counts those within 2% of 5.0 MHz (stretch row trim_yield). It runs the block runs at five process points of the kit at 1.2 V and 27 C (tt, MOS ss and ff, res wcs, cap wcs), sweeps the gmS stages over all 32 codes at each, and sizes the mismatch of gmS1, gmS2, C1 and C2 from 20 mismatch samples. Each of its 2,000 parts (seed 1) draws MOS, R and C in sigmas of those corners, the mismatch, and a level error of 0.05 dB at 3 sigma in every reading. doc/datasheet.rst gives the figures.

The thd bench also finds where the distortion is made. It takes the DC level and the fundamental (amplitude and phase) of PORT1, PORT2, CN1, CN2, CPL, the TIA's output and OUT over the last five periods of the levelled transient, and prints port1_over_port2. A stage deck (shaper/stages.py) then drives every stage alone with pure sinusoids at those levels, amplitudes and phases. The gmF and gmS halves of each VDTA run with their own bias, DAC and line filters, the TIA runs on the element's current with its front into PORT1 held at the port's fundamental, and the follower runs from PORT2 into 2 pF. The deck reads the second and third harmonic of the current that each VDTA stage delivers into its outputs (ZP and ZN of a gmF stage, X+ of a gmS stage) and of the voltage at the TIA's output and at OUT, over the last four of six periods. The model carries each current to OUT through its network at 10 and 15 MHz (model.injection_to_out) and the TIA's harmonics through the front into PORT1 (model.tia_voltage_to_out), and the follower's harmonics land at OUT as they are.

A gmS stage's steering quad is separated from its pair. The deck reads the drain current of the X+ steering device and of the pair device under it, and the quad's own part is the steering device's harmonic less the pair device's harmonic times the ratio of their fundamentals. Each figure is in % of OUT's fundamental: share_tia_pct, share_gmf1_pct, share_gms1_pct, share_gmf2_pct, share_gms2_pct and share_buffer_pct (the root sum square of the stage's HD2 and HD3 at OUT), share_quad1_pct and share_quad2_pct (HD2), and per harmonic the sum of the six stages' magnitudes (hd2_sum_pct, hd3_sum_pct) and the magnitude of their phasor sum (hd2_phasor_pct, hd3_phasor_pct). OUT's own out_hd2_pct and out_hd3_pct are printed beside them. The table with phases goes to stage_budget.txt in the run folder and to stderr. None of these figures gates a row. The extracted mcc has no vdta instances, so under sign-off the stage deck takes the vdta and its sizes from the schematic, without the layout's capacitances, while the network comes from the block runs on the extracted core. The addition costs about 30 s of CPU at a corner (block runs 24 s, stage deck 6 s at tt). `make stage-budget` prints the tables at tt, slow and fast, and `python3 -m shaper.bench stages` runs the search, the levelling and the budget alone with the environment that the sign-off gives a command bench.

## Results

Figures from `signoff run signoff/shaper.toml` in `bash .ci/run` on a clean clone of commit 3965c21, run on 2026-12-25 and finished at 04:13 UTC (28 minutes for the whole of .ci/run on 8 cores, with `make interface-quick` beside the sign-off; 1595 s of spec and 40 s of faults in the sign-off, of which the yield bench alone took 956 s before its process points ran side by side). Figures are printed by `python3 -m shaper.results build/signoff/shaper`. Every row is measured at the code the trim procedure picks for that process at 1.2 V and 27 C (tt code 16, slow 28, fast 2). Ranges cover the supply and temperature combinations, the element capacitances or the 20 mismatch samples. Rows that fail are on signoff/pending with their best figures. The stretch rows ripple_tight and trim_yield gate nothing.

The source column says what was simulated. "Extracted core" means the mcc from its extracted layout (capacitance only) with every other cell from its schematic with junction areas and estimated wire loads. The tool's own values table labels every row "schematic", because the configuration is of kind models, but each run's cells.spice opens with the mcc extracted by Magic.

| Row | Unit | Source | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| fc_trim | MHz | extracted core | 4.978 | 5.09 | 4.923 | pass |
| fc_pvt | MHz | extracted core | 4.838 to 5.053 | 4.892 to 5.16 | 4.76 to 5.005 | pass |
| bw | MHz | extracted core | 3.348 | 3.218 | 3.412 | pass |
| bw_mismatch | MHz | extracted core | 3.291 to 3.386 | - | - | pass |
| ripple | dB | extracted core | 0 | 0 | 0 | pass |
| ripple_mismatch | dB | extracted core | 0 | - | - | pass |
| zt | dBohm | extracted core | 91.69 | 93.79 | 89.46 | pass |
| noise | pA/rtHz | extracted core | 1.978 | 1.551 | 2.757 | pass |
| thd | % | extracted core | 1.011 | 1.29 | 1.33 | fail |
| supply | mA | extracted core | 2.32 | - | - | pass |
| trim_span |  | extracted core | 1.758 | 1.813 | 1.725 | pass |
| monotonic | % | extracted core | 1.588 | 1.667 | 1.512 | pass |
| monotonic_mismatch | % | extracted core | 1.444 to 1.628 | - | - | pass |
| headroom | mV | extracted core | - | 21.53 | - | pass |
| cap_ratio |  | port deck of the model bench, extracted core | 14.21 | 15.73 | 12.76 | pass |
| pole_ratio |  | port deck of the model bench, extracted core | 10.9 | 10.33 | 11.42 | pass |
| model_fc | % | model against extracted core | 0.06371 | 0.1168 | 0.1193 | pass |
| function_tt | dBohm | extracted core | 91.48 | - | - | pass |
| function | dBohm | extracted core | 91.48 | 93.19 | 89.24 | pass |
| stability | deg | schematic | 63.87 to 64.59 | 63.19 to 69.88 | 61.06 to 65.74 | pass |
| startup | us | extracted core | 0 to 4.528 | 0 to 9.613 | 0 to 2.549 | pass |
| out_dc |  | extracted core | 0.5019 | 0.507 | 0.4999 | pass |
| stability_element | deg | schematic | 57.5 to 71.08 | 56.41 to 69.88 | 58.23 to 72.34 | pass |
| trim_step | % | extracted core | 1.632 | 2.369 | 1.939 | pass |
| headroom_mismatch | mV | extracted core | - | 4.996 to 28.78 | - | pass |
| coupling_symmetry |  | model of the extracted core | 0.8968 | 0.9237 | 0.9127 | pass |
| ripple_tight | dB | extracted core | 0 | 0 | 0 | stretch, met |
| trim_yield | % | model | 99.4 | - | - | stretch, met |

model_fc compares the model's centre with the transistors' at each corner's trimmed code (model bench), and coupling_symmetry is the model's M12 / M21 at mid-scale code (coupling bench). cap_ratio and pole_ratio are not transient or ac runs of the shaper. They come from the model bench's port deck, which drives the extracted mcc's CN1, CN2 and CPL in turn at the corner's code with every other node held, and the locked cap_ratio of the drawn core alone is in the Layout section. The model's own figures are in doc/datasheet.rst.

The headroom bench names the device that sets each margin (headroom_devices.txt in its run folder and on stderr), and its slow run gives margin_tt_mv and margin_fast_mv at tt and fast, each at its own trimmed code, as figures that gate nothing. It levels the drive on coarse transients (2 ns step, OUT saved alone) and then probes every mcc transistor once at that drive.

| Corner, code | Margin (mV) | Device |
|---|---|---|
| slow, 28 | 21.53 | VDTA2's X+ steering device (xv2.xmxb) |
| tt, 16 | 7.13 | VDTA2's X+ steering device (xv2.xmxb) |
| fast, 2 | -25.01 | VDTA2's gmS pair device on PORT2 (xv2.xmsa) |

The model bench prints the loaded Q of each tank, k and kQ (model.tank_q), and the VDTAs' own conductances against their nodes (gmS at a C node, w0 C at a port).

| Figure | tt | slow | fast |
|---|---|---|---|
| qp | 1.152 | 1.363 | 0.983 |
| qs | 3.298 | 4.210 | 2.743 |
| k | 0.445 | 0.438 | 0.433 |
| kq | 0.867 | 1.049 | 0.711 |
| loss_cn1_pct | 12.0 | 7.2 | 14.4 |
| loss_cn2_pct | 18.0 | 10.2 | 21.8 |
| loss_port1_pct | 38.0 | 27.2 | 54.3 |
| loss_port2_pct | 15.5 | 11.7 | 21.6 |

For 200 mVpp at OUT the TIA swings 365, 297 and 457 mVpp at tt, slow and fast, with 0.059, 0.072 and 0.082% THD at its own output (thd bench, tia_vpp_mv and tia_thd_pct).

The thd bench also finds where the distortion is made (the stage budget above). Every figure is in % of OUT's fundamental, from the same run.

| Figure (%) | tt | slow | fast | Budget |
|---|---|---|---|---|
| share_tia_pct | 0.027 | 0.027 | 0.032 |  |
| share_gmf1_pct | 0.090 | 0.053 | 0.237 |  |
| share_gms1_pct | 0.216 | 0.142 | 0.419 |  |
| share_gmf2_pct | 0.335 | 0.742 | 0.304 |  |
| share_gms2_pct | 0.547 | 0.530 | 0.831 |  |
| share_buffer_pct | 0.043 | 0.062 | 0.035 |  |
| share_quad1_pct | 0.261 | 0.129 | 0.484 | 0.1 |
| share_quad2_pct | 0.611 | 0.572 | 0.839 | 0.1 |
| hd2_sum_pct | 1.232 | 1.498 | 1.822 | 0.6 |
| hd3_sum_pct | 0.228 | 0.386 | 0.264 | 0.5 |
| hd2_phasor_pct | 0.980 | 1.360 | 1.111 |  |
| hd3_phasor_pct | 0.105 | 0.208 | 0.126 |  |
| out_hd2_pct | 1.008 | 1.277 | 1.327 |  |
| out_hd3_pct | 0.070 | 0.182 | 0.088 |  |

port1_over_port2 is 0.645, 0.481 and 0.796 at tt, slow and fast, so the primary now swings less than the secondary at every corner. The phasor sums of HD2 come within 4% of OUT's own at tt and 7% at slow, and 17% under it at fast, where VDTA2's gmS pair device on PORT2 leaves saturation at the peaks. HD3 is within its budget at every corner. The second harmonic of the gmS stages, and of VDTA2's quad above all, keeps THD over 1%: the quads are 1.3 to 8 times over their 0.1% share, and the design notes ("Distortion of the mcc at full scale") give the mechanism and the trials.

Input-referred noise at 5 MHz by block, from the contributions that the noise bench of the same run wrote, tabled by `python3 -m shaper.noise` with `--netlist` and the run's cells.spice, which finds each extracted device's schematic device by its model and nets (make noise-table prints the same tables from a new run). The ZN loads of both VDTAs share their nets (CPL, PB and VDD), so they form one block.

| Block | tt, code 16 | slow, code 28 | fast, code 2 |
|---|---|---|---|
| VDTA2 | 1.378 | 0.916 | 2.110 |
| opamp | 0.846 | 0.882 | 0.902 |
| VDTA1 | 0.788 | 0.564 | 1.095 |
| RF | 0.455 | 0.415 | 0.521 |
| VDTA1 or VDTA2 (ZN loads) | 0.417 | 0.311 | 0.586 |
| level shift | 0.403 | 0.368 | 0.462 |
| lines | 0.244 | 0.151 | 0.397 |
| coupling legs | 0.157 | 0.123 | 0.216 |
| buffer | 0.134 | 0.097 | 0.205 |
| damping legs | 0.096 | 0.077 | 0.128 |
| secondary legs | 0.091 | 0.068 | 0.138 |
| vref | 0.089 | 0.074 | 0.113 |
| bias | 0.050 | 0.031 | 0.091 |
| drive | 0.039 | 0.037 | 0.043 |
| dac | 0.014 | 0.008 | 0.023 |
| C1, C2, Cs, Cp, CF | 0.001 or less | 0.001 or less | 0.002 or less |
| total | 1.978 | 1.551 | 2.757 |

Phase margin of the TIA loop with a 3, 5 and 8 pF element is 57.5 to 71.1 degrees at tt, 56.4 to 69.9 at slow and 58.2 to 72.3 at fast, with the buffer's replica loop among them (stability bench, stability_element row).

The shortest benches at four crossings of the ranges that the three corners leave out, with the codes bench, were run on commit 68d0278, which has the coupling legs at 1.3 kOhm and 123 unit fingers where the commit above has 1.24 kOhm and 130. notes/crossings.md gives the table: the output reaches 200 mVpp at every crossing, the step next to each crossing's code is 1.91 to 2.40%, THD is 1.23 to 2.77%, and the headroom misses at three of them.

## Use

The tools signoff (the project's sign-off), ngspice 45, the IHP SG13G2 kit under $PDK_ROOT and the klayout Python module are needed. Python 3.11 with numpy and scipy runs the measurement, trim and model code, matplotlib draws the datasheet's plots, and pytest runs the tests. Only SIGNOFF PASS is signed off. While rows stand on signoff/pending the run ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | pytest and the rule script on the drawn core, then `signoff run` on every configuration in signoff/ beside `make interface-quick` with two simulations |
| `make tt` | the main job at the typical corner: the trim search, then the response figures |
| `make gds` | draws the mcc core into build/gds/mcc.gds |
| `make rules` | LU.b and the wide-line spacing rules on that GDS |
| `make layout-png` | renders doc/mcc-layout.png from that GDS with the pin names and a scale bar, and writes the core's size and pin table into doc/interface_layout.rst |
| `make interface` | every bench of benches/interface.toml (pins, code_inputs, supply_blocks, code_step and power_up at tt, slow and fast, with thd_level at tt beside them) into build/interface, then doc/interface_pins.rst, doc/interface_supply.rst and doc/interface_transients.rst; INTERFACE_JOBS (default 4) bounds the simulations of the three-corner call, and thd_level adds one |
| `make interface-quick` | the same without thd_level, keeping the THD table of doc/interface_transients.rst as it stands |
| `make stage-budget` | the thd bench at tt, slow and fast, each with its table of HD2 and HD3 at OUT by stage (SIGNOFF_FLAGS=--schematic runs the mcc from its schematic) |
| `make noise-table` | the noise bench at tt, slow and fast, each with every block's share of the input-referred noise at 5 MHz |
| `make records` | records too long for sign-off, from the model and the yield bench's saved spread of the last run: 20,000 parts, the trim map at each corner in a mismatch run and a long spectrum, into doc/records.rst |
| `make datasheet` | the datasheet's tables and plots in doc/ from the last run of signoff/shaper.toml, with a noise spectrum simulated at each corner |
| `make crossings` | the shortest benches at the crossings of the ranges (benches/crossings.toml), a design check outside sign-off |
| `make design` | the model's parameter sets at tt, slow, fast and two crossings of MOS against R and C, and the filter as built over them (shaper/design.py) |
| `make corners` | every bench at the three corners, one after another |

## Documents

- doc/datasheet.rst: the datasheet, with the characteristics, the code-to-frequency table, the tester procedure, the trim budget and yield, and the generated tables and plots of `make datasheet`.
- doc/records.rst: the records of `make records`, last made on an earlier design.
- doc/design_review.rst: the reviews of the design, with the run or test that covers each case.
- notes/design-failures.md: each design failure met, with its cause and fix, and every attempt at a limit still open.
- notes/crossings.md: the runs at the crossings of the ranges.

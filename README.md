# hospitalechoshaper

A receive shaper for one channel of a wearable ultrasound patch chip on IHP SG13G2. The analog hard macro turns the piezo element's current into a 5 MHz band-pass voltage for the channel's ADC. A resistive-feedback TIA converts the current, a synthetic transformer of two VDTAs forms a double-tuned band-pass, and an AC-coupled source follower drives the ADC. A 5-bit current DAC trims the centre frequency, and a tester procedure picks the code at 1.2 V and 27 C.

```
            +-------+  Rp   PORT1 +-----------------------+ PORT2  Cc  +--------+
 IN o---+---|  tia  |---/\/\--+---| mcc: VDTA1  VDTA2      |---+---||--+-| buffer |---o OUT
        |   | RF|CF |         |   | C1, C2, R (rail legs)  |   |       | +--------+    2 pF
  5 pF ===  +-------+        === Cp                       |  === Cs    Rg from replica
 (element)     REF            |   +-----------------------+   |  16 kOhm to 0.35 VDD
                                    ^ NB, PB      ^ STX, STD, PL, VPT
                                    +--- lines ---+   (rppd and cmim, pole near 62 kHz)
                                    |             |
   bias (constant-gm, start-up) ----+             |
   vref (0.72 VDD)                         dac <--+-- CODE[4:0]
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

| Cell | Contents | Current at tt |
|---|---|---|
| bias | beta-multiplier constant-gm core with rppd R_B, leakage sink and start-up branch; lines NB and PB | 58 uA |
| vref | rppd divider to 0.72 VDD with 50 pF of cmim | 10 uA |
| tia | two-stage Miller opamp (290 uA input pair, PMOS common-source output) with RF 80 kOhm and CF 0.28 pF, RF CF pole near 7 MHz | 512 uA |
| mcc | VDTA1 and VDTA2, C1 (five 36.5 um cmim units, about 10 pF) and C2 (two units), coupling resistor of 1.0 kOhm made as rppd legs to the rails at 0.72 VDD | 1418 uA |
| lines | 320 kOhm of rppd and 8 pF of cmim on each of NB, PB, PL, STX, STD and VPT before the mcc | 0 |
| dac | code inverters, PMOS current cells (base of 6 units, then 1, 2, 4, 8 and 16), steering replica, load replica for PL, divider for STD (0.80 VDD) and VPT (0.65 VDD) | 100 uA |
| buffer | NMOS source follower in an isolated p-well, AC-coupled through Cc of 3 pF, biased through Rg of 400 kOhm by a cascoded replica loop that holds OUT at 0.5 VDD | 151 uA |
| shaper | Rp 4.0 kOhm, Cp 20 pF, Cs 10 pF, secondary legs of 16 kOhm | 9 uA |
| total | | 2.26 mA |

The currents are from a transient of the whole macro with one supply source per block, at tt, 1.2 V and 27 C, with the extracted core and code 11, averaged 40 to 45 us after the end of the supply ramp. The supply bench gives 2.259 mA for the whole macro.

The mcc follows the mutually coupled circuit of "Design of mutually coupled circuit employing voltage differencing transconductance amplifiers (VDTAs)" (section 2). Each VDTA has a degenerated gmF pair with split tails and a fixed-bias gmS pair whose drain currents pass through a steering quad. The quad sends the fraction I_DAC / I_REF of each drain current to the X outputs, so gmS is proportional to the DAC current. The gmS pairs compare ZP with the port reference VPT, and the quad compares STX with STD. The DAC's replica steering pair sets STX and its load replica sets the X load line PL. X- of both VDTAs goes to VDD. The secondary is damped by rppd legs of 16 kOhm to 0.35 VDD, and VDTA2's gmF tails carry about 132 uA per side at tt, because its ZP output takes one side of the pair alone and the second harmonic follows the modulation of that side.

The gate lines reach the mcc through the cell lines, so the noise of the bias core and the DAC's replicas is filtered near 62 kHz. The opamp, dac, buffer and vref take the raw lines. RF at 80 kOhm refers every contribution after the TIA to the input through twice the gain.

The trim procedure (shaper/trim.py) reads the output amplitude at 4.167 MHz and 6.0 MHz and binary-searches the code until the two are equal, keeping the neighbour with the smaller difference. When the difference has one sign at codes 0 and 31 it stops with an error that names the end it reached. At 1.2 V and 27 C it picks code 11 at tt, 23 at slow and 3 at fast.

## Layout

The synthetic transformer mcc is the drawn core. layout/mcc.py draws it with the kit's PCells (`make gds` writes build/gds/mcc.gds), and `make layout-png` renders doc/mcc-layout.png. Every device sits in one of two rows on either side of a routing channel, in which each net has its own Metal2 lane and every terminal drops to its lane on a Metal3 column. The gmF and gmS input pairs are placed ABBA with dummies at both ends, and the tails, steering quads and loads are interdigitated in segments of at most six fingers. Each group has its own ptap1 or ntap1 strip along its outer edge. C1 and C2 are MIM arrays beside the channel, the coupling legs lie between the two VDTAs, and CN1 and CN2 share the lane next to the output stages with an empty lane on either side.

The drawing takes the sizes from two tables at the top of layout/mcc.py, one for each VDTA, which hold the pin nets and the parameters of the instance in spice/mcc.sp. After a resize, the same values are entered there and `make gds` redraws the core. The capacitor arrays and the legs have their own lines below the tables.

mcc has three test pins beside its ports (CN1, CN2 and the coupling node CPL), which the port bench drives. The bench `ports` holds mcc alone with the bias and the DAC at mid-scale code, drives each of the three nodes in turn with every other port at its DC level, and prints cap_ratio, the smaller of C1 and C2 over the rest of their node's capacitance at 5 MHz.

| Check | Result |
|---|---|
| drc | no errors in the kit's KLayout deck |
| lvs | match |
| pex | capacitance only |
| cap_ratio | tt 12.19, slow 13.89, fast 10.40 (at least 10) |
| own rules | LU.b and the wide-line spacing rules: no violation |

Figures from `signoff run signoff/mcc.toml` and `make rules` on the commit that added this table. The fault tests/faults/x_load_on_pb.patch straps the X+ loads to PB and is caught by lvs.

layout/rules.py measures two of the kit's rules on the GDS apart from the kit's deck: every part of an N+ area outside a well within 20 um of a contacted substrate tie (LU.b), and the space beside a wide line (0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um; 0.6 um where width and run both pass 10 um; 5 um beside TopMetal2 wider than 5 um over a run above 50 um). It prints each violation with its place and what it measured, and exits non-zero on any violation and on a missing or unreadable GDS.

## Model

shaper/model.py computes the transfer and the input-referred noise of the whole shaper from the non-ideal port equations of "Design of mutually coupled circuit employing voltage differencing transconductance amplifiers (VDTAs)" (section 3). One function gives a VDTA's port matrix (eq. 16 with the tracking gains and the port admittances of its fig. 5), one assembles the network (both VDTAs, C1, C2, the coupling resistor, the TIA as a two-pole transimpedance with its output impedance, Rp, Cp, Cs, the secondary legs, the follower and the bias lines NB and PB behind their filters), and one sums the noise. Each input of a gmF stage has its own gain into ZP, and the lines NB and PB are nodes of the network, because either simplification moves the centre by more than 1% (doc/design_review.rst, items 20 and 21).

The parameters come from block runs (shaper/blocks.py) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner's supply, temperature and code: a levels deck reads the shaper's DC levels, then the extracted mcc is held at them with one port driven at a time, and the TIA, the follower and the passives run alone. Every entry is fitted at 5 MHz and written to a parameter file beside the run. The model bench prints fc_error_pct (the model's centre against the transistors' ac run) and the model's noise beside the transistors' .noise figure. The coupling bench prints the mcc's k and M12 / M21 at mid-scale code, which the C2 fault (tests/faults/c2_three_units.patch) moves out of its row.

The yield bench trims model parts with the tester procedure of shaper/trim.py and counts those within 2% of 5.0 MHz (stretch row trim_yield). It runs the block runs at five process points of the kit at 1.2 V and 27 C (tt, MOS ss and ff, res wcs, cap wcs), sweeps the gmS stages over all 32 codes at each, and sizes the mismatch of gmS1, gmS2, C1 and C2 from 20 mismatch samples. Each of its 2,000 parts (seed 1) draws MOS, R and C in sigmas of those corners, the mismatch, and a level error of 0.05 dB at 3 sigma in every reading. doc/datasheet.rst gives the figures.

## Results

Figures from `signoff run signoff/shaper.toml`, run on 2026-12-24 at 05:23 UTC (25 minutes on 8 cores) on the commit that took the model, yield, model fault and datasheet off the pending list (the commits after it changed documents, tests and the generators of the datasheet and the records, and no bench), printed by `python3 -m shaper.results build/signoff/shaper`. Every row is measured at the code the trim procedure picks for that process at 1.2 V and 27 C (tt code 11, slow 23, fast 3). Ranges cover the supply and temperature combinations, the element capacitances or the 20 mismatch samples. Rows that fail are on signoff/pending with their best figures. The stretch rows ripple_tight and trim_yield gate nothing.

The source column says what was simulated. "Extracted core" means the mcc from its extracted layout (capacitance only) with every other cell from its schematic with junction areas and estimated wire loads. The tool's own values table labels every row "schematic", because the configuration is of kind models, but each run's cells.spice opens with the mcc extracted by Magic.

| Row | Unit | Source | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| fc_trim | MHz | extracted core | 4.911 | 4.92 | 4.898 | fail |
| fc_pvt | MHz | extracted core | 4.718 to 4.998 | 4.684 to 5.014 | 4.636 to 4.99 | fail |
| bw | MHz | extracted core | 2.773 | 2.429 | 3.049 | fail |
| bw_mismatch | MHz | extracted core | 2.713 to 2.804 | - | - | pass |
| ripple | dB | extracted core | 0 | 0 | 0 | pass |
| ripple_mismatch | dB | extracted core | 0 | - | - | pass |
| zt | dBohm | extracted core | 87.58 | 88.89 | 86.01 | pass |
| noise | pA/rtHz | extracted core | 2.882 | 2.335 | 3.755 | pass |
| thd | % | extracted core | 1.874 | 1.766 | 3.946 | fail |
| supply | mA | extracted core | 2.259 | - | - | pass |
| trim_span |  | extracted core | 2.045 | 2.092 | 1.987 | pass |
| monotonic | % | extracted core | 1.272 | 1.315 | 1.114 | pass |
| monotonic_mismatch | % | extracted core | 1.176 to 1.273 | - | - | pass |
| headroom | mV | extracted core | - | 11.95 | - | pass |
| cap_ratio |  | extracted core | 12.33 | 13.72 | 10.99 | pass |
| pole_ratio |  | extracted core | 14.55 | 14.45 | 15.15 | pass |
| model_fc | % | model against extracted core | 0.2931 | 0.02402 | 0.8869 | pass |
| function_tt | dBohm | extracted core | 87.64 | - | - | pass |
| function | dBohm | extracted core | 87.64 | 89.04 | 85.87 | pass |
| stability | deg | schematic | 63.87 to 73.01 | 69.89 to 72.36 | 61.06 to 74.82 | pass |
| startup | us | extracted core | 0 to 2.649 | 0 to 6.993 | 0 to 1.652 | pass |
| out_dc |  | extracted core | 0.5002 | 0.5004 | 0.5001 | pass |
| stability_element | deg | schematic | 63.87 to 77.7 | 64.77 to 77.23 | 61.06 to 79.03 | pass |
| trim_step | % | extracted core | 2.284 | 1.46 | 4.575 | fail |
| headroom_mismatch | mV | extracted core | - | 1.054 to 17.39 | - | pass |
| coupling_symmetry |  | model of the extracted core | 0.8836 | 0.909 | 0.9062 | pass |
| ripple_tight | dB | extracted core | 0 | 0 | 0 | stretch, met |
| trim_yield | % | model | 39.8 | - | - | stretch, missed |

model_fc compares the model's centre with the transistors' at each corner's trimmed code (model bench), and coupling_symmetry is the model's M12 / M21 at mid-scale code (coupling bench). cap_ratio and pole_ratio come from the model bench's port deck on the whole macro; the locked cap_ratio of the drawn core alone is in the Layout section. The model's own figures are in doc/datasheet.rst.

Input-referred noise at 5 MHz by block, as the noise bench of the same run writes it (make noise-table prints the same tables). The extraction names the mcc's devices by number, so the mcc is one block here.

| Block | tt, code 11 | slow, code 23 | fast, code 3 |
|---|---|---|---|
| mcc | 2.662 | 2.086 | 3.527 |
| opamp | 0.837 | 0.871 | 0.894 |
| RF | 0.455 | 0.415 | 0.521 |
| lines | 0.440 | 0.297 | 0.618 |
| buffer | 0.207 | 0.166 | 0.290 |
| secondary legs | 0.170 | 0.143 | 0.227 |
| bias | 0.145 | 0.116 | 0.206 |
| Rp | 0.121 | 0.118 | 0.131 |
| vref | 0.089 | 0.074 | 0.114 |
| dac | 0.023 | 0.014 | 0.035 |
| Cs | 0.002 | 0.002 | 0.002 |
| Cp | 0.001 | 0.001 | 0.001 |
| CF | 0.000 | 0.000 | 0.000 |
| total | 2.882 | 2.335 | 3.755 |

Phase margin of the TIA loop with a 3, 5 and 8 pF element is 63.9 to 77.7 degrees at tt, 64.8 to 77.2 at slow and 68.0 to 79.0 at fast, and the buffer's replica loop has 63.9, 69.9 and 61.1 degrees (stability bench, stability_element row).

The shortest benches were also run outside sign-off at four crossings of the ranges that the three corners leave out (`make crossings`). notes/crossings.md gives what was run and what it gave: every block starts and every loop is stable there, while the output falls short of full scale at ff, 85 C and 1.08 V (188 mVpp) and the stacks leave saturation at ss with fast R and C (-57.7 mV), both listed on signoff/pending.

## Use

The tools signoff (the project's sign-off), ngspice 45, the IHP SG13G2 kit under $PDK_ROOT and the klayout Python module are needed. Python 3.11 with numpy and scipy runs the measurement, trim and model code, matplotlib draws the datasheet's plots, and pytest runs the tests. Only SIGNOFF PASS is signed off. While rows stand on signoff/pending the run ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | pytest, the rule script on the drawn core, then `signoff run` on every configuration in signoff/ |
| `make tt` | the main job at the typical corner: the trim search, then the response figures |
| `make gds` | draws the mcc core into build/gds/mcc.gds |
| `make rules` | LU.b and the wide-line spacing rules on that GDS |
| `make layout-png` | renders doc/mcc-layout.png from that GDS |
| `make noise-table` | the noise bench at tt, slow and fast, each with every block's share of the input-referred noise at 5 MHz |
| `make records` | records too long for sign-off, from the model and the yield bench's saved spread of the last run: 20,000 parts, the trim map at each corner in a mismatch run and a long spectrum, into doc/records.rst |
| `make datasheet` | the datasheet's tables and plots in doc/ from the last run of signoff/shaper.toml, with a noise spectrum simulated at each corner |
| `make crossings` | the shortest benches at the crossings of the ranges (benches/crossings.toml), a design check outside sign-off |
| `make corners` | every bench at the three corners, one after another |

## Documents

- doc/datasheet.rst: the datasheet, with the characteristics, the code-to-frequency table, the tester procedure, the trim budget and yield, and the generated tables and plots of `make datasheet`.
- doc/records.rst: the records of `make records`.
- doc/design_review.rst: the reviews of the design, with the run or test that covers each case.
- notes/design-failures.md: each design failure met, with its cause and fix, and every attempt at a limit still open.
- notes/crossings.md: the runs at the crossings of the ranges.

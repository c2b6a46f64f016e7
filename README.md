# hospitalechoshaper

A receive shaper for one channel of a wearable ultrasound patch chip on IHP SG13G2. The analog hard macro turns the piezo element's current into a 5 MHz band-pass voltage for the channel's ADC. A resistive-feedback TIA converts the current, a synthetic transformer of two VDTAs forms a double-tuned band-pass, and an AC-coupled source follower drives the ADC. A 5-bit current DAC trims the centre frequency, and a tester procedure picks the code at 1.2 V and 27 C.

```
            +-------+  Rp   PORT1 +-----------------------+ PORT2  Cc  +--------+
 IN o---+---|  tia  |---/\/\--+---| mcc: VDTA1  VDTA2      |---+---||--+-| buffer |---o OUT
        |   | RF|CF |         |   | C1, C2, R (rail legs)  |   |       | +--------+    2 pF
  5 pF ===  +-------+        === Cp                       |  === Cs    Rg from replica
 (element)     REF            |   +-----------------------+   |  16 kOhm to 0.65 VDD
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

The mcc follows the mutually coupled circuit of "Design of mutually coupled circuit employing voltage differencing transconductance amplifiers (VDTAs)" (section 2). Each VDTA has a degenerated gmF pair with split tails and a fixed-bias gmS pair whose drain currents pass through a steering quad. The quad sends the fraction I_DAC / I_REF of each drain current to the X outputs, so gmS is proportional to the DAC current and the trim steps are even. The DAC's replica steering pair and load replica set the steering line STX and the X load line PL.

The gate lines NB, PB, PL, STX, STD and VPT reach the mcc through the cell lines, an rppd of 320 kOhm in series and a cmim of 8 pF to the rail each line is referred to (VSS for NB, STX, STD and VPT, VDD for PB and PL). The bias core and the DAC's replicas then add under 0.2 pA/rtHz at 5 MHz. The opamp, dac, buffer and vref take the raw lines. The buffer wraps buffer_stage, whose ports AMP and BIAS let the stability bench open the replica loop.

The built circuit departs from the plan in four places, each with its reason in notes/design-failures.md:

- RF is 80 kOhm with CF 0.28 pF, with RF CF equal to the trimmed first cut's 40 kOhm and 0.57 pF, so everything after the TIA refers to the input through 6 dB more gain. The opamp's input stage runs 290 uA at tt to hold the loop gain at 5 MHz, which sets the TIA's tilt between the trim tones.
- The gmS pairs compare ZP with a port reference VPT at 0.65 VDD and the steering quad has its own line STD at 0.77 VDD, both from a divider in the dac, because the pair and the X output cannot both stay saturated with one line at 0.72 VDD.
The built circuit departs from the plan in five places, each with its reason in notes/design-failures.md:

- RF is 40 kOhm with CF 0.57 pF, so everything after the TIA refers to the input through more gain.
- The gmS pairs compare ZP with a port reference VPT at 0.65 VDD and the steering quad has its own line STD at 0.80 VDD, both from a divider in the dac, because the pair and the X output cannot both stay saturated with one line at 0.72 VDD.
- X-2 goes to VDD and the secondary is damped by 16 kOhm of rppd legs to 0.65 VDD, because the ports' own output conductance already damps it.
- The coupling resistor is 1.0 kOhm, which holds the band at slow above 2.6 MHz. The equal-amplitude trim point then sits 1.5% to 2% below 5.0 MHz.
- The gmF2 tails carry about 140 uA per side, because ZP2 takes one side of the pair alone and its second harmonic follows the modulation.

The trim procedure (shaper/trim.py) reads the output amplitude at 4.167 MHz and 6.0 MHz and binary-searches the code until the two are equal, keeping the neighbour with the smaller difference. When the difference has one sign at codes 0 and 31 it stops with an error that names the end it reached.

## Layout

The synthetic transformer mcc is the drawn core. layout/mcc.py draws it with the kit's PCells (`make gds` writes build/gds/mcc.gds), and `make layout-png` renders doc/mcc-layout.png. Every device sits in one of two rows on either side of a routing channel, in which each net has its own Metal2 lane and every terminal drops to its lane on a Metal3 column. The gmF and gmS input pairs are placed ABBA with dummies at both ends, and the tails, steering quads and loads are interdigitated in segments of at most five fingers. Each group has its own ptap1 or ntap1 strip along its outer edge. C1 and C2 are MIM arrays beside the channel, the coupling legs lie between the two VDTAs, and CN1 and CN2 share the lane next to the output stages with an empty lane on either side.

The drawing takes the sizes from two tables at the top of layout/mcc.py, one for each VDTA, which hold the pin nets and the parameters of the instance in spice/mcc.sp. After a resize, the same values are entered there and `make gds` redraws the core. The capacitor arrays and the legs have their own lines below the tables.

mcc has three test pins beside its ports (CN1, CN2 and the coupling node CPL), which the port bench drives. The bench `ports` holds mcc alone with the bias and the DAC at mid-scale code, drives each of the three nodes in turn with every other port at its DC level, and prints cap_ratio, the smaller of C1 and C2 over the rest of their node's capacitance at 5 MHz.

| Check | Result |
|---|---|
| drc | no errors in the kit's KLayout deck |
| lvs | match |
| pex | capacitance only |
| cap_ratio | tt 12.84, slow 14.46, fast 11.04 (at least 10) |

Figures from `signoff run signoff/mcc.toml`, run on 2026-12-23. The fault tests/faults/x_load_on_pb.patch straps the X+ loads to PB and is caught by lvs.

## Results

Figures from `signoff run signoff/shaper.toml` on the schematic (junction areas and estimated wire loads, no layout yet), run on 2026-12-23 on the commit that added this table, printed by `python3 -m shaper.results build/signoff/shaper`. Every row is measured at the code the trim procedure picks for that process at 1.2 V and 27 C (tt code 9, slow 22, fast 1). Ranges cover the supply and temperature combinations or the 20 mismatch samples at tt. Rows that fail are on signoff/pending with their reasons.

| Row | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| fc_trim | MHz | 4.918 | 4.956 | 5.015 | pass |
| fc_pvt | MHz | 4.716 to 5.012 | 4.739 to 5.053 | 4.731 to 5.121 | pass |
| bw | MHz | 2.711 | 2.387 | 2.943 | fail |
| bw_mismatch | MHz | 2.666 to 2.747 | - | - | pass |
| ripple | dB | 0 | 0 | 0 | pass |
| ripple_mismatch | dB | 0 | - | - | pass |
| zt | dBohm | 82.88 | 83.9 | 81.74 | pass |
| noise | pA/rtHz | 9.711 | 8.066 | 11.78 | fail |
| thd | % | 2.293 | 2.977 | 2.434 | fail |
| supply | mA | 2.123 | - | - | pass |
| trim_span |  | 1.797 | 1.875 | 1.701 | pass |
| monotonic | % | 1.301 | 1.293 | 0.9373 | pass |
| monotonic_mismatch | % | 0.9519 to 1.316 | - | - | pass |
| headroom | mV | - | 0.1403 | - | pass |
| cap_ratio |  | 13.19 | 14.72 | 11.58 | pass |
| pole_ratio |  | 29.09 | 29.82 | 29.41 | pass |
| model_fc |  | - | - | - | fail |
| function_tt | dBohm | 82.87 | - | - | pass |
| function | dBohm | 82.87 | 83.82 | 81.7 | pass |
| stability | deg | 66.55 | 65.79 | 68.21 | pass |
| startup | us | 0 | 0 | 0 | pass |
| out_dc |  | 0.4989 | 0.4979 | 0.4996 | pass |
| ripple_tight | dB | 0 | 0 | 0 | not run |

The stretch row trim_yield is not measured because the model is not built. ripple_tight is a stretch row and gates nothing.

### Front end, bias and line filters

The figures below are from single-bench runs (`signoff sim signoff/shaper.toml BENCH --corner C`) on the schematic with the line filters, RF at 80 kOhm and the opamp's input stage at 290 uA. With the filtered lines the search trims tt at code 8 and slow at code 20, and stops at code 0 at fast, which is listed on signoff/pending.

Phase margin in degrees, stability bench (stability_element row):

| Loop | tt | slow | fast |
|---|---|---|---|
| TIA, 3 pF element | 65.6 | 64.8 | 68.0 |
| TIA, 5 pF element | 73.0 | 72.4 | 74.8 |
| TIA, 8 pF element | 77.7 | 77.2 | 79.0 |
| buffer replica loop | 63.9 | 69.9 | 61.1 |

Input-referred noise at 5 MHz in pA/rtHz, by block, from `make noise-table` (fast from a noise bench run at code 0):

| Block | tt, code 8 | slow, code 20 | fast, code 0 |
|---|---|---|---|
| VDTA2 | 2.48 | 1.90 | 3.32 |
| VDTA1 | 1.07 | 0.95 | 1.23 |
| opamp | 0.84 | 0.87 | 0.89 |
| RF | 0.46 | 0.42 | 0.52 |
| lines | 0.45 | 0.31 | 0.62 |
| buffer | 0.21 | 0.17 | 0.29 |
| coupling legs | 0.20 | 0.17 | 0.23 |
| secondary legs | 0.19 | 0.17 | 0.25 |
| bias | 0.15 | 0.12 | 0.21 |
| Rp | 0.12 | 0.12 | 0.13 |
| vref | 0.09 | 0.07 | 0.11 |
| dac | 0.02 | 0.02 | 0.04 |
| total | 2.93 | 2.38 | 3.77 |

Supply current at tt in uA, from the supply bench with one supply source per block:

| Block | Current |
|---|---|
| bias | 58.2 |
| vref | 10.1 |
| tia (opamp) | 511.8 |
| lines | 0.0 |
| mcc | 1422.8 |
| dac | 110.4 |
| buffer | 151.1 |
| secondary legs | 9.4 |
| total | 2273.9 |

The bias core settles 0 us after the supply ramp at every corner, and the whole macro's current, which waits for the filtered lines, 2.1 us at tt, 6.3 us at slow and 1.2 us at fast (startup bench).

## Use

The tools signoff (the project's sign-off), ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT are needed. Python 3.11 with numpy and scipy runs the measurement and trim code, and pytest its tests.

| Command | What it does |
|---|---|
| `make tt` | the main job at the typical corner: the trim search, then the response figures |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |
| `make noise-table` | the noise bench at tt, slow and fast, each with a table of every block's share of the input-referred noise at 5 MHz |
| `make gds` | draws the mcc core into build/gds/mcc.gds (the klayout Python module is needed) |
| `make layout-png` | renders doc/mcc-layout.png from that GDS |

Only SIGNOFF PASS is signed off. While rows stand on signoff/pending the run ends in SIGNOFF OPEN.

## Documents

- doc/design_review.rst: the review of the plan, with the run or test that covers each case.
- notes/design-failures.md: each design failure met, with its cause and fix.

# hospitalechoshaper

A receive shaper for one channel of a wearable ultrasound patch chip on IHP SG13G2. The analog hard macro turns the piezo element's current into a 5 MHz band-pass voltage for the channel's ADC. A resistive-feedback TIA converts the current, a synthetic transformer of two VDTAs forms a double-tuned band-pass, and an AC-coupled source follower drives the ADC. A 5-bit current DAC trims the centre frequency, and a tester procedure picks the code at 1.2 V and 27 C.

```
            +-------+  Rp   PORT1 +-----------------------+ PORT2  Cc  +--------+
 IN o---+---|  tia  |---/\/\--+---| mcc: VDTA1  VDTA2      |---+---||--+-| buffer |---o OUT
        |   | RF|CF |         |   | C1, C2, R (rail legs)  |   |       | +--------+    2 pF
  5 pF ===  +-------+        === Cp                       |  === Cs    Rg from replica
 (element)     REF            |   +-----------------------+   |  16 kOhm to 0.65 VDD
                                    ^ NB, PB      ^ STX, STD, PL, VPT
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

Each block is one hand-written subcircuit in spice/. The leaf cells bias, vref, opamp, vdta, dac and buffer are listed for sign-off. The levels above (tia, mcc, shaper) are included by the benches.

The mcc follows the mutually coupled circuit of "Design of mutually coupled circuit employing voltage differencing transconductance amplifiers (VDTAs)" (section 2). Each VDTA has a degenerated gmF pair with split tails and a fixed-bias gmS pair whose drain currents pass through a steering quad. The quad sends the fraction I_DAC / I_REF of each drain current to the X outputs, so gmS is proportional to the DAC current and the trim steps are even. The DAC's replica steering pair and load replica set the steering line STX and the X load line PL.

The built circuit departs from the plan in five places, each with its reason in notes/design-failures.md:

- RF is 40 kOhm with CF 0.57 pF, so everything after the TIA refers to the input through more gain.
- The gmS pairs compare ZP with a port reference VPT at 0.65 VDD and the steering quad has its own line STD at 0.80 VDD, both from a divider in the dac, because the pair and the X output cannot both stay saturated with one line at 0.72 VDD.
- X-2 goes to VDD and the secondary is damped by 16 kOhm of rppd legs to 0.65 VDD, because the ports' own output conductance already damps it.
- The coupling resistor is 1.0 kOhm, which holds the band at slow above 2.6 MHz. The equal-amplitude trim point then sits 1.5% to 2% below 5.0 MHz.
- The gmF2 tails carry about 140 uA per side, because ZP2 takes one side of the pair alone and its second harmonic follows the modulation.

The trim procedure (shaper/trim.py) reads the output amplitude at 4.167 MHz and 6.0 MHz and binary-searches the code until the two are equal, keeping the neighbour with the smaller difference. When the difference has one sign at codes 0 and 31 it stops with an error that names the end it reached.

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

## Use

The tools signoff (the project's sign-off), ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT are needed. Python 3.11 with numpy and scipy runs the measurement and trim code, and pytest its tests.

| Command | What it does |
|---|---|
| `make tt` | the main job at the typical corner: the trim search, then the response figures |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |

Only SIGNOFF PASS is signed off. While rows stand on signoff/pending the run ends in SIGNOFF OPEN.

## Documents

- doc/design_review.rst: the review of the plan, with the run or test that covers each case.
- notes/design-failures.md: each design failure met, with its cause and fix.

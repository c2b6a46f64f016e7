# Crossings of the ranges

The three sign-off corners leave out some combinations of process, supply and temperature that the specification's ranges allow. The shortest bench of each block was run once at four of them with the benches of `make crossings` (benches/crossings.toml), on the drawn core (mcc extracted, capacitance only) and the schematic of every other cell, at the code that the trim search picks for the crossing's process at 1.2 V and 27 C. The runs were made on 2026-12-25 on commit 68d0278 (the divider trim law with the coupling legs at 1.3 kOhm and 123 fingers on the unit line). The later commits e4ab592 and 3965c21 make the legs 1.24 kOhm, which lowers the bandwidth by about 1.5% in the model, and the unit line 130 fingers, which moves no corner's code. Neither was run at the crossings, with `make crossings` in a clean clone, one bench after another.

| Crossing | MOS | R and C | Supply | Temperature |
|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.32 V | 0 C |
| ff_hot_low | ff | bcs | 1.08 V | 85 C |
| ss_fast_rc | ss | bcs | 1.08 V | 0 C |
| ff_slow_rc | ff | wcs | 1.32 V | 85 C |

## Results

| Bench, figure | ss_cold_high | ff_hot_low | ss_fast_rc | ff_slow_rc | Limit |
|---|---|---|---|---|---|
| startup, settle_us (bias core, macro) | 0, 6.96 | 0, 5.23 | 0, 5.68 | 0, 6.23 | 10 at most |
| stability, pm_deg (TIA at 3 to 8 pF, buffer loop) | 63.4 to 65.4 | 63.8 to 67.7 | 62.2 to 68.5 | 66.4 to 66.8 | 45 at least |
| trim, code and fc_mhz at 1.2 V, 27 C | 28, 5.090 | 2, 4.916 | 5, 4.985 | 25, 4.908 | 4.9 to 5.1 |
| codes, trim_step_pct next to the code | 2.40 | 1.95 | 1.91 | 1.96 | 3 at most |
| codes, span_ratio and min_step_pct | 1.818, 1.67 | 1.728, 1.53 | 1.795, 1.62 | 1.745, 1.61 | 1.5 at least, above 0 |
| ac, fc_mhz at the crossing | 5.158 | 4.785 | 4.778 | 4.825 | 4.7 to 5.3 |
| ac, bw_mhz | 3.608 | 3.102 | 3.027 | 3.473 | 2.6 to 3.6 |
| ac, ripple_db | 0 | 0 | 0 | 0 | 1 at most |
| ac, zt_dbohm | 93.5 | 88.6 | 89.8 | 90.9 | 74 at least |
| thd, thd_pct | 1.41 | 1.23 | 2.18 | 2.77 | 1 at most |
| thd, out_vpp_mv (output reached) | 199.9 | 200.1 | 200.2 | 198.5 | 200 |
| thd, tia_vpp_mv | 303 | 547 | 454 | 434 | |
| noise, in_pa | 1.57 | 2.89 | 2.37 | 1.87 | 4 at most |
| headroom, margin_mv | -5.9 | -68.3 | 5.3 | -89.0 | 0 at least |
| function, zt_dbohm and out_dc_ratio | 93.3, 0.506 | 88.1, 0.499 | 89.2, 0.498 | 90.2, 0.503 | 74 at least, 0.46 to 0.54 |

## Findings

Every block starts, every loop is stable, the output reaches 200 mVpp at full scale and the macro works from power-up with OUT at mid-supply at every crossing. The trim step next to each crossing's code is 1.91 to 2.40%, under the 3% of the trim_step row, and every map is monotonic. The misses below are each on signoff/pending under the crossing's own key.

- THD misses at every crossing, as it does at the corners: 1.41, 1.23, 2.18 and 2.77%. The stage budget of the thd bench gives the sum of the HD2 magnitudes as 1.60, 3.34, 2.37 and 4.09% and their phasor sum as 1.42, 1.08, 1.90 and 3.23%.
- The headroom misses at three crossings: -5.9 mV at ss, 0 C and 1.32 V, -68.3 mV at ff, 85 C and 1.08 V, and -89.0 mV at ff with slow R and C, where the headroom bench names VDTA2's X+ steering device (xv2.xmxb) at code 25. The run folders of the other crossings were emptied by the next run, so their devices are not recorded here. At ss with fast R and C the least margin is 5.3 mV.
- At ss with fast R and C the centre with the code held is now 4.778 MHz (4.693 before, under the 4.7 of fc_pvt), because the step next to its code fell from about 5% to 1.91%.
- At ss, 0 C and 1.32 V the bandwidth is 3.608 MHz against 3.6, with the 1.3 kOhm legs of this run.

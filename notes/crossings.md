# Crossings of the ranges

The three sign-off corners leave out some combinations of process, supply and temperature that the specification's ranges allow. The shortest bench of each block was run once at four of them with the benches of `make crossings` (benches/crossings.toml), on the drawn core (mcc extracted, capacitance only) and the schematic of every other cell, at the code that the trim search picks for the crossing's process at 1.2 V and 27 C. The runs were made on 2026-12-24 on commit eb00602 (the design with the replica port reference, the 0.5 um gmF devices and the class AB TIA), one crossing a clone, with `signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0` for each bench in the order of the make target.

| Crossing | MOS | R and C | Supply | Temperature |
|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.32 V | 0 C |
| ff_hot_low | ff | bcs | 1.08 V | 85 C |
| ss_fast_rc | ss | bcs | 1.08 V | 0 C |
| ff_slow_rc | ff | wcs | 1.32 V | 85 C |

## Results

| Bench, figure | ss_cold_high | ff_hot_low | ss_fast_rc | ff_slow_rc | Limit |
|---|---|---|---|---|---|
| startup, settle_us (bias core, macro) | 0, 6.93 | 0, 5.30 | 0, 5.54 | 0, 6.32 | 10 at most |
| stability, pm_deg (TIA at 3 to 8 pF, buffer loop) | 63.4 to 65.4 | 63.8 to 67.7 | 62.2 to 68.5 | 66.4 to 66.8 | 45 at least |
| trim, code and fc_mhz at 1.2 V, 27 C | 28, 5.089 | 2, 4.967 | 3, 4.877 | 19, 4.925 | 4.9 to 5.1 |
| ac, fc_mhz at the crossing | 5.227 | 4.748 | 4.693 | 4.834 | 4.7 to 5.3 |
| ac, bw_mhz | 3.652 | 3.082 | 2.979 | 3.481 | 2.6 to 3.6 |
| ac, ripple_db | 0 | 0 | 0 | 0 | 1 at most |
| ac, zt_dbohm | 93.6 | 88.6 | 89.7 | 90.9 | 74 at least |
| thd, thd_pct | 1.50 | 1.28 | 2.33 | 2.82 | 1 at most |
| thd, out_vpp_mv (output reached) | 199.9 | 200.1 | 200.4 | 198.5 | 200 |
| thd, tia_vpp_mv | 301 | 556 | 472 | 435 | |
| noise, in_pa | 1.58 | 2.90 | 2.39 | 1.87 | 4 at most |
| headroom, margin_mv | -11.2 | -68.6 | 4.8 | -89.4 | 0 at least |
| function, zt_dbohm and out_dc_ratio | 93.4, 0.501 | 88.1, 0.498 | 89.0, 0.497 | 90.4, 0.502 | 74 at least, 0.46 to 0.54 |

## Findings

Every block starts, every loop is stable, the output reaches 200 mVpp at full scale and the macro works from power-up with OUT at mid-supply at every crossing. The misses below are each on signoff/pending under the crossing's own key.

- THD misses at every crossing, as it does at the corners: 1.50, 1.28, 2.33 and 2.82%. The stage budget of the thd bench gives the sum of the HD2 magnitudes as 3.46, 4.14, 1.66 and 2.58% and their phasor sum as 1.13, 3.29, 1.50 and 2.01%.
- The headroom misses at three crossings. At ff, 85 C and 1.08 V VDTA1's gmF device on PORT1 stands 68.6 mV in triode at the peaks, because the replica network takes part of VPT from VDD and puts VPT low at 1.08 V while the threshold is low. At ff with slow R and C (code 19) and at ss, 0 C and 1.32 V (code 28) VDTA2's X+ steering device stands 89.4 and 11.2 mV in triode, because the high code raises the X current and the C node's swing. At ss with fast R and C the least margin is 4.8 mV (VDTA2's gmS pair device on PORT2), where the landed design had -57.7 mV.
- At ss with fast R and C the centre with the trim code held is 4.693 MHz against 4.7, and the trimmed centre at 1.2 V and 27 C is 4.877 MHz, because the fast corner's step of about 5% leaves the nearest code up to 2.5% off.
- At ss, 0 C and 1.32 V the bandwidth is 3.652 MHz against 3.6, because k (about 0.45 in the model at every corner) sits at the top of its range at the slow corner's high code.

The ff_hot_low figures answer the landed design's misses there: the output now reaches 200 mVpp (176.5 before) and the noise is 2.90 pA/rtHz (3.97 before).

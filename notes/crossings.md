# Crossings of the ranges

The runs below were made on the design with 20 pF tanks driven through Rp. They have not been repeated on the design with the drive capacitor and the 12 pF tanks, whose model at two of these crossings is in the design notes ("Trim point below the centre of the band").

The three sign-off corners leave out some combinations of process, supply and temperature that the specification's ranges allow. The shortest bench of each block was run once at four of them with `make crossings` (benches/crossings.toml), on the drawn core (mcc extracted, capacitance only) and the schematic of every other cell, at the code that the trim search picks for the crossing's process at 1.2 V and 27 C. The runs were made on 2026-12-24 on the commit that added this record, the first two crossings by `make crossings` and the last two by the same benches started one crossing at a time.

| Crossing | MOS | R and C | Supply | Temperature |
|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.32 V | 0 C |
| ff_hot_low | ff | bcs | 1.08 V | 85 C |
| ss_fast_rc | ss | bcs | 1.08 V | 0 C |
| ff_slow_rc | ff | wcs | 1.32 V | 85 C |

## Results

| Bench, figure | ss_cold_high | ff_hot_low | ss_fast_rc | ff_slow_rc | Limit |
|---|---|---|---|---|---|
| startup, settle_us (bias core, macro) | 0, 4.86 | 0, 4.13 | 0, 3.36 | 0, 4.82 | 10 at most |
| stability, pm_deg (TIA at 3 to 8 pF, buffer loop) | 65.4 to 71.6 | 63.8 to 75.9 | 68.5 to 72.4 | 66.4 to 74.2 | 45 at least |
| trim, code and fc_mhz at 1.2 V, 27 C | 23, 4.920 | 3, 4.898 | 4, 4.830 | 19, 4.829 | 4.9 to 5.1 |
| ac, fc_mhz at the crossing | 5.014 | 4.636 | 4.666 | 4.639 | 4.7 to 5.3 |
| ac, bw_mhz | 2.72 | 2.83 | 2.62 | 2.79 | 2.6 to 3.6 |
| ac, ripple_db | 0 | 0 | 0 | 0 | 1 at most |
| ac, zt_dbohm | 88.6 | 85.3 | 87.4 | 86.7 | 74 at least |
| thd, thd_pct | 2.14 | no value | 3.75 | no value | 1 at most |
| noise, in_pa | 2.41 | 4.02 | 3.05 | 2.98 | 4 at most |
| headroom, margin_mv | 25.2 | no value | -57.7 | no value | 0 at least |
| function, zt_dbohm and out_dc_ratio | 88.7, 0.502 | 85.0, 0.499 | 87.1, 0.497 | 85.7, 0.504 | 74 at least, 0.46 to 0.54 |

## Findings

Every block starts, every loop is stable, and the macro works from power-up with OUT at mid-supply at every crossing. The misses are these. The output's reach at ff_hot_low and at ff_slow_rc and the headroom at ss_fast_rc are on signoff/pending (crossing-ff-hot-low, crossing-ff-slow-rc and crossing-ss-fast-rc). The noise of 4.02 pA/rtHz at ff_hot_low and the centre frequencies below 4.7 MHz and 4.9 MHz are not on it, and neither is THD at the crossings, because the pending thd line names the three corners only.

- At ff, 85 C and 1.08 V the output reaches only 188 mVpp: four levelled transients stopped at 188.2 mVpp against 200, so the thd and headroom benches give no value. The noise there is 4.02 pA/rtHz, just over the 4.0 limit, with the trim code of the fast corner.
- At ss with fast R and C (1.08 V, 0 C) the least Vds - Vdsat over the mcc is -57.7 mV at full scale. The trim code is 4, so the steered fraction is low and the X loads run near their least current.
- At ff with slow R and C (1.32 V, 85 C) the output reaches 196.9 mVpp after four levelled transients, so the thd and headroom benches give no value.
- The centre frequency falls below 4.7 MHz at three crossings (4.64 to 4.67 MHz) and the trimmed centre at 1.2 V and 27 C is 4.83 MHz for the mixed crossings, because the equal-level trim point sits 2 to 3% low (see the design notes). THD misses at every crossing where it was measured, as it does at the corners.

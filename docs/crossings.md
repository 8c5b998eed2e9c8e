# Crossings of the specification's ranges, and the mid-rail power-down case

Run outside CI by `make crossings` (tools/crossings.py). Figures are from `signoff sim` with
benches/block/crossings.toml and benches/block/cases.toml: the follower, bias, switches, decoder
and EN pull-down as **schematics**, the select logic as its synthesised sg13g2 cells, and the
ladder either as its **schematic** (runs marked schematic, `--schematic`) or as its **extracted
layout** (runs marked extracted; the script fails an extracted run whose output names the
ladder among the schematics it simulated). Nothing here is a sign-off; the locked corners stay
tt, ss_cold and ff_hot. A run whose figures miss a row of the included limits makes
`signoff sim` exit 1, which the script counts as a failure.

## The crossings

The locked corners are tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, -20 C, res/cap wcs) and
ff_hot (ff, 1.26 V, 85 C, res/cap bcs). The specification's ranges (1.14-1.26 V, -20 to
85 C, the kit's process and passive corners) allow these others, [[corner]] entries of
benches/block/crossings.toml:

| name | MOS | VDD (V) | T (C) | res, cap | what it crosses |
|---|---|---|---|---|---|
| ss_hot | ss | 1.14 | 85 | wcs | slow process hot at low supply |
| ff_cold | ff | 1.26 | -20 | bcs | fast process cold |
| ff_hot_lowv | ff | 1.14 | 85 | bcs | fast and hot at low supply |
| ss_cold_pbcs | ss | 1.14 | -20 | bcs | slow MOS, fast passives (smaller Miller cap, nulling resistor, ladder) |
| ff_hot_pwcs | ff | 1.26 | 85 | wcs | fast MOS, slow passives (larger Miller cap, ladder source resistance) |
| sf_cold | sf | 1.14 | -20 | wcs | slow NMOS, fast PMOS, cold, low supply (the decoder's NMOS-led gates) |
| fs_hot | fs | 1.26 | 85 | bcs | fast NMOS, slow PMOS, hot, high supply (NMOS leakage into SEL) |

Each block's shortest bench runs at each: benches/block/refsw_r.sp (reference and range
switches with the ladder), benches/block/decode_dc.sp (the decoder's leakage into SEL and the
EN pull-down), benches/pm.sp and benches/idd.sp (follower and bias), and the whole DAC's
step_fast, step_lp, wake, wake_lp and func. The benches that hold the ladder (refsw_r and the
five whole-DAC benches) run on its schematic and again on its extracted layout; the boundary
benches run on the extracted layout only, as in CI. The script prints
one line per run, writes build/crossings/summary.txt and exits 1 if any run failed; tests of
its parsing and tables: tests/test_crossings.py. Not run at the crossings: lin, and mismatch
samples.

## Run of 2026-12-25 07:49 UTC: one row missed, mended

`python3 tools/crossings.py -j 8` on the tree after the drawn ladder, the faster lin and the
third-cut follower (D2, D3) were merged. 57 of 93 runs gave figures: the 36 schematic runs of
the whole-DAC benches and decode_dc stopped at once (the configurations named the select logic
as `netlist`, which a `--schematic` run does not read; mended by naming it as its
`schematic`, as signoff/stil.toml does). One bench missed its row: **pm at ss_cold_pbcs,
pm_lp_deg = 53.457** against 55 deg (pm_fast 64.4). Cause and fix in docs/design-notes.md
("Low-power phase margin 53.5 deg at the crossing ss_cold_pbcs"): the low-power nulling
resistor grew from 0.5u x 19u to 0.5u x 34u (commit 68b9dcf). The case stays a crossing of
`make crossings`; every extracted run of that first pass gave its figures and met its rows.

## Run of 2026-12-25 08:19 UTC (commit 68b9dcf): 93 of 93 runs

Before the break-before-make selects, the balanced and folded decoder and the EN tree of
design review D6: every run gave its figures and met the rows of the included limits (worst:
settle_fast 105.3 ns and wake 215.6 ns at ss_hot, pm_lp 74.5 deg at ss_cold_pbcs, func 0.026
LSB, decode_dc 2.82 nA into SEL). Its tables were replaced by those of the run below.

## Run of 2026-12-25 12:21 UTC (commit 8a6b6ec): 107 of 107 runs

After D6 (break before make, the balanced and folded decoder), the EN buffer tree, func's
time step and the boundary benches added to the crossings. `python3 tools/crossings.py -j 8`,
eight runs side by side, 12:21-12:52 UTC (31 minutes wall). Every run gave its figures and met
the rows of the included limits (the boundary benches' rows are the project's own, in
signoff/stil.toml, and are read here against their 1 LSB and 150 / 1000 ns). Its tables were
replaced by those of the run below.

### What that run showed

- Worst at the crossings, against the rows: settle_fast 107.4 ns at ss_hot (row 150 ns),
  settle_lp 360.3 ns at ff_hot_pwcs (row 1000 ns), wake 213.2 ns at ss_hot (row 400 ns), pm_fast
  67.5 deg and pm_lp 74.5 deg at ss_cold_pbcs (row 55 deg), func at most 0.026 LSB
  (ff_hot_lowv; row 0.5), idd at most 136 / 44 uA fast / low power (ff_hot_pwcs; the rows hold
  at tt), ipd 0.443 uA and ipd_midrail 0.440 uA at ff_hot (row 1 uA). The slowest crossing
  for fast settling and wake is slow and hot (ss_hot), which the locked ss_cold does not cover.
- One-LSB steps across coarse boundaries (extracted ladder): glitch at most **0.70 LSB** fast
  and 0.57 LSB low power, both at ff_cold (the project's target 1 LSB); settling at most 19.3 /
  25.1 ns (ss_hot).
- Schematic against extracted ladder: the whole-DAC figures move by at most 0.7 ns (settling,
  wake) and 0.00004 LSB (func) between the two views at the same corner; the extraction adds
  capacitance only.
- The narrow top switch is largest with slow MOS against fast passives (ss_cold_pbcs,
  140.6 ohm, 0.89 % of the string; plan <= 1 %); the wide bottom switch slow and hot (ss_hot,
  15.4 ohm, 0.14 %; plan <= 0.2 %).
- The decoder's leakage into SEL with every select off (decode_dc, schematic, now the D6
  decoder) is at most 2.71 nA (ff_hot_pwcs), under the plan's 6 nA. An undriven EN rests at
  most 58.7 mV (ff_hot_pwcs), a logic low.

## Run of 2026-12-25 16:47 UTC (commit 368976d): 121 of 121 runs, wake_lp missed at ss_hot (listed)

After the code latch and its skewed, strobed boundary steps (design review E2), lin's equal
holds, and the wake boost with its bench wake_lp (E5), which runs here on both views of the
ladder. `python3 tools/crossings.py -j 5`, five runs side by side, 16:47-17:32 UTC (45 minutes
wall; three cores were busy with other work). Every run gave its figures and met the rows of
the included limits. Read against the project's own rows (signoff/stil.toml, which the
crossings' configuration does not include): the boundary benches meet theirs, **wake_lp
misses its 400 ns at ss_hot**. The tables below were printed by `python3 tools/crossings.py
--tables build/crossings/summary.txt` from that run's summary (generated; do not edit by
hand).

#### refsw_r, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| r_top_narrow_ohm | 100.33 | 54.881 | 48.273 | 140.55 | 48.22 | 66.475 | 81.615 |
| i_ref_narrow_ua | 30.841 | 38.159 | 37.616 | 37.952 | 30.938 | 31.383 | 37.53 |
| v_t0_narrow | 0.19895 | 0.19909 | 0.19911 | 0.19801 | 0.19932 | 0.19923 | 0.19877 |
| v_t128_narrow | 0.2983 | 0.29876 | 0.2988 | 0.29714 | 0.29897 | 0.2988 | 0.29823 |
| v_t255_narrow | 0.39687 | 0.39765 | 0.3977 | 0.3955 | 0.39785 | 0.39759 | 0.39691 |
| r_top_wide_ohm | 58.627 | 32.069 | 28.194 | 82.281 | 28.157 | 38.84 | 47.694 |
| r_bot_wide_ohm | 15.449 | 10.828 | 14.752 | 12.704 | 13.389 | 12.431 | 13.248 |
| i_ref_wide_ua | 53.888 | 66.64 | 65.66 | 66.256 | 54.047 | 54.838 | 65.529 |
| v_t0_wide | 0.10015 | 0.10006 | 0.10037 | 0.099607 | 0.10033 | 0.10014 | 0.10008 |
| v_t128_wide | 0.27374 | 0.27412 | 0.27438 | 0.27267 | 0.27443 | 0.27413 | 0.27374 |
| v_t255_wide | 0.44596 | 0.44683 | 0.44702 | 0.44438 | 0.44716 | 0.44676 | 0.44604 |
| ipd | -1.1679e-09 | 2.3309e-10 | -1.0181e-09 | 1.1271e-11 | -1.0953e-09 | 9.5863e-11 | -1.2967e-09 |
| vtop | 1.7055e-05 | 9.7402e-06 | 3.2275e-05 | 6.3167e-07 | 4.7053e-05 | 4.9813e-06 | 1.7757e-05 |
| i_pd_vref_ua | 0.0011679 | 0.00023309 | 0.0010181 | 1.1271e-05 | 0.0010953 | 9.5863e-05 | 0.0012967 |
| v_t255_pd_mv | 0.017055 | 0.0097402 | 0.032275 | 0.00063167 | 0.047053 | 0.0049813 | 0.017757 |

#### refsw_r, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| r_top_narrow_ohm | 100.33 | 54.881 | 48.273 | 140.55 | 48.22 | 66.475 | 81.615 |
| i_ref_narrow_ua | 30.841 | 38.159 | 37.616 | 37.952 | 30.938 | 31.383 | 37.53 |
| v_t0_narrow | 0.19895 | 0.19909 | 0.19911 | 0.19801 | 0.19932 | 0.19923 | 0.19877 |
| v_t128_narrow | 0.2983 | 0.29876 | 0.2988 | 0.29714 | 0.29897 | 0.2988 | 0.29823 |
| v_t255_narrow | 0.39687 | 0.39765 | 0.3977 | 0.3955 | 0.39785 | 0.39759 | 0.39691 |
| r_top_wide_ohm | 58.627 | 32.069 | 28.194 | 82.281 | 28.157 | 38.84 | 47.694 |
| r_bot_wide_ohm | 15.449 | 10.828 | 14.752 | 12.704 | 13.389 | 12.431 | 13.248 |
| i_ref_wide_ua | 53.888 | 66.64 | 65.66 | 66.256 | 54.047 | 54.838 | 65.529 |
| v_t0_wide | 0.10015 | 0.10006 | 0.10037 | 0.099607 | 0.10033 | 0.10014 | 0.10008 |
| v_t128_wide | 0.27374 | 0.27412 | 0.27438 | 0.27267 | 0.27443 | 0.27413 | 0.27374 |
| v_t255_wide | 0.44596 | 0.44683 | 0.44702 | 0.44438 | 0.44716 | 0.44676 | 0.44604 |
| ipd | -1.1679e-09 | 2.3309e-10 | -1.0181e-09 | 1.1269e-11 | -1.0953e-09 | 9.5863e-11 | -1.2967e-09 |
| vtop | 1.7055e-05 | 9.7403e-06 | 3.2275e-05 | 6.317e-07 | 4.7053e-05 | 4.9813e-06 | 1.7757e-05 |
| i_pd_vref_ua | 0.0011679 | 0.00023309 | 0.0010181 | 1.1269e-05 | 0.0010953 | 9.5863e-05 | 0.0012967 |
| v_t255_pd_mv | 0.017055 | 0.0097403 | 0.032275 | 0.0006317 | 0.047053 | 0.0049813 | 0.017757 |

#### step_fast, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_settle_ns | 107.4 | 65.479 | 78.299 | 85.75 | 86.982 | 96.564 | 76.442 |
| t_settle_up_ns | 75.845 | 60.685 | 71.727 | 73.049 | 77.309 | 73.296 | 75.275 |
| t_settle_down_ns | 107.4 | 65.479 | 78.299 | 85.75 | 86.982 | 96.564 | 76.442 |
| swing_mv | 197.82 | 198.52 | 198.49 | 197.45 | 198.44 | 198.32 | 198.05 |

#### step_fast, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_settle_ns | 107.74 | 65.867 | 78.655 | 85.95 | 87.54 | 96.986 | 76.724 |
| t_settle_up_ns | 75.945 | 61.233 | 72.254 | 73.465 | 77.36 | 73.279 | 75.672 |
| t_settle_down_ns | 107.74 | 65.867 | 78.655 | 85.95 | 87.54 | 96.986 | 76.724 |
| swing_mv | 197.82 | 198.52 | 198.49 | 197.45 | 198.44 | 198.32 | 198.05 |

#### step_lp, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_settle_ns | 357.06 | 219.06 | 261.66 | 319.57 | 360.36 | 327.24 | 256.02 |
| t_settle_up_ns | 357.06 | 219.06 | 261.66 | 215.01 | 360.36 | 307.02 | 256.02 |
| t_settle_down_ns | 271.46 | 163.16 | 231.66 | 319.57 | 334.29 | 327.24 | 217.56 |
| swing_mv | 197.86 | 198.55 | 198.54 | 197.47 | 198.48 | 198.35 | 198.09 |

#### step_lp, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_settle_ns | 357.05 | 219.03 | 261.64 | 319.53 | 360.36 | 327.22 | 256 |
| t_settle_up_ns | 357.05 | 219.03 | 261.64 | 214.98 | 360.36 | 307 | 256 |
| t_settle_down_ns | 271.42 | 163.08 | 231.64 | 319.53 | 334.29 | 327.22 | 217.54 |
| swing_mv | 197.86 | 198.55 | 198.54 | 197.47 | 198.48 | 198.35 | 198.09 |

#### wake, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_wake_ns | 212.06 | 130.32 | 155.86 | 150.53 | 194.31 | 180.11 | 157.48 |
| t_wake_0_ns | 202.79 | 122.17 | 150.34 | 133.51 | 190.33 | 170.81 | 150.04 |
| t_wake_128_ns | 207.1 | 126.24 | 152.93 | 141.28 | 192.63 | 175.85 | 153.42 |
| t_wake_255_ns | 212.06 | 130.32 | 155.86 | 150.53 | 194.31 | 180.11 | 157.48 |
| v_peak_mv | 398.16 | 399.33 | 399.43 | 397.69 | 399.03 | 398.52 | 399.39 |
| v_over_mv | 1.899 | 2.9577 | 2.1573 | 2.5972 | 1.3674 | 1.8897 | 3.3113 |
| v_peak_0_mv | 201.05 | 202.11 | 201.38 | 200.72 | 200.79 | 201.21 | 202.21 |
| v_peak_128_mv | 300.04 | 301.25 | 300.95 | 299.78 | 300.32 | 300.18 | 301.45 |
| v_peak_255_mv | 398.16 | 399.33 | 399.43 | 397.69 | 399.03 | 398.52 | 399.39 |

#### wake, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_wake_ns | 212.39 | 130.78 | 156.23 | 151.19 | 194.64 | 180.46 | 157.82 |
| t_wake_0_ns | 203.34 | 122.62 | 150.96 | 134.24 | 190.79 | 171.02 | 150.53 |
| t_wake_128_ns | 207.59 | 126.84 | 153.61 | 142.34 | 193.16 | 175.98 | 153.95 |
| t_wake_255_ns | 212.39 | 130.78 | 156.23 | 151.19 | 194.64 | 180.46 | 157.82 |
| v_peak_mv | 398.17 | 399.35 | 399.43 | 397.71 | 399.01 | 398.52 | 399.41 |
| v_over_mv | 1.8575 | 2.8377 | 2.1212 | 2.5771 | 1.3269 | 1.864 | 3.256 |
| v_peak_0_mv | 201 | 201.99 | 201.34 | 200.7 | 200.75 | 201.19 | 202.16 |
| v_peak_128_mv | 300.03 | 301.17 | 300.94 | 299.77 | 300.3 | 300.22 | 301.4 |
| v_peak_255_mv | 398.17 | 399.35 | 399.43 | 397.71 | 399.01 | 398.52 | 399.41 |

#### wake_lp, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_wake_ns | 411.14 | 244.03 | 302.46 | 270.29 | 343.85 | 337.98 | 292.04 |
| t_wake_0_ns | 411.14 | 244.03 | 241.53 | 270.29 | 281.39 | 337.98 | 292.04 |
| t_wake_128_ns | 286.83 | 175.94 | 271.23 | 267.5 | 320.36 | 309.5 | 244.23 |
| t_wake_255_ns | 361.78 | 217.37 | 302.46 | 249.33 | 343.85 | 279.63 | 285.28 |
| v_peak_mv | 397.02 | 397.75 | 397.78 | 395.65 | 397.93 | 397.7 | 397.02 |
| v_over_mv | 1.0666 | 0.8471 | 0.16456 | 2.1929 | 0.1714 | 1.7083 | 0.46731 |
| v_peak_0_mv | 200.2 | 199.98 | 199.38 | 200.27 | 199.62 | 201 | 199.35 |
| v_peak_128_mv | 298.8 | 299.07 | 298.95 | 297.82 | 299.12 | 299.35 | 298.49 |
| v_peak_255_mv | 397.02 | 397.75 | 397.78 | 395.65 | 397.93 | 397.7 | 397.02 |

#### wake_lp, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_wake_ns | 407.82 | 240.98 | 305.16 | 270.28 | 351.71 | 336.56 | 288.2 |
| t_wake_0_ns | 407.82 | 240.98 | 249.31 | 270.28 | 292.3 | 336.56 | 272.38 |
| t_wake_128_ns | 293.98 | 181.17 | 277.31 | 266.4 | 331.63 | 297.42 | 249.07 |
| t_wake_255_ns | 364.3 | 219.54 | 305.16 | 249.62 | 351.71 | 284.49 | 288.2 |
| v_peak_mv | 397.01 | 397.75 | 397.78 | 395.64 | 397.92 | 397.69 | 397.02 |
| v_over_mv | 0.92162 | 0.71515 | 0.13202 | 2.0929 | 0.12584 | 1.553 | 0.39124 |
| v_peak_0_mv | 200.05 | 199.85 | 199.35 | 200.17 | 199.57 | 200.85 | 199.27 |
| v_peak_128_mv | 298.75 | 299.02 | 298.94 | 297.78 | 299.1 | 299.28 | 298.47 |
| v_peak_255_mv | 397.01 | 397.75 | 397.78 | 395.64 | 397.92 | 397.69 | 397.02 |

#### func, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| err_lsb | 0.018661 | 0.0036605 | 0.025484 | 0.0063215 | 0.024406 | 0.0061682 | 0.015218 |
| v_pd_end_mv | 0.00082339 | -0.00044089 | -0.003863 | -0.00018285 | -0.002888 | 4.0846e-05 | -0.003008 |

#### func, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| err_lsb | 0.018622 | 0.0036614 | 0.025493 | 0.006338 | 0.024418 | 0.0061779 | 0.015224 |
| v_pd_end_mv | 0.0008049 | -0.00044139 | -0.0038652 | -0.00018215 | -0.0028997 | 4.5587e-05 | -0.0030017 |

#### decode_dc, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| il100 | 1.5243e-10 | 2.072e-10 | 2.6055e-09 | 1.181e-11 | 2.7128e-09 | 8.0669e-11 | 1.1075e-09 |
| il200 | 6.2393e-11 | 1.5701e-10 | 1.2786e-10 | 8.7938e-12 | 2.103e-10 | 6.45e-11 | -4.7851e-12 |
| il300 | 2.2341e-12 | 1.2676e-10 | -1.9586e-10 | 6.5783e-12 | -1.2522e-10 | 5.1396e-11 | -1.668e-10 |
| il450 | -2.7498e-10 | 8.6898e-11 | -8.0616e-10 | 3.4409e-12 | -7.7886e-10 | 3.4626e-11 | -6.183e-10 |
| ienh | -1.899e-07 | -4.7375e-07 | -2.5558e-07 | -2.8086e-07 | -3.067e-07 | -3.0688e-07 | -2.8915e-07 |
| venf | 0.0037174 | 0.018538 | 0.039397 | 0.0010464 | 0.058694 | 0.0019966 | 0.034893 |
| i_seloff_100_na | 0.15243 | 0.2072 | 2.6055 | 0.01181 | 2.7128 | 0.08067 | 1.1075 |
| i_seloff_200_na | 0.062393 | 0.15701 | 0.12786 | 0.0087938 | 0.2103 | 0.0645 | -0.0047851 |
| i_seloff_300_na | 0.0022341 | 0.12676 | -0.19586 | 0.0065783 | -0.12522 | 0.051395 | -0.1668 |
| i_seloff_450_na | -0.27498 | 0.086898 | -0.80616 | 0.0034409 | -0.77886 | 0.034626 | -0.6183 |
| i_seloff_max_na | 0.27498 | 0.2072 | 2.6055 | 0.01181 | 2.7128 | 0.08067 | 1.1075 |
| i_enpd_ua | 0.1899 | 0.47375 | 0.25558 | 0.28086 | 0.3067 | 0.30688 | 0.28915 |
| v_enfloat_mv | 3.7174 | 18.538 | 39.397 | 1.0465 | 58.694 | 1.9966 | 34.894 |

#### pm, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| pm_fast_deg | 74.976 | 68.662 | 75.198 | 67.494 | 84.871 | 71.746 | 71.937 |
| pm_lp_deg | 97.313 | 92.676 | 100.97 | 74.521 | 101.61 | 92.155 | 98.138 |
| fc_fast_mhz | 9.8742 | 19.615 | 12.698 | 16.358 | 11.27 | 14.838 | 12.748 |
| fc_lp_mhz | 5.178 | 13.443 | 6.9374 | 6.9943 | 9.0416 | 9.1463 | 6.8305 |
| a0_fast_01_db | 57.529 | 67.892 | 55.37 | 68.57 | 55.764 | 67.946 | 57.359 |
| a0_fast_045_db | 64.699 | 71.868 | 65.384 | 71.013 | 66.44 | 71.014 | 65.81 |
| a0_lp_01_db | 64.898 | 76.67 | 63.787 | 76.253 | 64.586 | 76.109 | 65.487 |
| a0_lp_045_db | 70.7 | 79.601 | 71.47 | 78.316 | 72.62 | 78.519 | 72.09 |

#### idd, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| i_fast_ua | 99.725 | 118.28 | 128.32 | 80.073 | 136.44 | 93.379 | 123.85 |
| i_lp_ua | 33.719 | 38.308 | 42.125 | 27.296 | 44.338 | 30.967 | 41.048 |

#### boundary, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| glitch_lsb | 0.39256 | 0.70158 | 0.5416 | 0.52215 | 0.52688 | 0.43921 | 0.61665 |
| t_settle_ns | 22.121 | 16.042 | 18.835 | 16.757 | 18.633 | 16.434 | 20.77 |
| skew_glitch_lsb | 0.39256 | 0.70158 | 0.5416 | 0.52087 | 0.52688 | 0.43921 | 0.61615 |
| skew_settle_ns | 22.121 | 16.042 | 18.835 | 16.757 | 18.633 | 16.434 | 20.77 |
| sel_glitch_lsb | 14.25 | 18.449 | 15.524 | 14.725 | 17.935 | 14.15 | 18.365 |

#### boundary_lp, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| glitch_lsb | 0.314 | 0.56129 | 0.43359 | 0.41397 | 0.42051 | 0.349 | 0.49157 |
| t_settle_ns | 31.616 | 18.644 | 26.362 | 27.879 | 20.366 | 21.355 | 28.739 |
| skew_glitch_lsb | 0.314 | 0.56129 | 0.43359 | 0.41349 | 0.42051 | 0.349 | 0.49157 |
| skew_settle_ns | 31.616 | 18.644 | 26.362 | 27.879 | 20.366 | 21.355 | 28.739 |
| sel_glitch_lsb | 15.201 | 19.788 | 16.609 | 15.746 | 19.134 | 15.187 | 19.61 |

#### ipd_midrail, extracted ladder

| figure | ff_hot |
|---|---|
| i_pd_ua | 0.62715 |
| i_active_ua | 461.9 |

#### ipd, extracted ladder

| figure | ff_hot |
|---|---|
| i_pd_ua | 0.63022 |
| i_active_ua | 157.62 |

### What the run shows

- **wake_lp at ss_hot (ss, 1.14 V, 85 C): 411.1 ns on the ladder's schematic, 407.8 ns
  extracted, against the row's 400 ns; listed in signoff/pending as wake_lp_ss_hot, not
  mended.** The worst code is 0: the boost ends when OUT has barely left 0 V, OUT then slews in
  low power, reaches its final value at about 350 ns, overshoots by 1.2 LSB and comes back with
  a time constant of about 150 ns (the low-power loop's slow doublet; a probe of the run's
  wake_0.dat). Code 255 takes 362-364 ns there, so a shorter boost would not help it; the same
  form of wake in fast mode takes 212 ns. Every other crossing meets it: at most 351.7 ns
  (ff_hot_pwcs, extracted). step_lp, the same low-power slew without the wake, settles in 357 ns
  at ss_hot.
- Worst at the crossings against the other rows: settle_fast 107.7 ns at ss_hot (row 150 ns),
  settle_lp 360.4 ns at ff_hot_pwcs (row 1000 ns), wake 212.4 ns at ss_hot (row 400 ns), pm_fast
  67.5 deg and pm_lp 74.5 deg at ss_cold_pbcs (row 55 deg), func at most 0.025 LSB
  (ff_hot_lowv; row 0.5), idd at most 136 / 44 uA fast / low power (ff_hot_pwcs; the rows hold
  at tt), ipd 0.630 uA and ipd_midrail 0.627 uA at ff_hot (row 1 uA; 0.443 / 0.440 before the
  code latch and the boost).
- One-LSB steps (extracted ladder), fourteen a mode, eight of them with 1 ns of skew, strobed:
  glitch at most **0.70 LSB** fast and 0.56 LSB low power, both at ff_cold (the project's
  target 1 LSB); each skewed step's glitch within 0.002 LSB of the same step with every bit at
  once at ff_cold (the run's per-step lines); settling at most 22.1 / 31.6 ns (ss_hot), counted
  from the step's first edge.
- wake_lp's highest OUT after the edge is at most 397.9 mV (code 255's final about 397-398 mV):
  no overshoot beyond its final value to speak of at any crossing.
- Schematic against extracted ladder: the whole-DAC figures move by at most 8 ns (wake_lp at
  ff_hot_pwcs, 343.9 / 351.7 ns) and 0.0001 LSB (func) between the two views at the same corner.
- The narrow top switch is largest at ss_cold_pbcs (140.6 ohm), the decoder's leakage into SEL
  at most 2.71 nA (ff_hot_pwcs), an undriven EN at most 58.7 mV: as in the run before.

## R8: logic inputs at mid-rail in power-down

tests/cases/ipd_midrail.sp is the stimulus of benches/ipd.sp with D7..D0, FAST and RNG (and
STB, since the code latch) at VDD/2 through the front end's 1 kohm while EN goes low at 300 ns; the figure is the mean
VDD plus VREF current over the last 200 ns of 2 us (benches/post/ipd.py). Config
benches/block/cases.toml, corner ff_hot (ff, 1.26 V, 85 C), run by tools/crossings.py with
benches/ipd.sp beside it:

| follower | bench | i_pd_ua | i_active_ua (EN high, before the edge) |
|---|---|---|---|
| second cut (run of 2026-12-24) | ipd_midrail | 0.402 | 442.3 |
| second cut (run of 2026-12-24) | ipd (inputs at logic levels) | 0.408 | 158.3 |
| third cut, extracted ladder (run of 2026-12-25 08:19) | ipd_midrail | **0.385** | 442.0 |
| third cut, extracted ladder (run of 2026-12-25 08:19) | ipd (inputs at logic levels) | 0.385 | 157.3 |
| with D6 and the EN tree, extracted ladder (run of 2026-12-25 12:21) | ipd_midrail | **0.440** | 435.4 |
| with D6 and the EN tree, extracted ladder (run of 2026-12-25 12:21) | ipd (inputs at logic levels) | 0.443 | 157.4 |
| with the code latch (STB at mid-rail too) and the wake boost, extracted ladder (run of 2026-12-25 16:47) | ipd_midrail | **0.627** | 461.9 |
| with the code latch and the wake boost, extracted ladder (run of 2026-12-25 16:47) | ipd (inputs at logic levels) | 0.630 | 157.6 |

With the inputs at mid-rail the power-down current is the same as with them at logic
levels (within 2 %), and within the row's 1 uA: the EN gating on each input's first gate
(R8) works. While EN is high the mid-rail inputs draw about 285 uA of crowbar current in
the logic (442 against 157 uA): expected, and not a power-down figure.

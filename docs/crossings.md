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
step_fast, step_lp, wake and func. The benches that hold the ladder (refsw_r and the four
whole-DAC benches) run on its schematic and again on its extracted layout. The script prints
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
signoff/stil.toml, and are read here against their 1 LSB and 150 / 1000 ns). The tables below
were printed by `python3 tools/crossings.py --tables build/crossings/summary.txt` from that
run's summary (generated; do not edit by hand).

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
| t_settle_ns | 107.06 | 65.279 | 78.071 | 85.438 | 86.624 | 96.266 | 76.206 |
| t_settle_up_ns | 75.789 | 60.48 | 71.407 | 72.898 | 77.323 | 73.264 | 75.09 |
| t_settle_down_ns | 107.06 | 65.279 | 78.071 | 85.438 | 86.624 | 96.266 | 76.206 |
| swing_mv | 197.82 | 198.52 | 198.49 | 197.45 | 198.44 | 198.32 | 198.05 |

#### step_fast, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_settle_ns | 107.36 | 65.646 | 78.461 | 85.609 | 87.195 | 96.69 | 76.556 |
| t_settle_up_ns | 75.876 | 61.035 | 71.948 | 73.343 | 77.37 | 73.246 | 75.489 |
| t_settle_down_ns | 107.36 | 65.646 | 78.461 | 85.609 | 87.195 | 96.69 | 76.556 |
| swing_mv | 197.82 | 198.52 | 198.49 | 197.45 | 198.44 | 198.32 | 198.05 |

#### step_lp, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_settle_ns | 356.95 | 219.01 | 261.57 | 319.24 | 360.29 | 326.97 | 255.94 |
| t_settle_up_ns | 356.95 | 219.01 | 261.57 | 214.9 | 360.29 | 306.95 | 255.94 |
| t_settle_down_ns | 271.12 | 162.99 | 231.43 | 319.24 | 334.09 | 326.97 | 217.35 |
| swing_mv | 197.86 | 198.55 | 198.54 | 197.47 | 198.48 | 198.35 | 198.09 |

#### step_lp, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_settle_ns | 356.94 | 218.99 | 261.55 | 319.2 | 360.28 | 326.95 | 255.92 |
| t_settle_up_ns | 356.94 | 218.99 | 261.55 | 214.87 | 360.28 | 306.93 | 255.92 |
| t_settle_down_ns | 271.08 | 162.92 | 231.41 | 319.2 | 334.08 | 326.95 | 217.32 |
| swing_mv | 197.86 | 198.55 | 198.54 | 197.47 | 198.48 | 198.35 | 198.09 |

#### wake, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_wake_ns | 212.86 | 130.16 | 155.43 | 147.68 | 194.75 | 180.58 | 157.38 |
| t_wake_0_ns | 204.27 | 122.59 | 150.2 | 133.18 | 190.79 | 171.55 | 150.43 |
| t_wake_128_ns | 208.29 | 126.39 | 152.72 | 139.8 | 193.1 | 176.34 | 153.61 |
| t_wake_255_ns | 212.86 | 130.16 | 155.43 | 147.68 | 194.75 | 180.58 | 157.38 |
| v_peak_mv | 398.34 | 399.5 | 399.54 | 397.8 | 399.13 | 398.72 | 399.57 |
| v_over_mv | 2.1583 | 3.152 | 2.2812 | 2.8432 | 1.4774 | 2.2856 | 3.5081 |
| v_peak_0_mv | 201.31 | 202.3 | 201.5 | 200.97 | 200.91 | 201.61 | 202.41 |
| v_peak_128_mv | 300.26 | 301.41 | 301.07 | 299.93 | 300.42 | 300.47 | 301.62 |
| v_peak_255_mv | 398.34 | 399.5 | 399.54 | 397.8 | 399.13 | 398.72 | 399.57 |

#### wake, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| t_wake_ns | 213.15 | 130.59 | 155.79 | 148.39 | 195.07 | 180.86 | 157.69 |
| t_wake_0_ns | 204.75 | 122.98 | 150.8 | 133.79 | 191.24 | 171.69 | 150.88 |
| t_wake_128_ns | 208.73 | 126.94 | 153.38 | 140.84 | 193.6 | 176.63 | 154.13 |
| t_wake_255_ns | 213.15 | 130.59 | 155.79 | 148.39 | 195.07 | 180.86 | 157.69 |
| v_peak_mv | 398.35 | 399.51 | 399.55 | 397.83 | 399.11 | 398.71 | 399.58 |
| v_over_mv | 2.1036 | 3.0206 | 2.243 | 2.8234 | 1.4304 | 2.2493 | 3.4445 |
| v_peak_0_mv | 201.25 | 202.17 | 201.47 | 200.95 | 200.86 | 201.57 | 202.35 |
| v_peak_128_mv | 300.24 | 301.32 | 301.05 | 299.94 | 300.39 | 300.45 | 301.57 |
| v_peak_255_mv | 398.35 | 399.51 | 399.55 | 397.83 | 399.11 | 398.71 | 399.58 |

#### func, schematic

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| err_lsb | 0.018666 | 0.003824 | 0.025535 | 0.0063782 | 0.024459 | 0.0060603 | 0.015254 |
| v_pd_end_mv | 0.00078905 | -0.00044457 | -0.0038367 | -0.00018242 | -0.0029072 | 3.9318e-05 | -0.0030175 |

#### func, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| err_lsb | 0.018662 | 0.0038237 | 0.025538 | 0.0063794 | 0.024419 | 0.006064 | 0.015258 |
| v_pd_end_mv | 0.00087143 | -0.00044504 | -0.003847 | -0.00017991 | -0.0029191 | 4.1877e-05 | -0.0030136 |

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
| glitch_lsb | 0.39603 | 0.7001 | 0.52568 | 0.52623 | 0.50398 | 0.44166 | 0.61779 |
| t_settle_ns | 19.276 | 13.31 | 15.885 | 14.317 | 15.589 | 13.809 | 17.94 |
| sel_glitch_lsb | 14.421 | 18.574 | 15.543 | 14.85 | 17.798 | 14.304 | 18.378 |

#### boundary_lp, extracted ladder

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| glitch_lsb | 0.31432 | 0.56598 | 0.43316 | 0.41781 | 0.41479 | 0.35272 | 0.49343 |
| t_settle_ns | 25.072 | 15.751 | 19.523 | 23.369 | 19.401 | 18.202 | 21.42 |
| sel_glitch_lsb | 15.359 | 19.915 | 16.603 | 15.882 | 18.99 | 15.355 | 19.549 |

#### ipd_midrail, extracted ladder

| figure | ff_hot |
|---|---|
| i_pd_ua | 0.4402 |
| i_active_ua | 435.35 |

#### ipd, extracted ladder

| figure | ff_hot |
|---|---|
| i_pd_ua | 0.443 |
| i_active_ua | 157.43 |


### What the run shows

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

## R8: logic inputs at mid-rail in power-down

tests/cases/ipd_midrail.sp is the stimulus of benches/ipd.sp with D7..D0, FAST and RNG at
VDD/2 through the front end's 1 kohm while EN goes low at 300 ns; the figure is the mean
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

With the inputs at mid-rail the power-down current is the same as with them at logic
levels (within 2 %), and within the row's 1 uA: the EN gating on each input's first gate
(R8) works. While EN is high the mid-rail inputs draw about 285 uA of crowbar current in
the logic (442 against 157 uA): expected, and not a power-down figure.

# Crossings of the specification's ranges, and the mid-rail power-down case

Run outside CI by `make crossings` (tools/crossings.py). All figures are **schematic**
(leaf cells with estimated wire loads, the synthesised select logic as sg13g2 cells), from
`signoff sim` with benches/block/crossings.toml and benches/block/cases.toml. Nothing here
is a sign-off; the locked corners stay tt, ss_cold and ff_hot.

## The crossings

The locked corners are tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, -20 C, res/cap wcs) and
ff_hot (ff, 1.26 V, 85 C, res/cap bcs). The specification's ranges (1.14-1.26 V, -20 to
85 C, the kit's process and passive corners) allow these others, added as [[corner]]
entries in benches/block/crossings.toml (which includes signoff/stil.limits.toml;
`signoff validate` passes and `signoff sim ... --corner ss_hot` runs them):

| name | MOS | VDD (V) | T (C) | res, cap | what it crosses |
|---|---|---|---|---|---|
| ss_hot | ss | 1.14 | 85 | wcs | slow process hot at low supply |
| ff_cold | ff | 1.26 | -20 | bcs | fast process cold |
| ff_hot_lowv | ff | 1.14 | 85 | bcs | fast and hot at low supply |
| ss_cold_pbcs | ss | 1.14 | -20 | bcs | slow MOS, fast passives (smaller Miller cap, nulling resistor, ladder) |
| ff_hot_pwcs | ff | 1.26 | 85 | wcs | fast MOS, slow passives (larger Miller cap, ladder source resistance) |

Each block's shortest bench runs at each: benches/block/refsw_r.sp (reference and range
switches with the ladder), benches/pm.sp and benches/idd.sp (follower and bias),
benches/step_fast.sp (the whole DAC). The script prints one line per run with its figures
or FAILED and why (a run that cannot run, prints no figure line, lacks a figure or prints a
non-number fails), writes build/crossings/summary.txt and exits 1 if any run failed.
Tests of its parsing: tests/test_crossings.py. `--cell NAME=FILE` runs a saved version of a
leaf cell in place of the tree's.

## Run of 2026-12-24: two follower versions

The follower and its bias were being redesigned while these runs were made, so the
crossings ran twice, 22 runs each, two at a time, all 22 giving their figures both times:

- **v1**, started 22:35: the follower in the tree until 22:17 (two-stage Miller: PMOS pair
  into an NMOS mirror, NMOS common-source output), from a saved copy
  (`--cell stil_follower=build/crossings/snap/stil_follower.spice`), stil_bias as in the
  tree. First comment line: `* stil_follower: PMOS-input two-stage Miller amplifier, used as
  a unity follower.`
- **v2**, started 22:39: the cells as in the tree then (cells/stil_follower.spice md5
  6d69928e, cells/stil_bias.spice md5 f28d51d9; unchanged through the run): the redesign
  (folded-cascode first stage, PMOS common-source output), the same files as in the commit
  "Follower: folded-cascode first stage, PMOS output stage, matched mirror drains". Same
  first comment line. Rerun `make crossings` whenever the follower changes again.

The ladder, its switches, the decoder and the logic were the same in both.

### refsw_r (switches and ladder; the same in both runs)

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs | ss_cold (locked, docs/blocks/ladder.md) |
|---|---|---|---|---|---|---|
| r_top_narrow_ohm | 100.3 | 54.9 | 48.3 | **140.6** | 48.2 | 139.6 |
| r_top_wide_ohm | 58.6 | 32.1 | 28.2 | **82.3** | 28.2 | 81.7 |
| r_bot_wide_ohm | **15.4** | 10.8 | 14.8 | 12.7 | 13.4 | 12.7 |
| i_ref_narrow_ua | 30.84 | 38.16 | 37.62 | 37.95 | 30.94 | 31.26 |
| v_t0_narrow (V) | 0.19895 | 0.19909 | 0.19911 | 0.19801 | 0.19932 | 0.19847 |
| v_t255_narrow (V) | 0.39687 | 0.39765 | 0.39770 | 0.39550 | 0.39785 | 0.39608 |
| v_t0_wide (V) | 0.10015 | 0.10006 | 0.10037 | 0.09961 | 0.10033 | 0.09977 |
| v_t255_wide (V) | 0.44596 | 0.44683 | 0.44702 | 0.44438 | 0.44716 | 0.44503 |
| i_pd_vref_ua | 1.2e-3 | 2.3e-4 | 1.0e-3 | 1.1e-5 | 1.1e-3 | 1.1e-5 |

The worst switch case is slow MOS against low-resistance passives (ss_cold_pbcs): the
narrow top switch is 140.6 ohm against a string of about 15.8 kohm (0.6 V / 37.95 uA),
0.89 % (plan: <= 1 %); the wide one 82.3 ohm, 0.9 % of about 9.1 kohm. The narrow range's
top end is then 4.8 LSB below the ideal 0.39922 V: a range-end (datasheet) figure, removed
from INL by endpoint correction. The wide bottom switch is largest slow and hot (15.4 ohm,
ss_hot), 0.14 % of the wide string there (about 11.1 kohm; plan: <= 0.2 %).

### pm (follower and bias, 220 fF, inputs 0.1 and 0.45 V; row pm_fast, pm_lp >= 55 deg)

| version | figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|---|---|---|
| v1 | pm_fast_deg | 89.8 | 89.8 | **85.1** | 90.2 | 91.5 |
| v1 | pm_lp_deg | 98.3 | 103.4 | **94.6** | 96.6 | 102.9 |
| v1 | fc_fast_mhz | 20.8 | 42.7 | 25.8 | 36.1 | 22.7 |
| v1 | fc_lp_mhz | 8.04 | 17.6 | 9.95 | 13.8 | 9.11 |
| v1 | a0 min (dB, 0.1 V input) | 43.5 | 50.0 | **39.3** | 51.2 | 39.3 |
| v2 | pm_fast_deg | 93.6 | **80.1** | 82.3 | 100.4 | 88.0 |
| v2 | pm_lp_deg | 88.4 | 92.0 | 91.2 | **67.0** | 102.8 |
| v2 | fc_fast_mhz | **11.1** | 22.1 | 13.5 | 24.5 | 11.6 |
| v2 | fc_lp_mhz | 4.40 | 9.45 | 5.78 | 7.39 | 5.26 |
| v2 | a0 min (dB, 0.1 V input) | 57.5 | 67.6 | **55.3** | 68.5 | 55.7 |

v1 at the locked corners (docs/blocks/follower.md): pm_fast 85.9-97.0, pm_lp 96.0-105.2 deg,
crossover 26.7-31.2 / 10.5-12.3 MHz. Its lowest margins and loop gain are at ff_hot_lowv,
next to ff_hot. v2 holds the row everywhere here, but its low-power margin drops to 67 deg
with slow MOS against low-capacitance, low-resistance passives (ss_cold_pbcs), a case the
locked corners do not show; its fast-mode crossover is 11.1 MHz slow and hot (ss_hot), below
the plan's 15 MHz (R4, planned at ss_cold), which shows in step_fast below. Neither version
reaches the plan's 76 dB loop gain at these crossings.

### idd (follower and bias, the row is at tt only)

| version | figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|---|---|---|
| v1 | i_fast_ua | 67.6 | 86.4 | 81.1 | 61.7 | 88.1 |
| v1 | i_lp_ua | 27.0 | 33.2 | 31.6 | 24.4 | 34.1 |
| v2 | i_fast_ua | 100.1 | 119.4 | 129.4 | 80.3 | 137.6 |
| v2 | i_lp_ua | 33.8 | 38.7 | 42.5 | 27.3 | 44.7 |

All far below the rows' 400 / 100 uA (which hold at tt).

### step_fast (whole DAC, narrow range full-scale step, fast mode; row settle_fast <= 150 ns)

| version | figure | ss_hot | ff_cold | ff_hot_lowv | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|---|---|---|
| v1 | t_settle_ns | **66.3** | 46.9 | 50.0 | 50.0 | 62.6 |
| v1 | swing_mv | 197.9 | 198.6 | 198.4 | 197.5 | 198.3 |
| v2 | t_settle_ns | **105.7** | 56.2 | 66.8 | 83.3 | 86.8 |
| v2 | swing_mv | 197.8 | 198.5 | 198.5 | 197.5 | 198.4 |

v1 at tt: 54.6 ns (the whole-DAC step_fast run at tt of 21:29, the same follower netlist). The slowest crossing is slow and
hot (ss_hot), for both versions: a corner the locked ones do not cover, since ss_cold is
cold. v2 at ss_hot (105.7 ns) is inside the row (150 ns) but over the plan's 100 ns.

Nothing stopped working at a crossing, and no row was missed there, in either version.
Cases to keep in mind as rows or checks when the follower is closed: step_fast and pm at
ss_hot (the slowest settling), pm_lp at ss_cold_pbcs (v2), pm and loop gain at ff_hot_lowv.

## R8: logic inputs at mid-rail in power-down

tests/cases/ipd_midrail.sp is the stimulus of benches/ipd.sp with D7..D0, FAST and RNG at
VDD/2 through the front end's 1 kohm while EN goes low at 300 ns; the figure is the mean
VDD plus VREF current over the last 200 ns of 2 us (benches/post/ipd.py). Config
benches/block/cases.toml, corner ff_hot (ff, 1.26 V, 85 C), run by tools/crossings.py with
benches/ipd.sp beside it:

| version | bench | i_pd_ua | i_active_ua (EN high, before the edge) |
|---|---|---|---|
| v1 | ipd_midrail | **0.290** | 437.0 |
| v1 | ipd (inputs at logic levels) | 0.291 | 116.2 |
| v2 | ipd_midrail | **0.402** | 442.3 |
| v2 | ipd (inputs at logic levels) | 0.408 | 158.3 |

With the inputs at mid-rail the power-down current is the same as with them at logic
levels (within 2 %), and within the row's 1 uA: the EN gating on each input's first gate
(R8) works. While EN is high the mid-rail inputs draw about 320 uA of crowbar current in
the logic (437 against 116 uA): expected, and not a power-down figure.

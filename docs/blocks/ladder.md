# Notes: intermeshed ladder (stil_ladder) and reference and range switches (stil_refsw)

All figures below are schematic (cells/stil_ladder.spice and cells/stil_refsw.spice
with estimated wire loads), from `signoff sim benches/block/ladder.toml BENCH --corner C`.

## What was built

- `tools/gen_ladder.py` writes `cells/stil_ladder.spice` (`python3 tools/gen_ladder.py >
  cells/stil_ladder.spice`). 16 Rc (w 7.5 um, l 11.285 um, 84.6 um^2, 399.9 ohm) in
  parallel with 256 Rf (w 3.2 um, l 2.82 um, 9.0 um^2, 250.1 ohm), tied every 16th tap;
  r = 16 Rf/Rc = 10.01; core R_L = 5817 ohm. End strings of 14 identical units (w 4 um,
  l 12.555 um, 831.1 ohm = R_L/7): RTN-4-RTW-3-RT and T0-2-RBW-5-VSS. Dummies: two each
  of Rc, Rf and unit, all terminals on VSS. Wire loads (kit cparasitic): 3 fF a tap,
  5 fF a coarse tie tap and RT, 10 fF on RTN, RTW, RBW, 1 fF on the end strings' inner
  nodes. The header carries the mismatch arithmetic: sigma_c 0.167 %, sigma_f 0.518 %,
  coarse term 0.0485 LSB, fine term 0.0104 LSB, 4 sigma 0.198 LSB.
- `cells/stil_refsw.spice`: narrow top PMOS 140 um / 0.15 um (ng 14), wide top PMOS
  240 um / 0.15 um (ng 24), both with source and n-well on VREF; wide bottom NMOS
  48 um / 0.13 um (ng 4). ENN and VDD are not used (said in the cell).
- Benches: `benches/block/refsw_r.sp` (switches with the ladder; narrow and wide
  operating points, then a transient from narrow into power-down) and
  `benches/block/ladder_sigma.sp` (128 Rc and 128 Rf in two chains; run with
  `--samples 3`). Its sizes are typed in as .params and must follow
  tools/gen_ladder.py.

## Figures (schematic)

refsw_r, VREF 0.6 V through 10 ohm, gates through 1 kohm:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| r_top_narrow_ohm | 75.5 | 139.6 | 48.3 | <= 1 % of the narrow string (175 ohm typ; 190 ohm at wcs) |
| r_top_wide_ohm | 44.1 | 81.7 | 28.2 | <= 1 % of the wide string (100 ohm typ) |
| r_bot_wide_ohm | 12.3 | 12.7 | 13.4 | <= 0.2 % of the wide string (20 ohm typ; 18 ohm at bcs) |
| v_t0_narrow (V) | 0.19903 | 0.19847 | 0.19911 | about 0.2 |
| v_t128_narrow (V) | 0.29854 | 0.29766 | 0.29880 | |
| v_t255_narrow (V) | 0.39727 | 0.39608 | 0.39771 | about 0.4 - 1 LSB = 0.39922 |
| v_t0_wide (V) | 0.10008 | 0.09977 | 0.10030 | about 0.1 |
| v_t128_wide (V) | 0.27391 | 0.27307 | 0.27433 | |
| v_t255_wide (V) | 0.44639 | 0.44503 | 0.44700 | about 0.45 - 1 LSB = 0.44863 |
| i_ref_narrow_ua | 34.21 | 31.26 | 37.62 | |
| i_ref_wide_ua | 59.76 | 54.62 | 65.67 | |
| i_pd_vref_ua (magnitude) | 5.8e-5 | 1.1e-5 | 1.1e-3 | ladder switches 0.2 uA |
| v_t255_pd_mv (2.5 us into power-down) | 0.0043 | 0.0008 | 0.039 | near 0 |

The top switches' drop lowers both range ends by about 0.5 % (narrow T255 is 2.5 narrow
LSB below the ideal 0.39922 V at tt, 4 LSB at ss_cold); endpoint correction removes it
from INL, and the range ends are a datasheet figure. At tt the power-down current flows
into VREF (gate leakage from the gate drives at VDD), at ff_hot out of it (drain
junctions); either way about 1 nA at most.

Crossings run once on the same bench (outside CI): slow and hot (ss_cold corner at 85 C):
r_top_narrow 100.3 ohm, r_top_wide 58.6 ohm, r_bot_wide 15.4 ohm, i_pd_vref 1.2e-3 uA;
fast and cold (ff_hot corner at -20 C): 54.9, 32.1, 10.8 ohm, 2.3e-4 uA. Slow and cold
stays the worst case for the top switches.

Gate capacitance of the switches (tt, small-signal at 1 MHz, a direct ngspice run of the
cell): ENNB 0.23 pF on / 0.13 pF off, ENWB 0.39 / 0.23 pF, ENW 0.08 / 0.05 pF.

ladder_sigma, tt, `--samples 3` (128 instances of each kind a sample):

| figure | sample 1 | sample 2 | sample 3 | rms of 3 | header |
|---|---|---|---|---|---|
| sigma_rc_pct | 0.168 | 0.151 | 0.186 | 0.169 | 0.167 |
| sigma_rf_pct | 0.552 | 0.494 | 0.560 | 0.536 | 0.518 |
| rc_ohm (mean) | 400.59 | 400.54 | 400.62 | | 399.9 (nominal run: 399.92) |
| rf_ohm (mean) | 251.25 | 251.39 | 251.45 | | 250.1 (nominal run: 250.14) |

Each sample's estimate carries about 6 % (1/sqrt(2 x 127)) of its own value; the rms of the
three agrees with the header within that.

The design failures met on this block are in docs/design-notes.md.

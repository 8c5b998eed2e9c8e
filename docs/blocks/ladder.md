# Notes: intermeshed ladder (stil_ladder) and reference and range switches (stil_refsw)

## The drawn ladder (2026-12-25)

`cells/stil_ladder_gds.py` draws `build/gds/stil_ladder.gds` (`make build`; never committed)
from the sizes and floorplan counts of `tools/gen_ladder.py`, which also writes the schematic.
Each resistor is the kit's rppd with b = 0: the kit's PCell (sg13g2_pycell_lib, through
`$PYTHON_EXE`'s klayout module, one size at a time) writes one unit cell per size, and gdstk
places them and draws the wires, ties, labels and a ptap ring. Picture: `docs/stil_ladder.png`
(`python3 tools/render_gds.py build/gds/stil_ladder.gds docs/stil_ladder.png 420 1700`).

**Sizes** (unchanged): Rc w 7.5 um l 11.285 um (16), Rf w 3.2 um l 2.82 um (256), end-string
unit w 4 um l 12.555 um (14). Dummies, both terminals on VSS, drawn and in the schematic: 84
fine (both ends of every row and of the two dummy rows, and a dummy row above and below the
array), 20 coarse (one below and one above the coarse column, and a dummy column of 18 on its
outer side), 4 units (both ends of each end-string row). The schematic lost its estimated wire
loads; the whole DAC simulates the extracted ladder.

**Floorplan** (66.1 um x 277.5 um with the ring; 18,491 um^2 as signoff gives it): 32 fine rows
of 8 at a pitch of 4.3 um x 6.76 um; segment j (Rc j and Rf 16j..16j+15) takes rows 2j (left to
right) and 2j+1 (back), Rc j beside them in the coarse column, the 16 blocks stacked; the end
strings are a row of 7 units below (T0-2-RBW-5-VSS) and above (RTN-4-RTW-3-RT). All resistors
stand the same way with the current flowing down. A tap strap joins one Rf's top contact to the
next one's bottom contact through a vertical Metal1 run in the gap beside it; the row pitch is
twice the contact-to-contact height, so the run at a row's end (to the row above) is as long as a
run within a row, and all 255 inner straps have the same squares (mirrored). Between two Rc one
Metal1 pad covers both contacts, so each Rc has half a pad at each end and the coarse current
never leaves the column; a Metal2 tie, the same at all 17 coarse nodes (16 via1 on the pad, 8
down the node's run), joins the pad to the fine string, and at the inner nodes carries only the
difference of two nominally equal segment currents. The header of cells/stil_ladder.spice argues
the floorplan against gradients: along x every segment sees the same columns (it cancels), along
y each Rc shares its own fines' rows, so r stays constant and what remains is the bow of any
string laid in order, 34 Delta LSB at mid-scale for a relative change Delta over the 216 um
stack (0.034 LSB at 0.1 %). The segments were not placed in common-centroid order: that puts
links of unequal length in series with whole segments (1 ohm is 0.27 % of a segment, about
0.04 LSB).

**Ties and straps (D5)**, printed by the drawing script (`make build`; kit typical values from
libs.tech/magic/ihp-sg13g2-extract.tech: Metal1 0.110 ohm/sq, Metal2 0.088 ohm/sq, via1 9 ohm):

| piece | count | squares | vias | ohm |
|---|---|---|---|---|
| tap strap T1..T255 (Metal1, in the fine string) | 255 | 12.827 | 0 | 1.411 |
| end straps T0, RT (one stub only) | 2 | 10.093 | 0 | 1.110 |
| Rc j's share of the pads, Rc 1..14 (both ends) | 14 | 0.184 | 0 | 0.020 |
| Rc 0 and Rc 15 (one inner pad; the end pad's current leaves at the contact) | 2 | 0.092 | 0 | 0.010 |
| coarse tie, pad to fine node (Metal2 plate), at all 17 nodes | 17 | 3.05 | 16 + 8 | 1.96 |
| T0 and RT pads to their end strings (Metal2) | 2 | 4.66 | 8 + 8 | 2.66 |

Every coarse resistor sees the same ties, so the spread along the coarse row is zero; what the
drawing adds is the same for all, except at T0 and RT, where the tie carries the fine string's
current (about 3 uA) into one end of Rf 0 and Rf 255. Its effect, from a copy of the schematic
with these resistances in series (`tests/cases/stil_ladder_ties.spice`, written by
`tools/gen_ladder_ties.py`; plain resistors, as signoff's netlist check does not
take the kit's Rparasitic), the ladder bench, schematic, 2026-12-25:

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| ties case, no mismatch (`signoff sim benches/block/ladder_ties.toml ladder --corner C --schematic --samples 0`) | 0.0075 | 0.0068 | 0.0091 |
| schematic, no mismatch (`signoff sim signoff/stil_ladder.toml ladder --corner C --schematic --samples 0`) | 0.0006 | 0.0001 | 0.0055 |
| ties case, worst of 10 samples (`--samples 10`) | 0.1779 | 0.1775 | 0.1825 |
| schematic, worst of 10 samples (same seeds, same rppd order) | 0.1764 | 0.1761 | 0.1809 |

(inl_narrow_lsb, LSB.) The drawn resistances raise the INL without mismatch by 0.004-0.007 LSB
(to 0.0068-0.0091 LSB) and the worst sample by 0.0014-0.0016 LSB. The first tie, two via1 at each end and 0.5 um of
Metal2 (10.2 ohm), added 0.032 LSB at tt (see docs/design-notes.md). At ff_hot the schematic's
0.0055 LSB without mismatch is the fine TGs' leakage.

**Sign-off of the drawn ladder**: `signoff run signoff/stil_ladder.toml`, 2026-12-25 06:40 UTC,
ended **SIGNOFF PASS** in 24 s wall (rerun at 06:54 after the drawing script's clean-up, same
figures, 35 s): lock, DRC (kit KLayout deck, 0 errors, 7 s), LVS (matched,
1 s), pex (capacitance only, 1 s: 2,249 capacitors, 1,305 fF in all), spec and the planted
fault. The row ladder_inl_narrow, extracted ladder, 10 samples a corner: worst 0.1328 LSB at
tt, 0.1334 at ss_cold, 0.1282 at ff_hot (least 0.039); limit 0.5. The ladder bench
(benches/ladder.sp, written by tools/gen_ladder_bench.py) feeds RTN from VREF through 10 ohm,
leaves RTW and RBW open and loads the taps with their next stage, the fine TG level written from
the kit's devices with the sizes of tools/gen_tgarray.py (code 128 selected, gates from {vdd});
signoff notes "decks with kit devices that are in no layout: ladder (512)". The 30 runs took
2.9-7.0 s each, signoff running 8 side by side (19 s in all). The planted fault
(tests/faults/ladder_strap_on_neighbour.patch: each strap of the left-to-right rows lands on
its neighbouring tap) was caught by LVS ("the ports T0 and T1 are shorted; ...", 3 s).

**Kit rules (D7)**: `make kit-rules` (`python3 tools/kit_rules.py build/gds/stil_ladder.gds`,
run by `make test` before signoff), on the drawn ladder, 2026-12-25:

    kit rules on build/gds/stil_ladder.gds (cell stil_ladder), the project's own measure; the kit's DRC judges
      LU.b  N+ outside an n-well to its nearest substrate tie: no such shape (no N+ area outside an n-well); rule <= 20 um
      space beside Metal1 wider than 0.3 um, run above 1 um: smallest 0.385 um; rule >= 0.22 um: ok
      space beside Metal2 wider than 0.39 um, run above 1 um: no neighbour within 2 um over a run above 1 um; rule >= 0.24 um: ok
      space beside Metal3 wider than 0.39 um, run above 1 um: no such shape (no metal); rule >= 0.24 um
      space beside Metal4 wider than 0.39 um, run above 1 um: no such shape (no metal); rule >= 0.24 um
      space beside Metal5 wider than 0.39 um, run above 1 um: no such shape (no metal); rule >= 0.24 um
      space beside Metal1 wider than 10 um, run above 10 um: no such shape (no line that wide); rule >= 0.6 um
      space beside Metal2 wider than 10 um, run above 10 um: no such shape (no line that wide); rule >= 0.6 um
      space beside Metal3 wider than 10 um, run above 10 um: no such shape (no metal); rule >= 0.6 um
      space beside Metal4 wider than 10 um, run above 10 um: no such shape (no metal); rule >= 0.6 um
      space beside Metal5 wider than 10 um, run above 10 um: no such shape (no metal); rule >= 0.6 um
      space beside TopMetal2 wider than 5 um, run above 50 um: no such shape (no metal); rule >= 5 um
      0 violation(s)

The kit's DRC in signoff judges.

**Back in the DAC**: signoff/stil.toml gives stil_ladder its layout, so every whole-DAC bench
simulates the extracted ladder. Checked with one short bench: `signoff sim signoff/stil.toml
step_fast --corner tt` (2026-12-25, 18 s, alone): t_settle_ns 78.11 (up 78.11, down 71.85),
swing 198.2 mV, row settle_fast met; the run's build/signoff/stil.sim.step_fast/spec/step_fast/
tt/cells.spice holds "stil_ladder, extracted by Magic". Two more whole-DAC runs on the extracted
ladder, tt, no mismatch (2026-12-25, the other rows and corners not rerun here):
`signoff sim signoff/stil.toml func --corner tt`: err_lsb 0.0087 (schematic before: 0.0087), 171 s;
`signoff sim signoff/stil.toml lin --corner tt --samples 0`: INL wide 0.0109, narrow 0.0105 LSB,
DNL wide 0.0065, narrow 0.0124 LSB, range ends wide 100.25-446.44 mV, narrow 199.15-397.33 mV,
worst hold drift 0.050 LSB; 1410 s, with func beside it for its first 3 minutes.
Every whole-DAC row at tt, ss_cold and ff_hot, with lin's 10 mismatch samples a corner, then
ran on the extracted ladder in the CI run of commit 77ead7f (the README's table): all met, INL
at most 0.139 LSB and DNL at most 0.023 LSB (these runs without the select logic in lin and with
the third-cut follower, so they are not comparable run for run with the figures above).

## Earlier notes (schematic with estimated wire loads)

All figures below are schematic (cells/stil_ladder.spice and cells/stil_refsw.spice
with estimated wire loads, as they were before the ladder was drawn), from
`signoff sim benches/block/ladder.toml BENCH --corner C`.

## What was built

- `tools/gen_ladder.py` writes `cells/stil_ladder.spice` (`python3 tools/gen_ladder.py >
  cells/stil_ladder.spice`). 16 Rc (w 7.5 um, l 11.285 um, 84.6 um^2, 399.9 ohm) in
  parallel with 256 Rf (w 3.2 um, l 2.82 um, 9.0 um^2, 250.1 ohm), tied every 16th tap;
  r = 16 Rf/Rc = 10.01; core R_L = 5817 ohm. End strings of 14 identical units (w 4 um,
  l 12.555 um, 831.1 ohm = R_L/7): RTN-4-RTW-3-RT and T0-2-RBW-5-VSS. Dummies then: two
  each of Rc, Rf and unit, all terminals on VSS. Wire loads then (kit cparasitic, removed
  once drawn): 3 fF a tap, 5 fF a coarse tie tap and RT, 10 fF on RTN, RTW, RBW, 1 fF on
  the end strings' inner nodes. The header carries the mismatch arithmetic: sigma_c 0.167 %, sigma_f 0.518 %,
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

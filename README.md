# STIL: 8-bit slicer-threshold DAC on IHP SG13G2

STIL sets one slicer threshold of a PAM4 optical receiver to within half an LSB without
trim. An intermeshed ladder of kit rppd resistors (16 coarse resistors in parallel with a
string of 256 fine ones, tied at every sixteenth tap) is fed from a 0.6 V bench reference
through PMOS switches that also open it in power-down; a two-level transmission-gate
decoder picks the tap; a PMOS-input two-stage Miller follower with a fast and a low-power
mode drives the 200 fF slicer input. Two ranges: wide 0.1-0.45 V (LSB 1.37 mV) and narrow
0.2-0.4 V (LSB 0.78 mV). All devices sg13_lv; VDD 1.14-1.26 V, -20 to 85 C.

```
 VREF 0.6 V ─┬─[P sw, narrow]─ RTN ─ 4/7 R_L ─ RTW ─ 3/7 R_L ─┐ RT
             └─[P sw, wide]──────────────────── RTW           │
   ladder: 16 coarse Rc in parallel with 256 fine Rf, tied every 16th tap; taps T0..T255
   RB ─ 2/7 R_L ─ RBW ─ 5/7 R_L ─ VSS          RBW ─[N sw, wide]─ VSS
 T[16s+f] ─[fine TG f]─ bus s ─[coarse TG s]─ SEL ─► follower INP ─► OUT (200 fF slicer)
 D[7:0] EN FAST RNG ─► stil_sel (sg13g2 cells) ─► fine and coarse selects, switch gates, modes
 IBIAS (5 uA sink) ─► stil_bias (mirror, PD clamp) ─► follower bias (fast / low power)
```

Top cell `stil` (cells/stil.spice): `VDD VSS VREF IBIAS EN FAST RNG D7..D0 OUT`. EN=0 is
power-down, FAST=1 fast mode, RNG=1 narrow range.

## Results

Every figure below is from the **schematic** (estimated wire loads), from runs made before the
ladder was drawn; none of them has been rerun on the extracted ladder yet. The ladder is now drawn
(cells/stil_ladder_gds.py) and signed off alone by `signoff run signoff/stil_ladder.toml`
(DRC, LVS, and its INL row on the extracted ladder: docs/blocks/ladder.md), and every whole-DAC
bench now simulates its extracted netlist; of those, only step_fast at tt has been run (78.1 ns). The INL and DNL rows are the worst of 10 mismatch samples
at each corner, from the CI run of `signoff run signoff/stil.toml` recorded in
docs/runtime.md, made with the second-cut follower; the third-cut follower (power-down hold and
noise, design review D2 and D3) has been run through lin without mismatch only (below). The
other rows were printed by `signoff sim signoff/stil.toml BENCH --corner C` on 2026-12-25 with
the third-cut follower and the chip's 0.5 pF IBIAS line in the benches, without mismatch; CI has
not run them yet. Limits are the specification's.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| INL wide (lin, 10 samples) | ±0.5 LSB | 0.137 LSB | 0.134 LSB | 0.169 LSB | met |
| INL narrow (lin, 10 samples) | ±0.5 LSB | 0.135 LSB | 0.137 LSB | 0.130 LSB | met |
| DNL wide (lin, 10 samples) | ±0.5 LSB | 0.024 LSB | 0.025 LSB | 0.025 LSB | met |
| DNL narrow (lin, 10 samples) | ±0.5 LSB | 0.030 LSB | 0.038 LSB | 0.026 LSB | met |
| wake, fast mode (wake) | <= 400 ns | 170.0 ns | 192.2 ns | 154.6 ns | met |
| settling, fast (step_fast) | <= 150 ns | 82.3 ns | 109.3 ns | 73.4 ns | met |
| settling, low power (step_lp) | <= 1000 ns | 232.1 ns | 349.2 ns | 193.3 ns | met |
| phase margin, fast (pm) | >= 55 deg | 71.5 | 74.9 | 76.0 | met |
| phase margin, low power (pm) | >= 55 deg | 78.2 | 65.1 | 84.4 | met |
| follower + bias current, fast (idd) | <= 400 uA | 107.6 uA | | | met (tt only) |
| follower + bias current, low power (idd) | <= 100 uA | 35.6 uA | | | met (tt only) |
| power-down current (ipd) | <= 1 uA | 0.093 uA | | 0.385 uA | met (row at ff_hot) |
| power-down current, logic inputs at VDD/2 (ipd_midrail, the project's row) | <= 1 uA | | | 0.385 uA | met (row at ff_hot) |
| main function (func) | <= 0.5 LSB | 0.0081 LSB | 0.0063 LSB | 0.0238 LSB | met |
| model agreement (model_gap) | ±0.1 LSB | | | | not built yet |
| model yield, stretch (model_yield) | >= 90 % | | | | not built yet (gates nothing) |
| logic bench, reset, flow | 0, 0, slack >= 0 | | | | not built yet as signoff benches |

Also printed (schematic, same runs): range ends from lin, `v0_*_mv` and `v255_*_mv` (over the 30 samples: wide 97.2-102.1 to 442.3-448.5 mV, narrow 195.9-200.8 to 393.3-399.3 mV; nominal 100 to 448.6 and 200 to 399.2); pm's
crossover at ss_cold 14.2 MHz fast and 5.3 MHz low power (27.1 and 6.1 before the 1.2 pF output
capacitor), loop gain at DC 55.8-78.3 dB over the corners (the plan's 76 dB is not reached: see
docs/review.md, R7 and R10); wake's OUT peak after the EN edge, v_peak_mv 398.7 / 396.6 / 399.9 mV
(tt / ss_cold / ff_hot), at most 2.3 mV over code 255's own final (551.9 / 396.2 / 577.7 mV with
the second cut). lin with the third-cut follower, one nominal run a corner
(`signoff sim signoff/stil.toml lin --corner C --samples 0`, 2026-12-25, 1189-1271 s a run with two
side by side): INL wide / narrow 0.024 / 0.006 (tt), 0.014 / 0.019 (ss_cold), 0.039 / 0.011 LSB
(ff_hot), DNL at most 0.022 LSB, the holds' drift 0.077 / 0.071 / 0.057 LSB against the post
script's 0.1 refusal (narrow range, fast mode). Output noise (not a row; docs/blocks/noise.md):
0.216 / 0.207 narrow LSB rms fast / low power at tt against the plan's 0.15 / 0.1, unmet. What is not
met or not built yet stands in `signoff/pending`, which CI prints.

## Set-up

    make          # synthesise the select logic, regenerate the generated files, run func at tt
    make test     # the scripts' tests, then signoff run on every configuration in signoff/

The project needs `signoff`, the project's sign-off command, installed on the machine with
ngspice, Yosys and Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is
the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is
on the pending list. `make crossings` runs block benches at the crossings of the
specification's ranges, outside CI (docs/crossings.md); `make lin-spot` checks lin's
tolerances against tight operating points at ss_cold and ff_hot, outside CI
(docs/design-notes.md).

## Layout of the tree

- `cells/`: one leaf block a file (SPICE subcircuits; the ladder, the TG array and the top
  level are generated by `tools/gen_*.py`, committed with their generators).
  `cells/stil_ladder_gds.py` draws the ladder (build/gds/stil_ladder.gds, made by `make`,
  never committed) from the kit's rppd PCell and the sizes of `tools/gen_ladder.py`.
- `tools/kit_rules.py`: the project's own measure of two kit rules (LU.b and the space beside
  wide lines) on a drawn block; `make kit-rules` runs it on the ladder, and `make test` runs it
  before signoff.
- `rtl/stil_sel.sv`, `syn/`: the select logic and its synthesis to sg13g2 cells
  (`build/stil_sel.spice`, simulated as transistors in the DAC).
- `benches/`: plain ngspice decks, one per bench of the locked rows, with their post scripts
  in `benches/post/`; `benches/block/`: block benches used while designing.
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `tests/`: the post scripts' and tools' tests, the planted fault (`tests/faults/`) and the
  project's own cases (`tests/cases/`).
- `docs/`: design notes with each failure met, the review table, the run-time table, block
  notes and crossings.

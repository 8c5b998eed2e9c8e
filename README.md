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

Figures from the CI run of commit 77ead7f (a clean clone, `bash .ci/run`, 2026-12-25
08:50-09:10 UTC; docs/runtime.md): `signoff run signoff/stil.toml`, which ended SIGNOFF OPEN
with only the pending rows open. Every whole-DAC bench there simulates the **extracted ladder**
(the drawn ladder, cells/stil_ladder_gds.py, extracted by Magic with capacitance only; each run's
cells.spice says "stil_ladder, extracted by Magic") with the other blocks as **schematics** and
the select logic as its synthesised sg13g2 cells; signoff's table words these rows "met on the
schematic" because those blocks are not drawn. pm and idd simulate the follower and bias alone
(schematic). INL and DNL are the worst of 10 mismatch samples at each corner, in fast mode;
low power is judged without mismatch by the project's rows `*_other` (docs/design-notes.md,
"lin: one follower mode per run"). Limits are the specification's.

| row | limit | tt | ss_cold | ff_hot | view | status |
|---|---|---|---|---|---|---|
| INL wide (lin, fast, 10 samples) | ±0.5 LSB | 0.114 LSB | 0.118 LSB | 0.139 LSB | extracted ladder | met |
| INL narrow (lin, fast, 10 samples) | ±0.5 LSB | 0.112 LSB | 0.114 LSB | 0.114 LSB | extracted ladder | met |
| DNL wide (lin, fast, 10 samples) | ±0.5 LSB | 0.022 LSB | 0.022 LSB | 0.021 LSB | extracted ladder | met |
| DNL narrow (lin, fast, 10 samples) | ±0.5 LSB | 0.023 LSB | 0.021 LSB | 0.023 LSB | extracted ladder | met |
| INL wide / narrow, low power (lin_other, the project's rows, no mismatch) | ±0.5 LSB | 0.003 / 0.001 | 0.002 / 0.002 | 0.011 / 0.002 | extracted ladder | met |
| DNL wide / narrow, low power (lin_other, the project's rows) | ±0.5 LSB | 0.001 / 0.001 | 0.001 / 0.001 | 0.001 / 0.002 | extracted ladder | met |
| wake, fast mode (wake) | <= 400 ns | 170.2 ns | 189.1 ns | 154.6 ns | extracted ladder | met |
| settling, fast (step_fast) | <= 150 ns | 82.9 ns | 111.1 ns | 74.0 ns | extracted ladder | met |
| settling, low power (step_lp) | <= 1000 ns | 279.5 ns | 411.9 ns | 255.9 ns | extracted ladder | met |
| phase margin, fast (pm) | >= 55 deg | 71.7 | 77.3 | 76.1 | schematic | met |
| phase margin, low power (pm) | >= 55 deg | 97.0 | 86.8 | 102.6 | schematic | met |
| follower + bias current, fast (idd) | <= 400 uA | 107.6 uA | | | schematic | met (tt only) |
| follower + bias current, low power (idd) | <= 100 uA | 35.6 uA | | | schematic | met (tt only) |
| power-down current (ipd) | <= 1 uA | | | 0.385 uA | extracted ladder | met (row at ff_hot) |
| power-down current, logic inputs at VDD/2 (ipd_midrail, the project's row) | <= 1 uA | | | 0.385 uA | extracted ladder | met (row at ff_hot) |
| main function (func) | <= 0.5 LSB | 0.0081 LSB | 0.0063 LSB | 0.0238 LSB | extracted ladder | met |
| ladder alone, INL narrow (ladder_inl_narrow, signoff/stil_ladder.toml, 10 samples) | ±0.5 LSB | 0.133 LSB | 0.133 LSB | 0.128 LSB | extracted ladder | met; DRC 0, LVS matched: SIGNOFF PASS |
| model agreement (model_gap: transistor minus model max \|INL\|, narrow, mean of 10 samples) | ±0.1 LSB | -0.0006 LSB | | | extracted ladder against model | met (row at tt; `signoff sim` run of 2026-12-25, docs/blocks/model.md, not yet in a CI run) |
| model yield, stretch (model_yield, narrow, ±0.5 LSB) | >= 90 % | 100 % | | | model | met (gates nothing; same run) |
| model's predicted spread (model_spread, the project's row: 99th percentile of max \|INL\|, narrow, 2 samples) | <= 0.38 LSB | 0.138-0.157 LSB | | | model | met (samples 1-2 of the same run) |
| logic bench, reset test (logic; signoff sim at tt, 2026-12-25, not the CI run) | 0, 0 | 0, 0 | | | RTL and gate netlist | met (no corners) |
| flow: setup, hold slack (worst of slow and fast, 5 % derate), route violations (flow; signoff sim, 2026-12-25, not the CI run) | >= 0, >= 0, 0 | 10.241 ns, 0.265 ns, 0 | | | routed by the stock flow | met (the flow's own corners) |

Also printed by that run: range ends from lin over the 30 samples, wide 96.4-103.6 to
441.5-450.3 mV, narrow 195.0-202.3 to 392.5-400.8 mV (nominal 100 to 448.6 and 200 to 399.2);
lin's worst hold drift 0.035 LSB (the post script refuses 0.1); pm's crossover at ss_cold 14.7 MHz
fast and 6.9 MHz low power, loop gain at DC 55.8-78.3 dB over the corners (the plan's 76 dB is
not reached: docs/review.md, R7 and R10); wake's OUT peak after the EN edge, v_over_mv = 2.1 / 0.6 / 2.5 mV over
the code's own final value at tt / ss_cold / ff_hot (design review D2: 343.5 / 15.7 / 368.9 mV
before the repair; docs/blocks/follower.md). The crossings of the
specification's ranges (seven more corners, each block's shortest bench, on the ladder's
schematic and extracted layout) are in docs/crossings.md (outside CI, run of 2026-12-25 08:19).
Output noise (not a row; docs/blocks/noise.md, schematic): 0.217 / 0.227 narrow LSB rms fast /
low power at tt against the plan's 0.15 / 0.1, **unmet** (design review D3). What is not met or
not built yet stands in `signoff/pending`, which CI prints.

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
- `signoff/`: the configurations (stil.toml, kind models, the whole DAC; stil_ladder.toml, kind
  analog, the drawn ladder), the locked limits' copies and the pending list.
- `model/`: the Python model of ladder mismatch, decoder leakage, follower error and noise, and
  its command bench `model` (`python3 -m model.bench`, docs/blocks/model.md).
- `tests/`: the post scripts', tools' and model's tests, the planted faults (`tests/faults/`: two
  circuit slips, one of them moving a model figure, and a layout slip) and the
  project's own cases (`tests/cases/`).
- `docs/`: design notes with each failure met, the review table, the run-time table, block
  notes and crossings.

# Review table: the plan's findings R1-R12, the first working DAC's D1-D7 and the whole specification built's E1-E7

One row per finding of the plan's design review, with the test or run that shows it and
its result now. Each row names the run that made its figures; the whole-DAC figures of the CI
runs of commits 77ead7f (2026-12-25 08:50-09:10 UTC) and 1a95149 (11:51-12:15 UTC) simulate the extracted ladder with the other
blocks as schematics, pm and idd the follower and bias alone (schematic). "met" means met at the
corners named, "unmet" is written as such.

| finding | test or run | result now |
|---|---|---|
| R1 func corrects endpoints across states | tests/test_func.py: two states with different offset and gain give 0 (per-state endpoints); a missing state, a missing endpoint, OUT left high in the last power-down each give 99; worst state in both orders; benches/post/func.py | met: tests pass; func err_lsb 0.0081 (tt), 0.0063 (ss_cold), 0.0238 (ff_hot), the CI run of 77ead7f (docs/runtime.md), extracted ladder |
| R2 one nulling resistor for both modes | pm bench, both modes, three corners; the nulling resistor is switched with FAST (about 5.4 kohm fast, 23 kohm low power: rppd 0.5u x 10u, plus 0.5u x 34u shorted by a TG in fast mode) | met: pm_fast 71.7 / 77.3 / 76.1 deg, pm_lp 97.0 / 86.8 / 102.6 deg (tt / ss_cold / ff_hot; the CI run of 77ead7f, schematic follower and bias); at the crossings at least 67.5 / 74.5 deg (ss_cold_pbcs, docs/crossings.md), where the 0.5u x 19u low-power resistor had given 53.5 deg |
| R3 bias nets must not be slewed from a rail at wake | wake bench at three corners; stil_bias opens series switches, no gate net is pulled to a rail | met: t_wake 170.2 / 189.1 / 154.6 ns (tt / ss_cold / ff_hot, the CI run of 77ead7f, extracted ladder, 0.5 pF IBIAS line in the bench; at most 215.6 ns at the crossings, ss_hot). R3 was not true of the second cut (D2 below): VBP, VBPC rested at VDD and VNL, VBNC, X2 at VSS. Now VNL is held near its bias and X1/X2 high with the cascodes off; VBP still rests at VDD and the IBIAS line's charge pulls it to about 0.39 V within 1 ns of wake (tt, a probe run of the wake deck at code 128), whatever its rest voltage. Bias release at ss_cold (a probe run of the wake deck, code 128 only, ngspice-45 on the committed cells, 2026-12-25; t_wake of that code 186.5 ns): VBP within 10 mV of its final value 21 ns after EN, VBN 19 ns, VNL 29 ns, VBNC 26 ns, the filtered VNLO 61 ns (it rests 35 mV high at ss_cold), X2 135 ns |
| R4 settling budget from loop crossover | pm prints crossover beside margin; step_fast and step_lp at three corners | met for the rows: settle_fast 82.9 / 111.1 / 74.0 ns, settle_lp 279.5 / 411.9 / 255.9 ns (tt / ss_cold / ff_hot, the CI run of 77ead7f (docs/runtime.md), extracted ladder). Crossover at ss_cold 14.7 MHz fast (plan >= 15: missed by 0.3 MHz since the 1.2 pF output capacitor) and 6.9 MHz low power (plan >= 2.5); settle_fast is 105.3 ns at the crossing ss_hot (docs/crossings.md), over the plan's 100 ns and inside the row |
| R5 top switches at ss_cold | benches/block/refsw_r.sp (block run) and lin's range ends | switch resistance at ss_cold: narrow top 139.6 ohm (<= about 175), wide top 81.7 ohm (<= 100), wide bottom 12.7 ohm (<= 20): met. Range ends from lin (fast mode, the CI run of 77ead7f, extracted ladder, over the 30 mismatch samples): wide 96.4-103.6 mV to 441.5-450.3 mV (nominal 100-448.6), narrow 195.0-202.3 to 392.5-400.8 mV (nominal 200-399.2); the switches at the crossings: docs/crossings.md (narrow top 140.6 ohm at ss_cold_pbcs) |
| R6 benches that pass a DAC that never moves | tests/test_wake.py, test_step.py, test_idd.py, test_ipd.py, test_settle.py: flat trace, never-settling trace, output off the tap, small swing, dead bias, dead DAC all fail with no figure | met: tests pass |
| R7 bottom of the wide range, hot | lin at ff_hot; pm's loop gain at 0.1 V | loop gain at 0.1 V, ff_hot: 55.8 dB fast, 64.6 dB low power, below the plan's 76 dB: unmet as a plan target. Its effect on INL is small: lin at ff_hot, 10 mismatch samples, INL wide at most 0.139 LSB and DNL wide at most 0.021 LSB (the CI run of 77ead7f (docs/runtime.md), extracted ladder; rows met at every corner) |
| R8 logic inputs mid-rail in power-down | ipd at ff_hot (row); tests/cases/ipd_midrail.sp with D, FAST, RNG at VDD/2 through 1 kohm, the project's own row ipd_midrail (signoff/stil.toml, ff_hot, <= 1 uA), run in CI; every input's first gate a kept NAND2 with EN on the series NMOS, checked by the synthesis script and tools/check_gating.py | met: ipd 0.385 uA at ff_hot; mid-rail case 0.385 uA at ff_hot (the CI run of 77ead7f (docs/runtime.md), extracted ladder; 0.408 and 0.402 before the D2 repair; docs/review-cases.md, case 1) |
| R9 fine-string term 2 sigma_f | the ladder's generated header (tools/gen_ladder.py) | met: sigma_c 0.167 %, sigma_f 0.518 %, coarse term 0.0485 LSB, fine term 0.0104 LSB, 4 sigma 0.198 LSB; the model's comparison (model_gap, docs/blocks/model.md): transistors with the extracted ladder minus the model for the same draw, mean +0.0012 LSB over 10 samples at tt in the CI runs of 1a95149 and c18138b (samples -0.010 to +0.0057; transistors 0.056-0.111 LSB, model 0.053-0.111 LSB), -0.0006 in the first `signoff sim` run, the model solving the ladder by the intermeshed closed form |
| R10 budget lines in narrow LSB | pm's loop gain at 0.1 and 0.45 V at every corner; lin at every corner | loop gain 55.8-78.3 dB over corners, modes and levels (the CI run of 77ead7f), below 76 dB except low power at ss_cold: unmet as a plan target. The follower's DC error (block bench fdc, second cut) is at most 0.25 mV and varies by at most 0.10 mV over the narrow range; INL: see R7 |
| R11 CI time | the CI log's time for `make test`, in docs/runtime.md | met against the specification's 30 minutes, not against the plan's 20: `make test` 1179 s (19 min 39 s) in the clean-clone CI run of 77ead7f, lin 30 runs of 183-219 s (1187-1385 s before). How: docs/design-notes.md, "lin: run time and tolerances" (D1) |
| R12 noise | benches/block/noise.sp (.noise of follower and ladder), after checking that rppd makes noise | rppd makes thermal noise in .noise (within 0.02 % of sqrt(4kTR), checked in every run). Run: `signoff sim benches/block/noise.toml noise --corner C`, narrow LSB rms, 1 Hz-1 GHz, code 128, schematic (docs/blocks/noise.md): ladder, switches and decoder 0.042 fast / 0.034 low power at tt, met against the plan's 0.07 estimate; whole DAC 0.217 fast / 0.227 low power at tt (2026-12-25 08:06 UTC; 0.478 / 0.409 before the D3 repair): **unmet** against the plan's 0.15 / 0.1, set by both follower stages' own devices near their kT/C floors (D3 below) |

## Findings of the review of the first working DAC (D1-D7)

Runs of 2026-12-25; each row says whether its figures come from the schematic or the extracted ladder.

| finding | test or run | result now |
|---|---|---|
| D1 CI at 87 of its 120 minutes | docs/runtime.md from the clean-clone CI run; lin's levers recorded in docs/design-notes.md ("lin: run time and tolerances"; "CI time after the model, the flow and the boundary benches"; "func: time step") | met: `make test` 1448 s in the CI run of 1a95149 (2026-12-25 11:51-12:15 UTC) and 1716 s in that of c18138b (12:52-13:21 UTC, the machine slower: lin 234-289 s a run), 1238 s in that of 1c98cbf (17:37-17:58 UTC) with the skewed boundary steps and wake_lp added (docs/runtime.md), with the model's bench, the logic's bench and flow and the boundary benches added; about 10,500 core-seconds of simulation, lin 30 runs of 176-207 s with eight side by side; 1179 s in the CI run of 77ead7f before those benches, 5197 s before the levers. Every code of both ranges, both follower modes at every corner (lin fast with 10 samples, lin_lp_wide and lin_lp_narrow low power without) and the drift check stay; the select logic is left out of lin only (func covers it at every corner) |
| D2 bias nets and X2 at the rails in power-down; OUT thrown up at wake | wake prints OUT's peak after the EN edge (v_peak_mv, v_over_mv) beside t_wake (benches/post/wake.py, tests/test_wake.py: known peak, worst code in both orders, a dip that is not a peak, a spike before the edge, garbled and missing input); the front end loads the IBIAS pin with the chip's 0.5 pF line (also pm, idd, noise); ipd and ipd_midrail at ff_hot | met: v_peak_mv 398.7 / 396.6 / 399.9 (tt / ss_cold / ff_hot), 1.9 / 0.6 / 2.3 mV above code 255's own final, against 551.9 / 396.2 / 577.7 before (overshoot 343.5 / 15.7 / 368.9 mV); t_wake 170.0 / 192.2 / 154.6 ns (126.0 / 155.4 / 110.9 before); ipd 0.385 uA and ipd_midrail 0.385 uA at ff_hot (0.408 / 0.402 before). `signoff sim signoff/stil.toml BENCH --corner C`, 2026-12-25, schematic. VBP is not held (its wake is set by the IBIAS line's charge; docs/design-notes.md) |
| D3 output noise three times the plan's target | benches/block/noise.sp (`signoff sim benches/block/noise.toml noise --corner C`), rppd checked in every run | **unmet**, reduced: 0.217 / 0.227 LSB rms fast / low power at tt after the low-power nulling resistor grew for the crossing ss_cold_pbcs (2026-12-25 08:06 UTC, schematic); 0.216 / 0.207 before that change, 0.183 / 0.171 at ss_cold and 0.258 / 0.251 at ff_hot (0.478 / 0.409 at tt before the repair). Ten attempts with their figures in docs/design-notes.md; both stages now sit near their kT/C floors. Listed in signoff/pending as noise_d3 |
| D4 lin's numerical floor unproven | `make lin-spot`: benches/block/lin_op.sp, `op` at reltol 1e-6 and vntol 1e-9 at 21 codes (0, 1, 2, 15, 16, 17, 31, 32, 63, 64, 100, 127, 128, 129, 191, 192, 239, 240, 241, 254, 255) of both ranges in both follower modes, against lin and lin_other after endpoint correction (benches/post/lin_spot.py, tests/test_lin_spot.py), at ss_cold and ff_hot, extracted ladder | met: at most 0.0033 LSB (fast) and 0.0007 LSB (low power, 300 ns holds) at ss_cold, 0.0031 / 0.0004 at ff_hot (2026-12-25 08:34-08:50 UTC); with 150 ns low-power holds the low-power figure was 0.0202 LSB at ss_cold, so the holds were doubled. lin stays at reltol 1e-3 |
| D5 unequal tie and strap resistance | the drawing script's printout (`make build`): 255 tap straps of 12.827 Metal1 squares (1.411 ohm), 17 coarse ties of 3.05 Metal2 squares and 16 + 8 via1 (1.96 ohm), every Rc with the same 0.184 pad squares; the ties case tests/cases/stil_ladder_ties.spice through benches/block/ladder_ties.toml, schematic, no mismatch and 10 samples at tt, ss_cold, ff_hot | done: no spread along the coarse row; with the drawn resistances the narrow INL without mismatch is 0.0068-0.0091 LSB (0.0001-0.0055 without them), and the worst of 10 samples rises by 0.0014-0.0016 LSB (0.1779 against 0.1764 at tt). Placement: the 16 coarse resistors are not interleaved or common-centroid: each stands beside its own 16 fine resistors and the segments are stacked in order, as the ladder's header argues (a linear gradient along the stack bows INL by about 34 x its relative size in LSB, 0.034 LSB for 0.1 % over the 216 um stack, while reordering the segments would put unequal links in series with whole segments, about 0.04 LSB an ohm); a common-centroid order was not drawn or simulated |
| D6 one-LSB step across a coarse boundary throws OUT 2-4 LSB | benches boundary and boundary_lp (tools/gen_boundary.py, benches/post/boundary.py with tests/test_boundary.py): one-LSB steps up and down across 15/16, 127/128, 239/240, narrow, whole DAC with its logic, three corners; the project's rows boundary_glitch_fast/_lp (<= 1 LSB) and boundary_settle_fast/_lp (150 / 1000 ns), run in CI | met with the third attempt (docs/design-notes.md, D6): break before make on the coarse selects (delayed make through four kept nor4/nand4 stages), a balanced decoder (6 um coarse PMOS, 3 um two-finger fine NMOS), and a folded fine code (f = D[3:0] XOR D4 in the logic, odd buses wired down), so that the fine select holds across every coarse boundary. Glitch fast 0.52 / 0.44 / 0.60 LSB, low power 0.42 / 0.35 / 0.50 LSB, settling 15.9 / 14.5 / 15.6 and 19.4 / 21.9 / 18.8 ns (tt / ss_cold / ff_hot; `signoff sim`, runs f3 and f3lp, 2026-12-25 10:45-10:48 UTC, extracted ladder, the rest schematic), from 3.54 / 3.81 / 3.41 and 2.74 / 2.80 / 2.42 LSB before; in the CI runs of 1a95149 and c18138b (equal figures; docs/datasheet.md): glitch fast 0.437-0.606 LSB, low power 0.346-0.500 LSB, settling 14.4-16.0 and 18.7-22.1 ns over the three corners |
| D7 two kit rules measured by the project | tools/kit_rules.py with tests/test_kit_rules.py (one case each side of LU.b and of each spacing tier, worst of two in both orders, missing, garbled and cut files); `make kit-rules` on the drawn ladder, run by `make test` | done: no N+ area outside an n-well (LU.b: no such shape); smallest space beside a wide Metal1 line 0.385 um (rule 0.22); no wide-line neighbour within 2 um on Metal2; no Metal3-5 or TopMetal2; 0 violations. The kit's DRC in `signoff run signoff/stil_ladder.toml`: 0 errors |

## Findings of the review of the whole specification built (E1-E7)

Runs of 2026-12-25; each row says what it simulated (extracted ladder, the other blocks as
schematics, unless said). The CI run named in each row is the clean-clone run recorded in
docs/runtime.md.

| finding | test or run | result now |
|---|---|---|
| E1 `make` stops on a fresh machine | requirements.txt (the project's Python packages, pinned) and the Makefile's step `pydeps`, which `make` and .ci/run both use; a clean clone in a fresh virtual environment with an empty HOME, `make` (docs/design-notes.md, "Whole DAC and benches") | done: commit 22c5acf, 2026-12-25 15:26:53-15:30:34 UTC: packages installed, logic synthesised, ladder drawn, func at tt 0.0083 LSB, exit 0 |
| E2 code steps with skewed bits | the code latch on the new pin STB (rtl/stil_sel.sv, docs/blocks/logic.md); boundary and boundary_lp with eight skewed (1 ns, both orders), strobed steps at 15/16 and 7/8 beside the six of D6 (tools/gen_boundary.py, benches/post/boundary.py, tests/test_boundary.py); logic bench with the latch model; stock flow with STB as a clock | met: in the CI run of 1c98cbf (2026-12-25 17:37-17:58 UTC) boundary_glitch_fast 0.524 / 0.433 / 0.632 LSB and boundary_glitch_lp 0.415 / 0.343 / 0.505 LSB at tt / ss_cold / ff_hot, worst of fourteen steps (each skewed step within 0.003 LSB of the same step with every bit at once), settling at most 18.7 ns fast and 27.6 ns low power; logic bench 8192 vectors and 6 reset cases, 0 failures, 0 unknown outputs; flow setup slack 1.014 ns (t_su's margin), hold 0.270 ns, 0 route violations; the planted logic fault caught. At the crossings (docs/crossings.md, 16:47 UTC) glitch at most 0.70 / 0.56 LSB. Before: 2.10 LSB at tt for 15 -> 16 with D[3:0] 1 ns ahead (design notes, E2, run skew0). Cost: 281 um2 of logic (+22 %), ipd 0.630 uA at ff_hot (0.443 before the latch and the boost), 0.83 ns from STB to the decode |
| E3 model_gap compares the transistors with themselves | model bench: inl_gap_lsb = the sample's transistor max \|INL\| minus the mean max \|INL\| of the model's own Monte Carlo on the block runs' sigmas, follower, decoder and systematic terms; the same-draw difference kept as inl_gap_draw_lsb (model/, tests/test_model_expect.py, docs/blocks/model.md) | met: in the CI run of 1c98cbf model_gap +0.0052 LSB, the mean over 10 samples at tt (samples -0.0235 to +0.0290): the transistors' max |INL| 0.0840 LSB on average against the model's expected 0.0788, the transistors' rank among the model's draws 59.6 % on average; the same-draw gap -0.0100 to +0.0057 LSB (docs/datasheet.md) |
| E4 the datasheet hides the range ends | tools/gen_datasheet.py: V(code 0) and V(code 255) per range, corner and follower mode against nominal, in mV and LSB, from lin, lin_lp_wide, lin_lp_narrow; INL and DNL marked endpoint-corrected; the pin table's D line (tests/test_datasheet.py) | done: docs/datasheet.md, 'Range ends', generated from the CI run of 1c98cbf: with mismatch (fast mode, 10 samples a corner) furthest from nominal -5.18 LSB wide and -8.64 LSB narrow (V(code 255), ss_cold, sample 3); low power without mismatch within -3.97 LSB (narrow, V(code 255), ss_cold) |
| E5 low-power wake takes 472 ns | cells/stil_boost.spice: fast mode for 24-64 ns after EN rises (a VBP-mirror timer on a kit MIM); bench wake_lp with the project's row wake_lp (400 ns, three corners), OUT's peak printed; pm_boost block bench (why the follower's nulling resistor switches too) | met at every CI corner: wake_lp 316.1 / 351.2 / 261.1 ns at tt / ss_cold / ff_hot in the CI run of 1c98cbf (471 / 562 / 393 ns before), OUT's highest after EN 397.4 / 396.2 / 397.8 mV (code 255's own level); wake_fast 167.8 / 176.8 / 153.4 ns; ipd 0.630 uA at ff_hot. **Unmet at the crossing ss_hot** (outside CI, docs/crossings.md): 411.1 / 407.8 ns on the ladder's schematic / extracted, listed in signoff/pending as wake_lp_ss_hot |
| E6 comments that the figures contradict | benches/block/fop.sp (leg currents, gm, X1/X2, VBP's capacitance), the follower's and bias's comments and docs/blocks/follower.md from it; the datasheet's D line | done: output stage 35.5 uA fast and 9.5 uA low power at tt (0.27 x; the review's 48 / 17 uA assumed nominal leg currents); VBP 0.20-0.22 pF at 1 MHz, up to 10 % over the plan's 0.2 pF, release 0.22 pF x 0.55 V / 5 uA = 24 ns against R3's 30 ns (docs/design-notes.md, follower section); the pin table says D may change while EN is 1 (through the latch, STB low) |
| E7 the ladder's area split is not the equation's | comes with the drawn precision core (the ladder re-sized by the intermeshed-ladder equation and redrawn, with the decoder and switches drawn) | open: not in this work; the ladder is as the CI run of c18138b had it |

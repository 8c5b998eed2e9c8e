# Review table: the plan's findings R1-R12

One row per finding of the plan's design review, with the test or run that shows it and
its result now. Every figure is from the schematic (no extracted layout yet), from
`signoff sim signoff/stil.toml BENCH --corner C` on 2026-12-24 unless the row names
another run; "met" means met at the corners named, "unmet" is written as such.

| finding | test or run | result now |
|---|---|---|
| R1 func corrects endpoints across states | tests/test_func.py: two states with different offset and gain give 0 (per-state endpoints); a missing state, a missing endpoint, OUT left high in the last power-down each give 99; worst state in both orders; benches/post/func.py | met: tests pass; func err_lsb 0.0087 (tt), 0.0068 (ss_cold), 0.0255 (ff_hot) |
| R2 one nulling resistor for both modes | pm bench, both modes, three corners; the nulling resistor is switched with FAST (3.3 kohm fast, 13 kohm low power, rppd and a TG) | met: pm_fast 87.9 / 108.5 / 81.1 deg, pm_lp 90.3 / 80.1 / 92.5 deg (tt / ss_cold / ff_hot) |
| R3 bias nets must not be slewed from a rail at wake | wake bench at three corners; stil_bias opens series switches, no gate net is pulled to a rail | met: t_wake 129.2 / 169.9 / 114.8 ns (tt / ss_cold / ff_hot). Bias release: VBP within 10 mV of its final value 9.3 ns after EN at ss_cold, from a block run of the first-cut follower (docs/blocks/follower.md); not yet read from the whole-DAC wake run with the second-cut follower |
| R4 settling budget from loop crossover | pm prints crossover beside margin; step_fast and step_lp at three corners | met for the rows: settle_fast 78.8 / 115.2 / 63.2 ns, settle_lp 224.3 / 241.3 / 210.8 ns. Crossover at ss_cold 27.1 MHz fast (plan >= 15) and 6.1 MHz low power (plan >= 2.5); fast crossover at ff_hot 14.0 MHz |
| R5 top switches at ss_cold | benches/block/refsw_r.sp (block run) and lin's range ends | switch resistance at ss_cold: narrow top 139.6 ohm (<= about 175), wide top 81.7 ohm (<= 100), wide bottom 12.7 ohm (<= 20): met. Range ends from lin (fast mode, nominal runs of the deck that signoff writes for each corner, run with ngspice at 23:33 on 2026-12-24): wide 100.25-446.44 mV at tt, 99.91-445.10 at ss_cold, 100.54-447.01 at ff_hot (nominal 100-448.6); narrow 199.15-397.33, 198.59-396.17, 199.25-397.75 mV (nominal 200-399.2) |
| R6 benches that pass a DAC that never moves | tests/test_wake.py, test_step.py, test_idd.py, test_ipd.py, test_settle.py: flat trace, never-settling trace, output off the tap, small swing, dead bias, dead DAC all fail with no figure | met: tests pass |
| R7 bottom of the wide range, hot | lin at ff_hot; pm's loop gain at 0.1 V | loop gain at 0.1 V, ff_hot: 55.7 dB fast, 64.4 dB low power, below the plan's 76 dB: unmet as a plan target. Its effect on INL is small: lin at ff_hot, 10 mismatch samples (CI run of docs/runtime.md), gives INL wide at most 0.169 LSB and DNL wide at most 0.025 LSB (rows met at every corner; the README's table) |
| R8 logic inputs mid-rail in power-down | ipd at ff_hot (row); tests/cases/ipd_midrail.sp with D, FAST, RNG at VDD/2 through 1 kohm, the project's own row ipd_midrail (signoff/stil.toml, ff_hot, <= 1 uA), run in CI; every input's first gate a kept NAND2 with EN on the series NMOS, checked by the synthesis script and tools/check_gating.py | met: ipd 0.408 uA at ff_hot; mid-rail case 0.402 uA at ff_hot (docs/review-cases.md, case 1) |
| R9 fine-string term 2 sigma_f | the ladder's generated header (tools/gen_ladder.py) | met: sigma_c 0.167 %, sigma_f 0.518 %, coarse term 0.0485 LSB, fine term 0.0104 LSB, 4 sigma 0.198 LSB; the model's comparison (model_gap) is not built yet |
| R10 budget lines in narrow LSB | pm's loop gain at 0.1 and 0.45 V at every corner; lin at every corner | loop gain 55.7-78.3 dB over corners, modes and levels, below 76 dB except low power at ss_cold: unmet as a plan target. The follower's DC error (block bench fdc) is at most 0.25 mV and varies by at most 0.10 mV over the narrow range; INL: see R7 |
| R11 CI time | the CI log's time for `signoff run`, in docs/runtime.md | unmet: the plan's one .dc sweep fell back to gmin stepping at nearly every code (about 50 minutes a run); lin is now a transient staircase (docs/design-notes.md); in CI each lin run took 1187-1385 s with 8 runs side by side, the limits ask for 30 lin runs, and the whole `make test` took 87 min (docs/runtime.md), against the plan's 20. Since then lin steps one follower mode a run with the select lines from bench sources (lin, and lin_other for low power): 107-135 s a lin run alone or with up to four side by side, about 4,400 core-seconds for all lin runs (signoff sim runs of 2026-12-25, docs/runtime.md); no CI run of it yet |
| R12 noise | benches/block/noise.sp (.noise of follower and ladder), after checking that rppd makes noise | rppd makes thermal noise in .noise (within 0.02 % of sqrt(4kTR) at three corners, checked in every run). Run: `signoff sim benches/block/noise.toml noise --corner C`, narrow LSB rms, 1 Hz-1 GHz, code 128 (docs/blocks/noise.md): ladder, switches and decoder 0.042 fast / 0.032 low power at tt, met against the plan's 0.07 estimate; whole DAC 0.478 fast / 0.409 low power at tt (0.42-0.56 over corners): **unmet** against the plan's 0.15 / 0.1, set by the follower's output stage and the bias chain of its current source |

## Findings of the first working DAC's review that the drawn ladder answers

Runs of 2026-12-25 on the drawn ladder (build/gds/stil_ladder.gds); figures from the schematic
or the extracted layout as said. docs/blocks/ladder.md has the tables.

| finding | test or run | result now |
|---|---|---|
| D5 unequal tie and strap resistance | the drawing script's printout (`make build`): 255 tap straps of 12.827 Metal1 squares (1.411 ohm), 17 coarse ties of 3.05 Metal2 squares and 16 + 8 via1 (1.96 ohm), every Rc with the same 0.184 pad squares; the ties case tests/cases/stil_ladder_ties.spice through benches/block/ladder_ties.toml, schematic, no mismatch and 10 samples at tt, ss_cold, ff_hot | done: no spread along the coarse row; with the drawn resistances the narrow INL without mismatch is 0.0068-0.0091 LSB (0.0001-0.0055 without them), and the worst of 10 samples rises by 0.0014-0.0016 LSB (0.1779 against 0.1764 at tt) |
| D7 two kit rules measured by the project | tools/kit_rules.py with tests/test_kit_rules.py (one case each side of LU.b and of each spacing tier, worst of two in both orders, missing, garbled and cut files); `make kit-rules` on the drawn ladder, run by `make test` | done: no N+ area outside an n-well (LU.b: no such shape); smallest space beside a wide Metal1 line 0.385 um (rule 0.22); no wide-line neighbour within 2 um on Metal2; no Metal3-5 or TopMetal2; 0 violations. The kit's DRC in `signoff run signoff/stil_ladder.toml`: 0 errors |

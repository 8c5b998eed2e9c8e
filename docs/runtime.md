# Run time of CI (design review R11, D1)

The specification aims at 30 minutes for CI on 8 cores. Table of runs x time per run from the
CI run of commit 77ead7f: a clean clone in /tmp, `HOME` empty, `CI=true bash .ci/run`,
2026-12-25 08:50-09:10 UTC on this machine (8 cores), which ended SIGNOFF OPEN for
signoff/stil.toml (only the pending rows open) and SIGNOFF PASS for signoff/stil_ladder.toml.
Each run's time is from its run folder (deck written to its last file written), so it includes
the time that runs side by side took from each other; signoff ran up to eight at a time.

| configuration | bench or check | corners | runs | time per run (s) | core-seconds |
|---|---|---|---|---|---|
| stil.toml | lin (fast mode, locked rows) | tt, ss_cold, ff_hot, 10 mismatch samples each | 30 | 183-219 | 5,856 |
| stil.toml | lin_other (low power, the project's rows) | tt, ss_cold, ff_hot | 3 | 321-337 | 991 |
| stil.toml | func | tt, ss_cold, ff_hot | 3 | 193-199 | 585 |
| stil.toml | wake | tt, ss_cold, ff_hot | 3 | 55-56 | 166 |
| stil.toml | step_fast | tt, ss_cold, ff_hot | 3 | 20-23 | 65 |
| stil.toml | step_lp | tt, ss_cold, ff_hot | 3 | 43-47 | 133 |
| stil.toml | pm | tt, ss_cold, ff_hot | 3 | 2-3 | 8 |
| stil.toml | idd | tt | 1 | 4 | 4 |
| stil.toml | ipd | ff_hot | 1 | 51 | 51 |
| stil.toml | ipd_midrail (the project's row) | ff_hot | 1 | 52 | 52 |
| stil.toml | fault miller_cap_tenth (pm_fast) | tt, ss_cold, ff_hot | | | 5 s for the check |
| stil_ladder.toml | drc, lvs, pex | | | | 10, 2, 2 s |
| stil_ladder.toml | ladder (ladder_inl_narrow) | tt, ss_cold, ff_hot, 10 samples each | 30 | 2.8-7.1 | 119 |
| stil_ladder.toml | fault ladder_strap_on_neighbour (lvs) | | | | 4 s for the check |

Whole `make test`: **1179 s (19 min 39 s)** wall, printed by .ci/run; the whole .ci/run from
08:50:16 to 09:09:59 UTC (19 min 43 s), package installs included. Of it, signoff's spec check
on stil.toml took 1136 s, the ladder's whole configuration about 40 s, and synthesis, the
drawing of the ladder, the generated-file check, 174 script tests and the kit-rules measure
under 30 s. About 8,000 core-seconds of simulation in all.

How the 1136 s fall: signoff started the 30 lin runs first (about 800 s for four waves of
eight), and lin_other, func and the other benches after them; lin_other (337 s) ended last.
The previous CI run (commit 142a2ea, 2026-12-25 01:32-02:59 UTC) took 5197 s for `make test`,
lin alone 30 runs of 1187-1385 s (about 39,000 core-seconds): the levers that cut it are in
docs/design-notes.md ("lin: run time and tolerances"). Room left under the 30 minutes: about
10 minutes, for the model's bench and the logic's flow still to come.

Benches added since that run, not yet timed in a CI run: `logic` 1.5 s and `flow` 58 s (one
core, `NUM_CORES=1`), each one run without corners, from `signoff sim signoff/stil.toml
BENCH --corner tt` of 2026-12-25 09:59 UTC, the two side by side (docs/blocks/logic.md).
The planted logic fault's patched copy needs only the logic bench (about 1.5 s a run).

**The model's bench** (not yet in a CI run; `signoff sim`, 2026-12-25, docs/blocks/model.md):
one run (one sample at tt) takes 97-103 s alone or three side by side (block runs about 7 s,
the whole DAC's narrow staircase 81-101 s); the locked rows' 10 samples about 970
core-seconds (`signoff sim signoff/stil.toml model --corner tt --samples 10 -j 3`: 6 min 39 s
wall, 968 s of CPU). The planted fault coarse_area_tenth reruns the project's row
model_spread (2 samples) on a clean and a faulted copy: about 4 more runs.

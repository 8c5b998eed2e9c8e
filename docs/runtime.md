# Run time of CI (design review R11)

The plan asks for all of `signoff run` within 20 minutes on 8 cores. Table of runs x time per
run from the CI run of commit c08ccb6 (a clean clone in /tmp, `HOME` empty, `bash .ci/run`,
2026-12-25 00:04-01:29 UTC, 8 cores): the run counts are those that `signoff run
signoff/stil.toml` made; each run's time is from its run folder (deck written to post script
done), so it includes the time that runs side by side took from each other. That run
ended SIGNOFF FAIL on one item of the configuration (a pending row under which nothing
failed, model_yield, removed since: docs/design-notes.md); every transistor row was met.

| bench | corners | runs | time per run (s) | core-seconds |
|---|---|---|---|---|
| lin | tt, ss_cold, ff_hot, 10 mismatch samples each | 30 | 1173-1372 | about 38,000 |
| func | tt, ss_cold, ff_hot | 3 | 152-156 | 462 |
| wake | tt, ss_cold, ff_hot | 3 | 51-57 | 162 |
| step_fast | tt, ss_cold, ff_hot | 3 | 13-17 | 45 |
| step_lp | tt, ss_cold, ff_hot | 3 | 32-44 | 114 |
| pm | tt, ss_cold, ff_hot | 3 | 1-2 | 5 |
| idd | tt | 1 | 2 | 2 |
| ipd | ff_hot | 1 | 35 | 35 |
| ipd_midrail (the project's row) | ff_hot | 1 | 42 | 42 |
| fault miller_cap_tenth (pm_fast at 3 corners) | tt, ss_cold, ff_hot | 3 | about 1 | 3 |

Whole `make test`: 84 min 23 s wall (spec check 5049 s), 643 min of CPU. Synthesis, the
generated-file check and the 98 script tests take under 10 s of it.

**R11 is unmet**: lin alone is about 38,000 core-seconds, 79 minutes on 8 cores, four times
the plan's 20 minutes for the whole run. Each lin run is a transient staircase of 1,024
codes (docs/design-notes.md says why the plan's .dc sweep was given up: it took about 50
minutes a run); the limits ask for 10 mismatch samples at each of three corners. Ways
left: shorter holds away from the coarse boundaries (the lag there is equal from code to
code and the endpoint correction removes it), or a lin run that shares one operating
point between the two follower modes.

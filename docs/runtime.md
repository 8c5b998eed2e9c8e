# Run time of CI (design review R11)

The plan asks for all of `signoff run` within 20 minutes on 8 cores. Table of runs x time per
run from the CI run of commit 142a2ea (a clean clone in /tmp, `HOME` empty, `bash .ci/run`,
2026-12-25 01:32-02:59 UTC, 8 cores), which ended SIGNOFF OPEN: the run counts are those
that `signoff run signoff/stil.toml` made; each run's time is from its run folder (deck
written to post script done), so it includes the time that runs side by side took from each
other. The CI run before it (commit c08ccb6) gave the same figures, and lin run times within
2 %.

| bench | corners | runs | time per run (s) | core-seconds |
|---|---|---|---|---|
| lin | tt, ss_cold, ff_hot, 10 mismatch samples each | 30 | 1187-1385 | about 39,000 |
| func | tt, ss_cold, ff_hot | 3 | 135-155 | 440 |
| wake | tt, ss_cold, ff_hot | 3 | 40-53 | 140 |
| step_fast | tt, ss_cold, ff_hot | 3 | 15-17 | 48 |
| step_lp | tt, ss_cold, ff_hot | 3 | 31-41 | 108 |
| pm | tt, ss_cold, ff_hot | 3 | 1-2 | 5 |
| idd | tt | 1 | 3 | 3 |
| ipd | ff_hot | 1 | 35 | 35 |
| ipd_midrail (the project's row) | ff_hot | 1 | 57 | 57 |
| fault miller_cap_tenth (pm_fast at 3 corners) | tt, ss_cold, ff_hot | 3 | about 1 | 3 |

Whole `make test`: 5197 s (86 min 40 s) wall, of which the spec check 5189 s; 659 min of CPU. Synthesis, the
generated-file check and the 98 script tests take under 10 s of it.

**R11 is unmet**: lin alone is about 39,000 core-seconds, 81 minutes on 8 cores, four times
the plan's 20 minutes for the whole run. Each lin run is a transient staircase of 1,024
codes (docs/design-notes.md says why the plan's .dc sweep was given up: it took about 50
minutes a run); the limits ask for 10 mismatch samples at each of three corners. Ways
left: shorter holds away from the coarse boundaries (the lag there is equal from code to
code and the endpoint correction removes it), or a lin run that shares one operating
point between the two follower modes.

## lin after that run (not yet run in CI)

lin was changed after the CI run above (docs/design-notes.md, "lin: run time and tolerances"):
the select lines come from bench sources instead of the synthesised logic, the code markers no
longer set breakpoints of their own, trtol is 20, and each run steps one follower mode (512
codes): lin, fast mode, carries the locked rows' 30 mismatch runs; lin_other, low power, the
project's rows at tt, ss_cold and ff_hot without samples. Measured with `signoff sim` on this
machine (schematic, 2026-12-25), not in a CI run:

| bench | corners | runs | time per run (s) | core-seconds (estimate) |
|---|---|---|---|---|
| lin | tt, ss_cold, ff_hot, 10 mismatch samples each | 30 | 107-135, alone or with up to four side by side (tt 135.5 alone; 107-109 and 122-130 four side by side; 110-130 at ss_cold and ff_hot) | about 3,900 |
| lin_other (the project's rows) | tt, ss_cold, ff_hot | 3 | 142-187 with three to five side by side | about 500 |

So lin's share falls from about 39,000 to about 4,400 core-seconds, if eight runs side by side
cost no more than four (not measured; four cost no more than one here, and other worktrees'
simulations shared the machine during these runs). The other rows of the table above add up
to about 850 core-seconds and are unchanged, so the whole spec check would be about 5,300
core-seconds, some 11 minutes on 8 cores if the runs pack well; a CI run is still to confirm it.

## The drawn ladder's own configuration

`signoff run signoff/stil_ladder.toml` (2026-12-25 06:40 UTC, this machine, 8 cores): SIGNOFF PASS
in 24 s wall. DRC 7 s, LVS 1 s, pex 1 s, spec 21 s (30 runs of the ladder bench, 2.9-7.0 s each,
signoff running 8 side by side), the planted fault 3 s; a rerun at 06:54 took 35 s (DRC 14 s,
spec 30 s); the machine is shared with other work, which may explain the spread. `make kit-rules` takes under 1 s. It adds
under a minute to `make test`. One whole-DAC step_fast run at tt on the extracted ladder took
18 s (alone), as on the schematic.


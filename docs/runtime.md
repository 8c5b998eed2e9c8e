# Run time of CI (design review R11, D1)

## 1. CI run of commit d8802de

A clean clone in /tmp with an empty HOME, `bash .ci/run`, 2026-12-26 02:37-03:03 UTC on this
machine (8 cores). It ended SIGNOFF OPEN for stil.toml (37 of 38 rows met; range_glitch_fast,
listed in signoff/pending, missed at ss_cold and ff_hot; 3 of 3 planted faults caught) and
SIGNOFF PASS for stil_ladder.toml. `make test` took 1,514 s of wall time and 11,100
processor seconds (11,039 user, 61 system), printed by .ci/run: within the 30 minutes, 11 %
over the 10,000 s (signoff/pending, ci_cost).

Each bench's run folders, first file written to last, summed over its runs (the runs went
side by side, so the sums include the time that they took from each other):

| bench | runs | sum of run times (s) | a run (s) | CI run of b05f871 (s) |
|---|---|---|---|---|
| lin | 30 | 4,577 | 127-193 | 6,555 |
| wake_lp | 3 | 977 | 313-335 | 1,853 |
| func | 3 | 760 | 243-260 | 1,599 |
| wake | 3 | 715 | 233-242 | 1,528 |
| boundary_lp | 3 | 583 | 179-208 | 1,288 |
| boundary | 3 | 564 | 181-194 | 1,447 |
| lin_lp_wide, lin_lp_narrow | 6 | 881 | 139-159 | about 1,000 |
| model (command bench) | 10 | 840 | 78-93 | 1,164 |
| mode | 3 | 301 | 95-105 | 1,455 |
| step_lp, step_fast | 6 | 323 | 36-71 | 623 |
| ipd, ipd_midrail | 2 | 142 | 69-73 | 234 |
| sel_enfall | 3 | 136 | 44-46 | 246 |

What changed since b05f871 (docs/design-notes.md, F6): the mode bench runs without the
select logic, as lin (its outputs hold still there); the boundary benches take each skewed
step's lead once (ten steps a mode against fourteen); the range blanking's delay left the
select logic for an RC cell (stil_blank), so the logic has 1,030 transistors against 1,542.
A PSP transistor costs about 4.7 us an evaluation and an rppd resistor 0.65 us (ngspice-45,
400 of each in a transient, 2026-12-26), so each whole-DAC time point costs about as many
transistors as it holds: lin 604, the benches with the logic 1,634. lin's 30 runs are 41 %
of the processor time, and its holds, edges and time step were cut before as far as its
tolerances allow (design notes, section 2).

## 2. CI run of commit b05f871

A clean clone in /tmp with an empty HOME, `bash .ci/run`, 2026-12-26 00:15-01:02 UTC on this
machine (8 cores). It ended SIGNOFF PASS for stil_ladder.toml and SIGNOFF FAIL for
stil.toml: range_glitch_fast and range_glitch_lp missed (listed in signoff/pending) and
model_gap had no value at tt sample 6 (the model bench's follower check, 6.6 mV in low
power). `make test` took 2,661 s of wall time and 15,848 processor seconds (15,777 user, 71
system), printed by .ci/run, against the budget of 10,000 s and 30 minutes. Both budgets are
missed (signoff/pending, ci_cost).

The table gives each bench's run folders, first file written to last, summed over its runs
(the runs went side by side, so these sums exceed the processor time).

| bench | runs | sum of run times (s) | before (CI run of 1c98cbf, s) |
|---|---|---|---|
| lin | 30 | 6,555 | 4,201 |
| wake_lp (DC start and three sleeps, two codes) | 3 | 1,853 | 330 |
| func | 3 | 1,599 | 647 |
| wake (the same cases, fast) | 3 | 1,528 | 313 |
| mode (new) | 3 | 1,455 | |
| boundary (range changes, blanking) | 3 | 1,447 | 543 |
| boundary_lp | 3 | 1,288 | 548 |
| model | 10 | 1,164 | 810 |

The new cases (wake after sleeps, mode, range changes) added about 4,000 s. lin and func
took longer per run than before with the same schedules; the select logic is 72 cells larger
(the range's blanking stages), and eight runs side by side shared the machine with four
other simulations in this run, so the cause was not separated. A cut of lin's holds to 60 ns,
or of its longest step to 20 ns, moved INL by 0.01-0.08 LSB at tt and was not kept (`signoff
sim` with scratch decks, 2026-12-25).


The specification aims at 30 minutes for CI on 8 cores. Table of runs x time per run from the
CI run of commit 1c98cbf: a clean clone in /tmp, `HOME` empty, `CI=true bash .ci/run`,
2026-12-25 17:37:42-17:58:24 UTC on this machine (8 cores), which ended **SIGNOFF PASS** for
both signoff/stil.toml and signoff/stil_ladder.toml. Each run's time is from its run folder
(first file written to last, the files directly in the folder), so it includes the time that
runs side by side took from each other; signoff ran up to eight at a time, and `make test` ran
the two configurations side by side. Start and end are seconds from the first run of
stil.toml (17:38:13 UTC).

| configuration | bench or check | corners | runs | time per run (s) | core-seconds | start - end (s) |
|---|---|---|---|---|---|---|
| stil.toml | lin (fast mode, locked rows) | tt, ss_cold, ff_hot, 10 mismatch samples each | 30 | 129-147 | 4,201 | 0 - 565 |
| stil.toml | wake | tt, ss_cold, ff_hot | 3 | 82-143 | 313 | 430 - 600 |
| stil.toml | step_fast | tt, ss_cold, ff_hot | 3 | 28-36 | 95 | 549 - 589 |
| stil.toml | step_lp | tt, ss_cold, ff_hot | 3 | 56-61 | 174 | 559 - 621 |
| stil.toml | pm | tt, ss_cold, ff_hot | 3 | 2 | 6 | 576 - 582 |
| stil.toml | idd | tt | 1 | 2 | 2 | 580 - 583 |
| stil.toml | ipd | ff_hot | 1 | 58 | 58 | 582 - 640 |
| stil.toml | func | tt, ss_cold, ff_hot | 3 | 203-238 | 647 | 582 - 820 |
| stil.toml | model (command bench: block runs and the narrow staircase) | tt, 10 mismatch samples | 10 | 72-88 | 810 | 600 - 807 |
| stil.toml | logic (command bench, Icarus) | no corners | 1 | 1 | 1 | 768 - 769 |
| stil.toml | flow (command bench, stock OpenROAD flow) | no corners | 1 | 56 | 56 | 769 - 824 |
| stil.toml | boundary (the project's rows; 14 steps, 8 skewed and strobed) | tt, ss_cold, ff_hot | 3 | 174-191 | 543 | 775 - 967 |
| stil.toml | boundary_lp (the project's rows) | tt, ss_cold, ff_hot | 3 | 171-191 | 548 | 789 - 983 |
| stil.toml | lin_lp_wide (low power, the project's rows) | tt, ss_cold, ff_hot | 3 | 121-135 | 385 | 820 - 1071 |
| stil.toml | lin_lp_narrow (low power, the project's rows) | tt, ss_cold, ff_hot | 3 | 129-145 | 406 | 953 - 1102 |
| stil.toml | ipd_midrail (the project's row) | ff_hot | 1 | 67 | 67 | 967 - 1034 |
| stil.toml | wake_lp (the project's row) | tt, ss_cold, ff_hot | 3 | 91-146 | 330 | 974 - 1124 |
| stil.toml | faults: miller_cap_tenth (pm_fast), logic_predecode_swap (logic_bench), coarse_area_tenth (model_spread, 2 samples) | | | | | 86 s for the check |
| stil_ladder.toml | drc, lvs, pex | | | | | 11, 1, 1 s |
| stil_ladder.toml | ladder (ladder_inl_narrow) | tt, ss_cold, ff_hot, 10 samples each | 30 | 3-10 | 159 | 0 - 22 |
| stil_ladder.toml | fault ladder_strap_on_neighbour (lvs) | | | | | 3 s for the check |

Whole `make test`: **1238 s (20 min 38 s)** wall, printed by .ci/run; the whole .ci/run 20 min
42 s, package installs included. Of it, signoff's spec check on stil.toml took 1126 s and its
faults 86 s; the ladder's configuration ran beside it. About 8,800 core-seconds of simulation
in all (the faults' reruns not counted), of which lin 4,200.

Against the CI runs before (below): the boundary benches doubled (fourteen steps a mode,
eight of them skewed and strobed: design notes, E2), wake_lp is new (E5), and lin's equal holds
at every code took 8 % of its time points (design notes, "CI time after E2 and E5"). lin ran
129-147 s a run here against 176-207 s (1a95149) and 234-289 s (c18138b), more than those 8 %
explain, while func took about the same in all three (203-238, 213-253, 204-236 s) and the
model bench less (72-88 s against 116-140 and 102-129): the cause of lin's spread between
runs was not separated (eight lin runs side by side share the machine's memory; no run here
measured that). The project's rows now come in the order of their benches' length
(signoff/stil.toml), so that the two boundary benches start before the low-power staircases.
Room left under the 30 minutes in this run: about 9 minutes; with lin as slow as in the run
of c18138b (about 1.8 times this run's), `make test` would take roughly 1238 + 565 x 0.8 =
1690 s, still under it.

## The CI runs before

Table of runs x time per run from the CI run of commit 1a95149: a clean clone in /tmp, `HOME` empty, `CI=true bash .ci/run`,
2026-12-25 11:51:18-12:15:29 UTC on this machine (8 cores), which ended **SIGNOFF PASS** for
both signoff/stil.toml and signoff/stil_ladder.toml. Each run's time is from its run folder
(first file written to last), so it includes the time that runs side by side took from each
other; signoff ran up to eight at a time, and `make test` ran the two configurations side by
side. Start and end are seconds from the first run of stil.toml.

| configuration | bench or check | corners | runs | time per run (s) | core-seconds | start - end (s) |
|---|---|---|---|---|---|---|
| stil.toml | lin (fast mode, locked rows) | tt, ss_cold, ff_hot, 10 mismatch samples each | 30 | 176-207 | 5,802 | 0 - 773 |
| stil.toml | wake | tt, ss_cold, ff_hot | 3 | 72-121 | 279 | 594 - 752 |
| stil.toml | step_fast | tt, ss_cold, ff_hot | 3 | 31-41 | 104 | 718 - 790 |
| stil.toml | step_lp | tt, ss_cold, ff_hot | 3 | 63-70 | 200 | 759 - 838 |
| stil.toml | pm | tt, ss_cold, ff_hot | 3 | 2-3 | 8 | 770 - 776 |
| stil.toml | idd | tt | 1 | 3 | 3 | 773 - 776 |
| stil.toml | ipd | ff_hot | 1 | 73 | 73 | 775 - 848 |
| stil.toml | func | tt, ss_cold, ff_hot | 3 | 213-253 | 684 | 776 - 1029 |
| stil.toml | model (command bench: block runs and the narrow staircase) | tt, 10 mismatch samples | 10 | 116-140 | 1,289 | 790 - 1121 |
| stil.toml | logic (command bench, Icarus) | no corners | 1 | 2 | 2 | 989 - 991 |
| stil.toml | flow (command bench, stock OpenROAD flow) | no corners | 1 | 79 | 79 | 991 - 1070 |
| stil.toml | lin_lp_wide (low power, the project's rows) | tt, ss_cold, ff_hot | 3 | 186-215 | 609 | 1002 - 1237 |
| stil.toml | lin_lp_narrow (low power, the project's rows) | tt, ss_cold, ff_hot | 3 | 184-194 | 571 | 1070 - 1275 |
| stil.toml | ipd_midrail (the project's row) | ff_hot | 1 | 95 | 95 | 1089 - 1184 |
| stil.toml | boundary (the project's rows) | tt, ss_cold, ff_hot | 3 | 69-96 | 253 | 1121 - 1286 |
| stil.toml | boundary_lp (the project's rows) | tt, ss_cold, ff_hot | 3 | 68-81 | 223 | 1218 - 1314 |
| stil.toml | faults: miller_cap_tenth (pm_fast), logic_predecode_swap (logic_bench), coarse_area_tenth (model_spread, 2 samples) | | | | | 104 s for the check |
| stil_ladder.toml | drc, lvs, pex | | | | | 14, 2, 2 s |
| stil_ladder.toml | ladder (ladder_inl_narrow) | tt, ss_cold, ff_hot, 10 samples each | 30 | 6-12 | 214 | 0 - 29 |
| stil_ladder.toml | fault ladder_strap_on_neighbour (lvs) | | | | | 6 s for the check |

Whole `make test`: **1448 s (24 min 8 s)** wall, printed by .ci/run; the whole .ci/run 24 min
11 s, package installs included. Of it, signoff's spec check on stil.toml took 1317 s and its
faults 104 s; the ladder's configuration ran beside it; synthesis, the drawing of the ladder,
the generated-file check, 294 script tests and the kit-rules measure took under 30 s. About
10,500 core-seconds of simulation in all, of which lin 5,800.

**A second clean-clone run**, of commit c18138b (2026-12-25 12:52:49-13:21:30 UTC; the same
circuits and benches, later commits changed docs, the datasheet generator and the crossings'
configuration), also ended SIGNOFF PASS for both configurations, with every figure equal to
the first run's, but took **1716 s** for `make test` (28 min 41 s for the whole .ci/run): the
machine ran slower, lin 234-289 s a run (7,690 core-seconds against 5,802), func 204-236 s, the
model 102-129 s, lin_lp_wide and lin_lp_narrow 181-203 s, boundary and boundary_lp 78-87 s;
the spec check 1551 s, its faults 126 s. The datasheet (docs/datasheet.md) is generated from
this second run.

signoff starts the benches of the locked rows first, in the limits file's order, and the
project's own rows' benches after them: the low-power linearity and the boundary benches run
last. The run before (commit b845119, 11:05-11:37 UTC) took about 32 minutes and failed on two
items; its spec check took 1693 s, with func at 385-433 s a run and the low-power staircase
as one bench of three 350 s runs that ended alone. docs/design-notes.md ("CI time after the
model, the flow and the boundary benches", "func: time step") has what changed. Room left under
the 30 minutes: about 6 minutes in the first run and about 1 minute in the second; lin's 30
runs are the lever that is left (about 60 % of the core-seconds).

# Design notes

Each entry names a failure met in the design, its cause and its fix. Figures come from the
schematic unless the entry says otherwise, and the entry or its block's notes (docs/blocks/)
name the run that made them.

## 1. Whole DAC and benches

- **Whole-DAC transients far too slow.** What failed: step_fast (700 ns) took 2 min 17 s at tt,
  func (21.5 us) 4 min 20 s. Cause: the transient's print step 0.2 ns also capped the internal step
  (ngspice takes the smaller of tstep and the span / 50 as its largest step), and the sparse solver on
  about 1,400 PSP devices. Fix: print step 2 ns (5 ns in func; the edges are still resolved by the
  truncation-error control, t_settle moved by 0.5 ns) and `.options klu` in the front end:
  step_fast 16 s, func 130 s at tt.
- **lin: the DC sweep falls back to gmin stepping at nearly every code.** What failed: the plan's
  lin, one nested `.dc` sweep of a bench-side code source, took about 2-3 s a code (some 50 minutes a
  run, and the limits ask for 10 mismatch samples at each of 3 corners: 30 runs). Cause, from runs of
  4-16 codes at tt (rusage): every code change costs a dynamic gmin stepping of 500-650 Newton
  iterations at about 5 ms each, while a sweep point with nothing changed converges in 2. The kit's
  PSP103 Verilog-A (psp103.va) has no `$limit`, so Newton's first steps after the selects flip are
  unlimited and throw the logic's and the decoder's nodes far outside the rails; the follower, fed
  from a fixed source, falls back to gmin stepping the same way when its input steps from a rail
  (0 or 1.2 V) to 0.3 V, but not for 0.2 V steps within its range. Without the follower the logic,
  decoder and ladder mostly converge (1 gmin stepping in 7 codes). Tried without effect: rshunt
  1e12 / 1e9 / 1e8 and none, itl2 8 to 2000 (at 2000 Newton still does not converge), gmin 1e-10,
  gminfactor 3 / 30 / 100, classic gmin stepping (gminsteps 3-12: "spice3 gmin stepping failed"),
  source stepping alone (the operating point fails), pivrel 0.01, reltol 1e-2, vntol 1e-5, the
  sparse solver instead of KLU, nodedamping and optran (they act on the operating point only), and
  sub-steps of the logic inputs (4 and 8 a code: 700-800 iterations a code, worse). An ideal buffer
  between SEL and the follower (a diagnostic, not kept) did not help either. A transient staircase
  with the print step at 1 ns was no faster (about 520 iterations a code): ngspice capped its
  internal step at 1 ns. Fix: lin is a transient staircase (tools/gen_lin.py writes benches/lin.sp)
  with the largest step 10 ns: 148 iterations a code in the 8-code trial, and OUT at the end of a
  150 ns low-power hold within 8 uV (0.006 LSB wide) of the DC sweep's value at codes 100-103
  (tt, wide). The remaining lag is the same at every code, so the endpoint correction removes it;
  the post script prints the worst drift over each hold's last fifth and refuses a run whose holds
  drift by more than 0.1 LSB. One run of that lin (four states with the select logic, below)
  took 1172-1271 s with four runs side by side on this machine, against 50 minutes or more for the
  DC sweep; the limits ask for 30 runs, so lin still set CI's time (docs/runtime.md, R11). It was
  replaced: see "lin: run time and tolerances".
- **lin's first staircase refused by its own drift check.** What failed: with holds of 150 ns (low
  power) and 80 ns (fast) at every code and the trapezoidal rule, the post script found OUT still
  moving by 0.13-0.49 LSB at the end of some holds (tt, ss_cold, ff_hot and one tt mismatch sample,
  schematic, runs of benches/lin.sp at 23:12 on 2026-12-24). Causes: (1) at every coarse boundary
  (code 16k) OUT first moved about 3 narrow LSB past its value and came back with a time constant of
  about 30 ns (tt, fast, code 160: 325.6 mV at 18 ns, 323.6 mV at 80 ns); (2) at ss_cold in fast mode
  OUT alternated by about 0.4 mV from one 10 ns step to the next, the trapezoidal rule's numerical
  ringing, not the circuit (pm gives 108 deg there). Fix: 400 ns holds at coarse boundaries and Gear
  integration in lin. The boundary overshoot itself is a real transient of the decoder (the coarse
  and fine gates switch together); no row measures a one-LSB step across a coarse boundary yet, and
  its cause is not isolated.
- **The first CI run stopped every whole-DAC row.** What failed: `signoff run` gave "schematic of
  stil_sel: there is no file cells/stil_sel.spice" for lin, wake, step and func (`signoff sim` had
  run them). Cause: the rows are held to each cell's schematic, and the [library] pattern
  cells/{cell}.spice also applied to the select logic, whose [[cell]] entry named its synthesised
  netlist only as `netlist`. Fix: the [[cell]] entry names build/stil_sel.spice as its `schematic`
  (the logic has no other schematic); a one-bench configuration then passed wake_fast.
- **A pending row that nothing failed under.** What failed: a CI run (commit c08ccb6) met every transistor
  row but ended SIGNOFF FAIL on "nothing fails under the pending row stil:spec:model_yield". Cause:
  model_yield is a stretch row, printed and gating nothing, so an unbuilt model does not fail it.
  Fix: the row left signoff/pending; the unbuilt yield is named in the pending row `model`.
- **wake wrote no data.** What failed: `wrdata wake_$c.dat` stopped with "c.dat: no such variable".
  Cause: ngspice reads the variable's name up to the space, dot included. Fix: `wake_{$c}.dat`.
- **The follower's error refused by the wake bench.** What failed: at tt, narrow code 0, OUT settled
  at 196.29 mV against the tap's 199.03 mV, 3.5 LSB off, so the wake post script gave no figure (it
  requires the final value within 2 LSB of the tap). Cause: the first-cut follower's loop gain
  (39-58 dB) and its mirror's unequal drain voltages. Fix: the second-cut follower (folded cascode,
  matched mirror drains; see its section): wake met at every corner, t_wake 114.8-169.9 ns.

- **`make` stopped on a fresh machine (design review E1).** What failed: a clean clone with
  an empty HOME ended the README's first command with ModuleNotFoundError for gdstk. Cause:
  only .ci/run installed the project's Python packages. Fix: requirements.txt lists them,
  pinned, and the Makefile's step `pydeps` installs them for `make` and .ci/run alike. Run:
  a clean clone of commit 22c5acf in a fresh virtual environment with an empty HOME, `make`
  (2026-12-25 15:26:53-15:30:34 UTC): exit 0, func at tt 0.0083 LSB.

## 2. lin: run time and tolerances (benches/lin.sp, lin_other.sp, block/lin_op.sp)

What each run covers now: benches/lin.sp steps all 256 codes of the wide and then the narrow
range in fast mode, benches/lin_other.sp the same in low power, both on the transistors of the
reference switches, the ladder (subcircuit stil_ladder, which signoff replaces by the extracted
one), the decoder, the bias and the follower, wired by tools/gen_top.py's `analog_instances()`
(the lines of cells/stil.spice), on the front end of benches/inc/dac_frontend.sp. The select and
enable lines come from bench sources at the rails through 1 kohm with 1 ns edges; the select
logic and the EN pull-down are not in these decks (their outputs sit at the rails during a hold;
func covers the logic at every corner). lin carries the locked rows (10 mismatch samples at each
of tt, ss_cold, ff_hot), lin_other the project's rows inl_*_other and dnl_*_other (max 0.5 LSB at
the same corners, no samples). OUT is read at the end of each hold; the drift check (0.1 LSB over
a hold's last fifth) is unchanged. All figures below are schematic runs of 2026-12-25 on this
machine. "Trial" decks were tools/gen_lin.py's decks with the schedule cut to codes 0-47 of
wide/fast and `rusage all` added (kept in build/, not committed), run with `signoff sim` at tt;
"full" decks are the 512-code decks, their iteration counts from the same decks with `rusage all`.

- **lin cost 39,000 of CI's 41,000 core-seconds.** What failed: the 1,024-code staircase with the
  synthesised logic took 1187-1385 s a run in CI (docs/runtime.md) against about 200-250 s a run
  that the 30-minute `make test` leaves it. Attempts, each with its figure:
  - Select lines from bench sources in place of the logic. Trial at tt: with the logic 8,175
    transient iterations (170 a code), 2,319 time points, 52.0 s; without it 4,501 iterations (94 a
    code), 1,636 points, 16.3 s. The matrix load took 5.1 ms an iteration with the logic's 108
    cells and 2.6 ms without, and no time point was rejected (257 with the logic). OUT at
    the end of each hold moved by at most 4.6 uV (0.003 wide LSB; nominal tt, 48 codes). Kept.
  - ngspice settings. The bookkeeping sources `code` and `mode` switched with 100 ps edges and
    so set breakpoints of their own, each restarting the step at 10 ps: with 1 ns edges, together
    with the selects, 78 iterations and 28.3 points a code (from 94 and 34.1), OUT unchanged. Kept.
    trtol 20 (default 7): trial 64 iterations a code; full deck at tt 31,813 against 37,729
    iterations (62 against 74 a code), transient 118 s against 140 s (four runs side by side),
    INL changed by at most 0.0004 LSB. Kept. trtol 50: trial 60 a code, not kept (little gain over
    20). Largest step 20 ns (with 40 ns holds): trial 64 iterations a code but INL moved by
    0.020 LSB (0.004 LSB with the same holds and a 10 ns step): not kept. What remains in the
    full deck is about 24 points and 62 iterations a code: the step grows from about 30 ps after
    each of the two breakpoints of an edge to 10 ns.
  - Shorter holds. Trial with 40 ns fast holds: INL moved by 0.0046 LSB, drift 0.036 LSB at tt.
    Full deck with 50 ns holds, 250 ns at coarse boundaries and 1 us after a range change: at
    ss_cold INL moved by up to 0.052 LSB (narrow) against the 80/400/1500 ns deck, drift 0.056 LSB,
    iterations 27,354 against 31,089 (12 % fewer), transient 121 s against 113 s (other runs side by
    side); at tt 0.010 LSB. Not kept: 0.05 LSB is more than the 0.02 LSB that lin's tolerances
    may cost (below) for a tenth of the time. Holds stay 80 ns (150 ns in low power), 400 ns at
    coarse boundaries, 1.5 us after a range change.
  - One follower mode a run: lin runs fast mode only, lin_other low power only (next entry).
  Result: one lin run (512 codes, fast mode) takes 107-135 s, alone or side by side, as the
  machine (shared with other worktrees' simulations) allows: alone, `signoff sim
  signoff/stil.toml lin --corner tt --samples 0` at 07:03-07:05 UTC (load average 3.6-4.0 from
  three simulations of other worktrees), 135.5 s wall and 135.8 s CPU; four side by side,
  `--samples 4` at tt, 122-130 s each at 07:05-07:07 UTC (508 s CPU for the four) and 107-109 s
  each at 06:31-06:33 UTC; 110-130 s at ss_cold and ff_hot with two to four side by side. One
  lin_other run (512 codes, 150 ns holds) takes 142-187 s with three to five side by side. 30 lin
  runs and 3 lin_other runs come to about 30 x 130 + 3 x 165 = 4,400 core-seconds, against 8,000
  that the target leaves lin, if eight side by side cost no more than four (four cost no more
  than one here). Not measured: eight runs side by side (this work had four cores). Last run of the final deck: `signoff sim signoff/stil.toml
  lin --corner ss_cold --samples 2` (signoff takes 0 or at least 2 samples), 2026-12-25
  06:50-06:52 UTC: the four locked rows met (INL 0.042-0.050 LSB wide, 0.041-0.050 narrow, DNL
  0.017 and 0.024-0.025, drift at most 0.027 LSB), 142 s wall for the two runs side by side and
  269 s of CPU, with another worktree's eight simulations on the machine (load average 9-10.5).
- **lin: one follower mode per run.** lin runs fast mode with mismatch and carries the locked
  rows. lin_other runs low power once a corner without mismatch, which halves lin's cost. The
  split assumed that mismatch sits in the ladder (the same taps in both modes) and in the
  follower's offset and gain, which the endpoint correction removes, so that the two modes' INL
  curves differ by a systematic amount only. That does not hold for low power in the wide range
  at ff_hot with the present follower. Under mismatch its low-power offset bends near INP = 0.1 V,
  where its loop gain is now the lower one (53.5 against 58.3 dB fast at ff_hot, Table 2 of
  docs/blocks/follower.md), and low power's INL can exceed fast mode's there (design review F9).
  Low power under mismatch is not judged.
  The runs that supported the split were made with the follower of 2026-12-25, whose fast mode
  had the lower loop gain (55.7 dB against 64.4 dB at ff_hot, 0.1 V), with two samples a corner
  and the same mismatch seeds in both decks (signoff writes `.option seed=N` for sample N, and lin
  and lin_other have the same devices in the same order, so the same draws). At tt, samples 1
  and 2, INL_fast(k) - INL_lp(k) was at most 0.0079-0.0118 LSB and changed from sample 1 to
  sample 2 by at most 0.0039 LSB (wide) and 0.0026 LSB (narrow); DNL differed by at most 0.0101
  LSB. At ss_cold the difference was the nominal one (at most 0.0084 LSB wide, 0.0098 narrow)
  within 0.0026 LSB (wide) and 0.0066 LSB (narrow), while each sample's own worst |INL| was
  0.041-0.050 LSB. At ff_hot the nominal difference was larger at the bottom of the wide range
  (0.0223 LSB) and sample 1's differed from it by 0.0114 LSB (narrow: 0.0040). Low power's worst
  |INL| exceeded fast mode's by at most 0.0042 LSB (ff_hot sample 1, wide: 0.0520 against
  0.0478). (Runs: `signoff sim signoff/stil.toml lin --corner C --samples 2` and the same for
  lin_other, C = tt, ss_cold, ff_hot, 2026-12-25 06:13-06:45 UTC.)
- **Same seed, other draws.** What was seen: with the logic in the netlist (the previous lin,
  cut to fast mode, `signoff sim` at tt with 2 samples, 566 s for both side by side), samples 1 and
  2 gave INL 0.080-0.122 LSB against 0.043-0.058 LSB from the new lin with the same seeds, and range
  ends up to 1.9 mV apart. Cause: the kit draws each device's mismatch in netlist order, and the
  logic's transistors came first in the top level, so the same seed gives the analog devices other
  draws; samples 3 and 4 of the new lin reach 0.107 and 0.110 LSB. Check: the new lin with an
  unconnected, static copy of the logic and the EN pull-down placed first in its DUT, so that the
  analog devices get the old draws (a diagnostic, not kept; `signoff sim` at tt with 2 samples,
  212 s side by side): samples 1 and 2 give the old deck's range ends (wide 97.404-102.41 mV) and
  its INL within 0.004 LSB (wide) and 0.012 LSB (narrow), OUT within 12.6 uV. The old deck's holds
  still drifted by 0.052-0.054 LSB at their end, the new ones by 0.008-0.011 LSB. So lin's figures
  change sample by sample when the logic leaves the netlist, not in distribution. The static copy
  alone made the run 207 s of transient against 118 s: the logic's devices cost their load at
  every iteration even when nothing in them moves.
- **lin's tolerances (D4).** lin runs at ngspice's default reltol 1e-3 (vntol 1e-6, trtol 20) with
  Gear integration. Check: benches/block/lin_op.sp (config benches/block/lin_op.toml, written by
  `tools/gen_lin.py op`) takes OUT by `op` at reltol 1e-6, vntol 1e-9 at 21 codes (0, 1, 2, 15,
  16, 17, 31, 32, 63, 64, 100, 127, 128, 129, 191, 192, 239, 240, 241, 254, 255) of both ranges in
  both follower modes, selects from bench sources; benches/post/lin_spot.py corrects both sets by
  their own endpoints and prints the largest difference. Runs (no mismatch): `signoff sim
  benches/block/lin_op.toml lin_op --corner ss_cold` (171 s, 84 operating points, each through
  dynamic gmin stepping) and `--corner ff_hot` (124 s), against `signoff sim signoff/stil.toml lin
  --corner C --samples 0` and lin_other at the same corner (2026-12-25 06:08-06:31 UTC), compared
  with `python3 benches/post/lin_spot.py SPOT.DAT LIN.DAT LIN_OTHER.DAT` (`make lin-spot` runs the
  three benches at each corner and this comparison; it gave the same figures at 06:54-07:00 UTC,
  5 min 21 s wall, 13 min 45 s of CPU):

  | corner | wide fast | narrow fast | wide low power | narrow low power | raw endpoints |
  |---|---|---|---|---|---|
  | ss_cold | 0.0049 LSB | 0.0113 LSB | 0.0061 LSB | 0.0065 LSB | within 8.8 uV |
  | ff_hot | 0.0014 LSB | 0.0011 LSB | 0.0061 LSB | 0.0063 LSB | within 8.9 uV |

  All within 0.02 LSB, so lin stays at reltol 1e-3. What the difference is: OUT at codes after a
  coarse boundary (400 ns holds) reads up to 0.01 LSB higher than at the ordinary codes (80 ns), and
  code 255 sits 4-9 uV below its operating point: the last of the follower's settling in an 80 ns
  hold at ss_cold, not the solver's tolerance.
  Rerun on the merged circuit (extracted ladder, third-cut follower with Rl 0.5u x 34u; lin_op.toml
  now simulates the extracted ladder as lin does): `make lin-spot`, 2026-12-25 08:34-08:47 UTC.
  Fast mode agreed within 0.0034 LSB at both corners, but low power, with its 150 ns holds,
  read 0.0202 LSB (narrow) and 0.0199 (wide) off at ss_cold, 0.0164 / 0.0160 at ff_hot: the new
  low-power zero below the crossover leaves a slow tail in a 150 ns hold (the same lag at most
  codes, more settled after the 400 ns coarse-boundary holds). Fix: low-power holds of 300 ns in
  lin_other (lin, fast mode, unchanged). Check with the same operating points (`signoff sim
  benches/block/lin_op.toml lin_op --corner ss_cold` rerun at 08:41, ff_hot's from make lin-spot)
  against lin_other with 300 ns holds (`signoff sim signoff/stil.toml lin_other --corner C
  --samples 0`, 08:41-08:50 UTC) and the fast lin of the same corner (ss_cold: the run of 07:40 on
  the same fast-mode circuit): low power within 0.0007 LSB at ss_cold and 0.0004 at ff_hot, fast
  within 0.0033 / 0.0031. lin_other's drift fell to 0.0014-0.0021 LSB (tt, ss_cold, ff_hot) and
  one run takes about 280 s with five others side by side. lin stays at reltol 1e-3.

## 3. Ladder and reference switches (stil_ladder, stil_refsw)

- First refsw_r deck printed no figure ("no such variable"): the figures were computed
  after each `op` but echoed at the end, and each analysis makes a new plot, so the
  earlier vectors were out of reach. Fix: echo each analysis's figures right after it.
- Bottom switch at 40 um: 16.2 ohm at ff_hot, where the wide string at bcs is 9.1 kohm,
  so 0.18 % against the 0.2 % line; hot mobility, not the slow corner, sets it. Fix: 48 um
  (13.4 ohm at ff_hot, 0.15 %).
- Top switches at the minimum length 0.13 um are worse at ss_cold (21.0 kohm um) than at
  0.15 um (19.7 kohm um): the short-channel threshold rise of the slow corner at Vsg =
  0.6 V. Fix: l = 0.15 um, the best length at ss_cold (0.2 um: 19.8 kohm um, but twice as
  resistive at tt).
- The kit's rppd mismatch draws (nsmm_* = gauss(1, 1, ...)) have mean 1, not 0: in a
  mismatch sample every resistor moves by about +1 sigma of its geometry on top of its
  random draw (Rf +0.45 %, Rc +0.17 % in the runs above). It is the same for every
  resistor of a kind, so it changes r and the range ends, not the INL; a model must take
  sigma from the spread of the instances, not from their mean against the nominal run.

- **Drawn ladder: a column of dummies on a net of its own.** What failed: in the first drawing
  the 34 fine dummies of the left dummy column sat on a net that reached neither VSS nor the ring
  (Magic's flat.spice of `signoff run signoff/stil_ladder.toml --only drc,lvs`, 2026-12-25); LVS
  still matched, since netgen drops dummies whose terminals are shorted together. Cause: the
  dummy rows' Metal1 bars, the left rail's only way to VSS, were all cut at the gap left of
  column 0 to clear T0's and RT's straps. Fix: only the two bars beside those straps are cut;
  all 108 dummies now have both terminals on VSS (checked in flat.spice).
- **Drawn ladder: Magic's netlist writer hung.** What failed: with the second tie design the
  extraction's `ext2spice` ran for over 13 minutes at full CPU (killed; the first drawing took
  3 s). The kit's DRC, run next, found 256 M2.c1 errors. Cause: a sign slip put each tie's
  Metal2 plate 0.28 um low (the contact strip's centre offset added instead of removed), so the
  16 via1 on each pad had no Metal2 over them. Fix: the plate ends at the top of the node's
  strap; at the same time the tap labels moved from the middle of each run to its lower end,
  clear of the ties, so which of the two hung Magic was not isolated. DRC and LVS then passed
  (6 s and 1 s).
- **D5, first attempt: end ties of 10 ohm.** What failed: the first tie (two via1 at each end,
  0.5 um of Metal2; 10.2 ohm) carries the fine string's current, about 3 uA, at T0 and RT, and
  adds to Rf 0 and Rf 255; the ties case (benches/block/ladder_ties.toml, tt, schematic, no
  mismatch) gave inl_narrow_lsb 0.032 against 0.0006 without the ties. Fix: one Metal2 plate
  with 16 via1 on the pad and 8 down the fine node's strap, the same at all 17 nodes: 1.96 ohm,
  0.0075 LSB (0.0068 ss_cold, 0.0091 ff_hot). Inner ties carry only the difference of two
  segment currents, and each Rc sees the same half pads, so the coarse row has no spread.
- **Ladder row refused: the deck never used {vdd}.** What failed: `signoff run
  signoff/stil_ladder.toml` stopped the row ladder_inl_narrow with "the deck of bench ladder
  never uses {vdd}, which this row or its corners set (where the circuit has no such supply, say
  so in the row's reason)"; the row is locked and has no reason. Second try: the taps loaded by
  the TG array cell, which is not drawn, failed the row ("stil_tgarray has no layout yet; met on
  the schematic"). Fix: the bench loads the taps with their next stage, the fine TG level,
  written from the kit's devices with the sizes of tools/gen_tgarray.py and gates from {vdd}
  (signoff notes the 512 kit devices that are in no layout). The row then passed at all three
  corners. A reason on the locked row ("the ladder has no supply") would be the other way; only
  the specification's owner can add it.
- **Ties case refused by signoff.** What failed: a copy of the ladder with the kit's Rparasitic in
  series gave "the schematic of stil_ladder has no .subckt Rparasitic", also with the kit's
  resistors_mod.lib in [spice] include. Fix: the analysis copy uses plain resistors of the same
  values (tests/cases/stil_ladder_ties.spice says so); the product netlist has none.
- **RT labelled by mistake.** What failed: the drawing meant to leave RT, an inner node,
  unlabelled, but `top.labels.pop()` acts on a copy in gdstk, so the layouts of the runs before
  06:39 UTC held an "RT" label (LVS matched; the label named an inner net). Fix: the strap
  function takes label=False.
- **Kit-rules script off by 2 nm at the limit.** What failed: its test of an N+ area exactly
  20 um from a tie printed 20.002 um and a violation. Cause: the distance was searched in 5 nm
  steps with a 256-gon. Fix: 1 nm steps, a 1024-gon (within 0.1 nm of a circle at 20 um), and
  the figure judged at the 1 nm it is found to.

## 4. Decoder, select logic and EN pull-down (stil_tgarray, stil_sel, stil_enpd)

- **ngspice parameter named `ln`**: a sizing deck's `.param ln=...` failed with
  "Undefined parameter [l]" inside the kit's MOS model. Cause: `ln` is
  ngspice's natural-log function. Fix: other names (`lnn`).
- **Kit cells missing in the block bench**: `unknown subckt ... sg13g2_inv_1`.
  Cause: signoff supplies the device models and the project's cells, not the
  kit's standard-cell SPICE. Fix: `[spice] include =
  ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]`
  in the configuration.
- **Select logic over its power-down budget**: the first stil_sel (decode left
  to abc, FS/FSB driven by buf_4/inv_4, CS/CSB by buf_2/inv_2) drew 0.88 uA
  at ff_hot in power-down against 0.3 uA of budget; with all drivers at size 1,
  0.41 uA. Cause: subthreshold leakage of the lv cells at 85 C, worst where a
  single PMOS is off (4.5 nA for an inv_1, 20 nA for a buf_4). The mid-rail
  gating itself worked (mid-rail and rail inputs differed by under 1 %).
  Fix: the decode written as kept kit gates chosen so that in power-down each
  gate's off network is a series stack (NOR with both inputs high for outputs
  low, NAND with inputs low for outputs high), FS from nor2_2, the others at
  size 1: 0.18 uA at ff_hot.
- **Synthesis could drop the input gating (R8).** What failed: written as plain RTL, EN on
  each input's first gate is redundant wherever a select is already ANDed with EN, so the
  mapper may feed a raw input to an inverter or NOR and apply EN later. That gate conducts
  from VDD to VSS with its input near VDD/2, and neither the logic's bench nor ipd (inputs at
  the rails) would see it. Fix: rtl/stil_sel.sv places a kept sg13g2_nand2_1 as each input's
  first gate, with the buffered EN on its series NMOS (pin B). syn/stil_sel.tcl fails unless
  these gates and the EN buffer survive, and tools/check_gating.py checks every connection in
  the synthesised netlist. Run: ipd_midrail (D, FAST, RNG and STB at VDD/2 through 1 kohm)
  0.627 uA against ipd's 0.630 uA at ff_hot (`make crossings`, run of 2026-12-25 16:47 UTC,
  extracted ladder, the rest schematic; docs/crossings.md).
- **Operating point fails at ss_cold** ("timestep too small" after gmin and
  source stepping): the buses and SEL float in power-down behind TGs that
  leak fA at -20 C, and the PSP devices add no gmin. Fix: `.option
  rshunt=1e12` in the block decks (0.45 pA at most, far below what is
  measured).
- **EN current read mid-charge**: the first decode deck read the EN pin
  current 30-50 ns after the EN edge as 0.57 uA; the pull-down's 80 um
  channel charges with a time constant of tens of ns. Fix: the pull-down's
  current is taken in decode_dc, where EN is constant and the run starts from
  DC (0.31 uA).
- **Icarus and the kit's Verilog models**: `sorry: ifnone with an
  edge-sensitive path is not supported`. Fix: `make -C syn logic` builds a
  copy without the specify blocks in build/logic/ (the kit file untouched)
  and adds the kit's sg13g2_udp.v.

## 5. Logic bench and stock flow (benches/logic/run.py, flow/)

Runs of 2026-12-25 (docs/blocks/logic.md has the figures and commands).

- **Power grid does not fit**: the stock flow stopped in floorplanning with PDN-0185
  (insufficient width, 43.68 um, for the TopMetal1 straps) at CORE_UTILIZATION 40.
  Cause: the platform's grid puts 2.2 um straps every 75.6 um from 13.6 um in, and a
  110-cell block at 40 % has a core of 44 um. Fix: 20 % (die 97.6 um square).
- **The stock flow changed the project's netlist**: timing-driven global placement removed
  the kept EN buffer, repair_design buffered EN and en_n (fanout over 8) and resized or
  buffered the drivers of the heaviest loads (u_ena to nor2_2; with the first loads also
  buf_8 on ENNB and ENWB). Cause: the flow has no notion of (* keep *); the netlist it
  writes is not the one the DAC simulates and leaks more in power-down. Fix: flow/keep.tcl
  (PRE_FLOORPLAN_TCL) sets every instance and net dont_touch, DONT_BUFFER_PORTS = 1, and
  flow/run.py fails if 6_final.v differs from build/stil_sel.v.
- **Output loads first overestimated**: ENNB and ENWB were first loaded with 0.35 and
  0.6 pF from an oxide-capacitance estimate; the flow then reported max-capacitance misses
  on both inverters and a 3.73 ns slew on ENWB. A transient of the kit's devices at tt
  gives 0.150 and 0.255 pF of gate charge over 1.2 V; with those (plus wire) both are
  within the Liberty's 0.3 pF. ENA, ENAB, FSTA and FSTAB were first 20 fF each; from the
  gate areas in stil_bias and stil_follower they are 0.21, 0.075, 0.035 and 0.03 pF.
- **Liberty limits still exceeded (not a locked row)**: u_ena (nor2_1) slews 2.69 ns into
  0.21 pF at the slow corner against 2.51 ns; u_en_buf and u_en_inv drive 17 and 13 pins
  against a fanout limit of 8. Left as they are: the RTL's sizes come from the power-down
  leakage budget, and these nets switch only at wake or a mode change, which the
  transistor-level benches simulate. For the RTL's owner to weigh.
- **A multicycle exception that was not needed**: the first SDC gave EN, FAST and RNG five
  periods. Without it the worst such path (EN to ENWB) meets the 20 ns period with
  10.2 ns to spare, so the exception was dropped.
- **Fault check through signoff is heavy**: `signoff run` with `--only faults` on a
  configuration holding only the logic fault first reran the whole clean spec (lin with
  its mismatch samples); the run was stopped. The fault was checked on a patched copy with
  `signoff sim ... logic` instead.

## 6. Follower and bias (stil_follower, stil_bias, stil_boost)

- **Wide single-finger devices (first cut).** What failed: the output stage carried 2.3 uA instead of
  about 13 uA in low power, and the loop's margin sat at 50 deg. Cause: the kit's lv models give
  nonsense for a single finger far wider than 10 um. Fix: every wide device drawn as 5 um fingers.
- **Self-cascode first-stage load (first cut, reverted).** What failed: the loop lost its gain at
  INP = 0.1 V. Cause: the first-stage output sat at the output NMOS's Vgs (0.15-0.3 V), too low for a
  stacked load. Fix (second cut): folded cascode with a PMOS common-source output, whose first-stage
  output sits near mid-supply.
- **Loop gain 39-58 dB and 2.7 mV DC error (first cut).** Cause: lv NMOS intrinsic gain 20-37 at any
  L (measured: gm/gds 21-37 at Vds 0.2-0.35 V, L = 0.5-4 um, tt), the output NMOS near triode at
  OUT = 0.1 V hot (gm/gds about 9 at Vds 0.1 V, ff_hot, any L), and the mirror's drains at Vgs of
  Mn3 and of the output NMOS. Fix: the folded-cascode first stage and matched X1/X2 densities above;
  error 0.25 mV worst.
- **Cascode-bias replica with a long bottom device.** What failed: 0.5u/10u bottom devices put the
  folding nodes at 0.49/0.63 V and VBPC at 17 mV (cascodes in triode, 17 mV error). Cause: the bottom
  device was far too weak for the 5 uA leg. Fix: 0.5u/0.5u bottoms: folding nodes 0.15-0.22 V,
  mirror loads' Vsd about 0.2-0.3 V.
- **Systematic offset from unequal mirror drains.** What failed: 0.3 mV error at tt with the mirror
  load at 4u/2u and the output PMOS at 10u/0.5u (X1 0.60 V, X2 0.70 V). Cause: the NMOS cascodes'
  gain is only about 25, so 100 mV between X1 and X2 put 4 mV between the folding nodes and unbalanced
  the sinks. Fix: the mirror load and the output PMOS at the same density and L (X1 = X2 within a few
  mV at 0.3 V); error 0.03 mV at tt, 0.3 V.
- **Phase margin 38 deg fast at ff_hot, 25-50 deg at ss_cold.** Cause: gm2 (130 uS at 15 uA) only half
  of gm1, so the output pole sat near the crossover (34 MHz with Cc 1.2 pF), and the nulling zero,
  set well above 1/gm2 to rescue it, pushed the crossover up to 54-66 MHz at ss_cold. Fix: output
  stage 40 uA (gm2 about 350 uS), output PMOS at L=0.5u (less gate load on X2), Cc 1.8 pF,
  Rz 3.3 kohm fast / 13 kohm low power; margins 80-109 deg.
- **Output current collapsing at OUT = 0.1 V, ss_cold, low power.** What failed: the output stage
  carried 2.6 uA instead of about 10 uA; low-power margin 62 deg at INP = 0.1 V. Cause: the 40u/0.5u
  sink left saturation at Vds = 0.1 V cold. Fix: 60u/0.5u sink; margin 80 deg.
- **Power-down current 0.32 uA at ff_hot.** Cause: the clamps that pulled X1 and X2 to VDD drove the
  folding sinks' drains to VDD through the cascodes, and the sinks (gates on the floating VNL) leaked
  0.15 uA each. Fix: no clamps on X1/X2; a source switch on the output PMOS instead; 0.11 uA.
- **Mirror-load L raised to 1u (tried, reverted).** The output PMOS at 8u/1u lowered gm2/Id and the
  loop gain fell 3 dB (error 0.42 mV at 0.1 V, ff_hot fast). Back to L=0.5u.
- **Output noise over the plan's targets (reduced, still unmet).** What failed: the whole DAC at
  code 128 of the narrow range gave 0.478 LSB rms in fast mode and 0.409 in low power at tt,
  1 Hz-1 GHz (schematic, `signoff sim benches/block/noise.toml noise --corner tt`, 2026-12-24), against
  the plan's 0.15 and 0.1 (R12, D3; not a locked row). Cause: above the loop's crossover the output
  stage is not held by the loop; the noise of the output sink's gate net VNL (its diode, its VBP
  leg, stil_bias's diode and the IBIAS sink) reached OUT as sink current, and the output stage's
  own devices and the nulling resistor each give about kT/C of the output node (137 uV rms for
  220 fF at 27 C, 0.18 LSB, before any excess factor). Attempts, each at tt, narrow LSB rms, fast /
  low power. "Scratch" runs are ngspice-45 on the netlist that signoff writes for
  benches/block/noise.sp (kit corner libraries, the 0.5 pF IBIAS line in), with a copy of the
  follower outside the tree, on 2026-12-25; the runs marked signoff are
  `signoff sim benches/block/noise.toml noise --corner tt` on the committed cells, 2026-12-25.
  1. Power-down clamps of D2 alone (X1/X2 to VDD, cascodes off), the 0.5 pF IBIAS line in the
     bench: 0.439 / 0.394 (scratch). The line alone filters part of the IBIAS sink's noise.
  2. VNL filter: the output sink's gate on VNLO, 53 kohm rppd into 1 pF cmim (corner 3 MHz):
     0.345 / 0.337 (scratch). Not kept: at wake, VNL is thrown up by the IBIAS line's charge (see
     D2 below), the filter holds that error for its 53 ns time constant, and the sink current's slow
     drift shows at OUT through Cc (about Cc gm_sink dV/dt / (gm1 gm2), 2 mV): the wake of code 128
     took 322 ns at tt, 260 ns with VNL held in power-down (scratch wake deck, code 128 only).
  3. Filter 15 kohm / 1 pF (10 MHz) with VNL held in power-down: 0.358 / 0.345 (scratch), wake of
     code 128 160 ns at tt. What remained: output sink 140 uV, output PMOS 120 uV, nulling resistor
     83 uV and the gate that shorts Rl in fast mode (2u halves, about 1.5 kohm) 58 + 47 uV, first
     stage about 135 uV.
  4. Gate of Rl widened to 8u, 0.6 pF cmim on OUT (XCx), Rf 3.3 kohm: 0.271 / 0.243 (scratch); phase
     margin fell to 61.8 deg fast at tt (ss_cold 67.6 / 66.7, ff_hot 67.6 / 84.8, fast / low
     power, scratch pm deck): the zero no longer sat on the lower output pole.
  5. As 4 with Rf 0.5u x 8u (4.4 kohm): 0.258 / 0.244 (scratch); margins 70.9 / 83.1 (tt),
     77.1 / 70.8 (ss_cold), 74.6 / 87.7 (ff_hot).
  6. As 5 with the VNLO filter at 7.5 kohm / 2 pF (same corner, half the rppd's kT/C at the sink's
     gate): 0.247 / 0.235 at tt (signoff, commits 1809f35 and cd06dc2), 0.209 / 0.195 at ss_cold,
     0.291 / 0.283 at ff_hot; every locked row met at the three corners.
  7. First stage doubled (tail 40 uA, pair 80u, sinks, cascodes and mirror twice as wide, Cc
     3.6 pF, Rf 3.85 kohm) with 0.6 pF on OUT: margins 65.4 / 93.4 at tt, but the fast step down
     settled in 239 ns at ss_cold (scratch step_fast deck; row 150 ns). Cause not isolated; not
     kept.
  8. As 7 with 1.2 pF on OUT and Rf 4.9 kohm: 0.184 / 0.176 at tt (scratch), margins 74.2 / 89.7
     (tt), 82.6 / 72.6 (ss_cold), 77.4 / 96.6 (ff_hot), but step_fast 266 ns at ss_cold (signoff
     sim on the cells in the tree, not committed; OUT fell to 34 mV, 165 mV under the code-0
     value, 150 ns after the falling code edge) and t_wake 201 ns there: not kept.
  9. **Kept**: 6 with 1.2 pF on OUT (28u x 28u) and Rf 0.5u x 10u (about 5.4 kohm): 0.216 / 0.207
     at tt, 0.183 / 0.171 at ss_cold, 0.258 / 0.251 at ff_hot (signoff, commit acef15e); every
     locked row met with margin (docs/blocks/follower.md).
  10. As 9 with 1.95 pF on OUT (36u x 36u) and Rf 0.5u x 12u (about 6.5 kohm): 0.196 / 0.189 at tt
     (scratch), but step_fast 129.8 ns at ss_cold (scratch step_fast deck; row 150) and the
     low-power margin 59.5 deg at ss_cold (row 55): too little margin on two rows for 0.02 LSB; not
     kept.
  What is left at tt, fast mode, by device: output sink 64 uV, output PMOS 56, Rf 50, the VNLO
  filter's rppd 44 (output stage about 108 uV together); input pair 53 + 50, folding sinks 46 + 44,
  mirror loads 38 + 37 (first stage about 110 uV); ladder and decoder 32 uV; bias chain 40 uV. Both
  stages sit near their kT/C floors: the output stage near kT/C of the 1.4 pF output node times
  (1 + gm_sink/gm2 + gm2 Rz) times about 0.7, the first stage near kT/Cc times its excess factor
  (folding sinks carry 1.5 times the pair's current). Reaching 0.15 / 0.1 needs both halved again:
  about 4 times the output capacitance with a stronger output stage (class A: the sink's 40 uA
  sets the down slew), and Cc and first-stage current each about 4 times (attempt 7 shows that
  this needs its large-signal step understood first), or a compensation without a nulling
  resistor (Cc into the folding node). Not tried for want of time.
- **D2: OUT thrown to 0.55-0.58 V at every wake.** What failed: with the chip's 0.5 pF IBIAS line on
  the pin, OUT peaked at 551.9 mV (tt), 396.2 mV (ss_cold, code 255's own 0.4 V plus 15.7 mV) and
  577.7 mV (ff_hot) after the EN edge, against finals of 0.2-0.4 V; t_wake 126.0 / 155.4 / 110.9 ns
  (`signoff sim signoff/stil.toml wake --corner C`, 2026-12-25, the old cells with the new bench).
  Causes: in power-down X2, the output PMOS's gate, sat at VSS, so the output PMOS came on fully as
  soon as its source switch closed; VNL, VBNC and VBN sat at VSS and VBP, VBPC at VDD, so every
  bias slewed at wake; and the IBIAS pin, held at 0 V by the chip's sink while asleep, draws about
  0.3 pC through the bias diode at wake, pulling VBP from 1.17 V to 0.39 V within 1 ns (tt), so
  every mirror runs at several times its current for a few ns. Fix: X1 and X2 held at VDD in
  power-down, both cascode gates at their off rails (VBNC at VSS, VBPC at VDD), VNL held near its
  operating voltage by a trickle into a replica diode, the folding sinks' common source opened:
  v_peak_mv 398.7 / 396.6 / 399.9 mV (code 255's final plus 1.9 / 0.6 / 2.3 mV), t_wake 170.0 /
  192.2 / 154.6 ns (commit acef15e, same command). Wake is 40-45 ns slower, because Cc now starts
  1.26 V from its working voltage rather than 0.3 V and the first stage slews it. The IBIAS line's
  pull on VBP is not removed: no hold can keep the pin up without the sink's 5 uA flowing from VDD
  in power-down, which the ipd row does not allow.
- **Low-power phase margin 53.5 deg at the crossing ss_cold_pbcs (third cut).** What failed: `make
  crossings` (2026-12-25 07:49 UTC, pm on the schematic follower, benches/block/crossings.toml) gave
  pm_lp 53.457 deg at ss_cold_pbcs (slow MOS, -20 C, 1.14 V, fast passives) against the 55 deg row;
  every other crossing kept at least 74 deg. Cause: in low power 1/gm2 is about 12 kohm and the
  nulling resistor Rf + Rl (5.4 + 10 kohm) put the zero far above the output pole (about 9 MHz with
  1.4 pF on OUT); with the fast corner's smaller rppd and Cc the zero moved further up and the
  crossover to 6.3 MHz. Fix: Rl 0.5u x 34u (about 18 kohm) in place of 0.5u x 19u. Trial with
  0.5u x 26u: pm_lp 63.9 deg at ss_cold_pbcs. With 34u (`signoff sim ... pm --corner C`,
  2026-12-25 08:05-08:10 UTC): pm_lp 74.5 (ss_cold_pbcs), 86.8 (ss_cold), 97.0 (tt), 102.6
  (ff_hot), 92.7-101.6 at the other crossings; pm_fast unchanged (fast mode shorts Rl). Cost: the
  zero now lies below the low-power crossover, a slow doublet: step_lp 279 / 412 / 256 ns at tt /
  ss_cold / ff_hot (232 / 349 / 193 before; row 1000 ns); lin_other (150 ns holds, nominal) INL
  0.018-0.020 LSB and drift 0.019-0.020 LSB at tt, ss_cold, ff_hot (0.004-0.013 and 0.008-0.042
  before); low-power output noise 0.227 LSB rms at tt (0.207 before; Rl's own noise), fast mode
  0.217 unchanged. The case is kept as the crossing in `make crossings`.
- **Holding X1/X2 high and VNL up leaked 0.56 uA at ff_hot.** What failed: ipd 0.969 uA and
  ipd_midrail 0.954 uA at ff_hot (row 1 uA; signoff sim, 2026-12-25, commit 1809f35). Cause: the
  folding sinks, their gates on the held VNL, and the off NMOS cascodes (gate at VSS, drain at VDD)
  formed a path from X1/X2 to VSS; the trickle itself is 80 nA at ff_hot (62 nA ss_cold, 72 nA tt,
  from a DC run of the stack alone). Fix: one NMOS switch (40u/0.13u) under both folding sinks'
  sources, open in power-down: ipd 0.385 uA, ipd_midrail 0.385 uA (before the D2 work 0.408 and
  0.402).
- **Holding VBP in power-down by a trickle (tried, not kept).** Four 0.15u/20u NMOS in series from
  VBP to VSS, on in power-down, held VBP at 0.92 V (tt) instead of 1.17 V; the IBIAS line's charge
  still pulled it to 0.39 V at wake, and the wake of code 128 took 170 ns against 160 ns without it
  (scratch wake deck, tt). The pin's line, not VBP's rest voltage, sets VBP's wake.
- **The planted fault stopped applying.** What failed: `git apply --check
  tests/faults/miller_cap_tenth.patch` refused the patch after the third cut (its context lines,
  the nulling resistor's gate and the power-down clamp's comment, had changed). Fix: the patch
  rewritten against the new file, the same slip (Cc's width 3.46u for 34.6u); with it the pm deck
  gives pm_fast 0.6 / 0.4 / 0.1 deg at tt / ss_cold / ff_hot (scratch pm deck, 2026-12-25), far
  under the row's 55.

- **Low-power wake 471 / 562 / 393 ns (design review E5).** What failed: the new bench wake_lp
  (narrow, codes 0, 128, 255, FAST low, from the power-down operating point) on commit 444d668 gave
  470.9 / 561.6 / 393.0 ns at tt / ss_cold / ff_hot against the 400 ns of wake (`signoff sim
  signoff/stil.toml wake_lp --corner C`, 2026-12-25 14:53-14:57 UTC, schematic cells with the
  extracted ladder; the design review read 472.5 / 597 / 392). Cause: X2, held at VDD while asleep,
  came down and back up to about 0.85 V on low-power currents and OUT stayed at 0 V for about 80 ns,
  then slewed at about 2 V/us (the folding sink's 5.1 uA into Cc). Fix: stil_boost, a leaf cell
  between the select logic's FAST and both blocks, gives fast mode (currents and nulling resistor)
  for 24 / 39 / 64 ns after each EN rise at ff_hot / tt / ss_cold: 263.8 / 312.7 / 349.3 ns (commit
  ab5d8da, 16:17-16:19 UTC; docs/blocks/follower.md, with every other row it touches). Fast-mode
  wake 153.4 / 167.9 / 176.9 ns against 153.1 / 168.0 / 183.4 without it; ipd 0.464 uA against
  0.443 uA at ff_hot. Merged with the code latch (E2) and with estimated wire loads added to
  stil_boost: wake_lp 316.1 / 351.2 / 261.1 ns at tt / ss_cold / ff_hot (run boostw,
  2026-12-25 16:45-16:47 UTC), wake 177.0 / 153.4 ns at ss_cold / ff_hot, func 0.0059 /
  0.0242 LSB (run merge1, 16:35-16:39 UTC), ipd 0.630 uA and ipd_midrail 0.627 uA at ff_hot
  (run merge1b, 16:39-16:41 UTC). The wake figures of merge1 came before the wire loads.
- **A boost held until the fast wake had settled threw OUT up by 18-28 mV (tried, not kept).** The
  first cut kept stil_bias's diode at 1 unit for a fixed time (a PMOS in series with the low-power
  units' switch, gated by a timer in stil_bias). With the boost ending 180-390 ns after EN, OUT rose
  23-26 mV over its final value when the currents dropped and t_wake at tt, code 255, was 482 /
  552 ns and more (scratch ngspice reruns of the wake_lp netlist, 14:56 UTC). Slowing the drop did
  not help: with the switch's gate ramped over 200 or 500 ns (an ideal source in a scratch copy of
  the cell, a diagnostic only) OUT still rose 15-18 mV (t_wake 471-628 ns), since the switch brings
  the three units in over a narrow range of its gate. Cause: the output stage's current falls to
  0.27 of it and X2 must rise by about 0.13 V, which the low-power first stage slews at 2.8 V/us
  while OUT runs up; the low-power loop then settles through its slow doublet. Fix: end the boost
  early, while OUT has barely moved, so that the drop falls inside the low-power slew. With the
  kept cell held to 220 / 294 ns at tt / ss_cold (CT 20u x 20u): 18-28 mV, t_wake 539 / 614 ns
  (16:07 UTC). The boost's length is a compromise: longer lets code 0 overshoot, shorter leaves code
  255 to slew (CT 6.5u / 7u / 7.5u: worst code at ss_cold 354 / 349 / 358 ns).
- **The timer measured VBP's dip, not time.** What failed: a first timer with the mirror's gate on
  VBP itself (CT 11u x 11u) ended its boost 16 / 29 / 55 ns after EN at ff_hot / tt / ss_cold, and
  CT stood at 0.22-0.40 V of its 0.48 V trip 10 ns after EN (scratch reruns, 15:06 UTC). Cause: the
  IBIAS line's charge pulls VBP to 0.35-0.48 V for 2-3 ns at wake (D2), and the mirror ran at many
  times its current then. Fix: the mirror's gate behind a 6 ns filter (0.5u x 250u rppd into a
  5u x 5u cmim) held at VDD in power-down.
- **The power-down operating point failed at ss_cold with some forms of the timer.** What failed:
  wake_lp at ss_cold stopped before its transient ("Transient op failed, timestep too small" after
  dynamic and true gmin stepping and source stepping failed; tt and ff_hot passed) with (1) the
  series PMOS above, which left the low-power units' source node floating in power-down, (2) the
  same switch gated through a NAND of FAST and the boost, with the same floating node, and (3) a
  timer filter whose rppd hung straight on VBP with a capacitor or a hold on its far end (sixteen
  variants; scratch ngspice reruns, 14:59-15:22 UTC). itl1 = 1000, gminsteps / srcsteps = 50 and
  nodesets on the bias nets did not help. Variants without that capacitor or hold passed, and
  variants that differ only in a capacitor, which has no part in a DC solution, passed or failed:
  the whole DAC's power-down operating point at ss_cold is marginal (on commit 444d668 it already
  needs dynamic gmin stepping), and these changes tipped it. Cause not isolated further. Fix: the
  boost gated with EN, so that in power-down the mode nets are FAST as before, and a PMOS switch that
  opens the filter from VBP in power-down; with the kept cells every operating point converged:
  wake, wake_lp, step_lp, func and pm at tt, ss_cold, ff_hot, ipd at ff_hot, idd at tt.
- **Fast currents with the low-power nulling resistor: 19-24 deg of phase margin (tried, not
  kept).** What failed: the first cut boosted stil_bias's currents alone, so a low-power wake ran
  fast currents with Rf + Rl for its boost; benches/block/pm_boost.sp (pm's deck with its fast
  copies in that state; `signoff sim benches/block/follower.toml pm_boost --corner
  tt,ss_cold,ff_hot -j 3`, 16:29 UTC) gives 19.3 / 24.4 / 19.0 deg with the crossover at 73.8 / 60.5
  / 77.5 MHz. Cause: Rf + Rl (23 kohm) put the zero near 4 MHz, far under the fast crossover, and
  above it the loop gain stays near gm1 Rz, so the crossover moves up among the higher poles. Fix:
  stil_boost switches the mode nets of both blocks (FSTA/FSTAB in cells/stil.spice), so the boost
  is fast mode, which pm_fast covers; stil_bias's and stil_follower's ports, used by the pm, idd,
  fdc, noise and model benches, are unchanged.
- **Comments that the figures contradicted (design review E6).** What failed: the follower's and
  the bias's comments gave the unit currents (tail 20, sinks 15, output about 40 uA, low power a
  quarter), X1 = X2 at equal densities, slew 11 / 2.8 V/us and C_VBP about 0.13 pF; the review read
  48 / 17 uA for the output stage from the idd row less the units. Cause: every mirror on VBP runs
  at a larger Vsd than the diode and carries more than its unit. The operating point (new block
  bench benches/block/fop.sp, `signoff sim benches/block/follower.toml fop --corner
  tt,ss_cold,ff_hot -j 3`, 16:29 UTC, commit ab5d8da): output stage 35.5 / 9.5 uA at tt (0.27x),
  legs 0.29-0.36x, X2 27 mV above X1, X2's slew 9.7 / 2.8 V/us, VBP 0.20-0.22 pF of its own (plus
  0.07 pF of stil_boost's filter at 1 MHz). Fix: the comments and docs/blocks/follower.md rewritten
  from those figures.
- **The planted Miller fault stopped applying (again).** What failed: `git apply --check
  tests/faults/miller_cap_tenth.patch` after the Cc comment was corrected (its context lines).
  Fix: the patch rewritten against the new file, the same slip; with it pm_fast is 0.84 deg at tt
  (`signoff sim signoff/stil.toml pm --corner tt`, 16:15 UTC).

- **A change of FAST while awake threw OUT by 20-44 LSB (design review F2).** What failed: block
  bench benches/block/mode_blk.sp (follower, bias and boost at INP = 0.3 V, FAST 1 to 0 and back;
  `signoff sim benches/block/follower.toml mode_blk`) on the design before it gave 32.9 / 32.2 LSB at
  tt, 23.4 / 20.7 at ss_cold and 44.3 / 42.0 at ff_hot. Cause: the bias's diode switch stepped every
  mirror, the output stage from 35.5 to 9.5 uA, and X2 had to move on the low-power first stage.
  Fix, in five attempts, each at tt (FAST 1 to 0 / 0 to 1):
  1. output sink on a fixed net, one nulling resistor: 4.29 / 3.83 LSB, mode shift 0.34 mV. The
     first stage's currents still stepped within a few ns and the cascode branches' current with
     them, so the mirror's diode node X1 lagged X2;
  2. plus 31 ns of RC on the diode switch's gate: 3.59 / 2.78 LSB, the switch turns within about
     100 mV of its gate;
  3. 280 ns of RC there: 0.92 / 0.46 LSB, 0.44 LSB of it the mode shift;
  4. folding sinks split into a scaled part (half the tail) and a fixed part (the branch): 0.56 /
     0.34 LSB, shift 0.05 LSB;
  5. the ramp as 1 Mohm of rhigh into 1.1 pF in stil_boost, with a PMOS that pulls it up while the
     boost runs: 0.14 / 0.10 LSB. A weak switch (1u/1u) in place of the ramp gave 0.12 / 0.09 LSB
     but left low power's tail at 17 uA (idd_lp 116 uA): not kept.
- **The first cut of the split sinks drew 104.5 uA in low power.** What failed: idd_lp at tt
  (fop). Cause: the new VBN diode's ratio gave the output stage 43.8 uA, and the cascode legs
  carried 6.8 uA each. Fix: VBN's diode 14u (output stage 37.2 uA), cascode legs halved: 81.3 uA.
- **Cascode branches of 0.6 uA at ss_cold.** What failed: fop's branch current in fast mode with
  5u fixed sinks: 1.6 / 0.6 / 3.1 uA at tt / ss_cold / ff_hot. Cause: the scaled sinks fall short
  of half the tail by 0.5-1.7 uA (their Vds is 60 mV below their diode's). A replica of the input
  device in VNL's leg moved it by 3 % and was not kept. Fix: fixed sinks 7.5u: 2.8 / 1.5 / 4.5 uA.
- **Wake slowed by the fixed cascode legs.** What failed: mode_blk's wake to 0.3 V took 237 / 336
  / 176 ns at tt / ss_cold / ff_hot against 155 / 144 / 141 ns before. Cause: VBNC, held at VSS in
  power-down, rose on a 1.5 uA leg in 45-70 ns, and the folding nodes fell out of saturation while
  X2 slewed. Fix: the VBNC leg at 4x (6 uA) and 0.15 pF from EN to VBNC, which lifts it at EN's
  rise: 189 / 234 / 155 ns; whole DAC, wake 204 / 250 / 170 ns (fast) at tt / ss_cold / ff_hot.
- **VBNC at 4x raised the folding nodes to 0.30 V at ff_hot.** What failed: fdc's low-power DC
  error spread 0.49 mV at ff_hot (0.20 mV before). Cause: the input pair near triode at INP = 0.1
  V. Fix: VBNC's triode device 0.5u/0.5u: nodes at 0.21-0.26 V, spread 0.24 mV.
- **wake_lp at the crossing ss_hot (ss, 1.14 V, 85 C).** What failed: 411.1 ns against the
  400 ns row (`make crossings`, 16:47 UTC). Cause: low power's slew after a short boost. Fix:
  the mode ramp, which keeps every wake in fast mode until OUT has settled to its fast-mode
  level: 265.4 ns (`signoff sim signoff/stil.toml wake_lp --corner ss_cold --at temp=85`, every
  case of the new bench, extracted ladder, 2026-12-25).
- **Split sinks moved the offset with the mode under mismatch.** What failed: the CI run of
  42c25d0, model bench, tt sample 2: "follower (lp) misses its input by 7.5 mV" (fast -2.8
  mV). Cause: the fixed sinks' and the mirror loads' mismatch refers to the input through
  gm1, three times smaller in low power. Larger fixed sinks and mirror loads (8x and 4x the
  area) gave -1.6 / +5.7 mV and cost 8 deg of phase margin. Fix: the sinks on VNL again (30u/
  1u, the whole first stage scaled), mirror loads 1u/0.5u: -0.6 / -3.4 mV in that sample
  (`signoff sim signoff/stil.toml model --corner tt --samples 3`); mode_blk 0.34 / 0.20 /
  0.56 LSB at tt / ss_cold / ff_hot, most of it the offset's shift, within the 1 LSB row.
  The 2.8 mV that remains between the modes in that sample is not judged by a row.
- **Low power's offset refused by the model bench at one sample.** What failed: the CI run of
  b05f871, model bench, tt sample 6: "follower (lp) misses its input by 6.6 mV" (limit 5 mV,
  'not following'), so model_gap had no value. Cause: mismatch of the folding sinks (30u/1u,
  gm_n/gm1 = 1.4-1.5 in both modes), the input pair and the mirror loads (1u/0.5u); the
  fast and low-power copies of that deck draw apart, and the low-power copy's draws at
  sample 6 add up. Sensitivity, one group at a time at four times its area and the same
  W/L (`signoff sim` of a scratch configuration holding benches/model/follower_dc.sp alone,
  tt, the model bench's ten samples, 2026-12-26; worst low-power copy): sinks 5.1 mV (their
  diode at the same length; without it the mirror ratio broke, 36-77 mV in fast mode),
  input pair 5.6, loads 5.9, PMOS cascodes and output PMOS 6.6. Fix: sinks 60u/2u with
  their diode 40u/2u, loads 2u/1u: worst 1.4 / 4.3 mV (fast / low power copy). Adding the
  pair at 60u/0.75u gave 3.7 mV and was not kept, for the input's capacitance on SEL. Phase
  margin 61.1-63.0 deg fast (64.4-65.9 before), mode_blk 0.32 / 0.19 / 0.50 LSB, noise
  0.216 / 0.234 LSB (`signoff sim benches/block/follower.toml pm idd fdc fop mode_blk
  --corner tt,ss_cold,ff_hot`, `signoff sim benches/block/noise.toml noise --corner tt`).
  Whole DAC (`signoff sim signoff/stil.toml step_fast wake wake_lp --corner ss_cold` and
  `signoff sim signoff/stil.toml model --corner tt --samples 10`, extracted ladder,
  2026-12-26): wake 222.0 ns and wake_lp 225.8 ns at ss_cold (232.0 / 236.3 in the CI run),
  the wake after a 1 ns sleep 47.0 ns (31.5), step_fast 99.5 ns (104.3); model_gap 0.0105
  LSB.
- **The whole DAC's power-down operating point failed at ss_cold.** What failed: wake and wake_lp at
  ss_cold, gmin and source stepping both failed, with VBN held in power-down. With VBN at 0 it
  converged; itl1, gminsteps and srcsteps made it worse. Cause: the operating point's
  marginality noted above; not isolated further. Fix: the front end's rshunt 100 Gohm in place of
  1 Tohm (benches/inc/dac_frontend.sp); it adds at most 13 pA a node, ipd at ff_hot 0.725 uA
  against 0.713 uA with 1 Tohm (`signoff sim signoff/stil.toml ipd --corner ff_hot`).

## 7. Model (model/, command bench model)

Figures are from `signoff sim signoff/stil.toml model --corner tt` runs of 2026-12-25 on the
extracted ladder (docs/blocks/model.md).

- **Vectors for the resistors' readout could not be indexed.** What failed: the first run
  stopped in its sigma deck with ngspice's "When creating a new vector, it cannot be indexed."
  Cause: `let const.rc_r = vector(128)` after `op` does not create a vector in the const plot,
  so `let const.rc_r[0] = ...` had nothing to index. Fix: `setplot const` before creating and
  filling the vector (the readout after the DAC's transient does the same); in the decoder
  deck the vectors are created before the first analysis, while const is the current plot.
- **The spot check's deck grew when the model's state was added.** What failed: `make
  check-generated` found benches/block/lin_op.sp with 105 operating points in place of 84.
  Cause: tools/gen_lin.py's SPOT_STATES took every entry of DECKS, and the model's deck is a
  third entry. Fix: SPOT_STATES names lin's and lin_other's states; a test holds it at four.
- **The follower's bend is the gap's largest part.** Seen, not mended: over 10 samples the gap
  is -0.014 to +0.006 LSB (mean -0.0006); in the two largest (samples 3 and 6) the model's
  follower term is 0.011-0.015 LSB. The block run's follower copy draws its own mismatch, so
  its e(V) bends otherwise than the DAC's own follower; the ladder is the same draw in both.
  Reading the DAC follower's own error would need a second whole-DAC run (or a DC sweep of
  SEL in the DAC), about 90 s more a sample; not done, the row's mean is far inside ±0.1.
- **The planted fault's ladder could not be extracted.** What failed: the first fault run
  (`signoff run signoff/stil.toml --only faults`, coarse_area_tenth) gave "stil_ladder can't be
  extracted: the ports T0 and T16 are shorted (that net is the substrate's); ...". Cause: the
  drawing placed each coarse tie's 16 via1 in a row on its pad, 6.5 um long, and the end
  links' 8 via1 across the unit's 4 um: on a 2.4 um coarse pad they landed beyond it, on the
  fine dummies' VSS rail. Fix: cells/stil_ladder_gds.py bounds both via rows by the pads they
  land on (`tie_vias`, and the narrower of the coarse pad and the unit's strip); at the
  product's sizes the drawing is the same polygon for polygon (16 and 8 via1; the tie
  printout unchanged). With the fault the ladder then passed DRC, LVS and extraction
  (`signoff run signoff/stil_ladder.toml --only drc,lvs,pex` on a patched copy).
- **`--only faults` reran the whole clean specification.** What was seen: `signoff run
  signoff/stil.toml --only faults -j 3` started a clean run of every row (lin's 30 runs among
  them, at -j 1) before judging the faults; stopped after 4 minutes. The model's fault was
  checked with a scratch configuration holding only the model bench, the row model_spread and
  the fault (build/fault_model.toml, not committed).

- **model_gap compared the transistors with themselves** (design review E3). What failed: the
  model's INL of each sample was solved from the resistances read back from that same
  whole-DAC run, so inl_gap_lsb (mean 0.0012 LSB over 10 samples in the CI run of c18138b) was
  Kirchhoff's law checked twice, and sigma_c and sigma_f of the block runs fed only the
  model's own Monte Carlo, never set against the transistors. Fix: inl_gap_lsb is now the
  sample's transistor max |INL| minus the model's expected max |INL|, the mean over its
  seeded Monte Carlo (4,000 draws, at most 20,000) drawn from the block runs alone: R_c, R_f,
  sigma_c, sigma_f, the follower's e(V) and the decoder's term, with end strings and source
  resistance of the mean ladder in place of the DAC's readout (model/montecarlo.py,
  `expected_inl`, `gap`). The same-draw difference stays as inl_gap_draw_lsb, and the
  expectation's spread (inl_narrow_mc_sigma_lsb) and the sample's rank among the draws
  (inl_narrow_sim_rank_pct) are printed beside it. Run: `signoff sim signoff/stil.toml model
  --corner tt -j 3 --out build/runs/e3_model`, 2026-12-25 14:55-15:01 UTC (extracted ladder;
  transistors against model): **model_gap met, mean +0.0053 LSB**, -0.024 to +0.029 a sample;
  transistors 0.084 ± 0.021 LSB (mean ± sd of 10) against the model's expected 0.070-0.088
  (spread 0.022-0.029 over its draws); ranks 17-86 %; same draw -0.010 to +0.006 LSB. About
  +0.004 of the gap is the transistors' own systematic without mismatch (nominal run
  build/runs/e3_nominal, 15:03-15:05 UTC: 0.0077 LSB against the model's 0.0040; not traced).
  The row's ±0.1 LSB is wider than the expectation (0.079 LSB): it would pass a model that
  expected no INL; the spread and ranks are what judge the agreement (docs/blocks/model.md).
- **OpenBLAS's threads took seconds on a 262-node solve.** What failed: a first timing of the
  expected-INL Monte Carlo took 6.7 s, 6 s of it two solves of the mean ladder's node
  equations (`np.linalg.solve` and `inv`, 262 nodes), while other runs loaded the shared
  machine. Cause: numpy's OpenBLAS starts a thread for each of the 8 cores and they contend
  with the other runs; one thread does the same solve and inverse in 7 ms. The bench's
  same-draw comparison makes the same two calls (about 3 s in that timing). Fix: model/bench.py sets
  OPENBLAS_NUM_THREADS, OMP_NUM_THREADS and MKL_NUM_THREADS to 1 before numpy loads, as
  ngspice runs on one thread; the Monte Carlo then takes 0.16-0.23 s a run.

## 8. D6: coarse-boundary steps (stil_sel, stil_tgarray; benches boundary, boundary_lp)

Bench: `benches/boundary.sp` (fast mode) and `benches/boundary_lp.sp` (low power), both
written by `tools/gen_boundary.py`, post `benches/post/boundary.py`: one-LSB steps up and
down across 15/16, 127/128 and 239/240, narrow range, whole DAC with its logic and the
extracted ladder (the rest schematic). `glitch_lsb` is OUT's largest excursion outside the
band of the two codes' final values, `t_settle_ns` the last exit of final +/- 0.5 LSB, each
the worst of the six steps. Runs: `signoff sim signoff/stil.toml boundary --corner
tt,ss_cold,ff_hot -j 3 --out build/runs/NAME`, 2026-12-25; attempts 0-2 ran the first form of
the bench, one deck with both modes (figures per mode from the same post script).

- **Before the fix (attempt 0, run b1)**: fast mode glitch 3.54 / 3.81 / 3.41 LSB and
  settling 54.9 / 61.1 / 50.5 ns at tt / ss_cold / ff_hot; low power 2.74 / 2.80 / 2.42 LSB,
  59.3 / 67.9 / 53.7 ns. Worst step 127 -> 128 in fast mode at ss_cold. SEL itself swung up to
  30-39 LSB. A first deck with 2 ns steps (run b0) gave the same within 0.1 LSB.
- **Attempt 1: break before make in the logic alone (run a1)**: each coarse predecode line
  delayed on its selecting edge by four tied nor4/nand4 stages, CS = nor4 of the lines and
  their delayed copies. Glitch rose to 5.26 / 5.95 / 4.92 LSB fast (tt / ss_cold / ff_hot).
  Cause, from probed runs of one 127 -> 128 -> 127 step at ss_cold (a scratch deck on the
  run's netlist): (a) in the 2.5 ns gap SEL floats, and the falling coarse NMOS's channel and
  overlap charge (the 0.5 um PMOS returns little) kicked it to -25 LSB; (b) the whole ladder
  (RBW and every tap alike) jumped by +6 to +8 LSB and decayed with about 15 ns: at a coarse
  boundary the fine code goes 15 <-> 0, so all 16 buses move 15 LSB and give their charge to
  the ladder, whose common mode (about 2-3 pF through the end strings) the follower then
  tracks. Part (b) was there before the fix too (the late OUT peak, 17 ns after the edge).
- **Attempt 2: the decoder too (run a2)**: scratch variants of the 127/128 step at ss_cold,
  fast mode, OUT glitch up / down: coarse PMOS 4 um 3.03 / 2.08; plus two-finger fine NMOS with
  the bus on the middle diffusion 2.38 / 1.62; fine NMOS 3 um 1.62 / 1.60; both 1.18 / 1.34;
  coarse PMOS 6 um 1.52 / 0.95; fine NMOS 2 um 1.01 / 0.84; coarse devices also two-finger with
  the bus in the middle 1.05 / 0.72; a 1.5 um fine PMOS made it worse (1.59 / 1.37), and two
  delay stages in place of four too (1.76 / 1.06: the bus has not settled). First kept: fine
  NMOS 2 um, coarse PMOS 6 um, bus on the middle diffusion, four stages. Whole bench (run a2):
  fast glitch 1.66 / 1.62 / 1.75 LSB, settling 33.2 / 33.2 / 31.0 ns; low power 1.13 / 0.83 /
  1.23 LSB, 25.0 / 29.2 / 20.5 ns (tt / ss_cold / ff_hot). Worst steps 16 -> 15 and 240 -> 239
  in fast mode (1.62 and 1.12 at ss_cold), the 127/128 steps 1.16 / 0.81.
- **func's power-down operating point at ss_cold failed with that decoder** (`signoff sim
  signoff/stil.toml func --corner tt,ss_cold`: tt err_lsb 0.0082, ss_cold "Transient op
  failed, timestep too small" after gmin and source stepping; singular-matrix warnings at an
  rppd's internal node of the extracted ladder). In power-down the ladder, the buses and SEL
  float behind off switches that leak fA at -20 C. An op-only copy of the run's deck: the
  first decoder converges; the new one fails, and so it does with one-finger junctions or a
  3, 4 or 5 um coarse PMOS; it converges with a 0.5 or 1 um coarse PMOS (which loses the
  balance: 127/128 glitch 3.75 / 3.14 LSB at 0.5 um, 3.29 / 2.72 at 1 um), with a 6 um or a
  3 um fine NMOS, and with the front end's rshunt at 1e11 in place of 1e12 (not taken: every
  whole-DAC bench shares it). Kept: fine NMOS 3 um (the rest as above); its power-down
  operating point converges at ss_cold in the op-only deck and in the func run below. This is
  a convergence margin, not a design margin: the floating nodes' operating point is found or
  not by small changes of leakage.
- **Attempt 2 as kept (fine NMOS 3 um; runs a3_ss, a3_tf)**: figures in docs/blocks/decode.md
  ("Code steps across coarse boundaries"); at ss_cold fast glitch 2.03 LSB (16 -> 15; 127 ->
  128 1.65), settling 39.3 ns; low power 1.08 LSB, 36.3 ns.
- **Bench run time**: the one deck with both modes took 85 s a corner before the fix and
  150 s after it (three side by side; 1994 and 2462 time points at tt): each code edge costs
  about 140 time points of the whole DAC, 100 of them in the 20 ns after the edge.
  Fix: one deck a mode (`boundary`, `boundary_lp`), which run side by side.
- **The other benches with the kept fix** (`signoff sim signoff/stil.toml BENCH --corner C`,
  2026-12-25, extracted ladder, the rest schematic; before = the CI run of 77ead7f): func
  err_lsb 0.0063 LSB at ss_cold (run v_func3, 359 s) and 0.0082 at tt (run v_func3tt);
  wake 168.7 / 184.5 / 153.7 ns at tt / ss_cold / ff_hot (170.0 / 192.2 / 154.6 before);
  step_fast 84.5 / 113.2 / 76.0 ns (82.9 / 111.1 / 74.0 before); ipd 0.409 uA at ff_hot (0.385
  before: the coarse PMOS junctions and the 32 delay gates); lin at tt without mismatch
  (`--samples 0`) INL 0.012 / 0.005 LSB and DNL 0.005 / 0.003 LSB wide / narrow. The logic's
  Icarus bench (`make -C syn logic`): 2048 vectors, 0 failures, 0 unknown outputs, RTL and
  gates. Not rerun: step_lp, lin_other, pm, idd, ipd_midrail, the block benches decode and
  decode_dc, the crossings, and lin with mismatch.
- **Attempt 3: a folded fine decode (runs f3, f3lp)**: what attempt 2 left was the charge that
  all 16 buses give the ladder when the fine code wraps 15 <-> 0 at a coarse boundary. The
  fine code is now folded: f = D[3:0] XOR {4{D4}} in the logic (rtl/stil_sel.sv, an a22oi and
  a nor2 a bit, with the power-down stacks of the header's rule), and the decoder's odd buses
  wired alike (tools/gen_tgarray.py: fine select f takes tap T[16s+15-f] on an odd bus). Across
  every coarse boundary the fine select then stays put and only the coarse level switches;
  inside a group the fine select moves by one, as before. The steady-state map from code to
  tap is unchanged (tests/test_tgarray_map.py); lin and the model drive the folded select
  lines from the same map. Whole bench (`signoff sim signoff/stil.toml boundary --corner
  tt,ss_cold,ff_hot -j 3`, 2026-12-25 10:45-10:48 UTC, extracted ladder, the rest schematic):
  fast glitch **0.52 / 0.44 / 0.60 LSB**, settling 15.9 / 14.5 / 15.6 ns; low power **0.42 /
  0.35 / 0.50 LSB**, 19.4 / 21.9 / 18.8 ns at tt / ss_cold / ff_hot. The project's target of
  1 LSB is met in both modes; SEL itself still moves by 15-19 LSB for a few ns in the
  break-before-make gap (sel_glitch_lsb), which the follower does not pass.

## 9. func: time step

The CI run of 2026-12-25 11:05 UTC (commit b845119, with the folded decode) took 385-433 s for
each func run (195 s in the CI run of 77ead7f): the select logic grew by about 380
transistors (break before make, the fold, the EN tree), and func's 7,500 time points cost
about 51 ms each, against lin's 18 ms without the logic. Most holds are settled, and there
the step was held by ngspice's default longest step (tstep, 5 ns) and truncation tolerance
(trtol 7). Tried at tt and ss_cold (`signoff sim signoff/stil.toml func --corner
tt,ss_cold -j 2` on copies of the tree, 2026-12-25 11:45-11:50 UTC, four runs side by side;
extracted ladder, the rest schematic):

| func deck | points (tt) | run time tt / ss_cold (s) | err_lsb tt / ss_cold |
|---|---|---|---|
| as it was (run t_func, five runs side by side) | 7,506 | 387 / 409 | 0.0081 / 0.0062 |
| trtol 20 | 6,343 | 240 / 263 | 0.0081 / 0.0063 |
| trtol 20, longest step 20 ns | 3,310 | 174 / 199 | 0.0083 / 0.0059 |

Kept: trtol 20 and a longest step of 20 ns (tools/gen_func.py); the figure moves by at most
0.0004 LSB, against the row's 0.5. The boundary benches keep the default step, since their
glitch is a fast excursion.

## 10. CI time after the model, the flow and the boundary benches

The first clean-clone CI run with all of them (commit b845119, 2026-12-25 11:05-11:37 UTC)
took about 32 minutes and failed on two items (the model bench voided a sample on a
singular-matrix warning that gmin stepping had resolved; the logic fault's patch no longer
applied after the EN tree). Its spec check took 1693 s: about 12,500 core-seconds on eight
cores, and lin_other (three runs of 350 s, low power, both ranges) started last, at 1325 s,
after every bench of a locked row, and ran alone on three cores for the last 150 s. What
changed for the next run:
- lin_other became lin_lp_wide and lin_lp_narrow, one range each (168-178 s a run at tt,
  `signoff sim`, 2026-12-25 11:40 UTC), so low power's six runs go side by side.
- func's step (previous section): 174-199 s a run instead of 387-409.
- `make test` runs the two configurations side by side.
- The model fault's build remakes only the ladder's drawing and netlist.
- A fine NMOS of 6 um (one finger) instead of 3 um (two) was tried for lin's time: 212 s
  against 210 s for lin at tt (`signoff sim ... lin --corner tt --samples 0`, 11:40 UTC), no
  gain; not kept.

## 11. E2: code steps with skewed bits (stil_sel: the code latch and STB; benches boundary, boundary_lp)

What failed (design review E2): the D6 fix holds only if every code bit switches at once.
With D[3:0] 1 ns ahead of D4, the step 15 -> 16 passes through code 0 for that
nanosecond; the folded fine select swings to tap 0 and back, SEL swings 27 LSB and OUT
2.1 LSB the wrong way. Runs below: a scratch deck of the whole DAC (extracted ladder, the
rest schematic) with twelve one-LSB steps, each up and down with one bit group 1 ns behind
the other: 15/16 (D4 against D[3:0]), 7/8 (D3 against D[2:0]) and 127/128 (D7 against
D[6:0]); narrow range, tt, `signoff sim` on a scratch configuration, 2026-12-25 between
14:55 and 15:05 UTC. Glitch is OUT's excursion outside the two codes' band (as
benches/post/boundary.py measures it), the worst step named.

| design | run | fast worst (step) | low power worst | SEL in the worst step |
|---|---|---|---|---|
| as it was (no latch; the same as STB held at 1 now) | skew0 | 2.10 LSB (15 -> 16, D[3:0] ahead) | 1.65 LSB | 27.2 LSB |
| attempt 1: each fine select through 0.5 um x 85 um rppd (about 44 kohm) into its 16 NMOS gates, a 4 ns low-pass | skew_rc85 | 1.19 LSB (7 -> 8, either order; 15 -> 16 1.17) | 0.91 LSB | 5.1 LSB |
| attempt 1 with 0.5 um x 40 um (about 21 kohm) | skew_rc40 | 1.59 LSB (15 -> 16, D[3:0] ahead) | 1.23 LSB | 24.3 LSB |
| attempt 2, kept: the code latch, strobed (STB low 5 ns before the first bit, high 2 ns after the last) | skew_l1 | 0.53 LSB (127 -> 128; every step equal in both orders) | 0.42 LSB | 16.6 LSB |

In the failing design the in-group carry 7 -> 8 gave 0.81 LSB (D3 behind) and 127 -> 128
0.51 LSB at tt: under the row, but only because the coarse select's four-stage make delay
(about 1 ns at ff_hot) happened to swallow the false coarse code.

- **Attempt 1, slowed fine selects (not kept).** A select that a short-lived code would
  close should never close. An RC on each fine select (in the decoder, FS to the NMOS
  gates) keeps a 1 ns false select under the NMOS threshold and a 1 ns false drop above
  it. It helped the coarse-boundary step (2.10 -> 1.17 LSB) but made every in-group step
  worse: with 4 ns edges both fine TGs of a carry are half on, half off for several ns,
  and SEL drifts by 4-5 LSB for 40 ns (settling 41 ns), 1.2 LSB at OUT. The false coarse
  codes (127 -> 128 through 0 or 255) were not touched by it at all, since the coarse
  selects drive one TG each and would need hundreds of kohm. A break-before-make chain on
  the fine selects as the coarse ones have (the other means the plan names) would need a
  delay longer than the skew on both edges of each of the 16 fine selects, with margin at
  ff_hot: about 12 tied nor4/nand4 stages a select (0.26 ns a stage there), some 400 gates,
  about as many transistors as the whole logic again in every whole-DAC simulation, and a
  break-before-make gap in which all 16 buses float at every fine step; it was not drawn.
- **Attempt 2, a code latch on a strobe (kept).** D enters eight kit latches (dlhr_1),
  transparent while STB is 1, holding while STB is 0, cleared in power-down (RTL header,
  docs/blocks/logic.md). While STB is low, D may change in any order with any skew; when
  STB rises the eight latches open on one net and every bit reaches the decode at once, so
  the step is the one the D6 fix already handles. With STB held at 1 the DAC is as
  before (transparent), which the steps with every bit at once keep covering.
- **The boundary benches** now take fourteen steps a mode: the six of D6 with every bit at
  once and STB at 1, and eight with 1 ns of skew in both orders at the coarse boundary
  15/16 and the carry 7/8, strobed at the datasheet's limits (STB low 1 ns before the
  first bit, high 1 ns after the last; tools/gen_boundary.py). The post script finds the
  steps and the leading bits from the bit traces, refuses a skewed step that was not
  strobed or a step with every bit at once while STB is low, and times settling from the
  step's first edge (STB's fall on a strobed step). Runs (`signoff sim signoff/stil.toml
  boundary boundary_lp --corner C`, extracted ladder, the rest schematic, 2026-12-25;
  tt 15:08-15:11 UTC, run bnd_tt; ss_cold and ff_hot 15:14-15:22 UTC, run e2_corners):

| mode | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| fast | glitch, worst of 14 (LSB) | 0.525 | 0.433 | 0.633 |
| fast | skewed steps' worst (LSB) | 0.525 | 0.433 | 0.633 |
| fast | settling, worst (ns) | 18.7 | 18.0 | 18.6 |
| low power | glitch, worst of 14 (LSB) | 0.415 | 0.343 | 0.505 |
| low power | settling, worst (ns) | 25.2 | 27.6 | 25.6 |

  The skewed steps settle last only because their settling counts from STB's fall, 3 ns
  before the code takes effect (t_h, the skew and t_su); their glitch equals the same
  step's with every bit at once within 0.003 LSB (run bnd_tt's per-step lines).
- **What the latch costs.** Area 1572.9 um2 of logic against 1291.7 (+22 %, synthesis
  statistics). Delay: STB's rise to the last select 4.15 ns at the slow corner (the
  flow's timing run; 0.83 ns of it the strobe's gates and the latch); the code then
  settles as before. Power-down current: ipd 0.610 uA and ipd_midrail 0.607 uA (STB at
  mid-rail as well) at ff_hot (run e2_corners, extracted ladder), against 0.443 uA
  before: one dlhr_1 in its cleared state leaks 19.4 nA at ff_hot (a scratch run of one
  cell, 15:23 UTC; dlhrq_1 14.3 nA but without Q_N, which the fold takes from the same cell
  as Q so that both leave the latch together), eight of them 0.155 uA. Still within the
  row's 1 uA and the plan's 0.8 uA.
- **Bench cost.** 179 and 187 s a run at tt for boundary and boundary_lp (run bnd_tt, two
  side by side while other simulations ran on the machine) against 69-96 s a run in the
  CI run of 1a95149: 17 code changes and 16 strobe edges a deck instead of 8 code changes.
- **The logic bench and the flow with the latch**: docs/blocks/logic.md (8192 vectors and
  six reset cases, 0 failures, 0 unknown outputs; setup slack 1.014 ns, hold 0.270 ns, no
  route violation; the planted predecode swap caught with 4242 failures). The cell
  models' latch needed its `delayed_<PIN>` nets driven once the specify blocks are gone:
  the first run read 8192 failures on the gate netlist. The stock flow's clock-tree step
  stopped on the kept GATE net (ODB-0370); it is given the STB pin's net alone, and the
  sign-off timing propagates the strobe's clock through the kept gates.

## 12. CI time after E2 and E5

The skewed, strobed steps roughly double the boundary benches (179-187 s a run against
69-96 s, design notes E2) and wake_lp adds three runs like wake's; the CI run of c18138b
had left about a minute of the 30. What each run repeats was cut, not rows, corners or
samples:
- **lin's coarse-boundary holds.** lin held each coarse-boundary code 400 ns against 80 ns
  for the others, for a slow return of OUT after the coarse gates switched that the folded
  fine code (D6) has removed: the boundary benches settle a one-LSB coarse step within
  19 ns in fast mode and 28 ns in low power at every corner. The same hold at every code
  (`signoff sim signoff/stil.toml lin --corner tt --samples 0`, 2026-12-25 15:21-15:24 UTC,
  extracted ladder, two runs side by side: run lin_c400 as it was, lin_c80 with the change):
  10,494 time points against 11,454 (-8.4 %), 145 s against 154 s; INL wide 0.01216 LSB in
  both, narrow 0.00772 against 0.00775, DNL wide 0.00449 against 0.00534, narrow 0.00673
  in both; drift 0.0185 LSB in both. Kept (tools/gen_lin.py); the low-power decks' coarse
  holds go from 400 to their 300 ns, and the model's narrow staircase gets the same cut.
  lin's tolerance check with it (`make lin-spot`: 21 codes of both ranges and both modes
  against tight operating points, coarse boundaries among them, extracted ladder,
  2026-12-25 16:05-16:15 UTC): at most 0.0026 LSB at ss_cold and 0.0066 LSB at ff_hot
  (fast mode, narrow range; low power at most 0.0002 LSB), against 0.0033 and 0.0031 LSB
  with the 400 ns holds (design review D4) and the 0.02 LSB that the check allows.
- **lin's edges without their second breakpoint (not kept).** Each select-line edge is a PWL
  with two corners, each a breakpoint; after the one at the edge's end ngspice restarts the
  step at a tenth of the step before it (about 50 ps) and at order 1, and takes four points
  to grow back to the 0.5 ns that the truncation error allows there. Tried on the full lin
  deck (512 codes; runs: ngspice-45 on the deck that `signoff sim signoff/stil.toml lin
  --corner C --samples 0` writes, extracted ladder, the rest schematic, with tools/gen_lin.py
  changed as below, two or three runs side by side, 2026-12-25 16:05-16:47 UTC; times are
  ngspice's transient analysis time; "trial": codes 0-47 as above):
  - Select lines, `code` and `mode` from B-sources `{vdd}*pwl(time, ...)` (the same 1 ns
    edges and levels, through the same 1 kohm; a B-source sets no breakpoint), and a
    bookkeeping PWL with one corner at each code change (the read point and edge start), tt:
    8,473 points against 10,493 but 1,279 rejected steps (the first step after the corner, a
    tenth of the 10 ns before it, spans the edge), 27,613 iterations against 29,378, 144 s
    against 156 s; INL narrow 0.0107 against 0.0077 LSB. A raised-cosine edge cost more
    (trial: 3,363 iterations against 2,987). With the corner also at each edge's end the
    B-sources give the PWL deck's points and figures exactly: they cost nothing themselves.
  - Edges 1-5 ns after that corner (trial): a single 2 ns step spanned a whole edge (trtol
    20 does not catch it); not resolved, discarded.
  - The read point and edge start marked by an XSPICE `square` source on no DAC node, whose
    temporary breakpoints force a point at each edge start and 100 ps later without
    restarting the step (`set xtrtol=20`, code-0 holds 1.52 us so that every edge is on its
    80 ns grid): edges resolved (points 0, 0.1, 0.3, 0.7, 1.14 ns into each at tt), 14 rows a
    hold against 17, but one rejected step a code (two at ss_cold) where a step crosses the
    edge's end corner. Iterations tt -10.0 % (26,458 against 29,386; 116 s against 131 s,
    136 s against 150 s), ff_hot -9.6 % (117 s against 133 s), ss_cold +1.9 % (136 s against
    135 s); lin_lp_narrow tt -5.9 % (110 s against 114 s). INL narrow +0.0014 / +0.0002 /
    +0.0015 LSB (tt / ss_cold / ff_hot), DNL narrow up to +0.0017, range ends within 0.9 uV,
    drift 0.0092 against 0.0086 LSB at ss_cold; against tight operating points
    (`signoff sim benches/block/lin_op.toml lin_op --corner tt`, 16:40-16:43 UTC, and
    benches/post/lin_spot.py) 0.0083 LSB narrow against the PWL deck's 0.0067: about 1 uV of
    noise a code. Not kept: about 6 % of lin over its corners, none at ss_cold, for less
    accuracy and more drift there.
  - ngspice settings: `.options minbreak` does not reach the transient analysis in ngspice-45
    (CKTnewTask does not copy it; no effect even at 50 ns); `maxord` above 2 changes nothing
    (the order is only ever raised from 1 to 2); `newtrunc` needs a build with the
    predictor; OSDI devices have no bypass; trapezoidal integration moved OUT by up to 7 uV
    (trial). lin's decks and tools/gen_lin.py stay as they were.

## F3, F4: code and range held through power-down (stil_sel; benches logic, sel_enfall, ipd)

Runs of 2026-12-25; docs/blocks/logic.md has the figures and commands.

- **Power-down lost the code** (design reviews F3, F4). What failed: the code latches were
  cleared through RESET_B from EN, so a receiver that sleeps between bursts woke the DAC at
  code 0 until its next strobe, and RNG was not latched at all, so the range could change
  apart from the code. Fix: nine kit latches without reset (sg13g2_dlhq_1), RNG the ninth,
  closed while EN is 0, their outputs gated by EN after them so that every decode gate keeps
  its power-down level and off stack.
- **EN's fall against the latches' data.** The latches' data is D & EN and their gate STB &
  EN; with the gate on an EN branch as late as the data's, a fall of EN with STB high would
  store code 0. Fix: the strobe's gate from the first EN buffer and the data path behind a
  delay cell. On the transistors (bench sel_enfall) the gate leads by 0.32-0.43 ns over the
  corners; with the gate moved onto the data's branch it trails by 0.21 ns at tt and every
  latch stores 0.
- **The logic bench decided races by event order.** With the kit's cell models at zero
  delay, EN and STB changing together left the held code to the simulator's order of
  events: the first run of the new bench read 68 unknown outputs a design at wake, from STB
  set unknown in the same step as EN's fall. Fix: a delay of 0.1 ns on every cell's output
  in the bench's copy of the models, the vectors applied as data, then STB, then EN, and the
  inputs made unknown only after EN has fallen. A gate placed behind the data is then caught
  (386 failures a design).
- **Power-down current now depends on the held code.** Code 255 with RNG 1 draws 0.655 uA
  and code 0 with RNG 0 0.639 uA at ff_hot (whole DAC, extracted ladder), so ipd and
  ipd_midrail load code 255 and RNG 1 before EN falls; both stay under the 1 uA limit.

## F4: range change in the boundary benches (benches boundary, boundary_lp)

What failed (design review F4): RNG reached the reference switches directly while the code
waited for STB, so a range change with a code change moved OUT to the new range at the old
code until the strobe. The benches now step wide 146 to narrow 128 and back (0.5 LSB apart),
RNG and D 1 ns apart, strobed. Runs: `signoff sim signoff/stil.toml boundary --corner tt`
and the same for boundary_lp, extracted ladder, the rest schematic, 2026-12-25; before the
latch on RNG, runs bench_boundary_tt_after2 and bench_boundary_lp_tt_after2; with it (the
nine latches of the select logic), runs bench_boundary_tt_merged and
bench_boundary_lp_tt_merged (folders under build/signoff/).

| step | RNG direct, fast | RNG direct, low power | RNG latched, fast | RNG latched, low power |
|---|---|---|---|---|
| wide 146 -> narrow 128, RNG first | 2.51 LSB, 29.0 ns | 2.16 LSB, 25.1 ns | 0.51 LSB, 14.5 ns | 0.40 LSB, 15.2 ns |
| narrow 128 -> wide 146, D first | 5.16 LSB, 37.3 ns | 4.07 LSB, 34.9 ns | 5.23 LSB, 39.1 ns | 4.14 LSB, 36.2 ns |

The latch fixes the step into the narrow range. The step into the wide range still fails the
rows boundary_glitch_fast and boundary_glitch_lp (1 LSB): with RNG latched it is no longer
the order of RNG and D. SEL drops 14.6 LSB for about 4 ns after the strobe, while the
reference switches hand the ladder from RTN to RTW and RBW, and OUT follows it down to
-5.4 LSB at 16 ns and returns with about 10 ns. Its fix lies in the reference switches or
the ladder's ends, not in the benches.

Attempts on the step into the wide range, boundary at tt (fast / low power, OUT's glitch),
`signoff sim signoff/stil.toml boundary boundary_lp --corner tt`, 2026-12-25, after the
follower at one output current:
1. make before break on the range switches (ENW no longer waits for ENN's fall): 4.43 /
   2.28 LSB. The dip's cause was mostly elsewhere: the bottom switch moves T0 by 100 mV at
   once while the wide top string (10 kohm) recharges the taps in about 20 ns, and a coarse
   select made at 3.6 ns showed SEL tap 146 at 287 mV against its 298.4 mV.
2. plus 64 slow stages that hold every coarse select open for about 25 ns after a change to
   wide: 3.08 / 1.87 LSB. SEL then floated at 296 mV, 2.5 mV below its level, kicked by the
   old coarse TG's opening, and OUT followed it in the 25 ns.
3. the coarse TG's PMOS wider for charge balance, fast mode: 9 um 6.53 LSB, 12 um 13.7 LSB
   (over-compensated), 6.5 um 1.31 LSB, 7 um 0.68 LSB. 7 um is kept.

## F5: digits in the decks' traces

What failed (design review F5): with `option numdgt=7` a trace prints time to seven digits,
so two time points less than 1 ps apart late in a run print alike, and a post script that
needs time to increase refuses the trace (boundary at ss, 1.26 V, 85 C gave no figure).
Every deck that writes a trace, and every generator that writes a deck, now sets
`option numdgt=12`, and benches/post/common.py refuses a time column that does not increase
in every post script, not only in boundary's. At that crossing (`signoff sim
signoff/stil.toml boundary --corner ss_cold --at vdd=1.26 --at temp=85`, ss with the
passives' worst case, extracted ladder, run bench_boundary_f5, 2026-12-25) boundary now
gives its figures: glitch 5.09 LSB from the step into the wide range (F4 above), 0.67 LSB
from the step back, the one-LSB steps at most 0.63 LSB, settling at most 47.7 ns.

## F1, F3: wake after sleeps (benches wake, wake_lp)

What failed (design reviews F1, F3): the wake benches woke only from the DC operating point
of power-down with STB at 1, and power-down cleared the code. The select logic now keeps
the code and the range through power-down, and each wake deck runs one transient a code
(0 and 255): the DC start in power-down with the held code set on the latches' storage
nodes, then sleeps of 1, 20 and 500 ns, the code strobed before each sleep and D and RNG at
its complement and the wide range while asleep, STB low through every wake. Every wake
ended on the held code's tap. Runs: `signoff sim signoff/stil.toml wake --corner C` and the
same for wake_lp, extracted ladder, the rest schematic, 2026-12-25, with the select logic
that keeps its code; folders under build/signoff/. Worst code of each case, in ns:

| bench, corner (run) | DC start | after 1 ns | after 20 ns | after 500 ns | worst | row |
|---|---|---|---|---|---|---|
| wake, tt (bench_wake_tt_s2) | 166.1 | 126.5 | 116.3 | 165.6 | 166.1 | 400, met |
| wake, ss_cold (bench_wake_ss_cold_after) | 169.1 | 131.7 | 110.7 | 175.9 | 175.9 | 400, met |
| wake_lp, tt (bench_wake_lp_tt_final) | 310.8 | 357.7 | 350.1 | 355.8 | 357.7 | 400, met |
| wake_lp, ss_cold (bench_wake_lp_ss_cold_after) | 345.0 | 374.4 | 371.0 | 417.8 | 417.8 | 400, missed |

Low power still depends on the sleep: after 1 and 20 ns OUT overshoots by 12-27 mV (15-34
LSB) at tt and ss_cold before it settles (fast mode by up to 14 mV after the 1 ns sleep), and after 500 ns at ss_cold code 255 was still 0.28 LSB below its
level at the end of its 480 ns window. The post script now refuses such a trace (every case
of a code must end within a quarter LSB of the others), so wake_lp gives no figure at
ss_cold; the 417.8 ns above is the figure of the same run before that check. The fix
belongs to the follower and bias (F2), not to the benches.

Cost: the four cases take about 2,000 time points a code against about 520 for the one
wake before, and their points are the costly ones (the wakes and the strobes, about 25
points at each breakpoint). Edges that coincide were merged into shared breakpoints (D and
RNG return as EN falls). A longest time step of 5 ns in place of 2 ns (a copy of the tt deck
run by ngspice-45) cut the points by 20 % but the time by 3 % and moved a wake by 1.5 ns,
and ngspice's default reltol (1e-3 for 1e-4) took 74 s against 267 s but left a 1 ns wake
unsettled at the end of its window: neither was kept.

## F6: the cost of the changed benches

Each pair below ran side by side, before and after, as ngspice-45 on the deck and netlist
that `signoff sim signoff/stil.toml BENCH --corner C` had written (extracted ladder, the rest
schematic), one thread each, 2026-12-25 21:55-22:35 UTC; "before" is the deck of commit
44c43f2 with its select logic, "after" this branch's deck with the select logic that keeps
its code. wake_lp at tt was timed on `signoff sim` runs alone (bench_wake_lp_tt_before and
bench_wake_lp_tt_final, each beside one other simulation).

| bench | corner | before (s) | after (s) | time points a code or run, before / after |
|---|---|---|---|---|
| boundary | tt | 189 | 219 | 3,037 / 3,368 |
| boundary_lp | tt | 184 | 208 | |
| wake | tt | 114 | 261 | about 520 / 2,000 a code, three codes / two |
| wake | ss_cold | 153 | 269 | |
| wake_lp | tt | 91 | 287 | |
| wake_lp | ss_cold | 158 | 316 | |

The boundary benches lost the unskewed 15/16 pair and gained the two range steps with no
jump between them; they cost about 12 % more, the range steps' reference switches and the
select logic's nine latches included. The wake benches cost about twice as much: four
wakes and three strobes a code in place of one wake, in fewer codes.

### The mode bench and the boundary benches cut (2026-12-26)

The CI run of b05f871 took 15,848 processor seconds for `make test` against 10,000. One lin
run alone (`signoff sim signoff/stil.toml lin --corner tt`, its tt sample 1 rerun alone by
ngspice-45, 2026-12-26) took 168 s against 218 s a run in that CI run, and the same run at the
commit of 1c98cbf took as long as this commit's with eight side by side (192 s each): lin's
30 runs are about 5,000-6,500 s of the budget whatever the rest does. A wake run with the
select logic (`rusage all`, tt, code 0) took 13 ms an iteration, lin without it 5.3 ms: the
logic's 1,542 transistors, 896 of them the tied nor4 / nand4 delay stages, triple each time
point's cost. Cuts, each of a run's repeats:
- mode without the select logic, as lin (tools/gen_mode.py): the analog part and the wake
  boost, the select lines at the rails through 1 kohm and FAST into the boost as the logic's
  FSTA through 1 kohm with 100 ps edges. `signoff sim signoff/stil.toml mode --corner
  tt,ss_cold,ff_hot -j 3`: 305 processor seconds for the three runs against 1,455 s of run
  time in the CI run; mode_glitch 0.31 / 0.20 / 0.53 LSB at tt / ss_cold / ff_hot against 0.33 /
  0.20 / 0.55 (the CI run, before the follower's larger sinks).
- the boundary benches keep one lead a skewed step, each lead once a boundary: the CI run
  gave both leads of every skewed step the same glitch to 0.003 LSB and the same settling to
  1 ns, at every corner in both modes, since the latched code hides the lead. Ten steps a
  mode against fourteen, 2,050 / 3,150 ns against 2,650 / 3,950 ns.
- the range blanking's delay out of the logic into stil_blank (cells/stil_blank.spice): std
  cells give no longer delay a transistor (dlygate4sd3_1 0.34 ns a cell, a tied nor4 / nand4
  pair 0.62 ns, eight transistors each; ngspice at tt), so the 64 stages became an RC on
  rppd (about 49 kohm into 0.47 pF) with a long-channel sense inverter and regeneration, 14
  transistors against 512. Its delay, from a scratch bench of the cell alone through 1 kohm
  at the three corners: 25.1 / 28.7 / 21.5 ns at tt / ss_cold / ff_hot on N's fall, 1.0-2.2
  ns on its rise, against about 24 / 33 / 23 ns of the stages. The logic keeps the narrow
  flag and blank_n; NRW leaves it and NRWD returns. Runs (`signoff sim signoff/stil.toml
  BENCH --corner C`, extracted ladder, the rest schematic, 2026-12-26): logic bench 0
  failures, 0 unknown outputs; flow setup / hold slack 1.02 / 0.30 ns; boundary and
  boundary_lp at tt / ss_cold / ff_hot in 17 processor minutes for the six (about 171 s a
  run, 280 s with the stages beside other runs); range_glitch_fast 0.68 / 1.51 / 1.23 LSB
  (1.70 at ss_cold before), range_glitch_lp 0.42 / 0.81 / 0.55 LSB (1.04 at ss_cold before,
  now within its 1 LSB); boundary_glitch_fast 0.98 LSB at ff_hot (0.99 before); ipd 0.802 uA
  at ff_hot (0.837); sel_enfall margin 0.358 ns at tt; func 0.17 / 0.12 / 0.33 LSB; wake
  180.5 ns and wake_lp 188.0 ns at tt.
Result, the CI run of d8802de (docs/runtime.md): `make test` 1,514 s and 11,100 processor
seconds against 2,661 s and 15,848 s; still 11 % over the 10,000 s. lin's 30 runs took 4,577
s of it. Each time point costs about as many PSP evaluations as the deck has transistors
(4.7 us each against 0.65 us for an rppd, ngspice-45, 400 of each in a transient): lin 604,
the decks with the logic 1,634, and what lin's tolerances allow was cut before (section 2).


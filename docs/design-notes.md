# Design notes: failures met, their causes and fixes

Each entry: what failed, its cause, its fix. Figures are from the schematic unless said;
the runs that made them are named in the entry or in the block's notes (docs/blocks/).

## Whole DAC and benches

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
  drift by more than 0.1 LSB. One run of the final lin
  (below) takes 1172-1271 s with four runs side by side on this machine, against 50 minutes or more
  for the DC sweep; the limits ask for 30 runs, so lin still sets CI's time (docs/runtime.md, R11).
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

## Ladder and reference switches (stil_ladder, stil_refsw)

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

## Decoder, select logic and EN pull-down (stil_tgarray, stil_sel, stil_enpd)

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

## Follower and bias (stil_follower, stil_bias)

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

# Follower and bias: design notes (stil_follower, stil_bias)

All figures below are **schematic** (cells/stil_follower.spice, cells/stil_bias.spice), from
`signoff sim benches/block/follower.toml BENCH --corner C`, no mismatch samples.

## Measured figures

pm bench (benches/pm.sp; loop opened at OUT -> INN with the double-injection probe; INP through
5 kohm of rppd plus 100 fF; OUT into 200 fF cmim plus 20 fF wiring, i.e. the plan's 220 fF):

| corner | pm_fast_deg | pm_lp_deg | fc_fast_mhz | fc_lp_mhz | a0_fast_01_db | a0_fast_045_db | a0_lp_01_db | a0_lp_045_db |
|---|---|---|---|---|---|---|---|---|
| tt | 90.1 | 101.0 | 30.3 | 11.9 | 47.2 | 56.2 | 48.7 | 56.0 |
| ss_cold | 97.0 | 105.2 | 31.2 | 12.3 | 51.2 | 58.2 | 52.7 | 58.2 |
| ff_hot | 85.9 | 96.0 | 26.7 | 10.5 | 39.3 | 48.8 | 40.2 | 46.3 |

Rows pm_fast and pm_lp (>= 55 deg) are met at all three corners; the crossover targets (R4:
>= 15 MHz fast, >= 2.5 MHz low power at >= 60 deg, ss_cold) are met. The loop-gain target
(>= 76 dB, R7/R10) is **not** met: see "Open" below.

idd bench (benches/idd.sp; mean current from the block's own supply over the settled half of each
mode in a transient that starts in power-down, IBIAS's 5 uA included):

| corner | i_fast_ua | i_lp_ua |
|---|---|---|
| tt | 75.8 | 29.7 |
| ss_cold | 61.7 | 24.4 |
| ff_hot | 88.1 | 34.1 |

Rows idd_fast (<= 400 uA) and idd_lp (<= 100 uA) are met at tt, and the plan's targets (300 / 70 uA)
too.

Outside the benches (the idd deck with its control block replaced, same netlist):
- Power-down current of follower plus bias, ff_hot 1.26 V, EN low: 0.023 uA (budget 0.3 uA).
  At ss_cold: 0.004 nA.
- VBP capacitance estimate: gate load of 8 PMOS units of 5u/0.5u on VBP (bias diode 4, tail 3,
  VBN leg 1) plus drains and wiring, about 0.1 pF; VBN about 0.03 pF (two 5u/1u NMOS gates). Both are
  under 0.2 pF (R3). Bias release at ss_cold: VBP starts at 1.05 V after power-down (it drifts toward
  VDD with no current; nothing pulls it) and comes within 10 mV of its final 0.61 V 9.3 ns after the
  EN edge (5 uA x 9.3 ns / 0.44 V, about 0.1 pF); at ff_hot 6.3 ns. C_VBP x Vsg / I: 0.1 pF x
  0.55 V / 5 uA = 11 ns <= 30 ns.

## Design choices

- Mode scaling lives in stil_bias: the PMOS diode that takes IBIAS is 1 unit in fast mode and 4 units
  in low power, so every mirror on VBP and VBN scales together and the follower has no current
  switches; FAST in the follower only shortens the nulling resistor (Rz about 2.5 kohm fast, 9.9 kohm
  low power, rppd, the low-power part shorted by an NMOS switch; R2).
- VBP feeds only the tail (and the VBN leg); the output stage's PMOS load takes its gate from a local
  diode fed by a VBN sink, so VBP stays near 0.1 pF.
- Input pair n-well tied to its common source; 40u/0.5u pair in weak inversion; at INP = 0.45 V,
  ss_cold, the tail keeps about 0.2 V.
- Power-down: series switches open the tail, the output-stage legs, the VBN leg and the IBIAS path;
  OUT and the first-stage output are held at VSS; no gate net is clamped to a rail.

## Failures met and fixed

- **Wide single-finger devices.** What failed: the output stage carried 2.3 uA instead of about
  13 uA in low power, and the loop's margin sat at 50 deg. Cause: the kit's lv models give nonsense
  for a single finger far wider than 10 um (a 25u/0.5u PMOS carries less than a 10u/0.5u one at the
  same bias; a 25u NMOS twice as much as 5 x 5u). Fix: every wide device drawn as 5 um fingers (ng);
  margins went to 86-105 deg.
- **Self-cascode first-stage load (tried, reverted).** What failed: a composite NMOS load (5u/0.5u on
  2u/2u) raised the loop gain at INP = 0.45 V to 66 dB at ss_cold but the loop lost its gain at
  INP = 0.1 V (tt and ff_hot: gain below 1). Cause: the first-stage output sits at the output NMOS's
  Vgs, 0.15-0.3 V, too low for a stacked load to stay saturated. Fix: back to the simple mirror load.

## Open

- **Loop gain 39-58 dB against the 76 dB target (R7/R10).** Cause: the lv NMOS has an intrinsic gain of
  only 20-50 at any length from 0.5 to 8 um (char at Vds 0.1-0.7 V), and at OUT = 0.1 V and 85 C the
  output NMOS (weak inversion, Vds = 3.3 Ut) has gm/gds near 8-10; the first stage's NMOS mirror
  load sets its gain near 30. A cascoded load cannot sit under the output NMOS's Vgs (0.15 V at
  ff_hot). Routes: a folded-cascode first stage with a PMOS common-source output (its first-stage
  output sits near 0.7 V, room for cascodes; the output's NMOS current sink then has the same
  Vds = 0.1 V limit but the first stage can give 60 dB), or a gain-boosted first stage. The INL cost
  of the present gain is to be read from the lin bench: the follower's error V/T(V) is 0.2-0.9 mV,
  mostly a gain error that endpoint correction removes; its bend near 0.1 V at ff_hot is what counts.
- The fstep bench (follower alone, 0.2 -> 0.4 V step, settling to 0.39 mV at ss_cold) is not
  written yet.
- No mismatch (--samples) run yet; no pm run at the crossings (slow hot, fast cold).

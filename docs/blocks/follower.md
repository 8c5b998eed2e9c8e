# Follower and bias: design notes (stil_follower, stil_bias)

All figures below are **schematic** (cells/stil_follower.spice, cells/stil_bias.spice), from
`signoff sim benches/block/follower.toml BENCH --corner C`, no mismatch samples.

## Topology (second cut)

PMOS-input two-stage Miller amplifier. First stage: folded cascode (40u/0.5u PMOS pair, NMOS folding
sinks, NMOS cascodes, low-voltage PMOS cascode mirror); its high-impedance output X2 sits one PMOS
Vsg below VDD (0.5-0.9 V), where cascodes on both sides have room. Second stage: PMOS common source
(8u/0.5u) into a wide NMOS sink (60u/0.5u, weak inversion) that is the only device at Vds = OUT.
Miller Cc 1.8 pF (cmim) with a nulling resistor switched with FAST (3.3 kohm fast, 13 kohm low
power, rppd, shorted part by a transmission gate). Cascode gates (VBNC, VBPC) come from local
self-cascode replica legs; the large NMOS sink gates hang on a local diode net VNL fed by two VBP
units, so VBP and VBN stay small. stil_bias is unchanged (comment only). Currents, fast: tail 20,
folding sinks 2 x 15, output about 40, local legs 20 uA; low power a quarter.

## Measured figures

All schematic, `signoff sim benches/block/follower.toml BENCH --corner C`, no mismatch samples.

fdc bench (benches/block/fdc.sp; unity feedback OUT -> INN, INP through 5 kohm of rppd from a DC
source swept 0.10-0.45 V; error = V(OUT) - V(source), mV):

| corner | mode | 0.10 V | 0.20 V | 0.30 V | 0.40 V | 0.45 V | max abs | spread |
|---|---|---|---|---|---|---|---|---|
| tt | fast | 0.178 | 0.124 | 0.087 | 0.056 | 0.043 | 0.178 | 0.135 |
| tt | low power | 0.093 | 0.071 | 0.054 | 0.039 | 0.033 | 0.093 | 0.061 |
| ss_cold | fast | 0.151 | 0.122 | 0.100 | 0.084 | 0.079 | 0.151 | 0.072 |
| ss_cold | low power | 0.076 | 0.064 | 0.054 | 0.047 | 0.044 | 0.076 | 0.032 |
| ff_hot | fast | 0.247 | 0.126 | 0.071 | 0.025 | 0.005 | 0.247 | 0.242 |
| ff_hot | low power | 0.132 | 0.083 | 0.056 | 0.032 | 0.021 | 0.132 | 0.110 |

Target |error| <= 0.5 mV (0.3 mV) met at every point. In the narrow range (0.2-0.4 V) the spread is
at most 0.10 mV (ff_hot fast, 0.13 narrow LSB) and mostly a straight line, which endpoint correction
removes. The error grows toward 0.1 V because the output sink leaves saturation there (R7).

pm bench (benches/pm.sp; loop opened at OUT -> INN with the double-injection probe; INP through
5 kohm of rppd plus 100 fF; OUT into 200 fF cmim plus 20 fF wiring):

| corner | pm_fast_deg | pm_lp_deg | fc_fast_mhz | fc_lp_mhz | a0_fast_01_db | a0_fast_045_db | a0_lp_01_db | a0_lp_045_db |
|---|---|---|---|---|---|---|---|---|
| tt | 87.9 | 90.3 | 15.9 | 6.4 | 62.9 | 68.1 | 71.0 | 75.1 |
| ss_cold | 108.5 | 80.1 | 27.1 | 6.1 | 68.5 | 70.9 | 76.2 | 78.3 |
| ff_hot | 81.1 | 92.5 | 14.0 | 6.1 | 55.7 | 66.2 | 64.4 | 72.4 |

Rows pm_fast and pm_lp (>= 55 deg) met at all three corners, with the plan's 60 deg too; crossover
at ss_cold 27.1 MHz fast (target >= 15) and 6.1 MHz low power (target >= 2.5). Loop gain at DC
55.7-78.3 dB: the plan's 76 dB is reached only in low power at ss_cold (see Open).

idd bench (benches/idd.sp; tt, IBIAS's 5 uA included): i_fast_ua = 108.3, i_lp_ua = 35.8. Rows
idd_fast (<= 400) and idd_lp (<= 100) met, and the plan's 300 / 70 uA.

Outside the benches (a copy of the idd deck with EN held low, run with ngspice at ff_hot, 1.26 V):
power-down current of follower plus bias 0.11 uA (budget 0.3 uA), OUT at 37 uV.
VBP now carries 12 units of 5u/0.5u (bias diode 4, VBN leg 1, tail 4, VNL leg 2, VBNC leg 1)
against 8 before: about 0.15 pF by scaling the first cut's 0.1 pF estimate, not measured; VBN carries
the bias diode and one follower unit (about 0.03 pF). The local net VNL carries about 110 um^2 of
NMOS gate (an estimated 1.2 pF) charged by 10 uA at wake: about 30 ns to its 0.27 V, not measured.

## Design choices

- Mode scaling lives in stil_bias: the PMOS diode that takes IBIAS is 1 unit in fast mode and 4 units
  in low power, so every mirror on VBP and VBN, and the local nets fed from them, scale together; FAST
  in the follower only shortens the nulling resistor (R2).
- Systematic offset: the mirror's diode side X1 and the output side X2 sit at the Vsg of PMOS devices
  at the same current density (1u/0.5u at 5 uA, 8u/0.5u at 40 uA), and NMOS cascodes between them and
  the folding nodes divide what is left of the X1/X2 difference by about 25.
- Power-down: series switches open the tail, the local bias legs and the output PMOS's source; OUT is
  held at VSS; VBP and VBN are not pulled to a rail (R3).

## Open

- **Loop gain 55.7-78.3 dB against the 76 dB target (R7/R10).** Worst at OUT = 0.1 V, ff_hot, fast
  (55.7 dB): the output sink at Vds = 3.2 Ut has gm/gds about 9 whatever its size, so the second
  stage gives about 18 dB there, and the first stage about 50 dB (NMOS cascodes of gain 25). The DC
  error stays 0.25 mV worst and its spread 0.24 mV (wide range, ff_hot fast; 0.10 mV over the narrow
  range), mostly a straight line. Routes not yet tried: regulated (gain-boosted) NMOS cascodes, which
  would add about 20 dB to the first stage at the cost of two small loops to stabilise.
- Crossover 14.0 MHz fast at ff_hot and 15.9 at tt (27.1 at ss_cold): the plan's 15 MHz is set at
  ss_cold, but step_fast at ff_hot must be read from the whole DAC.
- Slew from Cc: 20 uA / 1.8 pF = 11 V/us fast, 2.8 V/us low power (estimates, plan >= 10 / >= 2).
- Not run: wake and step in the whole DAC with this cut, mismatch (--samples), the crossings (slow hot,
  fast cold), VBP/VBN and VNL capacitance and release time.

The design failures met on this block are in docs/design-notes.md.

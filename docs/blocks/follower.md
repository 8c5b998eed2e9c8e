# Follower and bias: design notes (stil_follower, stil_bias)

All figures below are **schematic** (cells/stil_follower.spice, cells/stil_bias.spice; nothing of
the follower is drawn or extracted), no mismatch samples. Each table names its command; every run
was made on 2026-12-25 on commit acef15e's cells unless it says otherwise.

## Topology (third cut: power-down hold and noise)

PMOS-input two-stage Miller amplifier. First stage: folded cascode (40u/0.5u PMOS pair, NMOS folding
sinks on a common source switch, NMOS cascodes, low-voltage PMOS cascode mirror); its high-impedance
output X2 sits one PMOS Vsg below VDD (0.5-0.9 V), where cascodes on both sides have room. Second
stage: PMOS common source (8u/0.5u) into a wide NMOS sink (60u/0.5u, weak inversion) that is the
only device at Vds = OUT. Miller Cc 1.8 pF (cmim) with a nulling resistor switched with FAST
(about 5.4 kohm fast, 23 kohm low power, rppd 0.5u x 10u plus 0.5u x 34u, the second shorted by a
transmission gate of 8u halves in fast mode),
and 1.2 pF of cmim on OUT beside the 220 fF load. Cascode gates (VBNC, VBPC) come from local
self-cascode replica legs; the large NMOS sink gates hang on a local diode net VNL fed by two VBP
units, so VBP and VBN stay small. The output sink's gate is VNLO: VNL through 7.5 kohm of rppd
into 2 pF of cmim (corner about 10 MHz). stil_bias is unchanged. Currents, fast: tail 20, folding
sinks 2 x 15, output about 40, local legs 20 uA; low power a quarter.

Power-down (design review D2): every leg's source switch open, OUT held at VSS, X1 and X2 held at
VDD (the output PMOS's gate high, the mirror off), VBNC at VSS and VBPC at VDD (both cascodes off),
the folding sinks' common source open, and VNL held near its operating voltage by a trickle (four
0.15u/20u PMOS in series, on only in power-down, 62-80 nA over the corners) into a replica diode at
1/330 of the main one's W/L; the main diode's drain switch is open. VBP still rests at VDD: the
IBIAS pin, held at 0 V by the chip's sink while asleep, pulls VBP to about 0.39 V within 1 ns of
wake whatever its rest voltage (design-notes: the VBP trickle that was tried and dropped).

## Measured figures

pm (`signoff sim signoff/stil.toml pm --corner C`; loop opened at OUT -> INN with the double-injection
probe; INP through 5 kohm of rppd plus 100 fF; OUT into 200 fF cmim plus 20 fF wiring; IBIAS pin
with the chip's 0.5 pF line):

| corner | pm_fast_deg | pm_lp_deg | fc_fast_mhz | fc_lp_mhz | a0_fast_01_db | a0_fast_045_db | a0_lp_01_db | a0_lp_045_db |
|---|---|---|---|---|---|---|---|---|
| tt | 71.7 | 97.0 | 14.1 | 8.3 | 63.0 | 68.3 | 71.1 | 75.2 |
| ss_cold | 77.3 | 86.8 | 14.7 | 6.9 | 68.6 | 71.0 | 76.3 | 78.3 |
| ff_hot | 76.1 | 102.6 | 13.1 | 7.5 | 55.8 | 66.4 | 64.6 | 72.6 |

Runs of 2026-12-25 08:06-08:10 UTC, schematic follower, with the low-power nulling resistor at
0.5u x 34u. With 0.5u x 19u (runs of the same morning before it) the figures were 71.5 / 78.2
(tt), 74.9 / 65.1 (ss_cold), 76.0 / 84.4 (ff_hot), and the crossing ss_cold_pbcs gave pm_lp
53.5 deg, under the row (docs/crossings.md); with 34u the lowest margin over the locked corners
and the seven crossings is 67.5 deg fast and 74.5 deg low power, both at ss_cold_pbcs. The
low-power zero now lies below the crossover (margins near 100 deg at the fast corners): a slow
doublet that lengthens low-power settling (step_lp 279.5 / 411.9 / 255.9 ns at tt / ss_cold /
ff_hot, runs of 08:06 UTC) and made lin_other's holds 300 ns. Crossover at ss_cold 14.7 MHz fast
(the plan's 15 MHz missed by 0.3 MHz; 27.1 before the output capacitor) and 6.9 MHz low power
(plan >= 2.5). Before this cut (2026-12-24, no IBIAS line, no output capacitor): 87.9 / 90.3,
108.5 / 80.1, 81.1 / 92.5 deg.

Whole-DAC rows on the follower (`signoff sim signoff/stil.toml BENCH --corner C`):

| bench | tt | ss_cold | ff_hot | limit | time per run (s) |
|---|---|---|---|---|---|
| wake t_wake_ns | 170.0 | 192.2 | 154.6 | <= 400 | 40-43 |
| wake v_peak_mv (OUT's highest after EN; code 255's final is about 0.397-0.398 V) | 398.7 | 396.6 | 399.9 | (no row) | same runs |
| wake v_over_mv (worst overshoot above the code's own final) | 1.9 | 0.6 | 2.3 | (no row) | same runs |
| step_fast t_settle_ns | 82.3 | 109.3 | 73.4 | <= 150 | 15-18 |
| step_lp t_settle_ns (Rl 0.5u x 19u; with 34u: 279.5 / 411.9 / 255.9) | 232.1 | 349.2 | 193.3 | <= 1000 | 30-35 |
| idd i_fast_ua / i_lp_ua | 107.6 / 35.6 | | | <= 400 / 100 (tt) | 3 |
| ipd i_pd_ua (whole DAC) | 0.093 | | 0.385 | <= 1 (ff_hot) | 34-38 |
| ipd_midrail i_pd_ua (whole DAC) | | | 0.385 | <= 1 (ff_hot) | 38 |
| func err_lsb | 0.0081 | 0.0063 | 0.0238 | <= 0.5 | 145-164 |
| lin, nominal (`--samples 0`): inl wide / narrow, LSB | 0.024 / 0.006 | 0.014 / 0.019 | 0.039 / 0.011 | <= 0.5 (rows with 10 samples) | 1189-1271 |
| lin, nominal: drift_lsb (the post script refuses > 0.1) | 0.077 | 0.071 | 0.057 | (check) | same runs |

Runs were made two at a time on this machine, except func at tt (164 s), which ran beside a lin run
of 10 mismatch samples started by mistake (8 simulations at once, stopped after 17 minutes). lin's drift comes from the narrow range in fast mode: each one-LSB step overshoots
by about 0.2 LSB and decays with about 15 ns (a one-LSB step, code 24 to 25, from a DC start, in a
scratch copy of the step deck at tt: 141 uV over the final at 32 ns, 21 uV of movement over the
last fifth of 80 ns). The second cut shows the same tail with less overshoot (60 uV, 15 uV over
the last fifth), and the gate filter is not its cause (the same step with the filter shorted is
equal within 3 uV); the larger output capacitor and nulling resistor are the likely cause, not
isolated.

The same benches on the cells before this cut, with the 0.5 pF IBIAS line already in the front end (commit 893b0d1):
t_wake 126.0 / 155.4 / 110.9 ns and v_peak_mv 551.9 / 396.2 / 577.7 (v_over_mv 343.5 / 15.7 /
368.9), ipd 0.408 uA and ipd_midrail 0.402 uA at ff_hot. Wake is 40-45 ns slower now: X2 starts at
VDD, so Cc must be slewed from 1.26 V to its working 0.3 V by the first stage (the old power-down
left it at 0 V, 0.3 V from its working voltage), and the output capacitor slows the last part.

Bias release at ss_cold (a probe run of the wake deck at code 128 alone with the bias nets saved,
ngspice-45 on the netlist that signoff writes, the committed cells, 2026-12-25; that code's t_wake
186.5 ns): within 10 mV of their final values VBP 21 ns after EN (it dips to 0.35 V first, the
IBIAS line's charge), VBN 19 ns, VNL 29 ns, VBNC 26 ns, VNLO 61 ns, X2 135 ns. VNL rests 35 mV above
its working 0.330 V at ss_cold (4.5 mV above at tt): the trickle (62-80 nA) and the replica's 1/330
ratio do not track over the corners, and the filtered VNLO takes its 15 ns time constant a few
times over to come down.

fdc (`signoff sim benches/block/follower.toml fdc --corner C`; unity feedback, INP through 5 kohm of
rppd from a DC source swept 0.10-0.45 V; error = V(OUT) - V(source), mV):

| corner | mode | 0.10 V | 0.20 V | 0.30 V | 0.40 V | 0.45 V | max abs | spread |
|---|---|---|---|---|---|---|---|---|
| tt | fast | 0.157 | 0.106 | 0.070 | 0.039 | 0.026 | 0.157 | 0.131 |
| tt | low power | 0.088 | 0.066 | 0.049 | 0.035 | 0.028 | 0.088 | 0.060 |
| ss_cold | fast | 0.139 | 0.111 | 0.089 | 0.074 | 0.069 | 0.139 | 0.071 |
| ss_cold | low power | 0.073 | 0.061 | 0.052 | 0.044 | 0.042 | 0.073 | 0.031 |
| ff_hot | fast | 0.212 | 0.098 | 0.045 | 0.001 | -0.019 | 0.212 | 0.231 |
| ff_hot | low power | 0.121 | 0.073 | 0.047 | 0.024 | 0.014 | 0.121 | 0.107 |

Within the 0.5 mV target at every point, and a little below the second cut's (0.247 mV worst).

Output noise (docs/blocks/noise.md): 0.217 / 0.227 narrow LSB rms fast / low power at tt (0.216 / 0.207 with the
0.5u x 19u low-power resistor)
(0.183-0.258 over the corners), from 0.478 / 0.409; the plan's 0.15 / 0.1 are still unmet.

## Design choices

- Mode scaling lives in stil_bias: the PMOS diode that takes IBIAS is 1 unit in fast mode and 4 units
  in low power, so every mirror on VBP and VBN, and the local nets fed from them, scale together; FAST
  in the follower only shortens the nulling resistor (R2).
- Systematic offset: the mirror's diode side X1 and the output side X2 sit at the Vsg of PMOS devices
  at the same current density (1u/0.5u at 5 uA, 8u/0.5u at 40 uA), and NMOS cascodes between them and
  the folding nodes divide what is left of the X1/X2 difference by about 25.
- The output sink's gate filter is fast (15 ns) on purpose: a slow one holds whatever VNL does at
  wake, and a drifting sink current shows at OUT through Cc as Cc gm_sink dV/dt / (gm1 gm2), about
  2 mV with a 53 ns filter. The VNL hold keeps the filter's capacitor charged while asleep.
- The output capacitor trades crossover (27 -> 14 MHz at ss_cold, fast) for output noise; the
  nulling resistor grew with it to keep the zero near the lower output pole.

## Open

- **Output noise 0.217 / 0.227 LSB rms at tt against 0.15 / 0.1** (D3, R12): both stages now sit
  near their kT/C floors (design-notes, follower section, with each attempt).
- **Loop gain 55.8-78.3 dB against the 76 dB target (R7/R10).** Worst at OUT = 0.1 V, ff_hot, fast:
  the output sink at Vds = 3.2 Ut has gm/gds about 9 whatever its size. Routes not yet tried:
  regulated (gain-boosted) NMOS cascodes.
- The IBIAS line's charge still pulls VBP down for a few ns at wake (D2); harmless to OUT now, but
  every mirror runs at several times its current for that time.
- Not run with this cut: lin with mismatch samples (the rows' 10 a corner), the crossings
  (docs/crossings.md holds the second cut's figures), mismatch of the follower alone, the VBP, VBN
  and VNL capacitance. lin's drift (0.057-0.077 LSB nominal) is within 25 % of the post script's
  refusal at 0.1.

The design failures met on this block are in docs/design-notes.md.

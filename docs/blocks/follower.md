# Follower, bias and wake boost: design notes (stil_follower, stil_bias, stil_boost)

All figures below are **schematic** (cells/stil_follower.spice, cells/stil_bias.spice,
cells/stil_boost.spice; nothing of these blocks is drawn or extracted; the whole-DAC benches run
them with the extracted ladder), no mismatch samples. Each table names its command; every run was
made on 2026-12-25 on commit acef15e's cells unless it says otherwise.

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
into 2 pF of cmim (corner about 10 MHz). stil_bias is unchanged. Currents: see "Operating point"
below (the unit currents once written here, tail 20, folding sinks 2 x 15, output about 40 uA and
low power a quarter, are not what the circuit carries).

Power-down (design review D2): every leg's source switch open, OUT held at VSS, X1 and X2 held at
VDD (the output PMOS's gate high, the mirror off), VBNC at VSS and VBPC at VDD (both cascodes off),
the folding sinks' common source open, and VNL held near its operating voltage by a trickle (four
0.15u/20u PMOS in series, on only in power-down, 62-80 nA over the corners) into a replica diode at
1/330 of the main one's W/L; the main diode's drain switch is open. VBP still rests at VDD: the
IBIAS pin, held at 0 V by the chip's sink while asleep, pulls VBP to about 0.39 V within 1 ns of
wake whatever its rest voltage (design-notes: the VBP trickle that was tried and dropped).

## Operating point (design review E6)

fop (`signoff sim benches/block/follower.toml fop --corner tt,ss_cold,ff_hot -j 3`, 2026-12-25
16:29 UTC, commit ab5d8da, 2 s a corner): the follower and its bias (with stil_boost between FAST
and both, as in the top level) in unity feedback, INP = 0.3 V through 5 kohm of rppd, OUT into
220 fF, IBIAS from a kit-NMOS mirror sink, a DC operating point; drain currents read from the
devices, fast / low power, uA:

| corner | supply (IBIAS in) | tail | folding sink (each) | cascode branch (each) | VNL leg | VBNC leg | VBPC leg | output stage | gm1 / gm2 (uS) | X1 / X2 (V) | VBP (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 107.6 / 35.6 | 23.8 / 6.9 | 17.5 / 5.1 | 5.6 / 1.66 | 12.2 / 3.5 | 6.0 / 1.75 | 6.4 / 2.3 | 35.5 / 9.5 | 252 / 92, 285 / 131 | 0.580 / 0.607, 0.709 / 0.736 | 0.727, 0.806 |
| ss_cold | 80.1 / 27.3 | 19.9 / 5.9 | 13.9 / 4.1 | 3.9 / 1.11 | 10.4 / 3.1 | 5.1 / 1.5 | 5.0 / 1.8 | 21.1 / 5.4 | 253 / 96, 230 / 102 | 0.508 / 0.548, 0.612 / 0.645 | 0.613, 0.680 |
| ff_hot | 136.4 / 44.3 | 26.9 / 7.6 | 21.0 / 6.1 | 7.6 / 2.32 | 13.7 / 3.9 | 6.7 / 1.9 | 7.7 / 2.8 | 52.5 / 14.5 | 240 / 85, 327 / 156 | 0.664 / 0.678, 0.819 / 0.840 | 0.859, 0.951 |

(gm1 of one input device, fast / low power, then gm2 of the output PMOS; X1 / X2 fast, then low
power; VBP fast, then low power.) The output stage carries 35.5 uA fast and 9.5 uA in low power at
tt, 0.27x; the legs 0.29-0.36x. The design review's 48 / 17 uA came from the idd row less the
legs' unit currents (5 uA a unit fast), but every mirror on VBP carries more than its unit (the
diode's Vsd is the smallest on VBP), so the remainder was too large. X2 sits 27 mV above X1 in
both modes at tt (15-21 mV at ff_hot, 33-40 mV at ss_cold): the mirror loads run at 5.6 uA/um and
the output PMOS at 4.4 uA/um, not at one density; the NMOS cascodes (gain about 25) leave 1-2 mV
of that between the folding nodes, and fdc's error (below) stays within 0.21 mV. X2's slew current
is the folding sink's (17.5 / 5.1 uA at tt): 9.7 / 2.8 V/us on Cc's 1.8 pF; the output sink's,
35.5 / 9.5 uA into 1.42 pF, 25 / 6.7 V/us. The cells' comments carry these figures.

VBP's capacitance (design review R3, E6): the same run drives 1 A of AC into VBP (zero DC) and
reads C = Im(Y)/(2 pi f); the pin carries no IBIAS line there (the line is the chip's):

| corner | fast, 1 / 10 / 100 MHz (pF) | low power, 1 / 10 / 100 MHz (pF) | the same before stil_boost, 1 MHz, fast / low power |
|---|---|---|---|
| tt | 0.288 / 0.276 / 0.231 | 0.279 / 0.268 / 0.221 | 0.216 / 0.208 |
| ss_cold | 0.280 / 0.260 / 0.215 | 0.292 / 0.277 / 0.227 | 0.204 / 0.218 |
| ff_hot | 0.290 / 0.278 / 0.235 | 0.276 / 0.268 / 0.221 | 0.221 / 0.208 |

("Before": the same deck on commit 444d668's stil_bias, without stil_boost, 15:36 UTC.) VBP's own
load is 0.20-0.22 pF, over the plan's 0.2 pF by up to 10 %: the gates of the diode's four units,
the VBN leg, the follower's tail and its two local legs, about 60 um of 0.5u PMOS, with the IBIAS
switch's junctions. stil_boost adds 0.07 pF at 1 MHz, its timer filter's 38 fF cmim and the
mirror's gate behind about 140 kohm, 0.02 pF at 100 MHz. The review's 0.24 pF (inferred from the
0.39 V dip on the 0.5 pF line) is consistent: charge sharing of 0.21 pF at 1.17 V with 0.5 pF at
0 V gives 0.35 V. What R3 asks of the net is its release time, C_VBP x Vsg / I <= 30 ns at
ss_cold: 0.22 pF x 0.55 V / 5 uA = 24 ns, and in the fast-mode wake at ss_cold (code 128, a
scratch rerun of that run's netlist in ngspice with the bias nets saved, 16:05 UTC) VBP is within 10 mV
of its bias 16 ns after EN (21 ns on commit acef15e), VBN 15 ns, VNL 24 ns, VBNC 20 ns, VNLO 56 ns,
X2 133 ns. The review's finding is answered by the measurement rather than by a smaller net.

## Wake boost (stil_boost, design review E5)

A low-power wake (bench wake_lp: narrow, codes 0, 128, 255, FAST low, from the power-down
operating point, EN at 100 ns) took 470.9 / 561.6 / 393.0 ns at tt / ss_cold / ff_hot (commit
444d668, `signoff sim signoff/stil.toml wake_lp --corner C`, 2026-12-25 14:53-14:57 UTC; row 400 ns):
X2, held at VDD while asleep, first comes down and back up on the low-power currents, and OUT then
slews at 2.8 V/us. stil_boost (a leaf cell between the select logic's FAST and the two blocks, in
cells/stil.spice) gives both fast mode, currents and nulling resistor, for a fixed time after each
EN rise, then hands the mode back to FAST. The timer: a 1u/0.5u mirror of VBP, through a 6 ns
filter (a switch that opens in power-down, 0.5u x 250u rppd, 5u x 5u cmim) that keeps out VBP's
dip at wake, charges a 7u x 7u cmim (about 90 fF with its loads) that is held at VSS while EN is
low; a long-channel inverter senses it, and a PMOS from its output back to the capacitor makes
the switch regenerative (the capacitor ends at VDD: no standing current). Its mode logic is two
NAND gates and an inverter: FX = FAST or (EN and the boost running), so that in power-down the
mode nets are FAST, as before. Boost from EN to its end: 24 / 39 / 64 ns at ff_hot / tt / ss_cold
(CT's trip near 0.48-0.51 V; the mirror gives about 2.3 / 1.6 / 1.2 uA, its drain far below the
diode's). OUT has then barely moved (-11 to 49 mV over the codes); the boost's work is X2 and the
bias nets.

Runs on commit ab5d8da, `signoff sim signoff/stil.toml BENCH --corner tt,ss_cold,ff_hot -j 3
--out build/runs/G_BENCH`, 2026-12-25 16:17-16:26 UTC (the same figures as the runs of the same
circuit at 15:50-16:00 UTC); seconds a run with three runs side by side on this machine:

| bench / figure | tt | ss_cold | ff_hot | limit | s a run (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|
| wake_lp t_wake_ns (worst code) | 312.7 (code 0) | 349.3 (code 0) | 263.8 (code 255) | <= 400 (row wake_lp) | 82 / 122 / 76 |
| wake_lp t_wake_0 / 128 / 255 ns | 312.7 / 239.2 / 292.5 | 349.3 / 256.4 / 335.2 | 220.4 / 246.4 / 263.8 | | |
| wake_lp v_peak_mv (v_over_mv) | 397.4 (0.72) | 396.2 (1.38) | 397.8 (0.27) | (no row) | |
| wake t_wake_ns (fast) | 167.9 | 176.9 | 153.4 | <= 400 (wake_fast) | 69 / 116 / 73 |
| wake, commit 444d668 (no boost; 14:54 and 16:03 UTC) | 168.0 | 183.4 | 153.1 | | |
| wake v_peak_mv (v_over_mv) | 398.7 (2.27) | 396.5 (0.53) | 400.2 (2.82) | (no row) | |
| ipd i_pd_ua | | | 0.464 (0.443 on 444d668, 16:03 UTC) | <= 1 | 50 |
| idd i_fast_ua / i_lp_ua | 107.6 / 35.6 | | | <= 400 / 100 | 2 |
| pm pm_fast / pm_lp deg | 71.7 / 97.0 | 77.3 / 86.8 | 76.1 / 102.6 | >= 55 | 2 |
| step_lp t_settle_ns | 281.1 | 414.7 | 257.2 | <= 1000 | 50 / 56 / 46 |
| func err_lsb | 0.0083 | 0.0059 | 0.0242 | <= 0.5 | 157 (tt); 167 / 192 / 169 at 15:57-16:00 UTC |

The pm, idd and step_lp figures equal the datasheet's (c18138b): stil_bias and stil_follower are
unchanged in circuit, and the boost is over before step_lp's and func's first steps. In the boost
the DAC is in fast mode, which pm_fast covers; the boost of the first cut (bias currents alone,
the follower's nulling resistor on FAST) left a state of fast currents and the low-power resistor,
measured by `signoff sim benches/block/follower.toml pm_boost --corner tt,ss_cold,ff_hot -j 3`
(16:29 UTC, 4 s in all): phase margin 19.3 / 24.4 / 19.0 deg, crossover 73.8 / 60.5 / 77.5 MHz
(the low-power copies in the same deck give pm's 97.0 / 86.8 / 102.6 deg). That is why the boost
switches the mode nets and not the bias alone (docs/design-notes.md).

Sizing (scratch reruns of the wake_lp netlist with the capacitor changed, worst code at ff_hot /
tt / ss_cold): CT 6.5u 277 / 309 / 354 ns, 7u 264 / 313 / 349 ns, 7.5u 278 / 325 / 358 ns (the
last is `signoff sim` at 15:43-15:45 UTC, the others ngspice reruns of its netlist, 15:46-15:48 UTC). A longer boost leaves code 0 (the shortest travel) to
overshoot when the output stage's current drops; a shorter one leaves code 255 to slew in low
power. With the boost held until the fast wake is done (CT 20u: boost 220 / 294 ns at tt /
ss_cold) the drop to low power throws OUT up by 18-28 mV and t_wake is 539 / 614 ns.

## Measured figures (third cut, commit acef15e)

The wake, ipd, idd, pm, step_lp and func figures with the wake boost are in "Wake boost" above;
pm, idd and step_lp are unchanged by it.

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
  in low power, so every mirror on VBP and VBN, and the local nets fed from them, scale together
  (low power 0.27-0.36x of fast, not a quarter: the mirrors' Vsd exceeds the diode's); FAST in the
  follower only shortens the nulling resistor (R2). Both get FAST through stil_boost, so a wake
  boost switches currents and resistor together.
- Systematic offset: the mirror's diode side X1 and the output side X2 sit at the Vsg of PMOS devices
  at nearly the same current density (1u/0.5u at 5.6 uA/um, 8u/0.5u at 4.4 uA/um at tt: X2 is
  15-40 mV above X1 over the corners), and NMOS cascodes between them and the folding nodes divide
  the X1/X2 difference by about 25.
- The wake boost ends early (24-64 ns after EN), while OUT has barely moved: the drop from fast to
  low power costs an 18-28 mV kick at OUT if it comes once OUT has settled, and about 300 ns to
  recover; ended early, that drop falls inside the low-power slew.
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
  every mirror runs at several times its current for that time. stil_boost's timer filters it out;
  its boost still spans 24-64 ns over the corners, mostly from its mirror's current (1.2-2.3 uA).
- wake_lp keeps 51 ns of margin at ss_cold (349.3 ns, code 0); the boost's length is a compromise
  between codes 0 and 255 (see Sizing above), and mismatch, the crossings and other IBIAS line
  loads were not run on it.
- Not run with this cut: lin with mismatch samples (the rows' 10 a corner), the crossings
  (docs/crossings.md holds the second cut's figures), mismatch of the follower alone, the VBN and
  VNL capacitance, the noise run with stil_boost on VBP (behind its 140 kohm filter). lin's drift
  (0.057-0.077 LSB nominal) is within 25 % of the post script's refusal at 0.1.

The design failures met on this block are in docs/design-notes.md.

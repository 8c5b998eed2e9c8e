# Follower, bias and wake boost (stil_follower, stil_bias, stil_boost)

## 1. Design

The follower is a two-stage Miller amplifier in unity feedback. The first stage is a folded
cascode with a PMOS input pair, NMOS folding sinks and cascodes, and a low-voltage PMOS
cascode mirror. The second stage is a PMOS common source into an NMOS sink, compensated by
Cc (1.8 pF) with a nulling resistor Rz, with 1.2 pF on OUT for noise.

FAST scales only the first stage. The output stage carries one current in both modes, so
the output PMOS's gate X2 and OUT stay where they are when the mode changes. The bias has
two nets for this purpose:

- VBN, fixed: a reference diode on IBIAS feeds one NMOS diode. The output sink, the fixed
  part of the folding sinks and both cascode bias legs hang on it. The follower takes it
  through 7.5 kohm into 2 pF (VNLO), so the bias chain's noise reaches those devices only
  below 10 MHz.
- VBP, scaled: a VBN leg into one PMOS diode unit (fast) or four (low power). The tail (four
  units) and the scaled sink net VNL (two units into a diode) hang on it.

Each folding sink is two devices. The scaled part on VNL carries half the tail. The fixed
part on VNLO carries the cascode branch's current, which is therefore nearly the same in
both modes (table 1). The NMOS cascode gate VBNC comes from a composite copy of the VBPC
leg, so it is fixed too. With the branch currents fixed, the mirror's diode node X1 does
not move when the mode changes, and the mode shifts OUT by at most 0.04 LSB at tt (bench
`mode`, table 3).

The bias's diode switch is driven by stil_boost's FX. FX follows the mode through about
1 Mohm of rhigh into 1.1 pF, so the switch passes its threshold over about 50 ns. A
stepped switch moved the first stage's currents within a few ns, and OUT moved by 4 LSB.

## 2. Operating point

Table 1 gives the currents of the follower and bias at INP = 0.3 V from the block bench
`fop` (`signoff sim benches/block/follower.toml fop --corner tt,ss_cold,ff_hot`, schematic,
2026-12-25).

| quantity | tt fast | tt low power | ss_cold fast | ff_hot fast |
|---|---|---|---|---|
| supply current, IBIAS included (uA) | 108.7 | 81.3 | 84.5 | 133.5 |
| tail (uA) | 27.0 | 8.0 | 20.3 | 33.7 |
| scaled folding sink, each (uA) | 13.1 | 4.1 | 9.3 | 17.4 |
| fixed folding sink, each (uA) | 3.1 | 3.1 | 2.4 | 4.0 |
| cascode branch, each (uA) | 2.8 | 3.2 | 1.5 | 4.5 |
| output stage (uA) | 37.2 | 37.2 | 30.5 | 43.6 |
| gm of one input device (uS) | 276 | | 256 | 284 |
| gm of the output PMOS (uS) | 292 | | 283 | 295 |

The branch current is the difference of the fixed sink and the scaled sink's error against
half the tail. It is lowest at ss_cold in fast mode (1.5 uA), where the scaled sink falls
short of half the tail by 0.9 uA.

## 3. Loop and DC error

Table 2 gives the loop figures from `pm`, `idd` and `fdc` (`signoff sim
benches/block/follower.toml pm idd fdc --corner tt,ss_cold,ff_hot`, schematic, 2026-12-25).
The DC error is OUT - INP in unity feedback at INP = 0.1-0.45 V.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin, fast / low power (deg) | 64.6 / 77.4 | 64.9 / 77.6 | 65.0 / 78.3 |
| crossover, fast / low power (MHz) | 13.6 / 6.3 | 11.6 / 5.7 | 14.2 / 6.1 |
| DC gain at INP = 0.1 V, fast / low power (dB) | 64.2 / 61.7 | 68.3 / 66.0 | 58.2 / 53.0 |
| idd, fast / low power (uA) | 108.7 / 81.3 | 84.5 / 64.5 | 133.5 / 98.0 |
| DC error, largest, fast / low power (mV) | 0.17 / 0.21 | 0.17 / 0.19 | 0.12 / 0.19 |
| DC error spread over INP, fast / low power (mV) | 0.09 / 0.17 | 0.05 / 0.13 | 0.13 / 0.24 |

Rz is one resistor now. Its zero sits near the output pole, which is set by gm2 and the
output node's load, and gm2 no longer changes with the mode.

## 4. Mode change

Table 3 gives OUT's largest excursion after a FAST edge, with INP = 0.3 V through 5 kohm
(`signoff sim benches/block/follower.toml mode_blk --corner tt,ss_cold,ff_hot`,
schematic, 2026-12-25). The whole DAC's bench `mode` holds the rows mode_glitch and
mode_settle. Their figures are in the datasheet, from the CI run.

| corner | FAST 1 to 0 (LSB) | FAST 0 to 1 (LSB) |
|---|---|---|
| tt | 0.096 | 0.081 |
| ss_cold | 0.051 | 0.069 |
| ff_hot | 0.218 | 0.094 |

The first stage's currents reach their new values 1-2.5 us after the edge, while OUT stays
within 0.3 LSB. The same parts gave 32.9 / 32.2 LSB at tt before this design (design
review F2).

## 5. Power-down and wake

In power-down every leg is opened. OUT is clamped to VSS, X1 and X2 to VDD, VBNC to VSS and
VBPC to VDD. VBN and VNL are held near their working values by trickles of 62-80 nA into
small replicas of their diodes, so VNLO and the sinks need no recharge at wake. VNL is held
at its fast-mode value because every wake starts in fast mode.

At EN's rise the boost pulls FX to VDD within a few ns. A low-power wake therefore runs in
fast mode until FX has fallen through the switch's threshold, about 0.5 us after the boost
ends, and OUT has settled by then. EN's rise also lifts VBNC through a 0.15 pF capacitor to
about its working value. The VBNC leg alone took 40 ns at ss_cold to get there.

## 6. Noise

Output noise at tt is 0.210 LSB rms in fast mode and 0.246 LSB in low power (block bench
`noise`, `signoff sim benches/block/noise.toml noise --corner tt`, schematic, 2026-12-25).
The follower contributes 0.192 / 0.223 LSB and the bias 0.069 / 0.096 LSB. The plan's 0.15 /
0.1 LSB is not met (signoff/pending, noise_d3). Low power rose from 0.228 LSB because its
cascode branches now carry the fixed current.

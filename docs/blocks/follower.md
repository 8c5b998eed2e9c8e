# Follower, bias and wake boost (stil_follower, stil_bias, stil_boost)

## 1. Design

The follower is a two-stage Miller amplifier in unity feedback. The first stage is a folded
cascode with a PMOS input pair, NMOS folding sinks and cascodes, and a low-voltage PMOS
cascode mirror. The second stage is a PMOS common source into an NMOS sink, compensated by
Cc (1.8 pF) with a nulling resistor Rz, with 1.2 pF on OUT for noise.

FAST scales only the first stage. The output stage carries one current in both modes, so
the output PMOS's gate X2 and OUT stay where they are when the mode changes. The bias has
two nets for this purpose:

- VBN, fixed: a reference diode on IBIAS feeds one NMOS diode. The output sink and the
  cascode bias legs hang on it. The follower takes it through 7.5 kohm into 2 pF (VNLO), so
  the bias chain's noise reaches the output sink only below 10 MHz.
- VBP, scaled: a VBN leg into one PMOS diode unit (fast) or four (low power). The tail (four
  units) and the folding sinks' net VNL (two units into a diode, mirrored 1.5x) hang on it.

The first stage scales as a whole, tail, sinks and cascode branches together, so that its
mismatch refers to the input alike in both modes. A first cut held the branches at a fixed
current (split sinks on VBN): the mode then moved the offset under mismatch, because gm1 is
three times smaller in low power (7.3 mV between modes in one sample of the model bench).
With the whole first stage scaled the same sample still moves by 2.8 mV (-0.6 mV fast,
-3.4 mV low power): what stays fixed, the output stage and the cascode gates' legs, refers
to the input through the first stage's gain, which the mode changes. The mode rows judge
the change without mismatch. The cascode gates VBNC and VBPC come from fixed legs.

The folding sinks are the largest term of the offset: they run at gm/I near the input
pair's, so gm_n/gm1 = 1.4-1.5 refers their threshold mismatch to the input whole. They are
60u/2u and the mirror loads 2u/1u, four times the area of 30u/1u and 1u/0.5u at the same
W/L. With the smaller devices the model bench's follower check (5 mV) refused low power's
6.6 mV at tt sample 6; with these, the worst of ten samples is 4.3 mV (section 3).

The bias's diode switch is driven by stil_boost's FX. FX follows the mode through about
1 Mohm of rhigh into 1.1 pF, so the switch passes its threshold over about 50 ns. A
stepped switch moved the first stage's currents within a few ns, and OUT moved by 4 LSB.

## 2. Operating point

Table 1 gives the currents of the follower and bias at INP = 0.3 V from the block bench
`fop` (`signoff sim benches/block/follower.toml fop --corner tt`, schematic, 2026-12-26).

| quantity | tt fast | tt low power |
|---|---|---|
| supply current, IBIAS included (uA) | 116.1 | 79.7 |
| tail (uA) | 27.0 | 8.0 |
| folding sink, each (uA) | 19.9 | 6.4 |
| cascode branch, each (uA) | 6.4 | 2.4 |
| output stage (uA) | 37.2 | 37.2 |

## 3. Loop and DC error

Table 2 gives the loop figures from `pm`, `idd` and `fdc` (`signoff sim
benches/block/follower.toml pm idd fdc --corner tt,ss_cold,ff_hot`, schematic, 2026-12-26,
the final circuit).
The DC error is OUT - INP in unity feedback at INP = 0.1-0.45 V.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin, fast / low power (deg) | 61.9 / 74.9 | 63.0 / 74.8 | 61.1 / 77.0 |
| crossover, fast / low power (MHz) | 15.1 / 6.4 | 13.6 / 5.8 | 15.7 / 5.8 |
| DC gain at INP = 0.1 V, fast / low power (dB) | 64.1 / 65.4 | 68.5 / 69.9 | 58.3 / 53.5 |
| idd, fast / low power (uA) | 116.1 / 79.7 | 90.0 / 63.3 | 142.8 / 96.0 |
| DC error, largest, fast / low power (mV) | 0.16 / 0.20 | 0.05 / 0.18 | 0.39 / 0.20 |
| DC error spread over INP, fast / low power (mV) | 0.11 / 0.10 | 0.07 / 0.08 | 0.21 / 0.07 |

Under mismatch the error is mostly offset. The model bench's follower deck
(benches/model/follower_dc.sp, a fast and a low-power copy with their own draws) run alone
at tt with the model bench's ten samples (`signoff sim` of a scratch configuration holding
that deck, 2026-12-26) gives at most 3.0 / 6.6 mV (fast / low power copy) with the earlier
sinks and loads, and 1.4 / 4.3 mV with these; the model bench refuses more than 5 mV.

Rz is one resistor now. Its zero sits near the output pole, which is set by gm2 and the
output node's load, and gm2 no longer changes with the mode.

## 4. Mode change

Table 3 gives OUT's largest excursion from its settled level after a FAST edge, with INP =
0.3 V through 5 kohm (`signoff sim benches/block/follower.toml mode_blk --corner
tt,ss_cold,ff_hot`,
schematic, 2026-12-26). The whole DAC's bench `mode` holds the rows mode_glitch and
mode_settle. Their figures are in the datasheet, from the CI run.

| corner | FAST 1 to 0 (LSB) | FAST 0 to 1 (LSB) |
|---|---|---|
| tt | 0.32 | 0.32 |
| ss_cold | 0.19 | 0.19 |
| ff_hot | 0.50 | 0.50 |

Most of it is the offset's shift between the modes: the cascode branches' current changes
with the mode, and X1 with it.
The first stage's currents reach their new values 1-2.5 us after the edge, while OUT stays
within 0.6 LSB. The same parts gave 32.9 / 32.2 LSB at tt before this design (design
review F2).

## 5. Power-down and wake

In power-down every leg is opened. OUT is clamped to VSS, X1 and X2 to VDD, VBNC to VSS and
VBPC to VDD. VBN and VNL are held near their working values by trickles of 62-80 nA into
small replicas of their diodes, so VNLO and the sinks need no recharge at wake. VNL is held
at its fast-mode value because every wake starts in fast mode.

At EN's rise the boost pulls FX to VDD within a few ns. A low-power wake therefore runs in
fast mode until FX has fallen through the switch's threshold, about 0.5 us after the boost
ends. OUT has settled to its fast-mode level by then, and moves to the low-power level as FX
falls. EN's rise also lifts VBNC through a 0.15 pF capacitor to about its working value.
The VBNC leg alone took 40 ns at ss_cold to get there.

## 6. Noise

Output noise at tt is 0.216 LSB rms in fast mode and 0.234 LSB in low power (block bench
`noise`, `signoff sim benches/block/noise.toml noise --corner tt`, schematic, 2026-12-26,
with the 60u/2u sinks and 2u/1u loads). The follower contributes 0.198 / 0.208 LSB and the
bias 0.068 / 0.100 LSB. The plan's 0.15 / 0.1 LSB is not met (signoff/pending, noise_d3).
With 30u/1u sinks and 1u/0.5u loads it was 0.210 / 0.246 LSB (2026-12-25), and 0.218 /
0.228 LSB before the output stage took one current.

# Notes: output noise (design review R12)

All figures below are **schematic** (the whole DAC, cells/stil.spice with its leaf cells and
the synthesised select logic), from `signoff sim CONFIG noise --corner C` with
benches/block/noise.sp and benches/post/noise.py. Noise is the project's own figure, not a
row. Targets (the plan): <= 0.15 narrow LSB rms in fast mode, <= 0.1 in low power, 1 Hz to
1 GHz, at tt. Narrow LSB = 0.2 V / 256 = 0.78125 mV.

## The bench

- benches/block/noise.sp: the whole DAC at code 128 of the narrow range (the mid-ladder
  tap), EN=1, RNG=1, D7..D0 at DC logic levels through 1 kohm, VREF through 10 ohm, IBIAS
  from the kit-NMOS mirror sink with the chip's 0.5 pF line (kit cparasitic, since
  2026-12-25; v1 and v2 below ran without it), OUT into 200 fF of MIM plus 20 fF of wiring. The front end
  is written in the deck, not included from benches/inc/dac_frontend.sp, because that one
  sets `.options klu` and KLU breaks .noise. One .noise at OUT from 1 Hz to 1 GHz (10
  points a decade, every device's share kept) in fast mode, then FAST at 0 V and one more.
- benches/post/noise.py integrates each device's share of the spectrum and sums it by
  block: **src** = ladder, reference and range switches, transmission-gate decoder and the
  reference's 10 ohm; **fol** = stil_follower; **bias** = stil_bias and the IBIAS sink (the
  bench's mirror stands for the chip's sink, whose noise is real). It refuses a run whose
  shares do not add up to the total, whose integral disagrees with ngspice's, whose OUT is
  not at the code-128 tap, whose low-power current is not below the fast one, or whose
  rppd check failed. Tests: tests/test_noise.py.
- benches/block/noise.toml: the cells as signoff/stil.toml lists them. Run:
  `signoff sim benches/block/noise.toml noise --corner tt` (about 20 s a corner; the two
  rawfiles take 29 MB in the run folder).

## rppd makes thermal noise in .noise (checked in every run)

A lone rppd (w 1 um, l 19 um) carries 1 uA; R is read from the operating point, T from
`temper`, and the density at 10 kHz is compared with sqrt(4kTR):

| corner | R (ohm) | density (nV/sqrt(Hz)) | sqrt(4kTR) (nV/sqrt(Hz)) | ratio |
|---|---|---|---|---|
| tt (300.15 K) | 4951.4 | 9.0611 | 9.059 | 1.0002 |
| ss_cold (253.15 K) | 5404.5 | 8.6944 | 8.693 | 1.0002 |
| ff_hot (358.15 K) | 4508.6 | 9.4446 | 9.444 | 1.0001 |

The kit's rppd (r3_cmc) gives its body and contact-head thermal noise plus a small 1/f
term (at 1 kHz-1 MHz the 1/f share of a 5 kohm rppd is negligible). The v3 runs of 2026-12-25
printed the same R, density and ratio at each corner. In v3 the rppd of the output sink's
gate filter shows its own noise in the device list (44 uV at OUT, fast, tt), as it must.

## Figures

Three follower versions were run; v1 and v2 (below) were both as they stood in the tree at the time; the first
comment line of cells/stil_follower.spice was the same in both:
`* stil_follower: PMOS-input two-stage Miller amplifier, used as a unity follower.`

- **v1** (in the tree until 22:17 on 2026-12-24): first stage a PMOS pair into an NMOS
  mirror, second stage an NMOS common source (100u/0.5u) with a PMOS load mirrored 5:1 from
  a local diode on a VBN leg, Miller cap 24 um x 24 um with a switched rppd nulling
  resistor. Run from a saved copy (build/crossings/snap/stil_follower.spice, netlist body
  equal to the one in the whole-DAC runs of 22:17) because the file in the tree was being
  rewritten when these runs started; stil_bias as in the tree then.
- **v2** (in the tree at 22:28, md5 6d69928e of cells/stil_follower.spice, stil_bias md5
  f28d51d9): the redesign, a folded-cascode first stage and a PMOS common source output
  with an NMOS sink on a local bias net. These are the same files as in the commit
  "Follower: folded-cascode first stage, PMOS output stage, matched mirror drains".

Total at OUT, 1 Hz-1 GHz, uV rms and narrow LSB rms; the blocks' shares in LSB rms (they
add in power):

| version | corner | fast uV | **noise_fast_lsb** | src | fol | bias | lp uV | **noise_lp_lsb** | src | fol | bias |
|---|---|---|---|---|---|---|---|---|---|---|---|
| v1 | tt | 299.8 | **0.384** | 0.050 | 0.344 | 0.161 | 362.3 | **0.464** | 0.038 | 0.401 | 0.229 |
| v1 | ss_cold | 282.0 | 0.361 | 0.050 | 0.328 | 0.143 | 328.0 | 0.420 | 0.038 | 0.368 | 0.199 |
| v1 | ff_hot | 331.7 | 0.425 | 0.052 | 0.377 | 0.187 | 401.2 | 0.513 | 0.038 | 0.439 | 0.263 |
| v2 | tt | 373.3 | **0.478** | 0.042 | 0.404 | 0.252 | 319.2 | **0.409** | 0.032 | 0.374 | 0.162 |
| v2 | ss_cold | 331.6 | 0.424 | 0.050 | 0.382 | 0.177 | 266.7 | 0.341 | 0.030 | 0.314 | 0.130 |
| v2 | ff_hot | 439.0 | 0.562 | 0.045 | 0.462 | 0.316 | 372.5 | 0.477 | 0.034 | 0.438 | 0.185 |

Runs: v1 from build/noise/noise_v1.toml (benches/block/noise.toml with the saved follower),
v2 from benches/block/noise.toml; folders build/noise/v1_CORNER and v2_CORNER.

**v3** (commit acef15e, 2026-12-25; design review D2 and D3): v2 with the power-down hold
(X1/X2 at VDD, cascodes off, VNL held by a trickle, the folding sinks' common source switch),
the output sink's gate filtered (7.5 kohm rppd into 2 pF cmim), 1.2 pF cmim on OUT, the nulling
resistor's fast part 5.4 kohm and its shorting gate 8u; the 0.5 pF IBIAS line in the bench.
`signoff sim benches/block/noise.toml noise --corner C` (23-36 s a corner, two runs side by side):

| version | corner | fast uV | **noise_fast_lsb** | src | fol | bias | lp uV | **noise_lp_lsb** | src | fol | bias |
|---|---|---|---|---|---|---|---|---|---|---|---|
| v3 | tt | 169.1 | **0.216** | 0.041 | 0.206 | 0.051 | 161.8 | **0.207** | 0.030 | 0.202 | 0.037 |
| v3 | ss_cold | 142.9 | 0.183 | 0.039 | 0.174 | 0.040 | 133.6 | 0.171 | 0.029 | 0.166 | 0.026 |
| v3 | ff_hot | 201.5 | 0.258 | 0.044 | 0.245 | 0.067 | 196.3 | 0.251 | 0.031 | 0.245 | 0.047 |
| v3, Rl 0.5u x 34u | tt | 169.4 | **0.217** | 0.042 | 0.206 | 0.051 | 177.5 | **0.227** | 0.034 | 0.223 | 0.030 |
| the same with the code latch and the wake boost | tt | 170.4 | **0.218** | 0.048 | 0.207 | 0.049 | 178.1 | **0.228** | 0.038 | 0.223 | 0.029 |

The last row (2026-12-25 08:06 UTC, same command at tt) is the follower as it stands: the low-power
part of the nulling resistor grew from 0.5u x 19u to 0.5u x 34u for phase margin at the crossing
ss_cold_pbcs (docs/crossings.md), and its own noise raised low power's figure from 0.207 to 0.227 LSB;
ss_cold and ff_hot were not rerun with it. The row below it is the same command at tt on the DAC
with the code latch and the wake boost (design reviews E2, E5; 2026-12-25 16:53-16:55 UTC, run
noise_tt): neither adds a noise source of its own in steady state; ss_cold and ff_hot were
not rerun.

v3 at tt by band (uV rms): fast 35 (1 Hz-1 kHz), 41 (1 kHz-1 MHz), 76 (1-10 MHz), 131 (10-100 MHz),
51 (100 MHz-1 GHz); low power 40, 52, 101, 104, 31. The largest shares at tt, fast: output sink 64
uV, output PMOS 56, Rf 50, the gate filter's rppd 44, input pair 53 + 50, folding sinks 46 + 44,
mirror loads 38 + 37, stil_bias's diode 27. The attempts between v2 and v3, each with its figure,
are in docs/design-notes.md (follower section).

**The ladder and its switches meet their part**: 0.04-0.05 LSB rms in fast mode, 0.03-0.04
in low power, in line with the plan's 0.07 LSB estimate (R12). **No follower meets
the targets**: 0.38 / 0.46 LSB (v1), 0.48 / 0.41 LSB (v2) and 0.216 / 0.207 (v3; 0.217 / 0.227 with the
longer low-power resistor) at tt against 0.15 / 0.1.

Where it comes from (tt, integral of the total by band, uV rms):

| version, mode | 1 Hz-1 kHz | 1 kHz-1 MHz | 1-10 MHz | 10-100 MHz | 100 MHz-1 GHz |
|---|---|---|---|---|---|
| v1 fast | 25 | 32 | 60 | 169 | 237 |
| v1 low power | 26 | 41 | 94 | 271 | 216 |
| v2 fast | 36 | 42 | 79 | 281 | 227 |
| v2 low power | 40 | 52 | 112 | 253 | 146 |

The density at OUT stays near 20-30 nV/sqrt(Hz) up to 100 MHz, far past the loop
crossover (30 / 12 MHz for v1), and falls only at the output pole (gm of the output stage
into 220 fF, some hundreds of MHz). The largest shares are not the input pair but the
output stage and the bias chain that feeds its current source: v1's output load PMOS
(mirrored 5:1 from a local diode, so the diode's and the VBN leg's noise are multiplied),
the nulling resistor (about 2.5 kohm, its noise reaches OUT through Cc above the
crossover), and in stil_bias the VBN leg; v2's output sink on the local net VNL, the
devices that make VNL (its 2:1 VBP mirror and diode), the IBIAS sink and stil_bias's
diode. Noise on a bias gate that drives the output stage's current source goes to OUT as
current into the output impedance, which above the crossover is no longer lowered by the
loop. v3 took that direction (an RC on the sink's gate, bounded by the wake row) and added
capacitance on OUT. What is left in v3 is no longer the bias chain (0.05 LSB) but the two
stages' own devices, each near its kT/C floor: the output stage near kT/C of the 1.4 pF output
node times (1 + gm_sink/gm2 + gm2 Rz) times about 0.7, the first stage near kT/Cc times the
folded cascode's excess factor (its sinks carry 1.5 times the pair's current). For reference,
kT/C of the bare 220 fF load is 137 uV rms, 0.18 LSB, at 27 C.

## Failures met and fixed

- **.noise with a save list stores nothing**: with `save out sel ...` in the control
  block, ngspice stopped with "no data saved for Noise analysis". Cause: the noise
  analysis keeps only saved vectors. Fix: no save list in this deck.
- **ngspice's per-device integrated noise is wrong here**: with the device shares kept
  (the last argument of `noise`), the integrated shares in the noise2 plot came out at up
  to 0.5 V rms beside a total of 0.3 mV (the total itself is right, and the per-device
  spectra add up to the total spectrum at every frequency). Fix: the spectra are written
  to a binary rawfile and integrated in benches/post/noise.py, which checks its own total
  against ngspice's (within 5 %) and the shares against the total (within 2 %).
- **KLU**: the whole-DAC front end sets `.options klu`; the noise deck writes its own
  front end without it.
- **Mode plots**: after `noise` the current plot is the integrated one; the deck names the
  spectra plots (noise3, noise5) and the post script refuses a rawfile that is not a
  1 Hz-1 GHz spectrum.

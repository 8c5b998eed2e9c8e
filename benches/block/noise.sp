STIL noise: output noise of the follower in unity feedback, driven from the real source
* Design review R12: the whole DAC (cells/stil.spice) at code 128 of the narrow range (the
* mid-ladder tap, the highest source resistance), EN=1, RNG=1, logic inputs at DC levels
* through 1 kohm, VREF through 10 ohm, IBIAS from a kit-NMOS mirror sink, OUT into the
* 200 fF slicer (kit MIM) plus 20 fF of wiring. One .noise analysis from 1 Hz to 1 GHz at
* OUT in fast mode, one in low power (FAST through its 1 kohm at 0 V). No KLU: it breaks
* .noise. The front end is written here rather than included from
* benches/inc/dac_frontend.sp for that reason.
* Before them, a check that the kit's rppd makes thermal noise in .noise: a lone rppd
* carries 1 uA (its resistance R from the operating point) and its noise density at 10 kHz
* is compared with sqrt(4 k T R); rppd_noise_ratio must be 1.
* Each mode's noise spectra, every device's share with them, go to noise_MODE.raw (binary
* rawfile); benches/post/noise.py integrates them by block (ladder, switches and decoder;
* follower; bias) and prints the figures in uV rms and narrow LSB. ngspice's own
* per-device integrals are not used: with this many decades they come out wrong (device
* shares of 0.5 V rms beside a total of 0.3 mV), while its spectra and total agree.
.include $ROOT/cells/stil.spice
* rshunt: 1 Tohm from every node to ground, a DC path for nets behind switches that
* leak only fA (its noise current, 0.13 fA/sqrt(Hz), is far below any device's here)
.options rshunt=1e12
Vsup vdd 0 {vdd}
Vref vref_s 0 dc {vref} ac 1
Rref vref_s vref 10
* IBIAS: bench 5 uA reference into a diode-connected NMOS, mirrored 1:1 into the pin
Vbench vbench 0 {vdd}
Iref vbench nref 5u
XMref nref nref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsnk ibias nref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the chip's IBIAS line, 0.5 pF (kit wire estimate), as in benches/inc/dac_frontend.sp
Xibline ibias 0 cparasitic c=0.5p
* logic at DC levels through 1 kohm: EN=1, RNG=1 (narrow), STB=1 (the code latch passes D),
* code 128 (D7=1), FAST set below
Ven_s en_s 0 {vdd}
Vfast_s fast_s 0 {vdd}
Vrng_s rng_s 0 {vdd}
Vstb_s stb_s 0 {vdd}
Vd7_s d7_s 0 {vdd}
Vd6_s d6_s 0 0
Vd5_s d5_s 0 0
Vd4_s d4_s 0 0
Vd3_s d3_s 0 0
Vd2_s d2_s 0 0
Vd1_s d1_s 0 0
Vd0_s d0_s 0 0
Ren en_s en 1k
Rfast fast_s fast 1k
Rrng rng_s rng 1k
Rstb stb_s stb 1k
Rd7 d7_s d7 1k
Rd6 d6_s d6 1k
Rd5 d5_s d5 1k
Rd4 d4_s d4 1k
Rd3 d3_s d3 1k
Rd2 d2_s d2 1k
Rd1 d1_s d1 1k
Rd0 d0_s d0 1k
Xdut vdd 0 vref ibias en fast rng stb d7 d6 d5 d4 d3 d2 d1 d0 out stil
* slicer load: 11.5 um x 11.5 um MIM = 198 fF area + 2 fF fringe; wiring estimate 20 fF
Xcload out 0 cap_cmim w=11.5u l=11.5u
Xwload out 0 cparasitic c=20f
* ---- rppd noise check: a lone 19 um x 1 um rppd (about 5 kohm) carrying 1 uA ----
Irn 0 rn dc 1u ac 1
XRn rn 0 0 rppd w=1u l=19u b=0
* absolute temperature for 4kTR
Btk tk 0 V=temper+273.15
Rtk tk 0 1meg
.control
set num_threads=1
* no save list: with one, .noise stores no spectra ('no data saved for Noise analysis')
set filetype=binary
* ---- rppd check: R from the operating point, density at 10 kHz (white, above 1/f) ----
op
let r_rn = v(rn) / 1u
let t_k = v(tk)
noise v(rn) irn dec 1 1e4 1e5
setplot noise1
let en_meas = onoise_spectrum[0]
let en_theory = sqrt(4 * 1.380649e-23 * op1.t_k * op1.r_rn)
let rppd_noise_ratio = en_meas / en_theory
let rppd_r_ohm = op1.r_rn
let rppd_en_nv = en_meas * 1e9
echo "rppd_r_ohm = $&rppd_r_ohm"
echo "rppd_en_nv = $&rppd_en_nv"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
print rppd_noise_ratio > noise_rppd.txt
* Plots: op1 noise1 noise2 (check), op2 noise3 (spectra) noise4 (integrated) fast, op3 noise5
* noise6 low power; the post script refuses a raw file that is not a 1 Hz-1 GHz spectrum.
* ---- fast mode: operating point (OUT and supply current, for the post's checks), then
* the spectra with every device's share (the last argument), 10 points a decade ----
op
print v(out) i(vsup) > noise_op_fast.txt
noise v(out) vref dec 10 1 1e9 1
setplot noise3
write noise_fast.raw
setplot noise4
print onoise_total > noise_total_fast.txt
* ---- low power ----
alter vfast_s dc=0
op
print v(out) i(vsup) > noise_op_lp.txt
noise v(out) vref dec 10 1 1e9 1
setplot noise5
write noise_lp.raw
setplot noise6
print onoise_total > noise_total_lp.txt
.endc
.end

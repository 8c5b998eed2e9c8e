* stil_boost: wake boost. For a fixed time after EN rises it gives the bias and the follower fast mode
* whatever FAST is, then hands the mode back to FAST (design review E5).
* Ports: EN ENB FAST FASTB VBP FX FXB VDD VSS
*   EN/ENB    1/0 enabled (the select logic's ENA/ENAB)
*   FAST/FASTB  the mode asked for (the select logic's, 1/0 fast)
*   VBP       stil_bias's PMOS gate net: the timer's current is a mirror of it, so it tracks IBIAS
*   FX/FXB    the mode that stil_bias and stil_follower get: FX = FAST or (EN and the boost running)
* Why: a low-power wake took 471 / 562 / 393 ns at tt / ss_cold / ff_hot without the boost (bench
* wake_lp, row 400 ns): the output PMOS's gate X2, held at VDD while asleep, and then OUT slew on
* low-power currents (2.8 V/us through Cc, docs/blocks/follower.md). With the boost the follower is
* in fast mode, currents and nulling resistor both (pm_fast holds there), for 24 / 39 / 64 ns after
* EN at ff_hot / tt / ss_cold, while OUT has barely left 0 V (at most 49 mV) but X2 and the bias
* nets have come down, then in low power.
* Ended later, when the fast wake is near its final value, the drop to low power throws OUT up by
* 18-28 mV (the output stage's current falls to 0.27 of it and X2 must rise by about 0.13 V on the
* low-power first stage), which takes about 300 ns to settle (a trial with the boost ending 220 / 294
* ns after EN at tt / ss_cold: t_wake 539 / 614 ns; docs/design-notes.md). Boosting the currents
* alone, with the low-power nulling resistor, was tried: phase margin 19-24 deg there
* (benches/block/pm_boost.sp).
* The boost follows every EN rise, in fast mode too (where it changes nothing); a change of FAST alone
* does not start it. In power-down CT is held at VSS, the mirror's gate at VDD and FX equals FAST:
* leakage only (ipd 0.464 uA at ff_hot with it, 0.443 uA without, both before the code latch).
* The wire loads below came after the sizing runs: with them wake_lp is 316 / 351 / 261 ns at
* tt / ss_cold / ff_hot (2026-12-25 16:45-16:47 UTC, run boostw, extracted ladder), against 313 / 349 / 263.
* Junction areas: as = ad = w*0.34u, ps = pd = 2*(w+0.34u). Wire loads (cparasitic, estimates):
* FX and FXB run to the bias and the follower, about 40 um each, 8 fF; CT and TG are short
* local nets, 1 fF.
.subckt stil_boost EN ENB FAST FASTB VBP FX FXB VDD VSS

* ---- timer current: a VBP mirror through a filter ----
* The filter keeps out VBP's dip at wake (the IBIAS line's charge: VBP falls to 0.35-0.48 V for
* 2-3 ns, stil_bias's header): without it the dip charged CT by 0.2-0.4 V within 10 ns and set the
* boost (16 / 29 / 55 ns at ff_hot / tt / ss_cold, a trial with an 11u x 11u CT).
* filter switch, 2u/0.13u: open in power-down, so that the held TG does not pull on VBP, whose rest
* stays as it was; on, it adds a few kohm to the rppd
XMrbt VBP ENB TGA VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* filter: 0.5u x 250u rppd (about 135 kohm) into 5u x 5u cmim (about 38 fF) plus the mirror's gate:
* about 6 ns, longer than the dip and short beside the boost; the cap is small so that the filter
* adds little to VBP (0.07 pF at 1 MHz, 0.02 pF at 100 MHz: benches/block/fop.sp)
XRbt TGA TG VSS rppd w=0.5u l=250u b=0
XCbt TG VDD cap_cmim w=5u l=5u
XWtg TG VSS cparasitic c=1f
* TG held at VDD in power-down (gate EN): the mirror is off and CT gets no current while asleep
XMtgh TG EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror, 1u/0.5u: a fifth of stil_bias's diode unit at the same L, 1 uA by the W ratio while the
* diode is 1 unit (fast mode, as during the boost); its drain starts near VSS, far below the diode's,
* so it gives more: CT's slope says about 1.2 / 1.6 / 2.3 uA at ss_cold / tt / ff_hot
XMbt CT TG VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- timing capacitor and its sense ----
* CT: 7u x 7u cmim (about 75 fF) plus the inverter's gates and the junctions, about 90 fF: EN to the
* trip 24 / 39 / 64 ns at ff_hot / tt / ss_cold. Sized from wake_lp runs, worst code at ff_hot / tt /
* ss_cold: 6.5u 277 / 309 / 354 ns, 7u 264 / 313 / 349 ns, 7.5u 278 / 325 / 358 ns; a longer boost
* makes code 0 (the smallest travel) overshoot, a shorter one leaves code 255 to slew in low power
XCt CT VSS cap_cmim w=7u l=7u
XWct CT VSS cparasitic c=1f
* CT's discharge while EN=0; 1u/0.13u so that it overrides the regeneration device below when EN falls
XMbt_rst CT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sense inverter, CT to BST (high while the boost runs): long channel (0.5u/1u) so that CT's ramp
* through its trip (about 0.48 V) draws little crowbar current before the regeneration ends it
XMbi_p BST CT VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbi_n BST CT VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* regeneration (the hysteresis): as BST falls this PMOS pulls CT to VDD, so BST switches at once and
* the inverter ends with its input at a rail (no standing current); 0.5u/0.5u, weaker than XMbt_rst
XMbfb CT BST VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- mode logic ----
* BSTB = NAND(BST, EN): low only while enabled and boosting, so that in power-down FX equals FAST
* and the bias's diode switch sits as it did before the boost (a power-down with that switch held
* open failed its operating point at ss_cold: docs/design-notes.md). Minimum-size gates: each
* drives only gates (the series NMOS at 1u)
XMbb_pa BSTB BST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbb_pb BSTB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbb_na BSTB BST BBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb_nb BBN EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* FX = NAND(FASTB, BSTB) = FAST or boost; it drives the bias's diode switch (4u) and the nulling
* resistor's NMOS (8u): 1u PMOS, 2u series NMOS, edges of a few ns into about 20 fF
XMfx_pa FX FASTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfx_pb FX BSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfx_na FX FASTB FXN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfx_nb FXN BSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* FXB = not FX, into the nulling resistor's PMOS (8u) and the bias's FASTB port (unused there)
XMfxb_p FXB FX VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfxb_n FXB FX VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWfx FX VSS cparasitic c=8f
XWfxb FXB VSS cparasitic c=8f
.ends stil_boost

* STIL bench front end, included by every whole-DAC bench.
* Supplies with ammeters, the reference through 10 ohm, the IBIAS sink as a kit-NMOS
* mirror with the chip's 0.5 pF line, the DAC, and its load: the 200 fF slicer input (kit MIM) plus 20 fF of
* estimated wiring. Logic sources are the including deck's: it drives the nodes
* en_s fast_s rng_s d7_s .. d0_s, which reach the DAC through 1 kohm here.
.include $ROOT/cells/stil.spice
* rshunt: 1 Tohm from every node to ground, so the buses, SEL and the stacks that sit
* behind switches leaking only fA still have a DC path (at most 0.45 pA); KLU for speed.
.options rshunt=1e12 klu
Vsup vdd 0 {vdd}
Vref vref_s 0 {vref}
Rref vref_s vref 10
* IBIAS: a bench reference of 5 uA into a diode-connected NMOS, mirrored 1:1 by a
* second NMOS that sinks the DAC's IBIAS pin. Its own supply keeps it out of the
* DAC's supply current. L = 2 um for output resistance, W = 4 um for Vds,sat ~ 0.15 V.
Vbench vbench 0 {vdd}
Iref vbench nref 5u
XMref nref nref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsnk ibias nref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the chip's IBIAS line from its sink to the DAC's pin: 0.5 pF (kit wire estimate); in
* power-down the sink holds it at 0 V, and at wake its charge comes through the bias diode
Xibline ibias 0 cparasitic c=0.5p
* logic inputs through 1 kohm (the chip's driver)
Ren en_s en 1k
Rfast fast_s fast 1k
Rrng rng_s rng 1k
Rd7 d7_s d7 1k
Rd6 d6_s d6 1k
Rd5 d5_s d5 1k
Rd4 d4_s d4 1k
Rd3 d3_s d3 1k
Rd2 d2_s d2 1k
Rd1 d1_s d1 1k
Rd0 d0_s d0 1k
Xdut vdd 0 vref ibias en fast rng d7 d6 d5 d4 d3 d2 d1 d0 out stil
* slicer load: 11.5 um x 11.5 um MIM = 198 fF area + 2 fF fringe; wiring estimate 20 fF
Xcload out 0 cap_cmim w=11.5u l=11.5u
Xwload out 0 cparasitic c=20f

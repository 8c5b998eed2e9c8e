* STIL bench front end, included by every whole-DAC bench (through benches/inc/dac_top.sp,
* or directly by benches/lin.sp, which drives the select lines itself).
* Supplies with ammeters, the reference through 10 ohm, the IBIAS sink as a kit-NMOS
* mirror with the chip's 0.5 pF line, and the DAC's load: the 200 fF slicer input (kit MIM)
* plus 20 fF of estimated wiring, on the nets vdd vref ibias out that the including deck's
* DAC uses.
* rshunt: 100 Gohm from every node to ground, so the buses, SEL and the stacks that sit
* behind switches leaking only fA still have a DC path; at 1 Tohm the power-down operating
* point failed at ss_cold. At most 13 pA a node; KLU for speed.
.options rshunt=1e11 klu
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
* slicer load: 11.5 um x 11.5 um MIM = 198 fF area + 2 fF fringe; wiring estimate 20 fF
Xcload out 0 cap_cmim w=11.5u l=11.5u
Xwload out 0 cparasitic c=20f

* ============================================================================
* dac_frontend.sp: supplies, reference, IBIAS sink and slicer load
* ============================================================================
* rshunt from every node to ground gives the buses, SEL and the stacks behind switches a DC
* path. At 1 Tohm the power-down operating point failed at ss_cold; 100 Gohm adds at most
* 13 pA a node.
.options rshunt=1e11 klu

* ---- supplies ----
Vsup vdd 0 {vdd}
Vref vref_s 0 {vref}
Rref vref_s vref 10

* ---- IBIAS sink ----
* 5 uA into a kit-NMOS mirror on its own supply, out of the DAC's supply current;
* L = 2 um for output resistance, W = 4 um for Vds,sat about 0.15 V
Vbench vbench 0 {vdd}
Iref vbench nref 5u
XMref nref nref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsnk ibias nref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the chip's IBIAS line, 0.5 pF; held at 0 V in power-down, its charge comes through the
* bias's reference diode at wake
Xibline ibias 0 cparasitic c=0.5p

* ---- slicer load ----
* 11.5u x 11.5u MIM, about 200 fF, and 20 fF of wiring
Xcload out 0 cap_cmim w=11.5u l=11.5u
Xwload out 0 cparasitic c=20f

* ============================================================================
* stil_blank.spice: range blanking delay, slow on its fall only
* ============================================================================
.subckt stil_blank N ND VDD VSS

* ---- input inverter ----
* small: it loads the logic's NRW inverter with about 2 fF and drives only XMp and XMn
XMi_p  NB   N    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi_n  NB   N    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- RC node: up at once, down through R ----
* pull-up: C to VDD over the regeneration device, ND up 1.0-2.2 ns after N
XMp    C    NB   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* R's switch at the rail: off, R carries nothing and C holds VDD; on, a few hundred ohm
XMn    RN   NB   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rppd as the ladder's strings: the delay follows the resistors that set the taps' recharge.
* About 49 kohm into 0.47 pF: N's fall reaches ND 25.1 / 28.7 / 21.5 ns later at tt /
* ss_cold / ff_hot, as the 64 gate stages that it replaces (about 24 / 33 / 23 ns)
XR     C    RN   VSS  rppd w=0.5u l=90u b=0
XC     C    VSS  cap_cmim w=18u l=18u
XWc    C    VSS  cparasitic c=2f

* ---- sense ----
* long channel: little crowbar current while C falls through its threshold
XMs_p  CB   C    VDD  VDD  sg13_lv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs_n  CB   C    VSS  VSS  sg13_lv_nmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* regeneration: takes C to VSS as CB rises, so the sense ends with its input at a rail
XMfb   C    CB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWcb   CB   VSS  cparasitic c=1f

* ---- output ----
* small: ND drives one nand2 input of the logic; the PMOS twice the NMOS for equal edges
XMo_p  ND   CB   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo_n  ND   CB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends stil_blank

* ============================================================================
* stil_boost.spice: wake boost and the mode ramp
* ============================================================================
.subckt stil_boost EN ENB FAST FASTB VBP FX VDD VSS

* ---- timer current: a VBP mirror through a filter ----
* the filter keeps out VBP's dip at wake, which charged CT by 0.2-0.4 V within 10 ns
* filter switch: open in power-down, so the held TG does not pull on VBP
XMrbt    VBP  ENB   TGA  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 135 kohm into 38 fF: about 6 ns, small beside VBP's own load
XRbt     TGA  TG    VSS  rppd w=0.5u l=250u b=0
XCbt     TG   VDD   cap_cmim w=5u l=5u
XWtg     TG   VSS   cparasitic c=1f
* TG at VDD in power-down: the mirror is off while asleep
XMtgh    TG   EN    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror, a fifth of the bias unit: 1.2-2.3 uA into CT over the corners
XMbt     CT   TG    VDD  VDD  sg13_lv_pmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- timing capacitor and its sense ----
* 7u x 7u cmim plus the inverter and junctions, about 90 fF: trip 24-64 ns after EN
XCt      CT   VSS   cap_cmim w=7u l=7u
XWct     CT   VSS   cparasitic c=1f
* CT's discharge while EN=0; overrides the regeneration device when EN falls
XMbt_rst CT   ENB   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sense inverter, long channel: little crowbar current while CT ramps through its trip
XMbi_p   BST  CT    VDD  VDD  sg13_lv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbi_n   BST  CT    VSS  VSS  sg13_lv_nmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* regeneration: pulls CT to VDD as BST falls, so the inverter ends with its input at a rail
XMbfb    CT   BST   VDD  VDD  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- mode logic ----
* BSTB = NAND(BST, EN): low only while enabled and boosting
XMbb_pa  BSTB BST   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbb_pb  BSTB EN    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbb_na  BSTB BST   BBN  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb_nb  BBN  EN    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* FXD = NAND(FASTB, BSTB) = FAST or boost
XMfx_pa  FXD  FASTB VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfx_pb  FXD  BSTB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfx_na  FXD  FASTB FXN  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfx_nb  FXN  BSTB  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWfxd    FXD  VSS   cparasitic c=1f

* ---- mode ramp ----
* The bias's diode switch turns within about 100 mV of its gate, so a step on FX stepped
* the first stage's currents in a few ns and OUT moved 4 LSB. FX follows FXD through
* about 1 Mohm into 1.1 pF (1.1 us), so the switch passes its threshold over about 50 ns
* and the loop keeps OUT in place; the currents reach their new values 1-2.5 us after a
* FAST edge.
XRfx     FXD  FX    VSS  rhigh w=0.5u l=340u b=0
XCfx     FX   VSS   cap_cmim w=27u l=27u
* while the boost runs FX is pulled to VDD in a few ns, so every wake starts in fast mode
* and a low-power wake leaves it slowly, after OUT has settled
XMfxh    FX   BSTB  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWfx     FX   VSS   cparasitic c=8f
.ends stil_boost

* ============================================================================
* stil_bias.spice: bias mirror, scaled and fixed nets
* ============================================================================
.subckt stil_bias IBIAS VBP VBN EN ENB FAST VDD VSS

* ---- reference diode on IBIAS ----
* 5u/0.5u, the follower's unit; it feeds only the VBN leg, so the IBIAS line's charge at
* wake lands here and not on the follower's nets
XMr     VPR  VPR   VDD  VDD  sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
* IBIAS path switch: both halves, VPR sits near 0.6 V
XMib_n  IBIAS EN   VPR  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMib_p  IBIAS ENB  VPR  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XWvpr   VPR  VSS   cparasitic c=3f

* ---- fixed NMOS net VBN ----
XMsn    SN   ENB   VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMpn    VBN  VPR   SN   VDD  sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
* diode 14u/0.5u: the output sink (70u/0.5u) carries 37 uA at tt
XMnd_sw VBN  EN    NDD  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMnd    NDD  VBN   VSS  VSS  sg13_lv_nmos w=14u   l=0.5u  ng=4 as=3.19p  ad=3.19p  ps=19.32u pd=19.32u
* power-down hold: 62-80 nA trickle into a small replica, so VBN and the follower's
* filtered VNLO rest near their working voltage
XMndr   VBN  VBN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMt1    VDD  EN    T1N  VDD  sg13_lv_pmos w=0.15u l=20u   ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMt2    T1N  EN    T2N  VDD  sg13_lv_pmos w=0.15u l=20u   ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMt3    T2N  EN    T3N  VDD  sg13_lv_pmos w=0.15u l=20u   ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMt4    T3N  EN    VBN  VDD  sg13_lv_pmos w=0.15u l=20u   ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XWvbn   VBN  VSS   cparasitic c=10f

* ---- scaled PMOS net VBP ----
* a VBN leg into 1 diode unit (fast) or 4 (low power)
XMsp    SP   EN    VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMnp    VBP  VBN   SP   VSS  sg13_lv_nmos w=10u   l=0.5u  ng=2 as=2.65p  ad=2.65p  ps=16.06u pd=16.06u
XMd0    VBP  VBP   VDD  VDD  sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
* FAST is stil_boost's slow ramp: the switch passes its threshold over about 50 ns
XMslp   SLP  FAST  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMd1    VBP  VBP   SLP  VDD  sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMd2    VBP  VBP   SLP  VDD  sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMd3    VBP  VBP   SLP  VDD  sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XWvbp   VBP  VSS   cparasitic c=10f
.ends stil_bias

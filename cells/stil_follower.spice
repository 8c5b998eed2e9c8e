* ============================================================================
* stil_follower.spice: two-stage Miller follower, one output current
* ============================================================================
.subckt stil_follower INP INN OUT VBP VBN EN ENB VDD VSS

* ---- folding sink net VNL ----
* 2 VBP units into a diode: VNL follows the tail, so the sinks scale with the mode
XMpl_sw PL1  ENB  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMpl    VNL  VBP  PL1  VDD  sg13_lv_pmos w=10u   l=0.5u  ng=2  as=2.65p  ad=2.65p  ps=16.06u pd=16.06u
* drain switch inside the diode loop: opens the diode in power-down, sets nothing enabled
XMnl_sw VNL  EN   NLD  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 40u/2u: the sinks mirror it 1.5x, at their length
XMnl    NLD  VNL  VSS  VSS  sg13_lv_nmos w=40u   l=2u    ng=4  as=9.1p   ad=9.1p   ps=51.82u pd=51.82u
* power-down hold: 62-80 nA trickle into a 1/330 replica, so VNL rests at its fast-mode value,
* the mode every wake starts in
XMnlr   VNL  VNL  VSS  VSS  sg13_lv_nmos w=0.15u l=2.5u  ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMt1    VDD  EN   T1N  VDD  sg13_lv_pmos w=0.15u l=20u   ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMt2    T1N  EN   T2N  VDD  sg13_lv_pmos w=0.15u l=20u   ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMt3    T2N  EN   T3N  VDD  sg13_lv_pmos w=0.15u l=20u   ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMt4    T3N  EN   VNL  VDD  sg13_lv_pmos w=0.15u l=20u   ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XWvnl   VNL  VSS  cparasitic c=5f

* ---- output sink net VNLO ----
* VBN through 7.5 kohm into 2 pF: the bias chain's noise reaches the output sink only
* below 10 MHz; VBN is held in power-down, so VNLO needs no recharge at wake
XRnl    VBN  VNLO VSS  rppd w=0.5u l=14u b=0
XCnl    VNLO VSS  cap_cmim w=37u l=37u

* ---- NMOS cascode gate VBNC ----
* composite copy of the VBPC leg, 4x: a fixed current, so VBNC is the same in both modes
XMpca   PCA  VBPC VDD  VDD  sg13_lv_pmos w=0.5u  l=0.5u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpcb   VBNC VBPC PCA  VDD  sg13_lv_pmos w=10u   l=0.5u  ng=2  as=2.65p  ad=2.65p  ps=16.06u pd=16.06u
* self-cascode replica: VBNC = Vgs(cascode) + the triode drop, folding nodes at 0.19-0.24 V
XMbc    VBNC VBNC SB   VSS  sg13_lv_nmos w=20u   l=1u    ng=4  as=4.55p  ad=4.55p  ps=26.82u pd=26.82u
XMbs    SB   VBNC VSS  VSS  sg13_lv_nmos w=0.5u  l=0.5u   ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* power-down: VBNC at VSS, cascodes off, so X1/X2 can sit at VDD without current
XMbcl   VBNC ENB  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.5u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* EN's rising edge lifts VBNC to about its working value, which the leg alone takes
* 40 ns to reach at ss_cold; the leg then settles it
XCkick  EN   VBNC cap_cmim w=10u l=10u
XWvbnc  VBNC VSS  cparasitic c=5f

* ---- PMOS cascode gate VBPC ----
* one VBN leg into a self-cascode replica: the mirror loads get Vsd of 0.2-0.3 V
XMnc_sw NC1  EN   VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMnc    VBPC VBN  NC1  VSS  sg13_lv_nmos w=2.5u  l=0.5u  ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMpbc   VBPC VBPC SP   VDD  sg13_lv_pmos w=2.5u  l=0.5u  ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMpbs   SP   VBPC VDD  VDD  sg13_lv_pmos w=0.5u  l=2u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* power-down: VBPC at VDD, PMOS cascodes and the VBNC copy off
XMpcl   VBPC EN   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.5u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XWvbpc  VBPC VSS  cparasitic c=5f

* ---- first stage: folded cascode ----
* tail switch: wide and short, its 2 mV drop costs no headroom at INP = 0.45 V
XMpt_sw T1   ENB  VDD  VDD  sg13_lv_pmos w=10u   l=0.13u ng=2  as=2.65p  ad=2.65p  ps=16.06u pd=16.06u
* tail: 4 VBP units, the only current that FAST scales here (with VNL's leg)
XMpt    CS   VBP  T1   VDD  sg13_lv_pmos w=20u   l=0.5u  ng=4  as=4.55p  ad=4.55p  ps=26.82u pd=26.82u
XWcs    CS   VSS  cparasitic c=5f
* input pair, n-well at CS: weak inversion, gm1 sets the crossover with Cc
XMp1    F1   INN  CS   CS   sg13_lv_pmos w=40u   l=0.5u  ng=8  as=8.35p  ad=8.35p  ps=48.34u pd=48.34u
XMp2    F2   INP  CS   CS   sg13_lv_pmos w=40u   l=0.5u  ng=8  as=8.35p  ad=8.35p  ps=48.34u pd=48.34u
* folding sinks on VNL, 1.5 units each: half the tail and the cascode branch, both scaled
* with the mode. A fixed branch current (split sinks on VBN) moved the offset with the mode
* under mismatch, since gm1 is three times smaller in low power: 7.3 mV in one sample.
* 60u/2u: gm_n/gm1 = 1.4-1.5 refers their Vt mismatch to the input whole, so they are the
* largest offset term; four times 30u/1u's area at its W/L halves it
XMn3    F1   VNL  NS   VSS  sg13_lv_nmos w=60u   l=2u    ng=6  as=12.9p  ad=12.9p  ps=72.58u pd=72.58u
XMn4    F2   VNL  NS   VSS  sg13_lv_nmos w=60u   l=2u    ng=6  as=12.9p  ad=12.9p  ps=72.58u pd=72.58u
* common source switch: opens the path from X1/X2 through the sinks in power-down
XMns_sw NS   EN   VSS  VSS  sg13_lv_nmos w=40u   l=0.13u ng=8  as=8.35p  ad=8.35p  ps=48.34u pd=48.34u
* NMOS cascodes: shield the folding nodes from the X1/X2 difference
XMn5    X1   VBNC F1   VSS  sg13_lv_nmos w=20u   l=1u    ng=4  as=4.55p  ad=4.55p  ps=26.82u pd=26.82u
XMn6    X2   VBNC F2   VSS  sg13_lv_nmos w=20u   l=1u    ng=4  as=4.55p  ad=4.55p  ps=26.82u pd=26.82u
* PMOS cascodes: weak inversion, small Vsd,sat under X2
XMp9    X1   VBPC Y1   VDD  sg13_lv_pmos w=10u   l=0.5u  ng=2  as=2.65p  ad=2.65p  ps=16.06u pd=16.06u
XMp10   X2   VBPC Y2   VDD  sg13_lv_pmos w=10u   l=0.5u  ng=2  as=2.65p  ad=2.65p  ps=16.06u pd=16.06u
* mirror loads, gates on the diode side X1. 2u/1u: strong inversion keeps gm_p/gm1 near 0.14;
* four times 1u/0.5u's area halves their share of the offset
XMp7    Y1   X1   VDD  VDD  sg13_lv_pmos w=2u    l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMp8    Y2   X1   VDD  VDD  sg13_lv_pmos w=2u    l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XWx2    X2   VSS  cparasitic c=5f

* ---- second stage: one current in both modes ----
* source switch: the output PMOS leaks 0.3 uA at ff_hot with Vsg = 0
XMpo_sw PO1  ENB  VDD  VDD  sg13_lv_pmos w=20u   l=0.13u ng=4  as=4.55p  ad=4.55p  ps=26.82u pd=26.82u
* output PMOS: Vsd >= 0.7 V at any OUT
XMp11   OUT  X2   PO1  VDD  sg13_lv_pmos w=8u    l=0.5u  ng=2  as=2.12p  ad=2.12p  ps=13.06u pd=13.06u
* output sink on the fixed net: 37 uA at tt in both modes, so X2 and OUT stay where they
* are when FAST changes; weak inversion keeps it near saturation at OUT = 0.1 V, 85 C
XMn12   OUT  VNLO VSS  VSS  sg13_lv_nmos w=70u   l=0.5u  ng=14 as=14.05p ad=14.05p ps=80.62u pd=80.62u

* ---- compensation ----
* Rz near (1 + C_OUT/Cc)/gm2: one value serves both modes, gm2 being fixed
XRf     X2   Z1   VSS  rppd w=0.5u l=10u b=0
* Cc 1.8 pF: gm1/(2 pi Cc) 22 MHz fast at tt
XCc     Z1   OUT  cap_cmim w=34.6u l=34.6u
* 1.2 pF on OUT: lowers the output stage's own noise, near kT/C above the crossover
XCx     OUT  VSS  cap_cmim w=28u l=28u

* ---- power-down clamps ----
* OUT to VSS; X1 and X2 to VDD, so the output stage does not throw OUT up at wake
XMcl    OUT  ENB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMx1h   X1   EN   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.5u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMx2h   X2   EN   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.5u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
.ends stil_follower

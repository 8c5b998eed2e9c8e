* stil_follower: PMOS-input two-stage Miller amplifier, used as a unity follower.
* Ports: INP INN OUT VBP VBN EN ENB FAST FASTB VDD VSS
*   INP  non-inverting input (the selected tap, through the decoder)
*   INN  inverting input; the top level ties it to OUT, the pm bench opens the loop here
*   OUT  output into the slicer (200 fF)
*   VBP  PMOS gate bias from stil_bias (5u/0.5u unit: 5 uA fast, 1.25 uA low power at the diode's own
*        Vsd; the mirrors here sit at larger Vsd and carry 6.0 / 1.75 uA a unit at tt, below)
*   VBN  NMOS gate bias from stil_bias (5u/1u unit, same currents)
*   EN/ENB   1/0 enabled, 0/1 power-down: every leg and the output PMOS's source opened, OUT held at
*            VSS; the sinks' gate net VNL held near its operating voltage by a trickle into a replica
*            diode, X1 and X2 (the output PMOS's gate) held at VDD with both cascodes off (design
*            review D2), so that at wake OUT rises from 0 V without overshoot
*   FAST/FASTB  1/0 fast mode; the currents scale in stil_bias, FAST here only shortens the nulling
*               resistor (R2). In the top level both blocks get FAST through stil_boost, which holds
*               them in fast mode for 24-64 ns after EN rises (design review E5)
*
* Topology: first stage a folded cascode (PMOS pair, NMOS folding sinks, NMOS cascodes, low-voltage
* PMOS cascode mirror); its high-impedance output X2 sits one PMOS Vsg below VDD (0.5-0.9 V), where
* cascodes on both sides have room. Second stage a PMOS common source into an NMOS sink; the sink is
* the only device at Vds = OUT (0.1 V), and it sets no gain of its own beyond its output conductance.
* Operating point (benches/block/fop.sp, INP = 0.3 V, tt, fast / low power; signoff sim
* benches/block/follower.toml fop, 2026-12-25): tail 23.8 / 6.9 uA, folding sinks 2 x 17.5 / 5.1,
* cascode branches 2 x 5.6 / 1.66, VNL leg 12.2 / 3.5, cascode-bias legs 6.0 / 1.75 (VBNC) and
* 6.4 / 2.3 (VBPC), output stage 35.5 / 9.5 uA (21.1 / 5.4 at ss_cold, 52.5 / 14.5 at ff_hot). Low
* power is 0.27x of fast in the output stage and 0.29-0.36x in the legs, not a quarter: in low power
* VBP sits nearer VDD and the mirrors' larger Vsd counts more. gm1 (one input device) 252 / 92 uS,
* gm2 285 / 131 uS. Supply current 107.6 / 35.6 uA with IBIAS's 5 uA (the idd row).
* Systematic offset: the mirror's diode side X1 sits at Vsg of the 1u/0.5u load at 5.6 uA
* (5.6 uA/um), the output side X2 at Vsg of the 8u/0.5u output PMOS at 35.5 uA (4.4 uA/um): X2 lies
* 27 mV above X1 in both modes at tt (15-21 mV at ff_hot, 33-40 mV at ss_cold), and the NMOS
* cascodes (gain about 25) leave about 1-2 mV of it between the folding nodes; the follower's DC
* error stays within 0.21 mV (fdc, docs/blocks/follower.md).
* Noise (design review D3): the output sink's gate is VNLO, VNL through an rppd into 2 pF, so the
* noise of VNL's diode, of its VBP leg and of the whole bias chain reaches the output stage only
* below 10 MHz, where the loop still suppresses it; 1.2 pF on OUT (beside the 220 fF load) lowers
* the output stage's own noise, which sits near kT/C of the output node above the loop's crossover.
* Wide devices are drawn as fingers of at most 5 um (ng): the kit's lv models are not valid for one
* finger much wider than 10 um. Junction areas for ng fingers of width wf (shared inner diffusions):
* as = ad = wf*(0.15u + 0.19u*ng), ps = pd = ng*(wf + 0.38u) + wf + 0.3u (ng = 1: w*0.34u, 2*(w+0.34u)).
.subckt stil_follower INP INN OUT VBP VBN EN ENB FAST FASTB VDD VSS

* ---- local NMOS bias net VNL (folding sinks and output sink) ----
* fed by 2 VBP units (12.2 / 3.5 uA at tt) so the large sink gates (about 110 um^2) hang on a local
* net, not on VBN (R3: VBN <= 0.2 pF); in power-down VNL is held near its 0.26 V (below), so wake
* does not slew it from VSS
XMpl_sw PL1 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpl VNL VBP PL1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
* diode 20u/1u at 0.6 uA/um (fast, tt): weak inversion, so the sinks keep saturation at low Vds; its
* drain switch (4u/0.13u, about 0.3 kohm, inside the diode loop so it sets nothing) opens it in
* power-down
XMnl_sw VNL EN NLD VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnl NLD VNL VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
* power-down hold of VNL (D2): a trickle from four 0.15u/20u PMOS in series (gates on EN: on only in
* power-down, off with Vsg = 0 when enabled; 62 / 72 / 80 nA at ss_cold / tt / ff_hot, a DC run of the
* stack alone) into a replica diode at 1/330 of the main one's W/L (0.15u/2.5u), so VNL rests 4.5 mV
* above its fast-mode 0.26 V at tt (35 mV above its 0.33 V at ss_cold) while asleep and the filtered
* net VNLO wakes nearly charged; enabled, the replica takes about 30 nA of the 12 uA
XMnlr VNL VNL VSS VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMt1 VDD EN T1N VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMt2 T1N EN T2N VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMt3 T2N EN T3N VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMt4 T3N EN VNL VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output sink's gate filter (D3): 0.5u x 14u rppd (about 7.5 kohm) into 37u x 37u cmim (about 2 pF)
* plus the sink's own gate: corner about 10 MHz, time constant 15 ns. A 53 kohm / 1 pF filter
* (3 MHz) was quieter by 0.01 LSB but held the wake-time disturbance of VNL for 50 ns and more,
* and the sink current's slow drift shows at OUT through Cc (t_wake 260 ns at tt); 2 pF rather than
* 1 pF halves the rppd's own kT/C at the sink's gate
XRnl VNL VNLO VSS rppd w=0.5u l=14u b=0
XCnl VNLO VSS cap_cmim w=37u l=37u

* ---- NMOS cascode gate VBNC: self-cascode replica ----
* 1 VBP unit (6.0 / 1.75 uA at tt) into a replica of the cascode (same 20u/1u as the branch's
* 5.6 uA) on a 0.5u/0.5u device in triode with the same gate: VBNC = Vgs(cascode) + about 0.15-0.2 V,
* so the folding nodes F1/F2 sit at 0.15-0.22 V over the corners (sinks saturated, pair saturated at
* INP = 0.1 V)
XMpc_sw PC1 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpc VBNC VBP PC1 VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* power-down: VBNC to VSS, so the NMOS cascodes are off and X1/X2 can be held at VDD without current
* (0.5u/0.5u: only leakage to hold; 0.5u L keeps its own off leakage small when enabled)
XMbcl VBNC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbc VBNC VBNC SB VSS sg13_lv_nmos w=20u l=1u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
XMbs SB VBNC VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- PMOS cascode gate VBPC: self-cascode replica ----
* 1 VBN unit (6.4 / 2.3 uA at tt) pulls from a replica of the PMOS cascode (10u/0.5u, 5.6 uA there)
* on a 0.5u/0.5u PMOS in triode: the mirror loads get Vsd about 0.2-0.3 V
XMnc_sw NC1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnc VBPC VBN NC1 VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpbc VBPC VBPC SP VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMpbs SP VBPC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* power-down: VBPC to VDD, the PMOS cascodes off (same size and reason as XMbcl)
XMpcl VBPC EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- first stage: folded cascode ----
* tail switch: wide and short, its drop (about 2 mV) costs no headroom at INP = 0.45 V, ss_cold
XMpt_sw T1 ENB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
* tail: 4 VBP units, 23.8 / 6.9 uA at tt (20 / 5 by the units); L=0.5u as the bias diode so the
* ratio holds
XMpt CS VBP T1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
* input pair, n-well at CS (no body effect): 40u/0.5u at 0.30 uA/um (tt, fast), weak inversion, Vsg
* about 0.45 V at ss_cold so the tail keeps room at INP = 0.45 V; gm1 240-253 uS fast sets the
* crossover with Cc. INN drives the mirror's diode side, INP the output side (stage 2 inverts: INP
* is the + input)
XMp1 F1 INN CS CS sg13_lv_pmos w=40u l=0.5u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u
XMp2 F2 INP CS CS sg13_lv_pmos w=40u l=0.5u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u
* folding sinks: 17.5 / 5.1 uA each at tt (half the tail plus the branch); L=1u for output resistance
* (lv NMOS gm/gds about 22 at Vds 0.2 V, little better at longer L), same L as the VNL diode
XMn3 F1 VNL NS VSS sg13_lv_nmos w=30u l=1u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u
XMn4 F2 VNL NS VSS sg13_lv_nmos w=30u l=1u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u
* the sinks' common source switch (D2): in power-down it opens the path from X1/X2 (held at VDD)
* through the off cascodes and the sinks (gates on the held VNL), which leaked 0.56 uA at ff_hot
* without it; shared by both sinks, so its drop (about 2 mV at 35 uA, 40u/0.13u) is common mode
XMns_sw NS EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u
* NMOS cascodes: 5.6 / 1.66 uA at tt, 20u/1u (weak inversion, gm/gds about 25); they shield the
* folding nodes from the X1/X2 difference, which would otherwise unbalance the sinks (systematic
* offset)
XMn5 X1 VBNC F1 VSS sg13_lv_nmos w=20u l=1u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
XMn6 X2 VBNC F2 VSS sg13_lv_nmos w=20u l=1u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
* PMOS cascodes: 10u/0.5u at 5.6 / 1.66 uA (tt), weak inversion so Vsd,sat stays small under X2
XMp9 X1 VBPC Y1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMp10 X2 VBPC Y2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
* PMOS mirror loads, gates on the diode side X1 (low-voltage cascode mirror): 1u/0.5u at 5.6 uA
* (5.6 uA/um, moderate inversion), near the output PMOS's density (4.4 uA/um at tt), so that X1 and X2
* lie within 15-40 mV (header)
XMp7 Y1 X1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp8 Y2 X1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- second stage: PMOS common source, NMOS sink ----
* output PMOS: 8u/0.5u at 35.5 / 9.5 uA at tt (4.4 uA/um fast, the mirror loads' 5.6); Vsd >= 0.7 V at
* any OUT, never near triode; gm2 285 uS fast at tt puts the output pole well above the crossover
* source switch: opens the output PMOS in power-down (its off leakage alone is about 0.3 uA at ff_hot
* with Vsg = 0); 20u/0.13u drops about 4 mV at 35.5 uA (tt, fast)
XMpo_sw PO1 ENB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
XMp11 OUT X2 PO1 VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u
* output sink: 60u/0.5u on VNL, 35.5 / 9.5 uA at OUT = 0.3 V, tt; weak inversion so OUT = 0.1 V at
* 85 C keeps it near saturation (R7): Vds = 3.2 Ut, gm/gds about 9 there (the lv device's limit);
* L=0.5u keeps its gate load on VNL small, and wide enough that at ss_cold, low power, OUT = 0.1 V
* the stage keeps its gm (phase margin); its gate is the filtered VNLO (D3)
XMn12 OUT VNLO VSS VSS sg13_lv_nmos w=60u l=0.5u ng=12 as=12.15p ad=12.15p ps=69.86u pd=69.86u

* ---- Miller compensation with a nulling resistor that serves both modes (R2) ----
* Rz near (1 + C_OUT/Cc)/gm2, the zero on the output pole, with C_OUT = 220 fF load + 1.2 pF (XCx):
* Rf (0.5u x 10u rppd, about 5.4 kohm; 3.3 kohm before XCx) alone in fast mode; Rf + Rl (plus about
* 18 kohm, 0.5u x 34u) in low power, where 1/gm2 is 6.4-9.8 kohm (gm2 102-156 uS over the corners,
* fop bench) and the zero must sit near the output pole (gm2 / 2 pi C_OUT, 11-17 MHz): at 0.5u x 19u
* (10 kohm) the zero lay far above it when the passives are fast (bcs) and the MOS slow, and pm_lp
* fell to 53.5 deg at ss_cold_pbcs (crossings); a transmission gate shorts Rl when FAST=1 (its nodes
* sit at 0.5-0.9 V, so one device alone would not conduct at every corner). The gate's halves are 8u
* (2 fingers): at 2u its on-resistance (about 1.5 kohm) added to Rf and its channel noise was 0.09
* LSB rms at OUT
XRf X2 Z1 VSS rppd w=0.5u l=10u b=0
XRl Z1 Z2 VSS rppd w=0.5u l=34u b=0
XMrzn Z1 FAST Z2 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u
XMrzp Z1 FASTB Z2 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u
* Cc: 34.6u x 34.6u cmim, about 1.8 pF: gm1/(2 pi Cc) 22 MHz fast, 8 MHz low power at tt; with 1.4 pF
* on OUT the pm bench's crossover is 13-15 MHz fast, 7-8 MHz low power; X2 slews on the folding sink's
* current (the most that either side of the first stage can give it): 17.5 uA / 1.8 pF = 9.7 V/us
* fast, 5.1 uA / 1.8 pF = 2.8 V/us low power at tt
XCc Z2 OUT cap_cmim w=34.6u l=34.6u
* output-node capacitor (D3): 28u x 28u cmim, about 1.2 pF to VSS. Above the loop's crossover the
* output stage's noise (sink, output PMOS, nulling resistor) is about kT/C of the output node times
* a small factor; 1.4 pF in place of 0.22 pF cuts it by 2.5. Phase margin is held by the larger
* Rf above; sink slew at tt 35.5 uA / 1.42 pF = 25 V/us fast, 9.5 uA / 1.42 pF = 6.7 V/us low power
XCx OUT VSS cap_cmim w=28u l=28u

* ---- power-down clamps: OUT to VSS; X1 and X2 to VDD (D2: the output PMOS's gate high, so that the
* output stage does not throw OUT up at wake, and the mirror off). The NMOS cascodes are off in
* power-down (VBNC at VSS), so X1/X2 at VDD do not reach the folding sinks' drains (with them on,
* the sinks leaked about 0.3 uA at ff_hot). 0.5u/0.5u: they hold a node that draws only leakage ----
XMcl OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMx1h X1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMx2h X2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends stil_follower

* stil_follower: PMOS-input two-stage Miller amplifier, used as a unity follower.
* Ports: INP INN OUT VBP VBN EN ENB FAST FASTB VDD VSS
.subckt stil_follower INP INN OUT VBP VBN EN ENB FAST FASTB VDD VSS
* ---- local bias: NMOS net VNL ----
XMpl_sw PL1 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpl VNL VBP PL1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMnl VNL VNL VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
* ---- local bias: NMOS cascode gate VBNC ----
XMpc_sw PC1 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpc VBNC VBP PC1 VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbc VBNC VBNC SB VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMbs SB VBNC VSS VSS sg13_lv_nmos w=0.5u l={lbs} ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- local bias: PMOS cascode gate VBPC ----
XMnc_sw NC1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnc VBPC VBN NC1 VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpbc VBPC VBPC SP VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMpbs SP VBPC VDD VDD sg13_lv_pmos w=0.5u l={lps} ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- first stage: folded cascode ----
XMpt_sw T1 ENB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMpt CS VBP T1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
XMp1 F1 INN CS CS sg13_lv_pmos w=40u l=0.5u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u
XMp2 F2 INP CS CS sg13_lv_pmos w=40u l=0.5u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u
XMn3 F1 VNL VSS VSS sg13_lv_nmos w=30u l=1u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u
XMn4 F2 VNL VSS VSS sg13_lv_nmos w=30u l=1u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u
XMn5 X1 VBNC F1 VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMn6 X2 VBNC F2 VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMp9 X1 VBPC Y1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMp10 X2 VBPC Y2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMp7 Y1 X1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp8 Y2 X1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- second stage: PMOS common source, NMOS sink ----
XMp11 OUT X2 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u
XMn12 OUT VNL VSS VSS sg13_lv_nmos w=60u l=0.5u ng=12 as=12.15p ad=12.15p ps=70.86u pd=70.86u
* ---- Miller compensation ----
XRf X2 Z1 VSS rppd w=0.5u l={lrf} b=0
XRl Z1 Z2 VSS rppd w=0.5u l={lrl} b=0
XMrzn Z1 FAST Z2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrzp Z1 FASTB Z2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCc Z2 OUT cap_cmim w={wcc} l={wcc}
* ---- power-down clamps ----
XMcl OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcx2 X2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcx1 X1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends stil_follower

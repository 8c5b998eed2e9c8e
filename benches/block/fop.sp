* fop: DC operating point of the follower with its bias, fast and low-power mode, and the VBP net's capacitance
* Two copies of stil_follower + stil_bias, with the wake boost (stil_boost) between the bench's FAST
* and their mode inputs as in the top level: fast (f) and low power (l), each on its own supply
* (VDDF, VDDL) so that each copy's current is read alone; OUT tied to INN (unity follower),
* INP = 0.3 V through 5 kohm of rppd with 100 fF on the bus, OUT into 200 fF of cmim plus 20 fF of
* wiring, EN and FAST through 1 kohm, IBIAS from a kit-NMOS mirror sink on the bench's own supply.
* The IBIAS pin carries no line here, so that the AC run sees the DAC's own VBP net: the chip's
* 0.5 pF line hangs on VBP through the closed IBIAS switch when the DAC runs, and is the chip's.
* Printed (echo, name = value): each copy's supply current (uA, IBIAS's 5 uA included), the drain
* current of every leg of the follower (uA), gm of one input device (gm1) and of the output PMOS
* (gm2) in uS, and its nets X1, X2, VBP, VBN, VNL, VNLO, OUT (V); then
* from an AC current of 1 A into VBP (zero DC) the net's capacitance C = Im(Y)/(2 pi f) at 1, 10
* and 100 MHz (pF): at 1 MHz the boost timer's filter cap (behind about 140 kohm) counts in full,
* at 100 MHz mostly not. At the operating point the boost is over (its capacitor charged): FX = FAST.
vddf vddf 0 {vdd}
vddl vddl 0 {vdd}
vbench vb 0 {vdd}
ven en_s 0 {vdd}
venb enb_s 0 0
vfast fast_s 0 {vdd}
vfastb fastb_s 0 0
vlp lp_s 0 0
vlpb lpb_s 0 {vdd}
vin src 0 0.3
* ---- copy f: fast ----
Renf en_s enf 1k
Renbf enb_s enbf 1k
Rfsf fast_s flf 1k
Rfsbf fastb_s flbf 1k
Xwf enf enbf flf flbf vbpf fsf vddf 0 stil_boost
ireff vb nrf 5u
XMrf nrf nrf 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsf ibf nrf 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xbf ibf vbpf vbnf enf enbf fsf vddf 0 stil_bias
XRsf src inpf 0 rppd w=1u l=19u b=0
Xwif inpf 0 cparasitic c=100f
Xff inpf outf outf vbpf vbnf enf enbf vddf 0 stil_follower
XClf outf 0 cap_cmim w=11.55u l=11.55u
Xwof outf 0 cparasitic c=20f
Iacf 0 vbpf dc 0 ac 1
* ---- copy l: low power ----
Renl en_s enl 1k
Renbl enb_s enbl 1k
Rfsl lp_s fll 1k
Rfsbl lpb_s flbl 1k
Xwl enl enbl fll flbl vbpl fsl vddl 0 stil_boost
irefl vb nrl 5u
XMrl nrl nrl 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsl ibl nrl 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xbl ibl vbpl vbnl enl enbl fsl vddl 0 stil_bias
XRsl src inpl 0 rppd w=1u l=19u b=0
Xwil inpl 0 cparasitic c=100f
Xfl inpl outl outl vbpl vbnl enl enbl vddl 0 stil_follower
XCll outl 0 cap_cmim w=11.55u l=11.55u
Xwol outl 0 cparasitic c=20f
Iacl 0 vbpl dc 0 ac 1

.control
set num_threads=1
op
let x = -i(vddf) * 1e6
echo fop_f_idd_ua = $&x
let x = abs(@n.xff.xmpt.nsg13_lv_pmos[ids]) * 1e6
echo fop_f_i_pt_ua = $&x
let x = abs(@n.xff.xmp1.nsg13_lv_pmos[ids]) * 1e6
echo fop_f_i_p1_ua = $&x
let x = abs(@n.xff.xmp2.nsg13_lv_pmos[ids]) * 1e6
echo fop_f_i_p2_ua = $&x
let x = abs(@n.xff.xmn3.nsg13_lv_nmos[ids]) * 1e6
echo fop_f_i_n3_ua = $&x
let x = abs(@n.xff.xmn4.nsg13_lv_nmos[ids]) * 1e6
echo fop_f_i_n4_ua = $&x
let x = abs(@n.xff.xmn5.nsg13_lv_nmos[ids]) * 1e6
echo fop_f_i_n5_ua = $&x
let x = abs(@n.xff.xmn6.nsg13_lv_nmos[ids]) * 1e6
echo fop_f_i_n6_ua = $&x
let x = abs(@n.xff.xmp11.nsg13_lv_pmos[ids]) * 1e6
echo fop_f_i_p11_ua = $&x
let x = abs(@n.xff.xmn12.nsg13_lv_nmos[ids]) * 1e6
echo fop_f_i_n12_ua = $&x
let x = abs(@n.xff.xmpl.nsg13_lv_pmos[ids]) * 1e6
echo fop_f_i_pl_ua = $&x
let x = abs(@n.xff.xmpcb.nsg13_lv_pmos[ids]) * 1e6
echo fop_f_i_pc_ua = $&x
let x = abs(@n.xff.xmnc.nsg13_lv_nmos[ids]) * 1e6
echo fop_f_i_nc_ua = $&x
let x = @n.xff.xmp2.nsg13_lv_pmos[gm] * 1e6
echo fop_f_gm1_us = $&x
let x = @n.xff.xmp11.nsg13_lv_pmos[gm] * 1e6
echo fop_f_gm2_us = $&x
let x = v(xff.x1)
echo fop_f_v_x1 = $&x
let x = v(xff.x2)
echo fop_f_v_x2 = $&x
let x = v(xff.vnl)
echo fop_f_v_vnl = $&x
let x = v(xff.vnlo)
echo fop_f_v_vnlo = $&x
let x = v(vbpf)
echo fop_f_v_vbp = $&x
let x = v(vbnf)
echo fop_f_v_vbn = $&x
let x = v(outf)
echo fop_f_v_out = $&x
let x = -i(vddl) * 1e6
echo fop_l_idd_ua = $&x
let x = abs(@n.xfl.xmpt.nsg13_lv_pmos[ids]) * 1e6
echo fop_l_i_pt_ua = $&x
let x = abs(@n.xfl.xmp1.nsg13_lv_pmos[ids]) * 1e6
echo fop_l_i_p1_ua = $&x
let x = abs(@n.xfl.xmp2.nsg13_lv_pmos[ids]) * 1e6
echo fop_l_i_p2_ua = $&x
let x = abs(@n.xfl.xmn3.nsg13_lv_nmos[ids]) * 1e6
echo fop_l_i_n3_ua = $&x
let x = abs(@n.xfl.xmn4.nsg13_lv_nmos[ids]) * 1e6
echo fop_l_i_n4_ua = $&x
let x = abs(@n.xfl.xmn5.nsg13_lv_nmos[ids]) * 1e6
echo fop_l_i_n5_ua = $&x
let x = abs(@n.xfl.xmn6.nsg13_lv_nmos[ids]) * 1e6
echo fop_l_i_n6_ua = $&x
let x = abs(@n.xfl.xmp11.nsg13_lv_pmos[ids]) * 1e6
echo fop_l_i_p11_ua = $&x
let x = abs(@n.xfl.xmn12.nsg13_lv_nmos[ids]) * 1e6
echo fop_l_i_n12_ua = $&x
let x = abs(@n.xfl.xmpl.nsg13_lv_pmos[ids]) * 1e6
echo fop_l_i_pl_ua = $&x
let x = abs(@n.xfl.xmpcb.nsg13_lv_pmos[ids]) * 1e6
echo fop_l_i_pc_ua = $&x
let x = abs(@n.xfl.xmnc.nsg13_lv_nmos[ids]) * 1e6
echo fop_l_i_nc_ua = $&x
let x = @n.xfl.xmp2.nsg13_lv_pmos[gm] * 1e6
echo fop_l_gm1_us = $&x
let x = @n.xfl.xmp11.nsg13_lv_pmos[gm] * 1e6
echo fop_l_gm2_us = $&x
let x = v(xfl.x1)
echo fop_l_v_x1 = $&x
let x = v(xfl.x2)
echo fop_l_v_x2 = $&x
let x = v(xfl.vnl)
echo fop_l_v_vnl = $&x
let x = v(xfl.vnlo)
echo fop_l_v_vnlo = $&x
let x = v(vbpl)
echo fop_l_v_vbp = $&x
let x = v(vbnl)
echo fop_l_v_vbn = $&x
let x = v(outl)
echo fop_l_v_out = $&x
ac dec 1 1meg 100meg
let cf = imag(1 / v(vbpf)) / (2 * pi * real(frequency)) * 1e12
let x = cf[0]
echo fop_f_cvbp_1mhz_pf = $&x
let x = cf[1]
echo fop_f_cvbp_10mhz_pf = $&x
let x = cf[2]
echo fop_f_cvbp_100mhz_pf = $&x
let cl = imag(1 / v(vbpl)) / (2 * pi * real(frequency)) * 1e12
let x = cl[0]
echo fop_l_cvbp_1mhz_pf = $&x
let x = cl[1]
echo fop_l_cvbp_10mhz_pf = $&x
let x = cl[2]
echo fop_l_cvbp_100mhz_pf = $&x
.endc
.end

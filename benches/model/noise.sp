model noise: noise densities and transfer of the follower with its bias, both modes
* ============================================================================
* noise.sp: follower and bias noise and transfer, both modes
* ============================================================================
* model/bench.py puts signoff's header and netlist before this deck. No KLU (it breaks
* .noise) and no save list (with one, .noise stores nothing).
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
venb enb_s 0 0
vfast fast_s 0 {vdd}
vfastb fastb_s 0 0
vlp lp_s 0 0
vlpb lpb_s 0 {vdd}
vin src 0 dc 0.3 ac 1
* ---- copy f: fast ----
Renf en_s enf 1k
Renbf enb_s enbf 1k
Rfsf fast_s fsf 1k
Rfsbf fastb_s fsbf 1k
ireff vdd nrf 5u
XMrf nrf nrf 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsf ibf nrf 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xibf ibf 0 cparasitic c=0.5p
Xbf ibf vbpf vbnf enf enbf fsf vdd 0 stil_bias
XRsf src inpf 0 rppd w=1u l=19u b=0
Xwif inpf 0 cparasitic c=100f
Xff inpf outf outf vbpf vbnf enf enbf vdd 0 stil_follower
XClf outf 0 cap_cmim w=11.5u l=11.5u
Xwof outf 0 cparasitic c=20f
* ---- copy l: low power ----
Renl en_s enl 1k
Renbl enb_s enbl 1k
Rfsl lp_s fsl 1k
Rfsbl lpb_s fsbl 1k
irefl vdd nrl 5u
XMrl nrl nrl 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsl ibl nrl 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xibl ibl 0 cparasitic c=0.5p
Xbl ibl vbpl vbnl enl enbl fsl vdd 0 stil_bias
XRsl src inpl 0 rppd w=1u l=19u b=0
Xwil inpl 0 cparasitic c=100f
Xfl inpl outl outl vbpl vbnl enl enbl vdd 0 stil_follower
XCll outl 0 cap_cmim w=11.5u l=11.5u
Xwol outl 0 cparasitic c=20f
* ---- rppd noise check: a lone 19 um x 1 um rppd (about 5 kohm) carrying 1 uA ----
Irn 0 rn dc 1u ac 1
XRn rn 0 0 rppd w=1u l=19u b=0
Btk tk 0 V=temper+273.15
Rtk tk 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
set filetype=binary
op
let r_rn = v(rn) / 1u
let t_k = v(tk)
print v(outf) v(outl) > noise_op.txt
noise v(rn) irn dec 1 1e4 1e5
setplot noise1
let en_meas = onoise_spectrum[0]
let en_theory = sqrt(4 * 1.380649e-23 * op1.t_k * op1.r_rn)
let rppd_noise_ratio = en_meas / en_theory
print rppd_noise_ratio > noise_rppd.txt
ac dec 10 1 1e9
let hf2 = mag(v(outf))^2
let hl2 = mag(v(outl))^2
wrdata noise_h.dat hf2 hl2
noise v(outf) vin dec 10 1 1e9 1
setplot noise3
write noise_fast.raw
noise v(outl) vin dec 10 1 1e9 1
setplot noise5
write noise_lp.raw
.endc
.end

model follower_dc: static error of the follower with its bias in unity feedback, both modes
* ============================================================================
* follower_dc.sp: follower static error in unity feedback
* ============================================================================
* model/bench.py puts signoff's header and netlist before this deck. The 5 kohm input
* carries only the input's leakage, so the error is OUT - VIN.
vdd vdd 0 {vdd}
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save src outf outl
dc vin 0.09 0.46 0.01
wrdata fol_dc.dat v(src) v(outf) v(outl)
.endc
.end

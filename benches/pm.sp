* pm: loop gain and phase margin of the follower and its bias, Tian probe at OUT -> INN
* ============================================================================
* pm.sp: follower loop gain, both modes, two inputs
* ============================================================================
* The loop is opened between OUT and INN by a 0 V source VT and a current injection IT
* into OUT, both closed at DC; benches/post/pm.py combines the voltage run and the current
* run into the loop gain (Middlebrook's double injection, as Tian's probe uses it).
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
venb enb_s 0 0
vfast fast_s 0 {vdd}
vfastb fastb_s 0 0
vlp lp_s 0 0
vlpb lpb_s 0 {vdd}
* ---- copy f01: fast, INP = 0.1 V ----
Renf01 en_s enf01 1k
Renbf01 enb_s enbf01 1k
Rfsf01 fast_s fsf01 1k
Rfsbf01 fastb_s fsbf01 1k
ireff01 vdd nrf01 5u
XMrf01 nrf01 nrf01 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsf01 ibf01 nrf01 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xiblf01 ibf01 0 cparasitic c=0.5p
Xbf01 ibf01 vbpf01 vbnf01 enf01 enbf01 fsf01 vdd 0 stil_bias
vinf01 srcf01 0 0.1
XRsf01 srcf01 inpf01 0 rppd w=1u l=19u b=0
Xwif01 inpf01 0 cparasitic c=100f
Xff01 inpf01 innf01 outf01 vbpf01 vbnf01 enf01 enbf01 vdd 0 stil_follower
XClf01 outf01 0 cap_cmim w=11.55u l=11.55u
Xwof01 outf01 0 cparasitic c=20f
VTf01 innf01 outf01 dc 0 ac 1
ITf01 0 outf01 dc 0 ac 0
* ---- copy f45: fast, INP = 0.45 V ----
Renf45 en_s enf45 1k
Renbf45 enb_s enbf45 1k
Rfsf45 fast_s fsf45 1k
Rfsbf45 fastb_s fsbf45 1k
ireff45 vdd nrf45 5u
XMrf45 nrf45 nrf45 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsf45 ibf45 nrf45 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xiblf45 ibf45 0 cparasitic c=0.5p
Xbf45 ibf45 vbpf45 vbnf45 enf45 enbf45 fsf45 vdd 0 stil_bias
vinf45 srcf45 0 0.45
XRsf45 srcf45 inpf45 0 rppd w=1u l=19u b=0
Xwif45 inpf45 0 cparasitic c=100f
Xff45 inpf45 innf45 outf45 vbpf45 vbnf45 enf45 enbf45 vdd 0 stil_follower
XClf45 outf45 0 cap_cmim w=11.55u l=11.55u
Xwof45 outf45 0 cparasitic c=20f
VTf45 innf45 outf45 dc 0 ac 1
ITf45 0 outf45 dc 0 ac 0
* ---- copy l01: low power, INP = 0.1 V ----
Renl01 en_s enl01 1k
Renbl01 enb_s enbl01 1k
Rfsl01 lp_s fsl01 1k
Rfsbl01 lpb_s fsbl01 1k
irefl01 vdd nrl01 5u
XMrl01 nrl01 nrl01 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsl01 ibl01 nrl01 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xibll01 ibl01 0 cparasitic c=0.5p
Xbl01 ibl01 vbpl01 vbnl01 enl01 enbl01 fsl01 vdd 0 stil_bias
vinl01 srcl01 0 0.1
XRsl01 srcl01 inpl01 0 rppd w=1u l=19u b=0
Xwil01 inpl01 0 cparasitic c=100f
Xfl01 inpl01 innl01 outl01 vbpl01 vbnl01 enl01 enbl01 vdd 0 stil_follower
XCll01 outl01 0 cap_cmim w=11.55u l=11.55u
Xwol01 outl01 0 cparasitic c=20f
VTl01 innl01 outl01 dc 0 ac 1
ITl01 0 outl01 dc 0 ac 0
* ---- copy l45: low power, INP = 0.45 V ----
Renl45 en_s enl45 1k
Renbl45 enb_s enbl45 1k
Rfsl45 lp_s fsl45 1k
Rfsbl45 lpb_s fsbl45 1k
irefl45 vdd nrl45 5u
XMrl45 nrl45 nrl45 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsl45 ibl45 nrl45 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xibll45 ibl45 0 cparasitic c=0.5p
Xbl45 ibl45 vbpl45 vbnl45 enl45 enbl45 fsl45 vdd 0 stil_bias
vinl45 srcl45 0 0.45
XRsl45 srcl45 inpl45 0 rppd w=1u l=19u b=0
Xwil45 inpl45 0 cparasitic c=100f
Xfl45 inpl45 innl45 outl45 vbpl45 vbnl45 enl45 enbl45 vdd 0 stil_follower
XCll45 outl45 0 cap_cmim w=11.55u l=11.55u
Xwol45 outl45 0 cparasitic c=20f
VTl45 innl45 outl45 dc 0 ac 1
ITl45 0 outl45 dc 0 ac 0

.control
set num_threads=1
save outf01 innf01 vtf01#branch outf45 innf45 vtf45#branch outl01 innl01 vtl01#branch outl45 innl45 vtl45#branch
ac dec 20 10 10g
let vx1f01 = v(outf01)
let vy1f01 = v(innf01)
let vx1f45 = v(outf45)
let vy1f45 = v(innf45)
let vx1l01 = v(outl01)
let vy1l01 = v(innl01)
let vx1l45 = v(outl45)
let vy1l45 = v(innl45)
alter vtf01 acmag=0
alter itf01 acmag=1
alter vtf45 acmag=0
alter itf45 acmag=1
alter vtl01 acmag=0
alter itl01 acmag=1
alter vtl45 acmag=0
alter itl45 acmag=1
ac dec 20 10 10g
let ix2f01 = i(vtf01)
let vx1f01_re = real(ac1.vx1f01)
let vx1f01_im = imag(ac1.vx1f01)
let vy1f01_re = real(ac1.vy1f01)
let vy1f01_im = imag(ac1.vy1f01)
let ix2f01_re = real(ix2f01)
let ix2f01_im = imag(ix2f01)
let ix2f45 = i(vtf45)
let vx1f45_re = real(ac1.vx1f45)
let vx1f45_im = imag(ac1.vx1f45)
let vy1f45_re = real(ac1.vy1f45)
let vy1f45_im = imag(ac1.vy1f45)
let ix2f45_re = real(ix2f45)
let ix2f45_im = imag(ix2f45)
let ix2l01 = i(vtl01)
let vx1l01_re = real(ac1.vx1l01)
let vx1l01_im = imag(ac1.vx1l01)
let vy1l01_re = real(ac1.vy1l01)
let vy1l01_im = imag(ac1.vy1l01)
let ix2l01_re = real(ix2l01)
let ix2l01_im = imag(ix2l01)
let ix2l45 = i(vtl45)
let vx1l45_re = real(ac1.vx1l45)
let vx1l45_im = imag(ac1.vx1l45)
let vy1l45_re = real(ac1.vy1l45)
let vy1l45_im = imag(ac1.vy1l45)
let ix2l45_re = real(ix2l45)
let ix2l45_im = imag(ix2l45)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pm.dat vx1f01_re vx1f01_im vy1f01_re vy1f01_im ix2f01_re ix2f01_im vx1f45_re vx1f45_im vy1f45_re vy1f45_im ix2f45_re ix2f45_im vx1l01_re vx1l01_im vy1l01_re vy1l01_im ix2l01_re ix2l01_im vx1l45_re vx1l45_im vy1l45_re vy1l45_im ix2l45_re ix2l45_im

.endc
.end

* fdc: DC error of the follower with its bias in unity feedback, fast and low-power mode
* Two copies of stil_follower + stil_bias: fast (f) and low power (l). Each has OUT tied to INN
* (the top level's connection), INP driven from one DC source VIN through 5 kohm of rppd (the tap
* and two transmission gates) with 100 fF on the bus, OUT into 200 fF of cmim plus 20 fF of wiring,
* IBIAS from a kit-NMOS mirror sink (bench 5 uA reference), EN and FAST through 1 kohm.
* VIN is swept 0.10 to 0.45 V in 50 mV steps; the error is V(OUT) - V(VIN) in mV (input leakage
* through the 5 kohm included). Printed: the error at 0.10, 0.20, 0.30, 0.40 and 0.45 V, the worst
* |error| and the spread (max - min over the sweep) for each mode.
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
Xbf ibf vbpf vbnf enf enbf fsf vdd 0 stil_bias
XRsf src inpf 0 rppd w=1u l=19u b=0
Xwif inpf 0 cparasitic c=100f
Xff inpf outf outf vbpf vbnf enf enbf vdd 0 stil_follower
XClf outf 0 cap_cmim w=11.55u l=11.55u
Xwof outf 0 cparasitic c=20f
* ---- copy l: low power ----
Renl en_s enl 1k
Renbl enb_s enbl 1k
Rfsl lp_s fsl 1k
Rfsbl lpb_s fsbl 1k
irefl vdd nrl 5u
XMrl nrl nrl 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsl ibl nrl 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xbl ibl vbpl vbnl enl enbl fsl vdd 0 stil_bias
XRsl src inpl 0 rppd w=1u l=19u b=0
Xwil inpl 0 cparasitic c=100f
Xfl inpl outl outl vbpl vbnl enl enbl vdd 0 stil_follower
XCll outl 0 cap_cmim w=11.55u l=11.55u
Xwol outl 0 cparasitic c=20f

.control
set num_threads=1
save src outf outl
dc vin 0.1 0.45 0.05
let ef = (v(outf) - v(src))*1e3
let el = (v(outl) - v(src))*1e3
if length(ef) = 8
  let aef = abs(ef)
  let ael = abs(el)
  let x_fdc_fast_e010_mv = ef[0]
  echo fdc_fast_e010_mv = $&x_fdc_fast_e010_mv
  let x_fdc_fast_e020_mv = ef[2]
  echo fdc_fast_e020_mv = $&x_fdc_fast_e020_mv
  let x_fdc_fast_e030_mv = ef[4]
  echo fdc_fast_e030_mv = $&x_fdc_fast_e030_mv
  let x_fdc_fast_e040_mv = ef[6]
  echo fdc_fast_e040_mv = $&x_fdc_fast_e040_mv
  let x_fdc_fast_e045_mv = ef[7]
  echo fdc_fast_e045_mv = $&x_fdc_fast_e045_mv
  let x_fdc_lp_e010_mv = el[0]
  echo fdc_lp_e010_mv = $&x_fdc_lp_e010_mv
  let x_fdc_lp_e020_mv = el[2]
  echo fdc_lp_e020_mv = $&x_fdc_lp_e020_mv
  let x_fdc_lp_e030_mv = el[4]
  echo fdc_lp_e030_mv = $&x_fdc_lp_e030_mv
  let x_fdc_lp_e040_mv = el[6]
  echo fdc_lp_e040_mv = $&x_fdc_lp_e040_mv
  let x_fdc_lp_e045_mv = el[7]
  echo fdc_lp_e045_mv = $&x_fdc_lp_e045_mv
  let mf = vecmax(aef)
  let ml = vecmax(ael)
  echo fdc_fast_max_mv = $&mf
  echo fdc_lp_max_mv = $&ml
  let sf = vecmax(ef) - vecmin(ef)
  let sl = vecmax(el) - vecmin(el)
  echo fdc_fast_spread_mv = $&sf
  echo fdc_lp_spread_mv = $&sl
end
.endc
.end

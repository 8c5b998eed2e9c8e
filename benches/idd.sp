* idd: supply current of follower and bias in fast and low-power mode, from a transient
* ============================================================================
* idd.sp: follower and bias supply current, both modes
* ============================================================================
* The bench side runs from VBENCH, so I(VDUT) is the blocks' current with IBIAS's 5 uA,
* which flows from VDUT through the bias diode into the sink. Each mode is reached by the
* transient from power-down, not taken from an operating point.
vdut vdut 0 {vdd}
vbench vb 0 {vdd}
ven en_s 0 pwl(0 0 100n 0 100.1n {vdd})
venb enb_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vfast fast_s 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
vfastb fastb_s 0 pwl(0 0 3u 0 3.0001u {vdd})
Ren en_s en 1k
Renb enb_s enb 1k
Rfs fast_s fs 1k
Rfsb fastb_s fsb 1k
iref vb nr 5u
XMr nr nr 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs ib nr 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* the chip's IBIAS line, 0.5 pF (kit wire estimate)
Xibl ib 0 cparasitic c=0.5p
Xb ib vbp vbn en enb fs vdut 0 stil_bias
vin src 0 0.3
XRs src inp 0 rppd w=1u l=19u b=0
Xwi inp 0 cparasitic c=100f
Xf inp out out vbp vbn en enb vdut 0 stil_follower
XCl out 0 cap_cmim w=11.55u l=11.55u
Xwo out 0 cparasitic c=20f
.option method=gear reltol=1e-4
.control
set num_threads=1
save vdut#branch fast_s out
tran 2n 6u
let idd = -i(vdut)
let vfast = v(fast_s)
let vout = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata idd.dat idd vfast vout
.endc
.end

STIL mode_blk: follower, bias and boost, FAST toggled while awake
* ============================================================================
* mode_blk.sp: block-level mode change and wake, INP = 0.3 V
* ============================================================================
.param vin=0.3

* ---- supplies and drives ----
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
* EN rises at 100 ns; FAST falls at 1 us and rises at 4 us; 100 ps edges through 1 kohm
ven en_s 0 pwl(0 0 100n 0 100.1n {vdd})
venb enb_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vfast fast_s 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 4u 0 4.0001u {vdd})
vfastb fastb_s 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0)
Ren en_s en 1k
Renb enb_s enb 1k
Rfs fast_s fl 1k
Rfsb fastb_s flb 1k

* ---- IBIAS: kit-NMOS mirror sink with the chip's line ----
iref vb nr 5u
XMr nr nr 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMs ib nr 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xibl ib 0 cparasitic c=0.5p

* ---- blocks ----
Xw en enb fl flb vbp fs vdd 0 stil_boost
Xb ib vbp vbn en enb fs vdd 0 stil_bias
* input through the ladder's source resistance
vin src 0 {vin}
XRs src inp 0 rppd w=1u l=19u b=0
Xwi inp 0 cparasitic c=100f
Xf inp out out vbp vbn en enb vdd 0 stil_follower
* slicer load
XCl out 0 cap_cmim w=11.55u l=11.55u
Xwo out 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save out fs vbp vbn xf.x2 xf.vnl xf.vnlo xf.x1 xf.cs xf.f1 xf.f2 xf.vbnc xf.vbpc
tran 1n 7u

* ---- glitch: excursion from the level settled after each edge ----
meas tran v1 avg v(out) from=0.9u to=1u
meas tran v2 avg v(out) from=3.9u to=4u
meas tran v3 avg v(out) from=6.9u to=7u
meas tran hi1 max v(out) from=1u to=4u
meas tran lo1 min v(out) from=1u to=4u
meas tran hi2 max v(out) from=4u to=7u
meas tran lo2 min v(out) from=4u to=7u
let g1 = max(abs(hi1 - v2), abs(lo1 - v2)) / 0.78125e-3
let g2 = max(abs(hi2 - v3), abs(lo2 - v3)) / 0.78125e-3
echo glitch_to_lp_lsb = $&g1
echo glitch_to_fast_lsb = $&g2

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mode_blk.dat v(out) v(fs) v(vbp) v(vbn) v(xf.x2) v(xf.vnl) v(xf.vnlo) v(xf.x1) v(xf.cs) v(xf.f1) v(xf.f2) v(xf.vbnc) v(xf.vbpc)
.endc
.end

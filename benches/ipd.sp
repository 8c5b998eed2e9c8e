STIL ipd: power-down current of the whole DAC, VDD plus VREF
* ============================================================================
* ipd.sp: whole-DAC power-down current, VDD plus VREF
* ============================================================================
* The current is a transient's mean after EN falls, not an operating point's: a failed
* operating point would leave the latches undefined.
.include $ROOT/benches/inc/dac_top.sp
Ven_s en_s 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Vfast_s fast_s 0 {vdd}
Vrng_s rng_s 0 {vdd}
Vstb_s stb_s 0 {vdd}
Vd7_s d7_s 0 {vdd}
Vd6_s d6_s 0 0
Vd5_s d5_s 0 0
Vd4_s d4_s 0 0
Vd3_s d3_s 0 0
Vd2_s d2_s 0 0
Vd1_s d1_s 0 0
Vd0_s d0_s 0 0
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vsup) i(vref) v(en_s)
tran 1n 2u
wrdata ipd.dat i(vsup) i(vref) v(en_s)
.endc
.end

STIL ipd_midrail: power-down current with D7..D0, FAST, RNG and STB at VDD/2
* ============================================================================
* ipd_midrail.sp: power-down current, logic inputs at mid-rail
* ============================================================================
.include $ROOT/benches/inc/dac_top.sp

* ---- stimulus ----
* The latches take code 255 and RNG 1, the state that leaks the most, and EN falls at
* 300 ns with STB high; at 400 ns every logic input but EN goes to VDD/2 and stays there.
Ven_s   en_s   0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Vfast_s fast_s 0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vrng_s  rng_s  0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vstb_s  stb_s  0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vd7_s   d7_s   0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vd6_s   d6_s   0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vd5_s   d5_s   0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vd4_s   d4_s   0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vd3_s   d3_s   0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vd2_s   d2_s   0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vd1_s   d1_s   0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})
Vd0_s   d0_s   0 PWL(0 {vdd} 400n {vdd} 400.1n {vdd/2})

* ---- run ----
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

STIL ipd: power-down current of the whole DAC, VDD plus VREF
* ============================================================================
* ipd.sp: power-down current, latches holding code 255
* ============================================================================
.include $ROOT/benches/inc/dac_top.sp

* ---- stimulus ----
* The latches keep their code through power-down, and code 255 with RNG 1 leaks the most
* (0.655 uA against 0.639 uA for code 0, RNG 0, at ff_hot). The transient loads it, as a
* failed operating point would leave the latches undefined.
Ven_s   en_s   0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Vfast_s fast_s 0 {vdd}
Vrng_s  rng_s  0 {vdd}
Vstb_s  stb_s  0 {vdd}
Vd7_s   d7_s   0 {vdd}
Vd6_s   d6_s   0 {vdd}
Vd5_s   d5_s   0 {vdd}
Vd4_s   d4_s   0 {vdd}
Vd3_s   d3_s   0 {vdd}
Vd2_s   d2_s   0 {vdd}
Vd1_s   d1_s   0 {vdd}
Vd0_s   d0_s   0 {vdd}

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

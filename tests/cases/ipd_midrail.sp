STIL ipd_midrail: power-down current with D7..D0, FAST, RNG and STB at VDD/2
* Design review R8, the project's row ipd_midrail in signoff/stil.toml (corner ff_hot): the chip may
* hold the logic inputs at any level while the DAC sleeps, mid-rail included. This is the
* stimulus of benches/ipd.sp with every logic input but EN at VDD/2 through the front
* end's 1 kohm: EN high until 300 ns, then low; the DAC first runs with its inputs at
* mid-rail (whatever code and mode that gives), then sleeps with them there. The figure
* is i_pd_ua (benches/post/ipd.py), to compare with benches/ipd.sp at the same corner;
* the row's limit (1 uA) applies to it as well.
.include $ROOT/benches/inc/dac_top.sp
Ven_s en_s 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Vfast_s fast_s 0 {vdd/2}
Vrng_s rng_s 0 {vdd/2}
Vstb_s stb_s 0 {vdd/2}
Vd7_s d7_s 0 {vdd/2}
Vd6_s d6_s 0 {vdd/2}
Vd5_s d5_s 0 {vdd/2}
Vd4_s d4_s 0 {vdd/2}
Vd3_s d3_s 0 {vdd/2}
Vd2_s d2_s 0 {vdd/2}
Vd1_s d1_s 0 {vdd/2}
Vd0_s d0_s 0 {vdd/2}
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vsup) i(vref) v(en_s)
tran 1n 2u
wrdata ipd.dat i(vsup) i(vref) v(en_s)
.endc
.end

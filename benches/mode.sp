STIL mode: FAST toggled while awake, narrow range
* ============================================================================
* mode.sp: FAST 1 to 0 and back, codes 0, 128, 255
* ============================================================================
.include $ROOT/benches/inc/dac_top.sp
.param code=0

* ---- drives ----
* awake from the operating point, code loaded through the open latch
Ven_s en_s 0 {vdd}
Vrng_s rng_s 0 {vdd}
Vstb_s stb_s 0 {vdd}
* FAST falls at 100 ns and rises at 2.1 us; 100 ps edges
Vfast_s fast_s 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 2.1u 0 2.1001u {vdd})
Vd0_s d0_s 0 {vdd * (floor(code + 1e-6) - 2 * floor(code / 2 + 1e-6))}
Vd1_s d1_s 0 {vdd * (floor(code / 2 + 1e-6) - 2 * floor(code / 4 + 1e-6))}
Vd2_s d2_s 0 {vdd * (floor(code / 4 + 1e-6) - 2 * floor(code / 8 + 1e-6))}
Vd3_s d3_s 0 {vdd * (floor(code / 8 + 1e-6) - 2 * floor(code / 16 + 1e-6))}
Vd4_s d4_s 0 {vdd * (floor(code / 16 + 1e-6) - 2 * floor(code / 32 + 1e-6))}
Vd5_s d5_s 0 {vdd * (floor(code / 32 + 1e-6) - 2 * floor(code / 64 + 1e-6))}
Vd6_s d6_s 0 {vdd * (floor(code / 64 + 1e-6) - 2 * floor(code / 128 + 1e-6))}
Vd7_s d7_s 0 {vdd * floor(code / 128 + 1e-6)}

* ---- runs ----
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(fast_s) v(xdut.t0) v(xdut.t128) v(xdut.t255)
foreach c 0 128 255
  alterparam code = $c
  reset
  tran 2n 4.1u
  wrdata mode_{$c}.dat v(out) v(fast_s) v(xdut.t$c)
end
.endc
.end

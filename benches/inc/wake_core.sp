* ============================================================================
* wake_core.sp: wake from power-down's operating point, three codes
* ============================================================================
* EN rises at 100 ns with a 100 ps edge from the DC operating point of power-down, the
* state after an arbitrarily long sleep; fast (1 fast, 0 low power) from the including deck.
.include $ROOT/benches/inc/dac_top.sp
.param code=0
Ven_s en_s 0 PWL(0 0 100n 0 100.1n {vdd})
Vfast_s fast_s 0 {vdd * fast}
Vrng_s rng_s 0 {vdd}
* STB at 1: the code latch passes the code as soon as EN rises
Vstb_s stb_s 0 {vdd}
Vd0_s d0_s 0 {vdd * (floor(code + 1e-6) - 2 * floor(code / 2 + 1e-6))}
Vd1_s d1_s 0 {vdd * (floor(code / 2 + 1e-6) - 2 * floor(code / 4 + 1e-6))}
Vd2_s d2_s 0 {vdd * (floor(code / 4 + 1e-6) - 2 * floor(code / 8 + 1e-6))}
Vd3_s d3_s 0 {vdd * (floor(code / 8 + 1e-6) - 2 * floor(code / 16 + 1e-6))}
Vd4_s d4_s 0 {vdd * (floor(code / 16 + 1e-6) - 2 * floor(code / 32 + 1e-6))}
Vd5_s d5_s 0 {vdd * (floor(code / 32 + 1e-6) - 2 * floor(code / 64 + 1e-6))}
Vd6_s d6_s 0 {vdd * (floor(code / 64 + 1e-6) - 2 * floor(code / 128 + 1e-6))}
Vd7_s d7_s 0 {vdd * floor(code / 128 + 1e-6)}
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(en_s) v(fast_s) v(xdut.t0) v(xdut.t128) v(xdut.t255)
foreach c 0 128 255
  alterparam code = $c
  reset
  tran 2n 700n
  wrdata wake_{$c}.dat v(out) v(en_s) v(fast_s) v(xdut.t$c)
end
.endc

* STIL step bench core: narrow range, EN high, code 0 -> 255 at 100 ns and back to 0
* one hold later; params fast (1 fast, 0 low power) and hold from the including deck.
.include $ROOT/benches/inc/dac_top.sp
Ven_s en_s 0 {vdd}
Vfast_s fast_s 0 {vdd * fast}
Vrng_s rng_s 0 {vdd}
* STB at 1: the code latch passes D, whose bits switch together here
Vstb_s stb_s 0 {vdd}
Vd7_s d7_s 0 PWL(0 0 100n 0 100.1n {vdd} {100n + hold} {vdd} {100.1n + hold} 0)
Vd6_s d6_s 0 PWL(0 0 100n 0 100.1n {vdd} {100n + hold} {vdd} {100.1n + hold} 0)
Vd5_s d5_s 0 PWL(0 0 100n 0 100.1n {vdd} {100n + hold} {vdd} {100.1n + hold} 0)
Vd4_s d4_s 0 PWL(0 0 100n 0 100.1n {vdd} {100n + hold} {vdd} {100.1n + hold} 0)
Vd3_s d3_s 0 PWL(0 0 100n 0 100.1n {vdd} {100n + hold} {vdd} {100.1n + hold} 0)
Vd2_s d2_s 0 PWL(0 0 100n 0 100.1n {vdd} {100n + hold} {vdd} {100.1n + hold} 0)
Vd1_s d1_s 0 PWL(0 0 100n 0 100.1n {vdd} {100n + hold} {vdd} {100.1n + hold} 0)
Vd0_s d0_s 0 PWL(0 0 100n 0 100.1n {vdd} {100n + hold} {vdd} {100.1n + hold} 0)
.options method=gear reltol=1e-4

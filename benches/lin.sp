STIL lin: endpoint-corrected INL and DNL, both ranges, both follower modes
* One nested .dc sweep: the inner sweep steps the code 0..255, each point starting
* from the last solution; the outer one steps the mode (0 wide/low power, 1 wide/fast,
* 2 narrow/low power, 3 narrow/fast). Bench-side behavioural sources turn the code
* into bits, which reach the logic inputs through the front end's 1 kohm.
.include $ROOT/benches/inc/dac_frontend.sp
Vcode code 0 0
Vmode mode 0 0
Ben en_s 0 V = {vdd}
Bfast fast_s 0 V = {vdd} * (floor(v(mode) + 1e-6) - 2 * floor(v(mode) / 2 + 1e-6))
Brng rng_s 0 V = {vdd} * floor(v(mode) / 2 + 1e-6)
Bd0 d0_s 0 V = {vdd} * (floor(v(code) + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
Bd1 d1_s 0 V = {vdd} * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
Bd2 d2_s 0 V = {vdd} * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
Bd3 d3_s 0 V = {vdd} * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
Bd4 d4_s 0 V = {vdd} * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
Bd5 d5_s 0 V = {vdd} * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
Bd6 d6_s 0 V = {vdd} * (floor(v(code) / 64 + 1e-6) - 2 * floor(v(code) / 128 + 1e-6))
Bd7 d7_s 0 V = {vdd} * floor(v(code) / 128 + 1e-6)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(code) v(mode)
dc Vcode 0 255 1 Vmode 0 3 1
wrdata lin.dat v(code) v(mode) v(out)
.endc
.end

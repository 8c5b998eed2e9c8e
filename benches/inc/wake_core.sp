* ============================================================================
* wake_core.sp: wake bench core, DC start and three sleeps
* ============================================================================
* Codes 0 and 255. In power-down OUT rests at 0 V and SEL near 0 V, the first stage's
* outputs and the Miller node at VDD: code 255 asks the longest slew of OUT and the
* Miller node, code 0 the least gate drive of the input pair at the range's bottom.
.include $ROOT/benches/inc/dac_top.sp

* ---- code and its complement ----
.param code = 0
.param b0 = {floor(code + 1e-6) - 2 * floor(code / 2 + 1e-6)}
.param b1 = {floor(code / 2 + 1e-6) - 2 * floor(code / 4 + 1e-6)}
.param b2 = {floor(code / 4 + 1e-6) - 2 * floor(code / 8 + 1e-6)}
.param b3 = {floor(code / 8 + 1e-6) - 2 * floor(code / 16 + 1e-6)}
.param b4 = {floor(code / 16 + 1e-6) - 2 * floor(code / 32 + 1e-6)}
.param b5 = {floor(code / 32 + 1e-6) - 2 * floor(code / 64 + 1e-6)}
.param b6 = {floor(code / 64 + 1e-6) - 2 * floor(code / 128 + 1e-6)}
.param b7 = {floor(code / 128 + 1e-6)}

* ---- schedule ----
* EN rises at r0 from the DC operating point of power-down, then after sleeps of 1, 20
* and 500 ns. Each awake interval ends with the strobe block: D and RNG take the code and
* the narrow range at s, STB is high from s + 1 ns to s + 6 ns, and at s + 7 ns D and RNG
* return to the complement and the wide range as EN falls. Edges that coincide share the
* simulator's breakpoints, each of which costs about 25 time points.
.param edge  = 0.1n
.param r0    = 10n
.param s1    = {r0 + awake}
.param r1    = {s1 + 7n + 1n}
.param s2    = {r1 + awake}
.param r2    = {s2 + 7n + 20n}
.param s3    = {r2 + awake}
.param r3    = {s3 + 7n + 500n}

* ---- held code at the DC start ----
* The nine latches hold the code and the narrow range while the inputs say otherwise.
.ic v(xdut.xsel.xg_lat_0_u_lat.qint) = {vdd * b0} v(xdut.xsel.xg_lat_0_u_lat.qint_b) = {vdd * (1 - b0)}
.ic v(xdut.xsel.xg_lat_1_u_lat.qint) = {vdd * b1} v(xdut.xsel.xg_lat_1_u_lat.qint_b) = {vdd * (1 - b1)}
.ic v(xdut.xsel.xg_lat_2_u_lat.qint) = {vdd * b2} v(xdut.xsel.xg_lat_2_u_lat.qint_b) = {vdd * (1 - b2)}
.ic v(xdut.xsel.xg_lat_3_u_lat.qint) = {vdd * b3} v(xdut.xsel.xg_lat_3_u_lat.qint_b) = {vdd * (1 - b3)}
.ic v(xdut.xsel.xg_lat_4_u_lat.qint) = {vdd * b4} v(xdut.xsel.xg_lat_4_u_lat.qint_b) = {vdd * (1 - b4)}
.ic v(xdut.xsel.xg_lat_5_u_lat.qint) = {vdd * b5} v(xdut.xsel.xg_lat_5_u_lat.qint_b) = {vdd * (1 - b5)}
.ic v(xdut.xsel.xg_lat_6_u_lat.qint) = {vdd * b6} v(xdut.xsel.xg_lat_6_u_lat.qint_b) = {vdd * (1 - b6)}
.ic v(xdut.xsel.xg_lat_7_u_lat.qint) = {vdd * b7} v(xdut.xsel.xg_lat_7_u_lat.qint_b) = {vdd * (1 - b7)}
.ic v(xdut.xsel.xu_range_lat.qint)   = {vdd}      v(xdut.xsel.xu_range_lat.qint_b)   = 0

* ---- drives ----
Ven_s   en_s   0 PWL(0 0 {r0} 0 {r0 + edge} {vdd}
+                    {s1 + 7n} {vdd} {s1 + 7n + edge} 0 {r1} 0 {r1 + edge} {vdd}
+                    {s2 + 7n} {vdd} {s2 + 7n + edge} 0 {r2} 0 {r2 + edge} {vdd}
+                    {s3 + 7n} {vdd} {s3 + 7n + edge} 0 {r3} 0 {r3 + edge} {vdd})
Vfast_s fast_s 0 {vdd * fast}
Vstb_s  stb_s  0 PWL(0 0
+                    {s1 + 1n} 0 {s1 + 1n + edge} {vdd} {s1 + 6n} {vdd} {s1 + 6n + edge} 0
+                    {s2 + 1n} 0 {s2 + 1n + edge} {vdd} {s2 + 6n} {vdd} {s2 + 6n + edge} 0
+                    {s3 + 1n} 0 {s3 + 1n + edge} {vdd} {s3 + 6n} {vdd} {s3 + 6n + edge} 0)
Vrng_s  rng_s  0 PWL(0 0
+                    {s1} 0 {s1 + edge} {vdd} {s1 + 7n} {vdd} {s1 + 7n + edge} 0
+                    {s2} 0 {s2 + edge} {vdd} {s2 + 7n} {vdd} {s2 + 7n + edge} 0
+                    {s3} 0 {s3 + edge} {vdd} {s3 + 7n} {vdd} {s3 + 7n + edge} 0)
.subckt wake_bit out bit=0 s1=0 s2=0 s3=0 edge=0.1n
Vbit out 0 PWL(0 {vdd * (1 - bit)}
+              {s1} {vdd * (1 - bit)} {s1 + edge} {vdd * bit} {s1 + 7n} {vdd * bit} {s1 + 7n + edge} {vdd * (1 - bit)}
+              {s2} {vdd * (1 - bit)} {s2 + edge} {vdd * bit} {s2 + 7n} {vdd * bit} {s2 + 7n + edge} {vdd * (1 - bit)}
+              {s3} {vdd * (1 - bit)} {s3 + edge} {vdd * bit} {s3 + 7n} {vdd * bit} {s3 + 7n + edge} {vdd * (1 - bit)})
.ends wake_bit
Xd0_s d0_s wake_bit bit={b0} s1={s1} s2={s2} s3={s3}
Xd1_s d1_s wake_bit bit={b1} s1={s1} s2={s2} s3={s3}
Xd2_s d2_s wake_bit bit={b2} s1={s1} s2={s2} s3={s3}
Xd3_s d3_s wake_bit bit={b3} s1={s1} s2={s2} s3={s3}
Xd4_s d4_s wake_bit bit={b4} s1={s1} s2={s2} s3={s3}
Xd5_s d5_s wake_bit bit={b5} s1={s1} s2={s2} s3={s3}
Xd6_s d6_s wake_bit bit={b6} s1={s1} s2={s2} s3={s3}
Xd7_s d7_s wake_bit bit={b7} s1={s1} s2={s2} s3={s3}

* ---- runs, one transient a code ----
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(en_s) v(fast_s) v(stb_s) v(rng_s) v(d0_s) v(d1_s) v(d2_s) v(d3_s) v(d4_s)
+ v(d5_s) v(d6_s) v(d7_s) v(xdut.t0) v(xdut.t255)
foreach c 0 255
  alterparam code = $c
  reset
  tran 2n $wake_end
  wrdata wake_{$c}.dat v(out) v(en_s) v(fast_s) v(stb_s) v(rng_s) v(d0_s) v(d1_s) v(d2_s)
+ v(d3_s) v(d4_s) v(d5_s) v(d6_s) v(d7_s) v(xdut.t$c)
end
.endc

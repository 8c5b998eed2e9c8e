STIL step_lp: full-scale step settling, narrow range, low-power mode
* ============================================================================
* step_lp.sp: full-scale step, low power
* ============================================================================
.param fast=0 hold=1400n
.include $ROOT/benches/inc/step_core.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(d7_s)
tran 2n 2900n
wrdata step.dat v(out) v(d7_s)
.endc
.end

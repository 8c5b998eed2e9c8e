STIL step_fast: full-scale step settling, narrow range, fast mode
* ============================================================================
* step_fast.sp: full-scale step, fast mode
* ============================================================================
.param fast=1 hold=300n
.include $ROOT/benches/inc/step_core.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(d7_s)
tran 2n 700n
wrdata step.dat v(out) v(d7_s)
.endc
.end

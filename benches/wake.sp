STIL wake: EN edge to within 0.5 LSB of final, narrow range, fast mode
* Codes 0, 128 and 255, each from the DC operating point of power-down (the state after an
* arbitrarily long sleep); EN rises at 100 ns with a 100 ps edge. The bench and its runs are
* benches/inc/wake_core.sp, shared with wake_lp (low power).
.param fast=1
.include $ROOT/benches/inc/wake_core.sp
.end

STIL wake_lp: EN edge to within 0.5 LSB of final, narrow range, low-power mode
* Codes 0, 128 and 255, each from the DC operating point of power-down (the state after an
* arbitrarily long sleep); EN rises at 100 ns with a 100 ps edge, FAST held low throughout.
* The bench and its runs are benches/inc/wake_core.sp, shared with wake (fast mode).
.param fast=0
.include $ROOT/benches/inc/wake_core.sp
.end

STIL wake: EN edge to within 0.5 LSB of the held code, narrow range, fast mode
* ============================================================================
* wake.sp: wake from the DC start and three sleeps, fast mode
* ============================================================================
* wake_end is r3 + awake in benches/inc/wake_core.sp: 10 ns + 4 awake + 542 ns.
.param fast  = 1
.param awake = 320n
.control
set wake_end = 1832n
.endc
.include $ROOT/benches/inc/wake_core.sp
.end

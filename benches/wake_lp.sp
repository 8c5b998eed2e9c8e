STIL wake_lp: EN edge to within 0.5 LSB of the held code, narrow range, low-power mode
* ============================================================================
* wake_lp.sp: wake from the DC start and three sleeps, low power
* ============================================================================
* wake_end is r3 + awake in benches/inc/wake_core.sp: 10 ns + 4 awake + 542 ns.
.param fast  = 0
.param awake = 480n
.control
set wake_end = 2472n
.endc
.include $ROOT/benches/inc/wake_core.sp
.end

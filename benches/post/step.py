#!/usr/bin/env python3
"""step post script (step_fast, step_lp): full-scale settling, narrow range.

Reads step.dat (time, v(out), v(d7_s)). The code goes 0 -> 255 at the rising edge
of the bench's bit source and back at its falling edge; each step's window runs to
the next edge (or the end). t_settle is from the code edge to the last exit of
final +/- 0.5 LSB (LSB = 0.2 V / 256); the swing between the two finals must be at
least 250 LSB. t_settle_ns is the worst direction.
"""
import sys

import numpy as np

from common import TraceError, load, main
from settle import edge_time, settle_time

LSB = 0.2 / 256
MIN_SWING = 250 * LSB


def compute(path="step.dat"):
    d = load(path, ["time", "v(out)", "v(d7_s)"])
    t, v, code = d["time"], d["v(out)"], d["v(d7_s)"]
    high = float(np.max(code))
    if high < 0.5:
        raise TraceError("the code never steps")
    t_up = edge_time(t, code, True, high / 2)
    t_down = edge_time(t, code, False, high / 2)
    if t_down <= t_up:
        raise TraceError("the falling step comes before the rising one")
    up, v_top = settle_time(t, v, t_up, t_down, LSB / 2)
    down, v_bot = settle_time(t, v, t_down, t[-1], LSB / 2)
    if v_top - v_bot < MIN_SWING:
        raise TraceError(f"swing {(v_top - v_bot) * 1e3:.1f} mV is under 250 LSB")
    return [("t_settle_ns", max(up, down) * 1e9), ("t_settle_up_ns", up * 1e9),
            ("t_settle_down_ns", down * 1e9), ("swing_mv", (v_top - v_bot) * 1e3)]


if __name__ == "__main__":
    sys.exit(main(compute))

"""Mean supply current of the follower and its bias in each mode (bench idd).

The deck writes time, idd (the current drawn from the block's own supply, IBIAS included, in A),
vfast (the bench's FAST drive) and vout. A sample is in fast mode where vfast is above half its
peak, in low power where it is below; each mode's figure is the mean of idd over the last half of
its interval, where the transient has settled. Both modes must be present, and each current must be
above a floor: a dead bias (less than the 5 uA that IBIAS alone carries) gives no figure.

Figures: i_fast_ua, i_lp_ua (uA).
"""
import sys

import numpy as np

from common import TraceError, load, main

TRACE = "idd.dat"
FLOOR_UA = 5.0          # IBIAS alone is 5 uA; a live follower and bias draw more


def settled_mean(t, i, mask):
    """Time-weighted mean of i over the last half of the (single) interval where mask holds."""
    idx = np.nonzero(mask)[0]
    if len(idx) < 4:
        raise TraceError("a mode has too few samples")
    if np.any(np.diff(idx) != 1):
        raise TraceError("a mode's interval is not contiguous")
    t0, t1 = t[idx[0]], t[idx[-1]]
    sel = idx[t[idx] >= t0 + 0.5 * (t1 - t0)]
    if len(sel) < 2 or t[sel[-1]] <= t[sel[0]]:
        raise TraceError("settled window is empty")
    ts, xs = t[sel], i[sel]
    return float(np.sum(0.5 * (xs[1:] + xs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))


def compute(name=TRACE):
    d = load(name, ["time", "idd", "vfast"])
    t, i, vf = d["time"], d["idd"], d["vfast"]
    if np.any(np.diff(t) <= 0):
        raise TraceError("time is not rising")
    high = vf.max()
    if high <= 0:
        raise TraceError("FAST drive is never high")
    fast = vf > 0.5 * high
    i_fast = settled_mean(t, i, fast) * 1e6
    i_lp = settled_mean(t, i, ~fast) * 1e6
    for nm, val in (("fast", i_fast), ("low-power", i_lp)):
        if val < FLOOR_UA:
            raise TraceError(f"{nm} current {val:.3g} uA is below the {FLOOR_UA} uA floor: dead bias")
    return [("i_fast_ua", i_fast), ("i_lp_ua", i_lp)]


if __name__ == "__main__":
    sys.exit(main(compute))

#!/usr/bin/env python3
"""wake post script: EN edge to within 0.5 LSB of final, narrow range, one follower mode.

Usage: wake.py [fast|lp] (fast when no mode is given: the bench wake; lp for wake_lp).
Reads wake_0.dat, wake_128.dat, wake_255.dat (time, v(out), v(en_s), v(fast_s), the
selected tap v(xdut.t<code>)). The FAST drive must sit in the named mode over the whole
run (above 0.8 of EN's high level for fast, below 0.2 of it for lp): a trace of the
other mode, or one whose mode changes, gives no figure. For each code: the EN edge
is the bench source's rising crossing of half its high level; t_wake is from that
edge to the last exit of the band final +/- 0.5 LSB (LSB = 0.2 V / 256, the narrow
range's). The final value must lie within 2 LSB of the selected tap at the end of the
run, and OUT must have moved: a flat trace or one that never settles gives no
figure. t_wake_ns is the worst code.

v_peak_mv is the highest OUT after the EN edge, worst (highest) code: a wake that
throws OUT up before it settles (design review D2) shows here above the code's final
value. v_over_mv is the worst overshoot above its own final value over the codes
(0 when OUT never rises past it). A dip below the final value counts in neither.
"""
import sys

import numpy as np

from common import TraceError, load, main
from settle import edge_time, settle_time

LSB = 0.2 / 256
CODES = (0, 128, 255)
TAP_LIMIT = 2 * LSB
MODES = ("fast", "lp")


def check_mode(code, fast, high, mode):
    """FAST over the whole run, as a fraction of EN's high level: >= 0.8 in fast mode,
    <= 0.2 in low power."""
    lo, hi = float(np.min(fast)) / high, float(np.max(fast)) / high
    if mode == "fast" and lo < 0.8:
        raise TraceError(f"code {code}: FAST falls to {lo * high:.2f} V in a fast-mode wake")
    if mode == "lp" and hi > 0.2:
        raise TraceError(f"code {code}: FAST rises to {hi * high:.2f} V in a low-power wake")


def wake_one(code, mode="fast"):
    tap = f"v(xdut.t{code})"
    d = load(f"wake_{code}.dat", ["time", "v(out)", "v(en_s)", "v(fast_s)", tap])
    t, v = d["time"], d["v(out)"]
    high = float(np.max(d["v(en_s)"]))
    if high < 0.5:
        raise TraceError(f"code {code}: EN never rises")
    check_mode(code, d["v(fast_s)"], high, mode)
    t_edge = edge_time(t, d["v(en_s)"], True, high / 2)
    t_wake, final = settle_time(t, v, t_edge, t[-1], LSB / 2)
    if abs(final - d[tap][-1]) > TAP_LIMIT:
        raise TraceError(f"code {code}: final {final * 1e3:.2f} mV is not the tap's "
                         f"{d[tap][-1] * 1e3:.2f} mV")
    peak = float(np.max(v[t >= t_edge]))
    return t_wake, peak, final


def compute(mode="fast"):
    if mode not in MODES:
        raise TraceError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    res = {c: wake_one(c, mode) for c in CODES}
    times = {c: r[0] for c, r in res.items()}
    peaks = {c: r[1] for c, r in res.items()}
    over = max(max(r[1] - r[2], 0.0) for r in res.values())
    return [("t_wake_ns", max(times.values()) * 1e9)] + \
        [(f"t_wake_{c}_ns", times[c] * 1e9) for c in CODES] + \
        [("v_peak_mv", max(peaks.values()) * 1e3), ("v_over_mv", over * 1e3)] + \
        [(f"v_peak_{c}_mv", peaks[c] * 1e3) for c in CODES]


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: wake.py [fast|lp]")
    sys.exit(main(lambda: compute(sys.argv[1] if len(sys.argv) == 2 else "fast")))

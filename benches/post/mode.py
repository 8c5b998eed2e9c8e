#!/usr/bin/env python3
# ============================================================================
# mode.py: OUT's excursion and settling after FAST edges
# ============================================================================
import sys

import numpy as np

from common import TraceError, load, main
from settle import edge_time

LSB = 0.2 / 256
CODES = (0, 128, 255)
TAP_LIMIT = 2 * LSB
# the last QUIET seconds before each edge and at the end must stay within QUIET_BAND of
# their mean: a mode change still under way there gives no figure
QUIET = 200e-9
QUIET_BAND = 0.25 * LSB


def settled_level(t, v, t_end, what):
    sel = (t >= t_end - QUIET) & (t <= t_end)
    if np.count_nonzero(sel) < 2:
        raise TraceError(f"{what}: too few points before {t_end * 1e9:.0f} ns")
    level = float(np.mean(v[sel]))
    if np.max(np.abs(v[sel] - level)) > QUIET_BAND:
        raise TraceError(f"{what}: OUT still moving in the {QUIET * 1e9:.0f} ns before "
                         f"{t_end * 1e9:.0f} ns")
    return level


def after_edge(t, v, t_edge, t_end, final):
    """Largest |OUT - final| from the edge to t_end, and the time from the edge to the last
    exit of final +/- 0.5 LSB (0 when OUT never leaves it)."""
    win = (t >= t_edge) & (t <= t_end)
    tw, dev = t[win], np.abs(v[win] - final)
    outside = np.flatnonzero(dev > LSB / 2)
    t_settle = 0.0 if len(outside) == 0 else tw[min(outside[-1] + 1, len(tw) - 1)] - t_edge
    return float(np.max(dev)), float(t_settle)


def mode_one(code):
    tap = f"v(xdut.t{code})"
    d = load(f"mode_{code}.dat", ["time", "v(out)", "v(fast_s)", tap])
    t, v, fast = d["time"], d["v(out)"], d["v(fast_s)"]
    high = float(np.max(fast))
    if high < 0.5 or fast[0] < high / 2:
        raise TraceError(f"code {code}: FAST does not start high")
    t_fall = edge_time(t, fast, False, high / 2)
    later = t > t_fall
    t_rise = edge_time(t[later], fast[later], True, high / 2)
    t_end = t[-1]
    start = settled_level(t, v, t_fall, f"code {code} before the fall")
    low = settled_level(t, v, t_rise, f"code {code} in low power")
    end = settled_level(t, v, t_end, f"code {code} at the end")
    if abs(end - d[tap][-1]) > TAP_LIMIT:
        raise TraceError(f"code {code}: final {end * 1e3:.2f} mV is not the tap's "
                         f"{d[tap][-1] * 1e3:.2f} mV")
    to_lp = after_edge(t, v, t_fall, t_rise, low)
    to_fast = after_edge(t, v, t_rise, t_end, end)
    return to_lp, to_fast, low - start


def compute():
    res = {c: mode_one(c) for c in CODES}
    g_lp = {c: r[0][0] / LSB for c, r in res.items()}
    g_fast = {c: r[1][0] / LSB for c, r in res.items()}
    s_lp = {c: r[0][1] * 1e9 for c, r in res.items()}
    s_fast = {c: r[1][1] * 1e9 for c, r in res.items()}
    shift = max(abs(r[2]) for r in res.values()) / LSB
    return [("glitch_lsb", max(max(g_lp.values()), max(g_fast.values()))),
            ("t_settle_ns", max(max(s_lp.values()), max(s_fast.values()))),
            ("glitch_to_lp_lsb", max(g_lp.values())),
            ("glitch_to_fast_lsb", max(g_fast.values())),
            ("t_settle_to_lp_ns", max(s_lp.values())),
            ("t_settle_to_fast_ns", max(s_fast.values())),
            ("shift_lsb", shift)] + \
        [(f"glitch_{c}_lsb", max(g_lp[c], g_fast[c])) for c in CODES]


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: mode.py")
    sys.exit(main(compute))

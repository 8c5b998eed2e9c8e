"""Settling of a step or wake trace: shared by the wake and step post scripts.

A trace settles at the last time it is outside the band final +/- half_band,
where final is its mean over the window's last FINAL_WINDOW seconds. A trace
that is still outside the band inside that final window has not settled.
"""
import numpy as np

from common import TraceError

FINAL_WINDOW = 20e-9


def edge_time(t, v, rising, level):
    """First time v crosses level in the given direction (linear interpolation)."""
    above = v > level
    idx = np.flatnonzero(above[1:] != above[:-1]) + 1
    for i in idx:
        if above[i] == rising:
            t0, t1, v0, v1 = t[i - 1], t[i], v[i - 1], v[i]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise TraceError(f"no {'rising' if rising else 'falling'} edge through {level:.3g} V")


def final_value(t, v, t_end):
    sel = (t >= t_end - FINAL_WINDOW) & (t <= t_end)
    if np.count_nonzero(sel) < 2:
        raise TraceError("too few points in the final window")
    return float(np.mean(v[sel]))


def settle_time(t, v, t_edge, t_end, half_band):
    """Time from t_edge to the last exit of the band around the final value.

    Returns (t_settle, final). Fails on a trace that sits inside the band from
    the edge on (it never moved) or is outside it in the final window.
    """
    final = final_value(t, v, t_end)
    win = (t >= t_edge) & (t <= t_end)
    tw, vw = t[win], v[win]
    outside = np.abs(vw - final) > half_band
    if not np.any(outside):
        raise TraceError("the output never leaves the band: it did not move")
    last = np.flatnonzero(outside)[-1]
    if last == len(tw) - 1 or tw[last] > t_end - FINAL_WINDOW:
        raise TraceError("the output has not settled by the end of its window")
    # the exit lies between the last outside point and the next one
    t0, t1 = tw[last], tw[last + 1]
    e0, e1 = abs(vw[last] - final) - half_band, abs(vw[last + 1] - final) - half_band
    t_exit = t0 + e0 * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return t_exit - t_edge, final

#!/usr/bin/env python3
"""ipd post script: power-down current of the whole DAC, VDD plus VREF.

Reads ipd.dat (time, i(vsup), i(vref), v(en_s)). ngspice gives a source's current
into its + node, so the current the DAC draws is -(i(vsup) + i(vref)). i_pd is its
time average over the last PD_WINDOW of the run, which must lie after EN fell; the
DAC must have drawn at least ACTIVE_FLOOR while EN was high (a DAC that never ran
is no power-down figure), and a clearly negative power-down current is a sign error.
"""
import sys

import numpy as np

from common import TraceError, load, main
from settle import edge_time

PD_WINDOW = 200e-9
ACTIVE_FLOOR = 10e-6
NEG_LIMIT = -1e-9


def mean_over(t, y, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise TraceError("too few points in a window")
    return float(np.trapezoid(y[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def compute(path="ipd.dat"):
    d = load(path, ["time", "i(vsup)", "i(vref)", "v(en_s)"])
    t = d["time"]
    i_dac = -(d["i(vsup)"] + d["i(vref)"])
    high = float(np.max(d["v(en_s)"]))
    if high < 0.5:
        raise TraceError("EN is never high: the DAC never ran")
    t_fall = edge_time(t, d["v(en_s)"], False, high / 2)
    if t[-1] - PD_WINDOW <= t_fall:
        raise TraceError("the power-down window starts before EN falls")
    i_active = mean_over(t, i_dac, max(t[0], t_fall - 100e-9), t_fall - 1e-9)
    if i_active < ACTIVE_FLOOR:
        raise TraceError(f"active current {i_active * 1e6:.2f} uA: the DAC never ran")
    i_pd = mean_over(t, i_dac, t[-1] - PD_WINDOW, t[-1])
    if i_pd < NEG_LIMIT:
        raise TraceError(f"power-down current {i_pd * 1e6:.3f} uA is negative")
    return [("i_pd_ua", i_pd * 1e6), ("i_active_ua", i_active * 1e6)]


if __name__ == "__main__":
    sys.exit(main(compute))

#!/usr/bin/env python3
"""boundary post script (boundary, boundary_lp): one-LSB steps across coarse
boundaries, narrow range (design review D6). Usage: boundary.py fast|lp

Reads boundary.dat (time, v(out), v(xdut.sel), v(fast_s), v(d0_s) .. v(d7_s)). The code
is read from the bit sources (a bit is 1 above half the highest bit level), the mode
from v(fast_s). Each code change opens a window that runs to the next code or mode
change (or the end). The steps measured are the one-LSB steps across the coarse
boundaries 15/16, 127/128 and 239/240, up and down, in the mode that the argument
names: all six must be in the trace, and no step in the other mode. Other code changes
only move the code and are not measured.

For each measured step, with v_before the mean of OUT over the last 20 ns before the
edge and v_after its final value (settle.final_value):
- OUT must have been quiet before the edge (within a quarter LSB of v_before),
  v_after - v_before must be 0.5 to 1.5 LSB in the code's direction, and v_after must
  lie within a quarter LSB of the same code's v_before at the step back in that mode
  (a slow tail, which drags the final value with it, fails here);
- glitch: OUT's largest excursion outside [min(v_before, v_after), max(...)], in LSB;
- t_settle: from the code edge to OUT's last exit of v_after +/- 0.5 LSB
  (settle.settle_time), which must come before the window's last 20 ns.
LSB = 0.2 V / 256 (narrow range). Figures: glitch_lsb and t_settle_ns, the worst over
the six steps, and sel_glitch_lsb, the same excursion measure on SEL (the follower's
input). One line for each step (no figure) says where each worst comes from.
"""
import sys

import numpy as np

from common import TraceError, load, main
from settle import FINAL_WINDOW, final_value, settle_time

LSB = 0.2 / 256
BITS = [f"v(d{b}_s)" for b in range(8)]
COLUMNS = ["time", "v(out)", "v(xdut.sel)", "v(fast_s)"] + BITS
BOUNDARIES = [(15, 16), (127, 128), (239, 240)]
MODES = ("fast", "lp")
MERGE = 1e-9          # code changes closer than this are one edge
MIN_LEVEL = 0.5       # V: a logic high below this is no logic level
QUIET = LSB / 4       # OUT's largest wander in the 20 ns before a measured edge
STEP_MIN, STEP_MAX = 0.5 * LSB, 1.5 * LSB


def crossing(t, v, i, level):
    """Time at which v crosses level between samples i-1 and i."""
    v0, v1 = v[i - 1], v[i]
    if v1 == v0:
        return t[i]
    return t[i - 1] + (level - v0) * (t[i] - t[i - 1]) / (v1 - v0)


def code_edges(t, bits, level):
    """[(t_edge, code_before, code_after)] from the bit traces."""
    high = np.column_stack([b > level for b in bits])
    code = high @ (1 << np.arange(len(bits)))
    idx = np.flatnonzero(code[1:] != code[:-1]) + 1
    edges = []
    for i in idx:
        changed = np.flatnonzero(high[i] != high[i - 1])
        t_e = crossing(t, bits[changed[0]], i, level)
        if edges and t_e - edges[-1][0] < MERGE:
            edges[-1] = (edges[-1][0], edges[-1][1], int(code[i]))
        else:
            edges.append((t_e, int(code[i - 1]), int(code[i])))
    return [e for e in edges if e[1] != e[2]]


def mode_edges(t, fast, level):
    above = fast > level
    idx = np.flatnonzero(above[1:] != above[:-1]) + 1
    return [crossing(t, fast, i, level) for i in idx]


def excursion(t, v, t0, t1, a, b):
    """Largest excursion of v over [t0, t1] outside [min(a, b), max(a, b)], >= 0."""
    win = (t >= t0) & (t <= t1)
    if np.count_nonzero(win) < 2:
        raise TraceError(f"too few points in the window at {t0 * 1e9:.1f} ns")
    vw = v[win]
    return max(0.0, float(np.max(vw)) - max(a, b), min(a, b) - float(np.min(vw)))


def steps(path, mode):
    """One dict per measured step: mode, codes, glitch (LSB), SEL's glitch, t_settle (s)."""
    if mode not in MODES:
        raise TraceError(f"mode {mode!r} is neither fast nor lp")
    d = load(path, COLUMNS)
    t, out, sel, fast = d["time"], d["v(out)"], d["v(xdut.sel)"], d["v(fast_s)"]
    bits = [d[b] for b in BITS]
    if np.any(np.diff(t) <= 0):
        raise TraceError("time does not increase")
    high = max(float(np.max(b)) for b in bits)
    if high < MIN_LEVEL:
        raise TraceError("the bit sources never reach a logic high")
    level = high / 2
    edges = code_edges(t, bits, level)
    if not edges:
        raise TraceError("the code never changes")
    stops = sorted([e[0] for e in edges] + mode_edges(t, fast, level) + [t[-1]])
    found = []
    for t_e, a, b in edges:
        if abs(a - b) != 1 or (min(a, b), max(a, b)) not in BOUNDARIES:
            continue
        t_end = min(s for s in stops if s > t_e + MERGE)
        step_mode = "fast" if np.interp(t_e, t, fast) > level else "lp"
        pre = (t >= t_e - FINAL_WINDOW) & (t <= t_e)
        if np.count_nonzero(pre) < 2 or t_e - FINAL_WINDOW < t[0]:
            raise TraceError(f"{a}->{b} at {t_e * 1e9:.1f} ns: no settled trace before the edge")
        v_before = float(np.mean(out[pre]))
        if np.max(np.abs(out[pre] - v_before)) > QUIET:
            raise TraceError(f"{a}->{b} at {t_e * 1e9:.1f} ns: OUT still moves before the edge")
        t_set, v_after = settle_time(t, out, t_e, t_end, LSB / 2)
        rise = (v_after - v_before) * (1 if b > a else -1)
        if not STEP_MIN <= rise <= STEP_MAX:
            raise TraceError(f"{a}->{b} at {t_e * 1e9:.1f} ns: OUT moved {rise / LSB:+.2f} LSB"
                             " in the code's direction, not one LSB")
        s_before = float(np.mean(sel[pre]))
        s_after = final_value(t, sel, t_end)
        found.append({"mode": step_mode, "from": a, "to": b, "t_edge": t_e,
                      "v_before": v_before, "v_after": v_after,
                      "glitch": excursion(t, out, t_e, t_end, v_before, v_after) / LSB,
                      "sel_glitch": excursion(t, sel, t_e, t_end, s_before, s_after) / LSB,
                      "t_settle": t_set})
    other = [s for s in found if s["mode"] != mode]
    if other:
        raise TraceError(f"steps in {other[0]['mode']} mode, the bench is {mode}")
    want = {(mode, a, b) for lo, hi in BOUNDARIES for a, b in ((lo, hi), (hi, lo))}
    have = [(s["mode"], s["from"], s["to"]) for s in found]
    missing = sorted(want - set(have))
    if missing:
        raise TraceError("steps missing: " + ", ".join(f"{m} {a}->{b}" for m, a, b in missing))
    if len(have) != len(set(have)):
        raise TraceError("a step appears twice")
    # a slow tail drags the final value with it: each code's level after a step must
    # agree with the same code's settled level before the reverse step, in that mode
    by_key = {(s["mode"], s["from"], s["to"]): s for s in found}
    for (m, a, b), s in by_key.items():
        other = by_key[(m, b, a)]["v_before"]
        if abs(s["v_after"] - other) > QUIET:
            raise TraceError(f"{m} {a}->{b}: OUT ends {(s['v_after'] - other) / LSB:+.2f} LSB"
                             f" from code {b}'s level before the step back: not settled")
    return found


def compute(mode, path="boundary.dat"):
    found = steps(path, mode)
    for s in found:
        print(f"# {s['mode']:4s} {s['from']:3d} -> {s['to']:3d} at {s['t_edge'] * 1e9:7.1f} ns:"
              f" glitch {s['glitch']:.3f} LSB, SEL {s['sel_glitch']:.3f} LSB,"
              f" settled in {s['t_settle'] * 1e9:.1f} ns")
    return [("glitch_lsb", max(s["glitch"] for s in found)),
            ("t_settle_ns", max(s["t_settle"] for s in found) * 1e9),
            ("sel_glitch_lsb", max(s["sel_glitch"] for s in found))]


if __name__ == "__main__":
    sys.exit(main(lambda: compute(sys.argv[1] if len(sys.argv) > 1 else "")))

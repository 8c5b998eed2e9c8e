#!/usr/bin/env python3
"""boundary post script (boundary, boundary_lp): one-LSB steps across coarse
boundaries and in-group carries, narrow range, some with skew between the code's bits
(design reviews D6 and E2). Usage: boundary.py fast|lp

Reads boundary.dat (time, v(out), v(xdut.sel), v(fast_s), v(stb_s), v(d0_s) .. v(d7_s)).
The code is read from the bit sources (a bit is 1 above half the highest bit level), the
mode from v(fast_s), the strobe from v(stb_s). Bit changes less than MERGE apart are one
code step: the bits that cross within SPLIT of the first one lead, the others follow; a
step whose bits all cross within SPLIT is a step with every bit at once. Each step opens
a window that runs to the next step, mode change or STB fall (or the end).

The steps measured, each up and down, in the mode that the argument names:
- 15/16, 127/128, 239/240 with every bit at once and STB at 1 (the latch transparent);
- 15/16 led by D[3:0] and led by D4, 7/8 led by D[2:0] and led by D3, skewed: STB must
  fall before the first bit and rise after the last, within the step's lead-in (LEAD).
All fourteen must be in the trace, none twice, and no step in the other mode. Other code
changes only move the code and are not measured.

For each measured step, from t0 (the first bit's edge, or STB's fall if earlier), with
v_before the mean of OUT over the 20 ns before t0 and v_after its final value
(settle.final_value):
- OUT must have been quiet before t0 (within a quarter LSB of v_before),
  v_after - v_before must be 0.5 to 1.5 LSB in the code's direction, and v_after must
  lie within a quarter LSB of the same code's v_before at the step back in that mode
  with the same lead (a slow tail, which drags the final value with it, fails here);
- glitch: OUT's largest excursion outside [min(v_before, v_after), max(...)], in LSB;
- t_settle: from t0 to OUT's last exit of v_after +/- 0.5 LSB (settle.settle_time),
  which must come before the window's last 20 ns.
LSB = 0.2 V / 256 (narrow range). Figures: glitch_lsb and t_settle_ns, the worst over
the fourteen steps; skew_glitch_lsb and skew_settle_ns, the worst over the eight skewed
ones; sel_glitch_lsb, the same excursion measure on SEL (the follower's input). One line
for each step (no figure) says where each worst comes from.
"""
import sys

import numpy as np

from common import TraceError, load, main
from settle import FINAL_WINDOW, final_value, settle_time

LSB = 0.2 / 256
BITS = [f"v(d{b}_s)" for b in range(8)]
COLUMNS = ["time", "v(out)", "v(xdut.sel)", "v(fast_s)", "v(stb_s)"] + BITS
BOUNDARIES = [(15, 16), (127, 128), (239, 240)]
# skewed steps: (low code, high code) and the two leads (masks of the bits moving first)
SKEWED = {(15, 16): (0x0F, 0x10), (7, 8): (0x07, 0x08)}
MODES = ("fast", "lp")
MERGE = 3e-9          # bit changes closer than this are one step (the skew is 1 ns)
SPLIT = 0.3e-9        # bits crossing within this of the first one lead the step
LEAD = 10e-9          # STB's fall before a skewed step's first bit: at most this early
MIN_LEVEL = 0.5       # V: a logic high below this is no logic level
QUIET = LSB / 4       # OUT's largest wander in the 20 ns before a measured step
STEP_MIN, STEP_MAX = 0.5 * LSB, 1.5 * LSB


def crossing(t, v, i, level):
    """Time at which v crosses level between samples i-1 and i."""
    v0, v1 = v[i - 1], v[i]
    if v1 == v0:
        return t[i]
    return t[i - 1] + (level - v0) * (t[i] - t[i - 1]) / (v1 - v0)


def code_edges(t, bits, level):
    """[(t_first, t_last, code_before, code_after, lead)] from the bit traces: bit changes
    less than MERGE apart make one step; lead is the mask of the bits that crossed within
    SPLIT of the first, or None when every moved bit did."""
    crossings = []          # (time, bit)
    for b, v in enumerate(bits):
        above = v > level
        for i in np.flatnonzero(above[1:] != above[:-1]) + 1:
            crossings.append((crossing(t, v, i, level), b))
    crossings.sort()
    high = np.column_stack([b > level for b in bits])
    code0 = int(high[0] @ (1 << np.arange(len(bits))))
    groups = []
    for tc, b in crossings:
        if groups and tc - groups[-1][-1][0] < MERGE:
            groups[-1].append((tc, b))
        else:
            groups.append([(tc, b)])
    edges = []
    code = code0
    for g in groups:
        new = code
        for _, b in g:
            new ^= 1 << b
        moved = code ^ new
        if moved:
            t_first, t_last = g[0][0], g[-1][0]
            lead = 0
            for tc, b in g:
                if tc - t_first < SPLIT:
                    lead |= 1 << b
            lead &= moved
            edges.append((t_first, t_last, code, new, None if lead == moved else lead))
        code = new
    return edges


def level_edges(t, v, level, rising=None):
    """Times at which v crosses level (rising only, falling only, or both)."""
    above = v > level
    idx = np.flatnonzero(above[1:] != above[:-1]) + 1
    return [crossing(t, v, i, level) for i in idx if rising is None or above[i] == rising]


def excursion(t, v, t0, t1, a, b):
    """Largest excursion of v over [t0, t1] outside [min(a, b), max(a, b)], >= 0."""
    win = (t >= t0) & (t <= t1)
    if np.count_nonzero(win) < 2:
        raise TraceError(f"too few points in the window at {t0 * 1e9:.1f} ns")
    vw = v[win]
    return max(0.0, float(np.max(vw)) - max(a, b), min(a, b) - float(np.min(vw)))


def wanted(mode):
    """The keys (mode, from, to, lead) of the fourteen measured steps."""
    keys = {(mode, a, b, None) for lo, hi in BOUNDARIES for a, b in ((lo, hi), (hi, lo))}
    for (lo, hi), leads in SKEWED.items():
        for lead in leads:
            keys |= {(mode, lo, hi, lead), (mode, hi, lo, lead)}
    return keys


def steps(path, mode):
    """One dict per measured step: mode, codes, lead, glitch (LSB), SEL's glitch,
    t_settle (s)."""
    if mode not in MODES:
        raise TraceError(f"mode {mode!r} is neither fast nor lp")
    d = load(path, COLUMNS)
    t, out, sel, fast, stb = (d["time"], d["v(out)"], d["v(xdut.sel)"], d["v(fast_s)"],
                              d["v(stb_s)"])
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
    stb_falls = level_edges(t, stb, level, rising=False)
    stb_rises = level_edges(t, stb, level, rising=True)
    stops = sorted([e[0] for e in edges] + level_edges(t, fast, level) + stb_falls + [t[-1]])
    found = []
    for t_first, t_last, a, b, lead in edges:
        pair = (min(a, b), max(a, b))
        if abs(a - b) != 1 or (pair not in BOUNDARIES and pair not in SKEWED):
            continue
        where = f"{a}->{b} at {t_first * 1e9:.1f} ns"
        falls = [x for x in stb_falls if t_first - LEAD <= x <= t_first]
        t0 = falls[-1] if falls else t_first
        t_end = min(s for s in stops if s > t_last + 1e-12 and s > t0 + MERGE)
        if lead is None:
            if pair not in BOUNDARIES:
                continue
            if np.min(stb[(t >= t0 - FINAL_WINDOW) & (t <= t_end)]) < level:
                raise TraceError(f"{where}: every bit at once, but STB is not held at 1")
        else:
            if pair not in SKEWED or lead not in SKEWED[pair]:
                raise TraceError(f"{where}: bits {lead:#04x} lead, not a split the bench makes")
            rises = [x for x in stb_rises if t_last < x < t_end]
            if not falls or not rises or np.interp(t_first, t, stb) > level:
                raise TraceError(f"{where}: skewed, but not strobed (STB must fall before the"
                                 " first bit and rise after the last)")
        step_mode = "fast" if np.interp(t_first, t, fast) > level else "lp"
        pre = (t >= t0 - FINAL_WINDOW) & (t <= t0)
        if np.count_nonzero(pre) < 2 or t0 - FINAL_WINDOW < t[0]:
            raise TraceError(f"{where}: no settled trace before the step")
        v_before = float(np.mean(out[pre]))
        if np.max(np.abs(out[pre] - v_before)) > QUIET:
            raise TraceError(f"{where}: OUT still moves before the step")
        t_set, v_after = settle_time(t, out, t0, t_end, LSB / 2)
        rise = (v_after - v_before) * (1 if b > a else -1)
        if not STEP_MIN <= rise <= STEP_MAX:
            raise TraceError(f"{where}: OUT moved {rise / LSB:+.2f} LSB in the code's direction,"
                             " not one LSB")
        s_before = float(np.mean(sel[pre]))
        s_after = final_value(t, sel, t_end)
        found.append({"mode": step_mode, "from": a, "to": b, "lead": lead, "t_edge": t0,
                      "v_before": v_before, "v_after": v_after,
                      "glitch": excursion(t, out, t0, t_end, v_before, v_after) / LSB,
                      "sel_glitch": excursion(t, sel, t0, t_end, s_before, s_after) / LSB,
                      "t_settle": t_set})
    other = [s for s in found if s["mode"] != mode]
    if other:
        raise TraceError(f"steps in {other[0]['mode']} mode, the bench is {mode}")
    have = [(s["mode"], s["from"], s["to"], s["lead"]) for s in found]
    missing = sorted(wanted(mode) - set(have), key=str)
    if missing:
        raise TraceError("steps missing: " + ", ".join(
            f"{m} {a}->{b}" + ("" if ld is None else f" led by {ld:#04x}") for m, a, b, ld in missing))
    if len(have) != len(set(have)):
        raise TraceError("a step appears twice")
    # a slow tail drags the final value with it: each code's level after a step must
    # agree with the same code's settled level before the reverse step, in that mode
    by_key = {(s["mode"], s["from"], s["to"], s["lead"]): s for s in found}
    for (m, a, b, ld), s in by_key.items():
        other = by_key[(m, b, a, ld)]["v_before"]
        if abs(s["v_after"] - other) > QUIET:
            raise TraceError(f"{m} {a}->{b}: OUT ends {(s['v_after'] - other) / LSB:+.2f} LSB"
                             f" from code {b}'s level before the step back: not settled")
    return found


def compute(mode, path="boundary.dat"):
    found = steps(path, mode)
    for s in found:
        how = "all bits" if s["lead"] is None else f"led by {s['lead']:#04x}"
        print(f"# {s['mode']:4s} {s['from']:3d} -> {s['to']:3d} {how:13s} at"
              f" {s['t_edge'] * 1e9:7.1f} ns: glitch {s['glitch']:.3f} LSB,"
              f" SEL {s['sel_glitch']:.3f} LSB, settled in {s['t_settle'] * 1e9:.1f} ns")
    skewed = [s for s in found if s["lead"] is not None]
    return [("glitch_lsb", max(s["glitch"] for s in found)),
            ("t_settle_ns", max(s["t_settle"] for s in found) * 1e9),
            ("skew_glitch_lsb", max(s["glitch"] for s in skewed)),
            ("skew_settle_ns", max(s["t_settle"] for s in skewed) * 1e9),
            ("sel_glitch_lsb", max(s["sel_glitch"] for s in found))]


if __name__ == "__main__":
    sys.exit(main(lambda: compute(sys.argv[1] if len(sys.argv) > 1 else "")))

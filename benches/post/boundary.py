#!/usr/bin/env python3
# ============================================================================
# boundary.py: glitch and settling of boundary and range steps
# ============================================================================
import sys

import numpy as np

from common import TraceError, load, main
from settle import FINAL_WINDOW, final_value, settle_time

LSB = 0.2 / 256
BITS = [f"v(d{b}_s)" for b in range(8)]
COLUMNS = ["time", "v(out)", "v(xdut.sel)", "v(fast_s)", "v(rng_s)", "v(stb_s)"] + BITS
MODES = ("fast", "lp")

# ---- measured steps ----
# A state is the code with WIDE set for the wide range; lead is None for every bit at once
# with STB at 1, else the inputs that move first (WIDE for RNG), strobed.
WIDE = 0x100
STEPS = {(15, 16, 0x0F), (16, 15, 0x10),
         (7, 8, 0x08), (8, 7, 0x07),
         (127, 128, None), (128, 127, None), (239, 240, None), (240, 239, None),
         (WIDE | 146, 128, WIDE), (128, WIDE | 146, 0x12)}

# ---- limits of the trace ----
MERGE = 3e-9          # input changes closer than this are one step (the skew is 1 ns)
SPLIT = 0.3e-9        # inputs crossing within this of the first one lead the step
LEAD = 10e-9          # STB's fall before a strobed step's first input: at most this early
MIN_LEVEL = 0.5       # V: a logic high below this is no logic level
QUIET = LSB / 4       # OUT's largest wander in the 20 ns before a measured step

# A range step's two levels are 0.5 LSB apart by design, and the ranges' own gain and
# offset errors move that by a few tenths of an LSB, so its size is held to a wider band.
STEP_BAND = 0.5 * LSB
RANGE_BAND = 1.0 * LSB


def nominal(state):
    """OUT's ideal level of a state (V)."""
    code = state & 0xFF
    return 0.1 + code * 0.35 / 256 if state & WIDE else 0.2 + code * LSB


def label(state):
    return f"w{state & 0xFF}" if state & WIDE else str(state)


def crossing(t, v, i, level):
    """Time at which v crosses level between samples i-1 and i."""
    v0, v1 = v[i - 1], v[i]
    if v1 == v0:
        return t[i]
    return t[i - 1] + (level - v0) * (t[i] - t[i - 1]) / (v1 - v0)


def code_edges(t, bits, level):
    """[(t_first, t_last, state_before, state_after, lead)] from the input traces, bit b of
    the state from bits[b]; lead is the mask of the inputs that crossed within SPLIT of the
    first, or None when every moved input did."""
    crossings = []
    for b, v in enumerate(bits):
        above = v > level
        for i in np.flatnonzero(above[1:] != above[:-1]) + 1:
            crossings.append((crossing(t, v, i, level), b))
    crossings.sort()
    high = np.column_stack([b > level for b in bits])
    state = int(high[0] @ (1 << np.arange(len(bits))))

    groups = []
    for tc, b in crossings:
        if groups and tc - groups[-1][-1][0] < MERGE:
            groups[-1].append((tc, b))
        else:
            groups.append([(tc, b)])

    edges = []
    for g in groups:
        new = state
        for _, b in g:
            new ^= 1 << b
        moved = state ^ new
        if moved:
            t_first, t_last = g[0][0], g[-1][0]
            lead = 0
            for tc, b in g:
                if tc - t_first < SPLIT:
                    lead |= 1 << b
            lead &= moved
            edges.append((t_first, t_last, state, new, None if lead == moved else lead))
        state = new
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
    return {(mode, a, b, lead) for a, b, lead in STEPS}


def describe(key):
    m, a, b, lead = key
    how = "" if lead is None else f" led by {lead:#05x}"
    return f"{m} {label(a)}->{label(b)}{how}"


def steps(path, mode):
    """One dict per measured step: mode, states, lead, glitch (LSB), SEL's glitch,
    t_settle (s)."""
    if mode not in MODES:
        raise TraceError(f"mode {mode!r} is neither fast nor lp")
    d = load(path, COLUMNS)
    t, out, sel, fast, stb = (d["time"], d["v(out)"], d["v(xdut.sel)"], d["v(fast_s)"],
                              d["v(stb_s)"])
    high = max(float(np.max(d[b])) for b in BITS)
    if high < MIN_LEVEL:
        raise TraceError("the bit sources never reach a logic high")
    level = high / 2

    # RNG low is the wide range: its complement is the state's ninth bit
    inputs = [d[b] for b in BITS] + [high - d["v(rng_s)"]]
    edges = code_edges(t, inputs, level)
    if not edges:
        raise TraceError("the code never changes")
    stb_falls = level_edges(t, stb, level, rising=False)
    stb_rises = level_edges(t, stb, level, rising=True)
    stops = sorted([e[0] for e in edges] + level_edges(t, fast, level) + stb_falls + [t[-1]])

    found = []
    for t_first, t_last, a, b, lead in edges:
        if (a, b, lead) not in STEPS:
            if any((a, b) == (x, y) for x, y, _ in STEPS) and lead is not None:
                raise TraceError(f"{label(a)}->{label(b)} at {t_first * 1e9:.1f} ns: inputs"
                                 f" {lead:#05x} lead, not a split the bench makes")
            continue
        where = f"{label(a)}->{label(b)} at {t_first * 1e9:.1f} ns"
        falls = [x for x in stb_falls if t_first - LEAD <= x <= t_first]
        t0 = falls[-1] if falls else t_first
        t_end = min(s for s in stops if s > t_last + 1e-12 and s > t0 + MERGE)
        if lead is None:
            if np.min(stb[(t >= t0 - FINAL_WINDOW) & (t <= t_end)]) < level:
                raise TraceError(f"{where}: every bit at once, but STB is not held at 1")
        else:
            rises = [x for x in stb_rises if t_last < x < t_end]
            if not falls or not rises or np.interp(t_first, t, stb) > level:
                raise TraceError(f"{where}: skewed, but not strobed (STB must fall before the"
                                 " first input and rise after the last)")
        step_mode = "fast" if np.interp(t_first, t, fast) > level else "lp"

        pre = (t >= t0 - FINAL_WINDOW) & (t <= t0)
        if np.count_nonzero(pre) < 2 or t0 - FINAL_WINDOW < t[0]:
            raise TraceError(f"{where}: no settled trace before the step")
        v_before = float(np.mean(out[pre]))
        if np.max(np.abs(out[pre] - v_before)) > QUIET:
            raise TraceError(f"{where}: OUT still moves before the step")
        # a range step that stays within 0.5 LSB of its final level has settled at t0
        ranged = bool((a ^ b) & WIDE)
        v_after = final_value(t, out, t_end)
        win = (t >= t0) & (t <= t_end)
        if ranged and np.max(np.abs(out[win] - v_after)) <= LSB / 2:
            t_set = 0.0
        else:
            t_set, v_after = settle_time(t, out, t0, t_end, LSB / 2)
        size = v_after - v_before
        expect = nominal(b) - nominal(a)
        band = RANGE_BAND if ranged else STEP_BAND
        if abs(size - expect) > band:
            raise TraceError(f"{where}: OUT moved {size / LSB:+.2f} LSB, not"
                             f" {expect / LSB:+.2f}")

        s_before = float(np.mean(sel[pre]))
        s_after = final_value(t, sel, t_end)
        found.append({"mode": step_mode, "from": a, "to": b, "lead": lead, "t_edge": t0,
                      "v_before": v_before, "v_after": v_after,
                      "glitch": excursion(t, out, t0, t_end, v_before, v_after) / LSB,
                      "sel_glitch": excursion(t, sel, t0, t_end, s_before, s_after) / LSB,
                      "t_settle": t_set})

    # ---- completeness ----
    other = [s for s in found if s["mode"] != mode]
    if other:
        raise TraceError(f"steps in {other[0]['mode']} mode, the bench is {mode}")
    have = [(s["mode"], s["from"], s["to"], s["lead"]) for s in found]
    missing = sorted(wanted(mode) - set(have), key=str)
    if missing:
        raise TraceError("steps missing: " + ", ".join(describe(k) for k in missing))
    if len(have) != len(set(have)):
        raise TraceError("a step appears twice")

    # A slow tail drags the final value with it: a state's settled level must be the same
    # before and after each of its steps in the mode.
    levels = {}
    for s in found:
        levels.setdefault(s["from"], []).append(s["v_before"])
        levels.setdefault(s["to"], []).append(s["v_after"])
    for state, vals in sorted(levels.items()):
        if max(vals) - min(vals) > QUIET:
            raise TraceError(f"{mode} {label(state)}: OUT's level differs by"
                             f" {(max(vals) - min(vals)) / LSB:.2f} LSB between its steps:"
                             " not settled")
    return found


def compute(mode, path="boundary.dat"):
    found = steps(path, mode)
    for s in found:
        how = "all bits" if s["lead"] is None else f"led by {s['lead']:#05x}"
        print(f"# {s['mode']:4s} {label(s['from']):>4s} -> {label(s['to']):>4s} {how:14s} at"
              f" {s['t_edge'] * 1e9:7.1f} ns: glitch {s['glitch']:.3f} LSB,"
              f" SEL {s['sel_glitch']:.3f} LSB, settled in {s['t_settle'] * 1e9:.1f} ns")
    # code steps and range changes are judged by rows of their own
    ranged = [s for s in found if (s["from"] ^ s["to"]) & WIDE]
    code = [s for s in found if s not in ranged]
    skewed = [s for s in code if s["lead"] is not None]
    return [("glitch_lsb", max(s["glitch"] for s in code)),
            ("t_settle_ns", max(s["t_settle"] for s in code) * 1e9),
            ("skew_glitch_lsb", max(s["glitch"] for s in skewed)),
            ("skew_settle_ns", max(s["t_settle"] for s in skewed) * 1e9),
            ("range_glitch_lsb", max(s["glitch"] for s in ranged)),
            ("range_settle_ns", max(s["t_settle"] for s in ranged) * 1e9),
            ("sel_glitch_lsb", max(s["sel_glitch"] for s in found))]


if __name__ == "__main__":
    sys.exit(main(lambda: compute(sys.argv[1] if len(sys.argv) > 1 else "")))

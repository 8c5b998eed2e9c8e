#!/usr/bin/env python3
# ============================================================================
# wake.py: wake time from the DC start and after sleeps
# ============================================================================
import sys

import numpy as np

from common import TraceError, load, main
from settle import final_value, settle_time

LSB = 0.2 / 256
TAP_LIMIT = 2 * LSB
QUIET = LSB / 4
MODES = ("fast", "lp")

# Codes 0 and 255. In power-down OUT rests at 0 V and SEL near 0 V, the first stage's
# outputs and the Miller node at VDD: code 255 asks the longest slew of OUT and the Miller
# node, code 0 the least gate drive of the input pair at the range's bottom.
CODES = (0, 255)

# ---- cases ----
# The first EN rise comes from the DC operating point of power-down; every later one ends a
# sleep, named by its length.
SLEEPS = {"sleep1": 1e-9, "sleep20": 20e-9, "sleep500": 500e-9}
CASES = ("dc",) + tuple(SLEEPS)
SLEEP_TOLERANCE = 0.25
INPUTS = ["v(stb_s)", "v(rng_s)"] + [f"v(d{b}_s)" for b in range(8)]


def check_mode(code, fast, high, mode):
    """FAST over the whole run, as a fraction of EN's high level: >= 0.8 in fast mode,
    <= 0.2 in low power."""
    lo, hi = float(np.min(fast)) / high, float(np.max(fast)) / high
    if mode == "fast" and lo < 0.8:
        raise TraceError(f"code {code}: FAST falls to {lo * high:.2f} V in a fast-mode wake")
    if mode == "lp" and hi > 0.2:
        raise TraceError(f"code {code}: FAST rises to {hi * high:.2f} V in a low-power wake")


def crossings(t, v, level):
    """[(time, rising)] of v through level, linearly interpolated."""
    above = v > level
    out = []
    for i in np.flatnonzero(above[1:] != above[:-1]) + 1:
        t0, t1, v0, v1 = t[i - 1], t[i], v[i - 1], v[i]
        out.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[i])))
    return out


def name_sleep(length):
    for name, nominal in SLEEPS.items():
        if abs(length - nominal) <= SLEEP_TOLERANCE * nominal:
            return name
    raise TraceError(f"a sleep of {length * 1e9:.2f} ns is none of the bench's")


def wake_code(code, mode="fast"):
    """{case: (t_wake, peak, final)} of one code's trace."""
    tap = f"v(xdut.t{code})"
    d = load(f"wake_{code}.dat", ["time", "v(out)", "v(en_s)", "v(fast_s)", tap] + INPUTS)
    t, v = d["time"], d["v(out)"]
    high = float(np.max(d["v(en_s)"]))
    if high < 0.5:
        raise TraceError(f"code {code}: EN never rises")
    check_mode(code, d["v(fast_s)"], high, mode)
    level = high / 2

    # the wake ends where the bench next moves an input or EN falls
    en = crossings(t, d["v(en_s)"], level)
    if d["v(en_s)"][0] > level:
        raise TraceError(f"code {code}: EN is high at the start, no DC start in power-down")
    stops = sorted([x for x, _ in en] +
                   [x for col in INPUTS for x, _ in crossings(t, d[col], level)] + [t[-1]])

    cases = {}
    last_fall = None
    for t_edge, rising in en:
        if not rising:
            last_fall = t_edge
            continue
        case = "dc" if last_fall is None else name_sleep(t_edge - last_fall)
        where = f"code {code}, {case}"
        if case in cases:
            raise TraceError(f"{where}: a second wake of the same case")
        if np.interp(t_edge, t, d["v(stb_s)"]) > level:
            raise TraceError(f"{where}: STB is high at EN's rise")
        t_end = min(x for x in stops if x > t_edge)
        win = (t >= t_edge) & (t <= t_end)
        final = final_value(t, v, t_end)

        # a short sleep may leave OUT within the band: it woke at once
        if case != "dc" and np.max(np.abs(v[win] - final)) <= LSB / 2:
            t_wake = 0.0
        else:
            try:
                t_wake, final = settle_time(t, v, t_edge, t_end, LSB / 2)
            except TraceError as exc:
                raise TraceError(f"{where}: {exc}") from exc
        held = float(np.interp(t_end, t, d[tap]))
        if abs(final - held) > TAP_LIMIT:
            raise TraceError(f"{where}: final {final * 1e3:.2f} mV is not the held code's tap"
                             f" {held * 1e3:.2f} mV")
        cases[case] = (t_wake, float(np.max(v[win])), final, t_edge)
    missing = [c for c in CASES if c not in cases]
    if missing:
        raise TraceError(f"code {code}: no wake for " + ", ".join(missing))

    # a slow tail drags the final value with it: every case must end at the same level
    finals = [cases[k][2] for k in CASES]
    if max(finals) - min(finals) > QUIET:
        raise TraceError(f"code {code}: finals {(max(finals) - min(finals)) / LSB:.2f} LSB apart"
                         " across the cases: a wake has not settled by its window's end")
    return cases


def compute(mode="fast"):
    if mode not in MODES:
        raise TraceError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    res = {c: wake_code(c, mode) for c in CODES}
    for code, cases in res.items():
        for case in CASES:
            t_wake, peak, final, t_edge = cases[case]
            print(f"# {mode:4s} code {code:3d} {case:8s} EN at {t_edge * 1e9:7.1f} ns:"
                  f" wake {t_wake * 1e9:6.1f} ns, final {final * 1e3:.2f} mV,"
                  f" peak {peak * 1e3:.2f} mV")

    every = [(cases[k][0], cases[k][1], cases[k][2]) for cases in res.values() for k in CASES]
    figures = [("t_wake_ns", max(w for w, _, _ in every) * 1e9)]
    figures += [(f"t_wake_{c}_ns", max(res[c][k][0] for k in CASES) * 1e9) for c in CODES]
    figures += [(f"t_wake_{k}_ns", max(res[c][k][0] for c in CODES) * 1e9) for k in CASES]
    figures += [("v_peak_mv", max(p for _, p, _ in every) * 1e3),
                ("v_over_mv", max(max(p - f, 0.0) for _, p, f in every) * 1e3)]
    figures += [(f"v_peak_{c}_mv", max(res[c][k][1] for k in CASES) * 1e3) for c in CODES]
    return figures


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: wake.py [fast|lp]")
    sys.exit(main(lambda: compute(sys.argv[1] if len(sys.argv) == 2 else "fast")))

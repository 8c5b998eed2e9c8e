#!/usr/bin/env python3
"""lin post script: endpoint-corrected INL and DNL of the whole DAC.

Usage: lin.py fast|lp [wide|narrow]. Reads lin.dat (columns time, v(code), v(mode), v(out)) from the
staircase of benches/lin.sp (fast) or benches/lin_lp_wide.sp and lin_lp_narrow.sp (lp): in each state the
bench holds every code 0..255 in turn, and v(code), v(mode) carry the schedule. Mode 0
is wide/low power, 1 wide/fast, 2 narrow/low power, 3 narrow/fast; the argument names
the follower mode whose two states (wide and narrow) the trace must hold, and no other; a
second argument names one range, whose state alone the trace must then hold (the low-power
staircase runs as two benches, one a range).
A hold is a run of samples with the same integer code and mode; its value is OUT at
the hold's last sample, just before the next edge. The drift of OUT over the last
fifth of each hold is printed as drift_lsb, and a hold that drifts by more than MAX_DRIFT_LSB has not settled: the
run gets no figure. Each (range, mode) sweep is corrected by its own endpoints:

    lsb      = (V(255) - V(0)) / 255
    INL(k)   = (V(k) - V(0) - k lsb) / lsb
    DNL(k)   = (V(k) - V(k-1)) / lsb - 1

and each figure is the worst |.| over the codes of a range.
Range ends V(code 0) and V(code 255) are printed per range.
"""
import functools
import sys

import numpy as np

from common import TraceError, load, main

CODES = 256
MODES = {0: ("wide", "lp"), 1: ("wide", "fast"), 2: ("narrow", "lp"), 3: ("narrow", "fast")}
FOLLOWER_MODES = ("fast", "lp")
# The nominal spans (0.35 V wide, 0.2 V narrow); a sweep whose span is off by more
# than a factor of 1.5 is a DAC that does not work, and gets no figure.
NOMINAL_SPAN = {"wide": 0.35, "narrow": 0.20}


def linearity(vout):
    """INL and DNL arrays (LSB) of one 256-code sweep, by its own endpoints."""
    if len(vout) != CODES:
        raise TraceError(f"a sweep has {len(vout)} codes, not {CODES}")
    lsb = (vout[-1] - vout[0]) / (CODES - 1)
    if lsb <= 0:
        raise TraceError("the output does not rise with the code")
    codes = np.arange(CODES)
    inl = (vout - vout[0] - codes * lsb) / lsb
    dnl = np.diff(vout) / lsb - 1.0
    return inl, dnl, lsb


MAX_DRIFT_LSB = 0.1


def holds(data):
    """Split the staircase into holds: a list of (mode, code, t_first, t_last, i_first, i_last)."""
    t, code, mode = data["time"], data["v(code)"], data["v(mode)"]
    flat = (np.abs(code - np.rint(code)) < 1e-6) & (np.abs(mode - np.rint(mode)) < 1e-6)
    keys = list(zip(np.rint(mode).astype(int), np.rint(code).astype(int)))
    out = []
    i = 0
    n = len(t)
    while i < n:
        if not flat[i]:
            i += 1
            continue
        j = i
        while j + 1 < n and flat[j + 1] and keys[j + 1] == keys[i]:
            j += 1
        out.append((keys[i][0], keys[i][1], t[i], t[j], i, j))
        i = j + 1
    return out


RANGES = ("wide", "narrow")


def sweeps(data, follower, ranges=RANGES):
    """{mode: v(out) at the end of each hold, codes 0..255} and the worst drift in volts,
    for the modes of the follower mode `follower` in `ranges` (both by default)."""
    wanted = [m for m, (rng, fm) in MODES.items() if fm == follower and rng in ranges]
    t, vout = data["time"], data["v(out)"]
    per_mode = {}
    drift = {}
    for m, c, t0, t1, i0, i1 in holds(data):
        if t1 <= t0:
            raise TraceError(f"mode {m} code {c}: a hold of one sample")
        per_mode.setdefault(m, []).append((c, vout[i1], abs(vout[i1] - np.interp(t0 + 0.8 * (t1 - t0), t, vout))))
    for m in per_mode:
        if m not in wanted:
            raise TraceError(f"mode {m} is not a {follower} mode of {'/'.join(ranges)}: "
                             "the trace is another bench's")
    out = {}
    for m in wanted:
        if m not in per_mode:
            raise TraceError(f"mode {m} ({'/'.join(MODES[m])}) is missing")
        codes = [c for c, _, _ in per_mode[m]]
        if codes != list(range(CODES)):
            raise TraceError(f"mode {m} does not step codes 0..255 once each, in order")
        out[m] = np.array([v for _, v, _ in per_mode[m]])
        drift[m] = np.array([d for _, _, d in per_mode[m]])
    return out, drift


def compute(follower, path="lin.dat", ranges=RANGES):
    if follower not in FOLLOWER_MODES:
        raise TraceError(f"follower mode {follower!r}: not one of {', '.join(FOLLOWER_MODES)}")
    if not ranges or any(r not in RANGES for r in ranges):
        raise TraceError(f"ranges {ranges!r}: not among {', '.join(RANGES)}")
    data = load(path, ["time", "v(code)", "v(mode)", "v(out)"])
    per_mode, drift = sweeps(data, follower, ranges)
    worst = {}
    worst_drift = 0.0
    ends = {}
    for m, vout in per_mode.items():
        rng, fm = MODES[m]
        span = vout[-1] - vout[0]
        nominal = NOMINAL_SPAN[rng]
        if not nominal / 1.5 < span < nominal * 1.5:
            raise TraceError(f"{rng}/{fm} spans {span * 1e3:.1f} mV, nominal {nominal * 1e3:.0f} mV")
        inl, dnl, lsb = linearity(vout)
        d = float(np.max(drift[m])) / lsb
        if d > MAX_DRIFT_LSB:
            raise TraceError(f"{rng}/{fm}: OUT still moves by {d:.3f} LSB at the end of a hold")
        worst_drift = max(worst_drift, d)
        worst[("inl", rng)] = max(worst.get(("inl", rng), 0.0), float(np.max(np.abs(inl))))
        worst[("dnl", rng)] = max(worst.get(("dnl", rng), 0.0), float(np.max(np.abs(dnl))))
        ends[rng] = (vout[0], vout[-1])
    out = []
    for kind in ("inl", "dnl"):
        out += [(f"{kind}_{rng}_lsb", worst[(kind, rng)]) for rng in RANGES if rng in ranges]
    for rng in RANGES:
        if rng in ranges:
            out += [(f"v0_{rng}_mv", ends[rng][0] * 1e3), (f"v255_{rng}_mv", ends[rng][1] * 1e3)]
    return out + [("drift_lsb", worst_drift)]


def cli(argv):
    """The figures of the follower mode named by the first argument, in the range named by
    the second (both ranges without it)."""
    if len(argv) not in (2, 3):
        print(f"usage: {argv[0]} fast|lp [wide|narrow]", file=sys.stderr)
        return 2
    ranges = (argv[2],) if len(argv) == 3 else RANGES
    return main(functools.partial(compute, argv[1], ranges=ranges))


if __name__ == "__main__":
    sys.exit(cli(sys.argv))

#!/usr/bin/env python3
"""func post script: the whole DAC's main function in one transient.

Reads func.dat (time, v(out) and the bench-side logic sources en_s, fast_s, rng_s,
d0_s..d7_s). The trace is cut into segments over which every logic input holds; in
each segment OUT is sampled as its mean over the segment's last SAMPLE seconds.
Segments with EN high are grouped by (range, FAST) state. Each state is corrected by
its own endpoints (codes 0 and 255 sampled in that state):

    lsb      = (V(255) - V(0)) / 255
    err(k)   = |V(k) - V(0) - k lsb| / lsb

err_lsb is the worst over the inner codes of every state. A state of the four that
is missing, or a state without both endpoints, gives err_lsb = 99 (MISSING). The last
segment must be power-down with OUT below 5 mV there, or err_lsb = 99.
"""
import sys

import numpy as np

from common import TraceError, load, main

SAMPLE = 30e-9        # window at the end of a segment that gives its OUT
PD_LIMIT = 5e-3       # OUT in the final power-down
MISSING = 99.0
STATES = [(rng, fast) for rng in (0, 1) for fast in (0, 1)]
INPUTS = ["v(en_s)", "v(fast_s)", "v(rng_s)"] + [f"v(d{b}_s)" for b in range(8)]


def segments(data):
    """List of (t0, t1, en, fast, rng, code, vout) for each span of held inputs."""
    t = data["time"]
    high = max(float(np.max(data[c])) for c in INPUTS)
    if high < 0.5:
        raise TraceError("logic inputs never rise: no stimulus")
    bits = {c: data[c] > high / 2 for c in INPUTS}
    word = np.zeros(len(t), dtype=int)
    for i, c in enumerate(INPUTS):
        word |= bits[c].astype(int) << i
    change = np.flatnonzero(np.diff(word)) + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(t)]))
    segs = []
    for a, b in zip(starts, ends):
        t0, t1 = t[a], t[b - 1]
        if t1 - t0 < 2 * SAMPLE:
            continue          # an edge between two inputs' thresholds, not a held state
        sel = (t >= t1 - SAMPLE) & (t <= t1)
        vout = float(np.mean(data["v(out)"][a:b][sel[a:b]]))
        w = word[a]
        code = sum(((w >> (3 + b_)) & 1) << b_ for b_ in range(8))
        segs.append((t0, t1, w & 1, (w >> 1) & 1, (w >> 2) & 1, code, vout))
    if not segs:
        raise TraceError("no held segment in the trace")
    return segs


def state_error(samples):
    """Worst endpoint-corrected error (LSB) of one state's {code: vout}."""
    if 0 not in samples or 255 not in samples:
        return MISSING
    v0, v255 = samples[0], samples[255]
    lsb = (v255 - v0) / 255.0
    if lsb <= 0:
        return MISSING
    inner = [c for c in samples if c not in (0, 255)]
    if not inner:
        return MISSING
    return max(abs(samples[c] - v0 - c * lsb) / lsb for c in inner)


def compute(path="func.dat"):
    data = load(path, ["time", "v(out)"] + INPUTS)
    segs = segments(data)
    by_state = {s: {} for s in STATES}
    for _, _, en, fast, rng, code, vout in segs:
        if en:
            by_state[(rng, fast)][code] = vout      # a later visit replaces an earlier one
    err = max(state_error(by_state[s]) if by_state[s] else MISSING for s in STATES)
    last = segs[-1]
    pd_ok = last[2] == 0 and abs(last[6]) < PD_LIMIT
    if not pd_ok:
        err = MISSING
    return [("err_lsb", err), ("v_pd_end_mv", last[6] * 1e3)]


if __name__ == "__main__":
    sys.exit(main(compute))

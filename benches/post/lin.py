#!/usr/bin/env python3
"""lin post script: endpoint-corrected INL and DNL of the whole DAC.

Reads lin.dat (columns v(code), v(mode), v(out)) from the nested .dc sweep of
benches/lin.sp. Mode 0 is wide/low power, 1 wide/fast, 2 narrow/low power,
3 narrow/fast. Each (range, mode) sweep is corrected by its own endpoints:

    lsb      = (V(255) - V(0)) / 255
    INL(k)   = (V(k) - V(0) - k lsb) / lsb
    DNL(k)   = (V(k) - V(k-1)) / lsb - 1

and each figure is the worst |.| over codes and both follower modes of a range.
Range ends V(code 0) and V(code 255) are printed per range, from fast mode.
"""
import sys

import numpy as np

from common import TraceError, load, main

CODES = 256
MODES = {0: ("wide", "lp"), 1: ("wide", "fast"), 2: ("narrow", "lp"), 3: ("narrow", "fast")}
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


def sweeps(data):
    """Split the nested sweep into {mode: v(out) over codes 0..255}."""
    code = np.rint(data["v(code)"]).astype(int)
    mode = np.rint(data["v(mode)"]).astype(int)
    out = {}
    for m in MODES:
        sel = mode == m
        if not np.any(sel):
            raise TraceError(f"mode {m} ({'/'.join(MODES[m])}) is missing")
        c = code[sel]
        if not np.array_equal(c, np.arange(CODES)):
            raise TraceError(f"mode {m} does not sweep codes 0..255 in order")
        out[m] = data["v(out)"][sel]
    return out


def compute(path="lin.dat"):
    data = load(path, ["v(code)", "v(mode)", "v(out)"])
    per_mode = sweeps(data)
    worst = {}
    ends = {}
    for m, vout in per_mode.items():
        rng, fm = MODES[m]
        span = vout[-1] - vout[0]
        nominal = NOMINAL_SPAN[rng]
        if not nominal / 1.5 < span < nominal * 1.5:
            raise TraceError(f"{rng}/{fm} spans {span * 1e3:.1f} mV, nominal {nominal * 1e3:.0f} mV")
        inl, dnl, _ = linearity(vout)
        worst[("inl", rng)] = max(worst.get(("inl", rng), 0.0), float(np.max(np.abs(inl))))
        worst[("dnl", rng)] = max(worst.get(("dnl", rng), 0.0), float(np.max(np.abs(dnl))))
        if fm == "fast":
            ends[rng] = (vout[0], vout[-1])
    return [
        ("inl_wide_lsb", worst[("inl", "wide")]),
        ("inl_narrow_lsb", worst[("inl", "narrow")]),
        ("dnl_wide_lsb", worst[("dnl", "wide")]),
        ("dnl_narrow_lsb", worst[("dnl", "narrow")]),
        ("v0_wide_mv", ends["wide"][0] * 1e3),
        ("v255_wide_mv", ends["wide"][1] * 1e3),
        ("v0_narrow_mv", ends["narrow"][0] * 1e3),
        ("v255_narrow_mv", ends["narrow"][1] * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(main(compute))

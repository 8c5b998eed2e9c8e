#!/usr/bin/env python3
"""Spot check of lin's tolerances: lin's staircase against tight operating points.

Usage: lin_spot.py SPOT_DAT LIN_DAT [LIN_DAT ...]
SPOT_DAT is spot.dat of benches/block/lin_op.sp (columns point, mode, code, out: OUT by
`op` at reltol=1e-6, vntol=1e-9 at a few codes of each state); each LIN_DAT is lin.dat of
benches/lin.sp, lin_lp_wide.sp or lin_lp_narrow.sp at the same corner (one follower mode each, read
as benches/post/lin.py reads it, drift check included). For every state of the lin
files, both sets of values at the spot codes are corrected by their own endpoints
(codes 0 and 255):

    INL(k) = (V(k) - V(0)) / lsb - k,    lsb = (V(255) - V(0)) / 255

and the figure is the largest |INL_lin(k) - INL_op(k)| over the spot codes, per state
and over all. Also printed: the largest difference of the raw endpoints (mV), the lag
and offset that the endpoint correction removes.
"""
import sys

import numpy as np

import lin
from common import TraceError, load, main

MIN_CODES = 16


def spot_values(path):
    """{mode: {code: OUT}} from spot.dat."""
    data = load(path, ["mode", "code", "out"])
    out = {}
    for m, c, v in zip(data["mode"], data["code"], data["out"]):
        if abs(m - round(m)) > 1e-9 or abs(c - round(c)) > 1e-9:
            raise TraceError(f"{path}: mode {m} code {c} is not an integer pair")
        m, c = int(round(m)), int(round(c))
        if m not in lin.MODES or not 0 <= c < lin.CODES:
            raise TraceError(f"{path}: mode {m} code {c} out of range")
        if c in out.setdefault(m, {}):
            raise TraceError(f"{path}: mode {m} code {c} twice")
        out[m][c] = float(v)
    return out


def lin_values(path):
    """{mode: OUT at codes 0..255} from one lin.dat (one follower mode)."""
    data = load(path, ["time", "v(code)", "v(mode)", "v(out)"])
    hs = lin.holds(data)
    if not hs:
        raise TraceError(f"{path}: no hold")
    follower = lin.MODES[hs[0][0]][1] if hs[0][0] in lin.MODES else None
    if follower is None:
        raise TraceError(f"{path}: mode {hs[0][0]} is unknown")
    ranges = tuple(sorted({lin.MODES[m][0] for m, *_ in hs if m in lin.MODES}))
    per_mode, drift = lin.sweeps(data, follower, ranges)
    for m, vout in per_mode.items():
        lsb = (vout[-1] - vout[0]) / (lin.CODES - 1)
        if lsb <= 0:
            raise TraceError(f"{path}: mode {m} does not rise with the code")
        if np.max(drift[m]) / lsb > lin.MAX_DRIFT_LSB:
            raise TraceError(f"{path}: mode {m} has not settled at the end of a hold")
    return per_mode


def corrected(codes, values, v0, v255):
    lsb = (v255 - v0) / (lin.CODES - 1)
    if lsb <= 0:
        raise TraceError("the output does not rise with the code")
    return (np.asarray(values) - v0) / lsb - np.asarray(codes)


def compare(spot_path, lin_paths):
    spot = spot_values(spot_path)
    figures = []
    worst = 0.0
    worst_end = 0.0
    n_codes = 0
    seen = set()
    for path in lin_paths:
        for m, vout in lin_values(path).items():
            if m in seen:
                raise TraceError(f"mode {m} is in two lin files")
            seen.add(m)
            if m not in spot:
                raise TraceError(f"{spot_path}: no spot codes of mode {m}")
            pts = spot[m]
            if 0 not in pts or lin.CODES - 1 not in pts:
                raise TraceError(f"{spot_path}: mode {m} lacks an endpoint (code 0 or 255)")
            if len(pts) < MIN_CODES:
                raise TraceError(f"{spot_path}: mode {m} has {len(pts)} codes, fewer than {MIN_CODES}")
            codes = sorted(pts)
            op = corrected(codes, [pts[c] for c in codes], pts[0], pts[lin.CODES - 1])
            tr = corrected(codes, [vout[c] for c in codes], vout[0], vout[-1])
            diff = float(np.max(np.abs(tr - op)))
            end = 1e3 * max(abs(vout[0] - pts[0]), abs(vout[-1] - pts[lin.CODES - 1]))
            rng, fm = lin.MODES[m]
            figures.append((f"spot_diff_{rng}_{fm}_lsb", diff))
            worst = max(worst, diff)
            worst_end = max(worst_end, end)
            n_codes += len(codes)
    if not seen:
        raise TraceError("no lin file given")
    return figures + [("spot_diff_lsb", worst), ("spot_end_diff_mv", worst_end),
                      ("spot_codes", float(n_codes))]


def cli(argv):
    if len(argv) < 3:
        print(f"usage: {argv[0]} SPOT_DAT LIN_DAT [LIN_DAT ...]", file=sys.stderr)
        return 2
    return main(lambda: compare(argv[1], argv[2:]))


if __name__ == "__main__":
    sys.exit(cli(sys.argv))

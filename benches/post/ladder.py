#!/usr/bin/env python3
"""ladder post script: endpoint-corrected INL of the ladder's taps, narrow range.

Reads ladder.dat, written by benches/ladder.sp at its operating point: a header
naming v(t0) .. v(t255) and one row of tap voltages. With V(k) the voltage of
tap k, corrected by the two end taps (the arithmetic of benches/post/lin.py):

    lsb    = (V(255) - V(0)) / 255
    INL(k) = (V(k) - V(0) - k lsb) / lsb
    DNL(k) = (V(k) - V(k-1)) / lsb - 1

Figures: inl_narrow_lsb = max |INL(k)|, dnl_narrow_lsb = max |DNL(k)|, the tap LSB
lsb_narrow_mv, and the end taps v_t0_mv, v_t255_mv. A file that is missing, has
not exactly one row, lacks a tap, holds a value that is not a finite number, or
gives a span more than a factor of 1.5 from the nominal 0.2 V gets no figure.
"""
import os
import sys

import numpy as np

from common import TraceError, main, run_dir

TAPS = 256
NOMINAL_SPAN = 0.20          # V: narrow range, 0.2 .. 0.4 V


def read_taps(name="ladder.dat"):
    """The 256 tap voltages from the one-row wrdata file."""
    path = name if os.path.isabs(name) else os.path.join(run_dir(), name)
    if not os.path.isfile(path):
        raise TraceError(f"{name}: missing")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) != 2:
        raise TraceError(f"{name}: {len(lines) - 1 if lines else 0} rows, not one operating point")
    header, row = [h.lower() for h in lines[0]], lines[1]
    if len(row) != len(header):
        raise TraceError(f"{name}: {len(row)} values under {len(header)} names")
    try:
        values = [float(x) for x in row]
    except ValueError as exc:
        raise TraceError(f"{name}: a value is not numeric") from exc
    out = np.empty(TAPS)
    for k in range(TAPS):
        key = f"v(t{k})"
        if key not in header:
            raise TraceError(f"{name}: no column {key}")
        out[k] = values[header.index(key)]
    if not np.all(np.isfinite(out)):
        raise TraceError(f"{name}: a tap voltage is not finite")
    return out


def linearity(v):
    """INL and DNL arrays (LSB) and the LSB (V) of the taps, by their own endpoints."""
    if len(v) != TAPS:
        raise TraceError(f"{len(v)} taps, not {TAPS}")
    lsb = (v[-1] - v[0]) / (TAPS - 1)
    span = v[-1] - v[0]
    if not (NOMINAL_SPAN / 1.5 <= span <= NOMINAL_SPAN * 1.5):
        raise TraceError(f"span {span:.4g} V is not the narrow range's (about {NOMINAL_SPAN} V)")
    k = np.arange(TAPS)
    inl = (v - v[0] - k * lsb) / lsb
    dnl = np.diff(v) / lsb - 1.0
    return inl, dnl, lsb


def compute():
    v = read_taps()
    inl, dnl, lsb = linearity(v)
    return [
        ("inl_narrow_lsb", float(np.max(np.abs(inl)))),
        ("dnl_narrow_lsb", float(np.max(np.abs(dnl)))),
        ("lsb_narrow_mv", lsb * 1e3),
        ("v_t0_mv", v[0] * 1e3),
        ("v_t255_mv", v[-1] * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(main(compute))

# ============================================================================
# common.py: post scripts' trace reading and figure printing
# ============================================================================
import math
import os
import sys

import numpy as np


class TraceError(Exception):
    """A trace that cannot give a figure: missing, garbled, or not what it must be."""


def run_dir():
    """The run folder: $SIGNOFF_DIR, else the current folder."""
    return os.environ.get("SIGNOFF_DIR", ".")


def load(name, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested column name to a float array. The file
    must exist, hold a header naming every requested column, and at least two
    rows of finite numbers of the header's width; a time column must increase.
    """
    path = name if os.path.isabs(name) else os.path.join(run_dir(), name)
    if not os.path.isfile(path):
        raise TraceError(f"{name}: missing")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) < 3:
        raise TraceError(f"{name}: fewer than two rows")
    header = [h.lower() for h in lines[0]]
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        if len(ln) != len(header):
            raise TraceError(f"{name}: line {i} has {len(ln)} fields, header {len(header)}")
        try:
            rows.append([float(x) for x in ln])
        except ValueError as exc:
            raise TraceError(f"{name}: line {i} is not numeric") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{name}: a value is not finite")

    # too few digits print neighbouring time points alike, and a figure between them is lost
    if "time" in header:
        back = np.flatnonzero(np.diff(data[:, header.index("time")]) <= 0)
        if len(back):
            raise TraceError(f"{name}: time does not increase at line {back[0] + 3}")
    out = {}
    for col in columns:
        key = col.lower()
        if key not in header:
            raise TraceError(f"{name}: no column {col}")
        out[col] = data[:, header.index(key)]
    return out


def read_values(name):
    """`key = value` lines (ngspice print or echo) as {key: float}. The file must exist; a
    line with '=' whose value is not a finite number fails."""
    path = name if os.path.isabs(name) else os.path.join(run_dir(), name)
    if not os.path.isfile(path):
        raise TraceError(f"{name}: missing")
    out = {}
    with open(path) as fh:
        for line in fh:
            if "=" not in line:
                continue
            key, _, val = line.partition("=")
            try:
                out[key.strip().lower()] = float(val)
            except ValueError as exc:
                raise TraceError(f"{name}: {line.strip()!r} is not a number") from exc
            if not math.isfinite(out[key.strip().lower()]):
                raise TraceError(f"{name}: {key.strip()} is not finite")
    return out


def emit(name, value, digits=6):
    """Print one figure in the form that signoff reads."""
    if value is None or not math.isfinite(value):
        raise TraceError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def main(compute):
    """Run compute(), which returns an ordered list of (name, value) figures.

    All figures are checked before any is printed, so a failing trace prints none.
    """
    try:
        figures = compute()
        for name, value in figures:
            if value is None or not math.isfinite(value):
                raise TraceError(f"figure {name} is not finite")
    except TraceError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        emit(name, value)
    return 0

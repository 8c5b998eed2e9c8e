import os
import sys

import numpy as np
import pytest

import boundary
from common import TraceError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gen_boundary  # noqa: E402

LSB = boundary.LSB
VDD = 1.2
DT = 0.2e-9
TAU = 5e-9       # clean settling
T_P = 10e-9      # length of a glitch's flat top


def level(code):
    return 0.2 + code * LSB


def trace(write_dat, mode="fast", glitch=None, sign_swap=(), bits_inverted=False, drop=(),
          tau=None):
    """The bench's schedule as an ideal trace. glitch maps (mode, from, to) to g: OUT
    first sits g LSB beyond the band on the side away from the new code (g > 0) or past
    the new code (g < 0), for T_P, then settles to the new code with TAU."""
    glitch = glitch or {}
    tau = tau or {}
    segs, t_end = gen_boundary.schedule(gen_boundary.MODES[mode])
    t = np.arange(0, t_end, DT)
    out = np.zeros(len(t))
    fast = np.zeros(len(t))
    code = np.zeros(len(t), dtype=int)
    v_prev = level(segs[0][2])
    for i, (t0, f, c) in enumerate(segs):
        t1 = segs[i + 1][0] if i + 1 < len(segs) else t_end
        w = (t >= t0) & (t < t1)
        fast[w] = f
        mode = "fast" if f else "lp"
        prev = segs[i - 1][2] if i else c
        if (mode, prev, c) in drop:
            c = prev
        code[w] = c
        v_new = level(c)
        if (mode, prev, c) in sign_swap:
            v_new = level(prev) - (level(c) - level(prev))
        dt = t[w] - t0
        g = glitch.get((mode, prev, c), 0.0)
        direction = 1 if c >= prev else -1
        if g > 0:
            start = v_prev - direction * g * LSB
        elif g < 0:
            start = v_new - direction * g * LSB
        else:
            start = v_prev
        tk = tau.get((mode, prev, c), TAU)
        hold = dt < T_P if g else np.zeros(len(dt), dtype=bool)
        t_from = T_P if g else 0.0
        v = v_new + (start - v_new) * np.exp(-(dt - t_from) / tk)
        v[hold] = start
        out[w] = v
        v_prev = v_new
    cols = {"time": t, "v(out)": out, "v(xdut.sel)": out, "v(fast_s)": VDD * fast}
    for b in range(8):
        bit = (code >> b) & 1
        if bits_inverted:
            bit = 1 - bit
        cols[f"v(d{b}_s)"] = VDD * bit
    write_dat("boundary.dat", cols)


def settle(g, tk=TAU):
    """Known settling time (ns) of a step with a glitch of g LSB (g > 0, away side)."""
    if not g:
        return tk * np.log(2) * 1e9
    return (T_P + tk * np.log(2 * (1 + g))) * 1e9


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_clean_known_answer(write_dat, mode):
    trace(write_dat, mode)
    f = dict(boundary.compute(mode))
    assert f["glitch_lsb"] == pytest.approx(0.0, abs=0.01)
    assert f["t_settle_ns"] == pytest.approx(settle(0), rel=0.05)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_glitch_known_answer(write_dat, mode):
    trace(write_dat, mode, glitch={(mode, 127, 128): 3.0})
    f = dict(boundary.compute(mode))
    assert f["glitch_lsb"] == pytest.approx(3.0, rel=0.01)
    assert f["t_settle_ns"] == pytest.approx(settle(3.0), rel=0.02)
    assert f["sel_glitch_lsb"] == pytest.approx(3.0, rel=0.01)


def test_overshoot_past_the_new_code(write_dat):
    trace(write_dat, "lp", glitch={("lp", 240, 239): -2.0})
    f = dict(boundary.compute("lp"))
    assert f["glitch_lsb"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("first,second", [(2.0, 4.0), (4.0, 2.0)])
def test_worst_picked_in_both_orders(write_dat, first, second):
    trace(write_dat, glitch={("fast", 15, 16): first, ("fast", 240, 239): second})
    f = dict(boundary.compute("fast"))
    assert f["glitch_lsb"] == pytest.approx(4.0, rel=0.01)
    assert f["t_settle_ns"] == pytest.approx(settle(4.0), rel=0.02)


@pytest.mark.parametrize("slow", [("fast", 16, 15), ("fast", 239, 240)])
def test_slowest_settling_picked(write_dat, slow):
    trace(write_dat, tau={slow: 20e-9})
    f = dict(boundary.compute("fast"))
    assert f["t_settle_ns"] == pytest.approx(settle(0, 20e-9), rel=0.05)


def test_wrong_mode_fails(write_dat):
    trace(write_dat, "lp")
    with pytest.raises(TraceError, match="mode"):
        boundary.compute("fast")


def test_unknown_mode_fails(write_dat):
    trace(write_dat, "fast")
    with pytest.raises(TraceError):
        boundary.compute("")


def test_wrong_sign_fails(write_dat):
    trace(write_dat, "lp", sign_swap={("lp", 127, 128)})
    with pytest.raises(TraceError, match="LSB"):
        boundary.compute("lp")


def test_inverted_bits_fail(write_dat):
    trace(write_dat, bits_inverted=True)
    with pytest.raises(TraceError):
        boundary.compute("fast")


def test_missing_step_fails(write_dat):
    trace(write_dat, "lp", drop={("lp", 15, 16)})
    with pytest.raises(TraceError, match="missing"):
        boundary.compute("lp")


def test_unsettled_fails(write_dat):
    trace(write_dat, tau={("fast", 128, 127): 150e-9})
    with pytest.raises(TraceError):
        boundary.compute("fast")


def test_missing_file_fails(rundir):
    with pytest.raises(TraceError):
        boundary.compute("fast")


def test_missing_column_fails(write_dat):
    write_dat("boundary.dat", {"time": [0.0, 1e-9, 2e-9], "v(out)": [0.2, 0.2, 0.2]})
    with pytest.raises(TraceError):
        boundary.compute("fast")


def test_garbled_line_fails(write_dat, rundir):
    trace(write_dat)
    path = rundir / "boundary.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TraceError):
        boundary.compute("fast")

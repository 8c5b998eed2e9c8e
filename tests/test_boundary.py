# ============================================================================
# test_boundary.py: boundary post script against known traces
# ============================================================================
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
LOW4, D4 = 0x0F, 0x10
# a skewed step's OUT answers when STB rises; the post script times it from STB's fall
STROBE_DELAY = gen_boundary.T_HOLD + gen_boundary.SKEW + gen_boundary.T_SETUP


WIDE = gen_boundary.WIDE
RANGE_UP, RANGE_BACK = ("fast", WIDE | 146, 128, WIDE), ("fast", 128, WIDE | 146, 0x12)


def level(state):
    return boundary.nominal(state)


def sample(levels_times, t):
    """A step waveform (levels, times) sampled at t."""
    levels, times = levels_times
    idx = np.searchsorted(np.asarray(times), t, side="right") - 1
    return np.asarray(levels)[idx]


def trace(write_dat, mode="fast", glitch=None, sign_swap=(), bits_inverted=False, drop=(),
          tau=None, stb_high=False, stb_low=False):
    """The bench's schedule as an ideal trace. Keys are (mode, from, to, lead). glitch maps a
    key to g: OUT first sits g LSB beyond the band on the side away from the new code
    (g > 0) or past the new code (g < 0), for T_P, then settles to the new code with TAU.
    A skewed step's OUT starts to move when STB rises. drop leaves a step's code (bits and
    all) where it was; stb_high holds STB at 1 throughout, stb_low at 0."""
    glitch = glitch or {}
    tau = tau or {}
    fast_bit = gen_boundary.MODES[mode]
    events, t_end = gen_boundary.schedule(fast_bit)
    waves, _ = gen_boundary.waveforms(fast_bit)
    t = np.arange(int(round(t_end / DT))) * DT    # a whole number of steps, none past t_end
    out = np.zeros(len(t))
    code_prev = gen_boundary.STEPS[0][0]
    v_prev = level(code_prev)
    dropped = []
    out[t < events[0][0]] = v_prev
    for i, (t0, c, lead, _) in enumerate(events):
        t1 = events[i + 1][0] if i + 1 < len(events) else t_end
        key = (mode, code_prev, c, lead)
        if key in drop:
            dropped.append((t0, t1))
            c = code_prev
        t_resp = t0 + (gen_boundary.SKEW + gen_boundary.T_SETUP if lead else 0.0)
        w = (t >= t0) & (t < t1)
        v_new = level(c)
        if key in sign_swap:
            v_new = level(code_prev) - (level(c) - level(code_prev))
        dt = t[w] - t_resp
        g = glitch.get(key, 0.0)
        direction = 1 if level(c) >= level(code_prev) else -1
        if g > 0:
            start = v_prev - direction * g * LSB
        elif g < 0:
            start = v_new - direction * g * LSB
        else:
            start = v_prev
        tk = tau.get(key, TAU)
        hold = (dt < T_P) & (dt >= 0) if g else np.zeros(len(dt), dtype=bool)
        t_from = T_P if g else 0.0
        v = v_new + (start - v_new) * np.exp(-np.maximum(dt - t_from, 0) / tk)
        v[hold] = start
        v[dt < 0] = v_prev
        out[w] = v
        v_prev, code_prev = v_new, c
    cols = {"time": t, "v(out)": out, "v(xdut.sel)": out, "v(fast_s)": VDD * fast_bit * np.ones(len(t))}
    stb = sample(waves["stb_s"], t)
    if stb_high:
        stb = np.ones(len(t))
    if stb_low:
        stb = np.zeros(len(t))
    cols["v(stb_s)"] = VDD * stb
    for name in [f"d{b}_s" for b in range(8)] + ["rng_s"]:
        bit = sample(waves[name], t)
        for t0, t1 in dropped:     # the dropped step's inputs stay where they were
            w = (t >= t0 - 2e-9) & (t < t1)
            bit[w] = bit[np.flatnonzero(t < t0 - 2e-9)[-1]]
        if bits_inverted and name != "rng_s":
            bit = 1 - bit
        cols[f"v({name})"] = VDD * bit
    write_dat("boundary.dat", cols)


def settle(g, tk=TAU, strobed=False, size=1.0):
    """Known settling time (ns) of a step of `size` LSB with a glitch of g LSB (g > 0, away
    side)."""
    extra = STROBE_DELAY * 1e9 if strobed else 0.0
    if not g:
        return tk * np.log(2 * size) * 1e9 + extra
    return (T_P + tk * np.log(2 * (size + g))) * 1e9 + extra


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_clean_known_answer(write_dat, mode):
    trace(write_dat, mode)
    f = dict(boundary.compute(mode))
    assert f["glitch_lsb"] == pytest.approx(0.0, abs=0.01)
    # the worst settling is a strobed step's, timed from STB's fall
    assert f["t_settle_ns"] == pytest.approx(settle(0, strobed=True), rel=0.05)
    assert f["skew_settle_ns"] == pytest.approx(settle(0, strobed=True), rel=0.05)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_glitch_known_answer(write_dat, mode):
    trace(write_dat, mode, glitch={(mode, 127, 128, None): 3.0})
    f = dict(boundary.compute(mode))
    assert f["glitch_lsb"] == pytest.approx(3.0, rel=0.01)
    assert f["t_settle_ns"] == pytest.approx(settle(3.0), rel=0.02)
    assert f["sel_glitch_lsb"] == pytest.approx(3.0, rel=0.01)
    # a glitch of a step with every bit at once is not a skewed step's
    assert f["skew_glitch_lsb"] == pytest.approx(0.0, abs=0.01)


def test_overshoot_past_the_new_code(write_dat):
    trace(write_dat, "lp", glitch={("lp", 240, 239, None): -2.0})
    f = dict(boundary.compute("lp"))
    assert f["glitch_lsb"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("first,second", [(2.0, 4.0), (4.0, 2.0)])
def test_worst_picked_in_both_orders(write_dat, first, second):
    trace(write_dat, glitch={("fast", 127, 128, None): first, ("fast", 240, 239, None): second})
    f = dict(boundary.compute("fast"))
    assert f["glitch_lsb"] == pytest.approx(4.0, rel=0.01)
    assert f["t_settle_ns"] == pytest.approx(settle(4.0), rel=0.02)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_skewed_glitch_known_answer(write_dat, mode):
    key = (mode, 16, 15, D4)
    trace(write_dat, mode, glitch={key: 2.5})
    f = dict(boundary.compute(mode))
    assert f["skew_glitch_lsb"] == pytest.approx(2.5, rel=0.01)
    assert f["glitch_lsb"] == pytest.approx(2.5, rel=0.01)
    assert f["skew_settle_ns"] == pytest.approx(settle(2.5, strobed=True), rel=0.02)


@pytest.mark.parametrize("first,second", [(1.0, 3.0), (3.0, 1.0)])
def test_skewed_worst_in_both_orders(write_dat, first, second):
    trace(write_dat, glitch={("fast", 15, 16, LOW4): first, ("fast", 8, 7, 0x07): second})
    f = dict(boundary.compute("fast"))
    assert f["skew_glitch_lsb"] == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_range_glitch_known_answer(write_dat, mode):
    key = (mode, WIDE | 146, 128, WIDE)
    size = (level(128) - level(WIDE | 146)) / LSB
    trace(write_dat, mode, glitch={key: 2.0})
    f = dict(boundary.compute(mode))
    assert f["range_glitch_lsb"] == pytest.approx(2.0, rel=0.01)
    # the code steps' figures leave the range change to its own rows
    assert f["glitch_lsb"] == pytest.approx(0.0, abs=0.01)
    assert f["skew_glitch_lsb"] == pytest.approx(0.0, abs=0.01)
    expect = settle(2.0, strobed=True, size=size)
    assert f["range_settle_ns"] == pytest.approx(expect, rel=0.02)
    assert f["t_settle_ns"] < expect


def test_clean_range_step_settles_at_once(write_dat):
    # 0.5 LSB apart by design: OUT never leaves the band, and that is no failure
    trace(write_dat)
    assert dict(boundary.compute("fast"))["range_settle_ns"] == 0.0


@pytest.mark.parametrize("first,second", [(1.5, 3.5), (3.5, 1.5)])
def test_range_and_code_steps_apart_in_both_orders(write_dat, first, second):
    trace(write_dat, glitch={RANGE_BACK: first, ("fast", 127, 128, None): second})
    f = dict(boundary.compute("fast"))
    assert f["glitch_lsb"] == pytest.approx(second, rel=0.01)
    assert f["range_glitch_lsb"] == pytest.approx(first, rel=0.01)


def test_range_step_to_another_level_fails(write_dat):
    # OUT ends 0.5 LSB below wide 146 instead of 0.5 LSB above it: the narrow 128 level
    # no longer matches the one-LSB steps' 128
    trace(write_dat, sign_swap={RANGE_UP})
    with pytest.raises(TraceError, match="LSB"):
        boundary.compute("fast")


def test_missing_step_back_to_wide_fails(write_dat):
    trace(write_dat, drop={RANGE_BACK})
    with pytest.raises(TraceError, match="missing"):
        boundary.compute("fast")


def test_code_edges_lead():
    t = np.arange(0, 20e-9, 0.1e-9)
    bits = [np.zeros(len(t)) for _ in range(8)]
    # code 15 -> 16: D[3:0] fall at 5 ns, D4 rises 1 ns later
    for b in range(4):
        bits[b] = np.where(t < 5e-9, 1.0, 0.0)
    bits[4] = np.where(t < 6e-9, 0.0, 1.0)
    edges = boundary.code_edges(t, bits, 0.5)
    assert len(edges) == 1
    t_first, t_last, a, b, lead = edges[0]
    assert (a, b, lead) == (15, 16, LOW4)
    assert t_first < t_last and t_last - t_first == pytest.approx(1e-9, abs=0.15e-9)
    # D4 first
    bits[4] = np.where(t < 4e-9, 0.0, 1.0)
    (_, _, a, b, lead), = boundary.code_edges(t, bits, 0.5)
    assert (a, b, lead) == (15, 16, D4)
    # all at once: no lead
    bits[4] = np.where(t < 5e-9, 0.0, 1.0)
    (_, _, a, b, lead), = boundary.code_edges(t, bits, 0.5)
    assert (a, b, lead) == (15, 16, None)


@pytest.mark.parametrize("slow", [("fast", 128, 127, None), ("fast", 239, 240, None)])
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


# traces that must give no figure: (mode, trace() arguments, what the error says)
BAD_TRACES = [
    ("fast", {"stb_high": True}, "strobed"),             # skewed steps without the strobe
    ("fast", {"stb_low": True}, "STB"),                  # every-bit steps with STB low
    ("fast", {"drop": {("fast", 16, 15, D4)}}, "missing"),
    ("lp", {"drop": {("lp", 127, 128, None)}}, "missing"),
    ("lp", {"drop": {("lp", WIDE | 146, 128, WIDE)}}, "missing"),
    ("lp", {"sign_swap": {("lp", 127, 128, None)}}, "LSB"),
    ("fast", {"bits_inverted": True}, None),
]


@pytest.mark.parametrize("mode,kwargs,match", BAD_TRACES)
def test_bad_trace_fails(write_dat, mode, kwargs, match):
    trace(write_dat, mode, **kwargs)
    with pytest.raises(TraceError, match=match):
        boundary.compute(mode)


def test_unsettled_fails(write_dat):
    trace(write_dat, tau={("fast", 128, 127, None): 150e-9})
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

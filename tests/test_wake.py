# ============================================================================
# test_wake.py: wake post script against known traces
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

import wake
from common import TraceError

VDD = 1.2
DT = 0.2e-9
AWAKE = 260e-9
R0 = 10e-9
LSB = wake.LSB

# OUT where each wake starts, as a fraction of the code's level
START = {"dc": 0.0, "sleep1": 0.9, "sleep20": 0.5, "sleep500": 0.0}


def target(code):
    return 0.2 + code * LSB


def schedule(sleeps=(1e-9, 20e-9, 500e-9), awake=AWAKE):
    """EN rises and the strobe blocks, as benches/inc/wake_core.sp places them: [(rise,
    strobe or None)] and the end time."""
    rises, t = [], R0
    for sleep in sleeps:
        rises.append((t, t + awake))
        t = t + awake + 9e-9 + sleep
    rises.append((t, None))
    return rises, t + awake


def expected(code, case, tau):
    """Known wake time (ns) of an exponential from START to the code's level."""
    v0 = START[case] * target(code)
    return tau * np.log((target(code) - v0) / (0.5 * LSB)) * 1e9


def write_code(write_dat, code, taus=None, sleeps=(1e-9, 20e-9, 500e-9), fast=VDD,
               stb_at_rise=False, wrong=None, flat=False, bump=None, tap_offset=0.0,
               start=None):
    """One code's trace. taus maps a case to its time constant (10 ns by default); wrong
    names a case that wakes to the complement's level; bump adds (case, volts) 10 ns after
    that case's rise; start overrides START."""
    taus = taus or {}
    start = dict(START, **(start or {}))
    rises, t_end = schedule(sleeps)
    names = ["dc"] + [next((k for k, v in wake.SLEEPS.items() if v == s), "sleep20") for s in sleeps]
    t = np.arange(0, t_end, DT)
    en = np.zeros(len(t))
    stb = np.zeros(len(t))
    pick = np.zeros(len(t))          # 1 where D and RNG carry the code
    out = np.zeros(len(t))
    fall_prev = None
    for (t_rise, t_strobe), case in zip(rises, names):
        t_fall = t_strobe + 9e-9 if t_strobe else t_end + 1
        en[(t >= t_rise) & (t < t_fall)] = 1
        if stb_at_rise:
            stb[(t >= t_rise - 2e-9) & (t < t_rise + 2e-9)] = 1
        if t_strobe:
            stb[(t >= t_strobe + 1e-9) & (t < t_strobe + 6e-9)] = 1
            pick[(t >= t_strobe) & (t < t_strobe + 7e-9)] = 1
        level = target(255 - code) if case == wrong else target(code)
        v0 = start[case] * target(code)
        w = (t >= t_rise) & (t < t_fall)
        tau = taus.get(case, 10e-9)
        out[w] = level if flat else level + (v0 - level) * np.exp(-(t[w] - t_rise) / tau)
        if bump and bump[0] == case:
            out[w] += bump[1] * np.exp(-((t[w] - t_rise - 10e-9) / 3e-9) ** 2)
        if fall_prev is not None:
            sl = (t >= fall_prev) & (t < t_rise)
            out[sl] = v0
        fall_prev = t_fall
    out[t < R0] = 0.0
    fast = fast(t) if callable(fast) else np.full(len(t), fast)
    cols = {"time": t, "v(out)": out, "v(en_s)": VDD * en, "v(fast_s)": fast,
            "v(stb_s)": VDD * stb, "v(rng_s)": VDD * pick}
    for b in range(8):
        bit = (code >> b) & 1
        cols[f"v(d{b}_s)"] = VDD * np.where(pick > 0, bit, 1 - bit)
    cols[f"v(xdut.t{code})"] = np.full(len(t), target(code) + tap_offset)
    write_dat(f"wake_{code}.dat", cols)


def write_all(write_dat, **kw):
    for code in wake.CODES:
        write_code(write_dat, code, **kw)


def test_clean_known_answer(write_dat):
    write_all(write_dat)
    f = dict(wake.compute())
    assert f["t_wake_ns"] == pytest.approx(expected(255, "dc", 10e-9), rel=0.01)
    assert f["t_wake_sleep20_ns"] == pytest.approx(expected(255, "sleep20", 10e-9), rel=0.01)
    assert f["t_wake_sleep1_ns"] == pytest.approx(expected(255, "sleep1", 10e-9), rel=0.01)
    assert f["t_wake_0_ns"] == pytest.approx(expected(0, "dc", 10e-9), rel=0.01)


@pytest.mark.parametrize("early,late", [(15e-9, 20e-9), (20e-9, 15e-9)])
def test_late_case_picked_in_both_orders(write_dat, early, late):
    write_code(write_dat, 0, taus={"dc": early, "sleep500": late})
    write_code(write_dat, 255)
    f = dict(wake.compute())
    worst = max(expected(0, "dc", early), expected(0, "sleep500", late))
    assert f["t_wake_ns"] == pytest.approx(worst, rel=0.01)
    assert f["t_wake_0_ns"] == pytest.approx(worst, rel=0.01)
    assert f["t_wake_sleep500_ns"] == pytest.approx(expected(0, "sleep500", late), rel=0.01)
    assert f["t_wake_dc_ns"] == pytest.approx(expected(0, "dc", early), rel=0.01)


@pytest.mark.parametrize("slow", wake.CODES)
def test_worst_code_picked(write_dat, slow):
    for code in wake.CODES:
        write_code(write_dat, code, taus={"sleep20": 20e-9 if code == slow else 10e-9})
    f = dict(wake.compute())
    assert f["t_wake_ns"] == pytest.approx(expected(slow, "sleep20", 20e-9), rel=0.01)
    assert f[f"t_wake_{slow}_ns"] == pytest.approx(expected(slow, "sleep20", 20e-9), rel=0.01)


def test_sleep_that_leaves_out_in_the_band_wakes_at_once(write_dat):
    for code in wake.CODES:
        write_code(write_dat, code, start={"sleep1": 1 - 0.2 * LSB / target(code)})
    f = dict(wake.compute())
    assert f["t_wake_sleep1_ns"] == 0.0
    assert f["t_wake_ns"] == pytest.approx(expected(255, "dc", 10e-9), rel=0.01)


def test_peak_known_answer(write_dat):
    write_code(write_dat, 0, bump=("sleep20", 0.3))
    write_code(write_dat, 255)
    f = dict(wake.compute())
    # the bump rides on OUT 10 ns after the rise: from half the level, one time constant
    on = target(0) + (0.5 * target(0) - target(0)) * np.exp(-1)
    assert f["v_peak_0_mv"] == pytest.approx((on + 0.3) * 1e3, rel=0.01)
    assert f["v_over_mv"] == pytest.approx((on + 0.3 - target(0)) * 1e3, rel=0.02)


def test_dip_is_not_a_peak(write_dat):
    write_all(write_dat, bump=("sleep500", -0.1))
    f = dict(wake.compute())
    assert f["v_peak_mv"] == pytest.approx(target(255) * 1e3, rel=0.001)
    assert f["v_over_mv"] == pytest.approx(0.0, abs=0.01)


# traces that must give no figure: (write_code arguments for code 255, what the error says)
BAD_TRACES = [
    ({"sleeps": (1e-9, 500e-9)}, "sleep20"),               # a case missing
    ({"sleeps": (1e-9, 5e-9, 20e-9, 500e-9)}, "5.00 ns"),  # a sleep the bench does not make
    ({"sleeps": (1e-9, 20e-9, 20e-9, 500e-9)}, "second"),  # a case twice
    ({"stb_at_rise": True}, "STB"),
    ({"wrong": "sleep500"}, "tap"),                        # woke to D's complement
    ({"tap_offset": 3 * LSB}, "tap"),
    ({"flat": True}, "did not move"),                      # the DC start never moved
    ({"taus": {"sleep1": 200e-9}}, "settled"),             # still moving at the strobe
    ({"taus": {"sleep500": 42e-9}}, "apart"),              # a tail that drags its final
]


@pytest.mark.parametrize("kwargs,match", BAD_TRACES)
def test_bad_trace_fails(write_dat, kwargs, match):
    write_code(write_dat, 0)
    write_code(write_dat, 255, **kwargs)
    with pytest.raises(TraceError, match=match):
        wake.compute()


def test_missing_code_fails(write_dat):
    write_code(write_dat, 0)
    with pytest.raises(TraceError, match="missing"):
        wake.compute()


def test_garbled_input_fails(write_dat, rundir):
    write_all(write_dat)
    with open(rundir / "wake_255.dat", "a") as fh:
        fh.write("1.0e-5 0.3 nan\n")
    with pytest.raises(TraceError):
        wake.compute()


def test_time_that_does_not_increase_fails(write_dat, rundir):
    write_all(write_dat)
    path = rundir / "wake_0.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[499]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TraceError, match="time"):
        wake.compute()


def test_low_power_known_answer(write_dat):
    write_code(write_dat, 0, fast=0.0, taus={"sleep500": 20e-9})
    write_code(write_dat, 255, fast=0.0)
    f = dict(wake.compute("lp"))
    assert f["t_wake_ns"] == pytest.approx(expected(0, "sleep500", 20e-9), rel=0.01)


@pytest.mark.parametrize("mode, level", [("lp", VDD), ("fast", 0.0)])
def test_trace_of_the_other_mode_fails(write_dat, mode, level):
    write_all(write_dat, fast=level)
    with pytest.raises(TraceError, match="FAST"):
        wake.compute(mode)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_mode_that_changes_during_the_run_fails(write_dat, mode):
    first, second = (VDD, 0.0) if mode == "fast" else (0.0, VDD)
    write_code(write_dat, 0, fast=first)
    write_code(write_dat, 255, fast=lambda t: np.where(t < 600e-9, first, second))
    with pytest.raises(TraceError, match="code 255"):
        wake.compute(mode)


def test_default_mode_is_fast(write_dat):
    write_all(write_dat, fast=0.0)
    with pytest.raises(TraceError):
        wake.compute()
    write_all(write_dat)
    assert dict(wake.compute())["t_wake_ns"] > 0


def test_unknown_mode_fails(write_dat):
    write_all(write_dat)
    with pytest.raises(TraceError, match="mode"):
        wake.compute("slow")


def test_command_line(write_dat, rundir):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "post", "wake.py")
    write_all(write_dat, fast=0.0)
    env = dict(os.environ, SIGNOFF_DIR=str(rundir))
    ok = subprocess.run([sys.executable, script, "lp"], env=env, capture_output=True, text=True)
    assert ok.returncode == 0 and "t_wake_ns = " in ok.stdout
    for args in (["fast"], [], ["lp", "fast"], ["slow"]):
        bad = subprocess.run([sys.executable, script] + args, env=env, capture_output=True, text=True)
        assert bad.returncode != 0 and "t_wake_ns" not in bad.stdout

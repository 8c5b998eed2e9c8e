import numpy as np
import pytest

import step
from common import TraceError

T_UP, T_DOWN, T_END = 100e-9, 400e-9, 700e-9


def write_step(write_dat, tau_up, tau_down, lo=0.2, hi=0.4, swap_code=False):
    t = np.arange(0, T_END, 0.1e-9)
    code = np.where((t >= T_UP) & (t < T_DOWN), 1.2, 0.0)
    if swap_code:
        code = 1.2 - code
    v = np.full(len(t), lo)
    up = (t >= T_UP) & (t < T_DOWN)
    v[up] = hi - (hi - lo) * np.exp(-(t[up] - T_UP) / tau_up)
    v_top = v[up][-1]
    dn = t >= T_DOWN
    v[dn] = lo + (v_top - lo) * np.exp(-(t[dn] - T_DOWN) / tau_down)
    write_dat("step.dat", {"time": t, "v(out)": v, "v(d7_s)": code})


def expect(tau, swing=0.2):
    return tau * np.log(swing / (0.5 * step.LSB)) * 1e9


def test_known_answer_worst_direction_both_orders(write_dat):
    write_step(write_dat, 10e-9, 20e-9)
    f = dict(step.compute())
    assert f["t_settle_ns"] == pytest.approx(expect(20e-9), rel=0.01)
    assert f["t_settle_up_ns"] == pytest.approx(expect(10e-9), rel=0.01)
    write_step(write_dat, 20e-9, 10e-9)
    f = dict(step.compute())
    assert f["t_settle_ns"] == pytest.approx(expect(20e-9), rel=0.01)
    assert f["t_settle_down_ns"] == pytest.approx(expect(10e-9), rel=0.01)


def test_small_swing_fails(write_dat):
    write_step(write_dat, 10e-9, 10e-9, hi=0.3)
    with pytest.raises(TraceError):
        step.compute()


def test_inverted_code_fails(write_dat):
    write_step(write_dat, 10e-9, 10e-9, swap_code=True)
    with pytest.raises(TraceError):
        step.compute()


def test_never_settles_fails(write_dat):
    write_step(write_dat, 10e-9, 200e-9)
    with pytest.raises(TraceError):
        step.compute()


def test_flat_fails(write_dat):
    write_step(write_dat, 10e-9, 10e-9, hi=0.2)
    with pytest.raises(TraceError):
        step.compute()


def test_missing_fails(rundir):
    with pytest.raises(TraceError):
        step.compute()

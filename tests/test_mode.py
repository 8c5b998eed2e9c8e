# ============================================================================
# test_mode.py: the mode bench's post script
# ============================================================================
import numpy as np
import pytest

import mode
from common import TraceError

LSB = mode.LSB
T_FALL, T_RISE, T_END = 100e-9, 2.1e-6, 4.1e-6


def write_code(write_dat, code, dip_lp=0.0, dip_fast=0.0, shift=0.0, tau=50e-9,
               swapped=False, late=False):
    """OUT at the code's level, with a dip of dip_lp (dip_fast) volts decaying with tau
    after FAST's fall (rise), and a step of shift volts 500 ns into low power."""
    t = np.arange(0, T_END, 1e-9)
    level = 0.2 + code * 0.2 / 256
    fast = np.where((t > T_FALL) & (t < T_RISE), 0.0, 1.2)
    if swapped:
        fast = 1.2 - fast
    v = np.full(len(t), level)
    after_fall = (t >= T_FALL) & (t < T_RISE)
    v[after_fall] -= dip_lp * np.exp(-(t[after_fall] - T_FALL) / tau)
    v[(t >= T_FALL + 500e-9) & (t < T_RISE)] += shift
    after_rise = t >= T_RISE
    v[after_rise] -= dip_fast * np.exp(-(t[after_rise] - T_RISE) / tau)
    if late:
        v[t > T_END - 100e-9] += 0.5 * LSB
    write_dat(f"mode_{code}.dat", {"time": t, "v(out)": v, "v(fast_s)": fast,
                                   f"v(xdut.t{code})": np.full(len(t), level)})


def test_known_answer(write_dat):
    for code in mode.CODES:
        write_code(write_dat, code, dip_lp=2 * LSB if code == 128 else 0.1 * LSB)
    f = dict(mode.compute())
    assert f["glitch_lsb"] == pytest.approx(2.0, rel=0.01)
    assert f["glitch_to_lp_lsb"] == pytest.approx(2.0, rel=0.01)
    assert f["glitch_to_fast_lsb"] == pytest.approx(0.0, abs=1e-6)
    # 2 LSB decaying to 0.5 LSB: tau ln 4
    assert f["t_settle_ns"] == pytest.approx(50 * np.log(4), abs=1.5)


def test_worst_code_and_edge_in_both_orders(write_dat):
    for first, second in ((1.5, 3.0), (3.0, 1.5)):
        write_code(write_dat, 0, dip_lp=first * LSB)
        write_code(write_dat, 128, dip_fast=second * LSB)
        write_code(write_dat, 255)
        f = dict(mode.compute())
        assert f["glitch_lsb"] == pytest.approx(max(first, second), rel=0.01)
        assert f["glitch_0_lsb"] == pytest.approx(first, rel=0.01)
        assert f["glitch_128_lsb"] == pytest.approx(second, rel=0.01)


def test_shift_counts_from_the_new_level(write_dat):
    for code in mode.CODES:
        write_code(write_dat, code, shift=-0.6 * LSB if code == 255 else 0.0)
    f = dict(mode.compute())
    assert f["shift_lsb"] == pytest.approx(0.6, rel=0.01)
    # OUT sits 0.6 LSB from the low-power level for 500 ns after the edge
    assert f["glitch_to_lp_lsb"] == pytest.approx(0.6, rel=0.02)


def test_swapped_edges_fail(write_dat):
    for code in mode.CODES:
        write_code(write_dat, code, swapped=(code == 0))
    with pytest.raises(TraceError):
        mode.compute()


def test_unsettled_end_fails(write_dat):
    for code in mode.CODES:
        write_code(write_dat, code, late=(code == 255))
    with pytest.raises(TraceError):
        mode.compute()


def test_missing_file_fails(write_dat):
    write_code(write_dat, 0)
    write_code(write_dat, 128)
    with pytest.raises(TraceError):
        mode.compute()


def test_garbled_file_fails(write_dat, rundir):
    for code in mode.CODES:
        write_code(write_dat, code)
    (rundir / "mode_128.dat").write_text("time v(out)\n0 x\n1 2\n")
    with pytest.raises(TraceError):
        mode.compute()

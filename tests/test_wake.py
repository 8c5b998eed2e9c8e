import os
import subprocess
import sys

import numpy as np
import pytest

import wake
from common import TraceError

T_EDGE = 100e-9


def write_code(write_dat, code, tau, tap_offset=0.0, flat=False, fast=1.2):
    """OUT rises from 0 at the EN edge to the code's target with time constant tau; `fast` is
    the FAST drive: a level held through the run, or an array."""
    t = np.arange(0, 700e-9, 0.2e-9)
    target = 0.2 + code * 0.2 / 256
    en = np.where(t < T_EDGE, 0.0, 1.2)
    if flat:
        v = np.full(len(t), target)
    else:
        v = np.where(t < T_EDGE, 0.0, target * (1 - np.exp(-(t - T_EDGE) / tau)))
    fast = fast(t) if callable(fast) else np.full(len(t), fast)
    write_dat(f"wake_{code}.dat", {"time": t, "v(out)": v, "v(en_s)": en, "v(fast_s)": fast,
                                   f"v(xdut.t{code})": np.full(len(t), target + tap_offset)})


def test_known_answer_and_worst_code_in_both_orders(write_dat):
    for taus in ((10e-9, 20e-9, 10e-9), (20e-9, 10e-9, 10e-9), (10e-9, 10e-9, 20e-9)):
        for code, tau in zip(wake.CODES, taus):
            write_code(write_dat, code, tau)
        f = dict(wake.compute())
        worst_code = wake.CODES[int(np.argmax(taus))]
        target = 0.2 + worst_code * 0.2 / 256
        expect = 20e-9 * np.log(target / (0.5 * wake.LSB)) * 1e9
        assert f["t_wake_ns"] == pytest.approx(expect, rel=0.01)


def test_final_off_the_tap_fails(write_dat):
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9, tap_offset=3 * wake.LSB if code == 128 else 0)
    with pytest.raises(TraceError):
        wake.compute()


def test_flat_trace_fails(write_dat):
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9, flat=(code == 255))
    with pytest.raises(TraceError):
        wake.compute()


def test_never_settling_fails(write_dat):
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9 if code else 400e-9)
    with pytest.raises(TraceError):
        wake.compute()


def test_missing_code_fails(write_dat):
    write_code(write_dat, 0, 10e-9)
    write_code(write_dat, 128, 10e-9)
    with pytest.raises(TraceError):
        wake.compute()


def write_bump(write_dat, code, bump, pre_spike=0.0):
    """OUT settles to the code's target with a Gaussian bump of height `bump` (V) at
    110 ns, after the EN edge; `pre_spike` puts a spike of that height before the edge."""
    t = np.arange(0, 700e-9, 0.2e-9)
    target = 0.2 + code * 0.2 / 256
    en = np.where(t < T_EDGE, 0.0, 1.2)
    v = np.where(t < T_EDGE, 0.0, target * (1 - np.exp(-(t - T_EDGE) / 10e-9)))
    v = v + bump * np.exp(-((t - 110e-9) / 3e-9) ** 2)
    v = v + pre_spike * np.exp(-((t - 50e-9) / 2e-9) ** 2)
    write_dat(f"wake_{code}.dat", {"time": t, "v(out)": v, "v(en_s)": en,
                                   "v(fast_s)": np.full(len(t), 1.2),
                                   f"v(xdut.t{code})": np.full(len(t), target)})


def test_peak_known_answer_and_worst_code_in_both_orders(write_dat):
    for bumps in ((0.5, 0.1, 0.0), (0.0, 0.1, 0.5)):
        for code, b in zip(wake.CODES, bumps):
            write_bump(write_dat, code, b)
        f = dict(wake.compute())
        # the bump at 110 ns rides on target * (1 - e^-1); the worst code is the 0.5 V bump
        worst = int(np.argmax(bumps))
        target = 0.2 + wake.CODES[worst] * 0.2 / 256
        expect = (target * (1 - np.exp(-1)) + bumps[worst]) * 1e3
        assert f["v_peak_mv"] == pytest.approx(expect, rel=0.01)
        assert f["v_over_mv"] == pytest.approx(expect - target * 1e3, rel=0.02)
        assert f[f"v_peak_{wake.CODES[worst]}_mv"] == pytest.approx(expect, rel=0.01)


def test_dip_is_not_a_peak(write_dat):
    # swapped sign: OUT dips by 0.3 V instead of overshooting; the peak is the final value
    for code in wake.CODES:
        write_bump(write_dat, code, -0.3)
    f = dict(wake.compute())
    top = 0.2 + 255 * 0.2 / 256
    assert f["v_peak_mv"] == pytest.approx(top * 1e3, rel=0.001)
    assert f["v_over_mv"] == pytest.approx(0.0, abs=0.01)


def test_spike_before_the_edge_is_not_counted(write_dat):
    for code in wake.CODES:
        write_bump(write_dat, code, 0.0, pre_spike=0.9)
    f = dict(wake.compute())
    assert f["v_peak_mv"] < 410


def test_garbled_input_fails(write_dat, rundir):
    for code in wake.CODES:
        write_bump(write_dat, code, 0.1)
    with open(rundir / "wake_128.dat", "a") as fh:
        fh.write("1.0e-6 0.3 nan\n")
    with pytest.raises(TraceError):
        wake.compute()


def test_low_power_known_answer(write_dat):
    # the same traces with FAST low, read in low-power mode: the same figures
    taus = (10e-9, 30e-9, 20e-9)
    for code, tau in zip(wake.CODES, taus):
        write_code(write_dat, code, tau, fast=0.0)
    f = dict(wake.compute("lp"))
    target = 0.2 + 128 * 0.2 / 256
    expect = 30e-9 * np.log(target / (0.5 * wake.LSB)) * 1e9
    assert f["t_wake_ns"] == pytest.approx(expect, rel=0.01)
    assert f["t_wake_128_ns"] == pytest.approx(expect, rel=0.01)


@pytest.mark.parametrize("mode, level", [("lp", 1.2), ("fast", 0.0)])
def test_trace_of_the_other_mode_fails(write_dat, mode, level):
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9, fast=level)
    with pytest.raises(TraceError, match="FAST"):
        wake.compute(mode)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_mode_that_changes_during_the_run_fails(write_dat, mode):
    # FAST steps at 300 ns: a fast trace that ends in low power, or the reverse, is neither
    def step(t):
        first, second = (1.2, 0.0) if mode == "fast" else (0.0, 1.2)
        return np.where(t < 300e-9, first, second)
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9, fast=step if code == 255 else (1.2 if mode == "fast" else 0.0))
    with pytest.raises(TraceError, match="code 255"):
        wake.compute(mode)


def test_default_mode_is_fast(write_dat):
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9, fast=0.0)
    with pytest.raises(TraceError):
        wake.compute()
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9, fast=1.2)
    assert dict(wake.compute())["t_wake_ns"] > 0


def test_unknown_mode_fails(write_dat):
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9)
    with pytest.raises(TraceError, match="mode"):
        wake.compute("slow")


def test_missing_fast_column_fails(write_dat):
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9)
    t = np.arange(0, 700e-9, 0.2e-9)
    target = 0.2 + 128 * 0.2 / 256
    write_dat("wake_128.dat", {"time": t, "v(out)": np.where(t < T_EDGE, 0.0, target),
                               "v(en_s)": np.where(t < T_EDGE, 0.0, 1.2),
                               "v(xdut.t128)": np.full(len(t), target)})
    with pytest.raises(TraceError, match="fast_s"):
        wake.compute()


def test_command_line(write_dat, rundir):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "post", "wake.py")
    for code in wake.CODES:
        write_code(write_dat, code, 10e-9, fast=0.0)
    env = dict(os.environ, SIGNOFF_DIR=str(rundir))
    ok = subprocess.run([sys.executable, script, "lp"], env=env, capture_output=True, text=True)
    assert ok.returncode == 0 and "t_wake_ns = " in ok.stdout
    for args in (["fast"], [], ["lp", "fast"], ["slow"]):
        bad = subprocess.run([sys.executable, script] + args, env=env, capture_output=True, text=True)
        assert bad.returncode != 0 and "t_wake_ns" not in bad.stdout

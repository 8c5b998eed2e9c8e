import numpy as np
import pytest

import wake
from common import TraceError

T_EDGE = 100e-9


def write_code(write_dat, code, tau, tap_offset=0.0, flat=False):
    t = np.arange(0, 700e-9, 0.2e-9)
    target = 0.2 + code * 0.2 / 256
    en = np.where(t < T_EDGE, 0.0, 1.2)
    if flat:
        v = np.full(len(t), target)
    else:
        v = np.where(t < T_EDGE, 0.0, target * (1 - np.exp(-(t - T_EDGE) / tau)))
    write_dat(f"wake_{code}.dat", {"time": t, "v(out)": v, "v(en_s)": en,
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

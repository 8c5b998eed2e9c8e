import numpy as np
import pytest

import func
from common import TraceError

VDD = 1.2
HOLD = 200e-9
DT = 1e-9
CODES = [0, 255, 15, 16, 127, 128, 240]


def build(write_dat, states, out_of, final_pd=0.0, skip=()):
    """Segments: power-down, each state's codes, power-down. out_of(state, code) gives OUT."""
    segs = [(0, 1, 1, 0, 0.0)]
    for (rng, fast) in states:
        for code in CODES:
            if ((rng, fast), code) in skip:
                continue
            segs.append((1, fast, rng, code, out_of((rng, fast), code)))
    segs.append((0, 1, 0, 0, final_pd))
    cols = {k: [] for k in ["time", "v(out)"] + func.INPUTS}
    t = 0.0
    for en, fast, rng, code, vout in segs:
        for _ in range(int(HOLD / DT)):
            cols["time"].append(t)
            cols["v(out)"].append(vout)
            cols["v(en_s)"].append(VDD * en)
            cols["v(fast_s)"].append(VDD * fast)
            cols["v(rng_s)"].append(VDD * rng)
            for b in range(8):
                cols[f"v(d{b}_s)"].append(VDD * ((code >> b) & 1))
            t += DT
    write_dat("func.dat", cols)


ALL = [(1, 1), (1, 0), (0, 0), (0, 1)]


def line(state, code):
    rng, _ = state
    lo, span = (0.2, 0.2) if rng else (0.1, 0.35)
    return lo + code * span / 256


def figs():
    return dict(func.compute())


def test_ideal_dac_is_zero(write_dat):
    build(write_dat, ALL, line)
    f = figs()
    assert f["err_lsb"] == pytest.approx(0, abs=1e-6)
    assert f["v_pd_end_mv"] == pytest.approx(0)


def test_known_error_at_one_code(write_dat):
    def out(state, code):
        lsb = (0.2 if state[0] else 0.35) / 256
        return line(state, code) + (0.3 * lsb if (state == (0, 0) and code == 127) else 0)
    build(write_dat, ALL, out)
    assert figs()["err_lsb"] == pytest.approx(0.3, abs=0.005)


def test_states_corrected_by_their_own_endpoints(write_dat):
    # each state has its own offset and gain; with per-state endpoints the error is 0
    def out(state, code):
        rng, fast = state
        return 0.01 * (1 + fast) + (1 + 0.02 * rng) * line(state, code)
    build(write_dat, ALL, out)
    assert figs()["err_lsb"] == pytest.approx(0, abs=1e-6)


def test_worst_state_in_both_orders(write_dat):
    def make(big_state):
        def out(state, code):
            lsb = (0.2 if state[0] else 0.35) / 256
            e = 0.4 if state == big_state else 0.1
            return line(state, code) + (e * lsb if code == 128 else 0)
        return out
    build(write_dat, ALL, make((1, 1)))
    assert figs()["err_lsb"] == pytest.approx(0.4, abs=0.005)
    build(write_dat, ALL, make((0, 1)))
    assert figs()["err_lsb"] == pytest.approx(0.4, abs=0.005)


def test_missing_state_is_99(write_dat):
    build(write_dat, ALL[:3], line)
    assert figs()["err_lsb"] == 99


def test_missing_endpoint_is_99(write_dat):
    build(write_dat, ALL, line, skip={((0, 0), 255)})
    assert figs()["err_lsb"] == 99


def test_output_left_high_in_power_down_is_99(write_dat):
    build(write_dat, ALL, line, final_pd=0.2)
    assert figs()["err_lsb"] == 99


def test_no_stimulus_fails(write_dat):
    n = 100
    cols = {k: [0.0] * n for k in ["v(out)"] + func.INPUTS}
    cols["time"] = list(np.arange(n) * DT)
    write_dat("func.dat", cols)
    with pytest.raises(TraceError):
        figs()


def test_missing_file_fails(rundir):
    with pytest.raises(TraceError):
        figs()

import numpy as np
import pytest

import lin
from common import TraceError

CODES = np.arange(256)


HOLD = 100e-9


def staircase(shapes, early=None, late=None, order=None):
    """A lin.dat staircase: {mode: v(out) at each code's end} -> columns.

    Each hold has samples at its start, at 0.8 and at its end, then a 100 ps ramp of
    fractional code to the next hold. early[m][code] (volts) is added at each
    hold's start only (a settling tail the script must not read); late[m][code] is added
    at each hold's end only (OUT still moving: a drift).
    """
    t, code, mode, out = [], [], [], []
    now = 0.0
    for m in range(4):
        if m not in shapes:
            continue
        codes = list(order) if order is not None else list(range(256))
        for k in codes:
            v = shapes[m][k]
            e = early[m][k] if early and m in early else 0.0
            d = late[m][k] if late and m in late else 0.0
            for frac, val in ((0.0, v + e), (0.8, v), (1.0, v + d)):
                t.append(now + frac * HOLD)
                code.append(k)
                mode.append(m)
                out.append(val)
            now += HOLD
            t.append(now + 50e-12)
            code.append(k + 0.5)
            mode.append(m)
            out.append(v)
            now += 100e-12
    return {"time": t, "v(code)": code, "v(mode)": mode, "v(out)": out}


def sweep(write_dat, shapes, **kw):
    """shapes: {mode: v(out) array}; modes written in order 0..3."""
    write_dat("lin.dat", staircase(shapes, **kw))


def ideal(rng):
    lo, span = (0.1, 0.35) if rng == "wide" else (0.2, 0.2)
    return lo + CODES * span / 256


FAST = {1: "wide", 3: "narrow"}
LP = {0: "wide", 2: "narrow"}


def ideal_modes(modes):
    return {m: ideal(r) for m, r in modes.items()}


def figures(follower="fast", path="lin.dat"):
    return dict(lin.compute(follower, path))


@pytest.mark.parametrize("follower,modes", [("fast", FAST), ("lp", LP)])
def test_ideal_is_zero_and_ends_are_printed(write_dat, follower, modes):
    sweep(write_dat, ideal_modes(modes))
    f = figures(follower)
    for k in ("inl_wide_lsb", "inl_narrow_lsb", "dnl_wide_lsb", "dnl_narrow_lsb"):
        assert f[k] == pytest.approx(0, abs=1e-6)
    assert f["v0_wide_mv"] == pytest.approx(100)
    assert f["v255_narrow_mv"] == pytest.approx(200 + 255 * 200 / 256)


@pytest.mark.parametrize("follower,wide,narrow", [("fast", 1, 3), ("lp", 0, 2)])
def test_known_bow_and_step(write_dat, follower, wide, narrow):
    # a 0.3 LSB parabolic bow in narrow, and a 0.4 LSB step at code 128 in wide
    n = ideal("narrow")
    lsb_n = 0.2 / 256
    bow = n + 0.3 * lsb_n * (1 - ((CODES - 127.5) / 127.5) ** 2)
    w = ideal("wide").copy()
    lsb_w = 0.35 / 256
    w[128:] += 0.4 * lsb_w
    sweep(write_dat, {wide: w, narrow: bow})
    f = figures(follower)
    assert f["inl_narrow_lsb"] == pytest.approx(0.3, abs=0.01)
    assert f["dnl_narrow_lsb"] < 0.05
    # endpoint correction spreads the step: INL peaks near 0.2 LSB, DNL near 0.4 LSB
    assert f["dnl_wide_lsb"] == pytest.approx(0.4, abs=0.01)
    assert f["inl_wide_lsb"] == pytest.approx(0.2, abs=0.01)


def test_negative_bow_and_step_read_as_magnitudes(write_dat):
    # a bow below the endpoint line and a step down: the figures are |INL| and |DNL|
    lsb = 0.2 / 256
    bow = ideal("narrow") - 0.3 * lsb * np.sin(np.pi * CODES / 255)
    w = ideal("wide").copy()
    w[128:] -= 0.4 * 0.35 / 256
    sweep(write_dat, {1: w, 3: bow})
    f = figures()
    assert f["inl_narrow_lsb"] == pytest.approx(0.3, abs=0.01)
    assert f["dnl_wide_lsb"] == pytest.approx(0.4, abs=0.01)


def test_other_follower_mode_in_the_trace_fails(write_dat):
    # a trace with a low-power state in it is not lin's, and low power's is not lin's
    sweep(write_dat, {0: ideal("wide"), 1: ideal("wide"), 3: ideal("narrow")})
    with pytest.raises(TraceError):
        figures("fast")
    sweep(write_dat, ideal_modes(FAST))
    with pytest.raises(TraceError):
        figures("lp")


def test_unknown_follower_mode_fails(write_dat):
    sweep(write_dat, ideal_modes(FAST))
    with pytest.raises(TraceError):
        figures("Fast")
    assert lin.cli(["lin.py"]) != 0
    assert lin.cli(["lin.py", "slow"]) != 0


def test_cli_prints_the_figures(write_dat, capsys):
    sweep(write_dat, ideal_modes(LP))
    assert lin.cli(["lin.py", "lp"]) == 0
    out = capsys.readouterr().out
    assert "inl_wide_lsb = " in out and "dnl_narrow_lsb = " in out


def test_falling_output_fails(write_dat):
    sweep(write_dat, {1: ideal("wide")[::-1], 3: ideal("narrow")})
    with pytest.raises(TraceError):
        figures()


def test_flat_output_fails(write_dat):
    sweep(write_dat, {1: ideal("wide"), 3: np.full(256, 0.3)})
    with pytest.raises(TraceError):
        figures()


def test_half_span_fails(write_dat):
    # a range at half its span (a factor of 2) is no working DAC
    sweep(write_dat, {1: 0.1 + CODES * 0.175 / 256, 3: ideal("narrow")})
    with pytest.raises(TraceError):
        figures()


def test_missing_mode_fails(write_dat):
    sweep(write_dat, {1: ideal("wide")})
    with pytest.raises(TraceError):
        figures()
    sweep(write_dat, {2: ideal("narrow")})
    with pytest.raises(TraceError):
        figures("lp")


def test_value_is_read_at_the_end_of_each_hold(write_dat):
    # each hold starts 0.4 LSB high (the last step still settling): not read
    lsb = 0.2 / 256
    sweep(write_dat, ideal_modes(FAST), early={3: 0.4 * lsb * np.sin(np.pi * CODES / 255)})
    f = figures()
    assert f["inl_narrow_lsb"] == pytest.approx(0, abs=1e-6)
    assert f["drift_lsb"] == pytest.approx(0, abs=1e-6)


def test_drift_is_printed_and_too_much_fails(write_dat):
    lsb = 0.35 / 256
    sweep(write_dat, ideal_modes(LP), late={0: np.full(256, 0.05 * lsb)})
    assert figures("lp")["drift_lsb"] == pytest.approx(0.05, rel=0.05)
    sweep(write_dat, ideal_modes(FAST), late={1: np.full(256, 0.2 * lsb)})
    with pytest.raises(TraceError):
        figures()


def test_codes_out_of_order_fail(write_dat):
    order = list(range(256))
    order[10], order[11] = order[11], order[10]
    sweep(write_dat, ideal_modes(FAST), order=order)
    with pytest.raises(TraceError):
        figures()


def test_garbled_file_fails(rundir):
    (rundir / "lin.dat").write_text("time v(code) v(mode) v(out)\n0 0 0 0.1\n1e-9 0 0 x\n")
    with pytest.raises(TraceError):
        figures()


def test_missing_file_fails(rundir):
    with pytest.raises(TraceError):
        figures()


def test_worst_drift_over_modes_in_both_orders(write_dat):
    # worst over the two ranges; each drift is in its own range's LSB
    lsb_w, lsb_n = 0.35 / 256, 0.2 / 256
    sweep(write_dat, ideal_modes(FAST), late={1: np.full(256, 0.02 * lsb_w), 3: np.full(256, 0.06 * lsb_n)})
    assert figures()["drift_lsb"] == pytest.approx(0.06, rel=0.05)
    sweep(write_dat, ideal_modes(FAST), late={1: np.full(256, 0.06 * lsb_w), 3: np.full(256, 0.02 * lsb_n)})
    assert figures()["drift_lsb"] == pytest.approx(0.06, rel=0.05)


def test_one_range_trace_with_its_range_argument(write_dat):
    # the low-power staircase of one range (lin_lp_narrow): a bow of 0.2 LSB at mid-scale
    lsb = 0.2 / 256
    bow = 0.2 * lsb * np.sin(np.pi * CODES / 255)
    sweep(write_dat, {2: ideal("narrow") + bow})
    figs = dict(lin.compute("lp", ranges=("narrow",)))
    assert figs["inl_narrow_lsb"] == pytest.approx(0.2, abs=0.005)
    assert "inl_wide_lsb" not in figs and "v0_wide_mv" not in figs
    assert figs["v0_narrow_mv"] == pytest.approx(200.0, abs=0.01)
    # the same trace read for the other range, or for both, fails
    with pytest.raises(TraceError):
        lin.compute("lp", ranges=("wide",))
    with pytest.raises(TraceError):
        lin.compute("lp")


def test_two_range_trace_read_for_one_range_fails(write_dat):
    sweep(write_dat, ideal_modes(LP))
    with pytest.raises(TraceError, match="another bench"):
        lin.compute("lp", ranges=("wide",))
    with pytest.raises(TraceError):
        lin.compute("lp", ranges=("middle",))


def test_cli_takes_a_range(write_dat, capsys):
    sweep(write_dat, {0: ideal("wide")})
    assert lin.cli(["lin.py", "lp", "wide"]) == 0
    out = capsys.readouterr().out
    assert "inl_wide_lsb" in out and "inl_narrow_lsb" not in out
    assert lin.cli(["lin.py", "lp", "wide", "extra"]) == 2

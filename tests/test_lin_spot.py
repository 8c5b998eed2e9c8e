import numpy as np
import pytest

import lin_spot
from common import TraceError
from test_lin import CODES, FAST, LP, ideal, ideal_modes, staircase

SPOT = [0, 1, 2, 15, 16, 17, 31, 32, 63, 64, 100, 127, 128, 129, 191, 192, 239, 240, 241, 254, 255]


def write_spot(write_dat, shapes, codes=SPOT, name="spot.dat"):
    """spot.dat: {mode: OUT over codes 0..255}, sampled at `codes`."""
    mode, code, out = [], [], []
    for m, v in shapes.items():
        for c in codes:
            mode.append(m)
            code.append(c)
            out.append(v[c])
    write_dat(name, {"point": np.arange(len(mode)), "mode": mode, "code": code, "out": out})


def write_lin(write_dat, shapes, name):
    write_dat(name, staircase(shapes))


def figures(spot="spot.dat", lins=("fast.dat",)):
    return dict(lin_spot.compare(spot, list(lins)))


def test_same_values_agree(write_dat):
    write_lin(write_dat, ideal_modes(FAST), "fast.dat")
    write_spot(write_dat, ideal_modes(FAST))
    f = figures()
    assert f["spot_diff_lsb"] == pytest.approx(0, abs=1e-9)
    assert f["spot_codes"] == 2 * len(SPOT)


def test_offset_and_gain_are_removed_and_end_difference_printed(write_dat):
    # op 1 mV higher and 0.1 % steeper: the endpoint correction removes both
    write_lin(write_dat, ideal_modes(FAST), "fast.dat")
    write_spot(write_dat, {m: 1e-3 + 1.001 * v for m, v in ideal_modes(FAST).items()})
    f = figures()
    assert f["spot_diff_lsb"] == pytest.approx(0, abs=1e-6)
    assert f["spot_end_diff_mv"] == pytest.approx(1.0 + 0.45e-3 * 1e3, rel=0.02)


@pytest.mark.parametrize("where", ["op", "lin"])
def test_a_bump_at_one_code_in_either_is_found(write_dat, where):
    lsb = 0.2 / 256
    bumped = ideal("narrow").copy()
    bumped[128] += 0.05 * lsb
    plain = {1: ideal("wide"), 3: ideal("narrow")}
    other = {1: ideal("wide"), 3: bumped}
    write_lin(write_dat, other if where == "lin" else plain, "fast.dat")
    write_spot(write_dat, plain if where == "lin" else other)
    f = figures()
    assert f["spot_diff_narrow_fast_lsb"] == pytest.approx(0.05, rel=0.02)
    assert f["spot_diff_wide_fast_lsb"] == pytest.approx(0, abs=1e-9)
    assert f["spot_diff_lsb"] == pytest.approx(0.05, rel=0.02)


def test_worst_over_both_files_in_both_orders(write_dat):
    lsb_w = 0.35 / 256
    small = ideal("wide") + 0.01 * lsb_w * np.sin(np.pi * CODES / 255)
    big = ideal("wide") + 0.04 * lsb_w * np.sin(np.pi * CODES / 255)
    ops = {**ideal_modes(FAST), **ideal_modes(LP)}
    write_spot(write_dat, ops)
    for fast_w, lp_w in ((small, big), (big, small)):
        write_lin(write_dat, {1: fast_w, 3: ideal("narrow")}, "fast.dat")
        write_lin(write_dat, {0: lp_w, 2: ideal("narrow")}, "lp.dat")
        f = figures(lins=("fast.dat", "lp.dat"))
        assert f["spot_diff_lsb"] == pytest.approx(0.04, rel=0.05)
        assert f["spot_codes"] == 4 * len(SPOT)


def test_missing_endpoint_or_too_few_codes_fail(write_dat):
    write_lin(write_dat, ideal_modes(FAST), "fast.dat")
    write_spot(write_dat, ideal_modes(FAST), codes=SPOT[:-1])
    with pytest.raises(TraceError):
        figures()
    write_spot(write_dat, ideal_modes(FAST), codes=[0, 16, 128, 240, 255])
    with pytest.raises(TraceError):
        figures()


def test_state_without_spot_codes_fails(write_dat):
    write_lin(write_dat, ideal_modes(LP), "lp.dat")
    write_spot(write_dat, ideal_modes(FAST))
    with pytest.raises(TraceError):
        figures(lins=("lp.dat",))


def test_missing_or_garbled_files_fail(write_dat, rundir):
    write_lin(write_dat, ideal_modes(FAST), "fast.dat")
    with pytest.raises(TraceError):
        figures()
    (rundir / "spot.dat").write_text("point mode code out\n0 1 0 0.1\n1 1 x 0.2\n")
    with pytest.raises(TraceError):
        figures()
    assert lin_spot.cli(["lin_spot.py", "spot.dat"]) != 0

"""Tests of the model's expected max |INL| (model/montecarlo.py, expected_inl and gap) and
of the bench's comparison of the transistors with it (model/bench.py, monte_carlo): a
transfer whose expected max |INL| is known in closed form, a distribution known from an
independent solution of the coarse ladder, the gap's sign (transistors minus model), the
seed and the count limit, and missing or garbled inputs, which must fail."""
import os
import sys

import numpy as np
import pytest

from model import bench, montecarlo
from model.decoder import Decoder
from model.follower import FollowerError
from model.ladder import solve_nodes, source_resistance
from model.montecarlo import MC_MAX_DRAWS, expected_inl, gap, mean_ladder
from model.spice import SimError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gen_ladder  # noqa: E402

RC, RF, VREF = 400.0, 250.0, 0.6
L_NARROW = 0.2 / 256                      # the mean ladder's narrow step: taps 0.2 + k L


def bowed_follower(c, v_mid):
    """e(V) = c (V - v_mid)^2, tabulated every 0.1 mV (interpolation error below 1e-9 V)."""
    v = np.linspace(0.09, 0.46, 3701)
    return FollowerError(v, c * (v - v_mid) ** 2)


def test_end_strings_are_the_drawn_units():
    assert montecarlo.END_UNITS_TOP == gen_ladder.UNITS_TOP
    assert montecarlo.END_UNITS_BOT == gen_ladder.UNITS_BOT
    nom = mean_ladder(RC, RF)
    taps = nom.range_taps("narrow", VREF)
    assert taps[0] == pytest.approx(0.2, abs=1e-12) and taps[255] == pytest.approx(0.2 + 255 * L_NARROW, abs=1e-12)


def test_expected_inl_of_a_bowed_follower_in_closed_form():
    # no mismatch: every draw is the mean ladder, taps V_k = 0.2 + k L. With e(V) = c (V - V_m)^2
    # and V_m midway between codes 0 and 255, the chord is flat and the ends' span is 255 L, so
    # INL(k) = -c L k (255 - k), largest at k = 127, 128: c L 127 x 128.
    c = 8e-3                               # 1/V: 0.1016 LSB
    v_mid = 0.2 + 127.5 * L_NARROW
    worst = expected_inl(RC, RF, 0.0, 0.0, VREF, bowed_follower(c, v_mid), None, n=200)
    want = c * L_NARROW * 127 * 128
    assert want == pytest.approx(0.1016, abs=1e-4)
    assert np.allclose(worst["narrow"], want, rtol=1e-5)
    res = gap(0.15, worst["narrow"])
    assert res["mean"] == pytest.approx(want, rel=1e-5) and res["sd"] < 1e-9
    assert res["gap"] == pytest.approx(0.15 - want, rel=1e-4)


def coarse_reference(x, s):
    """max |INL| (LSB, narrow, endpoint-corrected at codes 0 and 255) of ladders whose fine
    resistors are all RF and whose coarse ones are RC (1 + s x), solved by hand: each
    segment is Rc || 16 Rf, the coarse nodes divide the core by the segments' sums, and the
    16 equal fine resistors divide each segment evenly."""
    rc = RC * (1 + s * x)                                   # (n, 16)
    seg = rc * 16 * RF / (rc + 16 * RF)
    node = np.concatenate([np.zeros((x.shape[0], 1)), np.cumsum(seg, axis=1)], axis=1)
    node /= node[:, -1:]                                    # (n, 17) fractions of the core
    k = np.arange(256)
    j, i = k // 16, k % 16
    v = node[:, j] + (node[:, j + 1] - node[:, j]) * i / 16  # (n, 256)
    lsb = (v[:, 255] - v[:, 0]) / 255
    inl = (v - v[:, :1] - k * lsb[:, None]) / lsb[:, None]
    return np.max(np.abs(inl), axis=1)


def test_expected_inl_of_coarse_mismatch_matches_an_independent_solution():
    s = 0.004
    ref = coarse_reference(np.random.default_rng(11).standard_normal((40000, 16)), s)
    worst = expected_inl(RC, RF, s, 0.0, VREF, None, None)["narrow"]
    # 4000 draws: the mean within 0.5 % (one standard error) of the reference's; 3 % allowed
    assert np.mean(worst) == pytest.approx(np.mean(ref), rel=0.03)
    assert np.std(worst, ddof=1) == pytest.approx(np.std(ref, ddof=1), rel=0.08)
    assert 0.15 < np.mean(ref) < 0.4                         # about 16 x s x 10/11 x 1.4
    # the fine sigma is not the coarse one: the same s on the fine resistors gives another figure
    fine = expected_inl(RC, RF, 0.0, s, VREF, None, None)["narrow"]
    assert abs(np.mean(fine) / np.mean(worst) - 1) > 0.3


def test_decoder_term_uses_the_mean_ladder_source_resistance():
    # no mismatch, a flat follower, a constant leak through a constant path: the transfer is
    # the taps plus I (R_path + R_th(k)), R_th from the node equations of the mean ladder
    i_leak, r_path = 1e-7, 1000.0
    dec = Decoder([0.1, 0.45], [r_path, r_path], [i_leak, i_leak])
    worst = expected_inl(RC, RF, 0.0, 0.0, VREF, None, dec, n=100)
    nom = mean_ladder(RC, RF)
    for name in ("narrow", "wide"):
        _, g, nodes = solve_nodes(nom.resistors(name, 1e-3, 1e-3), {"VREF": VREF, "VSS": 0.0})
        r_th = source_resistance(g, nodes, [f"T{k}" for k in range(256)])
        v = nom.range_taps(name, VREF) + i_leak * (r_path + r_th)
        inl, _ = bench.endpoint_inl(v)
        assert np.allclose(worst[name], np.max(np.abs(inl)), rtol=1e-6)
    # about I (R_L / 12 + 4 Rf) / L = 0.19 LSB: the coarse nodes' bow (R_th 2/3 R_L at the
    # ends, 3/4 R_L in the middle) and the fine string's own rise between its ties
    assert 0.1 < worst["narrow"][0] < 0.25


def test_gap_is_transistors_minus_model_with_its_rank():
    worst = np.tile([0.05, 0.10, 0.15], 40)                 # mean 0.10, an exact enumeration
    above = gap(0.13, worst)
    below = gap(0.07, worst)
    assert above["gap"] == pytest.approx(+0.03) and below["gap"] == pytest.approx(-0.03)
    assert above["rank"] == pytest.approx(200 / 3) and below["rank"] == pytest.approx(100 / 3)
    assert gap(0.10, worst)["rank"] == pytest.approx(50.0)    # ties count half
    assert above["sd"] == pytest.approx(np.std(worst, ddof=1))


def test_bench_gap_sign_against_its_monte_carlo():
    c, v_mid = 8e-3, 0.2 + 127.5 * L_NARROW
    sig = {"c": (RC, 0.0), "f": (RF, 0.0)}
    dec = Decoder([0.1, 0.45], [1000.0, 1000.0], [0.0, 0.0])
    want = c * L_NARROW * 127 * 128
    worse = bench.monte_carlo(sig, bowed_follower(c, v_mid), dec, VREF, want + 0.05)
    better = bench.monte_carlo(sig, bowed_follower(c, v_mid), dec, VREF, want - 0.03)
    assert worse["expect"]["gap"] == pytest.approx(+0.05, abs=1e-5)
    assert better["expect"]["gap"] == pytest.approx(-0.03, abs=1e-5)
    assert worse["expect"]["rank"] == 100.0 and better["expect"]["rank"] == 0.0
    assert worse["narrow"][1] == pytest.approx(want, rel=1e-5)   # the printed mean is the expectation


def test_seeded_and_count_limited():
    a = expected_inl(RC, RF, 0.002, 0.005, VREF, n=300)
    b = expected_inl(RC, RF, 0.002, 0.005, VREF, n=300)
    c = expected_inl(RC, RF, 0.002, 0.005, VREF, n=300, seed=7)
    assert np.array_equal(a["narrow"], b["narrow"]) and not np.array_equal(a["narrow"], c["narrow"])
    for n in (MC_MAX_DRAWS + 1, 10, 400.0):
        with pytest.raises(ValueError):
            expected_inl(RC, RF, 0.002, 0.005, VREF, n=n)
    with pytest.raises(ValueError):
        expected_inl(RC, RF, 0.002, 0.005, VREF, n=300, seed=None)


@pytest.mark.parametrize("args", [
    (RC, RF, float("nan"), 0.005), (RC, RF, 0.002, -0.005), (RC, 0.0, 0.002, 0.005),
    (RC, RF, "0.2%", 0.005), (None, RF, 0.002, 0.005), (RC, float("inf"), 0.002, 0.005)])
def test_garbled_block_figures_fail(args):
    with pytest.raises(ValueError):
        expected_inl(*args, VREF, n=200)


def test_garbled_or_missing_inputs_to_the_gap_fail():
    worst = np.full(200, 0.08)
    for sim in (float("nan"), -0.01, None, "0.1"):
        with pytest.raises(ValueError):
            gap(sim, worst)
    for bad in ([], np.full(50, 0.08), np.append(worst, np.nan), np.append(worst, -1.0)):
        with pytest.raises(ValueError):
            gap(0.1, bad)
    v = 0.09 + 0.01 * np.arange(38)
    fol = FollowerError(v, 0 * v)
    dec = Decoder([0.1, 0.45], [1000.0, 1000.0], [0.0, 0.0])
    with pytest.raises(SimError):
        bench.monte_carlo({"c": (RC, 0.002)}, fol, dec, VREF, 0.1)          # sigma_f missing
    with pytest.raises(ValueError):
        bench.monte_carlo({"c": (RC, 0.002), "f": (RF, float("nan"))}, fol, dec, VREF, 0.1)

"""Tests of model/montecarlo.py and model/noise.py: the yield against a known
distribution, the spread, the noise integral."""
import math

import numpy as np
import pytest

from model.ladder import Ladder
from model.montecarlo import draw, max_inl, spread, yield_pct
from model.noise import integrate_power, output_noise, thermal


def test_yield_counts_the_draws_within_the_limit_in_any_order():
    assert yield_pct([0.4, 0.6]) == 50.0
    assert yield_pct([0.6, 0.4]) == 50.0
    assert yield_pct([0.5, 0.5000001, 0.1, 0.2]) == 75.0
    with pytest.raises(ValueError):
        yield_pct([])
    with pytest.raises(ValueError):
        yield_pct([0.1, np.nan])


@pytest.mark.parametrize("s", [0.2, 0.4])
def test_yield_of_a_known_distribution(s):
    # |X| with X ~ N(0, s): P(|X| <= 0.5) = erf(0.5 / (s sqrt 2)); 0.2 -> 98.76 %, 0.4 -> 78.87 %
    x = np.abs(np.random.default_rng(1).normal(0, s, 200000))
    want = 100 * math.erf(0.5 / (s * math.sqrt(2)))
    assert yield_pct(x) == pytest.approx(want, abs=0.3)
    mean, sd, p99 = spread(x)
    assert mean == pytest.approx(s * math.sqrt(2 / math.pi), rel=0.01)
    assert p99 == pytest.approx(2.5758 * s, rel=0.01)


def test_ladders_without_spread_all_pass_with_one_figure():
    rng = np.random.default_rng(2)
    lad = draw(rng, 50, 400.0, 250.0, 0.0, 0.0, [3324, 2493], [1662, 4155])
    w = max_inl(lad, "narrow", 0.6)
    assert np.max(w) < 1e-9 and yield_pct(w) == 100.0


def test_one_coarse_resistor_off_gives_its_known_inl():
    # Rc_7 alone 2 % high, r = 10: Rseg = Rc || S rises by 2 % x r/(r+1) (the intermeshed
    # ladder's coarse weight), 0.2909 LSB of its 16; endpoint correction spreads it over the
    # range, so INL peaks at the segment's top node (code 128) at 0.2909 (1 - 128/255)
    rc = np.full((1, 16), 400.0)
    rc[0, 7] *= 1.02
    lad = Ladder(rc=rc, rf=np.full((1, 256), 250.0), top=[[3324, 2493]], bot=[[1662, 4155]])
    w = max_inl(lad, "narrow", 0.6)[0]
    step = 16 * 0.02 * 10 / 11
    assert w == pytest.approx(step * (1 - 128 / 255), rel=0.01)


def test_spread_grows_with_sigma():
    rng = np.random.default_rng(3)
    small = max_inl(draw(rng, 400, 400.0, 250.0, 0.0017, 0.0052, [3324, 2493], [1662, 4155]), "narrow", 0.6)
    rng = np.random.default_rng(3)
    large = max_inl(draw(rng, 400, 400.0, 250.0, 0.0055, 0.0052, [3324, 2493], [1662, 4155]), "narrow", 0.6)
    assert spread(large)[0] > 2.5 * spread(small)[0]
    assert yield_pct(small) == 100.0


def test_integral_of_a_flat_and_a_falling_spectrum():
    f = np.logspace(0, 9, 91)
    assert integrate_power(f, np.full_like(f, 1e-16)) == pytest.approx(1e-16 * (1e9 - 1), rel=1e-9)
    # 1/f: integral = ln(f2/f1)
    assert integrate_power(f, 1.0 / f) == pytest.approx(math.log(1e9), rel=1e-9)
    # one pole: S0 / (1 + (f/fp)^2) -> S0 fp atan(f/fp)
    fp = 1e6
    s = 1e-16 / (1 + (f / fp) ** 2)
    assert integrate_power(f, s) == pytest.approx(1e-16 * fp * (math.atan(1e3) - math.atan(1e-6)), rel=0.01)


def test_output_noise_adds_the_source_through_the_transfer():
    f = np.logspace(0, 9, 91)
    h2 = 1.0 / (1 + (f / 1e7) ** 2)
    s_fol = np.full_like(f, 1e-16)
    v_no_src = output_noise(f, s_fol, h2, 0.0, 27.0)
    v = output_noise(f, s_fol, h2, 5000.0, 27.0)
    src = thermal(5000.0, 27.0) * 1e7 * (math.atan(100) - math.atan(1e-7))
    assert v ** 2 == pytest.approx(v_no_src ** 2 + src, rel=0.01)
    assert thermal(5000.0, 27.0) == pytest.approx((9.1e-9) ** 2, rel=0.01)
    with pytest.raises(ValueError):
        output_noise(f[:50], s_fol[:50], h2[:50], 0.0, 27.0)

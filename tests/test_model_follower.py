"""Tests of model/follower.py and model/decoder.py: what endpoint correction leaves of the
follower's error, with its sign; the decoder's leakage term."""
import numpy as np
import pytest

from model.decoder import Decoder
from model.follower import FollowerError, residual_inl
from model.ladder import endpoint_inl

V = 0.2 + 0.2 / 256 * np.arange(256)          # ideal narrow taps
LSB = 0.2 / 256
SWEEP = np.arange(0.09, 0.465, 0.01)


def curved(a, b, c):
    """e(V) = a + b V + c (V - V0)(V - V255): offset, gain error and a bow."""
    return FollowerError(SWEEP, a + b * SWEEP + c * (SWEEP - V[0]) * (SWEEP - V[-1]))


def test_endpoint_correction_removes_offset_and_gain():
    fol = curved(3e-3, -2e-4, 0.0)
    inl, dnl = endpoint_inl(fol.out(V))
    assert np.max(np.abs(inl)) < 1e-6 and np.max(np.abs(dnl)) < 1e-6
    assert np.max(np.abs(residual_inl(fol, V))) < 1e-6


@pytest.mark.parametrize("c", [0.02, -0.02])
def test_a_bow_is_left_with_its_sign(c):
    # INL(k) = c (V_k - V0)(V_k - V255) / ((1 + b) lsb): at mid-scale c (0.1)(-0.1) / lsb;
    # a bow upward (c < 0) gives positive INL in the middle, and the reverse
    b = -2e-4
    fol = curved(1e-3, b, c)
    inl, _ = endpoint_inl(fol.out(V))
    want = c * (V - V[0]) * (V - V[-1]) / ((1 + b) * LSB)
    # the table is linear between 10 mV points: a bow of c is off by c (10 mV)^2 / 4 at most
    assert np.max(np.abs(inl - want)) < abs(c) * 1e-4 / 4 / LSB + 1e-9
    assert np.sign(inl[128]) == -np.sign(c)
    assert abs(inl[128]) == pytest.approx(abs(c) * 0.01 / LSB, rel=0.01)
    assert np.max(np.abs(residual_inl(fol, V) - want)) < abs(c) * 1e-4 / 4 / LSB + 1e-4


def test_follower_table_refuses_bad_input():
    with pytest.raises(ValueError):
        FollowerError([0.1, 0.3, 0.2], [0, 0, 0])
    with pytest.raises(ValueError):
        FollowerError([0.1, 0.2], [0, 0])
    with pytest.raises(ValueError):
        FollowerError([0.1, 0.2, 0.3], [0, np.nan, 0])
    fol = curved(0, 0, 0)
    with pytest.raises(ValueError):
        fol(np.array([0.05, 0.3]))          # outside the sweep: no extrapolation


def test_decoder_leakage_raises_sel_by_its_drop_and_the_reverse():
    dec = Decoder([0.1, 0.3, 0.45], [400.0, 1000.0, 3000.0], [2e-9, 0.1e-9, -0.5e-9])
    # at 0.1 V: 2 nA through 400 ohm + 4 kohm = 8.8 uV, SEL above the tap
    assert dec.sel_error(0.1, 4000.0) == pytest.approx(2e-9 * 4400.0)
    assert dec.sel_error(0.45, 1000.0) == pytest.approx(-0.5e-9 * 4000.0)
    # interpolated between points, both orders of unequal values
    assert dec.path(0.2) == pytest.approx(700.0)
    assert dec.leak(0.375) == pytest.approx(-0.2e-9)
    with pytest.raises(ValueError):
        Decoder([0.3, 0.1], [1, 1], [0, 0])
    with pytest.raises(ValueError):
        Decoder([0.1, 0.3], [1, -1], [0, 0])

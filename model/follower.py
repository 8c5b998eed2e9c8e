"""The follower's static error, and what endpoint correction leaves of it.

The follower in unity feedback gives OUT = V_in + e(V_in), where e is its static error:
offset, gain error (finite loop gain: e ~ -V_in / A plus the systematic offset) and the
bend of its loop gain across the input range. e(V) comes from a DC sweep of the follower
with its bias (benches/model/follower_dc.sp) at the run's corner and sample.

Endpoint correction (benches/post/lin.py) fits the line through codes 0 and 255, so the
offset and the gain error vanish from INL; what is left at code k is

    INL_fol(k) = [e(V_k) - e(V_0) - (V_k - V_0) / (V_255 - V_0) (e(V_255) - e(V_0))] / lsb,

the departure of e from its chord over the range, in LSB.
"""
import numpy as np


class FollowerError:
    """e(V) tabulated at rising input voltages, linearly interpolated between points."""

    def __init__(self, v_in, error):
        self.v = np.asarray(v_in, dtype=float)
        self.e = np.asarray(error, dtype=float)
        if self.v.ndim != 1 or self.v.shape != self.e.shape or self.v.size < 3:
            raise ValueError("the follower's error needs at least three points of (V, e)")
        if np.any(np.diff(self.v) <= 0):
            raise ValueError("the follower's sweep does not rise")
        if not (np.all(np.isfinite(self.v)) and np.all(np.isfinite(self.e))):
            raise ValueError("the follower's error is not finite")

    def __call__(self, v):
        """e(V); outside the swept span it is an error (no extrapolation)."""
        v = np.asarray(v, dtype=float)
        if np.any(v < self.v[0] - 1e-9) or np.any(v > self.v[-1] + 1e-9):
            raise ValueError(f"input {np.min(v):.4f}-{np.max(v):.4f} V outside the follower's sweep "
                             f"{self.v[0]:.4f}-{self.v[-1]:.4f} V")
        return np.interp(v, self.v, self.e)

    def out(self, v):
        """OUT = V + e(V)."""
        return np.asarray(v, dtype=float) + self(v)


def residual_inl(fol, v_codes):
    """INL_fol(k) of the module's docstring, in LSB of the transfer v_codes (..., 256)."""
    v = np.asarray(v_codes, dtype=float)
    e = fol(v)
    span = v[..., -1:] - v[..., :1]
    lsb = span / (v.shape[-1] - 1)
    chord = e[..., :1] + (v - v[..., :1]) / span * (e[..., -1:] - e[..., :1])
    return (e - chord) / lsb

"""The decoder between the selected tap and SEL: its on-resistance and its leakage.

With one fine and one coarse transmission gate on, the tap reaches SEL through R_path
(the two gates in series). The gates that are off, and the junctions on the bus and on
SEL, leak a current I_leak into SEL's side; the follower's input takes none, so it flows
through R_path and the tap's source resistance R_th (model/ladder.py) into the ladder:

    V(SEL) = V(tap) + I_leak(V) (R_path(V) + R_th)

Where it matters: I_leak is largest at the bottom of the wide range (SEL at 0.1 V, the
other buses up to 0.35 V above it) and hot; in the narrow range (SEL >= 0.2 V) the off
gates' drain-source voltages and the leakage are far smaller. R_path(V) and I_leak(V)
come from a block simulation of stil_tgarray at the run's corner (model/bench.py,
`decoder_deck`): at each of a few tap voltages, SEL open and then loaded by 1 uA,

    R_path = [(V_sel0 - V_sel1) - (V_tap0 - V_tap1)] / 1 uA,
    I_leak = (V_sel0 - V_tap0) / R_path.

The gates' channel noise is that of R_path (model/noise.py).
"""
import numpy as np


class Decoder:
    """R_path(V) and I_leak(V) tabulated at rising tap voltages, interpolated linearly."""

    def __init__(self, v, r_path, i_leak):
        self.v = np.asarray(v, dtype=float)
        self.r_path = np.asarray(r_path, dtype=float)
        self.i_leak = np.asarray(i_leak, dtype=float)
        if self.v.ndim != 1 or self.v.size < 2 or self.r_path.shape != self.v.shape \
                or self.i_leak.shape != self.v.shape:
            raise ValueError("the decoder's tables need two or more points each")
        if np.any(np.diff(self.v) <= 0):
            raise ValueError("the decoder's tap voltages do not rise")
        if np.any(self.r_path <= 0) or not np.all(np.isfinite(self.i_leak)):
            raise ValueError("the decoder's path resistance is not positive")

    def path(self, v):
        return np.interp(v, self.v, self.r_path)

    def leak(self, v):
        return np.interp(v, self.v, self.i_leak)

    def sel_error(self, v_tap, r_th):
        """V(SEL) - V(tap) = I_leak(V) (R_path(V) + R_th), volts."""
        return self.leak(v_tap) * (self.path(v_tap) + np.asarray(r_th, dtype=float))

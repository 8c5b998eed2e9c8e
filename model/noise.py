"""Output noise of the DAC from the noise densities of its blocks.

At a code, the follower's input sees the selected tap through the decoder: a source of
resistance R_src = R_th + R_path (the ladder's Thevenin resistance at the tap,
model/ladder.py, and the two on gates, model/decoder.py), whose thermal noise density is
4 k T R_src (the kit's rppd makes its 4kTR in .noise: the block run checks it). That
noise reaches OUT through the follower's closed-loop transfer H(f); the follower and its
bias add their own output density S_fol(f). So

    S_out(f) = S_fol(f) + |H(f)|^2 4 k T R_src,    v_out = sqrt( int_{1 Hz}^{1 GHz} S_out df ).

H(f) and S_fol(f) come from the follower's block run (benches/model/noise.sp): an .ac of
its input-to-output transfer and a .noise of the follower and bias fed through a kit rppd
R_s, from whose total the share of R_s is taken out (S_fol = S_total - S_Rs). The .noise
total of that run, integrated over the same band, is the figure the model's is built from.
"""
import math

import numpy as np

K_B = 1.380649e-23


def integrate_power(f, p):
    """int p(f) df over the points f, with p a power law between neighbouring points (as
    ngspice integrates noise); a point with p <= 0 is taken trapezoidally."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(p, dtype=float)
    if f.ndim != 1 or f.shape != p.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("a spectrum needs rising frequencies and one density each")
    f1, f2, p1, p2 = f[:-1], f[1:], p[:-1], p[1:]
    ok = (p1 > 0) & (p2 > 0)
    out = np.where(ok, 0.0, 0.5 * (p1 + p2) * (f2 - f1))
    r = np.where(ok, f2 / f1, 1.0)
    b = np.where(ok, np.log(np.where(ok, p2 / np.where(ok, p1, 1.0), 1.0)) / np.log(r), 0.0)
    near = np.abs(b + 1) < 1e-9
    law = np.where(near, p1 * f1 * np.log(r), p1 * f1 / np.where(near, 1.0, b + 1) * (r ** (b + 1) - 1))
    return float(np.sum(np.where(ok, law, out)))


def thermal(r_ohm, temp_c):
    """4 k T R, V^2/Hz."""
    return 4 * K_B * (temp_c + 273.15) * r_ohm


def output_noise(f, s_fol, h2, r_src, temp_c, band=(1.0, 1e9)):
    """v_out rms (V) of the module's equation over `band` (Hz), from the follower's own
    density s_fol (V^2/Hz), its transfer |H|^2 and the source resistance r_src (ohm)."""
    f = np.asarray(f, dtype=float)
    if abs(f[0] / band[0] - 1) > 0.01 or abs(f[-1] / band[1] - 1) > 0.01:
        raise ValueError(f"spectrum {f[0]:g}-{f[-1]:g} Hz, not the band {band[0]:g}-{band[1]:g} Hz")
    s = np.asarray(s_fol, dtype=float) + np.asarray(h2, dtype=float) * thermal(r_src, temp_c)
    return math.sqrt(integrate_power(f, s))

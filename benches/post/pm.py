"""Phase margin, crossover and low-frequency loop gain of the follower (bench pm).

The deck opens the loop between OUT (driver side) and INN (input side) with a 0-V source VT
(V(INN) - V(OUT) = VT) and a current source IT into OUT, and runs two AC analyses:
run 1 with VT = 1 V AC, run 2 with IT = 1 A AC. From them (Middlebrook's double injection, the
combination Tian's probe uses):

    Tv = -V(OUT)/V(INN)            voltage loop gain, run 1
    iy = -I(VT)                    current from OUT into INN through VT, run 2
    Ti = -(iy - 1)/iy              current loop gain, run 2 (the amplifier's share is iy - 1)
    T  = (Tv Ti - 1)/(Tv + Ti + 2)

T is positive real at low frequency for a stable negative-feedback loop. The phase margin is
180 deg plus the phase of T (unwrapped from low frequency) where |T| crosses 1, the worst over every
crossing; the crossover is the first crossing. A loop that never crosses, or whose low-frequency
T is not near a positive real number, gives no figure.

Figures: pm_fast_deg, pm_lp_deg (worst of INP = 0.1 V and 0.45 V), fc_fast_mhz, fc_lp_mhz (lowest),
a0_fast_01_db, a0_fast_045_db, a0_lp_01_db, a0_lp_045_db (|T| at the lowest frequency).
"""
import sys

import numpy as np

from common import TraceError, load, main

TRACE = "pm.dat"
# copy tags in the deck: mode (f fast, l low power) and input level (01 = 0.1 V, 45 = 0.45 V)
TAGS = ("f01", "f45", "l01", "l45")


def loop_gain(vx1, vy1, ix2):
    """Loop gain T from the two injections (complex arrays)."""
    if np.any(vy1 == 0) or np.any(ix2 == 0):
        raise TraceError("a probe reading is zero")
    tv = -vx1 / vy1
    iy = -ix2
    ti = -(iy - 1.0) / iy
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise TraceError("double-injection denominator is zero")
    return (tv * ti - 1.0) / den


def margin(freq, t):
    """(phase margin deg, crossover Hz, low-frequency gain dB) of the loop gain t(freq)."""
    if len(freq) < 10 or np.any(np.diff(freq) <= 0):
        raise TraceError("frequency axis is not a rising sweep")
    mag = np.abs(t)
    phase = np.unwrap(np.angle(t))
    if abs(np.degrees(phase[0])) > 30.0:
        raise TraceError(f"low-frequency loop gain is not positive (phase {np.degrees(phase[0]):.0f} deg)")
    phase_deg = np.degrees(phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
    if mag[0] <= 1.0:
        raise TraceError("loop gain is below 1 at the lowest frequency")
    lm = np.log10(mag)
    lf = np.log10(freq)
    crossings = np.nonzero((lm[:-1] > 0) != (lm[1:] > 0))[0]
    if len(crossings) == 0:
        raise TraceError("loop gain never crosses 1")
    pms, fcs = [], []
    for k in crossings:
        a = lm[k] / (lm[k] - lm[k + 1])          # linear in log|T| against log f
        fcs.append(10 ** (lf[k] + a * (lf[k + 1] - lf[k])))
        pms.append(180.0 + phase_deg[k] + a * (phase_deg[k + 1] - phase_deg[k]))
    return min(pms), fcs[0], 20 * np.log10(mag[0])


def compute(name=TRACE):
    cols = ["frequency"]
    for tag in TAGS:
        cols += [f"{v}{tag}_{p}" for v in ("vx1", "vy1", "ix2") for p in ("re", "im")]
    d = load(name, cols)
    freq = d["frequency"]
    res = {}
    for tag in TAGS:
        z = {v: d[f"{v}{tag}_re"] + 1j * d[f"{v}{tag}_im"] for v in ("vx1", "vy1", "ix2")}
        res[tag] = margin(freq, loop_gain(z["vx1"], z["vy1"], z["ix2"]))
    return [
        ("pm_fast_deg", min(res["f01"][0], res["f45"][0])),
        ("pm_lp_deg", min(res["l01"][0], res["l45"][0])),
        ("fc_fast_mhz", min(res["f01"][1], res["f45"][1]) / 1e6),
        ("fc_lp_mhz", min(res["l01"][1], res["l45"][1]) / 1e6),
        ("a0_fast_01_db", res["f01"][2]),
        ("a0_fast_045_db", res["f45"][2]),
        ("a0_lp_01_db", res["l01"][2]),
        ("a0_lp_045_db", res["l45"][2]),
    ]


if __name__ == "__main__":
    sys.exit(main(compute))

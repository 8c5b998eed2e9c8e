"""The model's own Monte Carlo: ladders drawn from the resistors' spread, solved, and
judged at +-0.5 LSB; and the model's expected max |INL|, against which the transistors'
max |INL| of a sample is set.

Each resistor is drawn independently, R = R_mean (1 + sigma x), x ~ N(0, 1), with the
mean and relative sigma of its kind (coarse R_c, sigma_c; fine R_f, sigma_f) from the
block run of many instances (model/bench.py); the precision rule of "Trimless High
Precision Ratioed Resistors in D/A and A/D Converters" (section IV, equation 1),
p = 1 / sqrt(a / a_ref), is what makes sigma_c and sigma_f differ (the coarse resistor
has about nine times the fine one's area). The end strings set the range ends only; they
are held at the design's units of R_L / 7 of the mean ladder (tools/gen_ladder.py).
Each drawn ladder is solved as in model/ladder.py, the decoder's term (with the mean
ladder's source resistance in that range) and the follower's error are added as in the
comparison with the transistors, and the transfer is corrected by its own endpoints.
Nothing of the whole-DAC run enters: the draws rest on the block runs alone.

A draw passes when max |INL| <= 0.5 LSB:

    yield = (number of draws with max_k |INL(k)| <= limit) / (number of draws).

The spread of max |INL| is printed as its mean, standard deviation and 99th percentile.
The mean is the model's expected max |INL| of a sample at this corner,

    E[max|INL|] = (1/N) sum_n max_k |INL_n(k)|,

and the gap of a sample is the transistors' figure minus it (`gap`): transistors above
the model's expectation give a positive gap. Over many samples, the mean of the gaps
compares the two distributions' means (the locked row model_gap); the rank of each
sample's figure among the draws compares their shapes (uniform from 0 to 100 % when they
agree). The draws are seeded (MC_SEED) and their count is bounded by MC_MAX_DRAWS.
"""
import math
import os
import sys

import numpy as np

from model.ladder import Ladder, endpoint_inl, N_TAPS, M_COARSE, K_FINE, solve_nodes, source_resistance

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
# the end strings in units of R_L / 7, as the ladder's generator draws them
from gen_ladder import UNITS_BOT as END_UNITS_BOT, UNITS_TOP as END_UNITS_TOP  # noqa: E402

MC_DRAWS = 4000          # the bench's Monte Carlo
MC_MAX_DRAWS = 20000     # the count limit: more draws are refused (run time and memory)
MC_MIN_DRAWS = 100       # fewer give no mean worth comparing
MC_SEED = 20261225       # fixed: the same draws in every run
R_SWITCH_IDEAL = 1e-3    # ohm: the range switches in the source-resistance solve (the draws
                         # are solved with none; a switch moves the range ends, not INL)
RANGES = ("narrow", "wide")


def draw(rng, n, rc, rf, sigma_c, sigma_f, top, bot):
    """n ladders, each resistor independent: R = R_mean (1 + sigma x)."""
    return Ladder(rc=rc * (1 + sigma_c * rng.standard_normal((n, M_COARSE))),
                  rf=rf * (1 + sigma_f * rng.standard_normal((n, N_TAPS))),
                  top=np.broadcast_to(np.asarray(top, dtype=float), (n, 2)),
                  bot=np.broadcast_to(np.asarray(bot, dtype=float), (n, 2)))


def max_inl(ladders, rng_name, vref, fol=None, sel_error=None):
    """max_k |INL(k)| in LSB of each ladder of the stack, in range rng_name; fol: the
    follower's error (model/follower.py) or None; sel_error: a function of the tap
    voltages giving V(SEL) - V(tap), or None."""
    v = ladders.range_taps(rng_name, vref)
    if sel_error is not None:
        v = v + sel_error(v)
    if fol is not None:
        v = fol.out(v)
    inl, _ = endpoint_inl(v)
    return np.max(np.abs(inl), axis=-1)


def mean_ladder(rc, rf):
    """The ladder at the means: every Rc = rc, every Rf = rf, the end strings of units
    R_L / 7 with R_L = 16 (rc || 16 rf), as drawn (tools/gen_ladder.py)."""
    r_l = M_COARSE * rc * K_FINE * rf / (rc + K_FINE * rf)
    unit = r_l / 7
    return Ladder(rc=np.full(M_COARSE, float(rc)), rf=np.full(N_TAPS, float(rf)),
                  top=[END_UNITS_TOP[0] * unit, END_UNITS_TOP[1] * unit],
                  bot=[END_UNITS_BOT[0] * unit, END_UNITS_BOT[1] * unit])


def _positive(name, x):
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name}: {x!r} is not a number")
    x = float(x)
    if not math.isfinite(x) or x < 0:
        raise ValueError(f"{name}: {x!r} is not a finite value >= 0")
    return x


def expected_inl(rc, rf, sigma_c, sigma_f, vref, fol=None, dec=None, n=MC_DRAWS, seed=MC_SEED):
    """max |INL| of each of n drawn ladders in each range, {range: array (n,)}.

    rc, rf: mean resistances (ohm); sigma_c, sigma_f: relative standard deviations, all from
    the block run of this corner and sample; fol: the follower's error (FollowerError) or
    None; dec: the decoder (Decoder) or None. Seeded: the same inputs give the same draws."""
    rc, rf = _positive("R_c", rc), _positive("R_f", rf)
    sigma_c, sigma_f = _positive("sigma_c", sigma_c), _positive("sigma_f", sigma_f)
    vref = _positive("vref", vref)
    if rc == 0 or rf == 0 or vref == 0:
        raise ValueError("R_c, R_f and vref must be above zero")
    if not isinstance(n, (int, np.integer)) or not MC_MIN_DRAWS <= n <= MC_MAX_DRAWS:
        raise ValueError(f"{n!r} draws: the Monte Carlo takes {MC_MIN_DRAWS} to {MC_MAX_DRAWS}")
    if seed is None:
        raise ValueError("the Monte Carlo is seeded: no seed given")
    nom = mean_ladder(rc, rf)
    ladders = draw(np.random.default_rng(seed), n, rc, rf, sigma_c, sigma_f, nom.top, nom.bot)
    out = {}
    for name in RANGES:
        sel_error = None
        if dec is not None:
            _, g, nodes = solve_nodes(nom.resistors(name, R_SWITCH_IDEAL, R_SWITCH_IDEAL),
                                      {"VREF": vref, "VSS": 0.0})
            r_th = source_resistance(g, nodes, [f"T{k}" for k in range(N_TAPS)])
            sel_error = lambda v, r_th=r_th: dec.sel_error(v, r_th)   # noqa: E731
        out[name] = max_inl(ladders, name, vref, fol, sel_error)
    return out


def gap(inl_sim, worst):
    """The transistors' max |INL| of a sample against the model's draws `worst`:

        gap  = inl_sim - mean(worst)       (LSB; positive: the transistors are worse)
        rank = 100 % x (share of the draws below inl_sim, ties counted half)

    Returns {"gap", "mean", "sd", "rank"}, sd the draws' standard deviation."""
    inl_sim = _positive("the transistors' max |INL|", inl_sim)
    worst = np.asarray(worst, dtype=float)
    if worst.ndim != 1 or worst.size < MC_MIN_DRAWS or not np.all(np.isfinite(worst)) or np.any(worst < 0):
        raise ValueError(f"the model's draws: {worst.size} values, not {MC_MIN_DRAWS} or more finite ones >= 0")
    mean = float(np.mean(worst))
    sd = float(np.std(worst, ddof=1))
    below = np.count_nonzero(worst < inl_sim) + 0.5 * np.count_nonzero(worst == inl_sim)
    return {"gap": inl_sim - mean, "mean": mean, "sd": sd, "rank": 100.0 * below / worst.size}


def yield_pct(worst, limit=0.5):
    """Share of draws whose max |INL| is within the limit, in percent."""
    worst = np.asarray(worst, dtype=float)
    if worst.size == 0 or not np.all(np.isfinite(worst)):
        raise ValueError("no draws to judge")
    return 100.0 * np.count_nonzero(worst <= limit) / worst.size


def spread(worst):
    """Mean, standard deviation and 99th percentile of max |INL| over the draws."""
    worst = np.asarray(worst, dtype=float)
    return float(np.mean(worst)), float(np.std(worst, ddof=1)), float(np.percentile(worst, 99))

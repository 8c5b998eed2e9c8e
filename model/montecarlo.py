"""The model's own Monte Carlo: ladders drawn from the resistors' spread, solved, and
judged at +-0.5 LSB.

Each resistor is drawn independently, R = R_mean (1 + sigma x), x ~ N(0, 1), with the
relative sigma of its kind (coarse sigma_c, fine sigma_f) from the block run of many
instances (model/bench.py); the precision rule of "Trimless High Precision Ratioed
Resistors in D/A and A/D Converters" (section IV, equation 1), p = 1 / sqrt(a / a_ref),
is what makes sigma_c and sigma_f differ (the coarse resistor has about nine times the
fine one's area). The end strings set the range ends only; they are held at their means.
Each drawn ladder is solved as in model/ladder.py, the decoder's term and the follower's
error are added as in the comparison with the transistors, and the transfer is corrected
by its own endpoints. A draw passes when max |INL| <= 0.5 LSB:

    yield = (number of draws with max_k |INL(k)| <= limit) / (number of draws).

The spread of max |INL| is printed as its mean, standard deviation and 99th percentile.
"""
import numpy as np

from model.ladder import Ladder, endpoint_inl, N_TAPS, M_COARSE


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

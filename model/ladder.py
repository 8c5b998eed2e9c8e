"""The intermeshed rppd ladder of STIL, solved from each resistor's value.

Structure (cells/stil_ladder.spice, tools/gen_ladder.py): 16 coarse resistors Rc_j
from T(16j) to T(16j+16), in parallel with a string of 256 fine resistors Rf_k from
T(k) to T(k+1) (T256 is the inner top node RT), tied at every 16th tap; end strings
RTN - RTW - RT above and T0 - RBW - VSS below. Narrow range: VREF on RTN through the
narrow top switch, RBW open. Wide range: VREF on RTW through the wide top switch, RBW
on VSS through the bottom switch (in parallel with the five units RBW - VSS).

The taps draw no current (the decoder's leakage is a separate term, model/decoder.py),
so the ladder is solved node by node in closed form:

    S_j     = sum of the 16 Rf of segment j                     (its fine string)
    Rseg_j  = Rc_j S_j / (Rc_j + S_j)                           (segment j: Rc_j || S_j)
    V(T16j) = V(T0) + (V(RT) - V(T0)) sum_{i<j} Rseg_i / sum_i Rseg_i
    V(T16j+i) = V(T16j) + (V(T16j+16) - V(T16j)) sum_{q<i} Rf_{16j+q} / S_j

which is the circuit behind the intermeshed-ladder equation of "Trimless High
Precision Ratioed Resistors in D/A and A/D Converters" (section V, equation 6): a
coarse resistor's tolerance reaches the coarse nodes weighted by r/(r+1), with
r = I_c / I_f = k Rf / Rc, and a fine resistor's only inside its own segment, shunted by
its Rc. `solve_nodes` solves any resistor network by Kirchhoff's current law at each
node, and checks the closed form in the tests; it also gives the source resistance that
each tap shows to the decoder (for the leakage and noise terms).

Every function takes arrays whose last axis runs over resistors or taps, so that the
model's Monte Carlo solves many ladders at once.
"""
from dataclasses import dataclass

import numpy as np

N_TAPS = 256
M_COARSE = 16
K_FINE = N_TAPS // M_COARSE


@dataclass
class Ladder:
    """One ladder (or a stack of ladders, leading axes) by its resistor values in ohm.

    rc: (..., 16) coarse Rc_j;  rf: (..., 256) fine Rf_k;
    top: (..., 2) end string above the core: RTN-RTW (4 units), RTW-RT (3 units);
    bot: (..., 2) end string below it: T0-RBW (2 units), RBW-VSS (5 units).
    """
    rc: np.ndarray
    rf: np.ndarray
    top: np.ndarray
    bot: np.ndarray

    def __post_init__(self):
        self.rc = np.asarray(self.rc, dtype=float)
        self.rf = np.asarray(self.rf, dtype=float)
        self.top = np.asarray(self.top, dtype=float)
        self.bot = np.asarray(self.bot, dtype=float)
        if self.rc.shape[-1] != M_COARSE or self.rf.shape[-1] != N_TAPS:
            raise ValueError(f"a ladder has {M_COARSE} Rc and {N_TAPS} Rf, not "
                             f"{self.rc.shape[-1]} and {self.rf.shape[-1]}")
        if self.top.shape[-1] != 2 or self.bot.shape[-1] != 2:
            raise ValueError("end strings are given as two sections each, above and below")
        for name in ("rc", "rf", "top", "bot"):
            if not np.all(np.isfinite(getattr(self, name))) or np.any(getattr(self, name) <= 0):
                raise ValueError(f"{name}: a resistance that is not positive and finite")

    def fine_strings(self):
        """S_j = sum of the 16 Rf of segment j, shape (..., 16)."""
        return self.rf.reshape(self.rf.shape[:-1] + (M_COARSE, K_FINE)).sum(axis=-1)

    def segments(self):
        """Rseg_j = Rc_j || S_j, shape (..., 16)."""
        s = self.fine_strings()
        return self.rc * s / (self.rc + s)

    def core(self):
        """R_L, the core from T0 to RT: the sum of the 16 segments."""
        return self.segments().sum(axis=-1)

    def ratio(self):
        """r = I_c / I_f = k Rf / Rc of each segment (the paper's r), shape (..., 16)."""
        return self.fine_strings() / self.rc

    def taps(self, v_bot, v_top):
        """Voltages of T0..T255 for V(T0) = v_bot and V(RT) = v_top, by the closed form of
        the module's docstring; shape (..., 256)."""
        v_bot = np.asarray(v_bot, dtype=float)[..., None]
        v_top = np.asarray(v_top, dtype=float)[..., None]
        seg = self.segments()
        frac_c = np.concatenate([np.zeros(seg.shape[:-1] + (1,)), np.cumsum(seg, axis=-1)], axis=-1)
        frac_c = frac_c / frac_c[..., -1:]
        v_c = v_bot + (v_top - v_bot) * frac_c                       # (..., 17) coarse nodes
        rf = self.rf.reshape(self.rf.shape[:-1] + (M_COARSE, K_FINE))
        frac_f = (np.cumsum(rf, axis=-1) - rf) / rf.sum(axis=-1, keepdims=True)   # (..., 16, 16)
        v = v_c[..., :-1, None] + (v_c[..., 1:, None] - v_c[..., :-1, None]) * frac_f
        return v.reshape(v.shape[:-2] + (N_TAPS,))

    def ends(self, rng, vref, r_sw_top=0.0, r_sw_bot=0.0):
        """V(T0) and V(RT) of a range ("narrow" or "wide") fed from vref:

        narrow: I = vref / (r_sw_top + top_0 + top_1 + R_L + bot_0 + bot_1),
                V(T0) = I (bot_0 + bot_1), V(RT) = V(T0) + I R_L;
        wide:   R_b = bot_0 + bot_1 || r_sw_bot,  I = vref / (r_sw_top + top_1 + R_L + R_b),
                V(T0) = I R_b, V(RT) = V(T0) + I R_L.
        r_sw_top is the range's top switch, r_sw_bot the wide range's bottom switch (ohm);
        neither changes the INL after endpoint correction, only the range ends."""
        r_l = self.core()
        t0, t1 = self.top[..., 0], self.top[..., 1]
        b0, b1 = self.bot[..., 0], self.bot[..., 1]
        if rng == "narrow":
            r_top, r_bot = r_sw_top + t0 + t1, b0 + b1
        elif rng == "wide":
            r_top = r_sw_top + t1
            r_bot = b0 + (b1 * r_sw_bot / (b1 + r_sw_bot) if r_sw_bot > 0 else 0.0)
        else:
            raise ValueError(f"range {rng!r}: narrow or wide")
        i = vref / (r_top + r_l + r_bot)
        return i * r_bot, i * (r_bot + r_l)

    def range_taps(self, rng, vref, r_sw_top=0.0, r_sw_bot=0.0):
        """Tap voltages T0..T255 of a range fed from vref (see `ends`)."""
        v0, vt = self.ends(rng, vref, r_sw_top, r_sw_bot)
        return self.taps(v0, vt)

    def resistors(self, rng, r_sw_top, r_sw_bot=0.0):
        """The network of one range as (node a, node b, ohm) for `solve_nodes`; VREF and
        VSS are its fixed nodes. Nodes: T0..T255, RT, RTN, RTW, RBW, VREF, VSS."""
        if self.rc.ndim != 1:
            raise ValueError("one ladder at a time")
        node = [f"T{k}" for k in range(N_TAPS)] + ["RT"]
        net = [(node[K_FINE * j], node[K_FINE * (j + 1)], self.rc[j]) for j in range(M_COARSE)]
        net += [(node[k], node[k + 1], self.rf[k]) for k in range(N_TAPS)]
        net += [("RTN", "RTW", self.top[0]), ("RTW", "RT", self.top[1]),
                ("T0", "RBW", self.bot[0]), ("RBW", "VSS", self.bot[1])]
        if rng == "narrow":
            net.append(("VREF", "RTN", r_sw_top))
        elif rng == "wide":
            net += [("VREF", "RTW", r_sw_top), ("RBW", "VSS", r_sw_bot)]
        else:
            raise ValueError(f"range {rng!r}: narrow or wide")
        return net


def solve_nodes(resistors, fixed):
    """Node voltages of a resistor network by Kirchhoff's current law at each free node:

        sum over resistors at node n of (V_n - V_m) / R_nm = 0,

    written G V = 0 with the fixed nodes moved to the right-hand side. resistors: list of
    (a, b, ohm); fixed: {node: volts}. Returns ({node: volts}, G restricted to the free
    nodes, their order) so that `source_resistance` can use G."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} - set(fixed))
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))
    for a, b, r in resistors:
        if not r > 0:
            raise ValueError(f"resistor {a}-{b}: {r} ohm")
        for p, q in ((a, b), (b, a)):
            if p in index:
                g[index[p], index[p]] += 1.0 / r
                if q in index:
                    g[index[p], index[q]] -= 1.0 / r
                else:
                    rhs[index[p]] += fixed[q] / r
    v = np.linalg.solve(g, rhs)
    out = dict(fixed)
    out.update({n: v[i] for n, i in index.items()})
    return out, g, nodes


def source_resistance(g, nodes, names):
    """Resistance seen into each node of `names` with the fixed nodes at AC ground: the
    diagonal of G^-1 (one ampere into the node, the rise of its voltage)."""
    ginv = np.linalg.inv(g)
    index = {n: i for i, n in enumerate(nodes)}
    return np.array([ginv[index[n], index[n]] for n in names])


def endpoint_inl(v):
    """Endpoint-corrected INL and DNL in LSB of a 256-code transfer v (..., 256), as
    benches/post/lin.py takes them from the transistors:

        lsb = (V(255) - V(0)) / 255,  INL(k) = (V(k) - V(0) - k lsb) / lsb,
        DNL(k) = (V(k) - V(k-1)) / lsb - 1."""
    v = np.asarray(v, dtype=float)
    codes = np.arange(v.shape[-1])
    lsb = (v[..., -1:] - v[..., :1]) / (v.shape[-1] - 1)
    if np.any(lsb <= 0):
        raise ValueError("the transfer does not rise with the code")
    inl = (v - v[..., :1] - codes * lsb) / lsb
    dnl = np.diff(v, axis=-1) / lsb - 1.0
    return inl, dnl

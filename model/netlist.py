"""The ladder as signoff simulates it: its rppd instances read from $SIGNOFF_NETLIST.

The netlist is either the schematic (cells/stil_ladder.spice: XRC*, XRF*, XRU*, XRD*) or
the extracted layout (Magic renumbers the devices X0, X1, ...), so each resistor's role
is found from its nodes, not its name:

    fine    Rf_k : T(k) - T(k+1), or T255 - RT (RT: the one inner node on T255 and T240)
    coarse  Rc_j : T(16j) - T(16j+16), or T240 - RT
    ends         : the chains RTN - RTW - RT and T0 - RBW - VSS through inner nodes
    dummies      : both terminals on one net (VSS), left out
"""
import re
from dataclasses import dataclass

import numpy as np

from model.ladder import K_FINE, M_COARSE, N_TAPS, Ladder


class NetlistError(Exception):
    """The ladder's netlist is missing or not the intermeshed ladder."""


@dataclass(frozen=True)
class Rppd:
    name: str     # instance name in the subcircuit, e.g. X6 or XRC0
    a: str        # first terminal, upper case
    b: str
    w: float      # drawn width, m
    l: float      # drawn length, m


def _value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise NetlistError(f"value {text!r}")
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3}
    unit = m.group(2).lower()
    if unit not in scale:
        raise NetlistError(f"value {text!r}: unit {unit!r}")
    return float(m.group(1)) * scale[unit]


def subckt_lines(text, name):
    """The body lines of `.subckt name` (continuations joined), without .subckt/.ends."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    body, inside = [], False
    for line in joined:
        low = line.lower().split()
        if low[:2] == [".subckt", name.lower()]:
            if inside or body:
                raise NetlistError(f"two subcircuits {name}")
            inside = True
            body.append(line)
        elif inside and low[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise NetlistError(f"no .subckt {name}")
    if inside:
        raise NetlistError(f".subckt {name} has no .ends")
    return body[1:]


def ladder_instances(text):
    """Every rppd instance of stil_ladder in a netlist's text, in netlist order."""
    out = []
    for line in subckt_lines(text, "stil_ladder"):
        toks = line.split()
        pos = [t for t in toks if "=" not in t]
        if len(pos) < 5 or pos[-1].lower() != "rppd":
            continue
        params = dict(t.lower().split("=", 1) for t in toks if "=" in t)
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{toks[0]}: no w or l")
        out.append(Rppd(toks[0], pos[1].upper(), pos[2].upper(), _value(params["w"]), _value(params["l"])))
    if not out:
        raise NetlistError("stil_ladder holds no rppd")
    return out


def _tap(node):
    m = re.fullmatch(r"T(\d+)", node)
    return int(m.group(1)) if m else None


def roles(instances):
    """{("F", k) | ("C", j) | ("TOP", 0|1) | ("BOT", 0|1): [instance indices]} and the list
    of dummy indices. The end sections hold their chain of units in order."""
    live = [(i, r) for i, r in enumerate(instances) if r.a != r.b]
    dummies = [i for i, r in enumerate(instances) if r.a == r.b]
    # RT: the inner node that T255 and T240 both reach
    near = {}
    for i, r in live:
        for p, q in ((r.a, r.b), (r.b, r.a)):
            near.setdefault(p, set()).add(q)
    cand = [n for n in near.get("T255", ()) & near.get("T240", ()) if _tap(n) is None]
    if len(cand) != 1:
        raise NetlistError(f"no single top node RT beside T255 and T240: {sorted(cand)}")
    rt = cand[0]
    index = {}
    used = set()
    for i, r in live:
        ka = N_TAPS if r.a == rt else _tap(r.a)
        kb = N_TAPS if r.b == rt else _tap(r.b)
        if ka is None or kb is None:
            continue
        lo, hi = sorted((ka, kb))
        if hi - lo == 1:
            index.setdefault(("F", lo), []).append(i)
        elif hi - lo == K_FINE and lo % K_FINE == 0:
            index.setdefault(("C", lo // K_FINE), []).append(i)
        else:
            raise NetlistError(f"{r.name}: {r.a}-{r.b} is neither a fine nor a coarse resistor")
        used.add(i)
    rest = [(i, r) for i, r in live if i not in used]
    for key, start, mid, end in ((("TOP",), "RTN", "RTW", rt), (("BOT",), "T0", "RBW", "VSS")):
        for part, (a, b) in enumerate(((start, mid), (mid, end))):
            index[key + (part,)] = _chain(rest, a, b, used)
    want = [("F", k) for k in range(N_TAPS)] + [("C", j) for j in range(M_COARSE)]
    for key in want:
        if len(index.get(key, [])) != 1:
            raise NetlistError(f"{key}: {len(index.get(key, []))} resistors, not one")
    left = [instances[i].name for i, _ in rest if i not in used]
    if left:
        raise NetlistError(f"resistors in no role: {left[:5]}")
    return index, dummies


def _chain(rest, a, b, used):
    """Indices of the series units from node a to node b through inner (non-port) nodes."""
    out, node, seen = [], a, {a}
    while node != b:
        step = [(i, r) for i, r in rest if i not in used and node in (r.a, r.b)]
        nxt = [(i, r.b if r.a == node else r.a) for i, r in step]
        nxt = [(i, n) for i, n in nxt if n not in seen and (n == b or _tap(n) is None and n not in
                                                           ("RTN", "RTW", "RBW", "VSS", "T0"))]
        if len(nxt) != 1:
            raise NetlistError(f"end string {a}-{b}: {len(nxt)} ways on from {node}")
        i, node = nxt[0]
        used.add(i)
        seen.add(node)
        out.append(i)
    return out


def ladder_from_values(instances, values):
    """A Ladder of the resistances `values` (ohm, one per instance, in netlist order)."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(instances),):
        raise NetlistError(f"{values.size} values for {len(instances)} resistors")
    index, _ = roles(instances)
    return Ladder(rc=[values[index[("C", j)][0]] for j in range(M_COARSE)],
                  rf=[values[index[("F", k)][0]] for k in range(N_TAPS)],
                  top=[values[index[("TOP", p)]].sum() for p in (0, 1)],
                  bot=[values[index[("BOT", p)]].sum() for p in (0, 1)])


def sizes(instances):
    """Drawn (w, l) in m of the coarse, fine and end-string resistors; each kind must have
    one size."""
    index, _ = roles(instances)
    out = {}
    for kind, keys in (("C", [("C", j) for j in range(M_COARSE)]),
                       ("F", [("F", k) for k in range(N_TAPS)]),
                       ("U", [("TOP", 0), ("TOP", 1), ("BOT", 0), ("BOT", 1)])):
        found = {(instances[i].w, instances[i].l) for key in keys for i in index[key]}
        if len(found) != 1:
            raise NetlistError(f"kind {kind}: sizes {sorted(found)}")
        out[kind] = found.pop()
    return out

"""Tests of model/ladder.py and model/netlist.py: the intermeshed ladder solved from its
resistors, against hand-solved cases and against Kirchhoff's node equations."""
import os
import random
import re

import numpy as np
import pytest

from model.ladder import Ladder, endpoint_inl, solve_nodes, source_resistance
from model.netlist import NetlistError, ladder_from_values, ladder_instances, roles, sizes

ROOT = os.path.join(os.path.dirname(__file__), "..")
RF, RC = 250.0, 400.0           # r = 16 Rf / Rc = 10
UNIT = 831.0


def equal_ladder():
    return Ladder(rc=np.full(16, RC), rf=np.full(256, RF), top=[4 * UNIT, 3 * UNIT], bot=[2 * UNIT, 5 * UNIT])


def test_equal_resistors_give_equal_steps():
    v = equal_ladder().taps(0.2, 0.4)
    assert np.allclose(np.diff(v), 0.2 / 256, rtol=0, atol=1e-15)
    assert v[0] == pytest.approx(0.2, abs=1e-15)
    inl, dnl = endpoint_inl(v)
    assert np.max(np.abs(inl)) < 1e-10 and np.max(np.abs(dnl)) < 1e-10


def hand_taps_one_fine_high(k, delta, v_bot, v_top):
    """The same ladder with Rf_k raised by delta, solved by hand: currents, then drops."""
    rf = [RF] * 256
    rf[k] *= 1 + delta
    seg_r = []
    for j in range(16):
        s = sum(rf[16 * j:16 * j + 16])
        seg_r.append(RC * s / (RC + s))
    i_total = (v_top - v_bot) / sum(seg_r)
    taps = []
    v_node = v_bot
    for j in range(16):
        dv = i_total * seg_r[j]                       # across segment j
        i_fine = dv / sum(rf[16 * j:16 * j + 16])     # the fine string's share of the current
        v = v_node
        for q in range(16):
            taps.append(v)
            v += i_fine * rf[16 * j + q]
        v_node += dv
    return np.array(taps)


@pytest.mark.parametrize("k", [0, 7, 100, 136, 255])
def test_one_fine_resistor_one_percent_high_at_every_code(k):
    lad = equal_ladder()
    lad.rf[k] *= 1.01
    v = lad.taps(0.2, 0.4)
    hand = hand_taps_one_fine_high(k, 0.01, 0.2, 0.4)
    assert np.max(np.abs(v - hand)) < 1e-14
    inl, dnl = endpoint_inl(v)
    inl_h, dnl_h = endpoint_inl(hand)
    assert np.max(np.abs(inl - inl_h)) < 1e-9 and np.max(np.abs(dnl - dnl_h)) < 1e-9


def test_one_fine_resistor_high_known_step_by_first_order():
    # the step across Rf_k grows by delta (1 - r / (16 (r+1)) - 1 / (256 (r+1))), r = 10:
    # its segment's Rc carries most of the current, so the fine string's larger sum
    # lowers its current by only delta / 16 weighted r / (r+1)
    k, delta, r = 136, 0.01, 10.0
    lad = equal_ladder()
    lad.rf[k] *= 1 + delta
    v = lad.taps(0.2, 0.4)
    step = np.diff(v) / (0.2 / 256) - 1.0
    assert step[k] == pytest.approx(delta * (1 - r / (16 * (r + 1)) - 1 / (256 * (r + 1))), abs=2e-5)
    # the other steps of the same segment shrink by delta (r / (16 (r + 1)) + 1 / (256 (r + 1))),
    # those of the other segments by delta / (256 (r + 1)) only
    others = [q for q in range(128, 144) if q != k]
    assert np.allclose(step[others], -delta * r / (16 * (r + 1)) - delta / (256 * (r + 1)), atol=2e-6)
    assert np.allclose(step[:128], -delta / (256 * (r + 1)), atol=1e-7)
    # endpoint-corrected: the DNL at that step and the INL jump across it
    inl, dnl = endpoint_inl(v)
    assert dnl[k] == pytest.approx(step[k], abs=2e-4)
    assert inl[k + 1] - inl[k] == pytest.approx(dnl[k], abs=1e-12)
    assert dnl[k] > 0.009 and inl[k + 1] > inl[k]


def test_closed_form_agrees_with_node_equations_for_random_resistors():
    rng = np.random.default_rng(5)
    lad = Ladder(rc=RC * (1 + 0.01 * rng.standard_normal(16)), rf=RF * (1 + 0.02 * rng.standard_normal(256)),
                 top=[4 * UNIT, 3 * UNIT], bot=[2 * UNIT, 5 * UNIT])
    for rng_name, r_top, r_bot in (("narrow", 75.0, 0.0), ("wide", 44.0, 12.3)):
        v = lad.range_taps(rng_name, 0.6, r_top, r_bot)
        sol, g, nodes = solve_nodes(lad.resistors(rng_name, r_top, r_bot), {"VREF": 0.6, "VSS": 0.0})
        assert np.max(np.abs(v - [sol[f"T{k}"] for k in range(256)])) < 1e-13
    # narrow ends near 0.2 and 0.4 V with the ladder's own end strings
    v0, vt = lad.ends("narrow", 0.6, 75.0)
    assert 0.19 < v0 < 0.21 and 0.39 < vt < 0.41


def test_switches_and_end_strings_change_the_ends_not_the_inl():
    rng = np.random.default_rng(6)
    lad = Ladder(rc=RC * (1 + 0.01 * rng.standard_normal(16)), rf=RF * (1 + 0.02 * rng.standard_normal(256)),
                 top=[4 * UNIT, 3 * UNIT], bot=[2 * UNIT, 5 * UNIT])
    a, _ = endpoint_inl(lad.range_taps("narrow", 0.6, 0.0))
    b, _ = endpoint_inl(lad.range_taps("narrow", 0.6, 500.0))
    assert np.max(np.abs(a - b)) < 1e-9
    assert lad.range_taps("narrow", 0.6, 500.0)[255] < lad.range_taps("narrow", 0.6, 0.0)[255]


def test_source_resistance_of_a_divider():
    sol, g, nodes = solve_nodes([("A", "M", 1000.0), ("M", "B", 3000.0)], {"A": 1.0, "B": 0.0})
    assert sol["M"] == pytest.approx(0.75)
    assert source_resistance(g, nodes, ["M"])[0] == pytest.approx(750.0)


def test_stack_of_ladders_solves_each():
    rng = np.random.default_rng(7)
    rc = RC * (1 + 0.01 * rng.standard_normal((3, 16)))
    rf = RF * (1 + 0.01 * rng.standard_normal((3, 256)))
    stack = Ladder(rc=rc, rf=rf, top=np.tile([4 * UNIT, 3 * UNIT], (3, 1)), bot=np.tile([2 * UNIT, 5 * UNIT], (3, 1)))
    v = stack.range_taps("wide", 0.6)
    for i in range(3):
        one = Ladder(rc=rc[i], rf=rf[i], top=[4 * UNIT, 3 * UNIT], bot=[2 * UNIT, 5 * UNIT])
        assert np.max(np.abs(v[i] - one.range_taps("wide", 0.6))) < 1e-15


def test_bad_ladders_fail():
    with pytest.raises(ValueError):
        Ladder(rc=np.full(15, RC), rf=np.full(256, RF), top=[1, 1], bot=[1, 1])
    with pytest.raises(ValueError):
        Ladder(rc=np.full(16, RC), rf=np.r_[np.full(255, RF), -1.0], top=[1, 1], bot=[1, 1])
    with pytest.raises(ValueError):
        Ladder(rc=np.full(16, np.nan), rf=np.full(256, RF), top=[1, 1], bot=[1, 1])
    with pytest.raises(ValueError):
        endpoint_inl(np.linspace(0.4, 0.2, 256))


# ---- the netlist: schematic names, and an extraction's renumbered, shuffled ones ----

def schematic_text():
    with open(os.path.join(ROOT, "cells", "stil_ladder.spice")) as fh:
        return fh.read()


def extracted_like(text, seed=3):
    """The schematic as Magic would give it: instances renumbered X0.. in another order, the
    inner nodes renamed (RT to rt, NU* to net_*), parameters in another order."""
    head, rest = text.split(".subckt stil_ladder", 1)
    body, tail = rest.split(".ends", 1)
    lines = body.splitlines()
    ports = [lines[0]] + [ln for ln in lines[1:] if ln.startswith("+")]
    devs = [ln for ln in lines if ln.startswith("X")]
    random.Random(seed).shuffle(devs)
    out = []
    for i, ln in enumerate(devs):
        toks = ln.split()
        nodes = ["rt" if t == "RT" else re.sub(r"^NU(\d+)$", r"net_n\1_x", t) for t in toks[1:4]]
        params = [t for t in toks[5:]]
        out.append(" ".join([f"X{i}"] + nodes + ["rppd"] + params[::-1]))
    return head + ".subckt stil_ladder" + "\n".join(ports) + "\n" + "\n".join(out) + "\n.ends" + tail


@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_netlist_roles_and_values(kind):
    text = schematic_text() if kind == "schematic" else extracted_like(schematic_text())
    inst = ladder_instances(text)
    assert len(inst) == 16 + 256 + 14 + 108
    idx, dummies = roles(inst)
    assert len(dummies) == 108
    assert sizes(inst)["C"] == pytest.approx((7.5e-6, 11.285e-6))
    assert sizes(inst)["F"] == pytest.approx((3.2e-6, 2.82e-6))
    # values that name their own role: Rc j -> 1000 + j, Rf k -> 2000 + k, units 1 ohm
    values = []
    for r in inst:
        key = next((key for key, ids in idx.items() if inst.index(r) in ids), None)
        values.append(1000.0 + key[1] if key and key[0] == "C" else 2000.0 + key[1] if key and key[0] == "F"
                      else 1.0)
    lad = ladder_from_values(inst, values)
    assert list(lad.rc) == [1000.0 + j for j in range(16)]
    assert list(lad.rf) == [2000.0 + k for k in range(256)]
    assert list(lad.top) == [4.0, 3.0] and list(lad.bot) == [2.0, 5.0]
    # a coarse resistor's ends: T(16j) and T(16j+16)
    rc3 = inst[idx[("C", 3)][0]]
    assert {rc3.a, rc3.b} == {"T48", "T64"}


def test_netlist_without_ladder_or_with_a_broken_one_fails():
    with pytest.raises(NetlistError):
        ladder_instances("* nothing\n.subckt other A B\nR1 A B 1\n.ends\n")
    text = schematic_text().replace("XRF77 T77 T78", "XRF77 T77 T79")
    with pytest.raises(NetlistError):
        roles(ladder_instances(text))
    text = schematic_text().replace("XRC2 T32 T48", "XRC2 T32 T47")
    with pytest.raises(NetlistError):
        roles(ladder_instances(text))
    with pytest.raises(NetlistError):
        ladder_from_values(ladder_instances(schematic_text()), [1.0, 2.0])

# ============================================================================
# test_gen_lin.py: lin decks' select levels, schedule and DUT
# ============================================================================
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gen_lin  # noqa: E402
import gen_top  # noqa: E402


@pytest.mark.parametrize("code", [0, 1, 15, 16, 17, 127, 128, 200, 240, 255])
def test_one_fine_and_one_coarse_select_with_complements(code):
    lv = gen_lin.levels(fast=1, rng=0, code=code)
    # the folded fine map (tools/gen_tgarray.py): odd coarse groups count down
    fine = code % 16 if (code // 16) % 2 == 0 else 15 - code % 16
    assert [k for k in range(16) if lv[f"FS{k}"]] == [fine]
    assert [k for k in range(16) if lv[f"CS{k}"]] == [code // 16]
    for k in range(16):
        assert lv[f"FSB{k}"] == 1 - lv[f"FS{k}"]
        assert lv[f"CSB{k}"] == 1 - lv[f"CS{k}"]


@pytest.mark.parametrize("fast,rng", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_range_enable_and_mode_lines(fast, rng):
    # rtl/stil_sel.sv with EN=1: ENN = RNG, ENW = ~RNG, ENA = 1, FSTA = FAST; B lines complements
    lv = gen_lin.levels(fast=fast, rng=rng, code=100)
    assert (lv["ENN"], lv["ENNB"], lv["ENW"], lv["ENWB"]) == (rng, 1 - rng, 1 - rng, rng)
    assert (lv["ENA"], lv["ENAB"]) == (1, 0)
    assert lv["FSTA"] == fast
    assert set(lv) == set(gen_top.analog_selects())


def test_each_deck_steps_every_code_once_in_order_in_one_follower_mode():
    for name, fast, ranges in (("lin", 1, (0, 1)), ("lp_wide", 0, (0,)), ("lp_narrow", 0, (1,))):
        segs, t_end = gen_lin.schedule(gen_lin.DECKS[name])
        assert {s[2] for s in segs} == {fast}
        assert {s[3] for s in segs} == set(ranges)
        for rng in ranges:
            assert [s[4] for s in segs if s[3] == rng] == list(range(256))
        times = [s[0] for s in segs]
        assert times == sorted(times) and t_end > times[-1]


def test_pwl_holds_each_value_until_its_next_time():
    pts = gen_lin.pwl([0, 1, 1, 0], [0.0, 1e-6, 2e-6, 3e-6], str, 1e-9)
    assert pts == "0.0000n 0 1000.0000n 0 1001.0000n 1 3000.0000n 1 3001.0000n 0"


def test_dut_is_the_analog_part_of_the_top_level():
    with open(os.path.join(ROOT, "cells", "stil.spice")) as fh:
        top = fh.read()
    for line in gen_top.analog_instances():
        assert line in top
    deck = gen_lin.deck(gen_lin.DECKS["lin"], "title", "lin.sp", "about")
    assert "stil_sel" not in deck and "stil_enpd" not in deck
    assert re.search(r"^Xlad .*", deck, re.M)


def test_spot_deck_sets_every_select_before_each_op():
    text = gen_lin.spot_deck()
    n_points = len(gen_lin.SPOT_CODES) * len(gen_lin.SPOT_STATES)
    assert text.count("\nop\n") == n_points
    assert len(gen_lin.SPOT_CODES) >= 16
    assert {0, 16, 128, 240, 255} <= set(gen_lin.SPOT_CODES)
    # replay the alters: at each op the select sources must hold levels() of that point
    state = {}
    for name in gen_top.analog_selects():
        m = re.search(rf"^V{name.lower()}_s {name.lower()}_s 0 (\S+)$", text, re.M)
        state[name] = 1 if m.group(1) == "{vdd}" else 0
    points = iter([(fast, rng, code) for _, rng, fast in gen_lin.SPOT_STATES for code in gen_lin.SPOT_CODES])
    for line in text.split(".control", 1)[1].splitlines():
        m = re.match(r"alter v(\w+)_s dc = (\S+)", line)
        if m:
            name = next(s for s in gen_top.analog_selects() if s.lower() == m.group(1))
            state[name] = 1 if m.group(2) == "vh" else 0
        elif line == "op":
            fast, rng, code = next(points)
            assert state == gen_lin.levels(fast, rng, code)


def test_model_deck_is_the_narrow_range_in_fast_mode_with_its_readout_place():
    segs, _ = gen_lin.schedule(gen_lin.DECKS["model"])
    assert {(s[2], s[3]) for s in segs} == {(1, 1)}
    assert [s[4] for s in segs] == list(range(256))
    text = gen_lin.deck(gen_lin.DECKS["model"], "t", "narrow.sp", "about", model=True)
    assert text.count(gen_lin.MODEL_MARK) == 1
    assert "wrdata ends.dat v(vref) v(xdut.rtn)" in text
    # the spot check keeps its four states
    assert len(gen_lin.SPOT_STATES) == 4

"""Tests of the decoder's folded fine map (tools/gen_tgarray.py): each code reaches its own
tap, the fine select holds across every coarse boundary, and the netlist wires it so."""
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gen_tgarray as tg  # noqa: E402


def test_every_code_reaches_its_own_tap():
    taps = [tg.fine_tap(code // 16, tg.fine_select(code)) for code in range(256)]
    assert taps == list(range(256))


def test_known_codes():
    # code 15: f = 15 on bus 0; code 16: f = 15 on bus 1 (tap T16); code 17: f = 14
    assert [tg.fine_select(c) for c in (0, 15, 16, 17, 31, 32, 127, 128)] == [0, 15, 15, 14, 0, 0, 0, 0]
    assert tg.fine_tap(1, 15) == 16 and tg.fine_tap(1, 0) == 31 and tg.fine_tap(2, 0) == 32


def test_fine_select_holds_across_coarse_boundaries_and_moves_by_one_inside():
    for code in range(255):
        a, b = tg.fine_select(code), tg.fine_select(code + 1)
        if (code + 1) % 16 == 0:
            assert a == b, code
        else:
            assert abs(a - b) == 1, code


def test_netlist_wires_the_folded_map():
    text = tg.netlist()
    wired = {}
    for m in re.finditer(r"^XNF(\d+)_(\d+) (T\d+) FS(\d+) B(\d+) ", text, re.M):
        s, f, tap, gate, bus = int(m[1]), int(m[2]), m[3], int(m[4]), int(m[5])
        assert gate == f and bus == s
        wired[(s, f)] = int(tap[1:])
    assert len(wired) == 256
    assert all(wired[(s, f)] == tg.fine_tap(s, f) for s in range(16) for f in range(16))
    assert wired[(0, 0)] == 0 and wired[(1, 0)] == 31

"""The drawn ladder: every port labelled, every resistor placed once, straps and ties alike."""
import os
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "cells"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gen_ladder  # noqa: E402
import stil_ladder_gds  # noqa: E402


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = str(tmp_path_factory.mktemp("gds") / "stil_ladder.gds")
    geo = stil_ladder_gds.draw(out)
    lib = gdstk.read_gds(out)
    top = [c for c in lib.cells if c.name == "stil_ladder"]
    assert len(top) == 1
    return geo, top[0]


def test_every_port_is_labelled_on_metal1_once(drawn):
    _, top = drawn
    texts = [(lb.text, lb.layer, lb.texttype) for lb in top.labels]
    names = [t for t, _, _ in texts]
    want = ["RTN", "RTW", "RBW", "VSS"] + [f"T{k}" for k in range(256)]
    assert sorted(names) == sorted(want)
    assert all((ly, tt) == (8, 25) for _, ly, tt in texts)


def test_resistor_counts_match_the_schematic(drawn):
    _, top = drawn
    counts = {}
    for ref in top.references:
        counts[ref.cell.name] = counts.get(ref.cell.name, 0) + 1
    sz = gen_ladder.sizes()
    name = {k: stil_ladder_gds.out_name(*sz[k]) for k in "CFU"}
    assert counts[name["C"]] == 16 + gen_ladder.N_DUMMY["C"]
    assert counts[name["F"]] == 256 + gen_ladder.N_DUMMY["F"]
    assert counts[name["U"]] == 14 + gen_ladder.N_DUMMY["U"]
    devices = [ln for ln in open(os.path.join(ROOT, "cells", "stil_ladder.spice"))
               if ln.startswith("X") and " rppd " in ln]
    assert len(devices) == sum(counts.values())


def test_tap_straps_and_ties_are_identical(drawn):
    geo, _ = drawn
    inner = {round(sq, 6) for name, (sq, _, _) in geo["straps"].items() if name not in ("T0", "RT")}
    assert len(inner) == 1 and len(geo["straps"]) == 257
    assert len({(round(sq, 6), nv) for sq, nv, _ in geo["ties"].values()}) == 1
    assert len(geo["ties"]) == 17
    pads = [geo["pads"][j] for j in range(1, 16)]
    assert max(pads) - min(pads) < 1e-9


def test_ties_netlist_keeps_the_rppd_order_of_the_schematic(tmp_path):
    out = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_ladder_ties.py")],
                         capture_output=True, text=True, check=True).stdout
    ties = [ln.split()[0] for ln in out.splitlines() if ln.startswith("X") and " rppd " in ln]
    schem = [ln.split()[0] for ln in open(os.path.join(ROOT, "cells", "stil_ladder.spice"))
             if ln.startswith("X") and " rppd " in ln and not ln.startswith("XRD")]
    assert ties == schem

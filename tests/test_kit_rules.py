"""Tests of tools/kit_rules.py on tiny layouts written here with gdstk."""
import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import kit_rules  # noqa: E402

ACTIV, NSD, PSD, CONT, NWELL = (1, 0), (7, 0), (14, 0), (6, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def gds(tmp_path, shapes, name="t.gds"):
    """shapes: list of (layer, x0, y0, x1, y1) in um; one top cell."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("top")
    for (ly, dt), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    path = tmp_path / name
    lib.write_gds(str(path))
    return str(path)


def run(path, capsys):
    rc = kit_rules.main(["kit_rules.py", path])
    return rc, capsys.readouterr().out


def line(out, start):
    hits = [ln for ln in out.splitlines() if ln.strip().startswith(start)]
    assert len(hits) == 1, out
    return hits[0]


def tie(x0, y0):
    """A 1 um substrate tie (P+ Activ with a contact) at (x0, y0)."""
    return [(ACTIV, x0, y0, x0 + 1, y0 + 1), (PSD, x0 - 0.2, y0 - 0.2, x0 + 1.2, y0 + 1.2),
            (CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)]


def nplus(x0, y0, w=2.0, h=1.0):
    return [(ACTIV, x0, y0, x0 + w, y0 + h), (NSD, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + h + 0.2)]


# ---- LU.b ----

def test_lub_known_distance_passes(tmp_path, capsys):
    # tie at x 0..1; N+ at x 10..12, same height: the far side is 11 um from the tie
    rc, out = run(gds(tmp_path, tie(0, 0) + nplus(10, 0)), capsys)
    assert rc == 0
    assert "largest 11.000 um" in line(out, "LU.b") and "ok" in line(out, "LU.b")


def test_lub_far_n_plus_fails(tmp_path, capsys):
    rc, out = run(gds(tmp_path, tie(0, 0) + nplus(19, 0)), capsys)   # far side 20 um: still ok
    assert rc == 0 and "largest 20.000 um" in out
    rc, out = run(gds(tmp_path, tie(0, 0) + nplus(19.5, 0), "b.gds"), capsys)
    assert rc == 1 and "VIOLATION" in line(out, "LU.b") and "largest 20.500 um" in out


def test_lub_diagonal_is_euclidean(tmp_path, capsys):
    # N+ 1x1 at (12, 9): its far corner (13, 10) is sqrt(12^2 + 9^2) = 15 um from the tie's corner (1, 1)
    rc, out = run(gds(tmp_path, tie(0, 0) + nplus(12, 9, 1.0, 1.0)), capsys)
    assert rc == 0 and "largest 15.000 um" in out


@pytest.mark.parametrize("right,left", [(4, 17), (17, 4)])
def test_lub_worst_of_two_areas_in_both_orders(tmp_path, capsys, right, left):
    # tie at x 0..1; a 1 um N+ area each side whose far side is `right` um beyond the
    # tie's right edge and `left` um beyond its left edge
    shapes = tie(0, 0) + nplus(right, 0, 1.0) + nplus(-left, 0, 1.0)
    rc, out = run(gds(tmp_path, shapes), capsys)
    assert rc == 0
    assert "largest 17.000 um" in out


def test_lub_n_plus_inside_nwell_is_not_counted(tmp_path, capsys):
    shapes = tie(0, 0) + nplus(40, 0) + [(NWELL, 39, -1, 43, 2)]
    rc, out = run(gds(tmp_path, shapes), capsys)
    assert rc == 0 and "no such shape" in line(out, "LU.b")


def test_lub_no_tie_fails(tmp_path, capsys):
    rc, out = run(gds(tmp_path, nplus(0, 0)), capsys)
    assert rc == 1 and "no tie" in line(out, "LU.b")


def test_lub_tie_without_contact_is_no_tie(tmp_path, capsys):
    shapes = [s for s in tie(0, 0) if s[0] != CONT] + nplus(3, 0)
    rc, out = run(gds(tmp_path, shapes), capsys)
    assert rc == 1


# ---- space beside wide lines ----

def m1_pair(space, width=0.5, run=3.0, layer=M1):
    """A wide line and a 0.2 um neighbour beside it over `run` um."""
    return [(layer, 0, 0, width, 5.0), (layer, width + space, 1.0, width + space + 0.2, 1.0 + run)]


def test_metal1_wide_line_space(tmp_path, capsys):
    rc, out = run(gds(tmp_path, m1_pair(0.25)), capsys)
    assert rc == 0 and "smallest 0.250 um" in line(out, "space beside Metal1 wider than 0.3")
    rc, out = run(gds(tmp_path, m1_pair(0.21), "b.gds"), capsys)
    assert rc == 1 and "VIOLATION" in line(out, "space beside Metal1 wider than 0.3")


def test_metal1_short_run_or_narrow_line_is_not_counted(tmp_path, capsys):
    rc, out = run(gds(tmp_path, m1_pair(0.2, run=0.9)), capsys)          # run not above 1 um
    assert rc == 0 and "no neighbour" in line(out, "space beside Metal1 wider than 0.3")
    rc, out = run(gds(tmp_path, m1_pair(0.2, width=0.3), "b.gds"), capsys)   # 0.3 is not wider
    assert rc == 0 and "no such shape" in line(out, "space beside Metal1 wider than 0.3")


@pytest.mark.parametrize("left,right", [(0.30, 0.26), (0.26, 0.30)])
def test_metal2_smallest_of_two_neighbours_in_both_orders(tmp_path, capsys, left, right):
    shapes = [(M2, 0, 0, 0.5, 5), (M2, -left - 0.2, 1, -left, 4), (M2, 0.5 + right, 1, 0.7 + right, 4)]
    rc, out = run(gds(tmp_path, shapes), capsys)
    assert rc == 0 and "smallest 0.260 um" in line(out, "space beside Metal2 wider than 0.39")


def test_metal2_wide_line_violation(tmp_path, capsys):
    rc, out = run(gds(tmp_path, m1_pair(0.23, layer=M2)), capsys)
    assert rc == 1 and "VIOLATION" in line(out, "space beside Metal2 wider than 0.39")
    assert "no such shape" in line(out, "space beside Metal1 wider than 0.3")


def test_metal3_very_wide_line(tmp_path, capsys):
    big = [(M3, 0, 0, 12, 20)]
    rc, out = run(gds(tmp_path, big + [(M3, 12.7, 2, 13.0, 17)]), capsys)
    assert rc == 0 and "smallest 0.700 um" in line(out, "space beside Metal3 wider than 10")
    rc, out = run(gds(tmp_path, big + [(M3, 12.5, 2, 12.8, 17)], "b.gds"), capsys)
    assert rc == 1 and "VIOLATION" in line(out, "space beside Metal3 wider than 10")
    # the 0.24 um tier holds at 0.5 um
    assert "ok" in line(out, "space beside Metal3 wider than 0.39")


def test_topmetal2(tmp_path, capsys):
    big = [(TM2, 0, 0, 6, 60)]
    rc, out = run(gds(tmp_path, big + [(TM2, 11.5, 2, 13.5, 58)]), capsys)
    assert rc == 0 and "smallest 5.500 um" in line(out, "space beside TopMetal2")
    rc, out = run(gds(tmp_path, big + [(TM2, 10.5, 2, 12.5, 58)], "b.gds"), capsys)
    assert rc == 1 and "VIOLATION" in line(out, "space beside TopMetal2")


def test_empty_block_says_no_such_shape(tmp_path, capsys):
    rc, out = run(gds(tmp_path, [(PSD, 0, 0, 1, 1)]), capsys)
    assert rc == 0
    assert "no such shape" in line(out, "LU.b")
    assert all("no such shape" in ln for ln in out.splitlines() if "space beside" in ln)


# ---- unreadable input ----

def test_missing_file_fails(tmp_path, capsys):
    assert kit_rules.main(["kit_rules.py", str(tmp_path / "none.gds")]) == 2
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout" * 10)
    assert kit_rules.main(["kit_rules.py", str(path)]) == 2
    assert capsys.readouterr().out == ""


def test_truncated_file_fails(tmp_path, capsys):
    good = gds(tmp_path, m1_pair(0.25))
    data = open(good, "rb").read()
    bad = tmp_path / "cut.gds"
    bad.write_bytes(data[: len(data) // 2])
    assert kit_rules.main(["kit_rules.py", str(bad)]) == 2

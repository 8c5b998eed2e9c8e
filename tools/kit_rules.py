#!/usr/bin/env python3
"""Measure two of the kit's rules on a drawn block (the project's own measure).

    python3 tools/kit_rules.py LAYOUT.gds [--cell NAME]

The kit's DRC deck, run by signoff, judges; this script prints the worst figure of
two rules that the specification asks the project to measure itself:

  LU.b   the largest distance from any part of an N+ area outside an n-well to its
         nearest substrate tie (rule: at most 20 um). N+ Activ is Activ under nSD,
         or Activ under neither pSD nor nSD.block; outside an n-well is outside NWell
         and PWell.block; a substrate tie is P+ Activ outside them that holds a
         contact. Distances are Euclidean, found to 1 nm by growing the ties by a
         1024-gon (within 0.1 nm of a circle at 20 um) until they cover every N+ area.
  space beside a wide line, over a parallel run (edge projection) above the run:
         Metal1 wider than 0.3 um, run above 1 um: 0.22 um;
         Metal2..Metal5 wider than 0.39 um, run above 1 um: 0.24 um;
         Metal1..Metal5 wider than 10 um, run above 10 um: 0.6 um;
         TopMetal2 wider than 5 um, run above 50 um: 5 um.
         The figure is the smallest space from a wide line's edge to other metal of
         its layer (notches included), looked for up to SEARCH times the rule's space
         (at least 2 um) away.

Layers are those of the kit's layer map (libs.tech/klayout/tech/sg13g2.lyp). For each
rule the script prints the figure beside the rule's value, or says plainly that the
block holds no such shape. Exit status: 0 when no rule is broken, 1 on a violation,
2 when the input cannot be read.
"""
import math
import os
import sys

import klayout.db as db

# ---- kit layers (sg13g2.lyp) ----
ACTIV, NSD, NSD_BLOCK, PSD, CONT, NWELL, PWELL_BLOCK = (1, 0), (7, 0), (7, 21), (14, 0), (6, 0), (31, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B = 20.0          # um
RES = 0.001          # um: the LU.b figure is found to one database unit, and judged at that
# (layers, width above, run above, space at least)
WIDE_RULES = [
    (("Metal1",), 0.30, 1.0, 0.22),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    (("TopMetal2",), 5.0, 50.0, 5.0),
]
SEARCH = 4.0         # neighbours farther than SEARCH times the rule's space (and 2 um) are not looked for


class InputError(Exception):
    """A layout that cannot be read or measured."""


def load(path, cell=None):
    """The flattened top cell of a GDS file as (layout, cell)."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as exc:
        raise InputError(f"{path}: not a readable layout ({str(exc).splitlines()[0]})") from exc
    if cell:
        top = ly.cell(cell)
        if top is None:
            raise InputError(f"{path}: no cell {cell}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells; name one with --cell")
        top = tops[0]
    top.flatten(True)
    return ly, top


def region(ly, top, layer):
    li = ly.find_layer(layer[0], layer[1])
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def disk(r_dbu, n=1024):
    """A polygon around the origin that contains the circle of radius r (circumscribed n-gon)."""
    rr = r_dbu / math.cos(math.pi / n)
    return db.Polygon([db.Point(round(rr * math.cos(2 * math.pi * (i + 0.5) / n)),
                                round(rr * math.sin(2 * math.pi * (i + 0.5) / n))) for i in range(n)])


def lu_b(ly, top):
    """(largest N+-to-tie distance in um or None when there is no N+ area, a note)."""
    activ = region(ly, top, ACTIV)
    outside = region(ly, top, NWELL) + region(ly, top, PWELL_BLOCK)
    nact = (activ & region(ly, top, NSD)) + (activ - region(ly, top, PSD) - region(ly, top, NSD_BLOCK))
    nplus = (nact - outside).merged()
    if nplus.is_empty():
        return None, "no N+ area outside an n-well"
    pact = activ - nact
    ties = (pact - outside).interacting(region(ly, top, CONT))
    if ties.is_empty():
        return math.inf, "no substrate tie at all"
    dbu = ly.dbu
    # the farthest N+ point lies within the bounding box's diagonal of a tie
    bb = nplus.bbox() + ties.bbox()
    lo, hi = 0, int(math.hypot(bb.width(), bb.height())) + 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (nplus - ties.minkowski_sum(disk(mid))).is_empty():
            hi = mid
        else:
            lo = mid
    return round(hi * dbu, 6), f"{nplus.count()} N+ area(s), {ties.count()} tie(s)"


def wide_space(ly, top, name, width, run, space):
    """Smallest space (um) beside a line wider than width over a run above run, on one layer:
    (figure or None when there is no wide line, note)."""
    metal = region(ly, top, METALS[name])
    if metal.is_empty():
        return None, "no metal"
    dbu = ly.dbu
    h = int(round(width / dbu / 2)) + 1            # an opening by h keeps widths above width
    wide = metal.sized(-h).sized(h) & metal
    if wide.is_empty():
        return None, "no line that wide"
    reach = max(SEARCH * space, 2.0)
    pairs = metal.space_check(int(round(reach / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1, None)
    best = None
    for ep in pairs.each():
        for e in (ep.first, ep.second):
            c = e.bbox().center()
            probe = db.Region(db.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
            if not wide.interacting(probe).is_empty():
                d = ep.distance() * dbu
                best = d if best is None or d < best else best
                break
    if best is None:
        return math.inf, f"no neighbour within {reach:g} um over a run above {run:g} um"
    return best, ""


def main(argv):
    args = argv[1:]
    cell = None
    if "--cell" in args:
        i = args.index("--cell")
        if i + 1 >= len(args):
            print("error: --cell needs a name", file=sys.stderr)
            return 2
        cell = args[i + 1]
        del args[i:i + 2]
    if len(args) != 1:
        print("usage: kit_rules.py LAYOUT.gds [--cell NAME]", file=sys.stderr)
        return 2
    try:
        ly, top = load(args[0], cell)
        lines, bad = [], 0
        d, note = lu_b(ly, top)
        if d is None:
            lines.append(f"LU.b  N+ outside an n-well to its nearest substrate tie: no such shape"
                         f" ({note}); rule <= {LU_B:g} um")
        else:
            ok = d <= LU_B + RES
            bad += not ok
            shown = "no tie" if math.isinf(d) else f"{d:.3f} um"
            lines.append(f"LU.b  N+ outside an n-well to its nearest substrate tie: largest {shown}"
                         f" ({note}); rule <= {LU_B:g} um: {'ok' if ok else 'VIOLATION'}")
        for layers, width, run, space in WIDE_RULES:
            for name in layers:
                s, note = wide_space(ly, top, name, width, run, space)
                head = f"space beside {name} wider than {width:g} um, run above {run:g} um:"
                if s is None:
                    lines.append(f"{head} no such shape ({note}); rule >= {space:g} um")
                elif math.isinf(s):
                    lines.append(f"{head} {note}; rule >= {space:g} um: ok")
                else:
                    ok = s >= space - 1e-9
                    bad += not ok
                    lines.append(f"{head} smallest {s:.3f} um; rule >= {space:g} um:"
                                 f" {'ok' if ok else 'VIOLATION'}")
    except (InputError, RuntimeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(f"kit rules on {args[0]} (cell {top.name}), the project's own measure; the kit's DRC judges")
    for ln in lines:
        print("  " + ln)
    print(f"  {bad} violation(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Draw stil_ladder (build/gds/stil_ladder.gds) from the sizes of cells/stil_ladder.spice.

Sizes and floorplan counts come from tools/gen_ladder.py, which also writes the
schematic. Each resistor is the kit's rppd (b = 0): one unit cell per size is
written by the kit's PCell through $PYTHON_EXE's klayout module (one at a time,
`--pcell`), and placed here with gdstk; the wires, ties, labels and the
substrate ring are drawn here.

Floorplan (x to the right, y up; all resistors vertical, one orientation):
  * Fine array: 32 rows of 8 Rf, column pitch P_X, row pitch P_Y. Segment j
    (Rf 16j..16j+15) takes rows 2j (left to right) and 2j+1 (back right to
    left), so its two coarse nodes T(16j) and T(16j+16) both lie at the left.
  * Current flows down through every resistor: each Rf has its lower tap on its
    bottom contact. A tap strap joins the top contact of one Rf to the bottom
    contact of the next through a vertical Metal1 run in the gap beside it.
    In a row the run spans one row's contacts; at a row end (the turn to the
    row above) it spans the gap between rows. P_Y = 2 (contact-to-contact
    height) makes both runs the same length, so all 255 straps have the same
    Metal1 squares and no via (mirrored in x and y).
  * Coarse column at the left: Rc j spans the two rows of segment j, its
    bottom contact 0.835 um above the level of T(16j), its top contact 0.84 um
    below that of T(16j+16). Between two Rc one Metal1 pad covers both
    contacts, so the coarse current passes pad to pad and each Rc sees the
    same half pad at each end. A Metal2 tie, the same at all 17 nodes (16 via1
    on the pad, 8 down the node's turn run), joins each pad to its fine node;
    at the inner nodes it carries only the difference of two nominally equal
    segment currents, at T0 and RT the fine string's current.
  * Against gradients: a gradient along x changes every segment alike (each
    segment's fines span the same 8 columns twice, every Rc sits in the same
    column), so it cancels in the ratios. Each Rc sits beside its own 16 Rf,
    so coarse and fine strings see the same gradient along y and r = 16 Rf/Rc
    stays constant along the ladder; the stacked segments still take the y
    gradient as a plain string would (the bow of a sequential string, about
    34 Delta LSB at mid-scale for a relative change Delta over the array's
    height). Placing the segments out of order would put a link of unequal
    length in series with whole segments, which costs more: 1 ohm of link is
    0.27 % of a segment. The header of cells/stil_ladder.spice carries the
    mismatch arithmetic.
  * Dummies (both terminals on VSS): one at both ends of every fine row, a
    dummy row above and below, one Rc below and above the coarse column and a
    dummy coarse column to its left, one unit at both ends of each end-string
    row. Counts are gen_ladder.N_DUMMY.
  * End strings: a row of 7 units below (T0-2-RBW-5-VSS) and above
    (RTN-4-RTW-3-RT), joined to the coarse pads of T0 and RT by Metal2.
  * A ptap ring (Activ, pSD, contacts, Metal1) around the whole, on VSS.

Usage:
  python3 cells/stil_ladder_gds.py [OUT.gds]      draw (default build/gds/stil_ladder.gds)
  $PYTHON_EXE cells/stil_ladder_gds.py --pcell W L OUT.gds   one kit rppd cell (internal)
Prints each tie's and strap's squares, vias and resistance (kit values); draw() returns
them to tools/gen_ladder_ties.py, which writes the ties case for a schematic run.
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# ---- kit layers (libs.tech/klayout/tech/sg13g2.lyp) ----
ACTIV, CONT, PSD = (1, 0), (6, 0), (14, 0)
M1, M1_TEXT, VIA1, M2 = (8, 0), (8, 25), (19, 0), (10, 0)

# ---- kit resistances (libs.tech/magic/ihp-sg13g2-extract.tech, typical) ----
RS_M1 = 0.110        # ohm/sq, metal1
RS_M2 = 0.088        # ohm/sq, metal2
R_VIA1 = 9.0         # ohm per via1

# ---- rppd PCell geometry (rppd_code.py at b = 0), relative to the body's corner ----
STRIP_LO, STRIP_HI = -0.43, -0.13   # bottom contact's Metal1; top one is l + 0.13 .. l + 0.43
STRIP_IN = 0.02                      # Metal1 starts 0.02 um inside the body's sides
HEAD = 0.61                          # pSD/EXTBlock beyond the body at each end

# ---- drawing rules used here (kit DRC deck values, with margin) ----
S_M1 = 0.32          # Metal1 space kept everywhere (M1.b 0.18; 0.22 beside a wide line)
W_RUN = 0.5          # strap run width
V1 = 0.19            # via1 size (V1.a)
V1_S = 0.22          # via1 space (V1.b)
N_TIE_PAD = 16       # via1 of a coarse tie on its pad (fewer if the pad is narrower: tie_vias)
N_TIE_RUN = 8        # via1 of a coarse tie on its fine node's run


def sizes():
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import gen_ladder as g
    return g


def pcell(w, l, out):
    """Write one kit rppd (b = 0) as a static cell rppd_w_l into out (run under $PYTHON_EXE)."""
    kl = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path.append(os.path.join(kl, "python"))
    sys.path.append(os.path.join(kl, "python", "pycell4klayout-api", "source", "python"))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers the kit's PCell library SG13_dev
    ly = db.Layout()
    ly.dbu = 0.001
    var = ly.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": 0})
    if var is None:
        raise SystemExit("the kit's rppd PCell could not be made")
    cell = ly.create_cell(out_name(w, l))
    cell.copy_shapes(var)
    text = ly.find_layer(63, 0)          # the PCell's 'rppd r=...' note: no layout meaning
    if text is not None:
        cell.shapes(text).clear()
    opts = db.SaveLayoutOptions()
    opts.select_cell(cell.cell_index())
    ly.write(out, opts)


def out_name(w, l):
    return f"rppd_w{w:g}_l{l:g}".replace(".", "p")


def unit_cells(g, folder):
    """One kit PCell run per size, one at a time; returns {kind: gdstk cell}.

    The kit's PCell library writes a preprocessed module under the temporary folder
    and deletes it again, so two drawings side by side (two worktrees, or a fault's
    copy beside the product) race on one file name: each run gets TMPDIR = folder.
    """
    import gdstk
    exe = os.environ.get("PYTHON_EXE", sys.executable)
    env = dict(os.environ, TMPDIR=os.path.abspath(folder))
    cells = {}
    for kind, (w, l) in g.sizes().items():
        path = os.path.join(folder, out_name(w, l) + ".gds")
        subprocess.run([exe, os.path.abspath(__file__), "--pcell", str(w), str(l), path],
                       check=True, env=env)
        lib = gdstk.read_gds(path)
        cell = [c for c in lib.cells if c.name == out_name(w, l)]
        if len(cell) != 1:
            raise SystemExit(f"{path}: no cell {out_name(w, l)}")
        cells[kind] = cell[0]
    return cells


class Drawing:
    def __init__(self, gdstk, top):
        self.g, self.top = gdstk, top

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(self.g.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, text, x, y):
        self.top.add(self.g.Label(text, (x, y), layer=M1_TEXT[0], texttype=M1_TEXT[1]))

    def vias(self, x0, y0, n, dx=True):
        """n via1 in a row from (x0, y0) (lower-left of the first), along x or y."""
        for i in range(n):
            off = i * (V1 + V1_S)
            x, y = (x0 + off, y0) if dx else (x0, y0 + off)
            self.rect(VIA1, x, y, x + V1, y + V1)




def tie_vias(wc):
    """Via1 of a coarse tie on its pad: N_TIE_PAD, or as many as fit in a row on a pad of a
    coarse resistor of width wc (0.15 um in from each end), so that no via lands beyond the
    pad; at the ladder's 7.5 um, 16 of the 18 that would fit."""
    room = wc - 2 * STRIP_IN - 2 * 0.15
    return min(N_TIE_PAD, int((room + V1_S) // (V1 + V1_S)))


def r3(x):
    return round(x, 3)


class Strap:
    """Metal1 pieces of one strap in series: each (length along the current, width)."""

    def __init__(self, name):
        self.name, self.pieces, self.vias = name, [], 0

    def squares(self):
        return sum(l / w for l, w in self.pieces)


def draw(out):
    import gdstk
    g = sizes()
    sz = g.sizes()
    (wc, lc), (wf, lf), (wu, lu) = sz["C"], sz["F"], sz["U"]
    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    cells = unit_cells(g, folder)
    lib = gdstk.Library("stil_ladder_lib", unit=1e-6, precision=1e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell("stil_ladder")
    d = Drawing(gdstk, top)
    placed = {"C": [], "F": [], "U": []}

    def put(kind, x, y, role):
        top.add(gdstk.Reference(cells[kind], (x, y)))
        placed[kind].append(role)

    cols, rows = g.COLS, g.FINE_ROWS
    mid = (STRIP_LO + STRIP_HI) / 2                          # contact strip's centre, -0.28

    # ---- fine array: strips at y STRIP_LO..STRIP_HI and lf-STRIP_HI..lf-STRIP_LO ----
    ft_lo, ft_hi = r3(lf - STRIP_HI), r3(lf - STRIP_LO)      # 2.95 .. 3.25
    h_run = ft_hi - STRIP_LO                                 # in-row run: 3.68
    P_Y = r3(ft_lo - STRIP_HI + h_run)                       # turn run as long: 6.76
    s_end = r3(wf - STRIP_IN)                                # strip's right end, 3.18
    run_a = r3(s_end + S_M1)                                 # run 3.50 .. 4.00 right of a column
    run_b = r3(run_a + W_RUN)
    P_X = r3(run_b + S_M1 - STRIP_IN)                        # 4.30
    stub = r3(run_b - s_end)                                 # strip end to the run's far side

    def fx(c):
        return r3(c * P_X)

    def fy(r):
        return r3(r * P_Y)

    def fine_at(k):
        """(row, column) of Rf k: row 2j left to right, row 2j+1 right to left."""
        r, i = divmod(k, cols)
        return r, (i if r % 2 == 0 else cols - 1 - i)

    for k in range(g.N_TAPS):
        r, c = fine_at(k)
        put("F", fx(c), fy(r), f"RF{k}")
    for r in range(-1, rows + 1):
        for c in ([-1, cols] if 0 <= r < rows else range(-1, cols + 1)):
            put("F", fx(c), fy(r), "D")

    straps = []

    def strap(name, c_gap, y, turn, a_side, b_side, label=True):
        """Tap strap in the gap right of column c_gap, row at y.
        turn=False: run from the row's bottom strip to its top strip (in a row);
        turn=True: from the row's top strip to the next row's bottom strip.
        a_side / b_side: 'l', 'r' or None, the column of the upper strip (A's top)
        and of the lower strip (B's bottom) that the stubs reach."""
        x0, x1 = fx(c_gap) + run_a, fx(c_gap) + run_b
        y0, y1 = (y + ft_lo, y + P_Y + STRIP_HI) if turn else (y + STRIP_LO, y + ft_hi)
        d.rect(M1, x0, y0, x1, y1)
        st = Strap(name)
        st.pieces.append((y1 - y0, W_RUN))
        ya = (y + ft_lo, y + ft_hi)                          # A's top strip
        yb = (y + P_Y + STRIP_LO, y + P_Y + STRIP_HI) if turn else (y + STRIP_LO, y + STRIP_HI)
        for side, (ylo, yhi) in ((a_side, ya), (b_side, yb)):
            if side == "l":                                  # strip of column c_gap, to its right
                d.rect(M1, fx(c_gap) + s_end, ylo, fx(c_gap) + run_b, yhi)
            elif side == "r":                                # strip of column c_gap+1, to its left
                d.rect(M1, fx(c_gap) + run_a, ylo, fx(c_gap + 1) + STRIP_IN, yhi)
            if side:
                st.pieces.append((stub, yhi - ylo))
        if label:
            d.label(name, (x0 + x1) / 2, y0 + 0.15)        # low on the run, clear of the ties
        straps.append(st)
        return x0, x1

    for k in range(g.N_TAPS - 1):
        (r, c), (r2, c2) = fine_at(k), fine_at(k + 1)
        name = f"T{k + 1}"
        if r2 == r and c2 > c:
            strap(name, c, fy(r), False, "l", "r")
        elif r2 == r:
            strap(name, c2, fy(r), False, "r", "l")
        elif r % 2 == 0:
            strap(name, c, fy(r), True, "l", "l")
        else:
            strap(name, c - 1, fy(r), True, "r", "r")
    # end nodes: T0 (bottom of Rf 0, the turn from the dummy row below) and RT (top of Rf 255)
    strap("T0", -1, fy(-1), True, None, "r")
    strap("RT", -1, fy(rows - 1), True, "r", None, label=False)     # RT is internal

    # ---- fine dummies to VSS: rails left of column -1 and right of column COLS ----
    rail_l = (r3(fx(-1) - 1.0), r3(fx(-1) - 0.5))
    rail_r = (r3(fx(cols) + s_end + S_M1), r3(fx(cols) + s_end + S_M1 + W_RUN))
    gap_lo, gap_hi = fx(-1) + s_end, fx(0) + STRIP_IN        # the gap of T0's and RT's runs
    for r in range(-1, rows + 1):
        for lo, hi in ((STRIP_LO, STRIP_HI), (ft_lo, ft_hi)):
            y0, y1 = fy(r) + lo, fy(r) + hi
            d.rect(M1, rail_l[0], y0, fx(-1) + STRIP_IN, y1)
            d.rect(M1, fx(cols) + s_end, y0, rail_r[1], y1)
            if (r, lo) in ((-1, ft_lo), (rows, STRIP_LO)):   # beside T0's and RT's runs:
                d.rect(M1, rail_l[0], y0, gap_lo, y1)        # the bar is cut at that gap
                d.rect(M1, gap_hi, y0, rail_r[1], y1)
            elif r in (-1, rows):                            # dummy rows: one bar through
                d.rect(M1, rail_l[0], y0, rail_r[1], y1)
    d.rect(M1, rail_l[0], fy(-1) + STRIP_LO, rail_l[1], fy(rows) + ft_hi)

    # ---- coarse column: Rc j body from fy(2j) + D_BOT ----
    D_BOT = 0.835
    ct_lo, ct_hi = r3(lc - STRIP_HI), r3(lc - STRIP_LO)
    x_c = r3(rail_l[0] - S_M1 - 0.3 - wc - STRIP_IN)         # coarse column
    x_d = r3(x_c - wc - 1.2)                                 # dummy coarse column
    rail_c = (r3(x_d - 1.0), r3(x_d - 0.5))
    c_lo, c_hi = x_c + STRIP_IN, x_c + wc - STRIP_IN
    dd_lo, dd_hi = x_d + STRIP_IN, x_d + wc - STRIP_IN

    def cy(j):
        return r3(fy(2 * j) + D_BOT)

    for j in range(-1, g.M_COARSE + 1):
        put("C", x_c, cy(j), f"RC{j}" if 0 <= j < g.M_COARSE else "D")
        put("C", x_d, cy(j), "D")
    node_y = [fy(2 * j) + mid for j in range(g.M_COARSE + 1)]
    n_pad = tie_vias(wc)
    pads, ties = {}, {}
    for j in range(g.M_COARSE + 1):
        yn = node_y[j]
        b_lo, b_hi = cy(j - 1) + ct_lo, cy(j - 1) + ct_hi     # top strip of the slot below
        a_lo, a_hi = cy(j) + STRIP_LO, cy(j) + STRIP_HI       # bottom strip of the slot above
        d.rect(M1, rail_c[0], b_lo, dd_lo, b_hi)              # dummy column: pad and rail, VSS
        d.rect(M1, rail_c[0], a_lo, dd_lo, a_hi)
        d.rect(M1, dd_lo, b_lo, dd_hi, a_hi)
        if 0 < j < g.M_COARSE:
            pads[j] = (b_lo, a_hi)
        elif j == 0:
            pads[j] = (r3(yn - 0.3), a_hi)
            d.rect(M1, dd_hi, b_lo, c_hi, b_hi)               # end dummy's top strip: VSS
        else:
            pads[j] = (b_lo, r3(yn + 0.3))
            d.rect(M1, dd_hi, a_lo, c_hi, a_hi)               # end dummy's bottom strip: VSS
        d.rect(M1, c_lo, pads[j][0], c_hi, pads[j][1])
        # Metal2 tie, the same at every node: a row of N_TIE_PAD via1 on the pad, a column
        # of N_TIE_RUN down the node's turn run (left of column 0), a plate between
        st = Strap(f"tie{j}")
        xv = (fx(-1) + run_a + fx(-1) + run_b) / 2 - V1 / 2
        run_top = yn - mid + STRIP_HI                        # the turn run ends at the strip's top
        y_v = run_top - 0.06 - V1 - (N_TIE_RUN - 1) * (V1 + V1_S)
        d.vias(c_lo + 0.15, yn - V1 / 2, n_pad)
        d.vias(xv, y_v, N_TIE_RUN, dx=False)
        x0, x1 = c_lo + 0.09, xv + V1 + 0.06
        y0, y1 = y_v - 0.06, run_top
        d.rect(M2, x0, y0, x1, y1)
        x_pad = c_lo + 0.15 + (n_pad * (V1 + V1_S) - V1_S) / 2    # the pad's vias' middle
        st.pieces.append((x1 - x_pad, y1 - y0))
        st.vias = (n_pad, N_TIE_RUN)
        ties[j] = st
    for j in (-1, g.M_COARSE):                                # outer strips of the column ends
        for lo, hi in ((STRIP_LO, STRIP_HI), (ct_lo, ct_hi)):
            d.rect(M1, rail_c[0], cy(j) + lo, dd_lo, cy(j) + hi)
    d.rect(M1, dd_hi, cy(-1) + STRIP_LO, c_hi, cy(-1) + STRIP_HI)
    d.rect(M1, dd_hi, cy(g.M_COARSE) + ct_lo, c_hi, cy(g.M_COARSE) + ct_hi)

    # ---- end strings: rows of units below and above, one dummy at both ends ----
    ut_lo, ut_hi = r3(lu - STRIP_HI), r3(lu - STRIP_LO)
    u_end = r3(wu - STRIP_IN)
    P_U = r3(u_end + S_M1 + W_RUN + S_M1 - STRIP_IN)

    def ux(i):
        return r3(x_c + (i - 1) * P_U)

    y_ub = r3(cy(-1) - HEAD - 1.5 - lu - HEAD)                # bottom row's body y
    y_ut = r3(cy(g.M_COARSE) + lc + HEAD + 1.5 + HEAD)        # top row's body y
    n_bot, n_top = sum(g.UNITS_BOT), sum(g.UNITS_TOP)
    # bottom: positions 1..7 hold T0-U0-NU-U1-RBW-U2..U6-VSS; top: 7..1 hold RTN-U7..U13-RT
    for i in range(n_bot + 2):
        put("U", ux(i), y_ub, "D" if i in (0, n_bot + 1) else f"RU{i - 1}")
    for i in range(n_top + 2):
        put("U", ux(i), y_ut, "D" if i in (0, n_top + 1) else f"RU{n_bot + n_top - i}")

    def unit_strap(i_a, i_b, y, name):
        """A's bottom strip to B's top strip, B beside A (i_b = i_a +- 1)."""
        cg = min(i_a, i_b)
        x0, x1 = ux(cg) + u_end + S_M1, ux(cg) + u_end + S_M1 + W_RUN
        d.rect(M1, x0, y + STRIP_LO, x1, y + ut_hi)
        for i, (lo, hi) in ((i_a, (STRIP_LO, STRIP_HI)), (i_b, (ut_lo, ut_hi))):
            if i == cg:
                d.rect(M1, ux(i) + u_end, y + lo, x1, y + hi)
            else:
                d.rect(M1, x0, y + lo, ux(i) + STRIP_IN, y + hi)
        if name:
            d.label(name, (x0 + x1) / 2, y + (STRIP_LO + ut_hi) / 2)

    bot_names = {g.UNITS_BOT[0]: "RBW"}
    for i in range(1, n_bot):
        unit_strap(i, i + 1, y_ub, bot_names.get(i))
    top_names = {g.UNITS_TOP[0]: "RTW"}
    for n in range(1, n_top):                                 # U(6+n) bottom to U(7+n) top
        unit_strap(n_top + 1 - n, n_top - n, y_ut, top_names.get(n))
    d.label("RTN", ux(n_top) + wu / 2, y_ut + (ut_lo + ut_hi) / 2)

    # T0 pad down to U0's top strip, RT pad up to U13's bottom strip: Metal2, 8 via1 each end
    # (over the narrower of the coarse pad and the unit's strip, so that every via lands on both
    # Metal1 shapes: at the ladder's sizes the unit's 4 um, and 8 via1)
    m2x = (x_c + 0.3, x_c + min(wu, wc) - 0.3)
    nv = min(8, int((m2x[1] - m2x[0] - 0.2 + V1_S) // (V1 + V1_S)))
    vx0 = (m2x[0] + m2x[1]) / 2 - (nv * V1 + (nv - 1) * V1_S) / 2
    y_t0 = y_ub + (ut_lo + ut_hi) / 2
    y_rt = y_ut + mid
    d.vias(vx0, y_t0 - V1 / 2, nv)
    d.vias(vx0, pads[0][1] - 0.3 - V1 / 2, nv)
    d.rect(M2, m2x[0], y_t0 - 0.25, m2x[1], pads[0][1] - 0.05)
    d.vias(vx0, y_rt - V1 / 2, nv)
    d.vias(vx0, pads[g.M_COARSE][0] + 0.3 - V1 / 2, nv)
    d.rect(M2, m2x[0], pads[g.M_COARSE][0] + 0.05, m2x[1], y_rt + 0.25)

    # ---- ptap ring on VSS around everything, and the rails and unit dummies to it ----
    bb = top.bounding_box()
    m = 1.5
    ring_in = (bb[0][0] - m, bb[0][1] - m, bb[1][0] + m, bb[1][1] + m)
    W_RING = 0.8
    x0, y0, x1, y1 = ring_in
    for lay, e in ((PSD, 0.2), (ACTIV, 0.0), (M1, 0.0)):
        d.rect(lay, x0 - W_RING - e, y0 - W_RING - e, x1 + W_RING + e, y0 + e)
        d.rect(lay, x0 - W_RING - e, y1 - e, x1 + W_RING + e, y1 + W_RING + e)
        d.rect(lay, x0 - W_RING - e, y0 - e, x0 + e, y1 + e)
        d.rect(lay, x1 - e, y0 - e, x1 + W_RING + e, y1 + e)
    cpitch = 1.0
    for (ax, ay, bx, by) in ((x0 - W_RING, y0 - W_RING, x1 + W_RING, y0), (x0 - W_RING, y1, x1 + W_RING, y1 + W_RING)):
        n = int((bx - ax - 0.3) // cpitch)
        for i in range(n):
            cx = ax + 0.3 + i * cpitch
            d.rect(CONT, cx, (ay + by) / 2 - 0.08, cx + 0.16, (ay + by) / 2 + 0.08)
    for (ax, ay, bx, by) in ((x0 - W_RING, y0, x0, y1), (x1, y0, x1 + W_RING, y1)):
        n = int((by - ay - 1.0) // cpitch)
        for i in range(n):
            cy0 = ay + 0.5 + i * cpitch
            d.rect(CONT, (ax + bx) / 2 - 0.08, cy0, (ax + bx) / 2 + 0.08, cy0 + 0.16)
    d.label("VSS", x0 - W_RING / 2, (y0 + y1) / 2)
    d.rect(M1, rail_r[0], y0, rail_r[1], y1)                  # right fine rail
    d.rect(M1, rail_c[0], y0, rail_c[1], y1)                  # far-left rail
    # U6's bottom strip (VSS end of the bottom string) down to the ring
    d.rect(M1, ux(n_bot) + STRIP_IN, y0, ux(n_bot) + u_end, y_ub + STRIP_HI)
    # unit dummies: both strips to a bar on the outer side, bar to the ring
    for yr, ring_y in ((y_ub, y0), (y_ut, y1)):
        for i, side in ((0, -1), (n_bot + 1, 1)):
            xs = (ux(i) - S_M1 - W_RUN, ux(i) - S_M1) if side < 0 else \
                (ux(i) + u_end + S_M1, ux(i) + u_end + S_M1 + W_RUN)
            d.rect(M1, xs[0], min(yr + STRIP_LO, ring_y), xs[1], max(yr + ut_hi, ring_y))
            for lo, hi in ((STRIP_LO, STRIP_HI), (ut_lo, ut_hi)):
                d.rect(M1, min(xs[0], ux(i) + STRIP_IN), yr + lo, max(xs[1], ux(i) + u_end), yr + hi)

    # ---- checks of the counts against the schematic's generator ----
    for kind in "CFU":
        n_d = placed[kind].count("D")
        if n_d != g.N_DUMMY[kind]:
            raise SystemExit(f"drawn {n_d} dummies of kind {kind}, the schematic has {g.N_DUMMY[kind]}")
    want = {"C": g.M_COARSE, "F": g.N_TAPS, "U": n_bot + n_top}
    for kind in "CFU":
        if len(placed[kind]) - g.N_DUMMY[kind] != want[kind]:
            raise SystemExit(f"drawn {len(placed[kind])} of kind {kind}")

    lib.write_gds(out)
    # ---- the resistances that the drawing puts in series (kit values) ----
    geo = {"size": (ring_in[2] - ring_in[0] + 2 * W_RING, ring_in[3] - ring_in[1] + 2 * W_RING),
           "pitch": (P_X, P_Y), "straps": {}, "pads": {}, "ties": {}, "links": {}}
    for st in straps:
        geo["straps"][st.name or "RT"] = (st.squares(), len(st.pieces), st.squares() * RS_M1)
    h_strip = ct_hi - ct_lo
    for j, (lo, hi) in pads.items():
        inner = 0 < j < g.M_COARSE
        # an inner pad: the coarse current crosses between the two strips' facing edges,
        # half of it counted to each Rc; an end pad: the current leaves at the strip
        geo["pads"][j] = ((hi - lo) - 2 * h_strip) / 2 / (c_hi - c_lo) if inner else 0.0
    for j, st in ties.items():
        geo["ties"][j] = (st.squares(), sum(st.vias),
                          st.squares() * RS_M2 + R_VIA1 / st.vias[0] + R_VIA1 / st.vias[1])
    for name, (ya, yb) in (("T0", (y_t0, pads[0][1])), ("RT", (pads[g.M_COARSE][0], y_rt))):
        sq = abs(yb - ya) / (m2x[1] - m2x[0])
        geo["links"][name] = (sq, 2 * nv, sq * RS_M2 + 2 * R_VIA1 / nv)
    return geo


def report(g, geo):
    """Print each tie's and strap's squares, vias and resistance (kit values)."""
    print(f"stil_ladder drawn: {geo['size'][0]:.2f} um x {geo['size'][1]:.2f} um with its ring;"
          f" fine pitch {geo['pitch'][0]} um x {geo['pitch'][1]} um")
    print(f"kit values: Metal1 {RS_M1} ohm/sq, Metal2 {RS_M2} ohm/sq, via1 {R_VIA1} ohm"
          " (libs.tech/magic/ihp-sg13g2-extract.tech, typical)")
    print("tap straps (Metal1, no via; in series in the fine string between two Rf):")
    groups = {}
    for name, (sq, npc, r) in geo["straps"].items():
        groups.setdefault((round(sq, 3), npc), []).append((name, r))
    for (sq, npc), names in sorted(groups.items()):
        print(f"  {len(names):3d} straps: {npc} pieces, {sq:.3f} squares, 0 vias, {names[0][1]:.3f} ohm"
              f"  ({', '.join(n for n, _ in names) if len(names) < 4 else names[0][0] + ' .. ' + names[-1][0]})")
    print("coarse ties: Rc j sees half a Metal1 pad at each end in series; the Metal2 tie joins")
    print("the pad to the fine node and carries only the difference of two segment currents")
    print("(at T0 and RT, the end nodes, the fine string's current):")
    print(f"  {'Rc':>4} {'pad sq bot':>10} {'pad sq top':>10} {'ohm in Rc':>9}"
          f" {'tie sq':>7} {'vias':>4} {'tie ohm':>7}")
    for j in range(g.M_COARSE):
        pb, pt = geo["pads"][j], geo["pads"][j + 1]
        tsq, tv, tr = geo["ties"][j]
        print(f"  {j:4d} {pb:10.4f} {pt:10.4f} {(pb + pt) * RS_M1:9.4f} {tsq:7.2f} {tv:4d} {tr:7.2f}")
    tsq, tv, tr = geo["ties"][g.M_COARSE]
    print(f"  tie at RT: {tsq:.2f} squares, {tv} vias, {tr:.2f} ohm")
    for name, (sq, nv, r) in geo["links"].items():
        print(f"  {name} pad to its end string (Metal2): {sq:.2f} squares, {nv} vias, {r:.2f} ohm")


def main(argv):
    if len(argv) >= 2 and argv[1] == "--pcell":
        if len(argv) != 5:
            raise SystemExit("usage: --pcell W L OUT.gds")
        pcell(float(argv[2]), float(argv[3]), argv[4])
        return 0
    g = sizes()
    out = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "gds", "stil_ladder.gds")
    report(g, draw(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

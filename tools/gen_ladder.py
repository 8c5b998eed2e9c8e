#!/usr/bin/env python3
"""Write cells/stil_ladder.spice, the intermeshed rppd ladder of STIL.

The ladder is a string of 16 coarse resistors Rc from T0 (the bottom, RB) to RT
(the top), in parallel with a string of 256 fine resistors Rf from T0 to RT,
tied together at every 16th tap. Taps T0..T255 are ports; RT (the would-be
T256) is internal. End strings of identical unit resistors R_L/7 set the two
ranges:

    RTN -(4 units)- RTW -(3 units)- RT        (top)
    T0  -(2 units)- RBW -(5 units)- VSS       (bottom)

Narrow range (VREF on RTN, RBW open): R_top = R_bot = R_L, taps 0.2-0.4 V.
Wide range (VREF on RTW, RBW to VSS): R_top = 3/7 R_L, R_bot = 2/7 R_L, taps 0.1-0.45 V.

Each resistor is its own kit rppd instance (no m=), every body on VSS, with
the dummies that the drawn ladder holds (cells/stil_ladder_gds.py draws it
from the sizes and floorplan counts defined here). The ladder is drawn and
extracted, so it carries no estimated wire loads. Sizes are chosen here from
the kit's rppd model and written, with the mismatch arithmetic, into the
generated file's header.

Usage: python3 tools/gen_ladder.py > cells/stil_ladder.spice
"""
import math

# ---- kit rppd (resistors_mod.lib, typical corner) ----
RSH = 260.0          # sheet resistance, ohm/sq (res_typ)
DW = 0.012           # effective width added to drawn w: weff = w + 0.006 um, model xw = 0.006 um
RHEAD = 35.0         # contact head, ohm*um / w, one at each end
SMM_RSH = 1.5        # local variation of rsh, % um (relative)
SMM_W = 0.01         # local variation of w, um^1.5 (absolute)
SMM_L = 0.01         # local variation of l, um^1.5 (absolute)
GRID = 0.005         # drawing grid, um

# ---- ladder plan ----
N_BITS = 8
N_TAPS = 2 ** N_BITS          # 256 fine resistors
M_COARSE = 16                 # coarse resistors
K = N_TAPS // M_COARSE        # fine resistors per coarse resistor
RC_TARGET = 400.0             # ohm
RF_TARGET = 250.0             # ohm
W_C = 7.5                     # um: area >= 80 um^2 at 400 ohm needs w >= 7.3 um
W_F = 3.2                     # um: area >= 8 um^2 at 250 ohm needs w >= 3.03 um
W_U = 4.0                     # um: end-string unit, about 50 um^2 (range accuracy only)
A_C_MIN = 80.0                # um^2, coarse area floor (plan, R9)
A_F_MIN = 8.0                 # um^2, fine area floor (plan, R9)
UNITS_TOP = (4, 3)            # RTN-RTW, RTW-RT
UNITS_BOT = (2, 5)            # T0-RBW, RBW-VSS
VREF = 0.6

# ---- floorplan, shared with the drawing script cells/stil_ladder_gds.py ----
# Each coarse segment (Rc j and its 16 Rf) is a block of two fine rows of COLS
# resistors (right, then back left) beside its Rc; the 16 blocks are stacked.
COLS = K // 2                 # fine resistors in a row
FINE_ROWS = N_TAPS // COLS    # 32 rows
# Dummies, all with both terminals on VSS (drawn, and listed here for LVS):
#  fine:   one at both ends of every row and of the two dummy rows, and the two
#          dummy rows (above and below the array) of COLS each
#  coarse: one below and one above the coarse column, and a dummy column of
#          M_COARSE + 2 beside it (the array's outer side)
#  unit:   one at both ends of each end-string row
N_DUMMY = {"F": 2 * (FINE_ROWS + 2) + 2 * COLS,
           "C": 2 + (M_COARSE + 2),
           "U": 4}


def snap(x):
    """Round a length to the drawing grid."""
    return round(round(x / GRID) * GRID, 3)


def resistance(w, l):
    """rppd resistance at typical: body on the effective width plus two contact heads."""
    return RSH * l / (w + DW) + 2 * RHEAD / w


def length_for(r, w):
    """Drawn length that gives resistance r at width w."""
    return snap((r - 2 * RHEAD / w) * (w + DW) / RSH)


def sizes():
    """Drawn (w, l) in um of each kind: C coarse, F fine, U end-string unit."""
    l_c = length_for(RC_TARGET, W_C)
    l_f = length_for(RF_TARGET, W_F)
    rc, rf = resistance(W_C, l_c), resistance(W_F, l_f)
    r_l = M_COARSE * rc * K * rf / (rc + K * rf)
    l_u = length_for(r_l / 7, W_U)
    return {"C": (W_C, l_c), "F": (W_F, l_f), "U": (W_U, l_u)}


def end_strings(rt="RT", t0="T0"):
    """(a, b) of each end-string unit in order: top RTN-RTW-rt, then bottom t0-RBW-VSS;
    inner nodes NU1, NU2, ..."""
    inner, pairs = [], []
    for ends, units in ((("RTN", "RTW", rt), UNITS_TOP), ((t0, "RBW", "VSS"), UNITS_BOT)):
        nodes = [ends[0]]
        for n, end in zip(units, ends[1:]):
            for _ in range(n - 1):
                inner.append(f"NU{len(inner) + 1}")
                nodes.append(inner[-1])
            nodes.append(end)
        pairs += list(zip(nodes, nodes[1:]))
    return pairs


def sigma_body(w, l):
    """Relative sigma of the body from the kit's rsh, w and l local variation terms."""
    weff = w + DW
    s_rsh = SMM_RSH / 100 / math.sqrt(weff * l)
    s_w = SMM_W / math.sqrt(l) / weff
    s_l = SMM_L / math.sqrt(weff) / l
    return math.sqrt(s_rsh ** 2 + s_w ** 2 + s_l ** 2), s_rsh


def sigma_total(w, l):
    """Relative sigma of the whole resistor: the heads do not vary, so they dilute the body's."""
    body = RSH * l / (w + DW)
    return sigma_body(w, l)[0] * body / resistance(w, l)


def fold(words, width=96):
    """Fold a SPICE line with '+' continuations."""
    out, cur = [], ""
    for w in words:
        if cur and len(cur) + len(w) + 1 > width:
            out.append(cur)
            cur = "+ " + w
        else:
            cur = f"{cur} {w}" if cur else w
    out.append(cur)
    return "\n".join(out)


def rppd(name, a, b, w, l):
    return f"{name} {a} {b} VSS rppd w={w:g}u l={l:g}u b=0"


def main():
    (_, l_c), (_, l_f), (_, l_u) = sizes()["C"], sizes()["F"], sizes()["U"]
    rc, rf = resistance(W_C, l_c), resistance(W_F, l_f)
    a_c, a_f = W_C * l_c, W_F * l_f
    assert a_c >= A_C_MIN and a_f >= A_F_MIN, "area below the plan's floor"
    r_ratio = K * rf / rc                                  # r = I_c / I_f = 16 Rf / Rc
    seg = rc * K * rf / (rc + K * rf)                      # one coarse segment: Rc || 16 Rf
    r_l = M_COARSE * seg                                   # core R_L
    r_unit_target = r_l / 7
    ru = resistance(W_U, l_u)
    sc, sf, su = sigma_total(W_C, l_c), sigma_total(W_F, l_f), sigma_total(W_U, l_u)
    sc_body, sc_rsh = sigma_body(W_C, l_c)
    sf_body, sf_rsh = sigma_body(W_F, l_f)
    a_ref = SMM_RSH ** 2                                   # um^2 at which the rsh term alone is 1 %
    # intermeshed-ladder error, statistical form, in LSB at the two worst nodes:
    # mid-ladder coarse node: sigma = 2^n * sigma_c * sqrt(8*8/16)/16 * r/(r+1) = 32 sigma_c r/(r+1)
    # tap mid-way between coarse taps: K LSB * sigma_f * sqrt(8*8/16)/16 = 2 sigma_f
    coarse_lsb = N_TAPS * sc * math.sqrt((M_COARSE / 2) ** 2 / M_COARSE) / M_COARSE * r_ratio / (r_ratio + 1)
    fine_lsb = K * sf * math.sqrt((K / 2) ** 2 / K) / K
    total_4s = 4 * math.hypot(coarse_lsb, fine_lsb)
    # range ends with ideal switches
    i_n = VREF / (r_l * (sum(UNITS_TOP) / 7 + 1 + sum(UNITS_BOT) / 7))
    i_w = VREF / (r_l * (UNITS_TOP[1] / 7 + 1 + UNITS_BOT[0] / 7))
    lsb_n, lsb_w = i_n * r_l / N_TAPS, i_w * r_l / N_TAPS

    taps = [f"T{i}" for i in range(N_TAPS)]
    node = taps + ["RT"]                                   # node[256] is the top of the core
    p = print
    p("* stil_ladder: intermeshed rppd ladder of STIL (16 coarse Rc in parallel with 256 fine Rf).")
    p("* Generated by tools/gen_ladder.py; do not edit by hand (edit the generator and rerun it).")
    p("*")
    p("* Ports: RTN (narrow top), RTW (wide top), taps T0..T255, RBW (wide bottom), VSS.")
    p("* RT, the top of the core (the would-be T256), is internal. Every body on VSS.")
    p("*   RTN -(4 units)- RTW -(3 units)- RT   [core R_L]   T0 -(2 units)- RBW -(5 units)- VSS")
    p("*   narrow: VREF on RTN, RBW open:      R_top = R_bot = R_L     -> taps 0.2 .. 0.4 V")
    p("*   wide:   VREF on RTW, RBW on VSS:    R_top = 3/7, R_bot = 2/7 R_L -> taps 0.1 .. 0.45 V")
    p("*")
    p("* Sizing (kit rppd at typical: R = 260 ohm/sq * l/(w + 0.012 um) + 2 * 35 ohm*um / w;")
    p("* the heads do not mismatch, so they dilute the body's sigma by R_body/R):")
    p(f"*   Rc: w = {W_C:g} um, l = {l_c:g} um, area {a_c:.1f} um^2 (>= {A_C_MIN:g}), R = {rc:.1f} ohm")
    p(f"*   Rf: w = {W_F:g} um, l = {l_f:g} um, area {a_f:.1f} um^2 (>= {A_F_MIN:g}), R = {rf:.1f} ohm")
    p(f"*   unit: w = {W_U:g} um, l = {l_u:g} um, R = {ru:.1f} ohm (R_L/7 = {r_unit_target:.1f} ohm)")
    p(f"*   r = 16 Rf / Rc = {r_ratio:.3f}; core R_L = 16 (Rc || 16 Rf) = {r_l:.0f} ohm")
    p(f"*   reference current: narrow {i_n * 1e6:.1f} uA, wide {i_w * 1e6:.1f} uA;"
      f" LSB narrow {lsb_n * 1e3:.3f} mV, wide {lsb_w * 1e3:.3f} mV")
    p("*")
    p("* Mismatch: the precision rule of \"Trimless High Precision Ratioed Resistors in D/A and")
    p("* A/D Converters\" (IEEE JSSC 1995, section IV, equation 1): the matching error falls as")
    p("* the inverse square root of the area normalised to a reference area. For the kit's rppd")
    p(f"* (1.5 %um on rsh) the reference area for 1 % is {a_ref:.2f} um^2; the kit adds width and")
    p("* length terms (0.01 um^1.5 each), counted below:")
    p(f"*   Rc: rsh term {sc_rsh * 100:.3f} %, body {sc_body * 100:.3f} %, with heads sigma_c = {sc * 100:.3f} %")
    p(f"*   Rf: rsh term {sf_rsh * 100:.3f} %, body {sf_body * 100:.3f} %, with heads sigma_f = {sf * 100:.3f} %")
    p(f"*   unit: sigma = {su * 100:.3f} % (range ends only; endpoint correction removes them from INL)")
    p("* The intermeshed-ladder equation of the same paper (section V, equation 6) bounds the")
    p("* error by the coarse tolerance weighted r/(r+1) plus the fine one weighted r/(m (r+1));")
    p("* its statistical form at the two worst nodes (the plan's review, R9):")
    p(f"*   mid-ladder coarse node:   32 sigma_c r/(r+1) = 32 * {sc:.5f} * {r_ratio / (r_ratio + 1):.4f}"
      f" = {coarse_lsb:.4f} LSB")
    p(f"*   tap mid-way between coarse taps (bridge of 16 Rf): 2 sigma_f = 2 * {sf:.5f} = {fine_lsb:.4f} LSB")
    p(f"*   4 sigma = 4 * sqrt({coarse_lsb:.4f}^2 + {fine_lsb:.4f}^2) = {total_4s:.3f} LSB (budget 0.21)")
    p("*")
    p("* Drawn by cells/stil_ladder_gds.py (build/gds/stil_ladder.gds) from the sizes and floorplan")
    p("* counts here. Floorplan: segment j (Rc j and Rf 16j..16j+15) is a block of two rows of 8 Rf")
    p("* (left to right, then back) with Rc j beside them in a coarse column; the 16 blocks are")
    p("* stacked. Every resistor is drawn in one orientation with its current flowing down. Against")
    p("* a linear gradient: along x each segment's fines span the same 8 columns twice and every Rc")
    p("* sits in the same column, so the gradient changes all segments alike and cancels in the")
    p("* ratios; along y each Rc lies beside its own 16 Rf, so coarse and fine strings share the")
    p("* gradient and r stays the same along the ladder (the coarse resistors are interleaved with")
    p("* the fine rows, not set apart). What remains is the bow of any string laid in order:")
    p("* 34 Delta LSB at mid-scale for a relative change Delta over the 216 um stack (0.034 LSB at")
    p("* 0.1 %). Segments placed out of order (common centroid) would put links of unequal length")
    p("* in series with whole segments: 1 ohm of link is 0.27 % of a segment, 0.04 LSB a step.")
    p("* Ties and straps are drawn identical; the drawing script prints their resistance.")
    p("* No estimated wire loads: the whole DAC simulates the extracted ladder (capacitance only).")
    p("* Dummies, as drawn, both terminals on")
    p(f"* VSS: {N_DUMMY['F']} fine (both ends of every row, and a dummy row above and below),")
    p(f"* {N_DUMMY['C']} coarse (both ends of the coarse column and a dummy column beside it),")
    p(f"* {N_DUMMY['U']} units (both ends of each end-string row).")
    p(fold([".subckt stil_ladder", "RTN", "RTW"] + taps + ["RBW", "VSS"]))
    p("* coarse string: Rc j from T(16j) to T(16j+16); the last ends on RT")
    for j in range(M_COARSE):
        p(rppd(f"XRC{j}", node[K * j], node[K * (j + 1)], W_C, l_c))
    p("* fine string: Rf k from T(k) to T(k+1); the last ends on RT")
    for k in range(N_TAPS):
        p(rppd(f"XRF{k}", node[k], node[k + 1], W_F, l_f))
    p("* end strings of identical units R_L/7: top RTN-RTW-RT, bottom T0-RBW-VSS")
    for u, (a, b) in enumerate(end_strings()):
        p(rppd(f"XRU{u}", a, b, W_U, l_u))
    p("* dummies, as drawn: both terminals on VSS")
    for kind in ("C", "F", "U"):
        w, l = sizes()[kind]
        for i in range(N_DUMMY[kind]):
            p(rppd(f"XRD{kind}{i}", "VSS", "VSS", w, l))
    p(".ends stil_ladder")


if __name__ == "__main__":
    main()

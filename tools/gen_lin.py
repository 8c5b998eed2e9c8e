#!/usr/bin/env python3
"""Write benches/lin.sp, benches/lin_lp_wide.sp and benches/lin_lp_narrow.sp, the
whole-DAC staircases that give INL and DNL.

Each deck steps the code 0, 1, .., 255 in order, one code a hold, in each range of one
follower mode: lin.sp in fast mode, both ranges (the mode of the locked rows' mismatch
samples); lin_lp_wide.sp and lin_lp_narrow.sp in low power, one range each (the project's
own rows, no samples; one range a deck so that the two slow low-power runs go side by
side); why the split by follower mode is sound:
docs/design-notes.md ("lin: one follower mode per run"). The post script takes OUT at the
end of each hold. Why a transient and not a .dc sweep: docs/design-notes.md ("lin: the DC
sweep falls back to gmin stepping").

The analog part of the top level (reference switches, ladder, decoder, bias, follower)
comes from tools/gen_top.py, the same lines as in cells/stil.spice, wrapped here in a
subcircuit without the select logic: the select and enable lines are driven from bench
sources at the rails through 1 kohm with 1 ns edges (a logic gate's output into its
load). The synthesised logic is left out because at a code change the kit's PSP103 (no
Newton limiting) needs many more iterations with it; its outputs sit at the rails during
a hold, so OUT at the end of a hold is the same; the func bench keeps the logic's function
covered at every corner. The EN pull-down (stil_enpd) hangs on EN only, which lin holds
high: left out with the logic.

Holds: a 1-LSB step settles as a small signal, so the lag at the end of a hold is the
same at every code and the endpoint correction removes it; the hold only has to make
that lag small and equal, and the post script refuses any hold whose OUT still drifts.
Bench-side sources `code` and `mode` carry the schedule into the trace.
Usage: python3 tools/gen_lin.py > benches/lin.sp
       python3 tools/gen_lin.py lp_wide > benches/lin_lp_wide.sp (lp_narrow: lin_lp_narrow.sp)
       python3 tools/gen_lin.py op > benches/block/lin_op.sp (the spot check of lin's
       tolerances by operating points, docs/design-notes.md)
       python3 tools/gen_lin.py model > benches/model/narrow.sp (the narrow range alone in
       fast mode, for the model's command bench, model/bench.py)
"""

import sys

from gen_func import logic_level as logic, pwl
from gen_ladder import fold
from gen_top import N_GROUPS, analog_instances, analog_selects as selects
import gen_tgarray as tg

# Select-line edges: a logic gate's output into its load. The bookkeeping sources code
# and mode switch with the same edges, so that a code change sets no breakpoints of
# its own (each breakpoint restarts the time step small).
EDGE = 1e-9

# (mode number, RNG, FAST, hold per code in s); mode numbers as in benches/post/lin.py:
# 0 wide/low power, 1 wide/fast, 2 narrow/low power, 3 narrow/fast (RNG=0 is wide).
# Fast mode (crossover about 14 MHz): 80 ns. Low power: 300 ns; its nulling zero sits below the
# crossover (a slow doublet, docs/design-notes.md), and with 150 ns holds low power's OUT read
# 0.020 LSB off a tight operating point at ss_cold (lin's tolerance check, D4).
DECKS = {
    "lin": [(1, 0, 1, 80e-9), (3, 1, 1, 80e-9)],
    "lp_wide": [(0, 0, 0, 300e-9)],
    "lp_narrow": [(2, 1, 0, 300e-9)],
    # the model's comparison with the transistors: the narrow range in fast mode, the worse
    # of the two follower modes by lin's figures (docs/blocks/model.md)
    "model": [(3, 1, 1, 80e-9)],
}
# A code at a coarse boundary (a multiple of 16) takes the same hold as any other: since the
# folded fine code (design review D6) only the coarse gates switch there, and the step
# settles within 19 ns in fast mode and 28 ns in low power at every corner (the boundary
# benches). Its 400 ns hold of before the fold cost lin 8 % of its time points and moved
# INL by less than 0.0001 LSB and DNL by 0.0008 LSB at tt (docs/design-notes.md, "CI time
# after E2 and E5").
# The first code of a range follows a range change (a jump of up to full scale, slewing at
# about 3 V/us in low power) or the start.
T_FIRST = 1.5e-6
TMAX = 10e-9        # longest time step: at least 8 points in every hold
# Truncation-error tolerance (ngspice's default 7): 20 lets the step grow faster after a
# code change; OUT at the end of every hold is unchanged (docs/design-notes.md).
TRTOL = 20


def schedule(states):
    """List of (t_start, mode, fast, rng, code) segments, and the end time."""
    segs = []
    t = 0.0
    for mode, rng, fast, hold in states:
        for code in range(256):
            segs.append((t, mode, fast, rng, code))
            t += T_FIRST if code == 0 else hold
    return segs, t


def levels(fast, rng, code):
    """{select line: 0/1} as stil_sel drives them with EN=1 (rtl/stil_sel.sv)."""
    lv = {}
    for k in range(N_GROUPS):
        lv[f"FS{k}"] = int(tg.fine_select(code) == k)
        lv[f"FSB{k}"] = 1 - lv[f"FS{k}"]
        lv[f"CS{k}"] = int(code // 16 == k)
        lv[f"CSB{k}"] = 1 - lv[f"CS{k}"]
    lv.update(ENN=rng, ENNB=1 - rng, ENW=1 - rng, ENWB=rng, ENA=1, ENAB=0,
              FSTA=fast)
    return lv


def source(name, node, values, times, edge, fmt):
    """A PWL source, or a DC one if the signal never changes."""
    if all(v == values[0] for v in values):
        return f"V{name} {node} 0 {fmt(values[0])}"
    return fold([f"V{name}", node, "0", f"PWL({pwl(values, times, fmt, edge)})"])


def dut():
    """The front end and the analog part of the top level without the select logic."""
    lines = [".include $ROOT/benches/inc/dac_frontend.sp",
             "* the analog part of the top level, without the select logic",
             fold([".subckt stil_lin_dut VDD VSS VREF IBIAS OUT"] + selects())]
    lines += analog_instances()
    lines.append(".ends stil_lin_dut")
    nodes = [s.lower() for s in selects()]
    lines.append(fold(["Xdut", "vdd", "0", "vref", "ibias", "out"] + nodes + ["stil_lin_dut"]))
    return lines


# The model's deck also keeps the reference end of the ladder, the narrow top tap and three
# taps, and leaves a line where model/bench.py puts the readout of the ladder's resistors
# (their instance names come from the netlist that signoff simulates).
MODEL_SAVES = ["v(vref)", "v(xdut.rtn)", "v(xdut.t0)", "v(xdut.t128)", "v(xdut.t255)"]
MODEL_MARK = "* model/bench.py: readout of the ladder's resistors goes here"


def deck(states, title, covers, model=False):
    segs, t_end = schedule(states)
    times = [s[0] for s in segs]
    lines = [title,
             "* Generated by tools/gen_lin.py; do not edit by hand.",
             "* A staircase of all 256 codes in each range, OUT read at the end of each hold by",
             "* benches/post/lin.py, which refuses a hold whose OUT drifts over its last fifth."]
    lines += [f"* {c}" for c in covers]
    holds = sorted({h for _, _, _, h in states})
    lines += [
        f"* Holds: {', '.join(f'{h * 1e9:.0f} ns' for h in holds)} a code, coarse boundaries"
        f" included, {T_FIRST * 1e6:.1f} us at code 0;",
        f"* Gear, ngspice's default reltol (1e-3), trtol {TRTOL}: checked against tight operating",
        "* points by benches/block/lin_op.sp (docs/design-notes.md, lin's tolerances).",
        "* On transistors: reference switches, ladder (subcircuit stil_ladder), decoder, bias",
        "* and follower, wired by tools/gen_top.py as in cells/stil.spice. The select logic and",
        "* the EN pull-down are not simulated here: their outputs sit at the rails during a",
        "* hold, and bench sources drive the select lines at the rails through 1 kohm with",
        "* 1 ns edges (the func bench covers the logic at every corner).",
    ]
    lines += dut()
    lines.append("* select and enable lines: bench sources at the rails through 1 kohm")
    per_seg = [levels(s[2], s[3], s[4]) for s in segs]
    for name in selects():
        values = [lv[name] for lv in per_seg]
        lines.append(source(f"{name.lower()}_s", f"{name.lower()}_s", values, times, EDGE, logic))
        lines.append(f"R{name.lower()} {name.lower()}_s {name.lower()} 1k")
    lines.append("* bench bookkeeping, not connected to the DAC: the code and the state number")
    lines.append(source("code", "code", [s[4] for s in segs], times, EDGE, str))
    lines.append(source("mode", "mode", [s[1] for s in segs], times, EDGE, str))
    lines += [
        f".options method=gear trtol={TRTOL}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        " ".join(["save v(out) v(code) v(mode)"] + (MODEL_SAVES if model else [])),
        f"tran 1n {t_end * 1e9:.1f}n 0 {TMAX * 1e9:.0f}n",
        "wrdata lin.dat v(code) v(mode) v(out)",
    ]
    if model:
        lines += ["wrdata ends.dat " + " ".join(MODEL_SAVES), MODEL_MARK]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The spot check of lin's tolerances: these codes (both ends, every kind of coarse
# boundary, mid-scale) in both ranges of both follower modes, each by a tight operating point.
SPOT_CODES = [0, 1, 2, 15, 16, 17, 31, 32, 63, 64, 100, 127, 128, 129, 191, 192, 239, 240, 241,
              254, 255]
SPOT_STATES = [(m, rng, fast) for deck in ("lin", "lp_wide", "lp_narrow")
               for m, rng, fast, _ in DECKS[deck]]


def spot_deck():
    """benches/block/lin_op.sp: OUT by a tight `op` at each of SPOT_CODES."""
    points = [(m, fast, rng, code) for m, rng, fast in SPOT_STATES for code in SPOT_CODES]
    lines = ["STIL lin_op: OUT by a tight operating point at spot codes, for lin's tolerances",
             "* Generated by tools/gen_lin.py; do not edit by hand.",
             f"* {len(SPOT_CODES)} codes in each range of each follower mode:",
             f"* {', '.join(map(str, SPOT_CODES))};",
             "* each by `op` at reltol=1e-6, vntol=1e-9, with the select lines at",
             "* the levels stil_sel drives (EN=1) from bench sources at the rails through 1 kohm, on",
             "* the same DAC as benches/lin.sp. Writes spot.dat (mode, code, OUT); the lin run's",
             "* values at the same corner are compared by benches/post/lin_spot.py.",
             "* (docs/design-notes.md, \"lin's tolerances\")"]
    lines += dut()
    lines.append("* select and enable lines: bench sources at the rails through 1 kohm")
    first = levels(points[0][1], points[0][2], points[0][3])
    for name in selects():
        lines.append(f"V{name.lower()}_s {name.lower()}_s 0 {logic(first[name])}")
        lines.append(f"R{name.lower()} {name.lower()}_s {name.lower()} 1k")
    n = len(points)
    lines += [
        ".options reltol=1e-6 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "let vh = @vsup[dc]",
        f"let spot_mode = vector({n})",
        f"let spot_code = vector({n})",
        f"let spot_out = vector({n})",
    ]
    prev = None
    for i, (m, fast, rng, code) in enumerate(points):
        lv = levels(fast, rng, code)
        for name in selects():
            if prev is None or lv[name] != prev[name]:
                lines.append(f"alter v{name.lower()}_s dc = {'vh' if lv[name] else '0'}")
        prev = lv
        lines += ["op",
                  f"let const.spot_mode[{i}] = {m}",
                  f"let const.spot_code[{i}] = {code}",
                  f"let const.spot_out[{i}] = v(out)"]
    lines += [
        "setplot new",
        "let point = vector(length(const.spot_out))",
        "let mode = const.spot_mode",
        "let code = const.spot_code",
        "let out = const.spot_out",
        "setscale point",
        "wrdata spot.dat mode code out",
        "let spot_points = length(out)",
        "print spot_points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    which = sys.argv[1] if len(sys.argv) > 1 else "lin"
    if which == "lin":
        text = deck(DECKS["lin"], "STIL lin: endpoint-corrected INL and DNL, both ranges, fast mode",
                    ["Fast mode (FAST=1), wide then narrow range: the mode of the locked rows'",
                     "mismatch samples; low power is benches/lin_lp_wide.sp and lin_lp_narrow.sp."])
    elif which in ("lp_wide", "lp_narrow"):
        rng = which[3:]
        text = deck(DECKS[which], f"STIL lin_{which}: endpoint-corrected INL and DNL, {rng} range, low power",
                    [f"Low power (FAST=0), {rng} range: the project's own rows at each corner",
                     "without mismatch; fast mode is benches/lin.sp."])
    elif which == "model":
        text = deck(DECKS["model"], "STIL model: the narrow-range staircase in fast mode, for the model's comparison",
                    ["Narrow range (RNG=1), fast mode (FAST=1) only: the comparison of the Python model",
                     "(model/) with the transistors, run by the command bench model (model/bench.py),",
                     "which includes signoff's header and netlist before this deck and reads every",
                     "ladder resistor's value from this same run. Also writes ends.dat (the reference,",
                     "the narrow top tap and taps 0, 128, 255 along the run)."], model=True)
    elif which == "op":
        text = spot_deck()
    else:
        sys.exit(f"usage: {sys.argv[0]} [lp_wide|lp_narrow|op|model]")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()

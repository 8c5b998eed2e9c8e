#!/usr/bin/env python3
"""Write the boundary benches: one-LSB code steps across coarse boundaries (design review D6).

The whole DAC with its logic, narrow range, EN high, one follower mode a deck:
benches/boundary.sp in fast mode, benches/boundary_lp.sp in low power. From the DC
operating point at code 15 the code walks 15 -> 16 -> 15, jumps to 127, then
127 -> 128 -> 127, jumps to 239, then 239 -> 240 -> 239. Each one-LSB step crosses a
coarse boundary (a new bus and a new fine tap at once); the jumps between boundaries only
move the code. Every logic input is a PWL with 100 ps edges; the front end adds 1 kohm.
benches/post/boundary.py finds the steps from the bit sources' traces. One deck a mode:
each code edge costs the simulator about 140 time points (100 in the 20 ns after it) on
the whole DAC, and the two decks run side by side.
Usage: python3 tools/gen_boundary.py fast > benches/boundary.sp
       python3 tools/gen_boundary.py lp > benches/boundary_lp.sp
"""
import sys

from gen_func import print_head

T_START = 100e-9     # at the first code from the DC operating point
# Windows, each from a code edge to the next edge. A measured step's window must hold its
# settling and the 20 ns over which the post script takes the final value: one-LSB steps
# settled within 70 ns in fast mode and 90 ns in low power in the first runs, so their
# windows leave room; a step still moving at the window's end fails as unsettled. The
# jumps between boundaries (112 codes) must end quiet (within a quarter LSB) before the
# next step: about 70 ns fast, 280 ns low power in the first runs.
HOLD = {1: 200e-9, 0: 250e-9}        # a measured step's window, by FAST
JUMP = {1: 150e-9, 0: 350e-9}        # a jump's window, by FAST
MODES = {"fast": 1, "lp": 0}
BOUNDARIES = [(15, 16), (127, 128), (239, 240)]


def schedule(fast):
    """List of (t_start, fast, code) segments and the end time, in one mode (fast 1 or 0),
    from the DC operating point at code 15 up through the boundaries."""
    segs = [(0.0, fast, BOUNDARIES[0][0])]
    t = T_START
    for lo, hi in BOUNDARIES:
        if segs[-1][2] != lo:
            segs.append((t, fast, lo))
            t += JUMP[fast]
        for code in (hi, lo):
            segs.append((t, fast, code))
            t += HOLD[fast]
    return segs, t


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        sys.stderr.write("usage: gen_boundary.py fast|lp\n")
        return 2
    segs, t_end = schedule(MODES[argv[1]])
    times = [s[0] for s in segs]
    signals = {"en_s": [1] * len(segs), "fast_s": [s[1] for s in segs],
               "rng_s": [1] * len(segs)}
    for b in range(8):
        signals[f"d{b}_s"] = [(s[2] >> b) & 1 for s in segs]
    mode = "fast mode" if MODES[argv[1]] else "low power"
    print_head(f"STIL boundary: one-LSB steps across coarse boundaries, narrow range, {mode}",
               "tools/gen_boundary.py", signals, times)
    sig = " ".join(f"v({n})" for n in signals if n.startswith("d") or n == "fast_s")
    print(f"save v(out) v(xdut.sel) {sig}")
    print(f"tran 5n {t_end * 1e9:.1f}n")
    print(f"wrdata boundary.dat v(out) v(xdut.sel) {sig}")
    print(".endc")
    print(".end")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

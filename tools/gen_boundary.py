#!/usr/bin/env python3
"""Write the boundary benches: one-LSB code steps across coarse boundaries and in-group
carries, with and without skew between the code's bits (design reviews D6 and E2).

The whole DAC with its logic, narrow range, EN high, one follower mode a deck:
benches/boundary.sp in fast mode, benches/boundary_lp.sp in low power. From the DC
operating point at code 15 the code takes these one-LSB steps, each up and back down:
  15/16, 127/128, 239/240  every bit at once, STB held at 1 (the code latch transparent);
  15/16 with D[3:0] ahead of D4, then with D4 ahead of D[3:0];
  7/8   with D[2:0] ahead of D3, then with D3 ahead of D[2:0];
the last eight with the bits SKEW apart and strobed as the datasheet states: STB falls
T_HOLD before the first bit moves and rises T_SETUP after the last. Without the latch the
15 -> 16 step with D[3:0] 1 ns ahead passes through code 0 for that time (and 7 -> 8
through 0 or 15): the decoder would show SEL another tap. Jumps between the places
(112 codes and more) only move the code.
Every logic input is a PWL with 100 ps edges; the front end adds 1 kohm.
benches/post/boundary.py finds the steps from the bit sources' traces. One deck a mode:
each code change costs the simulator about 140 time points (100 in the 20 ns after it) on
the whole DAC, and the two decks run side by side.
Usage: python3 tools/gen_boundary.py fast > benches/boundary.sp
       python3 tools/gen_boundary.py lp > benches/boundary_lp.sp
"""
import sys

from gen_func import print_head

T_START = 100e-9     # at the first code from the DC operating point
# Windows, each from a code edge to the next edge. A measured step's window must hold its
# settling and the 20 ns over which the post script takes the final value: one-LSB steps
# settled within 25 ns in both modes in the runs of the folded decoder (docs/design-notes.md,
# D6 and E2), so 150 / 200 ns leave room; a step still moving at the window's end fails as
# unsettled. The jumps (112 codes and more) must end quiet (within a quarter LSB) before the
# next step: about 70 ns fast, 280 ns low power in the first runs.
HOLD = {1: 150e-9, 0: 200e-9}        # a measured step's window, by FAST
JUMP = {1: 150e-9, 0: 350e-9}        # a jump's window, by FAST
MODES = {"fast": 1, "lp": 0}
SKEW = 1e-9          # the stated skew between the code's bits
T_HOLD = 1e-9        # STB low this long before the first bit moves (the stated hold time)
T_SETUP = 1e-9       # STB high this long after the last bit (the stated setup time)
LOW4, LOW3, D4, D3 = 0x0F, 0x07, 0x10, 0x08
# (from, to, bits that move first or None for all at once), in order from code 15
STEPS = [(15, 16, None), (16, 15, None),
         (15, 16, LOW4), (16, 15, LOW4), (15, 16, D4), (16, 15, D4),
         (7, 8, LOW3), (8, 7, LOW3), (7, 8, D3), (8, 7, D3),
         (127, 128, None), (128, 127, None),
         (239, 240, None), (240, 239, None)]


def schedule(fast):
    """The events of one mode (fast 1 or 0) as (t, code, lead, window): from t on the code
    is `code`; lead is None (every bit at once, STB at 1) or the mask of the bits that move
    first (the rest SKEW later, strobed). Jumps to a step's first code come between. Returns
    the events and the end time."""
    events = []
    t = T_START
    code = STEPS[0][0]
    for a, b, lead in STEPS:
        if code != a:
            events.append((t, a, None, JUMP[fast]))
            t += JUMP[fast]
        events.append((t, b, lead, HOLD[fast]))
        t += HOLD[fast]
        code = b
    return events, t


def waveforms(fast):
    """{signal: (levels, times)} for the eight bit sources and STB, and the end time."""
    events, t_end = schedule(fast)
    code = STEPS[0][0]
    bits = {b: ([(code >> b) & 1], [0.0]) for b in range(8)}
    stb = ([1], [0.0])
    for t, new, lead, _ in events:
        moved = code ^ new
        if lead is not None:
            if not moved & lead or not moved & ~lead:
                raise ValueError(f"step {code}->{new}: lead {lead:#x} is not a split of its bits")
            stb[0].extend([0, 1])
            stb[1].extend([t - T_HOLD, t + SKEW + T_SETUP])
        for b in range(8):
            if moved >> b & 1:
                late = lead is not None and not lead >> b & 1
                bits[b][0].append((new >> b) & 1)
                bits[b][1].append(t + (SKEW if late else 0.0))
        code = new
    signals = {f"d{b}_s": bits[b] for b in range(8)}
    signals["stb_s"] = stb
    return signals, t_end


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        sys.stderr.write("usage: gen_boundary.py fast|lp\n")
        return 2
    fast = MODES[argv[1]]
    waves, t_end = waveforms(fast)
    signals = {"en_s": [1], "fast_s": [fast], "rng_s": [1]}
    signals.update(waves)
    mode = "fast mode" if fast else "low power"
    print_head(f"STIL boundary: one-LSB steps across coarse boundaries and carries, skewed and"
               f" strobed, narrow range, {mode}", "boundary.sp" if fast else "boundary_lp.sp",
               f"one-LSB steps across coarse boundaries, {mode}", "tools/gen_boundary.py",
               signals, [0.0])
    sig = " ".join(f"v({n})" for n in ["fast_s", "stb_s"] + [f"d{b}_s" for b in range(8)])
    print(f"save v(out) v(xdut.sel) {sig}")
    print(f"tran 5n {t_end * 1e9:.1f}n")
    print(f"wrdata boundary.dat v(out) v(xdut.sel) {sig}")
    print(".endc")
    print(".end")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ============================================================================
# gen_boundary.py: boundary benches' decks, one a follower mode
# ============================================================================
import sys

from gen_func import print_head

# ---- schedule ----
T_START = 100e-9     # at the first code from the DC operating point

# A measured step's window must hold its settling and the 20 ns over which the post script
# takes the final value. One-LSB steps settled within 32 ns in both modes at every corner
# and crossing, so 150 / 200 ns leave room; a step still moving at its end fails.
# The jumps (112 codes and more) must end quiet (within a quarter LSB) before the next step.
HOLD = {1: 150e-9, 0: 200e-9}        # measured step, by FAST
JUMP = {1: 150e-9, 0: 350e-9}        # jump between steps, by FAST
MODES = {"fast": 1, "lp": 0}

# ---- strobe timing, as the datasheet states it ----
SKEW = 1e-9          # between the bits that lead and the rest
T_HOLD = 1e-9        # STB low before the first bit moves
T_SETUP = 1e-9       # STB high after the last bit

# ---- steps ----
# A state is the code with WIDE set for the wide range (RNG low); lead is None for every
# bit at once with STB at 1, else the mask of the inputs that move first, strobed. Wide
# 146 and narrow 128 lie 0.5 LSB apart, so the range change barely moves OUT when settled.
# The skewed steps take each lead once a boundary, one in each direction: with the code
# latched the lead does not reach the decoder, and the CI run of b05f871 gave the same
# figures for both leads of a step, at every corner in both modes, to within 0.003 LSB and
# 1 ns of settling.
WIDE = 0x100
LOW4, LOW3, D4, D3 = 0x0F, 0x07, 0x10, 0x08
STEPS = [(15, 16, LOW4), (16, 15, D4),
         (7, 8, D3), (8, 7, LOW3),
         (127, 128, None), (128, WIDE | 146, 0x12), (WIDE | 146, 128, WIDE), (128, 127, None),
         (239, 240, None), (240, 239, None)]


def schedule(fast):
    """Events (t, state, lead, window) of one mode, with a jump before each step whose
    first state is not the one before it, and the end time."""
    events = []
    t = T_START
    state = STEPS[0][0]
    for a, b, lead in STEPS:
        if state != a:
            events.append((t, a, None, JUMP[fast]))
            t += JUMP[fast]
        events.append((t, b, lead, HOLD[fast]))
        t += HOLD[fast]
        state = b
    return events, t


def waveforms(fast):
    """{signal: (levels, times)} of the eight bit sources, RNG and STB, and the end time."""
    events, t_end = schedule(fast)
    state = STEPS[0][0]
    inputs = {b: ([(state >> b) & 1], [0.0]) for b in range(9)}
    stb = ([1], [0.0])
    for t, new, lead, _ in events:
        moved = state ^ new
        if lead is not None:
            if not moved & lead or not moved & ~lead:
                raise ValueError(f"step {state:#x}->{new:#x}: lead {lead:#x} does not split it")
            stb[0].extend([0, 1])
            stb[1].extend([t - T_HOLD, t + SKEW + T_SETUP])
        for b in range(9):
            if moved >> b & 1:
                late = lead is not None and not lead >> b & 1
                inputs[b][0].append((new >> b) & 1)
                inputs[b][1].append(t + (SKEW if late else 0.0))
        state = new
    signals = {f"d{b}_s": inputs[b] for b in range(8)}
    wide = inputs[8]
    signals["rng_s"] = ([1 - w for w in wide[0]], wide[1])
    signals["stb_s"] = stb
    return signals, t_end


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        sys.stderr.write("usage: gen_boundary.py fast|lp\n")
        return 2
    fast = MODES[argv[1]]
    name = "boundary.sp" if fast else "boundary_lp.sp"
    waves, t_end = waveforms(fast)
    signals = {"en_s": [1], "fast_s": [fast]}
    signals.update(waves)
    mode = "fast mode" if fast else "low power"
    print_head(f"STIL boundary: one-LSB steps and a range change, skewed and strobed, {mode}",
               name, f"one-LSB steps and a range change, {mode}", "tools/gen_boundary.py",
               signals, [0.0])
    sig = " ".join(f"v({n})" for n in ["fast_s", "rng_s", "stb_s"] + [f"d{b}_s" for b in range(8)])
    print(f"save v(out) v(xdut.sel) {sig}")
    print(f"tran 5n {t_end * 1e9:.1f}n")
    print(f"wrdata boundary.dat v(out) v(xdut.sel) {sig}")
    print(".endc")
    print(".end")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

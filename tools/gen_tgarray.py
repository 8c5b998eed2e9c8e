#!/usr/bin/env python3
"""Writes cells/stil_tgarray.spice, the two-level transmission-gate decoder.

256 fine TGs take a tap of group s to bus s (NMOS gate FS f, PMOS gate FSB f) and
16 coarse TGs take bus s to SEL (NMOS gate CS s, PMOS gate CSB s). The fine map is
folded (design review D6): on an even bus fine select f takes tap T[16s+f], on an odd
bus tap T[16s+15-f], and the select logic folds its fine code alike (f = D[3:0] XOR
D4, rtl/stil_sel.sv). So the fine select is the same on both sides of every coarse
boundary (code 15: f = 15 on bus 0; code 16: f = 15 on bus 1, tap T16), and a
one-LSB step there switches only the coarse level: no bus moves by 15 LSB. Each TG is an
sg13_lv NMOS (bulk VSS) and an sg13_lv PMOS (bulk VDD), every one its own
instance, with junction areas and perimeters. Wire loads are the kit's
cparasitic estimates.

Usage: python3 tools/gen_tgarray.py > cells/stil_tgarray.spice
       python3 tools/gen_tgarray.py OUTPUT
"""
import sys

N_BUS = 16          # coarse selects, one bus each
N_FINE = 16         # fine selects, taps per bus
L_MIN = 0.13        # um, the kit's shortest sg13_lv channel
Z_DIFF = 0.34       # um, diffusion extent for the first junction estimate (ng=1)

# Sizes, um. The figures in the reasons are single-device runs of the kit's
# PSP models (schematic, ngspice op): NMOS at l=0.13 um, gate at VDD, both ends
# at the tap voltage.
#   ss_cold (1.14 V, -20 C): 0.99 kohm um at 0.1 V, 7.5 kohm um at 0.45 V
#   ff_hot  (1.26 V, 85 C): off NMOS (gate 0, source 0.1 V, drain 0.45 V)
#                           leaks 57 pA per um of width; with the source at
#                           0.2 V, 3 pA/um; at 0.3 V, 0.03 pA/um
#   l=0.2 um conducts 1.7 times better at ss_cold but leaks 2.5 times more at
#   ff_hot (the kit's halo raises the threshold at minimum length), so the
#   on-resistance times leakage is lowest at l=0.13 um.
#   The PMOS passes almost nothing at 0.1-0.45 V: 11 Mohm um at ss_cold and
#   45 kohm um at ff_hot at 0.45 V; its junction to the n-well leaks about
#   5 pA at ff_hot at w=0.5 um.
SIZES = {
    "fine_n": (3.0, L_MIN),
    "fine_p": (0.5, L_MIN),
    "coarse_n": (4.0, L_MIN),
    "coarse_p": (7.0, L_MIN),
}
# Layout of each device for its junction estimate: (fingers, the terminal on the
# middle diffusion). With two fingers the middle diffusion has half the area of a
# one-finger drain; the bus is put there, since the bus's capacitance set the
# charge that every bus moved into the ladder at a coarse boundary before the fine
# map was folded (design review D6, docs/design-notes.md "D6: coarse-boundary steps").
LAYOUT = {
    "fine_n": (2, "s"),      # drain at the tap, bus (source) in the middle
    "fine_p": (1, None),
    "coarse_n": (2, "d"),    # drain at the bus, in the middle; SEL on the outer two
    "coarse_p": (2, "d"),
}
REASONS = {
    "fine_n": [
        "7.5 kohm um / 3 um = 2.5 kohm at 0.45 V, ss_cold (1.3 kohm at the narrow",
        "range's top, 0.4 V). Narrow for the bus's sake: at a coarse boundary (fine code",
        "15 <-> 0) all 16 buses move 15 LSB and put their charge into the ladder, which",
        "gives it back with a time constant of about 15 ns that the follower tracks;",
        "the OUT glitch of a 127 -> 128 step at ss_cold was 1.56 LSB at 3 um and 1.05",
        "LSB at 2 um (schematic runs of the whole DAC, D6 notes), but at 2 um the",
        "power-down operating point of func at ss_cold did not converge. It also cuts",
        "each FS line's load to half of the first 6 um (faster FS, less injection).",
        "With the folded map (the third attempt) the buses no longer move at a coarse",
        "boundary; 3 um was kept as run through every bench. A 6 um one-finger NMOS with",
        "the folded map gave boundary glitch 0.41 / 0.56 LSB at ss_cold / ff_hot and lin",
        "no faster (runs of 2026-12-25 11:40 UTC); it was not run through func or wake.",
    ],
    "fine_p": [
        "small: below 0.45 V it conducts little (at 0.45 V, 45 kohm um at ff_hot, none",
        "to speak of at ss_cold), so width buys nothing; 0.5 um keeps the FSB load",
        "and its n-well junction leakage (about 5 pA at ff_hot) small.",
    ],
    "coarse_n": [
        "7.5 kohm um / 4 um = 1.9 kohm at 0.45 V, ss_cold, so with the 3 um fine NMOS tap",
        "to SEL is 4.4 kohm at most (0.6 kohm at 0.1 V). Width is bounded by the leakage of the 15 off coarse",
        "TGs at the wide range's bottom (SEL at 0.1 V, the other buses up to 0.43 V):",
        "15 x 4 um x 57 pA/um = 3.4 nA plus 16 PMOS junctions (about 0.1 nA), under",
        "the 6 nA of R10 with margin; at SEL = 0.2 V (narrow bottom) 0.2 nA. The block",
        "bench decode_dc (schematic, ff_hot, every select off) gives 2.8 nA at 0.1 V.",
    ],
    "coarse_p": [
        "wide for charge balance, not conduction: with break-before-make SEL floats",
        "for about 2.5 ns at ss_cold between the old coarse select falling and the new",
        "one rising, and the falling NMOS's channel and overlap charge alone kicked",
        "SEL by -25 LSB (0.5 um PMOS); the rising CSB on a 4 um / 6 um PMOS returns",
        "most of it (OUT dip 1.1 / 0.5 LSB, D6 notes). After a change to the wide range",
        "SEL floats for about 25 ns (the logic's blanking), and at 6 um the kick left SEL",
        "2.5 mV low there: 7 um balances it at 0.3 V (6.5 / 9 um: 1.3 / 6.5 LSB at OUT).",
        "Its n-well junction leaks about 70 pA at ff_hot.",
    ],
}

# Wire-load estimates (kit cparasitic, fF). A bus runs past its 16 fine TGs at
# about 4 um pitch (about 70 um of Metal2, 0.1 fF/um); SEL runs past the 16
# coarse TGs and on to the follower input (about 150 um); each FS/FSB line
# crosses the 16 buses (about 80 um); each CS/CSB line reaches one TG (20 um).
C_BUS_FF = 7
C_SEL_FF = 15
C_FSEL_FF = 8
C_CSEL_FF = 2

HEADER = """\
* stil_tgarray: two-level transmission-gate decoder of the STIL DAC.
* GENERATED by tools/gen_tgarray.py: do not edit by hand; change the script and rerun it.
*
* 256 fine TGs: tap T[16s+f] (even s) or T[16s+15-f] (odd s: the folded map) to bus B<s>
* (s = 0..15), NMOS gate FS<f>, PMOS gate FSB<f>.
* 16 coarse TGs: bus B<s> to SEL, NMOS gate CS<s>, PMOS gate CSB<s>.
* Taps sit at 0.1-0.45 V, where the NMOS does most of the conducting. All l = {l} um:
* the kit's halo makes the shortest channel the one with the least leakage for its
* on-resistance (l = 0.2 um conducts 1.7 times better at ss_cold, leaks 2.5 times more
* at ff_hot). Single-device runs (schematic): NMOS, gate at VDD, at ss_cold
* 0.99 kohm um at 0.1 V and 7.5 kohm um at 0.45 V; off NMOS (gate 0, source 0.1 V,
* drain 0.45 V) at ff_hot 57 pA/um (3 pA/um with the source at 0.2 V);
* PMOS 11 Mohm um at ss_cold, 45 kohm um at ff_hot, at 0.45 V.
* Wire loads (cparasitic): bus {cb} fF, SEL {cs} fF, each FS/FSB {cf} fF, each CS/CSB {cc} fF.
* Junctions, one finger: as = ad = w x {z} um, ps = pd = 2 (w + {z} um). Two fingers
* (ng = 2, w the total): the outer pair w x {z} um and 2 (w + 2 x {z} um), the middle
* w/2 x {z} um and w + 2 x {z} um; the bus sits on the middle diffusion.
"""


def fine_tap(s, f):
    """Tap index that fine select f takes to bus s (the folded map)."""
    return N_FINE * s + (f if s % 2 == 0 else N_FINE - 1 - f)


def fine_select(code):
    """The fine select line that is on for a code: its low four bits, inverted when the
    coarse group (code // 16) is odd, so that fine_tap(code // 16, fine_select(code)) == code."""
    f = code % N_FINE
    return f if (code // N_FINE) % 2 == 0 else N_FINE - 1 - f


def mos(name, d, g, s, b, model, w, l, ng=1, mid=None):
    """One sg13_lv device line with its junction estimate. ng = 2 puts terminal mid
    ("d" or "s") on the middle diffusion and the other on the outer two."""
    if ng == 1:
        a_d = a_s = w * Z_DIFF
        p_d = p_s = 2 * (w + Z_DIFF)
    elif ng == 2 and mid in ("d", "s"):
        a_mid, p_mid = w / 2 * Z_DIFF, w + 2 * Z_DIFF
        a_out, p_out = w * Z_DIFF, 2 * (w + 2 * Z_DIFF)
        (a_d, p_d, a_s, p_s) = ((a_mid, p_mid, a_out, p_out) if mid == "d"
                                else (a_out, p_out, a_mid, p_mid))
    else:
        raise ValueError(f"{name}: no junction estimate for ng={ng}, mid={mid}")
    return (f"{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u ng={ng} "
            f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u")


def device(key, name, d, g, s, b):
    """One decoder device of kind key (SIZES, LAYOUT)."""
    w, l = SIZES[key]
    ng, mid = LAYOUT[key]
    model = "sg13_lv_nmos" if key.endswith("_n") else "sg13_lv_pmos"
    return mos(name, d, g, s, b, model, w, l, ng, mid)


def ports():
    taps = [f"T{k}" for k in range(N_BUS * N_FINE)]
    return (taps + [f"FS{f}" for f in range(N_FINE)] + [f"FSB{f}" for f in range(N_FINE)]
            + [f"CS{s}" for s in range(N_BUS)] + [f"CSB{s}" for s in range(N_BUS)]
            + ["SEL", "VDD", "VSS"])


def wrap(words, first, width=100):
    """A SPICE line folded with '+' continuations."""
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def netlist():
    out = HEADER.format(l=L_MIN, cb=C_BUS_FF, cs=C_SEL_FF,
                        cf=C_FSEL_FF, cc=C_CSEL_FF, z=Z_DIFF).splitlines()
    for key, title in (("fine_n", "fine NMOS"), ("fine_p", "fine PMOS"),
                       ("coarse_n", "coarse NMOS"), ("coarse_p", "coarse PMOS")):
        w, l = SIZES[key]
        out.append(f"* {title} w={w:g}u l={l:g}u: " + REASONS[key][0])
        out += [f"*   {line}" for line in REASONS[key][1:]]
    out += wrap(ports(), ".subckt stil_tgarray")
    for s in range(N_BUS):
        order = "FS0 at the lowest" if s % 2 == 0 else "folded: FS0 at the highest"
        out.append(f"* bus B{s}: taps T{16 * s}..T{16 * s + 15}, {order}")
        for f in range(N_FINE):
            tap = f"T{fine_tap(s, f)}"
            out.append(device("fine_n", f"XNF{s}_{f}", tap, f"FS{f}", f"B{s}", "VSS"))
            out.append(device("fine_p", f"XPF{s}_{f}", tap, f"FSB{f}", f"B{s}", "VDD"))
        out.append(device("coarse_n", f"XNC{s}", f"B{s}", f"CS{s}", "SEL", "VSS"))
        out.append(device("coarse_p", f"XPC{s}", f"B{s}", f"CSB{s}", "SEL", "VDD"))
        out.append(f"XWB{s} B{s} VSS cparasitic c={C_BUS_FF}f")
    out.append("* wire loads of SEL and of the select lines")
    out.append(f"XWSEL SEL VSS cparasitic c={C_SEL_FF}f")
    for f in range(N_FINE):
        out.append(f"XWFS{f} FS{f} VSS cparasitic c={C_FSEL_FF}f")
        out.append(f"XWFSB{f} FSB{f} VSS cparasitic c={C_FSEL_FF}f")
    for s in range(N_BUS):
        out.append(f"XWCS{s} CS{s} VSS cparasitic c={C_CSEL_FF}f")
        out.append(f"XWCSB{s} CSB{s} VSS cparasitic c={C_CSEL_FF}f")
    out.append(".ends stil_tgarray")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) > 1:
        with open(argv[1], "w") as fh:
            fh.write(netlist())
    else:
        sys.stdout.write(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

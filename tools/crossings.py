#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges.

Run outside CI by `make crossings`. The locked corners are tt, ss_cold (ss, 1.14 V,
-20 C) and ff_hot (ff, 1.26 V, 85 C); the crossings that they leave out are corners of
benches/block/crossings.toml: ss_hot, ff_cold, ff_hot_lowv, the passives against the
transistors (ss_cold_pbcs, ff_hot_pwcs) and the skewed MOS corners (sf_cold, fs_hot).
Each block's shortest bench runs with `signoff sim` at each crossing, in its own folder
build/crossings/runs/BENCH.CORNER.VIEW: the reference switches with the ladder (refsw_r),
the decoder's leakage (decode_dc), the follower and bias (pm, idd), and the whole DAC
(step_fast, step_lp, wake, wake_lp, func), and the one-LSB steps across coarse boundaries
and carries (boundary, boundary_lp, on the extracted ladder only, as in CI). Every other bench that holds the ladder
runs twice: on the ladder's schematic (VIEW sch, `--schematic`) and on its extracted layout
(VIEW ext); an
ext run whose output names stil_ladder among the schematics it simulated is a failure.
The power-down case with the logic inputs at VDD/2 (tests/cases/ipd_midrail.sp) and its
reference benches/ipd.sp run at ff_hot from benches/block/cases.toml.

One line per run: the figures, or FAILED and why. A run that cannot run, prints no
figure line, or lacks a figure or prints one that is not a number is a failure. The
lines go to build/crossings/summary.txt; the exit status is 1 if any run failed.

    python3 tools/crossings.py [--cell NAME=FILE] [-j 2] [--only BENCH ...] [--view sch|ext]
    python3 tools/crossings.py --tables build/crossings/summary.txt   (docs/crossings.md's tables)

--cell simulates a saved version of a leaf cell in place of cells/NAME.spice (the
configurations are copied into build/crossings/ with that change).
"""
import argparse
import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys

OUT = "build/crossings"
CROSSINGS_TOML = "benches/block/crossings.toml"
CASES_TOML = "benches/block/cases.toml"
CROSSINGS = ["ss_hot", "ff_cold", "ff_hot_lowv", "ss_cold_pbcs", "ff_hot_pwcs", "sf_cold", "fs_hot"]
# each bench with the figures that it must print
FIGURES = {
    "refsw_r": ["r_top_narrow_ohm", "r_top_wide_ohm", "r_bot_wide_ohm", "v_t0_narrow",
                "v_t255_narrow", "v_t0_wide", "v_t255_wide", "i_pd_vref_ua"],
    "pm": ["pm_fast_deg", "pm_lp_deg", "fc_fast_mhz", "fc_lp_mhz"],
    "idd": ["i_fast_ua", "i_lp_ua"],
    "step_fast": ["t_settle_ns", "swing_mv"],
    "step_lp": ["t_settle_ns", "swing_mv"],
    "wake": ["t_wake_ns"],
    "wake_lp": ["t_wake_ns", "v_peak_mv"],
    "func": ["err_lsb"],
    "boundary": ["glitch_lsb", "t_settle_ns", "skew_glitch_lsb"],
    "boundary_lp": ["glitch_lsb", "t_settle_ns", "skew_glitch_lsb"],
    "decode_dc": ["i_seloff_max_na", "i_enpd_ua", "v_enfloat_mv"],
    "ipd_midrail": ["i_pd_ua", "i_active_ua"],
    "ipd": ["i_pd_ua", "i_active_ua"],
}
# benches that hold the ladder run on its schematic and on its extracted layout
LADDER_BENCHES = ("refsw_r", "step_fast", "step_lp", "wake", "wake_lp", "func")
OTHER_BENCHES = ("decode_dc", "pm", "idd")
# benches of the project's own rows that hold the ladder: on its extracted layout only, as CI
EXT_BENCHES = ("boundary", "boundary_lp")
RUNS = ([(CROSSINGS_TOML, b, c, v) for b in LADDER_BENCHES for c in CROSSINGS for v in ("sch", "ext")]
        + [(CROSSINGS_TOML, b, c, "sch") for b in OTHER_BENCHES for c in CROSSINGS]
        + [(CROSSINGS_TOML, b, c, "ext") for b in EXT_BENCHES for c in CROSSINGS]
        + [(CASES_TOML, "ipd_midrail", "ff_hot", "ext"), (CASES_TOML, "ipd", "ff_hot", "ext")])
TIMEOUT = 3600


class RunFailed(Exception):
    """A run that gave no figures."""


def parse_figures(text, bench, corner, wanted):
    """The figures of `signoff sim`'s line 'BENCH CORNER: name=value, ...'.

    Returns a dict name -> float. Raises RunFailed if the line is missing or garbled, a
    value is not a finite number, or a wanted figure is missing.
    """
    head = f"{bench} {corner}: "
    lines = [ln for ln in text.splitlines() if ln.startswith(head)]
    if len(lines) != 1:
        raise RunFailed(f"{len(lines)} result lines for {bench} {corner}")
    figures = {}
    for item in lines[0][len(head):].split(", "):
        name, sep, value = item.partition("=")
        if not sep or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name.strip()):
            raise RunFailed(f"not a figure: {item.strip()!r}")
        try:
            x = float(value)
        except ValueError:
            raise RunFailed(f"{name.strip()} = {value.strip()!r} is not a number") from None
        if not math.isfinite(x):
            raise RunFailed(f"{name.strip()} = {value.strip()} is not finite")
        figures[name.strip()] = x
    missing = [w for w in wanted if w not in figures]
    if missing:
        raise RunFailed("missing " + ", ".join(missing))
    return figures


def with_cell(text, name, path):
    """A configuration's text with cell `name` taken from `path`, not from [library]."""
    new, n = re.subn(rf'"{name}",\s*|,\s*"{name}"', "", text, count=1)
    if n != 1:
        raise SystemExit(f"--cell: {name} is not in the [library] cells")
    return new + f'\n[[cell]]\nname = "{name}"\nschematic = "{path}"\n'


def schematic_cells(text):
    """The cells that `signoff sim` says it simulated as schematics ('Schematic of A, B; ...')."""
    m = re.search(r"Schematic of ([^;\n]*);", text)
    return {c.strip() for c in m.group(1).split(",")} if m else set()


def run(config, bench, corner, view):
    """One `signoff sim` (view "sch": every cell's schematic; "ext": layouts where drawn);
    returns its summary line."""
    label = f"{bench} {corner} {view}"
    out = os.path.join(OUT, "runs", f"{bench}.{corner}.{view}")
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", out]
    if view == "sch":
        cmd.append("--schematic")
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return f"{label}: FAILED timed out after {TIMEOUT} s"
    except OSError as exc:
        return f"{label}: FAILED cannot run signoff: {exc}"
    text = proc.stdout + proc.stderr
    if proc.returncode != 0:
        first = next((ln for ln in text.splitlines() if ln.strip()), "no output")
        return f"{label}: FAILED exit {proc.returncode}: {first}"
    if view == "ext" and bench in LADDER_BENCHES + EXT_BENCHES and "stil_ladder" in schematic_cells(text):
        return f"{label}: FAILED the ladder was simulated as its schematic, not extracted"
    try:
        figures = parse_figures(text, bench, corner, FIGURES[bench])
    except RunFailed as exc:
        return f"{label}: FAILED {exc}"
    return f"{label}: " + ", ".join(f"{k}={v:.5g}" for k, v in figures.items())


def tables(summary):
    """Markdown tables of a summary.txt: one per bench and view, a column per corner.

    Only the lines with figures are tabled; a FAILED line is listed below its table.
    """
    runs, failed = {}, []
    for line in summary.splitlines():
        m = re.match(r"(\w+) (\w+) (sch|ext): (.*)$", line)
        if not m:
            continue
        bench, corner, view, rest = m.groups()
        if rest.startswith("FAILED"):
            failed.append(line)
            continue
        figs = dict(item.split("=", 1) for item in rest.split(", "))
        runs.setdefault((bench, view), {})[corner] = figs
    out = []
    for (bench, view), by_corner in runs.items():
        corners = list(by_corner)
        names = list(dict.fromkeys(n for c in corners for n in by_corner[c]))
        out.append(f"#### {bench}, {'extracted ladder' if view == 'ext' else 'schematic'}")
        out.append("")
        out.append("| figure | " + " | ".join(corners) + " |")
        out.append("|---|" + "---|" * len(corners))
        for n in names:
            out.append(f"| {n} | " + " | ".join(by_corner[c].get(n, "") for c in corners) + " |")
        out.append("")
    if failed:
        out.append("Runs that gave no figures:")
        out += [f"- {ln}" for ln in failed]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", action="append", default=[], metavar="NAME=FILE")
    ap.add_argument("-j", type=int, default=2, help="simulations at a time")
    ap.add_argument("--only", nargs="+", metavar="BENCH", help="run these benches only")
    ap.add_argument("--view", choices=("sch", "ext"), help="run this view only")
    ap.add_argument("--tables", metavar="SUMMARY", help="print the markdown tables of a summary and stop")
    args = ap.parse_args(argv)
    if args.tables:
        print(tables(open(args.tables).read()))
        return 0
    os.makedirs(OUT, exist_ok=True)
    configs = {CROSSINGS_TOML: CROSSINGS_TOML, CASES_TOML: CASES_TOML}
    if args.cell:
        for src in configs:
            text = open(src).read()
            for spec in args.cell:
                name, _, path = spec.partition("=")
                text = with_cell(text, name, path)
            configs[src] = os.path.join(OUT, os.path.basename(src))
            with open(configs[src], "w") as fh:
                fh.write(text)
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        runs = [r for r in RUNS if (not args.only or r[1] in args.only)
                and (not args.view or r[3] == args.view)]
        futures = [pool.submit(run, configs.get(cfg, cfg), b, c, v) for cfg, b, c, v in runs]
        lines = []
        for fut in futures:
            lines.append(fut.result())
            print(lines[-1], flush=True)
    failed = sum(": FAILED" in ln for ln in lines)
    with open(os.path.join(OUT, "summary.txt"), "w") as fh:
        fh.write(f"crossings, started {started}; cells: "
                 + (", ".join(args.cell) if args.cell else "as in cells/") + "\n")
        fh.write("\n".join(lines) + "\n")
        fh.write(f"{len(lines) - failed} of {len(lines)} runs gave their figures\n")
    print(f"{len(lines) - failed} of {len(lines)} runs gave their figures; "
          f"summary in {OUT}/summary.txt")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

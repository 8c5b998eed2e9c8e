#!/usr/bin/env python3
# ============================================================================
# gen_datasheet.py: datasheet, its curves and the README's results
# ============================================================================
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

CORNERS = ("tt", "ss_cold", "ff_hot")

# The view each bench's figures come from. A bench missing here stops the script, so a new
# bench gets its view named first.
VIEW = {
    "lin": "transistors without the select logic, extracted ladder",
    "lin_lp_wide": "transistors without the select logic, extracted ladder",
    "lin_lp_narrow": "transistors without the select logic, extracted ladder",
    "func": "transistors, extracted ladder",
    "wake": "transistors, extracted ladder",
    "wake_lp": "transistors, extracted ladder",
    "step_fast": "transistors, extracted ladder",
    "step_lp": "transistors, extracted ladder",
    "ipd": "transistors, extracted ladder",
    "ipd_midrail": "transistors, extracted ladder",
    "boundary": "transistors, extracted ladder",
    "boundary_lp": "transistors, extracted ladder",
    "mode": "transistors without the select logic, extracted ladder",
    "pm": "schematic (follower and bias)",
    "idd": "schematic (follower and bias)",
    "model": "model against transistors, extracted ladder",
    "logic": "Icarus (RTL and gate netlist)",
    "sel_enfall": "transistors, select logic alone",
    "flow": "stock OpenROAD flow",
    "ladder": "extracted layout (ladder alone)",
}
# figures of the model bench that are the model's own (not a difference with the transistors)
MODEL_OWN = ("yield_", "inl_narrow_mc", "inl_wide_mc", "sigma", "noise")


class DatasheetError(Exception):
    """A missing or unreadable input: the datasheet is not written."""


# ---------------------------------------------------------------- reading the run

def read_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, "rb") as fh:
        return tomllib.load(fh)


def config_rows(config_path):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    cfg = read_toml(config_path)
    rows = []
    inc = cfg.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        rows += config_rows(os.path.join(ROOT, path))
    for row in cfg.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{config_path}: a [[spec]] row without name or figure")
        rows.append(dict(row, config=os.path.basename(config_path)))
    return rows


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from signoff's spec/values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    out = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        want = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not want <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not {sorted(want)}")
        for i, rec in enumerate(reader, start=2):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError) as exc:
                raise DatasheetError(f"{path}: line {i}: value {rec['value']!r}") from exc
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {i}: value is not finite")
            out.setdefault(rec["row"], []).append((rec["where"], value, rec["unit"], rec["netlist"]))
    return out


def read_report(path):
    """(verdict, {row: (status, text)}) from signoff's report.json."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as fh:
        try:
            rep = json.load(fh)
        except json.JSONDecodeError as exc:
            raise DatasheetError(f"{path}: not JSON") from exc
    try:
        items = rep["checks"]["spec"]["items"]
        verdict = rep["verdict"]
    except (KeyError, TypeError) as exc:
        raise DatasheetError(f"{path}: no spec check or verdict") from exc
    return verdict, {it["name"]: (it["status"], it.get("text", "")) for it in items}


def read_pending(path):
    """[(key, reason)] from signoff/pending (comments and blank lines skipped)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    out = []
    with open(path) as fh:
        for line in fh:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, _, reason = line.partition(" ")
            out.append((key, reason.strip()))
    return out


# ---------------------------------------------------------------- one row's summary

def corner_of(where):
    """'tt sample 3' -> ('tt', 3); 'ff_hot' -> ('ff_hot', None); 'tt, mean of 10 samples'
    (a row judged on its samples' mean) -> ('tt', None)."""
    m = re.fullmatch(r"(\S+?)(?: sample (\d+)|, mean of \d+ samples)?", where.strip())
    if not m:
        raise DatasheetError(f"where {where!r} is not 'CORNER', 'CORNER sample N' or "
                             "'CORNER, mean of N samples'")
    return m.group(1), (int(m.group(2)) if m.group(2) else None)


def summary(values):
    """min, typical and max of a row's values, the worst's place and the number of values.

    Typical is the value at tt, or the mean of the tt samples where tt has samples (said in
    `typ_note`); None where the row is not taken at tt.
    """
    if not values:
        return None
    vals = [v for _, v, _, _ in values]
    tt = [v for w, v, _, _ in values if corner_of(w)[0] == "tt"]
    tt_samples = [w for w, _, _, _ in values if corner_of(w)[0] == "tt" and corner_of(w)[1]]
    typ = sum(tt) / len(tt) if tt else None
    note = f"mean of {len(tt)} samples" if tt_samples else ""
    means = [w for w, _, _, _ in values if "mean of" in w]
    if means:
        note = means[0].split(", ", 1)[1]
    lo = min(range(len(vals)), key=lambda i: vals[i])
    hi = max(range(len(vals)), key=lambda i: vals[i])
    return {"min": vals[lo], "min_at": values[lo][0], "max": vals[hi], "max_at": values[hi][0],
            "typ": typ, "typ_note": note, "n": len(vals), "unit": values[0][2]}


def bench_of(row):
    bench = row["figure"].split(".", 1)[0]
    if bench not in VIEW:
        raise DatasheetError(f"row {row['name']}: bench {bench} has no view in tools/gen_datasheet.py")
    return bench


def view_of(row):
    bench = bench_of(row)
    fig = row["figure"].split(".", 1)[1]
    if bench == "model" and fig.startswith(MODEL_OWN):
        return "model"
    return VIEW[bench]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts) if parts else "printed"


def fmt(x):
    if x is None:
        return ""
    if x == 0:
        return "0"
    a = abs(x)
    if a >= 100:
        return f"{x:.1f}"
    if a >= 10:
        return f"{x:.2f}"
    if a >= 0.1:
        return f"{x:.3f}"
    return f"{x:.2g}" if a < 0.001 else f"{x:.4f}"


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def status_text(row, report, pending_keys, s=None):
    """met, not met (pending or not), not run; a stretch row, which signoff's report leaves
    out, by its own limit against the value that the run printed (s: summary())."""
    st, text = report.get(row["name"], (None, ""))
    conf = row["config"].replace(".limits.toml", "").replace(".toml", "")
    pend = f"{conf}:spec:{row['name']}" in pending_keys
    if row.get("stretch"):
        if s is None:
            return "stretch, gates nothing: not measured"
        ok = within(row, s["min"]) and within(row, s["max"])
        return "stretch, gates nothing: " + ("met" if ok else "not met")
    if st == "pass":
        return "met"
    if st is None:
        return "not run"
    return "not met, pending" if pend else f"not met ({st})"


def table_rows(configs, build, pending):
    """The datasheet's rows: one per [[spec]] row of every configuration."""
    keys = {k for k, _ in pending}
    out = []
    for config in configs:
        name = os.path.splitext(os.path.basename(config))[0]
        folder = os.path.join(build, name)
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        verdict, report = read_report(os.path.join(folder, "report.json"))
        for row in config_rows(config):
            s = summary(values.get(row["name"], []))
            out.append({"row": row, "summary": s, "view": view_of(row),
                        "status": status_text(row, report, keys, s), "config": name,
                        "verdict": verdict})
    return out


def corners_text(row):
    c = row.get("corners", list(CORNERS))
    s = "/".join(c)
    if row.get("samples"):
        s += f", {row['samples']} samples" + (f" ({row['statistic']})" if row.get("statistic") else "")
    return s


# INL and DNL of the whole DAC: the specification takes them after endpoint correction, which
# hides the absolute error of the range ends (design review E4); the rows and the text say so.
ENDPOINT_BENCHES = ("lin", "lin_lp_wide", "lin_lp_narrow")
ENDPOINT_NOTE = "endpoint-corrected; absolute error: Range ends"
ENDPOINT_TEXT = (
    "INL and DNL (rows inl_*, dnl_*) are endpoint-corrected, the specification's definition:\n"
    "each sweep is measured against the straight line through its own V(code 0) and V(code 255),\n"
    "which removes the follower's offset and gain error (and the reference switches' drop). They\n"
    "do not show how far OUT lies from its nominal level: that absolute error is in the table\n"
    "'Range ends' below. The inl_ and dnl_ rows are fast mode with mismatch. Low power (rows\n"
    "*_other) is run without mismatch, and under mismatch its INL can exceed fast mode's at\n"
    "ff_hot in the wide range.")


def endpoint_corrected(row):
    bench, _, fig = row["figure"].partition(".")
    return bench in ENDPOINT_BENCHES and fig.startswith(("inl_", "dnl_"))


def markdown_table(rows, short=False):
    head = "| row | what | limit | min | typ | max | unit | corners | from | status |"
    if short:
        head = "| row | limit | min | typ | max | unit | from | status |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in rows:
        row, s = r["row"], r["summary"]
        lo = fmt(s["min"]) if s else ""
        typ = fmt(s["typ"]) if s and s["typ"] is not None else ""
        if s and s["typ_note"] and not short:
            typ += f" ({s['typ_note']})"
        hi = fmt(s["max"]) if s else ""
        unit = row.get("unit", "")
        about = row.get("about", "").replace("|", "\\|")
        if endpoint_corrected(row):
            about += f" ({ENDPOINT_NOTE})"
        if short:
            lines.append(f"| {row['name']} | {limit_text(row)} | {lo} | {typ} | {hi} | {unit} | "
                         f"{r['view']} | {r['status']} |")
        else:
            lines.append(f"| {row['name']} | {about} | {limit_text(row)} | {lo} | {typ} | {hi} | "
                         f"{unit} | {corners_text(row)} | {r['view']} | {r['status']} |")
    return "\n".join(lines)


# ---------------------------------------------------------------- the model's samples

MODEL_COLUMNS = [("inl_narrow_sim_lsb", "transistors max \\|INL\\| (LSB)"),
                 ("inl_narrow_model_lsb", "model max \\|INL\\| (LSB)"),
                 ("inl_gap_lsb", "gap (LSB)"),
                 ("sigma_rc_pct", "sigma Rc (%)"), ("sigma_rf_pct", "sigma Rf (%)"),
                 ("inl_narrow_mc_p99_lsb", "model p99, narrow (LSB)"),
                 ("inl_wide_mc_p99_lsb", "model p99, wide (LSB)"),
                 ("yield_narrow_pct", "model yield, narrow (%)"),
                 ("noise_fast_lsb", "noise fast (LSB rms)"), ("noise_lp_lsb", "noise low power (LSB rms)")]
# The same-draw difference, printed beside inl_gap_lsb once inl_gap_lsb compares the sample's
# transistors with the model's expected max |INL| (design review E3); a model bench that does
# not print it gets neither the column nor a word about it.
MODEL_DRAW = "inl_gap_draw_lsb"
MODEL_GAP_LABELS = {"inl_gap_lsb": "gap to expected (LSB)", MODEL_DRAW: "same-draw gap (LSB)"}
# The model's expected max |INL| (its Monte Carlo's mean), its spread and the transistors'
# rank among its draws, shown after the same-draw model where every run prints them
MODEL_EXPECT = [("inl_narrow_mc_mean_lsb", "model expected max \\|INL\\| (LSB)"),
                ("inl_narrow_mc_sigma_lsb", "its sigma over the draws (LSB)"),
                ("inl_narrow_sim_rank_pct", "transistors' rank among the draws (%)")]
MODEL_GAP_TEXT = [
    "- gap to expected (inl_gap_lsb, the row model_gap's figure): the sample's transistor max "
    "|INL| minus the model's expected max |INL| from its own Monte Carlo on the block runs' "
    "sigma of Rc and Rf.",
    "- same-draw gap (inl_gap_draw_lsb): the sample's transistor max |INL| minus the model's "
    "max |INL| for that same draw, its resistors read back from the same run.",
]


def read_figures(path):
    """`name = number` lines of a command bench's log as {name: float}."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    out = {}
    with open(path, errors="replace") as fh:
        for line in fh:
            m = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError as exc:
                    raise DatasheetError(f"{path}: {line.strip()!r}") from exc
    return out


def model_samples(build):
    """[(sample, {figure: value})] of the model bench's runs at tt, in sample order. The
    same-draw gap (MODEL_DRAW) is printed by every run or by none."""
    top = os.path.join(build, "stil", "spec", "model")
    if not os.path.isdir(top):
        raise DatasheetError(f"{top}: missing run folder")
    runs = []
    for d in os.listdir(top):
        m = re.fullmatch(r"tt_sample_(\d+)", d)
        if m:
            figs = read_figures(os.path.join(top, d, "command.log"))
            missing = [k for k, _ in MODEL_COLUMNS if k not in figs]
            if missing:
                raise DatasheetError(f"model {d}: no {', '.join(missing)}")
            runs.append((int(m.group(1)), figs))
    if not runs:
        raise DatasheetError("model: no sample at tt")
    for key in [MODEL_DRAW] + [k for k, _ in MODEL_EXPECT]:
        have = [k for k, figs in runs if key in figs]
        if have and len(have) != len(runs):
            lack = sorted(k for k, figs in runs if key not in figs)
            raise DatasheetError(f"model: {key} in some samples, not in sample(s) "
                                 f"{', '.join(map(str, lack))}")
    return sorted(runs)


def model_columns(runs):
    """MODEL_COLUMNS, with the same-draw gap after inl_gap_lsb and both gaps named apart
    where the runs print it."""
    if not runs or MODEL_DRAW not in runs[0][1]:
        return list(MODEL_COLUMNS)
    out = []
    for key, label in MODEL_COLUMNS:
        if key == "inl_gap_lsb":
            out += [(key, MODEL_GAP_LABELS[key]), (MODEL_DRAW, MODEL_GAP_LABELS[MODEL_DRAW])]
        elif key == "inl_narrow_model_lsb":
            out.append((key, "model max \\|INL\\|, same draw (LSB)"))
            out += [(k, lb) for k, lb in MODEL_EXPECT if k in runs[0][1]]
        else:
            out.append((key, label))
    return out


def model_table(runs):
    cols = model_columns(runs)
    head = "| sample | " + " | ".join(label for _, label in cols) + " |"
    lines = [head, "|" + "---|" * (len(cols) + 1)]
    for k, figs in runs:
        lines.append(f"| {k} | " + " | ".join(fmt(figs[key]) for key, _ in cols) + " |")
    if runs and MODEL_DRAW in runs[0][1]:
        lines += [""] + MODEL_GAP_TEXT
    if runs and all(k in runs[0][1] for k, _ in MODEL_EXPECT):
        sim = [figs["inl_narrow_sim_lsb"] for _, figs in runs]
        exp = [figs["inl_narrow_mc_mean_lsb"] for _, figs in runs]
        rank = [figs["inl_narrow_sim_rank_pct"] for _, figs in runs]
        lines.append(f"- over the {len(runs)} samples: transistors' max |INL| {fmt(sum(sim) / len(sim))} "
                     f"LSB on average, the model's expected {fmt(sum(exp) / len(exp))} LSB; the "
                     f"transistors' rank among the model's draws {fmt(sum(rank) / len(rank))} % on "
                     "average (50 % if the two distributions agree).")
    return "\n".join(lines)


# ---------------------------------------------------------------- the benches' own figures

def corner_runs(build, bench, corner, config="stil"):
    """[(where, folder)] of a bench's runs at one corner, in signoff's naming: the folder
    CORNER is a run without mismatch ('tt'), CORNER_sample_K mismatch sample K ('tt sample 3').
    No run at that corner stops the script."""
    top = os.path.join(build, config, "spec", bench)
    if not os.path.isdir(top):
        raise DatasheetError(f"{top}: missing run folder")
    runs = []
    for d in os.listdir(top):
        if d == corner:
            runs.append((0, corner, os.path.join(top, d)))
        m = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", d)
        if m:
            runs.append((int(m.group(1)), f"{corner} sample {m.group(1)}", os.path.join(top, d)))
    if not runs:
        raise DatasheetError(f"{top}: no run at {corner}")
    return [(where, folder) for _, where, folder in sorted(runs)]


def runs_text(wheres):
    """'10 mismatch samples', 'one run, no mismatch', or both, from corner_of()'s places."""
    samples = sum(1 for w in wheres if corner_of(w)[1] is not None)
    nominal = len(wheres) - samples
    parts = []
    if nominal:
        parts.append("one run without mismatch" if nominal == 1 else f"{nominal} runs without mismatch")
    if samples:
        parts.append(f"{samples} mismatch sample" + ("s" if samples > 1 else ""))
    return " and ".join(parts)


def bench_figures(build, bench, corner, names, config="stil"):
    """[(where, {name: value})] of a deck bench's runs at one corner, from the post script's
    figures in each run folder's post.log; a figure that a run did not print stops the script."""
    out = []
    for where, folder in corner_runs(build, bench, corner, config):
        figs = read_figures(os.path.join(folder, "post.log"))
        missing = [n for n in names if n not in figs]
        if missing:
            raise DatasheetError(f"{folder}/post.log: no {', '.join(missing)}")
        out.append((where, {n: figs[n] for n in names}))
    return out


def bench_corners(rows, bench):
    """The corners at which the rows on a bench judge it (CORNERS for a row that names none);
    CORNERS where no row names the bench."""
    seen = []
    for r in rows:
        row = r["row"] if "row" in r else r
        if row["figure"].split(".", 1)[0] == bench:
            for c in row.get("corners", CORNERS):
                if c not in seen:
                    seen.append(c)
    if not seen:
        return list(CORNERS)
    return [c for c in CORNERS if c in seen] + [c for c in seen if c not in CORNERS]


# ---------------------------------------------------------------- the range ends

# Nominal levels: OUT = bottom + code x LSB, both ranges across the ladder's 256 fine steps
# (cells/stil.spice; docs/blocks/ladder.md), so V(code 255) is one LSB below the range's top:
# LSB 0.35 V / 256 = 1.367 mV wide, 0.2 V / 256 = 0.781 mV narrow (the specification's 1.37
# and 0.78 mV), V(255) 448.63 and 399.22 mV.
LADDER_STEPS = 256
RANGE_V = {"wide": (0.100, 0.450), "narrow": (0.200, 0.400)}     # bottom, top (V)
END_CODES = (0, 255)
# (range, follower mode, bench): lin runs both ranges in fast mode with mismatch, the
# low-power staircase one bench a range without; each prints v0_<range>_mv and v255_<range>_mv
END_SOURCES = (("wide", "fast", "lin"), ("wide", "low power", "lin_lp_wide"),
               ("narrow", "fast", "lin"), ("narrow", "low power", "lin_lp_narrow"))


def lsb_mv(rng):
    bottom, top = RANGE_V[rng]
    return (top - bottom) / LADDER_STEPS * 1e3


def nominal_mv(rng, code):
    bottom, top = RANGE_V[rng]
    return (bottom + code * (top - bottom) / LADDER_STEPS) * 1e3


def end_figure(rng, code):
    return f"v{code}_{rng}_mv"


def end_cell(rng, code, values):
    """One cell of the range-ends table from [(where, V in mV)], one value a run: min and max
    over the runs, where each was taken, and each against nominal in mV and in LSB."""
    if not values:
        raise DatasheetError(f"V(code {code}) {rng}: no value")
    for where, v in values:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise DatasheetError(f"V(code {code}) {rng} at {where}: value {v!r}")
    lo = min(values, key=lambda wv: wv[1])
    hi = max(values, key=lambda wv: wv[1])
    nom, lsb = nominal_mv(rng, code), lsb_mv(rng)
    return {"range": rng, "code": code, "nominal_mv": nom, "lsb_mv": lsb, "n": len(values),
            "runs": runs_text([w for w, _ in values]),
            "min_mv": lo[1], "min_at": lo[0], "max_mv": hi[1], "max_at": hi[0],
            "err_min_mv": lo[1] - nom, "err_max_mv": hi[1] - nom,
            "err_min_lsb": (lo[1] - nom) / lsb, "err_max_lsb": (hi[1] - nom) / lsb}


def range_ends(build, corners_of):
    """The range-ends table's cells: for each range, follower mode, corner and end code, the
    end's values over the bench's runs at that corner. corners_of(bench) names the corners
    that must be there; a missing run folder, post.log or figure stops the script."""
    cells = []
    for rng, mode, bench in END_SOURCES:
        names = [end_figure(rng, c) for c in END_CODES]
        for corner in corners_of(bench):
            runs = bench_figures(build, bench, corner, names)
            for code in END_CODES:
                cell = end_cell(rng, code, [(w, figs[end_figure(rng, code)]) for w, figs in runs])
                cells.append(dict(cell, mode=mode, bench=bench, corner=corner))
    return cells


def signed(x, digits):
    """x with its sign, '0.00' where it rounds to zero."""
    t = f"{x:+.{digits}f}"
    return t[1:] if float(t) == 0 else t


def ends_table(cells):
    head = ("| range | code | nominal (mV) | mode | corner | runs | min (mV) | max (mV) | "
            "min - nominal (mV) | max - nominal (mV) | min - nominal (LSB) | max - nominal (LSB) |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    order = {rng: i for i, rng in enumerate(RANGE_V)}
    for c in sorted(cells, key=lambda c: (order[c["range"]], c["code"])):
        lines.append(f"| {c['range']} | {c['code']} | {c['nominal_mv']:.2f} | {c['mode']} | "
                     f"{c['corner']} | {c['runs']} | {c['min_mv']:.2f} | {c['max_mv']:.2f} | "
                     f"{signed(c['err_min_mv'], 2)} | {signed(c['err_max_mv'], 2)} | "
                     f"{signed(c['err_min_lsb'], 2)} | {signed(c['err_max_lsb'], 2)} |")
    return "\n".join(lines)


def ends_worst(cells):
    """{range: (the cell whose end lies furthest from nominal, its error in LSB)}."""
    out = {}
    for c in cells:
        for key in ("err_min_lsb", "err_max_lsb"):
            if c["range"] not in out or abs(c[key]) > abs(out[c["range"]][1]):
                out[c["range"]] = (c, c[key])
    return out


def ends_sources(cells):
    """'lin, fast: 10 mismatch samples at each corner; ...', from the cells' own runs."""
    out = []
    for bench in dict.fromkeys(c["bench"] for c in cells):
        mine = [c for c in cells if c["bench"] == bench]
        per_corner = {c["corner"]: c["runs"] for c in mine}
        if len(set(per_corner.values())) == 1:
            runs = f"{mine[0]['runs']} at each corner"
        else:
            runs = ", ".join(f"{r} at {corner}" for corner, r in per_corner.items())
        out.append(f"{bench}, {mine[0]['mode']}: {runs}")
    return "; ".join(out)


def ends_text(cells):
    worst = ends_worst(cells)
    worst_txt = "; ".join(
        f"{rng} {signed(e, 2)} LSB ({signed(e * c['lsb_mv'], 2)} mV, V(code {c['code']}), "
        f"{c['mode']}, {c['max_at'] if e == c['err_max_lsb'] else c['min_at']})"
        for rng, (c, e) in worst.items())
    steps = ", ".join(f"{(RANGE_V[r][1] - RANGE_V[r][0]):g} V / {LADDER_STEPS} = {lsb_mv(r):.3f} mV {r}"
                      for r in RANGE_V)
    lines = [
        "V(code 0) and V(code 255) of each range, at each corner and in each follower mode, on",
        "transistors with the extracted ladder, VREF 0.6 V from the bench through 10 ohm. These",
        "are absolute levels, OUT against VSS: they are not endpoint-corrected, and hold what",
        "endpoint correction takes out of INL and DNL (the reference switches' drop, the",
        "follower's offset and gain error, the ladder's mismatch at its end taps).",
        f"Nominal: OUT = bottom + code x LSB over the ladder's {LADDER_STEPS} fine steps, LSB {steps};",
        "an error in LSB is in that range's LSB. Each cell's min and max are over the runs in its",
        f"'runs' column ({ends_sources(cells)}).",
        "",
        ends_table(cells),
        "",
        "Furthest from nominal: " + worst_txt + ".",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- wake in both modes

# Wake from power-down, narrow range, from the DC start and after sleeps, both benches
# through benches/post/wake.py: fast mode (wake, the locked row wake_fast) and low power
# (wake_lp), which a run may not have; without its run folder the datasheet says so.
WAKE_BENCHES = (("wake", "fast"), ("wake_lp", "low power"))
WAKE_CASES = {"dc": "DC start", "sleep1": "after 1 ns", "sleep20": "after 20 ns",
              "sleep500": "after 500 ns"}


def wake_codes():
    import wake as wpost
    return wpost.CODES


def wake_cases():
    import wake as wpost
    return wpost.CASES


def wake_names():
    return ["t_wake_ns"] + [f"t_wake_{k}_ns" for k in wake_cases()] + ["v_peak_mv"]


def has_bench(build, bench, config="stil"):
    return os.path.isdir(os.path.join(build, config, "spec", bench))


def wake_runs(build, corners_of):
    """[(bench, mode, [(corner, where, {figure: value})] or None)]: None for a low-power wake
    that the run does not have. The fast-mode wake must be there."""
    out = []
    for bench, mode in WAKE_BENCHES:
        if bench != "wake" and not has_bench(build, bench):
            out.append((bench, mode, None))
            continue
        runs = []
        for corner in corners_of(bench):
            runs += [(corner, w, figs) for w, figs in bench_figures(build, bench, corner, wake_names())]
        out.append((bench, mode, runs))
    return out


def wake_text(wakes):
    codes, cases = wake_codes(), wake_cases()
    head = ("| mode | bench | run | worst (ns) | " +
            " | ".join(f"{WAKE_CASES[k]} (ns)" for k in cases) + " | OUT's highest after EN (mV) |")
    lines = ["Wake: the EN edge to OUT within 0.5 narrow LSB of the held code, narrow range,",
             "codes " + " and ".join(map(str, codes)) + " strobed before each sleep, from the DC",
             "start in power-down and after sleeps of 1, 20 and 500 ns (benches/post/wake.py),",
             "the worst code of each; transistors with the extracted ladder. The locked row",
             "wake_fast judges fast mode.",
             "", head, "|" + "---|" * (head.count("|") - 1)]
    absent = []
    for bench, mode, runs in wakes:
        if runs is None:
            absent.append((bench, mode))
            continue
        for corner, where, figs in runs:
            lines.append(f"| {mode} | {bench} | {where} | {fmt(figs['t_wake_ns'])} | " +
                         " | ".join(fmt(figs[f't_wake_{k}_ns']) for k in cases) +
                         f" | {fmt(figs['v_peak_mv'])} |")
    lines += ["", "In low power OUT moves to the low-power level 0.5-1.5 us after EN. With mismatch that",
              "move can exceed 0.5 LSB, and a low-power wake to its final level then fails 400 ns, as",
              "it does at tt in some mismatch samples."]
    for bench, mode in absent:
        adj = mode.replace(" ", "-")
        lines += ["", f"The {adj} wake was not run: this run has no {bench} run folder, so no "
                  f"{adj} wake figure is given here."]
    return "\n".join(lines)


# ---------------------------------------------------------------- curves

def run_folder(build, bench, corner, config="stil"):
    path = os.path.join(build, config, "spec", bench, corner)
    if not os.path.isdir(path):
        raise DatasheetError(f"{path}: missing run folder")
    return path


def plot_inl(plt, build, out, run):
    """INL and DNL against code, both ranges, fast mode (lin: the tt samples) and low power
    (lin_lp_wide and lin_lp_narrow at tt)."""
    import numpy as np
    from common import load
    import lin as linpost
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    samples = sorted(d for d in os.listdir(os.path.join(build, "stil", "spec", "lin"))
                     if d.startswith("tt_sample_"))
    if not samples:
        raise DatasheetError("lin: no tt samples")
    traces = [(run_folder(build, "lin", s), "fast", s, linpost.RANGES) for s in samples]
    traces += [(run_folder(build, f"lin_lp_{rng}", "tt"), "lp", "tt", (rng,)) for rng in linpost.RANGES]
    codes = np.arange(256)
    for folder, mode, label, ranges in traces:
        d = load(os.path.join(folder, "lin.dat"), ["time", "v(code)", "v(mode)", "v(out)"])
        per_mode, _ = linpost.sweeps(d, mode, ranges)
        for m, vout in per_mode.items():
            rng = linpost.MODES[m][0]
            col = 0 if rng == "wide" else 1
            inl, dnl, _ = linpost.linearity(vout)
            style = dict(color="k", lw=1.2, label="low power, no mismatch") if mode == "lp" else \
                dict(color="tab:blue", lw=0.5, alpha=0.6)
            if mode == "fast" and label == samples[0]:
                style["label"] = f"fast, {len(samples)} mismatch samples"
            axes[0][col].plot(codes, inl, **style)
            axes[1][col].plot(codes[1:], dnl, **style)
    for col, rng in enumerate(("wide 0.1-0.45 V", "narrow 0.2-0.4 V")):
        axes[0][col].set_title(f"{rng}", fontsize=9)
        axes[0][col].set_ylabel("INL (LSB)")
        axes[1][col].set_ylabel("DNL (LSB)")
        axes[1][col].set_xlabel("code")
        for r in (0, 1):
            axes[r][col].grid(alpha=0.3)
    axes[0][0].legend(fontsize=7)
    fig.suptitle(f"INL and DNL at tt, endpoint-corrected (lin, lin_lp_wide, lin_lp_narrow)\n{run}",
                 fontsize=8)
    return save(plt, fig, out)


def plot_steps(plt, build, out, run):
    """The full-scale step in both modes and a one-LSB step across a coarse boundary (tt)."""
    import numpy as np
    from common import load
    fig, axes = plt.subplots(1, 2, figsize=(8, 3))
    for bench, label in (("step_fast", "fast"), ("step_lp", "low power")):
        d = load(os.path.join(run_folder(build, bench, "tt"), "step.dat"), ["time", "v(out)", "v(d7_s)"])
        axes[0].plot(d["time"] * 1e9, d["v(out)"] * 1e3, lw=0.8, label=label)
    axes[0].set_xlabel("time (ns)")
    axes[0].set_ylabel("OUT (mV)")
    axes[0].set_title("full-scale step, narrow range, 0 -> 255 -> 0", fontsize=9)
    axes[0].legend(fontsize=7)
    axes[0].grid(alpha=0.3)
    import boundary as bpost
    for bench, mode, color in (("boundary", "fast", "tab:blue"), ("boundary_lp", "lp", "tab:green")):
        path = os.path.join(run_folder(build, bench, "tt"), "boundary.dat")
        d = load(path, ["time", "v(out)"])
        t, v = d["time"], d["v(out)"]
        found = bpost.steps(path, mode)
        for k, st in enumerate(found):
            w = (t >= st["t_edge"] - 10e-9) & (t <= st["t_edge"] + 80e-9)
            sign = 1.0 if st["v_after"] >= st["v_before"] else -1.0
            label = (("fast" if mode == "fast" else "low power") + f", {len(found)} steps"
                     if k == 0 else None)
            axes[1].plot((t[w] - st["t_edge"]) * 1e9, sign * (v[w] - st["v_before"]) / bpost.LSB,
                         color=color, lw=0.7, label=label)
    axes[1].set_xlabel("ns from the step's first edge")
    axes[1].set_ylabel("OUT from the old level, step up (LSB)")
    axes[1].set_title("one-LSB steps 15/16 127/128 239/240 7/8, range wide 146 / narrow 128"
                      "\n(10 of 14 skewed 1 ns, strobed)", fontsize=8)
    axes[1].legend(fontsize=6)
    axes[1].grid(alpha=0.3)
    fig.suptitle(f"steps at tt (step_fast, step_lp, boundary, boundary_lp)\n{run}", fontsize=8)
    return save(plt, fig, out)


def plot_wake(plt, build, out, run):
    """Wake from the DC start and the three sleeps at each code, narrow range (tt): fast mode
    (wake) and, where the run has it, low power (wake_lp)."""
    from common import load
    benches = [(b, m) for b, m in WAKE_BENCHES if b == "wake" or has_bench(build, b)]
    fig, axes = plt.subplots(1, len(benches), figsize=(6 * len(benches), 3), squeeze=False)
    for ax, (bench, mode) in zip(axes[0], benches):
        folder = run_folder(build, bench, "tt")
        for code in wake_codes():
            d = load(os.path.join(folder, f"wake_{code}.dat"), ["time", "v(out)", "v(en_s)"])
            ax.plot(d["time"] * 1e9, d["v(out)"] * 1e3, lw=0.8, label=f"code {code}")
        ax.plot(d["time"] * 1e9, d["v(en_s)"] / max(d["v(en_s)"]) * 50, "k:", lw=0.8, label="EN (scaled)")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("OUT (mV)")
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        ax.set_title(f"{mode} ({bench})", fontsize=9)
    names = ", ".join(b for b, _ in benches)
    lp = "" if len(benches) == len(WAKE_BENCHES) else "; low-power wake not run"
    fig.suptitle(f"wake from power-down at tt ({names}{lp})\n{run}", fontsize=8)
    return save(plt, fig, out)


def plot_loop(plt, build, out, run):
    """Loop gain and phase of the follower, both modes, inputs 0.1 and 0.45 V (pm at tt)."""
    import numpy as np
    from common import load
    import pm as pmpost
    cols = ["frequency"]
    for tag in pmpost.TAGS:
        cols += [f"{v}{tag}_{p}" for v in ("vx1", "vy1", "ix2") for p in ("re", "im")]
    d = load(os.path.join(run_folder(build, "pm", "tt"), "pm.dat"), cols)
    f = d["frequency"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    names = {"f01": "fast, 0.1 V", "f45": "fast, 0.45 V", "l01": "low power, 0.1 V",
             "l45": "low power, 0.45 V"}
    for tag in pmpost.TAGS:
        z = {v: d[f"{v}{tag}_re"] + 1j * d[f"{v}{tag}_im"] for v in ("vx1", "vy1", "ix2")}
        t = pmpost.loop_gain(z["vx1"], z["vy1"], z["ix2"])
        ph = np.degrees(np.unwrap(np.angle(t)))
        a1.semilogx(f, 20 * np.log10(np.abs(t)), lw=0.8, label=names[tag])
        a2.semilogx(f, ph, lw=0.8)
    a1.axhline(0, color="k", lw=0.5)
    a2.axhline(-180, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("phase of T (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.legend(fontsize=7)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    a1.set_title(f"follower loop gain into 200 fF at tt (pm)\n{run}", fontsize=8)
    return save(plt, fig, out)


def plot_current(plt, build, out, run):
    """Supply current by mode: fast and low power at tt (idd), power-down at ff_hot (ipd)."""
    values = read_values(os.path.join(build, "stil", "spec", "values.csv"))
    bars = []
    for row, label in (("idd_fast", "fast, tt"), ("idd_lp", "low power, tt"),
                       ("ipd", "power-down, ff_hot")):
        if row not in values:
            raise DatasheetError(f"values.csv: no row {row}")
        bars.append((label, max(v for _, v, _, _ in values[row])))
    fig, ax = plt.subplots(figsize=(5, 2.6))
    ax.bar([b[0] for b in bars], [b[1] for b in bars], color=["tab:blue", "tab:green", "tab:gray"])
    ax.set_yscale("log")
    ax.set_ylabel("current (uA)")
    for i, (_, v) in enumerate(bars):
        ax.text(i, v, f"{v:.3g} uA", ha="center", va="bottom", fontsize=7)
    ax.set_title(f"current by mode (idd: follower and bias; ipd: whole DAC)\n{run}", fontsize=7)
    return save(plt, fig, out)


def plot_noise(plt, build, out, run):
    """Output noise density at tt, both modes: the .noise runs of the model bench (its first
    run folder at tt), the follower with the ladder's and the gates' source resistance."""
    import numpy as np
    sys.path.insert(0, ROOT)
    from model.bench import read_noise
    fig, ax = plt.subplots(figsize=(6, 3))
    top = os.path.join(build, "stil", "spec", "model")
    if not os.path.isdir(top):
        raise DatasheetError(f"{top}: missing run folder")
    runs = sorted(d for d in os.listdir(top) if d == "tt" or d.startswith("tt_sample_"))
    if not runs:
        raise DatasheetError("model: no run folder at tt")
    folder = run_folder(build, "model", runs[0])
    dens, _ = read_noise(folder)
    for mode, label in (("fast", "fast"), ("lp", "low power")):
        f, _, _, total = dens[mode]
        ax.loglog(f, np.sqrt(total) * 1e9, lw=0.8, label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.set_title(f"output noise density at tt (model bench's .noise, {runs[0]})\n{run}", fontsize=7)
    return save(plt, fig, out)


def save(plt, fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out


PLOTS = [("inl_dnl.png", plot_inl, "INL and DNL against code, both ranges"),
         ("steps.png", plot_steps, "full-scale step and coarse-boundary steps"),
         ("wake.png", plot_wake, "wake from power-down"),
         ("loop.png", plot_loop, "loop gain and phase, both modes"),
         ("noise.png", plot_noise, "output noise density"),
         ("current.png", plot_current, "current by mode")]


def make_plots(build, folder, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(folder, exist_ok=True)
    return [fn(plt, build, os.path.join(folder, name), run) for name, fn, _ in PLOTS]


# ---------------------------------------------------------------- the document

def ports(spice):
    """The ports of .subckt stil, its continuation lines included."""
    with open(spice) as fh:
        lines = fh.read().splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt stil "):
            words = line.split()[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    raise DatasheetError(f"{spice}: no .subckt stil")


PIN_ROLE = {
    "VDD": "supply, 1.14-1.26 V",
    "VSS": "ground",
    "VREF": "ladder reference, 0.6 V (the bench feeds it through 10 ohm)",
    "IBIAS": "bias current input, 5 uA sunk by the chip's mirror (0.5 pF line in the benches)",
    "EN": "enable; 0 is power-down (weak pull-down inside). Every wake starts in fast mode "
          "and, with FAST at 0, moves to low power about 0.5-1.5 us later",
    "FAST": "follower mode: 1 fast, 0 low power. A change ramps the first stage's currents "
            "over 1-2.5 us. Without mismatch OUT holds its level (rows mode_glitch, "
            "mode_settle). With mismatch the two modes' offsets differ, and OUT can move by "
            "more than 1 LSB at a change",
    "RNG": "range: 1 narrow 0.2-0.4 V, 0 wide 0.1-0.45 V; latched with the code, with D's "
           "timing against STB",
    "STB": "code strobe: 1 the code latch passes D7..D0 and RNG, 0 it holds them, through "
           "power-down as well. After power-up the latch is unknown until EN is 1 and one "
           "STB pulse loads the first code",
    "OUT": "threshold output, drives the slicer input (200 fF)",
}
CODE_BITS = 8


def d_timing():
    """The code's timing against STB (design review E2), from the boundary benches'
    generator, which exercises it: (skew, setup, hold) in ns."""
    import gen_boundary
    return gen_boundary.SKEW * 1e9, gen_boundary.T_SETUP * 1e9, gen_boundary.T_HOLD * 1e9


def pin_table(spice):
    """The pins of cells/stil.spice's .subckt stil in its order, each with its role: a port
    without a role, a role without a port, or a code bus that is not D7..D0 stops the script."""
    names = ports(spice)
    codes = [p for p in names if re.fullmatch(r"D\d+", p)]
    want = [f"D{k}" for k in range(CODE_BITS - 1, -1, -1)]
    if codes != want:
        raise DatasheetError(f"{spice}: code pins {' '.join(codes) or '(none)'}, not {' '.join(want)}")
    others = [p for p in names if p not in codes]
    lost = [p for p in others if p not in PIN_ROLE]
    if lost:
        raise DatasheetError(f"pin(s) {', '.join(lost)} of {spice} have no role in tools/gen_datasheet.py")
    stale = [p for p in PIN_ROLE if p not in others]
    if stale:
        raise DatasheetError(f"tools/gen_datasheet.py gives a role to {', '.join(stale)}, "
                             f"not a pin of {spice}")
    if len(set(names)) != len(names):
        raise DatasheetError(f"{spice}: a pin named twice")
    lines = ["| pin | role |", "|---|---|"]
    for p in names:
        if p == codes[0]:
            skew, setup, hold = d_timing()
            lines.append(f"| {codes[0]}..{codes[-1]} | code, {codes[0]} the MSB, through the code "
                         "latch: it may change at any time while STB is 0, its bits in "
                         f"any order and with any skew (benched: {skew:g} ns, either bit group "
                         f"first); settled {setup:g} ns before STB rises, held {hold:g} ns after it "
                         "falls. With STB held at 1 the latch is transparent and D's bits must "
                         "switch together |")
        elif p not in codes:
            lines.append(f"| {p} | {PIN_ROLE[p]} |")
    return "\n".join(lines)


def document(rows, pending, run, verdicts, plots, model_runs, ends, wakes, docs=None):
    unmet = [r for r in rows if r["status"].startswith("not")]
    out = [
        "# STIL datasheet",
        "",
        f"Generated by tools/gen_datasheet.py from the {run}; do not edit by hand. Every figure",
        "below is that run's; its view says whether it comes from the model, the schematic or",
        "the extracted layout.",
        "",
        "## What STIL is",
        "",
        "An 8-bit slicer-threshold DAC for a PAM4 optical receiver on IHP SG13G2, without trim:",
        "an intermeshed ladder of kit rppd resistors (16 coarse resistors in parallel with 256",
        "fine ones, tied at every sixteenth tap), fed from VREF through switches that open it in",
        "power-down; a two-level transmission-gate decoder; a two-stage Miller follower with a",
        "fast and a low-power mode driving the 200 fF slicer input; a bias mirror with a",
        "power-down clamp, and a wake boost that runs both at fast-mode currents for a few tens",
        "of ns after EN rises; and the select logic in kit standard cells, with a code latch on",
        "the strobe STB and coarse selects that break before make, held open for about 25 ns",
        "after a change into the wide range by an RC delay (stil_blank). All devices sg13_lv;",
        "VDD 1.14-1.26 V; -20 to 85 C.",
        "",
        "| mode | EN | FAST | RNG | output |",
        "|---|---|---|---|---|",
        "| power-down | 0 | x | x | follower off, ladder open, OUT pulled low |",
        f"| fast, wide | 1 | 1 | 0 | 0.1-0.45 V, LSB {lsb_mv('wide'):.2f} mV |",
        f"| fast, narrow | 1 | 1 | 1 | 0.2-0.4 V, LSB {lsb_mv('narrow'):.2f} mV |",
        "| low power, wide / narrow | 1 | 0 | 0 / 1 | as above, slower settling; wake below |",
        "",
        pin_table(os.path.join(ROOT, "cells", "stil.spice")),
        "",
        "## Figures",
        "",
        "Min, typical and max over the corners (tt 1.20 V 27 C; ss_cold 1.14 V -20 C; ff_hot",
        "1.26 V 85 C) and mismatch samples where the row has them; typical is tt's value, or the",
        "mean of tt's samples. 'transistors, extracted ladder' is the whole DAC with the drawn",
        "ladder extracted (capacitance only) and every other block as its schematic, the select",
        "logic as its synthesised kit cells; 'transistors without the select logic' is the same",
        "with the logic's outputs from sources at the rails through 1 kohm, where they hold still.",
        "",
        ENDPOINT_TEXT,
        "",
        "Verdicts of that run: " + "; ".join(f"signoff/{c}.toml {v}" for c, v in verdicts.items()) + ".",
        "",
        markdown_table(rows),
        "",
        "## Range ends",
        "",
        ends_text(ends),
        "",
        "## Wake from power-down",
        "",
        wake_text(wakes),
        "",
        "## The model against the transistors",
        "",
        "Each of the model bench's runs at tt (one mismatch sample each): the whole DAC's",
        "narrow staircase in fast mode on transistors with the extracted ladder, and the Python",
        "model (model/) of that same draw, its resistors read from the same run; the model's",
        "own Monte Carlo (fixed seed) from the sigma of Rc and Rf of that run's block",
        "simulations; the output noise from the model with the follower's and the source's",
        ".noise densities (docs/blocks/model.md).",
        "",
        model_table(model_runs),
        "",
        "## Not met",
        "",
    ]
    if unmet:
        for r in unmet:
            out.append(f"- {r['row']['name']}: {r['status']}")
    else:
        out.append("- Every row of that run was met.")
    out += ["", "signoff/pending, as committed when this was generated (what is not met or not built):", ""]
    out += [f"- `{k}`: {reason}" for k, reason in pending] or ["- (empty)"]
    out += ["", "## Curves", ""]
    for path, (_, _, caption) in zip(plots, PLOTS):
        rel = os.path.relpath(path, docs or os.path.join(ROOT, "docs"))
        out.append(f"![{caption}]({rel})")
        out.append("")
    out += ["The ladder's layout (cells/stil_ladder_gds.py, rendered by tools/render_gds.py):", "",
            "![ladder layout](stil_ladder.png)", ""]
    return "\n".join(out)


README_BEGIN = "<!-- results: generated by tools/gen_datasheet.py -->"
README_END = "<!-- end of results -->"


def readme_block(rows, run):
    return "\n".join([README_BEGIN,
                      f"Figures from the {run}, as in docs/datasheet.md (generated from the same",
                      "run by tools/gen_datasheet.py). Limits are the specification's; min and max",
                      "over the corners and mismatch samples, typ the value at tt or the mean of",
                      "tt's samples. INL and DNL are endpoint-corrected (offset and gain removed);",
                      "the absolute error of the range ends is in docs/datasheet.md, 'Range ends'.",
                      "The inl_ and dnl_ rows are fast mode with mismatch. Low power's INL and DNL (rows",
                      "*_other), wake_lp and mode_glitch are run without mismatch. With mismatch low",
                      "power's INL can exceed fast mode's, the low-power wake to its final level can",
                      "exceed 400 ns, and OUT can move by more than 1 LSB at a change of FAST",
                      "(docs/datasheet.md).", "",
                      markdown_table(rows, short=True), README_END])


def replace_block(text, block):
    i, j = text.find(README_BEGIN), text.find(README_END)
    if i < 0 or j < i:
        raise DatasheetError("README.md: no results markers")
    return text[:i] + block + text[j + len(README_END):]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write docs/datasheet.md, its curves and the README's"
                                 " results table from one signoff run; nothing is typed in, and"
                                 " a missing input stops the script.")
    ap.add_argument("--run", required=True, help="the run's name, printed in every table and plot")
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                    help="the run's folders, one a configuration (default build/signoff)")
    ap.add_argument("--no-plots", action="store_true", help="the README's table alone")
    ap.add_argument("--docs", default=os.path.join(ROOT, "docs"),
                    help="folder for datasheet.md and datasheet/*.png (default docs/)")
    ap.add_argument("--readme", default=os.path.join(ROOT, "README.md"),
                    help="the README whose results block is replaced (default README.md)")
    args = ap.parse_args(argv)
    try:
        configs = sorted(os.path.join(ROOT, "signoff", f) for f in os.listdir(os.path.join(ROOT, "signoff"))
                         if f.endswith(".toml") and not f.endswith(".limits.toml"))
        pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
        rows = table_rows(configs, args.build, pending)
        verdicts = {}
        for r in rows:
            verdicts[r["config"]] = r["verdict"]
        model_runs = model_samples(args.build)
        ends = range_ends(args.build, lambda bench: bench_corners(rows, bench))
        wakes = wake_runs(args.build, lambda bench: bench_corners(rows, bench))
        if not args.no_plots:
            plots = make_plots(args.build, os.path.join(args.docs, "datasheet"), args.run)
            text = document(rows, pending, args.run, verdicts, plots, model_runs, ends, wakes,
                            docs=args.docs)
            with open(os.path.join(args.docs, "datasheet.md"), "w") as fh:
                fh.write(text)
        readme = args.readme
        with open(readme) as fh:
            text = fh.read()
        with open(readme, "w") as fh:
            fh.write(replace_block(text, readme_block(rows, args.run)))
    except DatasheetError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

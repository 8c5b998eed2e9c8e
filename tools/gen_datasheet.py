#!/usr/bin/env python3
"""Write docs/datasheet.md, its curves (docs/datasheet/*.png) and the README's results table.

    python3 tools/gen_datasheet.py --run "TEXT" [--build build/signoff] [--plots-only|--no-plots]

Everything comes from one run of `signoff run` on every configuration in signoff/, read from
its folders under --build (default build/signoff): for each configuration NAME, NAME/spec/
values.csv (every figure that a row judges, with where it was taken), NAME/report.json (each
row's status) and the run folders NAME/spec/BENCH/CORNER[_sample_K]/ that the benches wrote.
The rows themselves (about, limit, unit, corners) are read from the configurations and the
limits files that they include; what is not met or not built is read from signoff/pending.
--run names that run in every table and plot (for instance "CI run of commit 77ead7f,
2026-12-25"). Nothing is typed in: a row with no value says so, and a configuration, report,
value file or run folder that is missing stops the script (exit 1) rather than leave a gap.

Which view a figure comes from follows from its bench (VIEW below): the whole-DAC benches
simulate the extracted ladder with every other block as its schematic and the select logic
as its synthesised kit cells; pm and idd simulate the follower and bias alone (schematic);
`model` prints the Python model's figures beside the transistors'; `logic` is Icarus; `flow`
is the kit's stock OpenROAD flow; the ladder configuration judges the extracted ladder alone.
A bench that is not in VIEW stops the script, so a new bench gets its view named here first.
"""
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

CORNERS = ("tt", "ss_cold", "ff_hot")

# bench -> the view its figures come from
VIEW = {
    "lin": "transistors, extracted ladder",
    "lin_lp_wide": "transistors, extracted ladder",
    "lin_lp_narrow": "transistors, extracted ladder",
    "func": "transistors, extracted ladder",
    "wake": "transistors, extracted ladder",
    "step_fast": "transistors, extracted ladder",
    "step_lp": "transistors, extracted ladder",
    "ipd": "transistors, extracted ladder",
    "ipd_midrail": "transistors, extracted ladder",
    "boundary": "transistors, extracted ladder",
    "boundary_lp": "transistors, extracted ladder",
    "pm": "schematic (follower and bias)",
    "idd": "schematic (follower and bias)",
    "model": "model against transistors, extracted ladder",
    "logic": "Icarus (RTL and gate netlist)",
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
    """[(sample, {figure: value})] of the model bench's runs at tt, in sample order."""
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
    return sorted(runs)


def model_table(runs):
    head = "| sample | " + " | ".join(label for _, label in MODEL_COLUMNS) + " |"
    lines = [head, "|" + "---|" * (len(MODEL_COLUMNS) + 1)]
    for k, figs in runs:
        lines.append(f"| {k} | " + " | ".join(fmt(figs[key]) for key, _ in MODEL_COLUMNS) + " |")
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
        for k, st in enumerate(bpost.steps(path, mode)):
            w = (t >= st["t_edge"] - 10e-9) & (t <= st["t_edge"] + 80e-9)
            sign = 1.0 if st["to"] > st["from"] else -1.0
            label = ("fast" if mode == "fast" else "low power") + ", six steps" if k == 0 else None
            axes[1].plot((t[w] - st["t_edge"]) * 1e9, sign * (v[w] - st["v_before"]) / bpost.LSB,
                         color=color, lw=0.7, label=label)
    axes[1].set_xlabel("time from the code edge (ns)")
    axes[1].set_ylabel("OUT from the old code, step up (LSB)")
    axes[1].set_title("one-LSB steps at 15/16, 127/128, 239/240", fontsize=9)
    axes[1].legend(fontsize=6)
    axes[1].grid(alpha=0.3)
    fig.suptitle(f"steps at tt (step_fast, step_lp, boundary, boundary_lp)\n{run}", fontsize=8)
    return save(plt, fig, out)


def plot_wake(plt, build, out, run):
    """Wake from power-down at codes 0, 128, 255, narrow range, fast mode (tt)."""
    from common import load
    import wake as wpost
    fig, ax = plt.subplots(figsize=(6, 3))
    folder = run_folder(build, "wake", "tt")
    for code in wpost.CODES:
        d = load(os.path.join(folder, f"wake_{code}.dat"), ["time", "v(out)", "v(en_s)"])
        ax.plot(d["time"] * 1e9, d["v(out)"] * 1e3, lw=0.8, label=f"code {code}")
    ax.plot(d["time"] * 1e9, d["v(en_s)"] / max(d["v(en_s)"]) * 50, "k:", lw=0.8, label="EN (scaled)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("OUT (mV)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    ax.set_title(f"wake from power-down at tt (wake)\n{run}", fontsize=8)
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
    with open(spice) as fh:
        for line in fh:
            if line.lower().startswith(".subckt stil "):
                return line.split()[2:]
    raise DatasheetError(f"{spice}: no .subckt stil")


PIN_ROLE = {
    "VDD": "supply, 1.14-1.26 V",
    "VSS": "ground",
    "VREF": "ladder reference, 0.6 V (the bench feeds it through 10 ohm)",
    "IBIAS": "bias current input, 5 uA sunk by the chip's mirror (0.5 pF line in the benches)",
    "EN": "enable; 0 is power-down (weak pull-down inside)",
    "FAST": "follower mode: 1 fast, 0 low power",
    "RNG": "range: 1 narrow 0.2-0.4 V, 0 wide 0.1-0.45 V",
    "OUT": "threshold output, drives the slicer input (200 fF)",
}


def pin_table(spice):
    lines = ["| pin | role |", "|---|---|"]
    codes = [p for p in ports(spice) if re.fullmatch(r"D\d", p)]
    for p in ports(spice):
        if p in codes:
            continue
        if p not in PIN_ROLE:
            raise DatasheetError(f"pin {p} of cells/stil.spice has no role in tools/gen_datasheet.py")
        lines.append(f"| {p} | {PIN_ROLE[p]} |")
    if codes:
        lines.append(f"| {codes[0]}..{codes[-1]} | code, D7 the MSB; held while EN is 1 |")
    return "\n".join(lines)


def document(rows, pending, run, verdicts, plots, model_runs):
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
        "power-down clamp; and the select logic in kit standard cells, whose coarse selects break",
        "before make. All devices sg13_lv; VDD 1.14-1.26 V; -20 to 85 C.",
        "",
        "| mode | EN | FAST | RNG | output |",
        "|---|---|---|---|---|",
        "| power-down | 0 | x | x | follower off, ladder open, OUT pulled low |",
        "| fast, wide | 1 | 1 | 0 | 0.1-0.45 V, LSB 1.37 mV |",
        "| fast, narrow | 1 | 1 | 1 | 0.2-0.4 V, LSB 0.78 mV |",
        "| low power, wide / narrow | 1 | 0 | 0 / 1 | as above, slower settling |",
        "",
        pin_table(os.path.join(ROOT, "cells", "stil.spice")),
        "",
        "## Figures",
        "",
        "Min, typical and max over the corners (tt 1.20 V 27 C; ss_cold 1.14 V -20 C; ff_hot",
        "1.26 V 85 C) and mismatch samples where the row has them; typical is tt's value, or the",
        "mean of tt's samples. INL and DNL are endpoint-corrected. 'transistors, extracted",
        "ladder' is the whole DAC with the drawn ladder extracted (capacitance only) and every",
        "other block as its schematic, the select logic as its synthesised kit cells.",
        "",
        "Verdicts of that run: " + "; ".join(f"signoff/{c}.toml {v}" for c, v in verdicts.items()) + ".",
        "",
        markdown_table(rows),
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
        rel = os.path.relpath(path, os.path.join(ROOT, "docs"))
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
                      "tt's samples.", "",
                      markdown_table(rows, short=True), README_END])


def replace_block(text, block):
    i, j = text.find(README_BEGIN), text.find(README_END)
    if i < 0 or j < i:
        raise DatasheetError("README.md: no results markers")
    return text[:i] + block + text[j + len(README_END):]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="the run's name, printed in every table and plot")
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"))
    ap.add_argument("--no-plots", action="store_true")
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
        plots = [] if args.no_plots else make_plots(args.build, os.path.join(ROOT, "docs", "datasheet"), args.run)
        if not args.no_plots:
            with open(os.path.join(ROOT, "docs", "datasheet.md"), "w") as fh:
                fh.write(document(rows, pending, args.run, verdicts, plots, model_runs))
        readme = os.path.join(ROOT, "README.md")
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

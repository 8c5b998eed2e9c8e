# ============================================================================
# test_datasheet.py: the datasheet generator's reading and summary
# ============================================================================
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import gen_datasheet as g  # noqa: E402


def write_values(path, rows):
    with open(path, "w") as fh:
        fh.write("row,where,value,unit,netlist\n")
        for r in rows:
            fh.write(",".join(str(x) for x in r) + "\n")


def test_summary_picks_min_typ_max_in_both_orders(tmp_path):
    rows = [("inl", "tt sample 1", 0.10, "LSB", "s"), ("inl", "tt sample 2", 0.30, "LSB", "s"),
            ("inl", "ss_cold sample 1", 0.05, "LSB", "s"), ("inl", "ff_hot sample 1", 0.40, "LSB", "s")]
    for order in (rows, rows[::-1]):
        p = tmp_path / "values.csv"
        write_values(p, order)
        s = g.summary(g.read_values(str(p))["inl"])
        assert s["min"] == pytest.approx(0.05) and s["min_at"] == "ss_cold sample 1"
        assert s["max"] == pytest.approx(0.40) and s["max_at"] == "ff_hot sample 1"
        assert s["typ"] == pytest.approx(0.20)          # mean of the two tt samples
        assert s["typ_note"] == "mean of 2 samples"
        assert s["n"] == 4


def test_typical_is_tt_alone_and_absent_off_tt(tmp_path):
    p = tmp_path / "values.csv"
    write_values(p, [("a", "tt", 3.0, "ns", "s"), ("a", "ss_cold", 9.0, "ns", "s"),
                     ("b", "ff_hot", 0.4, "uA", "s")])
    v = g.read_values(str(p))
    assert g.summary(v["a"])["typ"] == pytest.approx(3.0)
    assert g.summary(v["a"])["typ_note"] == ""
    assert g.summary(v["b"])["typ"] is None
    assert g.summary([]) is None


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(g.DatasheetError):
        g.read_values(str(tmp_path / "nothing.csv"))
    p = tmp_path / "values.csv"
    write_values(p, [("a", "tt", "nan", "ns", "s")])
    with pytest.raises(g.DatasheetError):
        g.read_values(str(p))
    write_values(p, [("a", "tt", "fast", "ns", "s")])
    with pytest.raises(g.DatasheetError):
        g.read_values(str(p))
    p.write_text("name,value\na,1\n")
    with pytest.raises(g.DatasheetError):
        g.read_values(str(p))
    with pytest.raises(g.DatasheetError):
        g.corner_of("tt sample")


def test_report_and_status(tmp_path):
    rep = {"verdict": "OPEN", "checks": {"spec": {"items": [
        {"name": "a", "status": "pass", "text": ""}, {"name": "b", "status": "fail", "text": ""}]}}}
    p = tmp_path / "report.json"
    p.write_text(json.dumps(rep))
    verdict, items = g.read_report(str(p))
    assert verdict == "OPEN"
    row_a = {"name": "a", "config": "stil.limits.toml"}
    row_b = {"name": "b", "config": "stil.limits.toml"}
    assert g.status_text(row_a, items, set()) == "met"
    assert g.status_text(row_b, items, {"stil:spec:b"}) == "not met, pending"
    assert g.status_text(row_b, items, set()) == "not met (fail)"
    assert g.status_text({"name": "c", "config": "stil.toml"}, items, set()) == "not run"
    p.write_text("{not json")
    with pytest.raises(g.DatasheetError):
        g.read_report(str(p))
    p.write_text(json.dumps({"verdict": "OPEN"}))
    with pytest.raises(g.DatasheetError):
        g.read_report(str(p))


def test_view_of_an_unknown_bench_fails():
    assert g.view_of({"name": "x", "figure": "lin.inl_wide_lsb"}) == "transistors without the select logic, extracted ladder"
    assert g.view_of({"name": "y", "figure": "model.yield_narrow_pct"}) == "model"
    assert g.view_of({"name": "z", "figure": "model.inl_gap_lsb"}).startswith("model against")
    with pytest.raises(g.DatasheetError):
        g.view_of({"name": "w", "figure": "nokit.thing"})


def test_readme_block_needs_its_markers():
    block = g.README_BEGIN + "\nnew\n" + g.README_END
    text = "head\n" + g.README_BEGIN + "\nold\n" + g.README_END + "\ntail\n"
    assert g.replace_block(text, block) == "head\n" + block + "\ntail\n"
    with pytest.raises(g.DatasheetError):
        g.replace_block("no markers here", block)


def test_pending_reads_keys_and_reasons(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# comment\n\nstil:spec:a  not met: 0.6 LSB\nmodel  not built yet\n")
    assert g.read_pending(str(p)) == [("stil:spec:a", "not met: 0.6 LSB"), ("model", "not built yet")]
    with pytest.raises(g.DatasheetError):
        g.read_pending(str(tmp_path / "none"))


def test_fmt_keeps_three_figures():
    assert g.fmt(411.859) == "411.9"
    assert g.fmt(0.114207) == "0.114"
    assert g.fmt(0.0233985) == "0.0234"
    assert g.fmt(0) == "0"
    assert g.fmt(None) == ""


def test_a_row_judged_on_its_mean(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text('row,where,value,unit,netlist\nmodel_gap,"tt, mean of 10 samples",0.0012,LSB,s\n')
    s = g.summary(g.read_values(str(p))["model_gap"])
    assert s["typ"] == pytest.approx(0.0012) and s["typ_note"] == "mean of 10 samples"
    assert g.corner_of("tt, mean of 10 samples") == ("tt", None)


def test_model_samples_read_and_fail(tmp_path):
    top = tmp_path / "stil" / "spec" / "model"
    for k, gap in ((2, -0.01), (1, 0.02)):
        d = top / f"tt_sample_{k}"
        d.mkdir(parents=True)
        lines = [f"{key} = {gap if key == 'inl_gap_lsb' else 1.5}" for key, _ in g.MODEL_COLUMNS]
        (d / "command.log").write_text("model: sigma ran in 0.5 s\n" + "\n".join(lines) + "\n")
    runs = g.model_samples(str(tmp_path))
    assert [k for k, _ in runs] == [1, 2]
    assert runs[0][1]["inl_gap_lsb"] == pytest.approx(0.02)
    assert "| 2 |" in g.model_table(runs)
    (top / "tt_sample_2" / "command.log").write_text("inl_gap_lsb = 0.1\n")
    with pytest.raises(g.DatasheetError):
        g.model_samples(str(tmp_path))
    (top / "tt_sample_2" / "command.log").write_text("inl_gap_lsb = garbage\n")
    with pytest.raises(g.DatasheetError):
        g.model_samples(str(tmp_path))
    with pytest.raises(g.DatasheetError):
        g.model_samples(str(tmp_path / "none"))


def test_stretch_row_status_by_its_own_limit():
    row = {"name": "y", "config": "stil.limits.toml", "min": 90, "stretch": True}
    assert g.status_text(row, {}, set()) == "stretch, gates nothing: not measured"
    assert g.status_text(row, {}, set(), {"min": 95.0, "max": 100.0}).endswith(": met")
    assert g.status_text(row, {}, set(), {"min": 80.0, "max": 100.0}).endswith(": not met")


# ---------------------------------------------------------------- range ends, wake, pins, model

def post_log(folder, figs):
    """A run folder with the post script's figures, as signoff writes them (post.log)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()))


def lin_figs(rng_vals):
    """lin's post.log figures: INL, DNL, drift and the range ends {range: (v0, v255)} in mV."""
    figs = {"inl_wide_lsb": 0.1, "inl_narrow_lsb": 0.1, "dnl_wide_lsb": 0.02, "dnl_narrow_lsb": 0.02}
    for rng, (v0, v255) in rng_vals.items():
        figs[f"v0_{rng}_mv"] = v0
        figs[f"v255_{rng}_mv"] = v255
    figs["drift_lsb"] = 0.01
    return figs


def small_run(top, corners=("tt",)):
    """lin with two samples a corner, lin_lp_wide and lin_lp_narrow one run a corner."""
    spec = top / "stil" / "spec"
    for c in corners:
        post_log(spec / "lin" / f"{c}_sample_1", lin_figs({"wide": (100.5, 447.0), "narrow": (199.0, 398.5)}))
        post_log(spec / "lin" / f"{c}_sample_2", lin_figs({"wide": (99.8, 448.9), "narrow": (200.6, 397.9)}))
        post_log(spec / "lin_lp_wide" / c, lin_figs({"wide": (100.25, 446.44)}))
        post_log(spec / "lin_lp_narrow" / c, lin_figs({"narrow": (199.15, 397.33)}))
    return str(top)


def test_lsb_and_nominal_ends():
    # both ranges span the ladder's 256 fine steps: V(255) is one LSB below the top
    assert g.lsb_mv("wide") == pytest.approx(0.35 / 256 * 1e3)
    assert g.lsb_mv("narrow") == pytest.approx(0.2 / 256 * 1e3)
    assert g.nominal_mv("wide", 0) == pytest.approx(100.0)
    assert g.nominal_mv("wide", 255) == pytest.approx(448.6328125)
    assert g.nominal_mv("narrow", 0) == pytest.approx(200.0)
    assert g.nominal_mv("narrow", 255) == pytest.approx(399.21875)


def test_end_cell_picks_min_and_max_in_both_orders():
    vals = [("tt sample 1", 199.0), ("tt sample 2", 201.5), ("tt sample 3", 200.2)]
    for order in (vals, vals[::-1]):
        c = g.end_cell("narrow", 0, order)
        assert c["min_mv"] == pytest.approx(199.0) and c["min_at"] == "tt sample 1"
        assert c["max_mv"] == pytest.approx(201.5) and c["max_at"] == "tt sample 2"
        assert c["err_min_mv"] == pytest.approx(-1.0)
        assert c["err_max_mv"] == pytest.approx(1.5)
        assert c["err_min_lsb"] == pytest.approx(-1.0 / 0.78125)      # -1.28 narrow LSB
        assert c["err_max_lsb"] == pytest.approx(1.5 / 0.78125)       # +1.92
        assert c["n"] == 3 and c["runs"] == "3 mismatch samples"
    # the same error in mV is fewer LSB in the wide range, and code 255's nominal is its own
    w = g.end_cell("wide", 255, [("ff_hot", 446.0)])
    assert w["err_min_lsb"] == pytest.approx((446.0 - 448.6328125) / 1.3671875)   # -1.93
    assert w["err_min_lsb"] == w["err_max_lsb"] and w["runs"] == "one run without mismatch"


def test_end_cell_refuses_no_value_or_nan():
    with pytest.raises(g.DatasheetError):
        g.end_cell("wide", 0, [])
    with pytest.raises(g.DatasheetError):
        g.end_cell("wide", 0, [("tt", float("nan"))])


def test_range_ends_from_run_folders(tmp_path):
    build = small_run(tmp_path)
    cells = g.range_ends(build, lambda bench: ["tt"])
    assert len(cells) == 8          # 2 ranges x 2 follower modes x 2 ends, one corner
    by = {(c["range"], c["mode"], c["code"]): c for c in cells}
    c = by[("wide", "fast", 255)]
    assert (c["min_mv"], c["min_at"]) == (447.0, "tt sample 1")
    assert (c["max_mv"], c["max_at"]) == (448.9, "tt sample 2")
    assert c["err_min_lsb"] == pytest.approx((447.0 - 448.6328125) / 1.3671875)
    assert c["runs"] == "2 mismatch samples" and c["bench"] == "lin"
    c = by[("narrow", "low power", 0)]
    assert c["bench"] == "lin_lp_narrow" and c["runs"] == "one run without mismatch"
    assert c["err_max_mv"] == pytest.approx(-0.85)
    assert c["err_max_lsb"] == pytest.approx(-0.85 / 0.78125)
    text = g.ends_text(cells)
    assert "not endpoint-corrected" in text and "lin, fast: 2 mismatch samples at each corner" in text
    assert "| narrow | 0 | 200.00 | low power | tt | one run without mismatch | 199.15 | 199.15 | -0.85 |" in text
    # the end furthest from nominal, each range: narrow low power code 255, -1.89 mV
    worst = g.ends_worst(cells)
    assert worst["narrow"][1] == pytest.approx((397.33 - 399.21875) / 0.78125)
    assert worst["wide"][1] == pytest.approx((446.44 - 448.6328125) / 1.3671875)
    assert "narrow -2.42 LSB (-1.89 mV, V(code 255), low power, tt)" in text
    # and a larger one upward wins over it, whichever order the cells come in
    up = g.end_cell("narrow", 0, [("tt sample 9", 202.5)])
    for order in ([up] + cells, cells + [up]):
        assert g.ends_worst(order)["narrow"][1] == pytest.approx(2.5 / 0.78125)


def test_range_ends_real_post_logs():
    """The post.log files of real runs (signoff sim ... lin --samples 2, lin_lp_wide,
    lin_lp_narrow at tt), kept in tests/cases/datasheet_run."""
    build = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "datasheet_run")
    cells = g.range_ends(build, lambda bench: ["tt"])
    by = {(c["range"], c["mode"], c["code"]): c for c in cells}
    assert by[("wide", "fast", 0)]["min_mv"] == pytest.approx(100.738)
    assert by[("wide", "fast", 0)]["max_mv"] == pytest.approx(101.925)
    assert by[("narrow", "low power", 255)]["min_mv"] == pytest.approx(397.301)


def test_range_ends_missing_figure_log_or_value_fails(tmp_path):
    build = small_run(tmp_path)
    log = tmp_path / "stil" / "spec" / "lin" / "tt_sample_2" / "post.log"
    good = log.read_text()
    log.write_text("".join(line + "\n" for line in good.splitlines() if not line.startswith("v255_wide")))
    with pytest.raises(g.DatasheetError, match="v255_wide_mv"):
        g.range_ends(build, lambda bench: ["tt"])
    log.write_text(good.replace("v0_narrow_mv = 200.6", "v0_narrow_mv = garbage"))
    with pytest.raises(g.DatasheetError):
        g.range_ends(build, lambda bench: ["tt"])
    log.unlink()
    with pytest.raises(g.DatasheetError, match="post.log"):
        g.range_ends(build, lambda bench: ["tt"])
    # a low-power range's bench not in the run at all
    small_run(tmp_path / "b")
    import shutil
    shutil.rmtree(tmp_path / "b" / "stil" / "spec" / "lin_lp_wide")
    with pytest.raises(g.DatasheetError, match="lin_lp_wide"):
        g.range_ends(str(tmp_path / "b"), lambda bench: ["tt"])


def test_range_ends_missing_corner_fails(tmp_path):
    build = small_run(tmp_path, corners=("tt", "ff_hot"))
    with pytest.raises(g.DatasheetError, match="ss_cold"):
        g.range_ends(build, lambda bench: list(g.CORNERS))
    assert len(g.range_ends(build, lambda bench: ["tt", "ff_hot"])) == 16
    # a corner with fewer runs is named as such in the text
    import shutil
    shutil.rmtree(tmp_path / "stil" / "spec" / "lin" / "ff_hot_sample_2")
    cells = g.range_ends(build, lambda bench: ["tt", "ff_hot"])
    assert "lin, fast: 2 mismatch samples at tt, 1 mismatch sample at ff_hot" in g.ends_text(cells)
    assert "lin_lp_wide, low power: one run without mismatch at each corner" in g.ends_text(cells)


def test_corner_runs_keeps_corners_apart(tmp_path):
    top = tmp_path / "stil" / "spec" / "lin"
    for d in ("ss_sample_1", "ss_cold_sample_1", "ss_cold_sample_2", "ss_cold_sample_10", "ss_cold"):
        (top / d).mkdir(parents=True)
    runs = g.corner_runs(str(tmp_path), "lin", "ss_cold")
    assert [w for w, _ in runs] == ["ss_cold", "ss_cold sample 1", "ss_cold sample 2", "ss_cold sample 10"]
    assert [w for w, _ in g.corner_runs(str(tmp_path), "lin", "ss")] == ["ss sample 1"]
    assert g.runs_text([w for w, _ in runs]) == "one run without mismatch and 3 mismatch samples"
    with pytest.raises(g.DatasheetError):
        g.corner_runs(str(tmp_path), "lin", "tt")


def test_bench_corners_from_rows():
    rows = [{"name": "a", "figure": "wake_lp.t_wake_ns", "corners": ["ff_hot", "tt"]},
            {"name": "b", "figure": "wake.t_wake_ns"},
            {"name": "c", "figure": "wake_lp.v_peak_mv", "corners": ["ss_cold"]}]
    assert g.bench_corners(rows, "wake_lp") == ["tt", "ss_cold", "ff_hot"]
    assert g.bench_corners([{"row": rows[0]}], "wake_lp") == ["tt", "ff_hot"]
    assert g.bench_corners(rows, "wake") == list(g.CORNERS)
    assert g.bench_corners(rows, "nothing") == list(g.CORNERS)


def wake_figs(worst, per_case):
    figs = {"t_wake_ns": worst, "v_peak_mv": 398.7, "v_over_mv": 0.5}
    figs.update({f"t_wake_{k}_ns": t for k, t in zip(("dc", "sleep1", "sleep20", "sleep500"),
                                                       per_case)})
    return figs


def test_wake_without_low_power_says_not_run(tmp_path):
    spec = tmp_path / "stil" / "spec"
    for c, t in (("tt", 170.0), ("ss_cold", 232.0), ("ff_hot", 150.0)):
        post_log(spec / "wake" / c, wake_figs(t, (t - 20, t - 30, t - 10, t)))
    wakes = g.wake_runs(str(tmp_path), lambda bench: list(g.CORNERS))
    assert wakes[1] == ("wake_lp", "low power", None)
    text = g.wake_text(wakes)
    assert "The low-power wake was not run" in text and "no wake_lp run folder" in text
    assert "| fast | wake | ss_cold | 232.0 | 212.0 | 202.0 | 222.0 | 232.0 | 398.7 |" in text
    assert "| low power |" not in text


def test_wake_in_both_modes(tmp_path):
    spec = tmp_path / "stil" / "spec"
    for c in g.CORNERS:
        post_log(spec / "wake" / c, wake_figs(170.0, (150.0, 140.0, 160.0, 170.0)))
        post_log(spec / "wake_lp" / c, wake_figs(472.5, (300.0, 350.0, 400.0, 472.5)))
    text = g.wake_text(g.wake_runs(str(tmp_path), lambda bench: list(g.CORNERS)))
    assert "not run" not in text
    assert "| low power | wake_lp | tt | 472.5 | 300.0 | 350.0 | 400.0 | 472.5 | 398.7 |" in text
    assert "| fast | wake | ff_hot | 170.0 |" in text
    assert "a low-power wake to its final level then fails 400 ns" in text
    # a low-power wake that lacks a corner, or a figure, stops the script
    import shutil
    shutil.rmtree(spec / "wake_lp" / "ff_hot")
    with pytest.raises(g.DatasheetError, match="ff_hot"):
        g.wake_runs(str(tmp_path), lambda bench: list(g.CORNERS))
    post_log(spec / "wake_lp" / "ff_hot", {"t_wake_ns": 400.0})
    with pytest.raises(g.DatasheetError, match="t_wake_dc_ns"):
        g.wake_runs(str(tmp_path), lambda bench: list(g.CORNERS))
    # the fast-mode wake must be there
    shutil.rmtree(spec / "wake")
    with pytest.raises(g.DatasheetError):
        g.wake_runs(str(tmp_path), lambda bench: list(g.CORNERS))


def model_run(top, k, draw=None):
    d = top / f"tt_sample_{k}"
    d.mkdir(parents=True)
    lines = [f"{key} = 0.5" for key, _ in g.MODEL_COLUMNS]
    if draw is not None:
        lines.append(f"inl_gap_draw_lsb = {draw}")
    (d / "command.log").write_text("\n".join(lines) + "\n")


def test_model_same_draw_gap_shown_only_when_printed(tmp_path):
    top = tmp_path / "a" / "stil" / "spec" / "model"
    model_run(top, 1)
    text = g.model_table(g.model_samples(str(tmp_path / "a")))
    assert "same-draw" not in text and "inl_gap_draw_lsb" not in text and "| gap (LSB) |" in text
    top = tmp_path / "b" / "stil" / "spec" / "model"
    model_run(top, 1, draw=0.0012)
    model_run(top, 2, draw=-0.0007)
    runs = g.model_samples(str(tmp_path / "b"))
    text = g.model_table(runs)
    assert "| gap to expected (LSB) | same-draw gap (LSB) |" in text
    assert "| 1 | 0.500 | 0.500 | 0.500 | 0.0012 |" in text
    assert "- gap to expected (inl_gap_lsb" in text and "- same-draw gap (inl_gap_draw_lsb)" in text
    # printed by some samples and not others: garbled, stops the script
    model_run(top, 3)
    with pytest.raises(g.DatasheetError, match="sample"):
        g.model_samples(str(tmp_path / "b"))


STIL_SPICE = os.path.join(g.ROOT, "cells", "stil.spice")


def test_pin_table_from_the_netlist(monkeypatch):
    table = g.pin_table(STIL_SPICE)
    ports = g.ports(STIL_SPICE)
    assert ports[-1] == "OUT" and ports[8:16] == [f"D{k}" for k in range(7, -1, -1)]
    d_line = [line for line in table.splitlines() if line.startswith("| D7..D0 |")]
    assert len(d_line) == 1
    assert "may change at any time while STB is 0" in d_line[0]
    assert "benched: 1 ns, either bit group first" in d_line[0]
    assert "settled 1 ns before STB rises, held 1 ns after it falls" in d_line[0]
    stb_line = [line for line in table.splitlines() if line.startswith("| STB |")]
    assert len(stb_line) == 1 and "through power-down" in stb_line[0]
    assert "one STB pulse loads the first code" in stb_line[0]
    rng_line = [line for line in table.splitlines() if line.startswith("| RNG |")]
    assert len(rng_line) == 1 and "latched with the code" in rng_line[0]
    fast_line = [line for line in table.splitlines() if line.startswith("| FAST |")]
    assert len(fast_line) == 1 and "Without mismatch OUT holds its level" in fast_line[0]
    assert "more than 1 LSB at a change" in fast_line[0]
    # pins in the netlist's order, D7..D0 where D7 stands
    pins = [line.split("|")[1].strip() for line in table.splitlines()[2:]]
    assert pins == ["VDD", "VSS", "VREF", "IBIAS", "EN", "FAST", "RNG", "STB", "D7..D0", "OUT"]
    # the timing comes from the boundary benches' generator, which exercises it
    import gen_boundary
    monkeypatch.setattr(gen_boundary, "SKEW", 0.5e-9)
    monkeypatch.setattr(gen_boundary, "T_SETUP", 2e-9)
    table = g.pin_table(STIL_SPICE)
    assert "benched: 0.5 ns" in table and "settled 2 ns before STB rises" in table


def test_pin_table_refuses_a_pin_without_role_or_a_stale_role(tmp_path):
    p = tmp_path / "stil.spice"
    p.write_text(".subckt stil VDD VSS VREF IBIAS EN FAST RNG STB D7 D6 D5 D4\n"
                 "+ D3 D2 D1 D0 OUT\n.ends\n")
    assert "| OUT |" in g.pin_table(str(p))               # continuation line read
    # a pin without a role, a role without its pin, the code bus reversed or short
    for ports, match in [("VDD VSS VREF IBIAS EN FAST RNG STB LD D7 D6 D5 D4 D3 D2 D1 D0 OUT", "LD"),
                         ("VDD VSS VREF IBIAS EN RNG STB D7 D6 D5 D4 D3 D2 D1 D0 OUT", "FAST"),
                         ("VDD VSS VREF IBIAS EN FAST RNG STB D0 D1 D2 D3 D4 D5 D6 D7 OUT", "code pins"),
                         ("VDD VSS VREF IBIAS EN FAST RNG STB D6 D5 D4 D3 D2 D1 D0 OUT", "code pins")]:
        p.write_text(f".subckt stil {ports}\n.ends\n")
        with pytest.raises(g.DatasheetError, match=match):
            g.pin_table(str(p))


def test_inl_and_dnl_rows_say_endpoint_corrected():
    rows = [{"row": {"name": n, "figure": f, "about": "x", "max": 0.5, "unit": "LSB"},
             "summary": None, "view": "v", "status": "met"}
            for n, f in (("inl_wide", "lin.inl_wide_lsb"), ("dnl_narrow_other", "lin_lp_narrow.dnl_narrow_lsb"),
                         ("pm_fast", "pm.pm_fast_deg"), ("wake_fast", "wake.t_wake_ns"))]
    lines = g.markdown_table(rows).splitlines()[2:]
    assert [g.ENDPOINT_NOTE in line for line in lines] == [True, True, False, False]
    assert "endpoint-corrected" in g.readme_block(rows, "R") and "Range ends" in g.readme_block(rows, "R")
    assert "*_other) is run without mismatch" in g.ENDPOINT_TEXT
    assert "wake_lp and mode_glitch are run without mismatch" in g.readme_block(rows, "R")


def test_document_holds_the_new_sections(tmp_path):
    build = small_run(tmp_path)
    cells = g.range_ends(build, lambda bench: ["tt"])
    post_log(tmp_path / "stil" / "spec" / "wake" / "tt", wake_figs(170.0, (150.0, 140.0, 160.0, 170.0)))
    wakes = g.wake_runs(build, lambda bench: ["tt"])
    text = g.document([], [], "test run", {}, [], [], cells, wakes)
    assert "## Range ends" in text and "## Wake from power-down" in text
    assert "removes the follower's offset and gain error" in text
    assert "The low-power wake was not run" in text
    assert "LSB 1.37 mV" in text and "LSB 0.78 mV" in text


def test_main_reads_the_ends_and_wake_at_the_rows_corners(tmp_path, capsys):
    """main() without plots on a whole run's folders: the range ends and the wake are read at
    every corner that their rows name, and a corner missing from the run stops it (exit 1)."""
    build = tmp_path / "signoff"
    small_run(build, corners=g.CORNERS)
    for c in g.CORNERS:
        post_log(build / "stil" / "spec" / "wake" / c, wake_figs(170.0, (150.0, 140.0, 160.0, 170.0)))
    model_run(build / "stil" / "spec" / "model", 1)
    for conf in ("stil", "stil_ladder"):
        (build / conf / "spec").mkdir(parents=True, exist_ok=True)
        write_values(build / conf / "spec" / "values.csv", [])
        (build / conf / "report.json").write_text(json.dumps(
            {"verdict": "OPEN", "checks": {"spec": {"items": []}}}))
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{g.README_BEGIN}\nold\n{g.README_END}\n")
    args = ["--run", "test run", "--build", str(build), "--no-plots", "--readme", str(readme)]
    assert g.main(args) == 0
    assert "endpoint-corrected" in readme.read_text()
    import shutil
    shutil.rmtree(build / "stil" / "spec" / "lin_lp_narrow" / "ss_cold")
    assert g.main(args) == 1
    assert "lin_lp_narrow" in capsys.readouterr().err


def test_model_table_shows_the_expected_inl_and_its_mean():
    def figs(sim, exp, rank):
        f = {k: 0.1 for k, _ in g.MODEL_COLUMNS}
        f.update({"inl_narrow_sim_lsb": sim, g.MODEL_DRAW: 0.001, "inl_narrow_mc_mean_lsb": exp,
                  "inl_narrow_mc_sigma_lsb": 0.02, "inl_narrow_sim_rank_pct": rank})
        return f
    # unequal samples in both orders give the same means
    for runs in ([(1, figs(0.10, 0.08, 80.0)), (2, figs(0.06, 0.07, 20.0))],
                 [(1, figs(0.06, 0.07, 20.0)), (2, figs(0.10, 0.08, 80.0))]):
        text = g.model_table(runs)
        assert "model expected max \\|INL\\| (LSB)" in text.splitlines()[0]
        assert "transistors' max |INL| 0.0800 LSB on average, the model's expected 0.0750 LSB" in text
        assert "rank among the model's draws 50.00 % on average" in text
    # without the expected figures: neither the columns nor the line
    plain = [(1, {k: 0.1 for k, _ in g.MODEL_COLUMNS})]
    assert "expected max" not in g.model_table(plain)


def test_model_expected_figures_all_or_none(tmp_path):
    top = tmp_path / "b" / "stil" / "spec" / "model"
    for k, extra in ((1, "inl_narrow_mc_mean_lsb = 0.08\n"), (2, "")):
        d = top / f"tt_sample_{k}"
        d.mkdir(parents=True)
        d.joinpath("command.log").write_text(
            "".join(f"{key} = 0.1\n" for key, _ in g.MODEL_COLUMNS) + extra)
    with pytest.raises(g.DatasheetError, match="inl_narrow_mc_mean_lsb"):
        g.model_samples(str(tmp_path / "b"))

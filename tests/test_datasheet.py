"""Tests of tools/gen_datasheet.py's reading and summary (the plots are drawn from run folders)."""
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
    assert g.view_of({"name": "x", "figure": "lin.inl_wide_lsb"}) == "transistors, extracted ladder"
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

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402
from crossings import RunFailed, parse_figures  # noqa: E402

OUT = """pm ss_hot: pm_fast_deg=89.78, pm_lp_deg=98.31, fc_fast_mhz=20.801, fc_lp_mhz=8.0392
Not a sign-off. Schematic of stil_follower, stil_bias; runs in build/x/spec
"""


def test_line_with_figures():
    f = parse_figures(OUT, "pm", "ss_hot", ["pm_fast_deg", "pm_lp_deg"])
    assert f["pm_fast_deg"] == pytest.approx(89.78)
    assert f["pm_lp_deg"] == pytest.approx(98.31)
    assert f["fc_lp_mhz"] == pytest.approx(8.0392)


def test_other_corner_is_not_taken():
    with pytest.raises(RunFailed):
        parse_figures(OUT, "pm", "ff_cold", ["pm_fast_deg"])


def test_failed_run():
    text = ("step_fast ss_hot: the post of bench step_fast exited with 1: ; see x/post.log\n"
            "Not a sign-off.\n")
    with pytest.raises(RunFailed):
        parse_figures(text, "step_fast", "ss_hot", ["t_settle_ns"])


def test_ngspice_error_line():
    text = "refsw_r ff_cold: ngspice: Error: RHS \"v(x)\" invalid; see run.log\n"
    with pytest.raises(RunFailed):
        parse_figures(text, "refsw_r", "ff_cold", ["r_top_narrow_ohm"])


def test_garbled_line():
    text = "idd ss_hot: i_fast_ua=67.5, i_lp_ua=2#7\n"
    with pytest.raises(RunFailed):
        parse_figures(text, "idd", "ss_hot", ["i_fast_ua", "i_lp_ua"])


def test_none_value():
    text = "idd ss_hot: i_fast_ua=67.5, i_lp_ua=none\n"
    with pytest.raises(RunFailed):
        parse_figures(text, "idd", "ss_hot", ["i_fast_ua", "i_lp_ua"])


def test_missing_figure():
    text = "idd ss_hot: i_fast_ua=67.5\n"
    with pytest.raises(RunFailed):
        parse_figures(text, "idd", "ss_hot", ["i_fast_ua", "i_lp_ua"])


def test_no_line():
    with pytest.raises(RunFailed):
        parse_figures("", "idd", "ss_hot", ["i_fast_ua"])


def test_with_cell_moves_the_cell():
    text = 'cells = ["stil_ladder", "stil_follower", "stil_bias"]\n'
    new = crossings.with_cell(text, "stil_follower", "saved/f.spice")
    assert '"stil_follower"' not in new.splitlines()[0]
    assert 'name = "stil_follower"' in new and 'schematic = "saved/f.spice"' in new
    with pytest.raises(SystemExit):
        crossings.with_cell(text, "stil_nothere", "x.spice")


def test_failed_run_counts(monkeypatch, tmp_path):
    # a run that cannot run is a failure: no signoff on the path
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(crossings, "RUNS", [("c.toml", "idd", "ss_hot", "sch")])
    assert crossings.main(["-j", "1"]) == 1
    summary = (tmp_path / "build" / "crossings" / "summary.txt").read_text()
    assert "idd ss_hot sch: FAILED" in summary


def run_ext_wake(monkeypatch, tmp_path, schematics):
    """One extracted wake run through a stand-in `signoff` that names `schematics`;
    returns the script's exit status and its summary."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    exe = tmp_path / "signoff"
    exe.write_text("#!/bin/sh\ncat <<'EOF'\nwake ss_hot: t_wake_ns=150.2\n"
                   f"Not a sign-off. Schematic of {schematics}; runs in x\nEOF\n")
    exe.chmod(0o755)
    monkeypatch.setattr(crossings, "RUNS", [("c.toml", "wake", "ss_hot", "ext")])
    status = crossings.main(["-j", "1"])
    return status, (tmp_path / "build" / "crossings" / "summary.txt").read_text()


def test_extracted_run_on_the_schematic_ladder_fails(monkeypatch, tmp_path):
    # an ext run that says it simulated the ladder's schematic is not an extracted run
    status, summary = run_ext_wake(monkeypatch, tmp_path, "stil_ladder, stil_bias")
    assert status == 1
    assert "wake ss_hot ext: FAILED the ladder was simulated as its schematic" in summary


def test_extracted_run_passes_when_the_ladder_is_not_a_schematic(monkeypatch, tmp_path):
    status, summary = run_ext_wake(monkeypatch, tmp_path, "stil_follower, stil_bias")
    assert status == 0
    assert "wake ss_hot ext: t_wake_ns=150.2" in summary


def test_schematic_cells():
    assert crossings.schematic_cells("Not a sign-off. Schematic of a, b; runs in x") == {"a", "b"}
    assert crossings.schematic_cells("no such line") == set()


def test_tables_put_each_corner_in_its_column():
    summary = ("crossings, started x\n"
               "pm ss_hot sch: pm_fast_deg=74.6, pm_lp_deg=97.3\n"
               "pm ff_cold sch: pm_fast_deg=68.6, pm_lp_deg=92.7\n"
               "wake ss_hot ext: t_wake_ns=215.5\n"
               "wake ff_cold ext: FAILED exit 1: x\n")
    text = crossings.tables(summary)
    assert "| figure | ss_hot | ff_cold |" in text
    assert "| pm_fast_deg | 74.6 | 68.6 |" in text
    assert "| pm_lp_deg | 97.3 | 92.7 |" in text
    assert "#### wake, extracted ladder" in text and "| t_wake_ns | 215.5 |" in text
    assert "- wake ff_cold ext: FAILED exit 1: x" in text

# ============================================================================
# test_common.py: trace reading and figure printing
# ============================================================================
import pytest

from common import TraceError, load, main


def test_reads_named_columns(write_dat):
    write_dat("a.dat", {"time": [0, 1, 2], "v(out)": [0.1, 0.2, 0.3]})
    d = load("a.dat", ["v(out)", "time"])
    assert list(d["v(out)"]) == [0.1, 0.2, 0.3]
    assert list(d["time"]) == [0, 1, 2]


def test_missing_file_fails(rundir):
    with pytest.raises(TraceError):
        load("none.dat", ["time"])


def test_garbled_line_fails(rundir):
    (rundir / "g.dat").write_text("time v(out)\n0 1\n1 x\n2 3\n")
    with pytest.raises(TraceError):
        load("g.dat", ["time"])


def test_short_line_fails(rundir):
    (rundir / "s.dat").write_text("time v(out)\n0 1\n1\n2 3\n")
    with pytest.raises(TraceError):
        load("s.dat", ["time"])


def test_nan_fails(rundir):
    (rundir / "n.dat").write_text("time v(out)\n0 1\n1 nan\n2 3\n")
    with pytest.raises(TraceError):
        load("n.dat", ["time"])


def test_missing_column_fails(write_dat):
    write_dat("c.dat", {"time": [0, 1, 2], "v(out)": [0, 0, 0]})
    with pytest.raises(TraceError):
        load("c.dat", ["v(in)"])


def test_main_prints_nothing_on_a_bad_figure(capsys):
    assert main(lambda: [("a", 1.0), ("b", float("nan"))]) == 1
    assert capsys.readouterr().out == ""
    assert main(lambda: [("a", 1.5)]) == 0
    assert capsys.readouterr().out.strip() == "a = 1.5"


@pytest.mark.parametrize("times", [[0, 1, 1, 2], [0, 2, 1, 3]])
def test_time_that_does_not_increase_fails(rundir, times):
    rows = "".join(f"{t} 0.3\n" for t in times)
    (rundir / "t.dat").write_text("time v(out)\n" + rows)
    with pytest.raises(TraceError, match="time does not increase at line 4"):
        load("t.dat", ["v(out)"])


def test_other_scale_may_repeat(rundir):
    (rundir / "f.dat").write_text("frequency v(out)\n1 0.3\n1 0.2\n2 0.1\n")
    assert list(load("f.dat", ["v(out)"])["v(out)"]) == [0.3, 0.2, 0.1]

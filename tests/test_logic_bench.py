"""Tests of benches/logic/run.py: parsing of the Icarus bench's printout, and the whole
bench on the RTL and on a copy with two fine selects swapped."""
import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "benches", "logic", "run.py")
spec = importlib.util.spec_from_file_location("logic_run", SCRIPT)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)
BenchError = logic_run.BenchError


def printout(vectors=8192, resets=6, failures=0, x_outputs=0, end=True, extra=""):
    text = (f"FAIL vector D 3a EN 1 FAST 0 RNG 1: got 1 want 2\n{extra}"
            f"vectors = {vectors}\nresets = {resets}\nfailures = {failures}\n"
            f"x_outputs = {x_outputs}\n")
    return text + ("end of bench\n" if end else "")


def test_known_printout():
    assert logic_run.parse(printout(failures=3, x_outputs=7)) == \
        {"vectors": 8192, "resets": 6, "failures": 3, "x_outputs": 7}


@pytest.mark.parametrize("rtl,gates", [((2, 0), (0, 5)), ((0, 5), (2, 0))])
def test_designs_add_up_in_either_order(rtl, gates):
    results = {"rtl": logic_run.parse(printout(failures=rtl[0], x_outputs=rtl[1])),
               "gates": logic_run.parse(printout(failures=gates[0], x_outputs=gates[1]))}
    assert logic_run.combine(results) == {"failures": 2, "x_outputs": 5}


def test_a_missing_design_fails():
    with pytest.raises(BenchError):
        logic_run.combine({"rtl": logic_run.parse(printout())})


@pytest.mark.parametrize("text", [
    "",
    printout().replace("failures = 0\n", ""),
    printout().replace("x_outputs = 0\n", ""),
    printout(end=False),
    printout().replace("failures = 0", "failures = x"),
    printout().replace("failures = 0", "failures = -1"),
    printout().replace("x_outputs = 0", "x_outputs = 0.5"),
    printout(extra="failures = 0\n"),
    printout(vectors=4096),
    printout(resets=5),
])
def test_missing_or_garbled_printout_fails(text):
    with pytest.raises(BenchError):
        logic_run.parse(text)


LATCH = """module sg13g2_dlhr_1 (Q, Q_N, D, GATE, RESET_B);
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_GATE;
	not (int_fwire_r, delayed_RESET_B);
	specify
	\t$setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier,,, delayed_GATE, delayed_D);
	endspecify
endmodule
"""


def test_functional_models_drive_the_delayed_nets():
    text = logic_run.functional_models(LATCH)
    assert "specify" not in text and "$setuphold" not in text
    for pin in ("D", "RESET_B", "GATE"):
        assert f"assign delayed_{pin} = {pin};" in text
    # the declaration stays, and nothing else is assigned
    assert "wire delayed_D, delayed_RESET_B, delayed_GATE;" in text
    assert text.count("assign") == 3


def test_functional_models_leave_combinational_cells():
    cell = "module sg13g2_inv_1 (Y, A);\n\tnot (Y, A);\n\tspecify\n\t(A => Y) = 0;\n\tendspecify\nendmodule\n"
    assert logic_run.functional_models(cell) == "module sg13g2_inv_1 (Y, A);\n\tnot (Y, A);\nendmodule\n"


def run_bench(tmp_path, designs):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    code = ("import importlib.util, sys\n"
            f"spec = importlib.util.spec_from_file_location('r', {SCRIPT!r})\n"
            "m = importlib.util.module_from_spec(spec); spec.loader.exec_module(m)\n"
            f"m.DESIGNS = {designs!r}\n"
            "try:\n    m.main()\n"
            "except m.BenchError as e:\n    print(e, file=sys.stderr); sys.exit(1)\n")
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env)


def test_rtl_passes(tmp_path):
    rtl = os.path.join(ROOT, "rtl", "stil_sel.sv")
    proc = run_bench(tmp_path, (("rtl", rtl), ("gates", rtl)))
    assert proc.returncode == 0, proc.stderr
    assert "failures = 0" in proc.stdout.splitlines()
    assert "x_outputs = 0" in proc.stdout.splitlines()


def test_swapped_fine_selects_are_caught(tmp_path):
    rtl = open(os.path.join(ROOT, "rtl", "stil_sel.sv")).read()
    line = "(* keep *) sg13g2_nor2_2 u_fs  (.Y(FS[k]),  .A(pn[0][k % 4]), .B(pn[1][k / 4]));"
    assert line in rtl
    bad = tmp_path / "stil_sel_bad.sv"
    bad.write_text(rtl.replace(line, line.replace("pn[0][k % 4]", "pn[0][(k % 4) ^ 1]")))
    good = os.path.join(ROOT, "rtl", "stil_sel.sv")
    proc = run_bench(tmp_path, (("rtl", good), ("gates", str(bad))))
    assert proc.returncode == 0, proc.stderr
    fails = [l for l in proc.stdout.splitlines() if l.startswith("failures = ")]
    # every enabled vector (2048, twice) shows a wrong fine select, and so does the wake
    # case (code 0 after power-down)
    assert fails == ["failures = 4097"]


def test_missing_netlist_fails_without_figures(tmp_path):
    proc = run_bench(tmp_path, (("rtl", os.path.join(ROOT, "rtl", "stil_sel.sv")),
                                ("gates", str(tmp_path / "no_such_netlist.v"))))
    assert proc.returncode != 0
    assert "failures =" not in proc.stdout and "x_outputs =" not in proc.stdout


def test_missing_tool_fails_without_figures(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    proc = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert proc.returncode != 0
    assert "missing tool" in proc.stderr
    assert "failures =" not in proc.stdout

# ============================================================================
# test_logic_bench.py: the logic bench's reader, cell models and catches
# ============================================================================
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


def printout(vectors=8192, resets=7, cases=9, failures=0, x_outputs=0, end=True, extra=""):
    text = (f"FAIL vector D 3a EN 1 FAST 0 RNG 1: got 1 want 2\n{extra}"
            f"vectors = {vectors}\nresets = {resets}\ncases = {cases}\nfailures = {failures}\n"
            f"x_outputs = {x_outputs}\n")
    return text + ("end of bench\n" if end else "")


def test_known_printout():
    assert logic_run.parse(printout(failures=3, x_outputs=7)) == \
        {"vectors": 8192, "resets": 7, "cases": 9, "failures": 3, "x_outputs": 7}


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
    printout(resets=6),
    printout(cases=8),
    printout().replace("cases = 9\n", ""),
])
def test_missing_or_garbled_printout_fails(text):
    with pytest.raises(BenchError):
        logic_run.parse(text)


LATCH = """module sg13g2_dlhq_1 (Q, D, GATE);
	output Q;
	input D, GATE;
	reg notifier;
	wire delayed_D, delayed_GATE;
	ihp_latch (int_fwire_IQ, notifier, delayed_GATE, delayed_D);
	buf (Q, int_fwire_IQ);
	specify
	\t$setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier,,, delayed_GATE, delayed_D);
	endspecify
endmodule
"""


def test_functional_models_drive_the_delayed_nets():
    text = logic_run.functional_models(LATCH)
    assert "specify" not in text and "$setuphold" not in text
    for pin in ("D", "GATE"):
        assert f"assign delayed_{pin} = {pin};" in text
    # the declaration stays, and nothing else is assigned
    assert "wire delayed_D, delayed_GATE;" in text
    assert text.count("assign") == 2


def test_functional_models_delay_only_the_outputs():
    text = logic_run.functional_models(LATCH)
    assert "\tbuf #(0.1) (Q, int_fwire_IQ);" in text
    assert "\tihp_latch (int_fwire_IQ," in text


def test_functional_models_on_a_combinational_cell():
    cell = ("module sg13g2_nand2_1 (Y, A, B);\n\toutput Y;\n\tinput A, B;\n"
            "\tand (int_fwire_0, A, B);\n\tnot (Y, int_fwire_0);\n"
            "\tspecify\n\t(A => Y) = 0;\n\tendspecify\nendmodule\n")
    assert logic_run.functional_models(cell) == (
        "module sg13g2_nand2_1 (Y, A, B);\n\toutput Y;\n\tinput A, B;\n"
        "\tand (int_fwire_0, A, B);\n\tnot #(0.1) (Y, int_fwire_0);\nendmodule\n")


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


def bench_on_copy(tmp_path, old, new):
    """The bench with the RTL as it is and, as the gate netlist, a copy with old replaced."""
    rtl = open(os.path.join(ROOT, "rtl", "stil_sel.sv")).read()
    assert old in rtl
    bad = tmp_path / "stil_sel_bad.sv"
    bad.write_text(rtl.replace(old, new))
    proc = run_bench(tmp_path, (("rtl", os.path.join(ROOT, "rtl", "stil_sel.sv")),
                                ("gates", str(bad))))
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    return ([l for l in lines if l.startswith("failures = ")],
            [l for l in lines if l.startswith("x_outputs = ")])


def test_swapped_fine_selects_are_caught(tmp_path):
    line = "(.Y(FS[k]),  .A(pn[0][k % 4]), .B(pn[1][k / 4]))"
    fails, xs = bench_on_copy(tmp_path, line, line.replace("pn[0][k % 4]", "pn[0][(k % 4) ^ 1]"))
    # every enabled vector (2048, twice), ten directed checks and two reset cases
    assert fails == ["failures = 4108"]
    assert xs == ["x_outputs = 0"]


def test_strobe_gate_behind_the_data_is_caught(tmp_path):
    # the strobe's gate on the delayed EN: EN's fall clears the latches before they close
    fails, _ = bench_on_copy(tmp_path, "(.Y(stb_n),  .A(STB),  .B(en_b))",
                             "(.Y(stb_n),  .A(STB),  .B(en_data))")
    assert fails != ["failures = 0"]


def test_planted_unknown_is_caught(tmp_path):
    # the range latch loads an unknown: its four outputs, and the selected coarse pair that
    # the range's blanking gates, after each of two reset cases
    fails, xs = bench_on_copy(tmp_path, ".D(range_data), .GATE(stb_g)", ".D(1'bx), .GATE(stb_g)")
    assert xs == ["x_outputs = 12"]
    assert fails != ["failures = 0"]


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

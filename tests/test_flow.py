# ============================================================================
# test_flow.py: the flow bench's readers of reports and netlists
# ============================================================================
import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "run.py")
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_last_count():
    assert flow_run.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow_run.route_violations(ROUTE_LOG.format(last=3)) == 3


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = many."])
def test_route_violations_missing_fails(text):
    with pytest.raises(FlowError):
        flow_run.route_violations(text)


def sta(slow=(11.5, 0.36), fast=(13.0, 0.26), ends="88 untimed 0", untimed=""):
    return (f"OpenROAD\nsta: endpoints {ends}\n{untimed}Startpoint: D[3]\n"
            f"sta: slow setup {slow[0]} hold {slow[1]}\n"
            f"sta: fast setup {fast[0]} hold {fast[1]}\n")


def test_slacks_worst_over_corners():
    setup, hold, per = flow_run.sta_slacks(sta())
    assert (setup, hold) == (11.5, 0.26)
    assert per == {"slow": (11.5, 0.36), "fast": (13.0, 0.26)}


@pytest.mark.parametrize("slow,fast", [((-0.4, 0.3), (2.0, -0.1)), ((2.0, -0.1), (-0.4, 0.3))])
def test_slacks_worst_in_either_order(slow, fast):
    setup, hold, _ = flow_run.sta_slacks(sta(slow, fast))
    assert (setup, hold) == (-0.4, -0.1)


@pytest.mark.parametrize("text", [
    "",
    sta().replace("sta: fast setup 13.0 hold 0.26\n", ""),
    sta().replace("13.0", "INF"),
    sta() + "sta: slow setup 1.0 hold 1.0\n",
    # an output or a latch pin left untimed
    sta(ends="88 untimed 1", untimed="sta: untimed FS[3]\n"),
    sta(ends="88 untimed 1", untimed="sta: untimed g_lat[5].u_lat/D\n"),
    # count and list disagree, or a pin listed twice
    sta(ends="88 untimed 1"),
    sta(ends="88 untimed 2", untimed="sta: untimed FS[3]\nsta: untimed FS[3]\n"),
    sta(ends="0 untimed 0", untimed=""),
    sta().replace("sta: endpoints 88 untimed 0\n", ""),
])
def test_slacks_missing_garbled_or_untimed_fails(text):
    with pytest.raises(FlowError):
        flow_run.sta_slacks(text)


def test_drv_counts():
    rpt = ("max slew violation count 1\n\n=====\nmax fanout violation count 2\n"
           "max cap violation count 0\nsetup violation count 0\n")
    assert flow_run.drv_counts(rpt) == {"slew": 1, "cap": 0, "fanout": 2}
    with pytest.raises(FlowError):
        flow_run.drv_counts(rpt.replace("max cap violation count 0\n", ""))


OURS = """module stil_sel(D, EN, FS);
  sg13g2_buf_1 u_en_buf (
    .A(EN),
    .X(en_b)
  );
  sg13g2_nand2_1 \\g_din[0].u_nand  (
    .A(D[0]),
    .B(en_b),
    .Y(d_n[0])
  );
endmodule
"""
FLOWS = """module stil_sel (D, EN, FS);
 sg13g2_buf_1 u_en_buf (.A(EN),
    .X(en_b));
 sg13g2_nand2_1 \\g_din[0].u_nand  (.A(D[0]),
    .B(en_b),
    .Y(d_n[0]));
endmodule
"""


def test_same_netlist_in_both_writers_styles():
    assert flow_run.same_netlist(OURS, FLOWS) == 2


@pytest.mark.parametrize("flows", [
    FLOWS.replace("sg13g2_nand2_1", "sg13g2_nand2_2"),
    FLOWS.replace("endmodule", " sg13g2_buf_8 wire1 (.A(net1),\n    .X(ENWB));\nendmodule"),
    FLOWS.replace(" sg13g2_buf_1 u_en_buf (.A(EN),\n    .X(en_b));\n", ""),
])
def test_changed_netlist_fails(flows):
    with pytest.raises(FlowError):
        flow_run.same_netlist(OURS, flows)


def test_empty_netlist_fails():
    with pytest.raises(FlowError):
        flow_run.same_netlist("module stil_sel; endmodule", "module stil_sel; endmodule")


def test_missing_flow_fails_without_figures(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    proc = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert proc.returncode != 0
    assert "_ns =" not in proc.stdout and "route_violations =" not in proc.stdout

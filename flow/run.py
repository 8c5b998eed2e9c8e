#!/usr/bin/env python3
# ============================================================================
# run.py: the stock OpenROAD flow and sign-off timing of stil_sel
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
from collections import Counter

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
NETLIST = os.path.join(ROOT, "build", "stil_sel.v")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "stil_sel.sdc")
STA = os.path.join(ROOT, "flow", "sta.tcl")
CORNERS = ("slow", "fast")
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
# one core: the flow is small (about a minute), and signoff runs benches side by side
NUM_CORES = 1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """The flow could not run, or its reports cannot be trusted."""


def route_violations(log_text):
    """The detailed router's count after its last iteration, from 5_2_route.log."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("no violation count (DRT-0199) in the detailed router's log")
    return int(counts[-1])


def sta_slacks(text):
    """Worst setup and hold slack (ns) over both corners, from flow/sta.tcl's printout.

    Each corner's line must appear exactly once, and every endpoint must be timed."""
    ends = re.findall(r"^sta: endpoints (\d+) untimed (\d+)\s*$", text, re.M)
    if len(ends) != 1:
        raise FlowError("no single endpoint count in the timing run's printout")
    total, n_untimed = (int(x) for x in ends[0])
    if total == 0:
        raise FlowError("the timing run found no endpoint")
    untimed = re.findall(r"^sta: untimed (\S+)\s*$", text, re.M)
    if len(untimed) != n_untimed or len(set(untimed)) != len(untimed):
        raise FlowError(f"{n_untimed} untimed endpoints counted, {len(untimed)} listed")
    if untimed:
        raise FlowError(f"{len(untimed)} of {total} endpoints are not timed: {', '.join(untimed[:5])}")
    slacks = {}
    for corner in CORNERS:
        lines = re.findall(rf"^sta: {corner} setup ({NUMBER}) hold ({NUMBER})\s*$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"no single slack line for the {corner} corner in the timing run")
        slacks[corner] = tuple(float(x) for x in lines[0])
    setup = min(s for s, _ in slacks.values())
    hold = min(h for _, h in slacks.values())
    return setup, hold, slacks


def drv_counts(report_text):
    """The flow's counts of pins past the Liberty's max slew, max capacitance and max
    fanout (6_finish.rpt). They are design rules of the library, not timing: printed, not
    judged."""
    counts = {}
    for kind in ("slew", "cap", "fanout"):
        found = re.findall(rf"^max {kind} violation count (\d+)\s*$", report_text, re.M)
        if len(found) != 1:
            raise FlowError(f"no single max {kind} violation count in the flow's final report")
        counts[kind] = int(found[0])
    return counts


def cells(verilog_text):
    """Counter of (cell, instance) over the kit cells instanced in a gate netlist."""
    found = re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", verilog_text, re.M)
    return Counter((cell, inst.lstrip("\\")) for cell, inst in found)


def same_netlist(ours, flows):
    """Raise unless the flow's final netlist holds exactly the project's instances."""
    a, b = cells(ours), cells(flows)
    if not a:
        raise FlowError("no kit cell in the project's netlist")
    if a != b:
        added = sorted((b - a).elements())[:10]
        removed = sorted((a - b).elements())[:10]
        raise FlowError(f"the flow changed the netlist: added {added}, removed {removed}")
    return sum(a.values())


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point to the stock flow")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    if not os.path.isfile(NETLIST):
        raise FlowError(f"missing netlist {NETLIST}: run `make -C syn`")

    work = os.path.join(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR") \
        else os.path.join(ROOT, "build", "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    env = dict(os.environ, STIL_ROOT=ROOT)
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"NUM_CORES={NUM_CORES}"]
    with open(os.path.join(work, "flow.log"), "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0:
        tail = open(os.path.join(work, "flow.log")).read().splitlines()[-20:]
        raise FlowError(f"the stock flow failed (exit {rc}); its log ends:\n" + "\n".join(tail))

    sub = os.path.join("ihp-sg13g2", "stil_sel", "base")
    results = os.path.join(work, "results", sub)
    logs = os.path.join(work, "logs", sub)
    for f in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not os.path.isfile(os.path.join(results, f)):
            raise FlowError(f"the flow wrote no {f}")
    route_log = os.path.join(logs, "5_2_route.log")
    if not os.path.isfile(route_log):
        raise FlowError("the flow wrote no detailed routing log")
    n_cells = same_netlist(open(NETLIST).read(), open(os.path.join(results, "6_final.v")).read())
    violations = route_violations(open(route_log).read())
    finish = os.path.join(work, "reports", sub, "6_finish.rpt")
    if not os.path.isfile(finish):
        raise FlowError("the flow wrote no final report")
    drv = drv_counts(open(finish).read())

    lib_dir = os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib")
    env.update(RESULTS=results, SDC=SDC, SLOW_LIB=os.path.join(lib_dir, LIBS["slow"]),
               FAST_LIB=os.path.join(lib_dir, LIBS["fast"]))
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", STA],
                          capture_output=True, text=True, env=env, cwd=work)
    with open(os.path.join(work, "sta.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise FlowError(f"the timing run failed (exit {proc.returncode}):\n{proc.stderr[-2000:]}")
    setup, hold, slacks = sta_slacks(proc.stdout)

    print(f"flow: {n_cells} cells placed and routed as the project's netlist has them")
    for corner in CORNERS:
        print(f"flow: {corner} corner: setup slack {slacks[corner][0]:.3f} ns, "
              f"hold slack {slacks[corner][1]:.3f} ns")
    print(f"flow: pins past the Liberty's limits (not judged): max slew {drv['slew']}, "
          f"max capacitance {drv['cap']}, max fanout {drv['fanout']} (6_finish.rpt)")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as err:
        print(f"flow bench: {err}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""The `logic` command bench: the self-checking Icarus bench tests/logic/tb_stil_sel.sv on
the RTL (rtl/stil_sel.sv) and on the synthesised gate netlist (build/stil_sel.v, from
`make -C syn`), each with the kit's Verilog cell models.

Prints `failures = N` (failed checks, both designs together) and `x_outputs = N` (unknown
outputs in the reset test, both designs together). Exits non-zero, printing no figure,
when a tool, the kit or the netlist is missing, a compile or a simulation fails, or a
simulation's printout is garbled or incomplete.

Work files go to $SIGNOFF_DIR/logic, else build/logic: the compiled benches, and a copy of
the kit's cell models without their specify blocks (Icarus cannot read their edge paths
with ifnone; the kit's file itself is untouched), the latches' delayed_<PIN> nets assigned
from their pins (functional_models).
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TB = os.path.join(ROOT, "tests", "logic", "tb_stil_sel.sv")
DESIGNS = (("rtl", os.path.join(ROOT, "rtl", "stil_sel.sv")),
           ("gates", os.path.join(ROOT, "build", "stil_sel.v")))
# the bench applies every one of the 4096 input vectors twice, and six reset cases
VECTORS = 8192
RESETS = 6
FIGURES = ("vectors", "resets", "failures", "x_outputs")


class BenchError(Exception):
    """The bench could not run, or its printout cannot be trusted."""


def parse(text, name="simulation"):
    """The figures of one simulation's printout, as a dict of ints.

    Each of vectors, resets, failures and x_outputs must appear exactly once as
    `NAME = INTEGER`, the counts of vectors and reset cases must be the bench's, and the
    printout must end with `end of bench`."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m or m.group(1) not in FIGURES:
            continue
        key, value = m.groups()
        if key in found:
            raise BenchError(f"{name}: {key} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name}: {key} is not a count: {value!r}")
        found[key] = int(value)
    missing = [k for k in FIGURES if k not in found]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in its printout")
    if "end of bench" not in [line.strip() for line in text.splitlines()]:
        raise BenchError(f"{name}: the printout does not reach its end")
    if found["vectors"] != VECTORS:
        raise BenchError(f"{name}: {found['vectors']} vectors applied, {VECTORS} expected")
    if found["resets"] != RESETS:
        raise BenchError(f"{name}: {found['resets']} reset cases, {RESETS} expected")
    return found


def combine(results):
    """failures and x_outputs summed over the designs; results maps design -> parse()."""
    if [d for d, _ in DESIGNS] != list(results):
        raise BenchError(f"results for {list(results)}, expected {[d for d, _ in DESIGNS]}")
    return {"failures": sum(r["failures"] for r in results.values()),
            "x_outputs": sum(r["x_outputs"] for r in results.values())}


def functional_models(text):
    """The kit's cell models without their specify blocks. A sequential cell's model takes
    its inputs through `delayed_<PIN>` nets that only the timing checks of its specify block
    drive ($setuphold, $recrem); with the block gone each is assigned from its pin, so the
    cell works with no delay (as the combinational cells do)."""
    out = []
    inside = False
    for line in text.splitlines(keepends=True):
        if re.match(r"\s*specify\b", line):
            inside = True
        if not inside:
            out.append(line)
            m = re.match(r"\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", line)
            if m:
                for net in re.split(r"\s*,\s*", m.group(1)):
                    out.append(f"\tassign {net} = {net[len('delayed_'):]};\n")
        if re.match(r"\s*endspecify\b", line):
            inside = False
    return "".join(out)


def run(cmd, what):
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"{what} failed (exit {proc.returncode}):\n{proc.stdout}{proc.stderr}")
    return proc.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    kit_v = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    cells, udp = os.path.join(kit_v, "sg13g2_stdcell.v"), os.path.join(kit_v, "sg13g2_udp.v")
    for path in (cells, udp, TB) + tuple(p for _, p in DESIGNS):
        if not os.path.isfile(path):
            raise BenchError(f"missing file: {path} (the netlist comes from `make -C syn`)")

    work = os.path.join(os.environ["SIGNOFF_DIR"], "logic") if os.environ.get("SIGNOFF_DIR") \
        else os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    func = os.path.join(work, "sg13g2_stdcell_func.v")
    with open(cells) as src, open(func, "w") as dst:
        dst.write(functional_models(src.read()))

    results = {}
    for name, design in DESIGNS:
        vvp = os.path.join(work, f"tb_{name}.vvp")
        run(["iverilog", "-g2012", "-o", vvp, TB, design, func, udp], f"iverilog ({name})")
        out = run(["vvp", "-n", vvp], f"vvp ({name})")
        with open(os.path.join(work, f"tb_{name}.log"), "w") as fh:
            fh.write(out)
        for line in out.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}")
        results[name] = parse(out, name)
        r = results[name]
        print(f"{name}: {r['vectors']} vectors, {r['resets']} reset cases, "
              f"{r['failures']} failed, {r['x_outputs']} unknown outputs")
    figures = combine(results)
    print(f"failures = {figures['failures']}")
    print(f"x_outputs = {figures['x_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        sys.exit(1)

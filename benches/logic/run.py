#!/usr/bin/env python3
# ============================================================================
# run.py: the logic bench, Icarus on the RTL and gate netlist
# ============================================================================
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TB = os.path.join(ROOT, "tests", "logic", "tb_stil_sel.sv")
DESIGNS = (("rtl", os.path.join(ROOT, "rtl", "stil_sel.sv")),
           ("gates", os.path.join(ROOT, "build", "stil_sel.v")))
VECTORS = 8192
RESETS = 7
CASES = 9
FIGURES = ("vectors", "resets", "cases", "failures", "x_outputs")
# every kit cell's output switches this long after its inputs (ns)
CELL_DELAY = 0.1
PRIMITIVE = re.compile(r"^(\s*)(\w+)(\s*)\(\s*(\w+)\s*,")


class BenchError(Exception):
    """The bench could not run, or its printout cannot be trusted."""


def parse(text, name="simulation"):
    """The figures of one simulation's printout, as a dict of ints.

    Each figure must appear exactly once as `NAME = INTEGER`, the counts of vectors, reset
    cases and directed cases must be the bench's, and the printout must end with
    `end of bench`."""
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
    if found["cases"] != CASES:
        raise BenchError(f"{name}: {found['cases']} directed cases, {CASES} expected")
    return found


def combine(results):
    """failures and x_outputs summed over the designs; results maps design -> parse()."""
    if [d for d, _ in DESIGNS] != list(results):
        raise BenchError(f"results for {list(results)}, expected {[d for d, _ in DESIGNS]}")
    return {"failures": sum(r["failures"] for r in results.values()),
            "x_outputs": sum(r["x_outputs"] for r in results.values())}


def functional_models(text):
    """The kit's cell models without their specify blocks, and with a delay on each cell.

    A sequential cell's model takes its inputs through `delayed_<PIN>` nets that only the
    timing checks of its specify block drive ($setuphold, $recrem); with the block gone each
    is assigned from its pin. Every primitive that drives a cell's output gets CELL_DELAY,
    so that two paths racing to a latch resolve by their number of cells, never by the
    simulator's order of events."""
    out = []
    inside = False
    outputs = set()
    for line in text.splitlines(keepends=True):
        if re.match(r"\s*module\b", line):
            outputs = set()
        if re.match(r"\s*specify\b", line):
            inside = True
        if not inside:
            m = re.match(r"\s*output\s+([^;]+);", line)
            if m:
                outputs |= {name.strip() for name in m.group(1).split(",")}
            m = PRIMITIVE.match(line)
            if m and m.group(4) in outputs and m.group(2) not in ("module", "output", "input"):
                line = f"{m.group(1)}{m.group(2)} #({CELL_DELAY}) {line[m.end(3):]}"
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
        print(f"{name}: {r['vectors']} vectors, {r['resets']} reset cases, {r['cases']} "
              f"directed cases, {r['failures']} failed, {r['x_outputs']} unknown outputs")
    figures = combine(results)
    print(f"failures = {figures['failures']}")
    print(f"x_outputs = {figures['x_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        sys.exit(1)

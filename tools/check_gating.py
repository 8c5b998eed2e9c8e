#!/usr/bin/env python3
# ============================================================================
# check_gating.py: power-down gating of the select logic's inputs
# ============================================================================
import argparse
import json
import sys

NAND = "sg13g2_nand2_1"
# buffers and delay cells pass EN on unchanged
BUFFERS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16",
           "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")


class GatingError(Exception):
    """The netlist does not gate its inputs as required."""


def check(mod, inputs, enable):
    """(gated input bits, EN's buffer). Each input bit must reach one pin, the A pin of a
    kit NAND2 whose B is the buffered EN: the output of the one kit buffer that EN reaches,
    or of a buffer or delay cell fed from it through such cells alone. Raises GatingError
    otherwise."""
    ports, cells = mod["ports"], mod["cells"]
    loads = {}       # bit -> [(cell name, pin)] of input pins
    driver = {}      # bit -> (cell name, pin)
    for cname, cell in cells.items():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if cell.get("port_directions", {}).get(pin) == "output":
                    driver[bit] = (cname, pin)
                else:
                    loads.setdefault(bit, []).append((cname, pin))
    if enable not in ports or len(ports[enable]["bits"]) != 1:
        raise GatingError(f"no one-bit port {enable}")
    en_bit = ports[enable]["bits"][0]
    en_loads = loads.get(en_bit, [])
    if len(en_loads) != 1 or cells[en_loads[0][0]]["type"] not in BUFFERS or en_loads[0][1] != "A":
        raise GatingError(f"{enable} must reach only the A pin of one kit buffer, reaches {en_loads}")
    buf = en_loads[0][0]
    # the buffered EN: the root buffer's output and every buffer output fed from it
    # through buffers alone
    gate_bits = {cells[buf]["connections"]["X"][0]}
    frontier = list(gate_bits)
    while frontier:
        bit = frontier.pop()
        for cname, pin in loads.get(bit, []):
            cell = cells[cname]
            if cell["type"] in BUFFERS and pin == "A":
                out = cell["connections"]["X"][0]
                if out not in gate_bits:
                    gate_bits.add(out)
                    frontier.append(out)
    count = 0
    for name in inputs:
        if name not in ports:
            raise GatingError(f"no port {name}")
        for i, bit in enumerate(ports[name]["bits"]):
            where = f"{name}[{i}]" if len(ports[name]["bits"]) > 1 else name
            bl = loads.get(bit, [])
            if len(bl) != 1:
                raise GatingError(f"{where} reaches {len(bl)} pins, must reach one NAND2 A pin")
            cname, pin = bl[0]
            cell = cells[cname]
            if cell["type"] != NAND or pin != "A":
                raise GatingError(f"{where} reaches {cell['type']} pin {pin}, not {NAND} pin A")
            if len(cell["connections"]["B"]) != 1 or cell["connections"]["B"][0] not in gate_bits:
                raise GatingError(f"{where}: the NAND2 {cname} has B on another net than the buffered {enable}")
            count += 1
    return count, buf


def main(argv=None):
    ap = argparse.ArgumentParser(description="Checks the power-down input gating of stil_sel "
                                             "in its Yosys JSON netlist.")
    ap.add_argument("netlist")
    ap.add_argument("--top", default="stil_sel")
    ap.add_argument("--inputs", default="D FAST RNG STB")
    ap.add_argument("--enable", default="EN")
    args = ap.parse_args(argv)
    try:
        with open(args.netlist) as fh:
            mod = json.load(fh)["modules"][args.top]
        count, buf = check(mod, args.inputs.split(), args.enable)
    except (OSError, ValueError, KeyError, TypeError) as exc:
        print(f"check_gating: error: unreadable netlist ({exc!r})", file=sys.stderr)
        return 1
    except GatingError as exc:
        print(f"check_gating: error: {exc}", file=sys.stderr)
        return 1
    print(f"check_gating: {count} input bits gated by kept NAND2 first gates, {args.enable} through {buf}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Writes a Yosys gate netlist (write_json) as a SPICE subcircuit of kit cells.

Each instance calls a standard cell with the port order of the kit's SPICE
file (for sg13g2: outputs first, then inputs, then VDD VSS). The subcircuit's
ports are the module's port bits, bus bit i of port P named P<i>, in the order
given by --ports (else declaration order, each bus from its highest bit),
followed by the supplies.

Refused, with a message and exit status 1: a cell that the kit's SPICE does not
define, a pin missing or left over against the kit's port list, a constant or
undriven bit on any pin or port (constants need tie cells), two ports on one
net, a requested port order that is not the module's ports, a garbled JSON.

Usage: netlist2spice.py NETLIST.json KIT.spice [-o OUT.spice] [--top NAME]
                        [--ports "D7 D6 ... VDD VSS"] [--supplies "VDD VSS"]
"""
import argparse
import json
import re
import sys


class NetlistError(Exception):
    """The netlist cannot be written as SPICE."""


def read_kit_ports(path):
    """Map each .subckt name in a SPICE file to its list of ports."""
    with open(path) as fh:
        text = fh.read()
    # join '+' continuation lines
    text = re.sub(r"\n[ \t]*\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def load_module(path, top=None):
    """The top module's dict from a Yosys JSON file."""
    try:
        with open(path) as fh:
            data = json.load(fh)
        modules = data["modules"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise NetlistError(f"{path}: not a Yosys JSON netlist ({exc})") from None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path}: 'modules' is not a table")
    if top is None:
        tops = [name for name, mod in modules.items()
                if isinstance(mod, dict) and str(mod.get("attributes", {}).get("top", "0")).strip("0")]
        if len(tops) != 1:
            raise NetlistError(f"{path}: {len(tops)} top modules; name one with --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    mod = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(mod.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no '{key}' table")
    return top, mod


def spice_name(name):
    """A Yosys name as a SPICE node or instance name."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return re.sub(r"_+", "_", name).strip("_") or "n"


def port_bits(mod):
    """Ordered (bit name, net bit, direction) for every port bit, in declaration order."""
    out = []
    for pname, port in mod["ports"].items():
        bits = port.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {pname} has no bits")
        offset = int(port.get("offset", 0))
        if len(bits) == 1 and "offset" not in port:
            names = [pname]
        else:
            names = [f"{pname}{offset + i}" for i in range(len(bits))]
        if not port.get("upto"):
            pairs = list(zip(names, bits))[::-1]   # highest bit first, as declared [N:0]
        else:
            pairs = list(zip(names, bits))
        out += [(spice_name(n), b, port.get("direction")) for n, b in pairs]
    return out


def convert(json_path, kit_spice, top=None, order=None, supplies=("VDD", "VSS")):
    """The SPICE text of the module in json_path, using the kit's ports."""
    kit = read_kit_ports(kit_spice)
    top, mod = load_module(json_path, top)
    pbits = port_bits(mod)

    node = {}
    for name, bit, _ in pbits:
        if not isinstance(bit, int):
            raise NetlistError(f"port bit {name} is the constant {bit!r}: drive it from a tie cell")
        if bit in node:
            raise NetlistError(f"ports {node[bit]} and {name} share one net")
        node[bit] = name
    used = set(node.values()) | set(supplies)
    for nname, net in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        bits = net.get("bits", [])
        for i, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in node:
                continue
            base = spice_name(nname) + (f"_{i}" if len(bits) > 1 else "")
            if net.get("hide_name"):
                base = f"n{bit}"
            name, k = base, 1
            while name in used:
                name, k = f"{base}_{k}", k + 1
            node[bit] = name
            used.add(name)

    def net_of(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to the constant {bit!r}: use a tie cell")
        if bit not in node:
            node[bit] = f"n{bit}"
        return node[bit]

    lines = []
    inst_names = set()
    for cname, cell in mod["cells"].items():
        ctype = cell.get("type")
        conns = cell.get("connections")
        if not isinstance(conns, dict):
            raise NetlistError(f"cell {cname} has no connections")
        if ctype not in kit:
            raise NetlistError(f"cell {cname} of type {ctype} is not in {kit_spice}")
        kit_pins = kit[ctype]
        extra = set(conns) - set(kit_pins)
        if extra:
            raise NetlistError(f"cell {cname} ({ctype}) has pins {sorted(extra)} that the kit's SPICE lacks")
        nodes = []
        for pin in kit_pins:
            if pin in supplies:
                nodes.append(pin)
                continue
            bits = conns.get(pin)
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cname} ({ctype}) pin {pin} is unconnected or not one bit")
            nodes.append(net_of(bits[0], f"cell {cname} pin {pin}"))
        # synthesis-made cells (hidden names) are numbered; named ones keep their name
        inst = f"Xg{len(lines)}" if cell.get("hide_name") else "X" + spice_name(cname)
        base, k = inst, 1
        while inst.lower() in inst_names:
            inst, k = f"{base}_{k}", k + 1
        inst_names.add(inst.lower())
        lines.append(f"{inst} {' '.join(nodes)} {ctype}")

    names = [name for name, _, _ in pbits]
    if order is None:
        order = names + list(supplies)
    else:
        if sorted(order) != sorted(names + list(supplies)):
            missing = set(names + list(supplies)) - set(order)
            extra = set(order) - set(names + list(supplies))
            raise NetlistError(f"--ports differs from the module: missing {sorted(missing)}, extra {sorted(extra)}")
    head = [f"* {top}: written by tools/netlist2spice.py from {json_path}; do not edit by hand.",
            "* Instances call the kit's standard cells with the port order of its SPICE file."]
    sub = [f".subckt {top}"]
    for word in order:
        if len(sub[-1]) + len(word) > 98:
            sub.append("+")
        sub[-1] += " " + word
    return "\n".join(head + sub + lines + [f".ends {top}"]) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("kit_spice")
    ap.add_argument("-o", "--output")
    ap.add_argument("--top")
    ap.add_argument("--ports", help="subcircuit port order, space-separated, supplies included")
    ap.add_argument("--supplies", default="VDD VSS")
    args = ap.parse_args(argv)
    try:
        text = convert(args.netlist, args.kit_spice, args.top,
                       args.ports.split() if args.ports else None, tuple(args.supplies.split()))
    except (NetlistError, OSError) as exc:
        print(f"netlist2spice: error: {exc}", file=sys.stderr)
        return 1
    if args.output:
        with open(args.output, "w") as fh:
            fh.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

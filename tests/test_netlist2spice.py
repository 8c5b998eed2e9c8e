# ============================================================================
# test_netlist2spice.py: SPICE writer and gating check on tiny netlists
# ============================================================================
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import check_gating  # noqa: E402
import netlist2spice  # noqa: E402

KIT = """\
* a two-cell kit
.subckt inv_x Y A VDD VSS
XP Y A VDD VDD pmos_x w=1u
XN Y A VSS VSS nmos_x w=1u
.ends
.subckt nand_x Y A
+ B VDD VSS
.ends
"""


def tiny(cells=None, ports=None):
    """Y = ~(A & B) through nand_x, then Z = ~Y through inv_x; A is a 2-bit bus."""
    ports = ports or {
        "A": {"direction": "input", "bits": [2, 3]},
        "B": {"direction": "input", "bits": [4]},
        "Z": {"direction": "output", "bits": [6]},
    }
    cells = cells or {
        "u_nand": {"type": "nand_x", "port_directions": {"Y": "output", "A": "input", "B": "input"},
                   "connections": {"Y": [5], "A": [3], "B": [4]}},
        "$abc$1$x": {"hide_name": 1, "type": "inv_x", "port_directions": {"Y": "output", "A": "input"},
                     "connections": {"Y": [6], "A": [5]}},
        "u_inv2": {"type": "inv_x", "port_directions": {"Y": "output", "A": "input"},
                   "connections": {"Y": [7], "A": [2]}},
    }
    return {"modules": {"top": {"attributes": {"top": "00000000000000000000000000000001"},
                                "ports": ports, "cells": cells,
                                "netnames": {"mid": {"bits": [5]}, "$abc$1$n7": {"hide_name": 1, "bits": [7]}}}}}


def write(tmp_path, netlist, text=None):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    js = tmp_path / "n.json"
    js.write_text(text if text is not None else json.dumps(netlist))
    return str(js), str(kit)


def test_known_answer(tmp_path):
    js, kit = write(tmp_path, tiny())
    out = netlist2spice.convert(js, kit, order="A1 A0 B Z VDD VSS".split())
    body = [ln for ln in out.splitlines() if not ln.startswith("*")]
    assert body == [
        ".subckt top A1 A0 B Z VDD VSS",
        "Xu_nand mid A1 B VDD VSS nand_x",   # outputs first, as the kit's port order
        "Xg1 Z mid VDD VSS inv_x",
        "Xu_inv2 n7 A0 VDD VSS inv_x",
        ".ends top",
    ]


def test_default_order_highest_bit_first(tmp_path):
    js, kit = write(tmp_path, tiny())
    out = netlist2spice.convert(js, kit)
    assert ".subckt top A1 A0 B Z VDD VSS" in out


def test_cell_missing_from_kit_fails(tmp_path):
    net = tiny()
    net["modules"]["top"]["cells"]["u_inv2"]["type"] = "xor_x"
    js, kit = write(tmp_path, net)
    with pytest.raises(netlist2spice.NetlistError, match="xor_x"):
        netlist2spice.convert(js, kit)
    assert netlist2spice.main([js, kit]) == 1


def test_garbled_json_fails(tmp_path):
    js, kit = write(tmp_path, None, text='{"modules": {"top": ')
    with pytest.raises(netlist2spice.NetlistError, match="not a Yosys JSON"):
        netlist2spice.convert(js, kit)
    assert netlist2spice.main([js, kit]) == 1


def test_constant_on_pin_fails(tmp_path):
    net = tiny()
    net["modules"]["top"]["cells"]["u_nand"]["connections"]["B"] = ["1"]
    js, kit = write(tmp_path, net)
    with pytest.raises(netlist2spice.NetlistError, match="tie cell"):
        netlist2spice.convert(js, kit)


def test_two_ports_on_one_net_fail(tmp_path):
    net = tiny()
    net["modules"]["top"]["ports"]["W"] = {"direction": "output", "bits": [6]}
    js, kit = write(tmp_path, net)
    with pytest.raises(netlist2spice.NetlistError, match="share one net"):
        netlist2spice.convert(js, kit)


def test_wrong_port_order_fails(tmp_path):
    js, kit = write(tmp_path, tiny())
    with pytest.raises(netlist2spice.NetlistError, match="missing"):
        netlist2spice.convert(js, kit, order="A1 A0 Z VDD VSS".split())


def gated(b_bit=9, a_load=None):
    """D[1:0] through NAND2 first gates with B on the buffered EN (bit 9)."""
    nd = {"Y": "output", "A": "input", "B": "input"}
    cells = {
        "u_en": {"type": "sg13g2_buf_4", "port_directions": {"X": "output", "A": "input"},
                 "connections": {"X": [9], "A": [4]}},
        "u0": {"type": "sg13g2_nand2_1", "port_directions": nd, "connections": {"Y": [10], "A": [2], "B": [9]}},
        "u1": {"type": "sg13g2_nand2_1", "port_directions": nd,
               "connections": {"Y": [11], "A": [3], "B": [b_bit]}},
    }
    if a_load:
        cells["extra"] = a_load
    return {"ports": {"D": {"direction": "input", "bits": [2, 3]}, "EN": {"direction": "input", "bits": [4]}},
            "cells": cells, "netnames": {}}


def test_gating_known_answer():
    assert check_gating.check(gated(), ["D"], "EN") == (2, "u_en")


def test_gating_on_wrong_net_fails():
    with pytest.raises(check_gating.GatingError, match="B on another net"):
        check_gating.check(gated(b_bit=12), ["D"], "EN")


def test_input_reaching_a_second_gate_fails():
    extra = {"type": "sg13g2_inv_1", "port_directions": {"Y": "output", "A": "input"},
             "connections": {"Y": [12], "A": [3]}}
    with pytest.raises(check_gating.GatingError, match="reaches 2 pins"):
        check_gating.check(gated(a_load=extra), ["D"], "EN")


def test_gating_garbled_json_fails(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("[1, 2")
    assert check_gating.main([str(bad)]) == 1


def _cell(kind, out, inp):
    pin = "Y" if "inv" in kind else "X"
    return {"type": kind, "port_directions": {pin: "output", "A": "input"},
            "connections": {pin: [out], "A": [inp]}}


def test_gating_through_a_buffer_tree_passes():
    # u1's B from a second-level buffer fed by the root buffer u_en
    mod = gated(b_bit=13, a_load=_cell("sg13g2_buf_1", 13, 9))
    assert check_gating.check(mod, ["D"], "EN") == (2, "u_en")


def test_gating_through_a_delay_cell_passes():
    mod = gated(b_bit=13, a_load=_cell("sg13g2_dlygate4sd3_1", 13, 9))
    assert check_gating.check(mod, ["D"], "EN") == (2, "u_en")


def test_gating_through_an_inverter_fails():
    # an inverter is not a buffer: its output is not the buffered EN
    mod = gated(b_bit=13, a_load=_cell("sg13g2_inv_1", 13, 9))
    with pytest.raises(check_gating.GatingError, match="B on another net"):
        check_gating.check(mod, ["D"], "EN")

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"

KIT = """* two kit cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB
+ VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
"""

# top: one instance of "gated" on rail vg and one of "always" on VDD.
# gated: y = !a, and bus z[1:0] = {nand(a, 1), a_n}.
NETLIST = {
    "modules": {
        "sky130_fd_sc_hd__inv_1": {"attributes": {"blackbox": "00000000000000000000000000000001"},
                                   "ports": {"A": {"direction": "input", "bits": [2]},
                                             "Y": {"direction": "output", "bits": [3]}},
                                   "cells": {}, "netnames": {}},
        "gated": {
            "attributes": {},
            "ports": {"a": {"direction": "input", "bits": [2]},
                      "y": {"direction": "output", "bits": [3]},
                      "z": {"direction": "output", "bits": [3, 4]}},
            "cells": {},
            "netnames": {},
        },
        "always": {
            "attributes": {},
            "ports": {"a": {"direction": "input", "bits": [2]},
                      "y": {"direction": "output", "bits": [5]}},
            "cells": {"_1_": {"type": "sky130_fd_sc_hd__inv_1",
                              "port_directions": {"A": "input", "Y": "output"},
                              "connections": {"A": [2], "Y": [5]}}},
            "netnames": {},
        },
        "top": {
            "attributes": {"top": "00000000000000000000000000000001"},
            "ports": {"in": {"direction": "input", "bits": [2]},
                      "out": {"direction": "output", "bits": [3, 4, 5]}},
            "cells": {
                "core": {"type": "gated", "connections": {"a": [2], "y": [6], "z": [3, 4]}},
                "keep": {"type": "always", "connections": {"a": [6], "y": [5]}},
            },
            "netnames": {"mid": {"hide_name": 0, "bits": [6]}},
        },
    }
}

# The gated module's y and z[0] share bit 3 in NETLIST, which is an error case.
# The known-answer netlist gives each port its own net.
GOOD = json.loads(json.dumps(NETLIST))
GOOD["modules"]["gated"] = {
    "attributes": {},
    "ports": {"a": {"direction": "input", "bits": [2]},
              "y": {"direction": "output", "bits": [3]},
              "z": {"direction": "output", "bits": [4, 5]}},
    "cells": {
        "_2_": {"type": "sky130_fd_sc_hd__inv_1",
                "port_directions": {"A": "input", "Y": "output"},
                "connections": {"A": [2], "Y": [3]}},
        "_3_": {"type": "sky130_fd_sc_hd__nand2_1",
                "port_directions": {"A": "input", "B": "input", "Y": "output"},
                "connections": {"A": [2], "B": ["1"], "Y": [5]}},
        "_4_": {"type": "sky130_fd_sc_hd__inv_1",
                "port_directions": {"A": "input", "Y": "output"},
                "connections": {"A": [3], "Y": [4]}},
    },
    "netnames": {},
}


def run(tmp_path, netlist, *extra, kit=KIT, rails=("gated=vg", "always=VDD")):
    kit_path = tmp_path / "kit.spice"
    kit_path.write_text(kit)
    json_path = tmp_path / "netlist.json"
    if netlist is not None:
        json_path.write_text(netlist if isinstance(netlist, str) else json.dumps(netlist))
    out = tmp_path / "out.spice"
    command = [sys.executable, str(SCRIPT), "netlist", str(json_path), "--top", "top",
               "--kit", str(kit_path), "--ground", "VSS", "-o", str(out)] + list(extra)
    for rail in rails:
        command += ["--rail", rail]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, (out.read_text() if out.exists() else "")


def body(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = lines.index(f".ends {name}", start)
    return lines[start:end + 1]


def test_known_answer(tmp_path):
    result, text = run(tmp_path, GOOD)
    assert result.returncode == 0, result.stderr
    assert body(text, "gated") == [
        ".subckt gated VPWR VGND a y z1 z0",
        "x_2_ a VGND VGND VPWR VPWR y sky130_fd_sc_hd__inv_1",
        "x_3_ a VPWR VGND VGND VPWR VPWR z1 sky130_fd_sc_hd__nand2_1",
        "x_4_ y VGND VGND VPWR VPWR z0 sky130_fd_sc_hd__inv_1",
        ".ends gated",
    ]
    assert body(text, "always") == [
        ".subckt always VPWR VGND a y",
        "x_1_ a VGND VGND VPWR VPWR y sky130_fd_sc_hd__inv_1",
        ".ends always",
    ]
    assert body(text, "top") == [
        ".subckt top vg VDD VSS in out2 out1 out0",
        "xcore vg VSS in mid out1 out0 gated",
        "xkeep VDD VSS mid out2 always",
        ".ends top",
    ]
    # Only the cells in use are copied, each once.
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1
    assert text.count(".subckt sky130_fd_sc_hd__nand2_1 ") == 1
    assert "sky130_fd_sc_hd__buf_1" not in text


def test_port_order_from_reference(tmp_path):
    reference = tmp_path / "view.spice"
    reference.write_text(".subckt top VDD vg VSS in\n+ out2 out1 out0\n.ends\n")
    result, text = run(tmp_path, GOOD, "--ports-from", str(reference))
    assert result.returncode == 0, result.stderr
    assert ".subckt top VDD vg VSS in out2 out1 out0" in text


def test_port_set_differs_from_reference(tmp_path):
    reference = tmp_path / "view.spice"
    reference.write_text(".subckt top VDD vg VSS in out2 out1 extra\n.ends\n")
    result, _ = run(tmp_path, GOOD, "--ports-from", str(reference))
    assert result.returncode != 0
    assert "differ" in result.stderr


def test_instance_without_rail_fails(tmp_path):
    result, _ = run(tmp_path, GOOD, rails=("gated=vg",))
    assert result.returncode != 0
    assert "no --rail for instance keep" in result.stderr


def test_ports_sharing_a_net_fail(tmp_path):
    result, _ = run(tmp_path, NETLIST)
    assert result.returncode != 0
    assert "share one net" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result, text = run(tmp_path, None)
    assert result.returncode != 0
    assert text == ""


def test_garbled_netlist_fails(tmp_path):
    result, text = run(tmp_path, '{"modules": {"top": {"ports": ')
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr


def test_unknown_cell_fails(tmp_path):
    netlist = json.loads(json.dumps(GOOD))
    netlist["modules"]["always"]["cells"]["_1_"]["type"] = "sky130_fd_sc_hd__inv_7"
    result, _ = run(tmp_path, netlist)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_7" in result.stderr


def test_undefined_constant_fails(tmp_path):
    netlist = json.loads(json.dumps(GOOD))
    netlist["modules"]["gated"]["cells"]["_3_"]["connections"]["B"] = ["x"]
    result, _ = run(tmp_path, netlist)
    assert result.returncode != 0
    assert "undefined constant" in result.stderr


def test_kit_without_ends_fails(tmp_path):
    result, _ = run(tmp_path, GOOD, kit=".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n")
    assert result.returncode != 0
    assert "no .ends" in result.stderr


def test_cells_copy(tmp_path):
    kit_path = tmp_path / "kit.spice"
    kit_path.write_text(KIT)
    out = tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "cells", "--kit", str(kit_path),
                             "-o", str(out), "sky130_fd_sc_hd__nand2_1"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB\n+ VPWR Y" in text
    assert "inv_1" not in text

    result = subprocess.run([sys.executable, str(SCRIPT), "cells", "--kit", str(kit_path),
                             "-o", str(tmp_path / "none.spice"), "sky130_fd_sc_hd__buf_9"],
                            capture_output=True, text=True)
    assert result.returncode != 0

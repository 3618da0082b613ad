import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_cosim_wrapper.py"

VIEW = """* small view
.subckt blk VDD VSS clk d1 d0 y
abr [%vd(clk VSS)] [d_clk] bridge
acosim [d_clk]
+ [d_d1 d_d0 d_y] model
.ends blk
"""


def run(tmp_path, text):
    view = tmp_path / "view.spice"
    if text is not None:
        view.write_text(text)
    out = tmp_path / "wrapper.v"
    result = subprocess.run([sys.executable, str(SCRIPT), str(view), "--top", "blk",
                             "--instance", "acosim", "--module", "blk_cosim", "-o", str(out)],
                            capture_output=True, text=True)
    return result, (out.read_text() if out.exists() else "")


def test_known_answer(tmp_path):
    result, text = run(tmp_path, VIEW)
    assert result.returncode == 0, result.stderr
    assert "input  wire [0:0] in," in text
    assert "output wire [2:0] out" in text
    assert ".clk (in[0])" in text
    assert ".d ({out[2], out[1]})" in text
    assert ".y (out[0])" in text


def test_bus_bits_keep_their_weight(tmp_path):
    # d0 listed first is the MSB of out, but still bit 0 of d.
    text = VIEW.replace(".subckt blk VDD VSS clk d1 d0 y", ".subckt blk VDD VSS clk d0 d1 y")
    text = text.replace("[d_d1 d_d0 d_y]", "[d_d0 d_d1 d_y]")
    result, wrapper = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert ".d ({out[1], out[2]})" in wrapper


def test_order_mismatch_fails(tmp_path):
    result, text = run(tmp_path, VIEW.replace("[d_d1 d_d0 d_y]", "[d_d0 d_d1 d_y]"))
    assert result.returncode != 0
    assert "order" in result.stderr
    assert text == ""


def test_missing_view_fails(tmp_path):
    result, _ = run(tmp_path, None)
    assert result.returncode != 0


def test_garbled_instance_fails(tmp_path):
    result, _ = run(tmp_path, VIEW.replace("[d_d1 d_d0 d_y] model", "d_d1 d_d0 d_y model"))
    assert result.returncode != 0


def test_project_view(tmp_path):
    out = tmp_path / "logic_cosim.v"
    result = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "cells" / "logic_cosim.spice"),
                             "--top", "ammdiodethermal_logic", "--instance", "acosim",
                             "--module", "logic_cosim", "-o", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "input  wire [2:0] in," in text
    assert "output wire [30:0] out" in text
    assert ".clk (in[2])" in text
    assert ".valid (out[0])" in text

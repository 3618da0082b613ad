import subprocess
import sys
from pathlib import Path

import pytest

from layout.merge_units import NetlistError, merge, subcircuit_ports

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/merge_units_magic.spice"
PORTS = ["vss", "run_a", "cap_a", "cap_b"]
MIM = "sky130_fd_pr__cap_mim_m3_1"


def cards_of(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def test_units_merge_per_pair_of_nets():
    text, groups = merge(CASE.read_text(), "pair", PORTS)
    assert groups[(MIM, ("cap_a", "vss"), (("l", "1.1"), ("w", "1.1")))] == 3
    assert groups[(MIM, ("cap_b", "vss"), (("l", "1.1"), ("w", "1.1")))] == 2
    units = [card for card in cards_of(text) if MIM in card]
    assert ["cap_a", "vss", MIM, "l=1.1", "w=1.1", "m=3", "mult=3"] in [card[1:] for card in units]
    assert ["cap_b", "vss", MIM, "l=1.1", "w=1.1", "m=2", "mult=2"] in [card[1:] for card in units]


def test_units_on_other_nets_or_sizes_stay_apart():
    text, groups = merge(CASE.read_text(), "pair", PORTS)
    assert groups[(MIM, ("vss", "cap_a"), (("l", "1.1"), ("w", "1.1")))] == 1
    assert groups[(MIM, ("cap_a", "vss"), (("l", "2"), ("w", "2")))] == 1
    assert groups[(MIM, ("vss", "vss"), (("l", "1.1"), ("w", "1.1")))] == 1
    assert sum(groups.values()) == 8


def test_ports_follow_the_schematic_and_other_cards_stay():
    text, _ = merge(CASE.read_text(), "pair", PORTS)
    lines = cards_of(text)
    assert lines[0] == [".subckt", "pair", "vss", "run_a", "cap_a", "cap_b"]
    assert lines[-1] == [".ends", "pair"]
    assert ["X7", "a_10_20_", "run_a", "vss", "vss", "sky130_fd_pr__nfet_01v8",
            "ad=0.29", "pd=2.58", "as=0.29", "ps=2.58", "w=1", "l=0.15"] in lines
    assert ["X8", "vss", "a_10_20_", "cap_a", "sky130_fd_pr__pnp_05v5_W3p40L3p40"] in lines
    assert ["C0", "cap_a", "cap_b", "5.36f"] in lines
    assert ["C1", "cap_a", "vss", "2.31p"] in lines


def test_schematic_port_order():
    schematic = (ROOT / "cells/sense_pair.spice").read_text()
    assert subcircuit_ports(schematic, "sense_pair") == ["vdda_g", "vss", "pre_a", "run_a", "pre_b", "run_b", "cap_a", "cap_b"]
    with pytest.raises(NetlistError):
        subcircuit_ports(schematic, "sense_core")


@pytest.mark.parametrize("garbled", [
    ".subckt pair_flat\nX0 cap_a vss sky130_fd_pr__cap_mim_m3_1 l=1.1 w=1.1\n",
    ".subckt pair_flat\nX0 cap_a sky130_fd_pr__cap_mim_m3_1 l=1.1 w=1.1\n.ends\n",
    ".subckt pair_flat\nX0 cap_a vss sky130_fd_pr__cap_mim_m3_1 l=1.1 w=\n.ends\n",
    ".subckt pair_flat\nX0 cap_a vss sky130_fd_pr__cap_mim_m3_1 w=1.1 m=4 mult=4\n.ends\n",
    ".subckt pair_flat\nC0 cap_a vss\n.ends\n",
    ".subckt pair_flat\nQ0 cap_a vss vss pnp\n.ends\n",
    "X0 cap_a vss sky130_fd_pr__cap_mim_m3_1 l=1.1 w=1.1\n",
    "",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(NetlistError):
        merge(garbled, "pair", ["cap_a", "vss"])


def test_missing_port_fails():
    with pytest.raises(NetlistError, match="pre_a"):
        merge(CASE.read_text(), "pair", PORTS + ["pre_a"])


def test_command_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_units.py"), str(tmp_path / "none.spice"),
                           "--schematic", str(ROOT / "cells/sense_pair.spice"), "--name", "sense_pair",
                           "-o", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_wiring_capacitors_keep_one_order():
    text = CASE.read_text()
    lines = text.splitlines()
    wires = [k for k, line in enumerate(lines) if line.startswith("C")]
    assert len(wires) >= 2
    swapped = list(lines)
    swapped[wires[0]], swapped[wires[-1]] = lines[wires[-1]], lines[wires[0]]
    first, _ = merge(text, "pair", PORTS)
    second, _ = merge("\n".join(swapped) + "\n", "pair", PORTS)
    assert first == second
    cards = [card for card in cards_of(first) if card[0].startswith("C")]
    assert [card[1:3] for card in cards] == sorted(card[1:3] for card in cards)
    assert len(cards) == len(wires)

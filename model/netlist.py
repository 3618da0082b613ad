"""Capacitors read from the simulated netlist: MIM groups and wire estimates."""

import re
from pathlib import Path

UNIT_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# MIM of the combined library at each cap corner: ca (F/um2) and dw (um)
MIM_CORNERS = {"typical": (2.0e-15, 0.15), "low": (1.78e-15, 0.055), "high": (2.23e-15, 0.245)}
MIM_MISMATCH = 0.0047  # 1 sigma, over the root of (w + dw)(l + dw) mult


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a value: {text!r}")
    return float(match.group(1)) * UNIT_SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """Instance lines of every subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name].append(line.split("$")[0].split())
    return cells


def mim_groups(text, cell):
    """(top, bottom, w, l, mult) of every MIM instance of a subcircuit."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    groups = []
    for words in cells[cell]:
        if len(words) < 4 or words[3] != "sky130_fd_pr__cap_mim_m3_1":
            continue
        options = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        groups.append((words[1], words[2], value(options["w"]), value(options["l"]),
                       int(value(options.get("mult", "1")))))
    return groups


def units_on(groups, top, bottom):
    """Unit count and unit size of the MIM groups between two nets."""
    found = [g for g in groups if g[0] == top and g[1] == bottom]
    if not found:
        raise NetlistError(f"no MIM from {top} to {bottom}")
    sizes = {(g[2], g[3]) for g in found}
    if len(sizes) != 1:
        raise NetlistError(f"MIMs of several sizes from {top} to {bottom}")
    return sum(g[4] for g in found), sizes.pop()


def mim_capacitance(size_um, units, corner="typical"):
    ca, dw = MIM_CORNERS[corner]
    return ca * (size_um[0] + dw) * (size_um[1] + dw) * units


def mim_sigma(size_um, units, corner="typical"):
    """Relative 1 sigma mismatch of a group of units."""
    _, dw = MIM_CORNERS[corner]
    return MIM_MISMATCH / ((size_um[0] + dw) * (size_um[1] + dw) * units) ** 0.5


def wire_capacitance(path, nets):
    """Sum of the plain capacitors from each net to the top level's VSS."""
    cells = subcircuits(Path(path).read_text())
    if "ammdiodethermal" not in cells:
        raise NetlistError(f"no top level in {path}")
    total = {net: 0.0 for net in nets}
    for words in cells["ammdiodethermal"]:
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = {words[1], words[2]}
        for net in nets:
            if ends == {net, "VSS"}:
                total[net] += value(words[3])
    return total

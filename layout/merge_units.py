#!/usr/bin/env python3
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

UNIT_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)


class NetlistError(Exception):
    pass


def cards(text):
    """SPICE lines with their continuations joined, comments and blank lines dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
            continue
        joined.append((number, stripped))
    return joined


def subcircuit_ports(text, name):
    """The port order of subcircuit name in a schematic."""
    for _, card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise NetlistError(f"the schematic has no subcircuit {name}")


def parse(text):
    """(subcircuit name, its ports, its element cards) of a netlist that holds exactly one subcircuit."""
    name, ports, body, closed = None, None, [], False
    for number, card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"line {number}: a second subcircuit")
            if len(words) < 2:
                raise NetlistError(f"line {number}: a subcircuit with no name")
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            if name is None or closed:
                raise NetlistError(f"line {number}: .ends without its .subckt")
            closed = True
        elif keyword in (".end", ".global"):
            continue
        elif keyword.startswith("."):
            raise NetlistError(f"line {number}: unexpected {words[0]}")
        elif name is None or closed:
            raise NetlistError(f"line {number}: an element outside the subcircuit")
        else:
            body.append((number, words))
    if name is None or not closed:
        raise NetlistError("no complete subcircuit")
    return name, ports, body


def split_instance(number, words):
    """Nodes, model and parameters of an X card whose parameters follow its model as key=value."""
    at = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if at < 3:
        raise NetlistError(f"line {number}: {words[0]} has no model")
    parameters = {}
    for word in words[at:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"line {number}: cannot read {word!r}")
        parameters[key.lower()] = value
    return words[1:at - 1], words[at - 1], parameters


def merge(text, name, ports):
    """The netlist with each group of equal kit units between the same two nets as one m=N mult=N card."""
    _, drawn_ports, body = parse(text)
    nets = set(drawn_ports)
    for number, words in body:
        if len(words) < 3:
            raise NetlistError(f"line {number}: too short to be an element")
        kind = words[0][0].upper()
        if kind == "X":
            nodes, _, _ = split_instance(number, words)
        elif kind in "CR":
            nodes = words[1:3]
            if len(words) != 4:
                raise NetlistError(f"line {number}: {words[0]} needs two nodes and a value")
        else:
            raise NetlistError(f"line {number}: unexpected element {words[0]}")
        nets.update(nodes)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"no net for the ports {' '.join(missing)}")

    # Magic's own names hold characters that ngspice may read otherwise.
    renamed = {net: re.sub(r"[^A-Za-z0-9_]", "_", net) for net in nets}
    clashes = [net for net, count in Counter(renamed.values()).items() if count > 1]
    if clashes:
        raise NetlistError(f"net names clash once cleaned: {' '.join(sorted(clashes))}")

    groups, order, lines, wires = Counter(), [], [], []
    for number, words in body:
        if words[0][0].upper() == "X":
            nodes, model, parameters = split_instance(number, words)
            if model in UNIT_MODELS:
                if len(nodes) != 2 or "m" in parameters or "mult" in parameters:
                    raise NetlistError(f"line {number}: a unit must have two nodes and no multiplier")
                key = (model, tuple(renamed[node] for node in nodes), tuple(sorted(parameters.items())))
                if key not in groups:
                    order.append(key)
                groups[key] += 1
                continue
            nodes = [renamed[node] for node in nodes]
            values = " ".join(f"{key}={value}" for key, value in parameters.items())
            lines.append(f"{words[0]} {' '.join(nodes)} {model} {values}".rstrip())
        elif words[0][0].upper() == "C":
            wires.append((*sorted((renamed[words[1]], renamed[words[2]])), words[3]))
        else:
            lines.append(f"{words[0]} {renamed[words[1]]} {renamed[words[2]]} {words[3]}")

    # Magic writes its wiring capacitors in an order that changes from run to run, and the order
    # moves the simulator's round-off by a few tenths of a microvolt, enough to flip a comparison
    # that sits on its threshold. They are written sorted by their nets and renumbered.
    lines += [f"C{k} {a} {b} {value}" for k, (a, b, value) in enumerate(sorted(wires))]

    merged = []
    for k, group in enumerate(order):
        model, nodes, parameters = group
        values = " ".join(f"{key}={value}" for key, value in parameters)
        count = groups[group]
        merged.append(f"Xunits{k} {' '.join(nodes)} {model} {values} m={count} mult={count}")
    header = [f".subckt {name} {' '.join(renamed[port] for port in ports)}"]
    return "\n".join(header + merged + lines + [f".ends {name}", ""]), groups


def main():
    parser = argparse.ArgumentParser(description="Merge parallel kit units of an extracted netlist.")
    parser.add_argument("netlist", type=Path, help="Magic's flat netlist of the cell")
    parser.add_argument("--schematic", type=Path, required=True, help="the SPICE file that gives the port order")
    parser.add_argument("--name", required=True, help="the subcircuit's name")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    try:
        ports = subcircuit_ports(args.schematic.read_text(), args.name)
        text, groups = merge(args.netlist.read_text(), args.name, ports)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_units: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* {args.name}, extracted by Magic, parallel units merged by layout/merge_units.py\n" + text)
    for (model, nodes, _), count in groups.items():
        print(f"{model} {' '.join(nodes)}: {count} units")


if __name__ == "__main__":
    main()

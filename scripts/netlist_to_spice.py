#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as SPICE subcircuits of kit standard cells.

Every module below the top becomes a subcircuit with VPWR and VGND ahead of its
own ports, and the top powers each instance from the net that --rail names for
it, so one netlist can hold several supply domains.
"""

import argparse
import json
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class NetlistError(Exception):
    pass


# KIT LIBRARY

def read_kit(path):
    """Return {cell: (pins, text)} for every .subckt in a kit SPICE file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error}")

    cells = {}
    name = None
    for line in lines:
        if name is None:
            if line.lower().startswith(".subckt"):
                words = line.split()
                if len(words) < 2:
                    raise NetlistError(f"{path}: bad subcircuit line: {line}")
                name, pins, body, header = words[1], words[2:], [line], True
            continue
        body.append(line)
        if header and line.startswith("+"):
            pins += line[1:].split()
            continue
        header = False
        if line.lower().startswith(".ends"):
            cells[name] = (pins, "\n".join(body))
            name = None
    if name is not None:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuits found")
    return cells


def copy_cells(kit, names, source):
    """Return the kit subcircuits of the named cells, in name order."""
    missing = sorted(set(names) - set(kit))
    if missing:
        raise NetlistError(f"cells not in the kit netlist {source}: {', '.join(missing)}")
    parts = [f"* Kit cells copied from {source}", "* SPDX-License-Identifier: Apache-2.0", ""]
    for name in sorted(set(names)):
        parts.append(kit[name][1])
        parts.append("")
    return "\n".join(parts)


# YOSYS NETLIST

def read_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} holds no modules")
    return modules


def is_blackbox(module):
    attributes = module.get("attributes", {})
    return any(str(attributes.get(key, "0")).strip("0") for key in ("blackbox", "whitebox"))


def bit_names(name, port):
    """SPICE node names of a port's or net's bits, in the order of its bits list."""
    bits = port["bits"]
    offset = port.get("offset", 0)
    if len(bits) == 1 and offset == 0:
        return [name]
    if port.get("upto"):
        indices = [offset + len(bits) - 1 - i for i in range(len(bits))]
    else:
        indices = [offset + i for i in range(len(bits))]
    return [f"{name}{index}" for index in indices]


def sanitize(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Module:
    """One Yosys module with SPICE names for its nets."""

    def __init__(self, name, data):
        self.name = name
        self.data = data
        self.ports = []          # (node, direction, bit), MSB first within a bus
        self.net = {}            # bit -> node name
        self.used = set()
        for port_name, port in data.get("ports", {}).items():
            if not isinstance(port, dict) or "bits" not in port or "direction" not in port:
                raise NetlistError(f"module {name}: port {port_name} is malformed")
            nodes = bit_names(sanitize(port_name), port)
            pairs = list(zip(nodes, port["bits"]))
            for node, bit in reversed(pairs):
                if isinstance(bit, str):
                    raise NetlistError(f"module {name}: port {node} is tied to a constant")
                if bit in self.net:
                    raise NetlistError(
                        f"module {name}: ports {self.net[bit]} and {node} share one net")
                self.net[bit] = node
                self.used.add(node)
                self.ports.append((node, port["direction"], bit))

        # Internal nets: a public name where Yosys kept one, else the bit number.
        names = sorted(data.get("netnames", {}).items(),
                       key=lambda item: (item[1].get("hide_name", 0), item[0]))
        for net_name, net in names:
            if net.get("hide_name", 0):
                continue
            nodes = bit_names(sanitize(net_name), net)
            for node, bit in zip(nodes, net.get("bits", [])):
                if isinstance(bit, int) and bit not in self.net and node not in self.used:
                    self.net[bit] = node
                    self.used.add(node)

    def node(self, bit, power, ground):
        if bit == "0":
            return ground
        if bit == "1":
            if power is None:
                raise NetlistError(f"module {self.name} ties a net high but has no rail of its own")
            return power
        if isinstance(bit, str):
            raise NetlistError(f"module {self.name}: undefined constant '{bit}' in the netlist")
        if bit not in self.net:
            node = f"n{bit}"
            while node in self.used:
                node += "_"
            self.net[bit] = node
            self.used.add(node)
        return self.net[bit]


def cell_lines(module, modules, kit, power, ground, rails, used_cells):
    lines = []
    for cell_name, cell in sorted(module.data.get("cells", {}).items()):
        cell_type = cell.get("type", "")
        connections = cell.get("connections", {})
        instance = "x" + sanitize(cell_name)
        if cell_type in modules and not is_blackbox(modules[cell_type]):
            child = Module(cell_type, modules[cell_type])
            rail = rails.get(cell_name, rails.get(cell_type, power))
            if rail is None:
                raise NetlistError(f"no --rail for instance {cell_name} of {cell_type}")
            nodes = [rail, ground]
            for port_name, port in modules[cell_type]["ports"].items():
                bits = connections.get(port_name)
                if bits is None or len(bits) != len(port["bits"]):
                    raise NetlistError(
                        f"module {module.name}: instance {cell_name} leaves port {port_name} open")
            for child_node, _, child_bit in child.ports:
                port_name, index = find_port(modules[cell_type], child_bit)
                nodes.append(module.node(connections[port_name][index], power, ground))
            lines.append(wrap(f"{instance} {' '.join(nodes)} {sanitize(cell_type)}"))
            continue
        if cell_type not in kit:
            raise NetlistError(
                f"module {module.name}: cell {cell_name} has type {cell_type}, "
                "which is neither a module nor a kit cell")
        used_cells.add(cell_type)
        pins, _ = kit[cell_type]
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(power if POWER_PINS[pin] == "VPWR" else ground)
                continue
            bits = connections.get(pin)
            if bits is None or len(bits) == 0:
                direction = cell.get("port_directions", {}).get(pin) or \
                    modules.get(cell_type, {}).get("ports", {}).get(pin, {}).get("direction")
                if direction == "output":
                    nodes.append(open_node(module, instance, pin))
                    continue
                raise NetlistError(f"module {module.name}: cell {cell_name} leaves pin {pin} open")
            if len(bits) != 1:
                raise NetlistError(f"module {module.name}: cell {cell_name} pin {pin} is not one bit")
            nodes.append(module.node(bits[0], power, ground))
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(
                f"module {module.name}: cell {cell_name} connects pins {sorted(extra)} "
                f"that {cell_type} does not have")
        lines.append(wrap(f"{instance} {' '.join(nodes)} {cell_type}"))
    return lines


def open_node(module, instance, pin):
    node = f"{instance}_{pin}_open"
    module.used.add(node)
    return node


def find_port(module_data, bit):
    for port_name, port in module_data["ports"].items():
        if bit in port["bits"]:
            return port_name, port["bits"].index(bit)
    raise NetlistError("port bit lookup failed")


def subckt_ports_from(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
            ports = words[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return ports
    raise NetlistError(f"{path} has no .subckt {top}")


def convert(netlist, top, kit, rails, ground, port_order=None, kit_source="kit"):
    modules = netlist
    if top not in modules:
        raise NetlistError(f"top module {top} is not in the netlist")

    # Modules in the order they are used, children first.
    order = []

    def visit(name, path):
        if name in path:
            raise NetlistError(f"module {name} instantiates itself")
        for cell in modules[name].get("cells", {}).values():
            child = cell.get("type", "")
            if child in modules and not is_blackbox(modules[child]) and child not in order:
                visit(child, path + [name])
        if name not in order:
            order.append(name)

    visit(top, [])
    unknown = set(rails) - set(order) - {
        cell for cell in modules[top].get("cells", {})}
    if unknown:
        raise NetlistError(f"--rail names no module or instance of {top}: {sorted(unknown)}")

    used_cells = set()
    blocks = []
    for name in order:
        module = Module(name, modules[name])
        if name == top:
            top_rail = rails.get(top)
            if any(cell.get("type") in kit for cell in modules[top].get("cells", {}).values()) \
                    and top_rail is None:
                raise NetlistError(f"top {top} holds kit cells but has no --rail {top}=NET")
            supplies = []
            for rail in list(rails.values()) + [ground]:
                if rail not in supplies:
                    supplies.append(rail)
            signals = [node for node, _, _ in module.ports]
            clash = set(supplies) & set(signals)
            if clash:
                raise NetlistError(f"supply names clash with ports: {sorted(clash)}")
            ports = supplies + signals
            if port_order is not None:
                if sorted(port_order) != sorted(ports) or len(set(port_order)) != len(port_order):
                    missing = sorted(set(ports) - set(port_order))
                    extra = sorted(set(port_order) - set(ports))
                    raise NetlistError(
                        f"ports of {top} differ from the reference: missing {missing}, extra {extra}")
                ports = port_order
            body = cell_lines(module, modules, kit, top_rail, ground, rails, used_cells)
        else:
            ports = ["VPWR", "VGND"] + [node for node, _, _ in module.ports]
            clash = {"VPWR", "VGND"} & {node for node, _, _ in module.ports}
            if clash:
                raise NetlistError(f"module {name}: ports named {sorted(clash)} clash with the rails")
            body = cell_lines(module, modules, kit, "VPWR", "VGND", {}, used_cells)
        blocks.append(format_subckt(sanitize(name), ports, body))

    text = "\n".join(blocks) + "\n" + copy_cells(kit, used_cells, kit_source)
    return text


def wrap(text, width=100):
    """Break a long SPICE line into continuation lines."""
    words = text.split()
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines)


def format_subckt(name, ports, body):
    lines = [wrap(" ".join([".subckt", name] + ports))]
    lines.extend(body)
    lines.append(f".ends {name}")
    lines.append("")
    return "\n".join(lines)


# COMMAND LINE

def parse_rails(items):
    rails = {}
    for item in items or []:
        if "=" not in item:
            raise NetlistError(f"--rail wants MODULE=NET, not {item}")
        key, value = item.split("=", 1)
        if not key or not value:
            raise NetlistError(f"--rail wants MODULE=NET, not {item}")
        rails[key] = value
    return rails


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="convert a Yosys JSON netlist")
    netlist.add_argument("json")
    netlist.add_argument("--top", required=True)
    netlist.add_argument("--kit", required=True)
    netlist.add_argument("--rail", action="append", default=[])
    netlist.add_argument("--ground", default="VSS")
    netlist.add_argument("--ports-from")
    netlist.add_argument("-o", "--output", required=True)

    cells = commands.add_parser("cells", help="copy kit subcircuits")
    cells.add_argument("--kit", required=True)
    cells.add_argument("-o", "--output", required=True)
    cells.add_argument("names", nargs="+")

    args = parser.parse_args(argv)
    try:
        kit = read_kit(args.kit)
        if args.command == "cells":
            text = copy_cells(kit, args.names, args.kit)
        else:
            modules = read_netlist(args.json)
            order = subckt_ports_from(args.ports_from, args.top) if args.ports_from else None
            text = f"* Gate netlist of {args.top}, written from {args.json}\n\n"
            text += convert(modules, args.top, kit, parse_rails(args.rail), args.ground,
                            order, args.kit)
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

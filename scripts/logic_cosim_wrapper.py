#!/usr/bin/env python3
"""Write the Verilog wrapper that d_cosim loads, from the SPICE view's own lists.

vlnggen reorders a module's ports, so the wrapper has one input vector and one
output vector. Their bit order is that of the d_cosim instance in the SPICE view
(the first node is the MSB), once its lists match the .subckt ports.
"""

import argparse
import re
import sys
from pathlib import Path


class WrapperError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WrapperError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_view(text, top, instance, prefix):
    ports = None
    lists = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == top:
            ports = words[2:]
        elif words[0].lower() == instance.lower():
            groups = re.findall(r"\[([^\]]*)\]", line)
            if len(groups) != 2:
                raise WrapperError(f"instance {instance} must have one input and one output list")
            lists = [group.split() for group in groups]
    if ports is None:
        raise WrapperError(f"no .subckt {top}")
    if lists is None:
        raise WrapperError(f"no instance {instance}")

    inputs, outputs = [], []
    for nodes, target in zip(lists, (inputs, outputs)):
        for node in nodes:
            if not node.startswith(prefix):
                raise WrapperError(f"digital node {node} lacks the prefix {prefix}")
            target.append(node[len(prefix):])
    signals = [port for port in ports if port in inputs + outputs]
    if signals != inputs + outputs:
        raise WrapperError(
            f"instance {instance} lists {' '.join(inputs + outputs)}, "
            f"but the subcircuit's order is {' '.join(signals)}")
    return inputs, outputs


def group_bits(names):
    """Map each RTL port to its vector positions, in the port's own bit order."""
    ports = {}
    for position, name in enumerate(names):
        match = re.fullmatch(r"([A-Za-z_]\w*?)(\d+)", name)
        if match:
            ports.setdefault(match.group(1), {})[int(match.group(2))] = position
        else:
            if name in ports:
                raise WrapperError(f"port {name} listed twice")
            ports[name] = position
    for name, bits in ports.items():
        if isinstance(bits, dict) and sorted(bits) != list(range(len(bits))):
            raise WrapperError(f"bus {name} has bits {sorted(bits)}, not 0 to {len(bits) - 1}")
    return ports


def connection(vector, width, bits):
    def bit(position):
        return f"{vector}[{width - 1 - position}]"
    if isinstance(bits, int):
        return bit(bits)
    return "{" + ", ".join(bit(bits[index]) for index in sorted(bits, reverse=True)) + "}"


def wrapper(module, top, inputs, outputs, source):
    lines = [
        f"// d_cosim wrapper of {top}, written from {source}.",
        f"module {module} (",
        f"  input  wire [{len(inputs) - 1}:0] in,",
        f"  output wire [{len(outputs) - 1}:0] out",
        ");",
        "",
        f"  {top} dut (",
    ]
    pins = []
    for vector, names in (("in", inputs), ("out", outputs)):
        for name, bits in group_bits(names).items():
            pins.append(f"    .{name} ({connection(vector, len(names), bits)})")
    lines.append(",\n".join(pins))
    lines += ["  );", "", "endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--instance", required=True)
    parser.add_argument("--module", required=True)
    parser.add_argument("--prefix", default="d_")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.spice).read_text()
        except OSError as error:
            raise WrapperError(f"cannot read {args.spice}: {error}")
        inputs, outputs = read_view(text, args.top, args.instance, args.prefix)
        if not inputs or not outputs:
            raise WrapperError("the instance needs at least one input and one output")
        if len(outputs) > 32 or len(inputs) > 32:
            raise WrapperError("the d_cosim shim handles vectors of at most 32 bits")
        Path(args.output).write_text(wrapper(args.module, args.top, inputs, outputs, args.spice))
    except WrapperError as error:
        print(f"logic_cosim_wrapper: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

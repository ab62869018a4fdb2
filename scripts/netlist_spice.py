"""Write a Yosys gate-level Verilog netlist as a SPICE subcircuit of kit cells.

The output is generated: it names its generator in its first lines and is rebuilt by make.
Cell pins are placed in the order of the kit's SPICE subcircuits, and the supplies are
appended as the cells' VDD and VSS.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


def kit_pin_orders(spice_text):
    """{cell: [pins]} from the .subckt lines of the kit's cell netlist."""
    orders = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def net_name(text):
    """A SPICE node for a Verilog net: escaped names lose their backslash, dots and brackets."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    return re.sub(r"[^\w]", "_", text).lower()


class Nets:
    """Nets joined by assign statements, each written as one node."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, keep, other):
        keep, other = self.find(keep), self.find(other)
        if keep != other:
            self.parent[other] = keep


def parse(verilog):
    """(module name, ports, assigns, instances) of a flat netlist with one module."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", verilog, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise ValueError(f"expected one module, found {len(modules)}")
    name, port_text, body = modules[0]
    ports = [net_name(port) for port in port_text.split(",") if port.strip()]
    widths = re.findall(r"\b(?:input|output|inout)\s+(\[[^\]]*\])", body)
    if widths:
        raise ValueError("bus ports are not handled; the sequencer's ports are single bits")
    assigns = [(net_name(left), net_name(right)) for left, right in
               re.findall(r"\bassign\s+(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]']+)\s*;", body)]
    for left, right in assigns:
        if "'" in right:
            raise ValueError(f"constant assignment to {left}: map constants to tie cells")
    statements = [statement.strip() for statement in body.split(";") if statement.strip()]
    declared = re.compile(r"^(input|output|inout|wire|reg|assign|supply0|supply1)\b")
    for statement in statements:
        if not declared.match(statement) and not statement.startswith("sg13g2_"):
            raise ValueError(f"not a kit cell instance or a declaration: {statement[:60]}")
    instances = []
    for cell, instance, pins in re.findall(r"\b(sg13g2_\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", body, flags=re.S):
        connections = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]+)\s*\)", pins)}
        instances.append((cell, net_name(instance), connections))
    return name, ports, assigns, instances


def distinct_names(verilog):
    """Fail where two Verilog nets would become the same SPICE node."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", verilog, flags=re.S)
    seen = {}
    for net in set(re.findall(r"\b(?:input|output|inout|wire)\s+(\\\S+|\w+)", text)):
        node = net_name(net)
        if seen.setdefault(node, net) != net:
            raise ValueError(f"nets {seen[node]} and {net} both become {node}")


def to_spice(verilog, kit_spice, supplies):
    distinct_names(verilog)
    name, ports, assigns, instances = parse(verilog)
    orders = kit_pin_orders(kit_spice)
    nets = Nets()
    for port in ports:
        nets.find(port)
    for left, right in assigns:
        # a port keeps its own name
        if nets.find(right) in ports:
            nets.join(right, left)
        else:
            nets.join(left, right)
    lines = [f".subckt {name} {' '.join(ports)} {' '.join(supplies)}"]
    for cell, instance, connections in instances:
        if cell not in orders:
            raise ValueError(f"{cell} is not in the kit's cell netlist")
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(supplies[SUPPLIES.index(pin)])
            elif pin in connections:
                nodes.append(nets.find(connections[pin]))
            else:
                raise ValueError(f"{instance}: pin {pin} of {cell} is not connected")
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("verilog", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--supplies", nargs=2, default=["vddd", "vss"])
    args = parser.parse_args(argv)
    try:
        body = to_spice(args.verilog.read_text(), args.kit_spice.read_text(), args.supplies)
    except (OSError, ValueError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by scripts/netlist_spice.py from {args.verilog.name}, the Yosys netlist of rtl/komet_rx_seq.sv\n"
              "* do not edit: make rebuilds it\n")
    args.output.write_text(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())

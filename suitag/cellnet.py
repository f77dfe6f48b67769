"""A flat gate-level Verilog netlist of kit cells as a SPICE subcircuit of the kit's transistor cells."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def kit_ports(text):
    """Port order of each .subckt in a SPICE library."""
    ports = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def name_of(identifier):
    identifier = identifier.strip()
    return identifier[1:] if identifier.startswith("\\") else identifier


def parse(text):
    """The one module of a netlist: (name, ports, instances, aliases), each instance (cell, name, {pin: net})."""
    body = strip(text)
    modules = re.findall(r"\bmodule\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", body, flags=re.S)
    if len(modules) != 1:
        raise ValueError(f"expected one module, found {len(modules)}")
    module, port_list, statements = modules[0]
    ports = [name_of(port) for port in port_list.split(",") if port.strip()]
    instances, aliases = [], []
    for statement in re.split(r";", statements):
        statement = statement.strip()
        if not statement:
            continue
        head = statement.split()[0]
        if head in ("input", "output", "wire", "inout"):
            if re.match(r"\s*\[", statement[len(head):]):
                raise ValueError(f"bus declaration not supported: {statement[:60]}")
            continue
        if head == "assign":
            found = re.fullmatch(r"assign\s+(" + IDENTIFIER + r")\s*=\s*(" + IDENTIFIER + r"|1'b[01])", statement)
            if not found:
                raise ValueError(f"unparsed assign: {statement[:60]}")
            aliases.append((name_of(found.group(1)), name_of(found.group(2))))
            continue
        found = re.fullmatch(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)", statement, flags=re.S)
        if not found:
            raise ValueError(f"unparsed statement: {statement[:60]}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(" + IDENTIFIER + r"|1'b[01])?\s*\)", found.group(3)):
            if pin in pins:
                raise ValueError(f"pin {pin} twice on {name_of(found.group(2))}")
            pins[pin] = name_of(net) if net else None
        instances.append((found.group(1), name_of(found.group(2)), pins))
    return module, ports, instances, aliases


def spice_name(net, used):
    """A node name that ngspice reads as one word; raises on a clash."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    if used.setdefault(name, net) != net:
        raise ValueError(f"nets {used[name]} and {net} both map to node {name}")
    return name


def convert(text, library, subckt=None, order=None):
    """order: the subcircuit's ports, the netlist's own set in another order (a flow may sort them)."""
    module, ports, instances, aliases = parse(text)
    if order is not None:
        if sorted(order) != sorted(ports):
            raise ValueError(f"ports {' '.join(ports)} are not {' '.join(order)}")
        ports = list(order)
    for supply in SUPPLIES:
        if supply in ports:
            raise ValueError(f"the netlist already has a port {supply}")
    constants = {"1'b0": "VSS", "1'b1": "VDD"}
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in aliases:
        if left in ports and right in ports:
            raise ValueError(f"ports {left} and {right} joined by an assign")
        if left in ports:
            alias[right] = left
        else:
            alias[left] = right

    used = {supply: supply for supply in SUPPLIES}
    for port in ports:
        spice_name(port, used)

    def node(net):
        if net in constants:
            return constants[net]
        return spice_name(root(net), used)

    instance_names = {}
    lines = [f".subckt {subckt or module} {' '.join(ports + list(SUPPLIES))}"]
    for cell, name, pins in instances:
        if cell not in library:
            raise ValueError(f"cell {cell} of {name} is not in the kit's SPICE library")
        order = library[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise ValueError(f"{name} ({cell}) has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pins.get(pin) is None:
                nodes.append(spice_name(f"{name}__{pin}_open", used))
            else:
                nodes.append(node(pins[pin]))
        lines.append(f"X{spice_name(name, instance_names)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {subckt or module}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    parser.add_argument("--ports", help="port order of the subcircuit, for example \"CLK RST_N Q\"")
    args = parser.parse_args(argv)
    try:
        library = kit_ports(Path(args.library).read_text())
        order = args.ports.split() if args.ports else None
        text = convert(Path(args.netlist).read_text(), library, order=order)
    except (OSError, ValueError) as error:
        print(f"cellnet: {error}", file=sys.stderr)
        return 1
    head = f"* {args.title}\n" if args.title else ""
    Path(args.output).write_text(head + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

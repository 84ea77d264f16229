#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
SUPPLIES = ["VDD", "VSS"]

IDENTIFIER = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^\d*\s*'\s*[bBhHdDoO]\s*[0-9a-fA-FxXzZ_]+$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*(?:\((.*)\))?$", re.S)
DECLARATION = re.compile(
    rf"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$",
    re.S,
)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"^\.(\w+)\s*\((.*)\)$", re.S)


class NetlistError(Exception):
    pass


def read_cells(path):
    """Return each kit cell's ports in .subckt order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


def strip_comments(text):
    # Blank comments but keep their newlines, so line numbers stay right
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.S)


def split_statements(text, path):
    """Yield (line, statement) for each ';'-terminated statement of one module."""
    statements = []
    start = 0
    for index, char in enumerate(text):
        if char == ";":
            statements.append((start, text[start:index]))
            start = index + 1
    tail = text[start:]

    if tail.strip() != "endmodule":
        line = text.count("\n", 0, start) + 1
        raise NetlistError(f"{path}:{line}: expected a single module closed by endmodule")

    for offset, body in statements:
        skipped = len(body) - len(body.lstrip())
        line = text.count("\n", 0, offset + skipped) + 1
        yield line, body.strip()


def expand(msb, lsb, name):
    if msb is None:
        return [name]
    msb, lsb = int(msb), int(lsb)
    step = -1 if msb >= lsb else 1
    return [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]


def plain(name):
    return name[1:] if name.startswith("\\") else name


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def parse_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")

    module = None
    directions = {}
    declared = set()
    instances = []

    for line, statement in split_statements(strip_comments(text), path):
        where = f"{path}:{line}"

        # Module header
        match = MODULE.match(statement)
        if match:
            if module is not None:
                raise NetlistError(f"{where}: a second module is not supported")
            module = plain(match.group(1))
            continue
        if module is None:
            raise NetlistError(f"{where}: statement before the module header: {statement!r}")

        # Declarations
        match = DECLARATION.match(statement)
        if match:
            kind, msb, lsb, names = match.groups()
            for name in re.split(r"\s*,\s*", names.strip()):
                bits = expand(msb, lsb, plain(name))
                declared.update(bits)
                if kind != "wire":
                    for bit in bits:
                        directions[bit] = kind
            continue

        if statement.startswith("assign"):
            raise NetlistError(f"{where}: assign is not supported, map every net to a cell pin in synthesis")

        # Cell instances
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"{where}: cannot parse {statement!r}")
        cell, name, body = plain(match.group(1)), plain(match.group(2)), match.group(3).strip()
        pins = {}
        for item in body.split(",") if body else []:
            connection = CONNECTION.match(item.strip())
            if not connection:
                raise NetlistError(f"{where}: cannot parse connection {item.strip()!r} of {name}")
            pin, expression = connection.group(1), connection.group(2).strip()
            if pin in pins:
                raise NetlistError(f"{where}: pin {pin} of {name} is connected twice")
            pins[pin] = expression
        instances.append((where, cell, name, pins))

    if module is None:
        raise NetlistError(f"{path}: no module found")
    return module, directions, declared, instances


def resolve(expression, declared, where, label):
    if expression == "":
        raise NetlistError(f"{where}: {label} is unconnected")
    if CONSTANT.match(expression):
        raise NetlistError(
            f"{where}: {label} is tied to the constant {expression}, "
            "remove it in synthesis or tie it with sky130_fd_sc_hd__conb_1"
        )
    match = NET.match(expression)
    if not match:
        raise NetlistError(f"{where}: {label} connects to {expression!r}, which is not a single net")
    name = plain(match.group(1))
    if match.group(2) is not None:
        name = f"{name}[{match.group(2)}]"
    if name not in declared:
        raise NetlistError(f"{where}: {label} connects to the undeclared net {name}")
    return name


def convert(netlist_path, cells_path, ports=None):
    cells = read_cells(cells_path)
    module, directions, declared, instances = parse_netlist(netlist_path)

    # Order the subcircuit ports
    port_bits = list(directions)
    if ports is None:
        ports = SUPPLIES + port_bits
    else:
        missing = sorted(set(port_bits) - set(ports))
        extra = sorted(set(ports) - set(port_bits) - set(SUPPLIES))
        if missing or extra or not set(SUPPLIES) <= set(ports) or len(set(ports)) != len(ports):
            raise NetlistError(
                f"port list {' '.join(ports)} does not match module {module} "
                f"(missing {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'})"
            )
    for supply in SUPPLIES:
        if supply in declared:
            raise NetlistError(f"{netlist_path}: net {supply} clashes with the supply of the same name")

    # Map net names to SPICE nodes
    nodes = {}
    taken = set(SUPPLIES)
    for net in sorted(declared):
        node = spice_name(net)
        if node in taken:
            raise NetlistError(f"{netlist_path}: net {net} maps to the SPICE node {node}, which is taken")
        taken.add(node)
        nodes[net] = node

    # Write one X line per cell
    lines = []
    used = set()
    names = set()
    for where, cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{where}: cell {cell} of instance {name} is not in {cells_path}")
        order = cells[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"{where}: cell {cell} has no pin {pin} (instance {name})")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{where}: supply pin {pin} of {name} must be left to the converter")
        words = []
        for pin in order:
            if pin in SUPPLY_PINS:
                words.append(SUPPLY_PINS[pin])
                continue
            label = f"pin {pin} of {name} ({cell})"
            net = resolve(pins.get(pin, ""), declared, where, label)
            used.add(net)
            words.append(nodes[net])
        instance = "X" + spice_name(name)
        if instance in names:
            raise NetlistError(f"{where}: instance {name} maps to {instance}, which is taken")
        names.add(instance)
        lines.append(f"{instance} {' '.join(words)} {cell}")

    for bit, kind in directions.items():
        if kind == "output" and bit not in used:
            raise NetlistError(f"{netlist_path}: output {bit} is driven by no cell")

    header = [
        f"* Generated by scripts/verilog_to_spice.py from {Path(netlist_path).name}, do not edit",
        f".subckt {module} {' '.join(nodes.get(port, port) for port in ports)}",
    ]
    return "\n".join(header + lines + [f".ends {module}", ""]), len(lines)


def main():
    parser = argparse.ArgumentParser(description="Convert a Yosys gate netlist to a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="gate-level Verilog written by Yosys")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--ports", help="subcircuit port order, supplies included, separated by spaces")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args()

    print(f"verilog_to_spice: reading {args.netlist}")
    try:
        text, count = convert(args.netlist, args.cells, args.ports.split() if args.ports else None)
    except NetlistError as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"verilog_to_spice: wrote {count} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

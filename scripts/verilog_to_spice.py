#!/usr/bin/env python3
"""Turn a Yosys gate-level netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vnwp", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ["vnwp", "vdd", "vss"]
CONSTANTS = {"0": "vss", "1": "vdd"}
OPTIONAL_OUTPUTS = {"HI", "LO", "Q_N"}
DEFAULT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}")
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def plain_name(name):
    """Escaped Verilog names lose the backslash, and a bit select becomes a suffix."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name:
        raise NetlistError("empty net name")
    return name


def expand_range(declaration):
    """Names declared by an input, output or wire statement, one per bit."""
    match = re.fullmatch(rf"\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)\s*",
                         declaration)
    if not match:
        raise NetlistError(f"cannot read declaration '{declaration.strip()}'")
    high, low, names = match.groups()
    result = []
    for name in re.split(r"\s*,\s*", names.strip()):
        name = name.strip()
        if high is None:
            result.append(name)
        else:
            step = 1 if int(high) >= int(low) else -1
            base = name[1:] if name.startswith("\\") else name
            result.extend(f"{base}[{bit}]" for bit in range(int(low), int(high) + step, step))
    return result


def net_of(expression):
    """A connection's net, or None for an open pin."""
    expression = expression.strip()
    if not expression:
        return None
    constant = re.fullmatch(r"1'[bBhH]([01])", expression)
    if constant:
        return CONSTANTS[constant.group(1)]
    if re.fullmatch(rf"{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?", expression):
        return plain_name(re.sub(r"\s+", "", expression) if not expression.startswith("\\")
                          else expression)
    raise NetlistError(f"cannot read connection '{expression}'")


def bit_list(expression, widths):
    """Nets of a concatenation, a part select or a whole vector, most significant first."""
    expression = expression.strip()
    if expression.startswith("{") and expression.endswith("}"):
        items = [item for item in expression[1:-1].split(",") if item.strip()]
        return [net for item in items for net in bit_list(item, widths)]
    constant = re.fullmatch(r"(\d+)'[bB]([01]+)", expression)
    if constant:
        digits = constant.group(2).rjust(int(constant.group(1)), "0")
        return [CONSTANTS[digit] for digit in digits]
    part = re.fullmatch(rf"({IDENTIFIER})\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]", expression)
    if part:
        base, high, low = part.group(1).lstrip("\\"), int(part.group(2)), int(part.group(3))
        step = -1 if high >= low else 1
        return [plain_name(f"{base}[{bit}]") for bit in range(high, low + step, step)]
    if expression.lstrip("\\") in widths and len(widths[expression.lstrip("\\")]) > 1:
        return [plain_name(bit) for bit in reversed(widths[expression.lstrip("\\")])]
    return [net_of(expression)]


def parse_verilog(text):
    text = strip_comments(text)
    module = re.search(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not module:
        raise NetlistError("no module ... endmodule found")
    name = plain_name(module.group(1))
    header = [entry.strip() for entry in module.group(2).split(",") if entry.strip()]
    body = module.group(3)

    widths = {}
    directions = {}
    instances = []
    aliases = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split(None, 1)[0]
        if keyword in ("input", "output", "inout", "wire"):
            bits = expand_range(statement[len(keyword):])
            for bit in bits:
                base = re.sub(r"\[\d+\]$", "", bit.lstrip("\\"))
                if bit not in widths.setdefault(base, []):
                    widths[base].append(bit)
                if keyword != "wire":
                    directions[plain_name(bit)] = keyword
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"cannot read '{statement}'")
            left, right = (bit_list(side, widths) for side in match.groups())
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)}: '{statement[:60]}'")
            aliases.extend(zip(left, right))
            continue
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise NetlistError(f"cannot read statement '{statement[:60]}'")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, expression in re.findall(rf"\.({IDENTIFIER})\s*\(([^()]*)\)", connections):
            pins[pin] = net_of(expression)
        leftover = re.sub(rf"\.({IDENTIFIER})\s*\(([^()]*)\)", "", connections).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"instance {instance}: only named connections are read")
        instances.append((cell, plain_name(instance), pins))

    ports = []
    for entry in header:
        base = entry.lstrip("\\")
        bits = widths.get(base, [entry])
        ports.extend(plain_name(bit) for bit in bits)
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return name, ports, instances, aliases


def resolve_aliases(ports, aliases):
    """Map each net to the one it is assigned from. Two ports on one net cannot be kept apart."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        if left is None or right is None:
            raise NetlistError("assign with an open side")
        left, right = find(left), find(right)
        if left == right:
            continue
        fixed = [net for net in (left, right) if net in ports or net in CONSTANTS.values()]
        if len(fixed) == 2:
            raise NetlistError(f"{left} and {right} would be one net; add a cell between them")
        if left in fixed:
            parent[right] = left
        else:
            parent[left] = right
    return find


def convert(verilog_text, cell_ports, source="netlist"):
    name, ports, instances, aliases = parse_verilog(verilog_text)
    clashes = sorted(set(ports) & set(SUPPLIES))
    if clashes:
        raise NetlistError(f"port {clashes[0]} has the name of a supply of the subcircuit")
    find = resolve_aliases(set(ports), aliases)
    if not instances:
        raise NetlistError("no cell instances")

    lines = [f"* {name}, written by scripts/verilog_to_spice.py from {source}",
             f".subckt {name} " + " ".join(ports + SUPPLIES)]
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} (instance {instance}) is not in the SPICE library")
        order = cell_ports[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nets = []
        for pin in order:
            if pin in POWER:
                nets.append(POWER[pin])
            elif pins.get(pin) is not None:
                nets.append(find(pins[pin]))
            elif pin in OPTIONAL_OUTPUTS:
                # an unused output gets a net of its own, so it ties nothing together
                nets.append(f"open_{instance}_{pin}")
            else:
                raise NetlistError(f"instance {instance}: pin {pin} of {cell} is not connected")
        lines.append(f"x{instance} " + " ".join(nets) + f" {cell}")
    lines.append(f".ends {name}")
    return "\n".join(wrap(line) for line in lines) + "\n"


def wrap(line, width=100):
    if len(line) <= width or line.startswith("*"):
        return line
    words = line.split()
    rows = [words[0]]
    for word in words[1:]:
        if len(rows[-1]) + 1 + len(word) > width:
            rows.append("+ " + word)
        else:
            rows[-1] += " " + word
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", help="SPICE library of the standard cells")
    args = parser.parse_args(argv)

    library = args.cells
    if library is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("error: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        library = os.path.join(root, DEFAULT_LIBRARY)
    try:
        with open(args.verilog) as handle:
            text = handle.read()
        spice = convert(text, read_cell_ports(library), source=args.verilog)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())

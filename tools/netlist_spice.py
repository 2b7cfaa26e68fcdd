#!/usr/bin/env python3
"""Gate netlist to SPICE."""

import argparse
import re
import sys

SUPPLY_PINS = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "vss", "VNB": "vss"}
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$")
RESISTOR = "sky130_fd_pr__res_generic_po"
DIFFUSION_UM = 0.29
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


# Read the Verilog netlist

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    token = re.compile(r"\s*(\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}:;,.=])")
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = token.match(text, position)
        if not match:
            raise NetlistError(f"cannot read Verilog near: {text[position:position + 40]!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of Verilog")
        value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def range(self):
        self.take("[")
        msb = int(self.take())
        self.take(":")
        lsb = int(self.take())
        self.take("]")
        return msb, lsb

    def expression(self):
        """Return a list of bits, most significant first, as (name, index) or a constant character."""
        if self.peek() == "{":
            self.take("{")
            bits = self.expression()
            while self.peek() == ",":
                self.take(",")
                bits += self.expression()
            self.take("}")
            return bits
        value = self.take()
        if "'" in value:
            raise NetlistError(f"constant {value} left in the netlist")
        if not re.match(r"\\\S+|[A-Za-z_]", value):
            raise NetlistError(f"unexpected token {value!r} in an expression")
        if self.peek() == "[":
            self.take("[")
            high = int(self.take())
            low = high
            if self.peek() == ":":
                self.take(":")
                low = int(self.take())
            self.take("]")
            step = -1 if high >= low else 1
            return [(value, i) for i in range(high, low + step, step)]
        return [(value, None)]


def parse_module(text, module_name):
    parser = Parser(tokenize(text))
    widths = {}
    port_order = []
    directions = {}
    instances = []
    assigns = []

    # Find the module
    while parser.peek() is not None:
        if parser.take() == "module" and parser.peek() == module_name:
            break
    else:
        raise NetlistError(f"module {module_name} not found")
    parser.take(module_name)
    parser.take("(")
    while parser.peek() != ")":
        port_order.append(parser.take())
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    # Read declarations, assigns and cells
    while True:
        word = parser.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            span = parser.range() if parser.peek() == "[" else None
            names = [parser.take()]
            while parser.peek() == ",":
                parser.take(",")
                names.append(parser.take())
            parser.take(";")
            for name in names:
                widths[name] = span
                if word != "wire":
                    directions[name] = word
        elif word == "assign":
            left = parser.expression()
            parser.take("=")
            right = parser.expression()
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError("assign with unequal widths")
            assigns.extend(zip(left, right))
        else:
            cell, name = word, parser.take()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take()
                parser.take("(")
                pins[pin] = parser.expression() if parser.peek() != ")" else []
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, name, pins))

    for port in port_order:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return port_order, widths, instances, assigns


# Name nets for SPICE

def spice_name(name):
    return re.sub(r"[^\w]", "_", name.lstrip("\\"))


def bit_name(bit, widths):
    name, index = bit
    if name not in widths:
        raise NetlistError(f"net {name} is not declared")
    if index is None and widths[name] is not None:
        raise NetlistError(f"bus {name} connected as a single bit")
    return spice_name(name) if index is None else f"{spice_name(name)}{index}"


def expand_port(port, widths):
    span = widths[port]
    if span is None:
        return [(port, None)]
    msb, lsb = span
    step = -1 if msb >= lsb else 1
    return [(port, i) for i in range(msb, lsb + step, step)]


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second, ports):
        root_first, root_second = self.find(first), self.find(second)
        if root_first == root_second:
            return
        if root_first in ports and root_second in ports:
            raise NetlistError(f"ports {root_first} and {root_second} are shorted")
        if root_first in ports:
            self.parent[root_second] = root_first
        else:
            self.parent[root_first] = root_second


# Read the kit's cell library

def parse_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_library(path):
    cells = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    current = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = {"pins": fields[2:], "body": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            cells[current]["body"].append(line)
    if not cells:
        raise NetlistError(f"no subcircuits in {path}")
    return cells


def with_junctions(line, cell):
    """Add drain and source areas and perimeters to a kit MOSFET line that has none.

    The poly resistors of the tie cell pass unchanged.
    """
    fields = line.split()
    if not fields[0].upper().startswith("X"):
        raise NetlistError(f"cell {cell} holds a device that is not a subcircuit: {line}")
    positional = [field for field in fields if "=" not in field]
    model = positional[-1]
    if model == RESISTOR:
        return line
    if not MOSFET.match(model):
        raise NetlistError(f"cell {cell} holds {model}, which is not a MOSFET")
    params = {field.split("=", 1)[0].lower(): field.split("=", 1)[1] for field in fields if "=" in field}
    if "w" not in params:
        raise NetlistError(f"MOSFET without a width in cell {cell}: {line}")
    if {"ad", "as", "pd", "ps"} & params.keys():
        return line

    # Widths are in the kit's scaled unit (1 means 1 um), so the areas come out in um2 and the perimeters in um.
    width = parse_number(params["w"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


# Write the subcircuit and its cells

def convert(verilog_path, module_name, subckt_name, library_path, netlist_path, cells_path, expected_ports=None):
    with open(verilog_path) as handle:
        port_order, widths, instances, assigns = parse_module(handle.read(), module_name)
    print(f"read {len(instances)} cells and {len(assigns)} assigns from {verilog_path}")
    library = read_library(library_path)

    # Merge nets joined by assigns
    port_bits = [bit_name(bit, widths) for port in port_order for bit in expand_port(port, widths)]
    ports = set(port_bits)
    nets = Nets()
    for left, right in assigns:
        nets.join(bit_name(left, widths), bit_name(right, widths), ports)

    # Check names against SPICE's case-blind rules
    seen = {}
    for net in widths:
        for bit in expand_port(net, widths):
            name = bit_name(bit, widths)
            if seen.setdefault(name.lower(), bit) != bit:
                raise NetlistError(f"nets {seen[name.lower()]} and {bit} share the SPICE name {name}")
    for supply in set(SUPPLY_PINS.values()):
        if supply in seen:
            raise NetlistError(f"net {supply} clashes with a supply")

    # Build the instance lines
    body = []
    used = {}
    instance_names = set()
    for cell, name, pins in instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} is not in {library_path}")
        used[cell] = used.get(cell, 0) + 1
        nodes = []
        for pin in library[cell]["pins"]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin):
                bits = pins[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {name} takes {len(bits)} bits")
                nodes.append(nets.find(bit_name(bits[0], widths)))
            else:
                nodes.append(f"nc_{spice_name(name)}_{pin}")
        extra = set(pins) - set(library[cell]["pins"])
        if extra:
            raise NetlistError(f"pins {sorted(extra)} of {name} are not in the SPICE of {cell}")
        instance = "x" + spice_name(name).strip("_")
        if instance.lower() in instance_names:
            raise NetlistError(f"two cells are named {instance}")
        instance_names.add(instance.lower())
        body.append(f"{instance} {' '.join(nodes)} {cell}")

    # Hold the port order that the decks instantiate
    subckt_ports = port_bits + ["dvdd", "vss"]
    if expected_ports is not None and subckt_ports != expected_ports:
        raise NetlistError(f"ports {' '.join(subckt_ports)} differ from the expected {' '.join(expected_ports)}")

    # Write the controller subcircuit
    header = f".subckt {subckt_name} {' '.join(subckt_ports)}"
    with open(netlist_path, "w") as handle:
        handle.write(f"* {subckt_name}: {module_name} in {sum(used.values())} kit cells\n")
        handle.write(wrap(header) + "\n")
        handle.write("\n".join(body) + "\n")
        handle.write(f".ends {subckt_name}\n")
    print(f"wrote {netlist_path} with {len(port_bits) + 2} ports")

    # Copy the used cells
    devices = 0
    with open(cells_path, "w") as handle:
        handle.write(f"* kit cells used by {subckt_name}, with junction areas added\n")
        for cell in sorted(used):
            handle.write(f"\n.subckt {cell} {' '.join(library[cell]['pins'])}\n")
            for line in library[cell]["body"]:
                handle.write(with_junctions(line, cell) + "\n")
                devices += 1
            handle.write(f".ends {cell}\n")
    print(f"wrote {cells_path} with {len(used)} cell types and {devices} devices")


def wrap(line, width=100):
    words = line.split()
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate netlist from Yosys")
    parser.add_argument("--module", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--library", required=True, help="kit cell SPICE")
    parser.add_argument("--netlist", required=True, help="subcircuit to write")
    parser.add_argument("--cells", required=True, help="cell subcircuits to write")
    parser.add_argument("--ports", help="expected subcircuit ports, supplies included, separated by spaces")
    args = parser.parse_args()
    expected = args.ports.split() if args.ports else None
    try:
        convert(args.verilog, args.module, args.subckt, args.library, args.netlist, args.cells, expected)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

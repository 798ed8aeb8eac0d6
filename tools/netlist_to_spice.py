#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# netlist_to_spice.py    Gate-level Verilog netlist to a SPICE subcircuit
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
RAIL_OF_CONSTANT = {"0": "vss", "1": "vdd"}
RESERVED_NODES = {"0", "gnd", "vdd", "vss"}
LINE_LIMIT = 100

# Physical-only cells of the kit: fill and decap carry no signal and are
# left out, because the benches do not model the rails' own capacitance.
# Antenna diodes are kept as kit subcircuits, since they load their net.
PHYSICAL_ONLY = re.compile(r"sg13g2_(fill|decap)_\d+$")
CAP_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class ConversionError(Exception):
    pass


# ---------------------------------------------------------------------------
# Tokens
# ---------------------------------------------------------------------------

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.=:#])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConversionError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind in ("name", "number", "symbol"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


# ---------------------------------------------------------------------------
# Netlist model
# ---------------------------------------------------------------------------

class Net:
    def __init__(self, name, kind, msb, lsb, order):
        self.name = name
        self.kind = kind
        self.msb = msb
        self.lsb = lsb
        self.order = order

    def indices(self):
        if self.msb is None:
            return [None]
        step = -1 if self.msb >= self.lsb else 1
        return list(range(self.msb, self.lsb + step, step))


class Instance:
    def __init__(self, cell, name, line):
        self.cell = cell
        self.name = name
        self.line = line
        self.pins = {}


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.nets = {}
        self.assigns = []
        self.instances = []


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

DIRECTIONS = ("input", "output", "inout")


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        if token[0] != "end":
            self.index += 1
        return token

    def expect(self, value):
        kind, text, line = self.take()
        if text != value or kind == "end":
            found = "end of file" if kind == "end" else repr(text)
            raise ConversionError(f"line {line}: expected {value!r}, found {found}")

    def name(self):
        kind, text, line = self.take()
        if kind != "name":
            found = "end of file" if kind == "end" else repr(text)
            raise ConversionError(f"line {line}: expected a name, found {found}")
        return text

    def integer(self):
        kind, text, line = self.take()
        if kind != "number" or not text.isdigit():
            raise ConversionError(f"line {line}: expected an integer, found {text!r}")
        return int(text)

    # Module

    def parse(self):
        if self.peek()[0] == "end":
            raise ConversionError("no module in the netlist")
        if self.peek()[1] != "module":
            kind, text, line = self.peek()
            raise ConversionError(f"line {line}: expected 'module', found {text!r}")
        module = self.module()
        kind, text, line = self.peek()
        if kind != "end":
            if text == "module":
                raise ConversionError(f"line {line}: a second module; exactly one is expected")
            raise ConversionError(f"line {line}: unexpected {text!r} after endmodule")
        return module

    def module(self):
        self.expect("module")
        module = Module(self.name())
        if self.peek()[1] == "#":
            raise ConversionError(f"line {self.peek()[2]}: module parameters are not supported")
        if self.peek()[1] == "(":
            self.take()
            if self.peek()[1] != ")":
                while True:
                    if self.peek()[1] in DIRECTIONS:
                        raise ConversionError(f"line {self.peek()[2]}: ANSI port declarations are not supported")
                    module.ports.append(self.name())
                    if self.peek()[1] != ",":
                        break
                    self.take()
            self.expect(")")
        self.expect(";")

        while True:
            kind, text, line = self.peek()
            if kind == "end":
                raise ConversionError(f"line {line}: missing endmodule")
            if text == "endmodule":
                self.take()
                break
            if kind != "name":
                raise ConversionError(f"line {line}: unexpected {text!r}")
            if text in DIRECTIONS or text == "wire":
                self.declaration(module)
            elif text == "assign":
                self.assignment(module)
            else:
                self.instance(module)

        for port in module.ports:
            if port not in module.nets or module.nets[port].kind not in DIRECTIONS:
                raise ConversionError(f"port {port} has no direction declaration")
        return module

    def declaration(self, module):
        keyword, line = self.take()[1:]
        kind = keyword
        if keyword in DIRECTIONS and self.peek()[1] == "wire":
            self.take()
        msb = lsb = None
        if self.peek()[1] == "[":
            self.take()
            msb = self.integer()
            self.expect(":")
            lsb = self.integer()
            self.expect("]")
        while True:
            name = self.name()
            known = module.nets.get(name)
            if known is None:
                module.nets[name] = Net(name, kind, msb, lsb, len(module.nets))
            else:
                if (known.msb, known.lsb) != (msb, lsb):
                    raise ConversionError(f"line {line}: {name} is declared with two different ranges")
                if kind in DIRECTIONS:
                    if known.kind in DIRECTIONS and known.kind != kind:
                        raise ConversionError(f"line {line}: {name} is declared with two directions")
                    known.kind = kind
            if self.peek()[1] != ",":
                break
            self.take()
        self.expect(";")

    def assignment(self, module):
        line = self.take()[2]
        while True:
            target = self.expression(module)
            self.expect("=")
            source = self.expression(module)
            if len(target) != len(source):
                raise ConversionError(f"line {line}: assign of {len(source)} bits to {len(target)} bits")
            for bit in target:
                if bit[0] != "net":
                    raise ConversionError(f"line {line}: a constant on the left of an assign")
            module.assigns.append((target, source, line))
            if self.peek()[1] != ",":
                break
            self.take()
        self.expect(";")

    def instance(self, module):
        cell, line = self.take()[1:]
        if self.peek()[1] == "#":
            raise ConversionError(f"line {line}: parameters on instance of {cell} are not supported")
        instance = Instance(cell, self.name(), line)
        self.expect("(")
        if self.peek()[1] != ")":
            while True:
                if self.peek()[1] != ".":
                    raise ConversionError(f"line {self.peek()[2]}: instance {instance.name} must connect by pin name")
                self.take()
                pin = self.name()
                self.expect("(")
                if self.peek()[1] == ")":
                    instance.pins[pin] = None
                else:
                    bits = self.expression(module)
                    if len(bits) != 1:
                        raise ConversionError(f"line {line}: pin {pin} of {instance.name} gets {len(bits)} bits")
                    instance.pins[pin] = bits[0]
                self.expect(")")
                if self.peek()[1] != ",":
                    break
                self.take()
        self.expect(")")
        self.expect(";")
        module.instances.append(instance)

    # Expressions, as lists of bits from the most significant

    def expression(self, module):
        kind, text, line = self.peek()
        if text == "{":
            self.take()
            bits = []
            while True:
                bits += self.expression(module)
                if self.peek()[1] != ",":
                    break
                self.take()
            self.expect("}")
            return bits
        if kind == "number":
            self.take()
            return constant_bits(text, line)
        if kind != "name":
            found = "end of file" if kind == "end" else repr(text)
            raise ConversionError(f"line {line}: expected a net or a constant, found {found}")
        name = self.name()
        net = module.nets.get(name)
        if net is None:
            raise ConversionError(f"line {line}: net {name} is not declared")
        if self.peek()[1] != "[":
            return [("net", name, index) for index in net.indices()]
        self.take()
        high = self.integer()
        low = high
        if self.peek()[1] == ":":
            self.take()
            low = self.integer()
        self.expect("]")
        selected = []
        step = -1 if high >= low else 1
        for index in range(high, low + step, step):
            if index not in net.indices():
                raise ConversionError(f"line {line}: {name}[{index}] is outside its declared range")
            selected.append(("net", name, index))
        return selected


def constant_bits(text, line):
    if "'" not in text:
        raise ConversionError(f"line {line}: unsized constant {text}")
    width_text, value = text.split("'")
    width = int(width_text) if width_text else 32
    value = value.lstrip("sS")
    base = value[0].lower()
    digits = value[1:].replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise ConversionError(f"line {line}: constant {text} has unknown bits")
        bits = bin(int(digits))[2:]
    else:
        size = {"b": 1, "o": 3, "h": 4}[base]
        bits = ""
        for digit in digits:
            if digit in "xz?":
                bits += "x" * size
            else:
                bits += format(int(digit, 16), f"0{size}b")
    fill = "x" if bits[:1] == "x" else "0"
    bits = bits.rjust(width, fill)[-width:]
    return [("const", bit) for bit in bits]


# ---------------------------------------------------------------------------
# Cell library
# ---------------------------------------------------------------------------

def read_cells(path):
    text = read_text(path, "cell library")
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------

def spef_name(text):
    return re.sub(r"\\(.)", r"\1", text)


def read_spef(path):
    """Total capacitance of every net in farads, by unescaped net name."""
    text = read_text(path, "parasitics")
    unit = None
    names = {}
    totals = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        keyword = fields[0]
        if keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in CAP_UNITS:
                raise ConversionError(f"{path} line {number}: unreadable *C_UNIT")
            try:
                unit = float(fields[1]) * CAP_UNITS[fields[2].upper()]
            except ValueError:
                raise ConversionError(f"{path} line {number}: unreadable *C_UNIT") from None
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword == "*D_NET":
            section = "net"
            if len(fields) != 3:
                raise ConversionError(f"{path} line {number}: *D_NET needs a net and a capacitance")
            if unit is None:
                raise ConversionError(f"{path} line {number}: *D_NET before *C_UNIT")
            net = fields[1]
            if net.startswith("*"):
                if net not in names:
                    raise ConversionError(f"{path} line {number}: {net} is not in the name map")
                net = names[net]
            try:
                capacitance = float(fields[2])
            except ValueError:
                raise ConversionError(f"{path} line {number}: capacitance {fields[2]!r} is not a number") from None
            if capacitance < 0:
                raise ConversionError(f"{path} line {number}: negative capacitance on {net}")
            name = spef_name(net)
            if name in totals:
                raise ConversionError(f"{path} line {number}: net {name} appears twice")
            totals[name] = capacitance * unit
        elif keyword == "*END":
            section = None
        elif section == "names" and keyword.startswith("*") and keyword[1:].isdigit():
            if len(fields) != 2:
                raise ConversionError(f"{path} line {number}: unreadable name map entry")
            names[keyword] = fields[1]
        elif keyword.startswith("*") and section == "names" and keyword[1:2].isalpha():
            section = None
    if not totals:
        raise ConversionError(f"no *D_NET found in {path}")
    return totals


def net_bit(module, name):
    """The netlist bit that a parasitics net name refers to."""
    if name in module.nets:
        net = module.nets[name]
        if net.msb is None:
            return ("net", name, None)
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match and match.group(1) in module.nets:
        net = module.nets[match.group(1)]
        index = int(match.group(2))
        if net.msb is not None and index in net.indices():
            return ("net", match.group(1), index)
    raise ConversionError(f"parasitics net {name} is not in the netlist")


# ---------------------------------------------------------------------------
# Node names
# ---------------------------------------------------------------------------

def legal_name(name):
    legal = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not legal or legal.isdigit():
        legal = "n" + legal
    return legal


def bit_label(bit):
    if bit[0] == "const":
        return f"1'b{bit[1]}"
    return bit[1] if bit[2] is None else f"{bit[1]}[{bit[2]}]"


def bit_node(bit):
    name = legal_name(bit[1])
    node = name if bit[2] is None else f"{name}_{bit[2]}"
    if node.lower() in RESERVED_NODES:
        raise ConversionError(f"net {bit_label(bit)} clashes with the supply or ground node {node}")
    return node


class Nodes:
    """Nets joined by assign statements, each group named once."""

    def __init__(self, module):
        self.module = module
        self.parent = {}
        for target, source, line in module.assigns:
            for left, right in zip(target, source):
                if right[0] == "const" and right[1] not in RAIL_OF_CONSTANT:
                    raise ConversionError(f"line {line}: cannot resolve assign of {bit_label(left)} to an unknown constant")
                self.join(left, right)

        self.port_bits = {
            ("net", port, index): port for port in module.ports for index in module.nets[port].indices()
        }
        groups = {}
        for bit in self.parent:
            groups.setdefault(self.root(bit), []).append(bit)
        self.group_name = {root: self.name_group(members) for root, members in groups.items()}

    def root(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)

    def name_group(self, members):
        constants = sorted({bit[1] for bit in members if bit[0] == "const"})
        ports = [bit for bit in members if bit in self.port_bits]
        labels = ", ".join(sorted(bit_label(bit) for bit in members))
        if len(constants) > 1:
            raise ConversionError(f"assigns short vdd to vss through {labels}")
        if constants and ports:
            raise ConversionError(
                f"cannot resolve port {bit_label(ports[0])} tied to 1'b{constants[0]} by assign; "
                "a SPICE port cannot be a rail, so map it to a tie cell")
        if len(ports) > 1:
            raise ConversionError(
                f"cannot resolve ports {', '.join(sorted(bit_label(bit) for bit in ports))} joined by assign; "
                "a SPICE node has one name, so buffer one of them (Yosys insbuf)")
        if constants:
            return RAIL_OF_CONSTANT[constants[0]]
        if ports:
            return bit_node(ports[0])
        nets = self.module.nets
        chosen = min(members, key=lambda bit: (bit[1].startswith("_"), nets[bit[1]].order, bit[2] or 0))
        return bit_node(chosen)

    def identity(self, bit):
        return self.root(bit) if bit in self.parent else bit

    def node(self, bit):
        if bit in self.parent:
            return self.group_name[self.root(bit)]
        if bit[0] == "const":
            if bit[1] not in RAIL_OF_CONSTANT:
                raise ConversionError("cannot resolve a connection to an unknown constant")
            return RAIL_OF_CONSTANT[bit[1]]
        return bit_node(bit)


# ---------------------------------------------------------------------------
# SPICE
# ---------------------------------------------------------------------------

def wrap(fields):
    lines = [fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) + 1 + len(field) > LINE_LIMIT:
            lines.append("+ " + field)
        else:
            lines[-1] += " " + field
    return lines


def convert(netlist_path, cells_path, spef_path=None, port_order=None):
    module = Parser(tokenize(read_text(netlist_path, "netlist"))).parse()
    if port_order:
        if sorted(port_order) != sorted(module.ports):
            raise ConversionError(
                f"port order {' '.join(port_order)} does not name exactly the ports of {module.name} "
                f"({' '.join(module.ports)})")
        module.ports = list(port_order)
    cells = read_cells(cells_path)
    nodes = Nodes(module)
    totals = read_spef(spef_path) if spef_path else {}

    owners = {}

    def claim(node, bit):
        if node in RAIL_OF_CONSTANT.values() and nodes.identity(bit)[0] == "const":
            return
        owner = bit_label(nodes.identity(bit))
        if owners.setdefault(node.lower(), owner) != owner:
            raise ConversionError(f"nets {owner} and {owners[node.lower()]} both become SPICE node {node}")

    # Ports
    port_nodes = []
    for port in module.ports:
        for index in module.nets[port].indices():
            bit = ("net", port, index)
            node = nodes.node(bit)
            claim(node, bit)
            port_nodes.append(node)

    # Instances
    lines = []
    instance_names = set()
    skipped = 0
    for instance in module.instances:
        if PHYSICAL_ONLY.match(instance.cell):
            skipped += 1
            continue
        pins = cells.get(instance.cell)
        if pins is None:
            raise ConversionError(f"line {instance.line}: unknown cell {instance.cell} (instance {instance.name})")
        for pin in instance.pins:
            if pin not in pins:
                raise ConversionError(f"line {instance.line}: cell {instance.cell} has no pin {pin} (instance {instance.name})")
        connections = []
        for pin in pins:
            bit = instance.pins.get(pin)
            if bit is None:
                if pin in SUPPLY_PINS and pin not in instance.pins:
                    connections.append(SUPPLY_PINS[pin])
                    continue
                raise ConversionError(f"line {instance.line}: pin {pin} of {instance.name} ({instance.cell}) is unconnected")
            node = nodes.node(bit)
            claim(node, bit)
            connections.append(node)
        name = "x" + legal_name(instance.name)
        if name.lower() in instance_names:
            raise ConversionError(f"line {instance.line}: instance {instance.name} becomes duplicate SPICE name {name}")
        instance_names.add(name.lower())
        lines += wrap([name] + connections + [instance.cell])

    # Wire capacitance to vss, one capacitor a net
    wires = {}
    for name, capacitance in totals.items():
        node = nodes.node(net_bit(module, name))
        if node in ("vdd", "vss"):
            continue
        wires[node] = wires.get(node, 0.0) + capacitance
    for index, node in enumerate(sorted(wires)):
        lines.append(f"cwire{index} {node} vss {wires[node] * 1e15:.4f}f")

    header = [
        f"* generated by tools/netlist_to_spice.py from {netlist_path}",
        "* ports in module order, then vdd vss",
    ]
    if spef_path:
        header.append(f"* wire capacitance to vss from {spef_path}, {len(wires)} nets")
    if skipped:
        header.append(f"* {skipped} fill and decap cells left out")
    return "\n".join(header + wrap([".subckt", module.name] + port_nodes + ["vdd", "vss"]) + lines
                     + [f".ends {module.name}", ""])


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ConversionError(f"{what} {path} is not text") from None


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    default_cells = None
    if os.environ.get("PDK_ROOT"):
        default_cells = os.path.join(os.environ["PDK_ROOT"],
                                     "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser = argparse.ArgumentParser(description="Write a Yosys gate-level netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="gate-level Verilog with one module")
    parser.add_argument("-c", "--cells", default=default_cells, help="cell SPICE library (pin order)")
    parser.add_argument("--ports", help="port order of the subcircuit, comma separated (default: the module's)")
    parser.add_argument("-p", "--spef", help="parasitics whose net capacitance is added to vss")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    arguments = parser.parse_args(argv)

    try:
        if arguments.cells is None:
            raise ConversionError("no cell library: give --cells or set PDK_ROOT")
        order = arguments.ports.split(",") if arguments.ports else None
        text = convert(arguments.netlist, arguments.cells, arguments.spef, order)
    except ConversionError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Written through a temporary file so that a failed run leaves no output.
    output = Path(arguments.output)
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", dir=output.parent, delete=False, suffix=".tmp") as handle:
            handle.write(text)
        os.replace(handle.name, output)
    except OSError as error:
        print(f"netlist_to_spice: error: cannot write {output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

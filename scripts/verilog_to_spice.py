#!/usr/bin/env python3
#------------------------------------------------------------------------------
# verilog_to_spice.py  gate-level Verilog to a SPICE subcircuit
#------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
FLOP = re.compile(r"^sg13g2_s?df", re.IGNORECASE)
LATCH = re.compile(r"^sg13g2_dl", re.IGNORECASE)
CLOCK_GATE = re.compile(r"^sg13g2_s?lgcp", re.IGNORECASE)
DEVICE = re.compile(r"\bsg13_(lv|hv)_[np]mos\b", re.IGNORECASE)

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
TOKEN = re.compile(r"\s*(\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},.:;=])")


class NetlistError(Exception):
    pass


#------------------------------------------------------------------------------
# Kit library
#------------------------------------------------------------------------------

def read_library(path):
    """Pin order and transistor count of every subcircuit in a SPICE file."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            cells[current] = {"pins": pins, "transistors": 0}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm" and DEVICE.search(line):
            cells[current]["transistors"] += 1
    if not cells:
        raise NetlistError(f"{path}: no subcircuits found")
    return cells


#------------------------------------------------------------------------------
# Verilog reader
#------------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    return re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)


def statements(text):
    """Split into (line number, statement) at each semicolon or endmodule."""
    result = []
    start_line = 1
    buffer = ""
    line = 1
    for piece in re.split(r"(;|\bendmodule\b|\n)", text):
        if piece == "\n":
            line += 1
            buffer += " "
            continue
        if not buffer.strip():
            start_line = line
        if piece in (";", "endmodule"):
            if piece == "endmodule":
                if buffer.strip():
                    raise NetlistError(f"line {start_line}: missing ';' before endmodule")
                result.append((line, "endmodule"))
            else:
                result.append((start_line, buffer.strip()))
            buffer = ""
        else:
            buffer += piece
    if buffer.strip():
        raise NetlistError(f"line {start_line}: statement without ';': {buffer.strip()[:60]}")
    return result


def tokenize(statement, line):
    tokens = []
    position = 0
    while position < len(statement):
        match = TOKEN.match(statement, position)
        if not match:
            if statement[position:].strip() == "":
                break
            raise NetlistError(f"line {line}: cannot parse near '{statement[position:position + 30]}'")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, line):
        self.tokens = tokens
        self.position = 0
        self.line = line

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            raise NetlistError(f"line {self.line}: expected '{expected or 'more'}', found '{token}'")
        self.position += 1
        return token

    def done(self):
        if self.peek() is not None:
            raise NetlistError(f"line {self.line}: unexpected '{self.peek()}'")

    def identifier(self):
        token = self.take()
        if not re.fullmatch(IDENT, token):
            raise NetlistError(f"line {self.line}: expected a name, found '{token}'")
        return token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"line {self.line}: expected a number, found '{token}'")
        return int(token)

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        return msb, lsb


def constant_bits(token, line):
    """Bits of a sized constant, most significant first."""
    width, value = token.split("'")
    base, digits = value[0].lower(), value[1:].replace("_", "").lower()
    if any(c in "xz" for c in digits):
        raise NetlistError(f"line {line}: undefined constant {token}")
    number = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(width)
    return [("const", str((number >> i) & 1)) for i in reversed(range(width))]


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        """Bits of a whole declared signal, most significant first."""
        if name not in self.widths:
            raise NetlistError(f"signal {name} is not declared")
        bounds = self.widths[name]
        if bounds is None:
            return [("net", name)]
        msb, lsb = bounds
        step = -1 if msb >= lsb else 1
        return [("net", f"{name}[{i}]") for i in range(msb, lsb + step, step)]


def expression(parser, module):
    """A signal expression as a list of bits, most significant first."""
    token = parser.peek()
    if token == "{":
        parser.take("{")
        bits = expression(parser, module)
        while parser.peek() == ",":
            parser.take(",")
            bits += expression(parser, module)
        parser.take("}")
        return bits
    if token is not None and "'" in token:
        parser.take()
        return constant_bits(token, parser.line)
    name = parser.identifier()
    if parser.peek() != "[":
        if name not in module.widths:
            raise NetlistError(f"line {parser.line}: signal {name} is not declared")
        return module.bits(name)
    parser.take("[")
    high = parser.number()
    low = high
    if parser.peek() == ":":
        parser.take(":")
        low = parser.number()
    parser.take("]")
    if name not in module.widths or module.widths[name] is None:
        raise NetlistError(f"line {parser.line}: {name} is not a declared bus")
    msb, lsb = module.widths[name]
    for index in (high, low):
        if not min(msb, lsb) <= index <= max(msb, lsb):
            raise NetlistError(f"line {parser.line}: {name}[{index}] is out of range")
    step = -1 if high >= low else 1
    return [("net", f"{name}[{i}]") for i in range(high, low + step, step)]


def read_verilog(path):
    text = strip_comments(Path(path).read_text())
    module = None
    modules = []
    for line, statement in statements(text):
        if statement == "endmodule":
            if module is None:
                raise NetlistError(f"line {line}: endmodule without module")
            modules.append(module)
            module = None
            continue

        parser = Parser(tokenize(statement, line), line)
        keyword = parser.peek()

        if keyword == "module":
            if module is not None:
                raise NetlistError(f"line {line}: nested module")
            parser.take()
            name = parser.identifier()
            ports = []
            if parser.peek() == "(":
                parser.take("(")
                while parser.peek() != ")":
                    ports.append(parser.identifier())
                    if parser.peek() != ")":
                        parser.take(",")
                parser.take(")")
            parser.done()
            module = Module(name, ports)
            continue

        if module is None:
            raise NetlistError(f"line {line}: statement outside a module")

        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            if parser.peek() in ("wire", "reg"):
                parser.take()
            bounds = parser.range()
            while True:
                name = parser.identifier()
                if keyword != "wire":
                    module.directions[name] = keyword
                if name in module.widths and module.widths[name] != bounds:
                    raise NetlistError(f"line {line}: {name} declared with two widths")
                module.widths[name] = bounds
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.done()

        elif keyword == "assign":
            parser.take()
            left = expression(parser, module)
            parser.take("=")
            right = expression(parser, module)
            parser.done()
            if len(left) != len(right):
                raise NetlistError(f"line {line}: assign of {len(right)} bits to {len(left)}")
            module.assigns += [(line, a, b) for a, b in zip(left, right)]

        elif keyword is not None and re.fullmatch(IDENT, keyword):
            cell = parser.identifier()
            instance = parser.identifier()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.identifier()
                parser.take("(")
                bits = [] if parser.peek() == ")" else expression(parser, module)
                parser.take(")")
                if len(bits) > 1:
                    raise NetlistError(f"line {line}: {instance}.{pin} is connected to {len(bits)} bits")
                if pin in pins:
                    raise NetlistError(f"line {line}: {instance}.{pin} connected twice")
                pins[pin] = bits[0] if bits else None
                if parser.peek() != ")":
                    parser.take(",")
            parser.take(")")
            parser.done()
            module.instances.append((line, cell, instance, pins))

        else:
            raise NetlistError(f"line {line}: cannot parse '{statement[:60]}'")

    if module is not None:
        raise NetlistError("netlist ends inside a module")
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    return modules[0]


#------------------------------------------------------------------------------
# Net naming
#------------------------------------------------------------------------------

def spice_name(name):
    """Flatten a bus bit (op[1] to op1) and make an escaped name legal."""
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.lower()


class Nets:
    """Union of nets joined by assign statements."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = ports

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def rank(self, bit):
        if bit[0] == "const":
            return 0
        if bit in self.ports:
            return 1
        return 2

    def join(self, a, b, line):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if self.rank(a) < 2 and self.rank(b) < 2:
            raise NetlistError(f"line {line}: {describe(a)} and {describe(b)} are shorted; "
                               "a port needs its own driver cell")
        if self.rank(b) < self.rank(a):
            a, b = b, a
        self.parent[b] = a


def describe(bit):
    return f"constant {bit[1]}" if bit[0] == "const" else f"port {bit[1]}"


#------------------------------------------------------------------------------
# SPEF reader
#------------------------------------------------------------------------------

CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def spef_name(name):
    """A SPEF name without its escapes (count\\[0\\] to count[0])."""
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance of each net in farads, by net name."""
    unit = None
    names = {}
    caps = {}
    in_name_map = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAP_UNITS or not re.fullmatch(r"[\d.]+", words[1]):
                raise NetlistError(f"{path} line {number}: unknown capacitance unit")
            unit = float(words[1]) * CAP_UNITS[words[2].upper()]
        elif keyword == "*NAME_MAP":
            in_name_map = True
        elif in_name_map and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise NetlistError(f"{path} line {number}: garbled name map entry")
            names[keyword] = words[1]
        elif keyword == "*D_NET":
            in_name_map = False
            if unit is None:
                raise NetlistError(f"{path} line {number}: *D_NET before *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"{path} line {number}: garbled *D_NET")
            name = spef_name(names.get(words[1], words[1]))
            if name.startswith("*"):
                raise NetlistError(f"{path} line {number}: {words[1]} is not in the name map")
            try:
                value = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"{path} line {number}: capacitance '{words[2]}' is not a number") from None
            if value < 0:
                raise NetlistError(f"{path} line {number}: negative capacitance on {name}")
            if name in caps:
                raise NetlistError(f"{path} line {number}: net {name} given twice")
            caps[name] = value
        elif keyword.startswith("*") and not keyword[1:2].isdigit():
            in_name_map = False
    if not caps:
        raise NetlistError(f"{path}: no *D_NET found")
    return caps


#------------------------------------------------------------------------------
# SPICE writer
#------------------------------------------------------------------------------

def convert(verilog, library, ports, top=None, source_label=None, spef=None):
    """Return the subcircuit text and a dict of counts."""
    cells = read_library(library)
    module = read_verilog(verilog)
    if top and module.name != top:
        raise NetlistError(f"module is {module.name}, expected {top}")

    # ports
    port_bits = {}
    for name in module.ports:
        if name not in module.directions:
            raise NetlistError(f"port {name} has no direction")
        for bit in module.bits(name):
            port_bits[spice_name(bit[1])] = bit
    for supply in SUPPLIES.values():
        if supply in port_bits:
            raise NetlistError(f"signal port {supply} clashes with a supply")
    missing = [p for p in ports if p.lower() not in port_bits]
    if missing:
        raise NetlistError(f"ports not in the netlist: {' '.join(missing)}")
    unlisted = [p for p in port_bits if p not in [q.lower() for q in ports]]
    if unlisted:
        raise NetlistError(f"netlist ports not in the port list: {' '.join(unlisted)}")

    # aliases
    nets = Nets(set(port_bits.values()))
    for line, left, right in module.assigns:
        nets.join(left, right, line)

    def node(bit):
        root = nets.find(bit)
        if root[0] == "const":
            return CONSTANTS[root[1]]
        return spice_name(root[1])

    # Distinct Verilog nets must not collapse to one SPICE name.
    for signal in module.widths:
        for bit in module.bits(signal):
            nets.find(bit)
    owners = {}
    for bit in list(nets.parent):
        root = nets.find(bit)
        if root[0] == "const":
            continue
        name = spice_name(root[1])
        if name in SUPPLIES.values() or owners.setdefault(name, root) != root:
            raise NetlistError(f"net {root[1]} collides with another net as '{name}'")

    # instances
    lines = []
    counts = {"cells": 0, "flops": 0, "latches": 0, "clock_gates": 0, "transistors": 0}
    used_names = set()
    for line, cell, instance, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: unknown cell {cell}")
        order = cells[cell]["pins"]
        for pin in pins:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"line {line}: {cell} has no pin {pin}")
        label = "X" + spice_name(instance)
        if label.lower() in used_names:
            raise NetlistError(f"line {line}: instance name {label} used twice")
        used_names.add(label.lower())

        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                connections.append(node(pins[pin]))
            elif pin in OUTPUT_PINS:
                connections.append(f"{spice_name(instance)}_{pin.lower()}_open")
            else:
                raise NetlistError(f"line {line}: input {pin} of {instance} ({cell}) is unconnected")
        lines.append(" ".join([label] + connections + [cell]))

        counts["cells"] += 1
        counts["transistors"] += cells[cell]["transistors"]
        if FLOP.match(cell):
            counts["flops"] += 1
        elif LATCH.match(cell):
            counts["latches"] += 1
        elif CLOCK_GATE.match(cell):
            counts["clock_gates"] += 1

    # Every port must reach a cell, directly or through an alias.
    reached = {node(bit) for _, _, _, pins in module.instances for bit in pins.values() if bit}
    for name, bit in port_bits.items():
        if node(bit) not in reached:
            raise NetlistError(f"port {name} is not connected to any cell")

    # Each net's total capacitance from the SPEF becomes one capacitor to
    # ground, coupling included, because the neighbours are mostly quiet.
    if spef:
        nodes = {}
        for signal in module.widths:
            for bit in module.bits(signal):
                nodes[spice_name(bit[1])] = node(bit)
        wire_caps = {}
        for net, value in read_spef(spef).items():
            if spice_name(net) not in nodes:
                raise NetlistError(f"SPEF net {net} is not in the netlist")
            target = nodes[spice_name(net)]
            if target not in SUPPLIES.values():
                wire_caps[target] = wire_caps.get(target, 0.0) + value
        # A net that reaches a cell but has no parasitics means a cut or stale SPEF.
        missing = sorted(reached - set(wire_caps) - set(SUPPLIES.values()))
        if missing:
            raise NetlistError(f"no SPEF capacitance for {len(missing)} nets: {' '.join(missing[:5])}")
        lines.append("")
        lines.append("* wire capacitance")
        width = max((len(target) for target in wire_caps), default=0)
        for target, value in sorted(wire_caps.items()):
            if value > 0:
                lines.append(f"{'Cw_' + target:<{width + 3}}  {target:<{width}}  vss  {value * 1e15:.4g}f")
        counts["wire_cap_ff"] = round(sum(wire_caps.values()) * 1e15, 2)

    name = module.name
    header = [
        "*" + "-" * 78,
        f"* {name}.sp  {name} in sg13g2 standard cells",
        "*" + "-" * 78,
    ]
    if source_label:
        header.append(f"* Written by verilog_to_spice.py from {source_label}.")
    if spef:
        header.append(f"* Wire capacitance from {Path(spef).name}, lumped to ground on each net.")
    subckt = [f".subckt {name} " + " ".join(p.lower() for p in ports) + " vdd vss"]
    text = "\n".join(header + [""] + subckt + lines + [f".ends {name}", ""])
    return text, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a flat gate-level netlist as one SPICE subcircuit.")
    parser.add_argument("verilog", help="flat gate-level Verilog netlist")
    parser.add_argument("--library", required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--ports", required=True, nargs="+", help="signal ports in order; vdd and vss follow")
    parser.add_argument("--top", help="expected module name")
    parser.add_argument("--spef", help="parasitics of the routed netlist, lumped to ground")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        text, counts = convert(args.verilog, args.library, args.ports, args.top,
                               Path(args.verilog).name, args.spef)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {args.verilog}: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    for key, value in counts.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

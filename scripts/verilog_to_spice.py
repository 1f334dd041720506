#!/usr/bin/env python3
# ==============================================================================
# verilog_to_spice.py  Mapped Verilog to a kit-cell SPICE subcircuit
# ==============================================================================
"""Convert a Yosys netlist (write_verilog -noattr) to a SPICE subcircuit.

Every instance is wired by the pin names of the kit's .subckt line, because
Yosys's write_spice takes the Liberty pin order and leaves out VDD and VSS.
"""

import argparse
import os
import pathlib
import re
import sys

KIT = "ihp-sg13g2"
CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")
BUFFER = ("sg13g2_buf_1", "A", "X")
TIES = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
RESERVED = {"0", "gnd", "vdd", "vss"}
WIDTH = 78

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:,;.{}=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def default_cells():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / os.environ.get("PDK", KIT) / CELLS


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{what} {path} not found")
    return path.read_text()


def read_cells(path):
    """Return {cell: [pins]} and {cell: [body lines]} of a SPICE cell file."""
    text = read_text(path, "cell library")
    pins, bodies, current = {}, {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            current = words[1]
            pins[current] = [w for w in words[2:] if "=" not in w]
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins, bodies


# ------------------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------------------

def tokenize(text, path):
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group()),
                  text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: cannot parse "
                               f"{text[position:].splitlines()[0]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens, self.index, self.path = tokens, 0, path

    def peek(self, offset=0):
        position = self.index + offset
        return self.tokens[position] if position < len(self.tokens) else ("end", "", 0)

    def fail(self, message):
        _, value, line = self.peek()
        line = line or (self.tokens[-1][2] if self.tokens else 0)
        raise NetlistError(f"{self.path}:{line}: {message} at {value!r}")

    def take(self, kind=None, value=None):
        token = self.peek()
        if (kind and token[0] != kind) or (value and token[1] != value):
            self.fail(f"expected {value or kind}")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def name_list(self, closing):
        names = [self.take("name")]
        while self.accept(","):
            names.append(self.take("name"))
        self.take("symbol", closing)
        return names

    def range(self):
        if not self.accept("["):
            return None
        high = int(self.take("number"))
        self.take("symbol", ":")
        low = int(self.take("number"))
        self.take("symbol", "]")
        return high, low

    def expression(self):
        """Return the bits of an expression, most significant first."""
        kind, value, _ = self.peek()
        if self.accept("{"):
            bits = self.expression()
            while self.accept(","):
                bits += self.expression()
            self.take("symbol", "}")
            return bits
        if kind == "constant":
            self.index += 1
            return constant_bits(value, self.path, self.peek(-1)[2])
        if kind == "name":
            self.index += 1
            if self.accept("["):
                high = int(self.take("number"))
                low = int(self.take("number")) if self.accept(":") else high
                self.take("symbol", "]")
                return [("bit", value, i) for i in span(high, low)]
            return [("net", value)]
        self.fail("expected a net or a constant")


def span(high, low):
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


def constant_bits(text, path, line):
    size, _, body = text.partition("'")
    base = {"b": 2, "h": 16, "d": 10, "o": 8}[body[0].lower()]
    digits = body[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"{path}:{line}: undefined constant {text}")
    value = int(digits, base)
    width = int(size) if size else max(1, value.bit_length())
    return [("const", str((value >> i) & 1)) for i in reversed(range(width))]


def parse(path):
    text = read_text(path, "netlist")
    parser = Parser(tokenize(text, path), path)
    modules = []
    while parser.peek()[0] != "end":
        parser.take("name", "module")
        module = {"name": parser.take("name"), "ports": [], "widths": {},
                  "assigns": [], "instances": []}
        parser.take("symbol", "(")
        module["ports"] = [] if parser.accept(")") else parser.name_list(")")
        parser.take("symbol", ";")
        while not (parser.peek()[0] == "name" and parser.peek()[1] == "endmodule"):
            statement(parser, module)
        parser.take("name", "endmodule")
        modules.append(module)
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(modules)}")
    return modules[0]


def statement(parser, module):
    kind, word, _ = parser.peek()
    if kind != "name":
        parser.fail("expected a statement")
    if word in ("input", "output", "inout", "wire"):
        parser.index += 1
        bounds = parser.range()
        for name in parser.name_list(";"):
            known = module["widths"].get(name)
            if known not in (None, bounds):
                parser.fail(f"{name} declared with two ranges")
            module["widths"][name] = bounds
        return
    if word == "assign":
        parser.index += 1
        left = parser.expression()
        parser.take("symbol", "=")
        right = parser.expression()
        parser.take("symbol", ";")
        module["assigns"].append((left, right, parser.peek(-1)[2]))
        return
    cell = parser.take("name")
    if parser.peek()[0] != "name":
        parser.fail(f"expected an instance name after {cell}")
    name = parser.take("name")
    line = parser.peek(-1)[2]
    parser.take("symbol", "(")
    pins = {}
    while not parser.accept(")"):
        if pins:
            parser.take("symbol", ",")
        parser.take("symbol", ".")
        pin = parser.take("name")
        if pin in pins:
            parser.fail(f"pin {pin} connected twice")
        parser.take("symbol", "(")
        pins[pin] = [] if parser.accept(")") else parser.expression()
        if pins[pin]:
            parser.take("symbol", ")")
    parser.take("symbol", ";")
    module["instances"].append({"cell": cell, "name": name, "pins": pins,
                                "line": line})


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def bit_name(net, bounds, index=None):
    """Verilog name of one bit, for example state[3]."""
    if bounds is None:
        if index is not None:
            raise NetlistError(f"{net} is a scalar but is indexed [{index}]")
        return net
    if index is None:
        raise NetlistError(f"bus {net} used whole where one bit is needed")
    if not min(bounds) <= index <= max(bounds):
        raise NetlistError(f"{net}[{index}] is outside [{bounds[0]}:{bounds[1]}]")
    return f"{net}[{index}]"


def expand(bits, module):
    """Resolve whole-bus references to single bits."""
    out = []
    for bit in bits:
        if bit[0] == "net":
            if bit[1] not in module["widths"]:
                raise NetlistError(f"net {bit[1]} is not declared")
            bounds = module["widths"][bit[1]]
            if bounds is None:
                out.append(("bit", bit[1], None))
            else:
                out += [("bit", bit[1], i) for i in span(*bounds)]
        elif bit[0] == "bit":
            if bit[1] not in module["widths"]:
                raise NetlistError(f"net {bit[1]} is not declared")
            out.append(bit)
        else:
            out.append(bit)
    return [bit if bit[0] == "const"
            else ("bit", bit_name(bit[1], module["widths"][bit[1]], bit[2]))
            for bit in out]


def spice_name(name):
    """Legal SPICE node name of a Verilog bit name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Union of Verilog bits joined by assigns."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if second in self.ports or (first not in self.ports and second < first):
            first, second = second, first
        self.parent[second] = first


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def port_bits(module):
    bits = []
    for port in module["ports"]:
        if port not in module["widths"]:
            raise NetlistError(f"port {port} is not declared")
        bounds = module["widths"][port]
        if bounds is None:
            bits.append(port)
        else:
            bits += [bit_name(port, bounds, i) for i in span(*bounds)]
    return bits


def connect(module):
    """Return the port bits, the joined nets, the instances and extra cells."""
    ports = port_bits(module)
    nets = Nets(ports)
    extra = []

    for left, right, line in module["assigns"]:
        left, right = expand(left, module), expand(right, module)
        if len(left) != len(right):
            raise NetlistError(f"line {line}: assign of {len(right)} bits "
                               f"to {len(left)}")
        for target, source in zip(left, right):
            if target[0] == "const":
                raise NetlistError(f"line {line}: assign to a constant")
            if source[0] == "const":
                extra.append(("tie", source, target))
            elif nets.find(target[1]) in nets.ports and \
                    nets.find(source[1]) in nets.ports:
                extra.append(("buffer", source, target))
            else:
                nets.join(target[1], source[1])

    instances = []
    for instance in module["instances"]:
        pins = {}
        for pin, bits in instance["pins"].items():
            bits = expand(bits, module)
            if len(bits) > 1:
                raise NetlistError(f"line {instance['line']}: pin {pin} of "
                                   f"{instance['name']} takes {len(bits)} bits")
            pins[pin] = bits[0] if bits else None
        instances.append(dict(instance, pins=pins))
    return ports, nets, instances, extra


class Nodes:
    """SPICE node names, checked for clashes without regard to case."""

    def __init__(self, nets):
        self.nets, self.names, self.taken = nets, {}, {}

    def __call__(self, bit):
        if bit[0] == "const":
            key, name = bit, "tie_hi" if bit[1] == "1" else "tie_lo"
        else:
            key = self.nets.find(bit[1])
            name = spice_name(key)
        if key not in self.names:
            folded = name.lower()
            if folded in RESERVED or folded in self.taken:
                clash = self.taken.get(folded, "a supply or ground node")
                raise NetlistError(f"net {key} becomes node {name}, which "
                                   f"clashes with {clash}")
            self.taken[folded] = key
            self.names[key] = name
        return self.names[key]

    def constants(self):
        return sorted(key[1] for key in self.names if isinstance(key, tuple))


class Kit:
    def __init__(self, path):
        self.path = path
        self.pins, self.bodies = read_cells(path)

    def cell(self, name, where):
        if name not in self.pins:
            raise NetlistError(f"{where}: cell {name} is not in {self.path}")
        return self.pins[name]

    def line(self, instance, cell, connections, where):
        """Instance line in the kit's pin order."""
        pins = self.cell(cell, where)
        for pin in connections:
            if pin not in pins or pin in SUPPLIES:
                raise NetlistError(f"{where}: {pin} is not a pin of {cell} "
                                   f"({' '.join(pins)})")
        words = []
        for pin in pins:
            if pin in SUPPLIES:
                words.append(pin)
            elif connections.get(pin) is None:
                raise NetlistError(f"{where}: pin {pin} of {cell} is not "
                                   "connected")
            else:
                words.append(connections[pin])
        return wrap([instance, *words, cell])


def convert(netlist_path, cells_path, output_name="netlist.spice"):
    module = parse(netlist_path)
    kit = Kit(cells_path)
    ports, nets, instances, extra = connect(module)
    node = Nodes(nets)
    for port in ports:
        node(("bit", port))

    lines, seen = [], {}
    for instance in instances:
        where = f"{netlist_path}:{instance['line']}: {instance['name']}"
        name = f"X{spice_name(instance['name'])}"
        if name.lower() in seen:
            raise NetlistError(f"{where}: instance name {name} clashes with "
                               f"{seen[name.lower()]}")
        seen[name.lower()] = instance["name"]
        connections = {pin: None if bit is None else node(bit)
                       for pin, bit in instance["pins"].items()}
        lines.append(kit.line(name, instance["cell"], connections, where))

    # assigns between ports and of constants
    for index, (kind, source, target) in enumerate(extra):
        where = f"{netlist_path}: assign {target[1]}"
        if kind == "tie":
            cell, pin = TIES[source[1]]
            connections = {pin: node(target)}
        else:
            cell, input_pin, output_pin = BUFFER
            connections = {input_pin: node(source), output_pin: node(target)}
        lines.append(kit.line(f"Xassign{index}", cell, connections, where))

    for value in node.constants():
        cell, pin = TIES[value]
        lines.append(kit.line(f"Xtie{value}", cell,
                              {pin: node(("const", value))},
                              f"{netlist_path}: constant {value}"))

    ruler = "* " + "=" * 78
    out = [f"* Generated by scripts/verilog_to_spice.py from {netlist_path}; "
           "do not edit.",
           ruler,
           f"* {output_name}  {module['name']} in kit standard cells",
           ruler,
           "",
           wrap([".subckt", module["name"],
                 *[node(("bit", port)) for port in ports], *SUPPLIES]),
           *lines,
           f".ends {module['name']}"]
    return "\n".join(out) + "\n"


def wrap(tokens):
    lines, line = [], ""
    for token in tokens:
        if line and len(line) + 1 + len(token) > WIDTH:
            lines.append(line)
            line = "+ " + token
        else:
            line = f"{line} {token}" if line else token
    lines.append(line)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", default=None,
                        help="kit cell SPICE file (default from PDK_ROOT and PDK)")
    args = parser.parse_args(argv)
    try:
        text = convert(args.netlist, args.cells or default_cells(),
                       pathlib.Path(args.output).name)
    except NetlistError as error:
        print(f"verilog_to_spice.py: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

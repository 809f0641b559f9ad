# ============================================================================
# netlist.py
# Mapped Verilog netlist to a SPICE subcircuit
# ============================================================================
import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TIE_CELLS     = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
SUPPLY_PIN    = "VDD"
GROUND_PIN    = "VSS"


class NetlistError(Exception):
    """A netlist or cell library that cannot be converted as it stands."""


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------
def read_cells(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        pins = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            pins.append(word)
        cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt line found")
    return cells


# ---------------------------------------------------------------------------
# Verilog reader
# ---------------------------------------------------------------------------
TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
    | (?P<const>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
    | (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<punct>[()\[\]{},;.:=#])
    """, re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value, text.count("\n", 0, match.start()) + 1))
    return tokens


def constant_bits(text):
    """Bits of a Verilog constant, most significant first."""
    text = text.replace(" ", "").replace("_", "")
    if "'" not in text:
        return list(format(int(text), "b").rjust(32, "0"))
    width, rest = text.split("'")
    base = rest[1] if rest[0] in "sS" else rest[0]
    digits = rest[2:] if rest[0] in "sS" else rest[1:]
    bits_per_digit = {"b": 1, "o": 3, "h": 4}.get(base.lower())
    if bits_per_digit is None:
        bits = list(format(int(digits), "b"))
    else:
        bits = []
        for digit in digits.lower():
            if digit in "xz?":
                bits += [digit.replace("?", "z")] * bits_per_digit
            else:
                bits += list(format(int(digit, 16), "b").rjust(bits_per_digit, "0"))
    if width:
        size = int(width)
        pad = bits[0] if bits and bits[0] in "xz" else "0"
        bits = ([pad] * size + bits)[-size:]
    return bits


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)
    line: int = 0


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)
    instances: list = field(default_factory=list)


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else ("end", "", 0)

    def fail(self, message):
        raise NetlistError(f"line {self.peek()[2]}: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("unexpected end of file")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            self.fail(f"expected {value or kind}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def number(self):
        if self.peek()[0] != "const" or "'" in self.peek()[1]:
            self.fail(f"expected a number, found {self.peek()[1]!r}")
        return int(self.take())

    def modules(self):
        found = []
        while self.peek()[0] != "end":
            found.append(self.module())
        if not found:
            raise NetlistError("no module found")
        return found

    def module(self):
        if self.take(kind="name") != "module":
            self.fail("expected module")
        module = Module(self.take(kind="name"))
        if self.peek()[1] == "(":
            self.take("(")
            direction, bounds = None, None
            while self.peek()[1] != ")":
                if self.peek()[1] in ("input", "output", "inout"):
                    direction = self.take()
                    if self.peek()[1] == "wire":
                        self.take()
                    bounds = self.range()
                name = self.take(kind="name")
                module.ports.append(name)
                if direction:
                    module.directions[name] = direction
                if bounds:
                    module.ranges[name] = bounds
                if self.peek()[1] != ")":
                    self.take(",")
            self.take(")")
        self.take(";")

        while True:
            word = self.take(kind="name")
            if word == "endmodule":
                return module
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module, word)
            elif word == "assign":
                self.assign(module)
            else:
                self.instance(module, word)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def declaration(self, module, word):
        if self.peek()[1] == "wire":
            self.take()
        bounds = self.range()
        while True:
            name = self.take(kind="name")
            if word != "wire":
                module.directions[name] = word
            if bounds and module.ranges.get(name, bounds) != bounds:
                self.fail(f"{name} is declared with two ranges")
            if bounds:
                module.ranges[name] = bounds
            if self.peek()[1] == ";":
                self.take(";")
                return
            self.take(",")

    def expression(self):
        """Bits of a net expression, most significant first."""
        kind, value, _ = self.peek()
        if value == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression()
                if self.peek()[1] == "}":
                    self.take("}")
                    return bits
                self.take(",")
        if kind == "const":
            return [("const", bit) for bit in constant_bits(self.take())]
        name = self.take(kind="name")
        if self.peek()[1] != "[":
            return [("net", name, None)]
        self.take("[")
        high = self.number()
        if self.peek()[1] == ":":
            self.take(":")
            low = self.number()
            self.take("]")
            step = -1 if high >= low else 1
            return [("net", name, bit) for bit in range(high, low + step, step)]
        self.take("]")
        return [("net", name, high)]

    def assign(self, module):
        line = self.peek()[2]
        left = self.expression()
        self.take("=")
        right = self.expression()
        self.take(";")
        module.assigns.append((left, right, line))

    def instance(self, module, cell):
        line = self.peek()[2]
        if self.peek()[1] == "#":
            self.fail(f"{cell}: parameters on a cell are not supported")
        instance = Instance(cell, self.take(kind="name"), line=line)
        self.take("(")
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                self.fail(f"{instance.name}: pins must be connected by name")
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            if pin in instance.pins:
                self.fail(f"{instance.name}: pin {pin} is connected twice")
            instance.pins[pin] = [] if self.peek()[1] == ")" else self.expression()
            self.take(")")
            if self.peek()[1] != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append(instance)


def parse_verilog(text):
    return Parser(text).modules()


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------
class Nets:
    """Union of Verilog bits that assign statements join into one node."""

    def __init__(self, module):
        self.module = module
        self.parent = {}
        self.constant = {}

    def bits(self, reference):
        """Expand a net reference to single-bit keys."""
        _, name, bit = reference
        bounds = self.module.ranges.get(name)
        if bit is None:
            if bounds is None:
                return [(name, None)]
            high, low = bounds
            step = -1 if high >= low else 1
            return [(name, index) for index in range(high, low + step, step)]
        if bounds is None or not min(bounds) <= bit <= max(bounds):
            raise NetlistError(f"{name}[{bit}] is outside the declared range of {name}")
        return [(name, bit)]

    def expand(self, expression):
        flat = []
        for item in expression:
            flat += [("const", item[1])] if item[0] == "const" else self.bits(item)
        return flat

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first
            if second in self.constant:
                self.tie(first, self.constant.pop(second))

    def tie(self, key, value):
        if value not in "01":
            raise NetlistError(f"{key[0]} is assigned an unknown value ({value})")
        root = self.find(key)
        if self.constant.get(root, value) != value:
            raise NetlistError(f"{key[0]} is tied both low and high")
        self.constant[root] = value


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------
def spice_name(key):
    name, bit = key
    text = name if bit is None else f"{name}_{bit}"
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text if text[0].isalpha() else "n" + text


def port_bits(module, port):
    bounds = module.ranges.get(port)
    if bounds is None:
        return [(port, None)]
    high, low = bounds
    step = -1 if high >= low else 1
    return [(port, index) for index in range(high, low + step, step)]


def convert(module, cells, ports=None, supply="VDDL", ground="VSS", wire=None, title="", source=""):
    """Return the SPICE text of one module."""
    missing = [port for port in module.ports if port not in module.directions]
    if missing:
        raise NetlistError(f"port {missing[0]} has no direction")
    order = list(module.ports) if ports is None else list(ports)
    if sorted(order) != sorted(module.ports):
        raise NetlistError(f"ports {' '.join(order)} differ from the module's {' '.join(module.ports)}")

    nets = Nets(module)
    port_keys = [key for port in order for key in port_bits(module, port)]
    for key in port_keys:
        nets.find(key)

    # Assigns
    for left, right, line in module.assigns:
        left, right = nets.expand(left), nets.expand(right)
        if len(left) != len(right):
            raise NetlistError(f"line {line}: assign of {len(right)} bits to {len(left)}")
        for target, value in zip(left, right):
            if target[0] == "const":
                raise NetlistError(f"line {line}: assign to a constant")
            if value[0] == "const":
                nets.tie(target, value[1])
            else:
                nets.join(value, target)

    # Ports joined by an assign cannot be told apart in a subcircuit
    owner = {}
    for key in port_keys:
        root = nets.find(key)
        if root in owner:
            raise NetlistError(f"ports {spice_name(owner[root])} and {spice_name(key)} are joined by an "
                               "assign, which a subcircuit cannot express; buffer one of them in synthesis")
        owner[root] = key
        if root in nets.constant and module.directions[key[0]] == "input":
            raise NetlistError(f"input {spice_name(key)} is tied to a constant inside the netlist")

    # Node names
    names = {}
    taken = {supply.lower(), ground.lower()}
    for key in port_keys:
        name = spice_name(key)
        if name.lower() in taken:
            raise NetlistError(f"port {name} clashes with another port or a supply")
        taken.add(name.lower())
        names[nets.find(key)] = name

    def node(key):
        root = nets.find(key)
        if root not in names:
            base = spice_name(root)
            name, count = base, 1
            while name.lower() in taken:
                name, count = f"{base}_{count}", count + 1
            taken.add(name.lower())
            names[root] = name
        return names[root]

    # Cells
    lines = []
    instance_names = set()
    shared_ties = {}

    def instance_name(base):
        base = "X" + re.sub(r"[^A-Za-z0-9_]", "_", base)
        name, count = base, 1
        while name.lower() in instance_names:
            name, count = f"{base}_{count}", count + 1
        instance_names.add(name.lower())
        return name

    def cell_line(cell, name, connections, where):
        if cell not in cells:
            raise NetlistError(f"{where}: cell {cell} is not in the kit's cell library")
        pins = cells[cell]
        extra = [pin for pin in connections if pin not in pins]
        if extra:
            raise NetlistError(f"{where}: {cell} has no pin {extra[0]}")
        nodes = []
        for pin in pins:
            if pin == SUPPLY_PIN:
                nodes.append(supply)
            elif pin == GROUND_PIN:
                nodes.append(ground)
            elif pin not in connections:
                raise NetlistError(f"{where}: pin {pin} of {cell} is not connected")
            else:
                nodes.append(connections[pin])
        return f"{instance_name(name)} {' '.join(nodes)} {cell}"

    def tie_cell(value):
        if value not in TIE_CELLS:
            raise NetlistError(f"a cell pin is tied to an unknown value ({value})")
        return TIE_CELLS[value]

    for instance in module.instances:
        where = f"line {instance.line}, {instance.name}"
        if SUPPLY_PIN in instance.pins or GROUND_PIN in instance.pins:
            raise NetlistError(f"{where}: supply pins are connected by the converter, not the netlist")
        connections = {}
        for pin, expression in instance.pins.items():
            bits = nets.expand(expression)
            if not bits:
                raise NetlistError(f"{where}: pin {pin} of {instance.cell} is not connected")
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} of {instance.cell} is given {len(bits)} bits")
            bit = bits[0]
            if bit[0] == "const":
                cell, output = tie_cell(bit[1])
                if bit[1] not in shared_ties:
                    # A text bit keeps this key apart from every Verilog net
                    shared_ties[bit[1]] = node(("tie", bit[1]))
                    lines.append(cell_line(cell, f"tie_{bit[1]}", {output: shared_ties[bit[1]]}, where))
                connections[pin] = shared_ties[bit[1]]
            else:
                connections[pin] = node(bit)
        lines.append(cell_line(instance.cell, instance.name, connections, where))

    # Nets tied by assign get their own tie cell
    for root, value in sorted(nets.constant.items(), key=lambda item: spice_name(item[0])):
        cell, output = tie_cell(value)
        lines.append(cell_line(cell, f"tie_{spice_name(root)}", {output: node(root)}, f"tie of {node(root)}"))

    # Every output must reach a cell
    driven = set()
    for text in lines:
        driven.update(text.split()[1:-1])
    for key in port_keys:
        if module.directions[key[0]] == "output" and names[nets.find(key)] not in driven:
            raise NetlistError(f"output {spice_name(key)} is not connected to any cell")

    # Wire loads on the inner nets
    if wire:
        inner = sorted(set(names.values()) - {names[nets.find(key)] for key in port_keys})
        if not re.fullmatch(r"\d+(\.\d*)?([eE][-+]?\d+)?[a-zA-Z]*", wire):
            raise NetlistError(f"wire load {wire!r} is not a SPICE number")
        lines += [f"{instance_name('w_' + net)} {net} {ground} cparasitic c={wire}" for net in inner]

    header = [
        "* " + "=" * 76,
        f"* {title or module.name + '.spice'}",
        f"* Generated by caspian.netlist from {source or 'a netlist'}",
        "* " + "=" * 76,
        "",
        f".subckt {module.name} {' '.join(spice_name(key) for key in port_keys)} {supply} {ground}",
    ]
    return "\n".join(header + lines + [f".ends {module.name}", ""])


def convert_file(source, target, cells_path, ports=None, supply="VDDL", ground="VSS", wire=None, top=None):
    modules = parse_verilog(Path(source).read_text())
    if top is not None:
        modules = [module for module in modules if module.name == top]
        if not modules:
            raise NetlistError(f"{source}: no module {top}")
    if len(modules) != 1:
        raise NetlistError(f"{source}: {len(modules)} modules; name one with --top")
    return convert(modules[0], read_cells(cells_path), ports, supply, ground, wire,
                   title=Path(target).name, source=Path(source).name)


def write_whole(target, text):
    """Write through a temporary file, so a failure leaves no partial output."""
    target = Path(target)
    handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def default_cells():
    return str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DEFAULT_CELLS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caspian.netlist",
                                     description="Turn a gate-level Verilog netlist of kit cells into a SPICE subcircuit.")
    parser.add_argument("netlist", help="gate-level Verilog written by Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=default_cells(), help="SPICE library of the cells")
    parser.add_argument("--ports", help="subcircuit port order, default the module's")
    parser.add_argument("--top", help="module to convert when the file holds several")
    parser.add_argument("--supply", default="VDDL", help="node of the cells' VDD pins")
    parser.add_argument("--ground", default="VSS", help="node of the cells' VSS pins")
    parser.add_argument("--wire", help="estimated wire load on each inner net, as cparasitic (2f)")
    options = parser.parse_args(argv)

    output = Path(options.output)
    ports = options.ports.replace(",", " ").split() if options.ports else None
    try:
        text = convert_file(options.netlist, output, options.cells, ports,
                            options.supply, options.ground, options.wire, options.top)
        write_whole(output, text)
    except (NetlistError, OSError, ValueError, UnicodeDecodeError) as error:
        output.unlink(missing_ok=True)
        print(f"caspian.netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

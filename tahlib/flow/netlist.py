# ==============================================================================
# netlist.py : routed gate-level Verilog to a SPICE subcircuit
# ==============================================================================
import argparse
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

PORTS = ("clk", "rst_n", "cmp", "ctrl", "dir_n")
SUPPLIES = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}
RAILS = ("VIN", "VSS")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VIN", "1'h0": "VSS", "1'h1": "VIN", "1'd0": "VSS", "1'd1": "VIN"}
GROUND_NAMES = {"0", "gnd"}     # ngspice takes either as the global ground
WIDTH = 100                     # characters a SPICE line before it is continued


class NetlistError(ValueError):
    """Verilog or a cell library that cannot be turned into a subcircuit."""


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
@dataclass
class Cell:
    name: str
    pins: tuple
    devices: int = 0
    transistors: int = 0
    terminals: set = field(default_factory=set)     # pins on a device terminal other than a gate
    gates: set = field(default_factory=set)         # pins on a transistor gate


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return pathlib.Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def spice_lines(text):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_text(path, what=""):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {what}{path}: {error.strerror}") from None


def read_cells(path):
    """Every subcircuit of a cell library, with its pins and what its devices touch."""
    path = pathlib.Path(path)
    text = read_text(path, "the cell library ")
    cells = {}
    cell = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell:
                raise NetlistError(f"{path}: {words[1]} opens inside {cell.name}")
            cell = Cell(words[1], tuple(word for word in words[2:] if "=" not in word))
        elif keyword == ".ends":
            if not cell:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            cells[cell.name] = cell
            cell = None
        elif cell and keyword[0] in "xmrcd":
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            cell.devices += 1
            if "fet" in model.lower() and len(nodes) == 4:
                cell.transistors += 1
                cell.gates.add(nodes[1])
                cell.terminals.update((nodes[0], nodes[2], nodes[3]))
            else:
                cell.terminals.update(nodes)
        elif cell:
            raise NetlistError(f"{path}: cannot read '{line}' in {cell.name}")
    if cell:
        raise NetlistError(f"{path}: {cell.name} has no .ends")
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


# ------------------------------------------------------------------------------
# Wire capacitance from the flow's SPEF
# ------------------------------------------------------------------------------
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def read_spef(path):
    """Total wire capacitance of each net in farads, keyed by its name in the SPEF."""
    path = pathlib.Path(path)
    text = read_text(path)
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not unit or unit[2].upper() not in SPEF_UNITS:
        raise NetlistError(f"{path} has no *C_UNIT that can be read")
    try:
        scale = float(unit[1]) * SPEF_UNITS[unit[2].upper()]
    except ValueError:
        raise NetlistError(f"{path}: *C_UNIT {unit[1]} is not a number") from None

    names, caps, section = {}, {}, None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("//"):
            continue
        if words[0].startswith("*") and not words[0][1:].isdigit():
            section = words[0]
        if section == "*NAME_MAP" and words[0] != "*NAME_MAP":
            if len(words) != 2 or not words[0][1:].isdigit():
                raise NetlistError(f"{path}:{number}: cannot read name map line '{raw.strip()}'")
            names[words[0]] = words[1]
        if words[0] == "*D_NET":
            if len(words) != 3:
                raise NetlistError(f"{path}:{number}: cannot read '{raw.strip()}'")
            name = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            if words[1].startswith("*") and words[1] not in names:
                raise NetlistError(f"{path}:{number}: {words[1]} is not in the name map")
            try:
                value = float(words[2]) * scale
            except ValueError:
                raise NetlistError(f"{path}:{number}: capacitance {words[2]} is not a number") from None
            if not value >= 0 or value != value or value == float("inf"):
                raise NetlistError(f"{path}:{number}: capacitance {words[2]} is not a capacitance")
            if name in caps:
                raise NetlistError(f"{path}:{number}: net {name} is listed twice")
            caps[name] = value
    if not caps:
        raise NetlistError(f"{path} holds no *D_NET")
    return caps


def spef_bit(name, module, source):
    """The Verilog bit that a SPEF net name stands for."""
    if "\\" in name:
        plain = re.sub(r"\\(.)", r"\1", name)
        if plain in module.ranges and module.ranges[plain] is None:
            return (plain, None)
        raise NetlistError(f"{source}: SPEF net {name} is not a net of {module.name}")
    indexed = re.fullmatch(r"(.+)\[(\d+)\]", name)
    span = module.ranges.get(indexed[1]) if indexed else None
    if span is not None and span[0] <= int(indexed[2]) <= span[1]:
        return (indexed[1], int(indexed[2]))
    # an unescaped bracket is a bus delimiter, so q[0] is never the escaped net \q[0]
    if "[" not in name and name in module.ranges and module.ranges[name] is None:
        return (name, None)
    raise NetlistError(f"{source}: SPEF net {name} is not a net of {module.name}")


# ------------------------------------------------------------------------------
# Verilog tokens
# ------------------------------------------------------------------------------
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-zA-Z_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.X | re.S)


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


def tokens(text, source="Verilog"):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: cannot read '{text[position:position + 20].splitlines()[0]}'")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(Token("name", match[0][1:], line))
        elif kind not in ("space", "comment"):
            found.append(Token(kind, match[0], line))
        line += match[0].count("\n")
        position = match.end()
    return found


# ------------------------------------------------------------------------------
# Verilog module
# ------------------------------------------------------------------------------
@dataclass
class Instance:
    cell: str
    name: str
    pins: dict          # pin -> bit, constant or None when left open
    line: int


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)     # port -> input, output or inout
    ranges: dict = field(default_factory=dict)         # net -> (low, high), or None for one bit
    assigns: list = field(default_factory=list)        # (target, source, line)
    instances: list = field(default_factory=list)


class Reader:
    """Recursive descent over the structural subset that OpenROAD writes."""

    def __init__(self, text, source):
        self.tokens = tokens(text, source)
        self.source = source
        self.at = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else "end"
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self, kind=None, text=None):
        token = self.peek()
        if token is None:
            self.fail(f"the file ends where {text or kind} is expected")
        if (kind and token.kind != kind) or (text and token.text != text):
            self.fail(f"'{token.text}' where {text or kind} is expected", token)
        self.at += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token and token.kind == "symbol" and token.text == text:
            self.at += 1
            return True
        return False

    # module
    def module(self):
        self.take("name", "module")
        module = Module(self.take("name").text, [])
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    token = self.take("name")
                    if token.text in ("input", "output", "inout", "wire"):
                        self.fail("ANSI port declarations are not read", token)
                    module.ports.append(token.text)
                    if self.accept(")"):
                        break
                    self.take("symbol", ",")
        self.take("symbol", ";")
        while True:
            token = self.take("name")
            if token.text == "endmodule":
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module, token)
            elif token.text == "assign":
                self.assign(module)
            elif token.text in ("module", "reg", "supply0", "supply1", "tri", "parameter", "localparam",
                                "always", "initial", "generate", "function", "task", "defparam"):
                self.fail(f"'{token.text}' is not part of a flat gate-level netlist", token)
            else:
                self.instance(module, token)
        if self.peek() is not None:
            self.fail("only one module is read; more text follows endmodule")
        return module

    def bus_range(self):
        if not self.accept("["):
            return None
        first = int(self.take("number").text)
        self.take("symbol", ":")
        second = int(self.take("number").text)
        self.take("symbol", "]")
        return min(first, second), max(first, second)

    def declaration(self, module, keyword):
        span = self.bus_range()
        while True:
            token = self.take("name")
            name = token.text
            if keyword.text == "wire":
                if name in module.ranges and (name not in module.directions or module.ranges[name] != span):
                    self.fail(f"{name} is declared twice", token)
            else:
                if name in module.directions:
                    self.fail(f"{name} is declared twice", token)
                if name not in module.ports:
                    self.fail(f"{name} is declared {keyword.text} but is no port", token)
                if name in module.ranges and module.ranges[name] != span:
                    self.fail(f"{name} is declared with two widths", token)
                module.directions[name] = keyword.text
            module.ranges[name] = span
            if self.accept(";"):
                return
            self.take("symbol", ",")

    def net(self, allow_constant=True, allow_open=False):
        """One bit: (name, index or None), a constant string, or None for an open pin."""
        token = self.peek()
        if token is None:
            self.fail("the file ends inside a connection")
        if token.kind == "constant":
            self.at += 1
            if not allow_constant:
                self.fail("a constant cannot be assigned to", token)
            if token.text not in CONSTANTS:
                self.fail(f"constant {token.text} is not one bit of 0 or 1", token)
            return token.text
        if token.kind == "symbol" and token.text == ")" and allow_open:
            return None
        if token.kind == "symbol" and token.text == "{":
            self.fail("concatenations are not read", token)
        name = self.take("name").text
        if self.accept("["):
            index = int(self.take("number").text)
            if self.accept(":"):
                self.fail(f"part select of {name} is not read", token)
            self.take("symbol", "]")
            return name, index
        return name, None

    def assign(self, module):
        while True:
            line = self.peek().line if self.peek() else None
            target = self.net(allow_constant=False)
            self.take("symbol", "=")
            source = self.net()
            module.assigns.append((target, source, line))
            if self.accept(";"):
                return
            self.take("symbol", ",")

    def instance(self, module, cell):
        name = self.take("name")
        self.take("symbol", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"{name.text}: positional connections are not read")
                pin = self.take("name")
                if pin.text in pins:
                    self.fail(f"{name.text}: pin {pin.text} is connected twice", pin)
                self.take("symbol", "(")
                pins[pin.text] = self.net(allow_open=True)
                self.take("symbol", ")")
                if self.accept(")"):
                    break
                self.take("symbol", ",")
        self.take("symbol", ";")
        module.instances.append(Instance(cell.text, name.text, pins, cell.line))


def read_verilog(path):
    path = pathlib.Path(path)
    reader = Reader(read_text(path), str(path))
    if reader.peek() is None:
        raise NetlistError(f"{path} is empty")
    return reader.module()


# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------
def spice_name(bit):
    name, index = bit
    text = name if index is None else f"{name}_{index}"
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text if re.match(r"[A-Za-z_]", text) else f"n{text}"


class Nodes:
    """Verilog bits joined by assigns, each group named once."""

    def __init__(self, module, source):
        self.module = module
        self.source = source
        self.parent = {}

    @staticmethod
    def key(bit):
        return CONSTANTS[bit] if isinstance(bit, str) else bit

    def check(self, bit, line):
        if isinstance(bit, str):
            return CONSTANTS[bit]
        name, index = bit
        if name not in self.module.ranges:
            raise NetlistError(f"{self.source}:{line}: {name} is not declared")
        span = self.module.ranges[name]
        if span is None and index is not None:
            raise NetlistError(f"{self.source}:{line}: {name} is one bit but is indexed [{index}]")
        if span is not None and index is None:
            raise NetlistError(f"{self.source}:{line}: bus {name} is connected whole to one bit")
        if span is not None and not span[0] <= index <= span[1]:
            raise NetlistError(f"{self.source}:{line}: {name}[{index}] is outside [{span[1]}:{span[0]}]")
        return bit

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def port_bits(module, order):
    """Port bits in subcircuit order, buses from their lowest index up."""
    extra = [port for port in module.ports if port not in order]
    if extra:
        raise NetlistError(f"port {', '.join(extra)} of {module.name} is not in the port order {' '.join(order)}")
    missing = [port for port in order if port not in module.ports]
    if missing:
        raise NetlistError(f"{module.name} has no port {', '.join(missing)}")
    undeclared = [port for port in module.ports if port not in module.directions]
    if undeclared:
        raise NetlistError(f"port {', '.join(undeclared)} of {module.name} has no direction")
    bits = []
    for port in order:
        span = module.ranges[port]
        if span is None:
            bits.append((port, None))
        else:
            bits.extend((port, index) for index in range(span[0], span[1] + 1))
    return bits


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
@dataclass
class Netlist:
    module: str
    ports: list             # SPICE port names, rails last
    widths: dict            # bus -> bits
    text: str
    instances: int          # cells written
    dropped: dict           # cell -> instances left out
    transistors: int
    wire_farads: float = 0.0    # wire capacitance added from the SPEF


def wrap(words, width=WIDTH):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


class Library(dict):
    """Cells read from one file, which the subcircuit includes."""

    def __init__(self, path):
        super().__init__(read_cells(path))
        self.path = pathlib.Path(path).resolve()


def name_groups(nodes, bits, source):
    """SPICE node of every bit in use; ports and rails keep their own names."""
    groups = {}
    for key in list(nodes.parent):
        groups.setdefault(nodes.find(key), []).append(key)
    taken = {rail.lower() for rail in RAILS} | GROUND_NAMES
    for bit in bits:
        name = spice_name(bit)
        if name.lower() in taken:
            raise NetlistError(f"{source}: port {bit[0]} would be SPICE node {name}, which is taken")
        taken.add(name.lower())

    names = {}
    ports = set(bits)
    for members in groups.values():
        rails = sorted(member for member in members if member in RAILS)
        joined = [member for member in members if member in ports]
        if len(rails) > 1:
            raise NetlistError(f"{source}: assigns join VIN and VSS")
        if len(rails) + len(joined) > 1:
            listed = rails + [name if index is None else f"{name}[{index}]" for name, index in joined]
            raise NetlistError(f"{source}: assigns join {', '.join(listed)}, which a subcircuit cannot hold as one node")
        if rails:
            name = rails[0]
        elif joined:
            name = spice_name(joined[0])
        else:
            base = name = spice_name(members[0])
            suffix = 1
            while name.lower() in taken:
                name = f"{base}_{suffix}"
                suffix += 1
            taken.add(name.lower())
        for member in members:
            names[member] = name
    return names, taken


def convert(verilog, library=None, order=PORTS, wires=None, spef="the SPEF"):
    """The subcircuit text and counts for a routed netlist.

    wires maps SPEF net names to farads; each net's total then goes in as one
    capacitor to VSS, which lumps its coupling to other nets onto ground.
    """
    module = read_verilog(verilog)
    library = library if library is not None else Library(kit_cells())
    bits = port_bits(module, order)
    nodes = Nodes(module, verilog)
    for bit in bits:
        nodes.find(bit)

    # assigns
    for target, source, line in module.assigns:
        nodes.join(nodes.check(target, line), nodes.check(source, line))

    # instances
    kept, dropped = [], {}
    for instance in module.instances:
        cell = library.get(instance.cell)
        if cell is None:
            raise NetlistError(f"{verilog}:{instance.line}: {instance.name} is of cell {instance.cell}, "
                               "which the cell library does not hold")
        for pin, bit in instance.pins.items():
            if pin not in cell.pins:
                raise NetlistError(f"{verilog}:{instance.line}: {instance.name} connects pin {pin}, "
                                   f"which {cell.name} does not have")
            if pin in SUPPLIES:
                raise NetlistError(f"{verilog}:{instance.line}: {instance.name} connects supply pin {pin}, "
                                   "which is tied here to VIN or VSS")
            if bit is not None:
                nodes.find(nodes.check(bit, instance.line))
        if cell.devices == 0:
            dropped[cell.name] = dropped.get(cell.name, 0) + 1
        else:
            kept.append(instance)
    names, taken = name_groups(nodes, bits, verilog)

    # cell lines
    lines, labels, reached, driven, loads = [], set(), set(), set(), {}
    transistors = 0
    for instance in kept:
        cell = library[instance.cell]
        label = "X" + spice_name((instance.name, None))
        if label.lower() in labels:
            raise NetlistError(f"{verilog}:{instance.line}: instance name {label} is taken")
        labels.add(label.lower())
        words = [label]
        for pin in cell.pins:
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
                continue
            bit = instance.pins.get(pin)
            if bit is None:
                if pin in cell.gates and pin not in cell.terminals:
                    raise NetlistError(f"{verilog}:{instance.line}: input {pin} of {instance.name} is left open")
                node = f"open_{label[1:]}_{pin}"
                if node.lower() in taken:
                    raise NetlistError(f"{verilog}:{instance.line}: node {node} is taken")
                taken.add(node.lower())
                words.append(node)
                continue
            node = names[nodes.key(bit)]
            words.append(node)
            reached.add(node)
            if pin in cell.terminals:
                driven.add(node)
            else:
                loads.setdefault(node, instance.name)
        words.append(cell.name)
        lines.append(wrap(words))
        transistors += cell.transistors

    # undriven nets and unused ports
    ports = [names[bit] for bit in bits]
    floating = sorted(node for node in loads if node not in driven and node not in ports and node not in RAILS)
    if floating:
        raise NetlistError(f"{verilog}: net {floating[0]} reaches only gates (at {loads[floating[0]]}) and has no driver")
    unused = [node for node in ports if node not in reached]
    if unused:
        raise NetlistError(f"{verilog}: port {', '.join(unused)} reaches no cell")

    # wire capacitors, one a node, from the nets' SPEF totals
    wire_caps = {}
    for name, value in (wires or {}).items():
        key = nodes.key(spef_bit(name, module, spef))
        if key not in names:
            raise NetlistError(f"{spef}: net {name} reaches no cell of {verilog}")
        node = names[key]
        wire_caps[node] = wire_caps.get(node, 0.0) + value
    wire_lines = []
    for node, value in sorted(wire_caps.items()):
        if node in RAILS or value == 0:
            continue
        label = f"Cwire_{node}"
        if label.lower() in labels:
            raise NetlistError(f"{spef}: capacitor name {label} is taken")
        labels.add(label.lower())
        wire_lines.append(f"{label} {node} VSS {value:.6g}")

    # text
    widths = {}
    for port in order:
        span = module.ranges[port]
        widths[port] = 1 if span is None else span[1] - span[0] + 1
    example = next(((port, module.ranges[port][0]) for port in order if module.ranges[port]), None)
    naming = f", bus bit {example[0]}[{example[1]}] written as node {spice_name(example)}" if example else ""
    head = [f"* {module.name} : routed netlist on sky130_fd_sc_hd cells{naming}",
            f"* Generated by python -m tahlib.flow.netlist from {verilog}; do not edit.",
            "* Buses go lowest bit first.  VPWR and VPB are on VIN, VGND and VNB on VSS."]
    if dropped:
        head.append("* Left out, since their subcircuits hold no devices: "
                    + ", ".join(f"{count} {name}" for name, count in sorted(dropped.items())))
    if wire_lines:
        head.append(f"* Wire capacitance of {len(wire_lines)} nets from {spef}, each net's total to VSS: "
                    f"{sum(wire_caps.values()) * 1e15:.1f} fF")
    if getattr(library, "path", None):
        head.append(f".include {library.path}")
    text = "\n".join(head + ["", wrap([".subckt", module.name, *ports, *RAILS]), *lines, *wire_lines,
                             ".ends", ""])
    return Netlist(module.name, ports + list(RAILS), widths, text, len(kept), dropped, transistors,
                   sum(wire_caps.values()))


def write(verilog, out, cells=None, order=PORTS, spef=None):
    wires = read_spef(spef) if spef else None
    netlist = convert(verilog, Library(cells or kit_cells()), order, wires, spef or "the SPEF")
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.text)
    return netlist


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tahlib.flow.netlist",
                                     description="Write a routed gate-level netlist as a SPICE subcircuit.")
    parser.add_argument("verilog", help="routed netlist, such as 6_final.v")
    parser.add_argument("out", help="SPICE file to write")
    parser.add_argument("--cells", help="cell library (default: the kit's sky130_fd_sc_hd.spice)")
    parser.add_argument("--ports", default=",".join(PORTS), help="port order, comma separated")
    parser.add_argument("--spef", help="the flow's SPEF, whose net totals go in as capacitors to VSS")
    args = parser.parse_args(argv)
    try:
        netlist = write(args.verilog, args.out, args.cells, tuple(args.ports.split(",")), args.spef)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"netlist: {args.out}: {netlist.instances} cells, {netlist.transistors} transistors, "
          f"{len(netlist.ports)} ports, {netlist.wire_farads * 1e15:.1f} fF of wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())

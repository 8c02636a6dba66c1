import argparse
import os
import re
import sys
from pathlib import Path


class NetlistError(ValueError):
    pass


KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER = "VCCD"
GROUND = "VSS"
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}

# ngspice folds case, and 0 and gnd are its global ground.
RESERVED = {"0", "gnd", POWER.lower(), GROUND.lower()}

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[().,;\[\]:{}=])
""", re.VERBOSE)


# LIBRARY

def library_ports(text):
    """Port order of every .subckt in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError("the cell library holds no .subckt")
    return ports


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / KIT_SPICE


# VERILOG

def _strip(text):
    """Comments and attributes become blanks, so that line numbers survive."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"/\*.*?\*/|\(\*.*?\*\)|//[^\n]*", blank, text, flags=re.DOTALL)


def _tokens(text):
    tokens = []
    position = 0
    line = 1
    text = _strip(text)
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "space":
            tokens.append((kind, match.group(0), line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


class _Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError(f"line {token[2]}: file ends inside a statement")
        if value is not None and token[1] != value:
            raise NetlistError(f"line {token[2]}: expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] not in kind:
            raise NetlistError(f"line {token[2]}: expected a name, found {token[1]!r}")
        self.index += 1
        return token

    def name(self):
        kind, value, _ = self.take(kind=("name", "escaped"))
        return value[1:] if kind == "escaped" else value


def _range(reader):
    if reader.peek()[1] != "[":
        return None
    reader.take("[")
    high = int(reader.take(kind=("number",))[1])
    reader.take(":")
    low = int(reader.take(kind=("number",))[1])
    reader.take("]")
    return high, low


def _bits(name, bounds):
    if bounds is None:
        return [name]
    high, low = bounds
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def _connection(reader, line):
    """One pin's net as a Verilog bit name, or None for an open pin."""
    token = reader.peek()
    if token[1] == ")":
        return None
    if token[0] == "constant" or token[0] == "number":
        raise NetlistError(f"line {line}: constant {token[1]} on a pin; the flow ties pins "
                           "through conb cells")
    if token[1] == "{":
        raise NetlistError(f"line {line}: concatenation on a pin is not supported")
    name = reader.name()
    if reader.peek()[1] == "[":
        reader.take("[")
        index = reader.take(kind=("number",))[1]
        if reader.peek()[1] == ":":
            raise NetlistError(f"line {line}: part select on a pin is not supported")
        reader.take("]")
        name = f"{name}[{index}]"
    return name


def read_verilog(text, top=None):
    """The modules of a flat gate-level netlist as {name: (ports, directions, instances)}."""
    reader = _Reader(_tokens(text))
    modules = {}
    while reader.peek()[0] != "end":
        reader.take("module")
        module = reader.name()
        header = []
        if reader.peek()[1] == "(":
            reader.take("(")
            header.append(reader.name())
            while reader.peek()[1] == ",":
                reader.take(",")
                header.append(reader.name())
            reader.take(")")
        reader.take(";")

        directions = {}
        ports = []
        instances = []
        while reader.peek()[1] != "endmodule":
            kind, word, line = reader.take()
            if word in ("input", "output", "inout", "wire"):
                bounds = _range(reader)
                names = [reader.name()]
                while reader.peek()[1] == ",":
                    reader.take(",")
                    names.append(reader.name())
                reader.take(";")
                if word != "wire":
                    for name in names:
                        if name not in header:
                            raise NetlistError(f"line {line}: {name} is not in the port list "
                                               f"of {module}")
                        directions[name] = word
                        ports.append((name, bounds))
            elif word == "assign":
                raise NetlistError(f"line {line}: assign is not supported; the flow's synthesis "
                                   "buffers every assignment")
            elif kind in ("name", "escaped"):
                cell = word[1:] if kind == "escaped" else word
                instance = reader.name()
                reader.take("(")
                pins = {}
                while True:
                    reader.take(".")
                    pin = reader.name()
                    reader.take("(")
                    if pin in pins:
                        raise NetlistError(f"line {line}: pin {pin} of {instance} is given twice")
                    pins[pin] = _connection(reader, line)
                    reader.take(")")
                    if reader.peek()[1] != ",":
                        break
                    reader.take(",")
                reader.take(")")
                reader.take(";")
                instances.append((cell, instance, pins, line))
            else:
                raise NetlistError(f"line {line}: unexpected {word!r} in module {module}")
        reader.take("endmodule")

        missing = [name for name in header if name not in directions]
        if missing:
            raise NetlistError(f"module {module}: ports without a direction: {', '.join(missing)}")
        order = {name: position for position, name in enumerate(header)}
        ports.sort(key=lambda port: order[port[0]])
        bits = [bit for name, bounds in ports for bit in _bits(name, bounds)]
        modules[module] = (bits, directions, instances)

    if not modules:
        raise NetlistError("no module in the netlist")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"several modules ({', '.join(modules)}); name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    return top, modules[top]


# SPICE

def _spice_name(bit):
    name = bit.replace("[", "_").replace("]", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class _Names:
    """Verilog names to SPICE names, refusing any two that ngspice would read as one."""

    def __init__(self, reserved):
        self.taken = {name: None for name in reserved}
        self.names = {}

    def get(self, key, wanted):
        if key in self.names:
            return self.names[key]
        folded = wanted.lower()
        if folded in self.taken:
            other = self.taken[folded]
            clash = f"with {other}" if other else "with a reserved node"
            raise NetlistError(f"{key} becomes {wanted} in SPICE, which clashes {clash}")
        self.taken[folded] = key
        self.names[key] = wanted
        return wanted


def to_spice(verilog, cells, top=None, ports=None, library=None):
    """A .subckt of the top module with its ports, then the supplies, over the kit's cells."""
    top, (bits, _, instances) = read_verilog(verilog, top)
    if ports is None:
        ports = bits
    elif sorted(ports) != sorted(bits):
        raise NetlistError(f"ports {' '.join(ports)} differ from those of {top}: {' '.join(bits)}")

    nets = _Names(RESERVED)
    subckt_ports = [nets.get(port, _spice_name(port)) for port in ports]
    labels = _Names(set())
    lines = []
    seen = set()
    for cell, instance, pins, line in instances:
        if instance in seen:
            raise NetlistError(f"line {line}: instance {instance} is given twice")
        seen.add(instance)
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} of {instance} is not in the library")
        label = labels.get(instance, "X" + _spice_name(instance))
        for pin in pins:
            if pin in SUPPLY_PINS:
                raise NetlistError(f"line {line}: supply pin {pin} of {instance} is connected "
                                   "in Verilog")
            if pin not in cells[cell]:
                raise NetlistError(f"line {line}: {cell} has no pin {pin}")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin not in pins:
                raise NetlistError(f"line {line}: pin {pin} of {instance} ({cell}) "
                                   "is not connected")
            elif pins[pin] is None:
                nodes.append(nets.get(f"{instance}.{pin}", f"open_{label[1:]}_{pin}"))
            else:
                nodes.append(nets.get(pins[pin], _spice_name(pins[pin])))
        lines.append(" ".join([label] + nodes + [cell]))

    text = []
    if library is not None:
        text.append(f".include {library}")
    text.append(" ".join([".subckt", top] + subckt_ports + [POWER, GROUND]))
    text.extend(lines)
    text.append(f".ends {top}")
    return "\n".join(text) + "\n", len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Gate-level Verilog on sky130_fd_sc_hd to an ngspice subcircuit")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--ports", help="subcircuit port order, blank-separated")
    parser.add_argument("--library", type=Path, help="cell SPICE (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        library = args.library or kit_library()
        try:
            cells = library_ports(library.read_text())
            verilog = args.verilog.read_text()
        except OSError as error:
            raise NetlistError(str(error))
        ports = args.ports.split() if args.ports else None
        text, count = to_spice(verilog, cells, args.top, ports, library.resolve())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(text)
    print(f"{args.spice}: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Write a gate-level Verilog netlist as a SPICE subcircuit that instantiates the kit's stdcell models."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
SUPPLIES = ("vdd", "vss")
CELL_GROUND = "vss_cells"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[(),;.\[\]:{}=])
""", re.VERBOSE)


class NetlistError(ValueError):
    """The netlist or the cell library can't be read or converted."""


# Kit cells

def logical_lines(text):
    """SPICE lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_cells(text):
    """Ports and input pins of every subcircuit in a SPICE library.

    A pin is taken as an input when it reaches only MOS gates inside its cell.
    """
    lines = logical_lines(text)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line with no name: {line.strip()!r}")
            ports = [word for word in words[2:] if "=" not in word]
            current = {"ports": ports, "gates": set(), "channels": set(), "devices": 0}
            cells[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current["devices"] += 1
            nets = words[1:]
            if len(words) >= 6 and words[5].lower() in MOS_MODELS:
                current["gates"].add(words[2])
                nets = [words[1], words[3], words[4]]
            current["channels"].update(nets)

    if not cells:
        raise NetlistError("the cell library holds no .subckt")
    for cell in cells.values():
        cell["inputs"] = {pin for pin in cell["ports"] if pin in cell["gates"] and pin not in cell["channels"]}
    return cells


# Verilog

def tokens(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unread text on line {line}: {text[position:position + 30]!r}")
        position = match.end()
        if match.lastgroup == "space":
            continue
        value = match.group()
        if match.lastgroup == "escaped":
            value = value[1:]
        found.append((match.lastgroup, value))
    return found


class Reader:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise NetlistError(f"the netlist ends early{f', {expected!r} expected' if expected else ''}")
        kind, value = self.tokens[self.position]
        if expected is not None and value != expected:
            raise NetlistError(f"{expected!r} expected, found {value!r}")
        self.position += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind not in ("name", "escaped"):
            raise NetlistError(f"a name expected, found {value!r}")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"a number expected, found {value!r}")
        return int(value)

    def range(self):
        """Bit indices of an optional [msb:lsb], most significant first, or None."""
        if self.peek() != "[":
            return None
        self.take("[")
        first = self.number()
        self.take(":")
        last = self.number()
        self.take("]")
        step = -1 if first >= last else 1
        return list(range(first, last + step, step))

    def net(self):
        """One bit of a net in a connection, or None for a constant."""
        kind, value = self.take()
        if kind == "constant":
            return None
        if kind not in ("name", "escaped"):
            raise NetlistError(f"a net expected, found {value!r}")
        if self.peek() == "[":
            self.take("[")
            value = f"{value}[{self.number()}]"
            self.take("]")
        return value


def read_modules(text):
    """Every module of a flat gate-level netlist: its port bits and its cell instances."""
    reader = Reader(text)
    modules = {}
    while reader.peek() is not None:
        reader.take("module")
        name = reader.name()
        modules[name] = read_module(reader, name)
    if not modules:
        raise NetlistError("the netlist holds no module")
    return modules


def read_module(reader, module):
    header = []
    reader.take("(")
    while reader.peek() != ")":
        header.append(reader.name())
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    widths = {}
    directions = {}
    instances = []
    while True:
        word = reader.peek()
        if word is None:
            raise NetlistError(f"module {module} has no endmodule")
        if word == "endmodule":
            reader.take()
            break
        if word in ("input", "output", "inout", "wire"):
            reader.take()
            bits = reader.range()
            while True:
                net = reader.name()
                widths.setdefault(net, bits)
                if word != "wire":
                    directions[net] = word
                if reader.peek() != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif word == "assign":
            raise NetlistError(f"module {module} holds an assign statement, which a cell netlist can't carry")
        else:
            instances.append(read_instance(reader))

    ports = []
    for net in header:
        if net not in directions:
            raise NetlistError(f"port {net} of module {module} has no direction")
        bits = widths[net]
        ports.extend([net] if bits is None else [f"{net}[{bit}]" for bit in bits])
    return {"ports": ports, "instances": instances}


def read_instance(reader):
    cell = reader.name()
    name = reader.name()
    pins = {}
    reader.take("(")
    while reader.peek() != ")":
        reader.take(".")
        pin = reader.name()
        reader.take("(")
        if reader.peek() == "{":
            raise NetlistError(f"a concatenation on pin {pin} of {name} is not supported")
        net = None
        if reader.peek() != ")":
            net = reader.net()
            if net is None:
                raise NetlistError(f"pin {pin} of {name} is tied to a constant; the netlist needs tie cells")
        reader.take(")")
        if pin in pins:
            raise NetlistError(f"pin {pin} of {name} is connected twice")
        pins[pin] = net
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    return {"cell": cell, "name": name, "pins": pins}


# SPICE

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def subcircuit(module_name, module, cells):
    """Lines of the SPICE subcircuit, its ports followed by vdd and vss.

    The cells return to vss through a 0 V source (Vground), so a bench can read the block's own current.
    The source is on the ground side because with KLU the same source between vdd and the cells held
    ngspice to steps of about 30 ps with 40 Newton iterations each. Cells without devices (fillers) are
    left out.
    """
    names = {}

    def node(net):
        spice = spice_name(net)
        owner = names.setdefault(spice.lower(), net)
        if owner != net:
            raise NetlistError(f"nets {owner} and {net} both become {spice} in SPICE")
        return spice

    for reserved in SUPPLIES + (CELL_GROUND,):
        names[reserved] = f"supply {reserved}"
    ports = [node(port) for port in module["ports"]]
    lines = [f".subckt {module_name} {' '.join(ports + list(SUPPLIES))}",
             f"Vground {CELL_GROUND} {SUPPLIES[1]} 0"]

    instance_names = set()
    for instance in module["instances"]:
        cell = cells.get(instance["cell"])
        if cell is None:
            raise NetlistError(f"cell {instance['cell']} of {instance['name']} is not in the SPICE library")
        if cell["devices"] == 0:
            continue
        label = "X" + spice_name(instance["name"])
        if label.lower() in instance_names:
            raise NetlistError(f"two instances become {label} in SPICE")
        instance_names.add(label.lower())

        unknown = set(instance["pins"]) - set(cell["ports"])
        if unknown:
            raise NetlistError(f"{instance['name']} connects {', '.join(sorted(unknown))}, "
                               f"which {instance['cell']} does not have")
        nodes = []
        for pin in cell["ports"]:
            net = instance["pins"].get(pin)
            if pin.upper() in SUPPLY_PINS:
                if net is not None:
                    raise NetlistError(f"{instance['name']} connects its supply pin {pin} in Verilog")
                nodes.append(SUPPLIES[0] if pin.upper() == "VDD" else CELL_GROUND)
            elif net is not None:
                nodes.append(node(net))
            elif pin in cell["inputs"]:
                raise NetlistError(f"input {pin} of {instance['name']} is not connected")
            else:
                nodes.append(node(f"{instance['name']}.{pin}"))
        lines.append(f"{label} {' '.join(nodes)} {instance['cell']}")

    lines.append(f".ends {module_name}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maasigmadelta.stdcell_spice")
    parser.add_argument("netlist", help="gate-level Verilog from synthesis")
    parser.add_argument("out")
    parser.add_argument("--cells", required=True, help="the kit's stdcell SPICE library")
    parser.add_argument("--top", help="module to write (default: the only one)")
    arguments = parser.parse_args(argv)
    source = Path(arguments.netlist)
    library = Path(arguments.cells)
    try:
        for path in (source, library):
            if not path.is_file():
                raise NetlistError(f"{path}: no such file")
        cells = read_cells(library.read_text())
        modules = read_modules(source.read_text())
        top = arguments.top
        if top is None:
            if len(modules) > 1:
                raise NetlistError(f"{source} holds {len(modules)} modules; name one with --top")
            top = next(iter(modules))
        if top not in modules:
            raise NetlistError(f"{source} has no module {top}")
        lines = subcircuit(top, modules[top], cells)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* Generated by maasigmadelta.stdcell_spice from {source.name}: "
                   f"module {top} on the cells of {library.name}\n" + "\n".join(lines) + "\n")
    count = sum(1 for line in lines if line.startswith("X"))
    print(f"{source}: module {top}, {count} cells, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

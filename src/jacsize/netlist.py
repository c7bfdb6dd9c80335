"""Gate-level netlists: reading, comparing placed and synthesised views, and writing SPICE with kit cells."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from jacsize import liberty

FILL_CELLS = ("sg13g2_fill_1", "sg13g2_fill_2")
SUPPLIES = ("VDD", "VSS")
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SPICE_UNSAFE = re.compile(r"[\s=(){},]")

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=#])
  | (?P<other>\S)
""", re.X)


class NetlistError(Exception):
    pass


@dataclass
class Port:
    name: str
    direction: str
    bits: list          # bit indices in declared order, or [None] for a scalar

    def nets(self):
        return [self.name if bit is None else f"{self.name}[{bit}]" for bit in self.bits]


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict          # pin to net, None where the pin is left open


@dataclass
class Netlist:
    name: str
    ports: list = field(default_factory=list)
    instances: dict = field(default_factory=dict)

    def port_nets(self):
        return [net for port in self.ports for net in port.nets()]


# VERILOG

def _tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "other":
            raise NetlistError(f"{source}: unexpected character '{match.group()}'")
        value = match.group()[1:] if kind == "escaped" else match.group()
        tokens.append((kind, value))
    return tokens


class _Reader:
    def __init__(self, text, source):
        self.source = source
        self.tokens = _tokens(text, source)
        self.at = 0

    def peek(self):
        return self.tokens[self.at][1] if self.at < len(self.tokens) else None

    def before(self, closing):
        """True until the closing token, which must come before the end."""
        if self.peek() is None:
            self.take(closing)
        return self.peek() != closing

    def take(self, expected=None):
        if self.at >= len(self.tokens):
            raise NetlistError(f"{self.source}: the netlist ends early" + (f", where '{expected}' was due" if expected else ""))
        kind, value = self.tokens[self.at]
        if expected is not None and value != expected:
            raise NetlistError(f"{self.source}: '{expected}' expected, found '{value}'")
        self.at += 1
        return value

    def name(self):
        kind, value = self.tokens[self.at] if self.at < len(self.tokens) else (None, None)
        if kind not in ("name", "escaped"):
            raise NetlistError(f"{self.source}: a name expected, found '{value}'")
        self.at += 1
        return value

    def number(self):
        value = self.take()
        if not value.isdigit():
            raise NetlistError(f"{self.source}: a number expected, found '{value}'")
        return int(value)

    def range(self):
        if self.peek() != "[":
            return [None]
        self.take("[")
        first = self.number()
        self.take(":")
        last = self.number()
        self.take("]")
        step = 1 if last >= first else -1
        return list(range(first, last + step, step))

    def names(self):
        names = [self.name()]
        while self.peek() == ",":
            self.take(",")
            names.append(self.name())
        self.take(";")
        return names

    def net(self):
        """One bit of a net, a constant, or None for an open pin."""
        if self.peek() == ")":
            return None
        if self.peek() == "{":
            raise NetlistError(f"{self.source}: a concatenation on a cell pin is not supported")
        kind, value = self.tokens[self.at]
        if kind == "constant":
            self.at += 1
            return value
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.number()
            if self.peek() == ":":
                raise NetlistError(f"{self.source}: a part select on a cell pin is not supported ({name})")
            self.take("]")
            return f"{name}[{bit}]"
        return name


def read_verilog(path):
    """The one module of a structural netlist, as written by Yosys or OpenROAD."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    reader = _Reader(path.read_text(errors="replace"), path)
    modules = []
    while reader.peek() is not None:
        modules.append(_module(reader))
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules, where a flat netlist has exactly one")
    return modules[0]


def _module(reader):
    reader.take("module")
    netlist = Netlist(reader.name())
    header = []
    if reader.peek() == "(":
        reader.take("(")
        while reader.before(")"):
            header.append(reader.name())
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    declared = {}
    while True:
        word = reader.peek()
        if word is None:
            raise NetlistError(f"{reader.source}: module {netlist.name} has no endmodule")
        if word == "endmodule":
            reader.take()
            break
        if word in ("input", "output", "inout"):
            reader.take()
            if reader.peek() == "wire":
                reader.take()
            bits = reader.range()
            for name in reader.names():
                declared[name] = Port(name, word, bits)
        elif word in ("wire", "supply0", "supply1", "tri"):
            reader.take()
            reader.range()
            reader.names()
        elif word == "assign":
            raise NetlistError(f"{reader.source}: assign statements are not supported; synthesise with splitnets "
                               "and opt_clean so that every net has one name")
        else:
            _instance(reader, netlist)

    missing = [name for name in header if name not in declared]
    if missing:
        raise NetlistError(f"{reader.source}: ports without a direction: {', '.join(missing)}")
    netlist.ports = [declared[name] for name in header]
    return netlist


def _instance(reader, netlist):
    cell = reader.name()
    if reader.peek() == "#":
        raise NetlistError(f"{reader.source}: parameters on instances of {cell} are not supported")
    name = reader.name()
    reader.take("(")
    pins = {}
    while reader.before(")"):
        if reader.peek() != ".":
            raise NetlistError(f"{reader.source}: instance {name} connects by position; only named pins are supported")
        reader.take(".")
        pin = reader.name()
        reader.take("(")
        net = reader.net()
        reader.take(")")
        if pin in pins:
            raise NetlistError(f"{reader.source}: pin {pin} of instance {name} is connected twice")
        pins[pin] = net
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    if name in netlist.instances:
        raise NetlistError(f"{reader.source}: instance {name} appears twice")
    netlist.instances[name] = Instance(name, cell, pins)


# COMPARISON

def differences(synthesised, routed, ignored=FILL_CELLS):
    """What differs between two netlists in their ports and instances, leaving out only the cells named in
    ignored. Port order may differ, and the routed netlist may add the supplies as inout ports."""
    found = port_differences(synthesised, routed)
    before = {name: one for name, one in synthesised.instances.items() if one.cell not in ignored}
    after = {name: one for name, one in routed.instances.items() if one.cell not in ignored}

    for name in sorted(before.keys() - after.keys()):
        found.append(f"{name} ({before[name].cell}) is missing from the routed netlist")
    for name in sorted(after.keys() - before.keys()):
        found.append(f"{name} ({after[name].cell}) was added")
    for name in sorted(before.keys() & after.keys()):
        old, new = before[name], after[name]
        if old.cell != new.cell:
            found.append(f"{name} changed from {old.cell} to {new.cell}")
            continue
        old_pins = {pin: net for pin, net in old.pins.items() if net is not None}
        new_pins = {pin: net for pin, net in new.pins.items() if net is not None}
        for pin in sorted(old_pins.keys() | new_pins.keys()):
            if old_pins.get(pin) != new_pins.get(pin):
                found.append(f"{name}.{pin} moved from {old_pins.get(pin) or 'nothing'} to {new_pins.get(pin) or 'nothing'}")
    return found


def port_differences(synthesised, routed):
    before = {net: port.direction for port in synthesised.ports for net in port.nets()}
    after = {net: port.direction for port in routed.ports for net in port.nets()}
    found = []
    for net in sorted(before.keys() - after.keys()):
        found.append(f"port {net} ({before[net]}) is missing from the routed netlist")
    for net in sorted(after.keys() - before.keys()):
        if net not in SUPPLIES or after[net] != "inout":
            found.append(f"port {net} ({after[net]}) was added")
    for net in sorted(before.keys() & after.keys()):
        if before[net] != after[net]:
            found.append(f"port {net} changed from {before[net]} to {after[net]}")
    return found


# SPICE

@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: int
    lines: list = field(default_factory=list)     # body lines, continuations joined


def read_subcircuits(path):
    """{name: Subcircuit} from a SPICE library, with its continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such SPICE library")
    return parse_subcircuits(path.read_text(errors="replace"), path)


def parse_subcircuits(text, where):
    """{name: Subcircuit} from the text of a SPICE file, with its continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: subcircuit {current.name} has no .ends before {words[1:2]}")
            if len(words) < 2:
                raise NetlistError(f"{where}: a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, 0)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if current.name in found:
                raise NetlistError(f"{where}: subcircuit {current.name} is given twice")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
            if not keyword.startswith("."):
                current.devices += 1
    if current is not None:
        raise NetlistError(f"{where}: subcircuit {current.name} has no .ends")
    if not found:
        raise NetlistError(f"{where}: no subcircuits")
    return found


def kit_spice(root):
    return Path(root) / KIT_SPICE


def kit_liberty(root):
    return Path(root) / KIT_LIBERTY


def pin_directions(path):
    """{cell: {pin: direction}} from a Liberty file, for the pins that a netlist may leave open."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such Liberty file")
    try:
        _, library = liberty.load(path)
    except liberty.LibertyError as error:
        raise NetlistError(str(error)) from error
    found = {}
    for cell in library.children("cell"):
        pins = found.setdefault(cell.args[0] if cell.args else "", {})
        for pin in cell.children("pin"):
            direction = pin.attributes.get("direction", (None,))[0]
            for name in pin.args:
                pins[name] = direction
    if not found:
        raise NetlistError(f"{path}: no cells")
    return found


def spice_text(netlist, subcircuits, directions, order=None, source=None):
    """The netlist as one subcircuit of kit cells, supplies last; cells that hold no devices are left out.
    An open pin must be an output by the {cell: {pin: direction}} of directions."""
    supplies = list(SUPPLIES)
    ports = [net for net in (order or netlist).port_nets() if net not in supplies]
    own = [net for net in netlist.port_nets() if net not in supplies]
    if sorted(ports) != sorted(own):
        extra = sorted(set(own) - set(ports))
        lost = sorted(set(ports) - set(own))
        raise NetlistError(f"the port order does not fit {netlist.name}: "
                           f"not in the order {extra or 'none'}, not in the netlist {lost or 'none'}")

    lines = [f"* {netlist.name}, written by jacsize spice" + (f" from {source}" if source else ""), ""]
    lines += _wrapped(f".subckt {netlist.name}", ports + supplies)
    left_out = {}
    for instance in netlist.instances.values():
        subcircuit = subcircuits.get(instance.cell)
        if subcircuit is None:
            raise NetlistError(f"instance {instance.name}: cell {instance.cell} is not in the kit's SPICE library")
        unknown = sorted(set(instance.pins) - set(subcircuit.ports))
        if unknown:
            raise NetlistError(f"instance {instance.name}: {instance.cell} has no pin {', '.join(unknown)}")
        if subcircuit.devices == 0:
            left_out[instance.cell] = left_out.get(instance.cell, 0) + 1
            continue
        nets = [_net(instance, pin, directions) for pin in subcircuit.ports]
        lines += _wrapped(f"X{_safe(instance.name)}", nets + [instance.cell])
    lines.append(f".ends {netlist.name}")
    if left_out:
        counts = ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items()))
        lines.insert(1, f"* left out, as they hold no devices: {counts}")
    return "\n".join(lines) + "\n"


def _net(instance, pin, directions):
    net = instance.pins.get(pin)
    if net is None:
        if pin in SUPPLIES:
            return pin
        direction = directions.get(instance.cell, {}).get(pin)
        if direction is None:
            raise NetlistError(f"instance {instance.name}: pin {pin} is open, and {instance.cell} has no direction "
                               "for it in the Liberty file")
        if direction != "output":
            raise NetlistError(f"instance {instance.name}: the {direction} pin {pin} of {instance.cell} is open")
        return _safe(f"{instance.name}_{pin}_open")
    if "'" in net:
        raise NetlistError(f"instance {instance.name}: pin {pin} is tied to the constant {net}, where a tie cell belongs")
    return _safe(net)


def _safe(name):
    if SPICE_UNSAFE.search(name):
        raise NetlistError(f"'{name}' cannot be written as a SPICE name")
    return name


def _wrapped(first, words, width=100):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines

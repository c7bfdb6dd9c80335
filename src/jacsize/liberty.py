import math
import os
import re
from bisect import bisect_right
from pathlib import Path

PROCESSES = {"ss": "slow", "tt": "typ", "ff": "fast"}
LIBRARY_NAME = re.compile(r"sg13g2_stdcell_(slow|typ|fast)_(\d+)p(\d+)V_(m?)(\d+)C\.lib")

# The typical library is characterized at 25 C while the tt corner runs at 27 C. A kit file is taken
# for a corner up to 5 C away, because the kit offers one temperature for each process and supply.
TEMPERATURE_TOLERANCE_C = 5.0
SUPPLY_TOLERANCE_V = 1e-3

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# A point less than 1e-9 of the largest index value past an edge is taken as the edge, because
# converting seconds and farads into library units can round a point on the edge just across it.
EDGE_TOLERANCE = 1e-9

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

TOKENS = re.compile(
    r"""
      (?P<skip>\s+|\\[ \t\r]*\n|/\*.*?\*/)
    | "(?P<string>(?:[^"\\]|\\.)*)"
    | (?P<symbol>[(){}:;,])
    | (?P<bad>/\*|["\\])
    | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
    """,
    re.X | re.S,
)

_parsed = {}


class LibertyError(Exception):
    pass


class Group:
    __slots__ = ("kind", "args", "pos", "attributes", "lists", "groups")

    def __init__(self, kind, args, pos):
        self.kind = kind
        self.args = args
        self.pos = pos
        self.attributes = {}  # name -> (text, pos), text None when given twice
        self.lists = {}  # name -> [(args, pos)]
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


# KIT FILES

def library_file(corner_process, vdd, temp, kit_root=None):
    if corner_process not in PROCESSES:
        raise LibertyError(f"unknown process corner {corner_process!r}, expected one of {', '.join(PROCESSES)}")
    if kit_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise LibertyError("PDK_ROOT is not set, so the standard-cell libraries cannot be found")
        kit_root = Path(pdk_root) / "ihp-sg13g2"

    folder = Path(kit_root) / "libs.ref" / "sg13g2_stdcell" / "lib"
    if not folder.is_dir():
        raise LibertyError(f"{folder}: no standard-cell Liberty folder in the kit")

    offered = []
    for path in sorted(folder.iterdir()):
        match = LIBRARY_NAME.fullmatch(path.name)
        if match:
            process, volts, decimals, minus, degrees = match.groups()
            supply = float(f"{volts}.{decimals}")
            temperature = -float(degrees) if minus else float(degrees)
            offered.append((path, process, supply, temperature))
    if not offered:
        raise LibertyError(f"{folder}: no sg13g2_stdcell Liberty files")

    process = PROCESSES[corner_process]
    fits = [entry for entry in offered if entry[1] == process and abs(entry[2] - vdd) <= SUPPLY_TOLERANCE_V]
    if not fits:
        choices = ", ".join(f"{entry[1]} {entry[2]:g} V" for entry in offered)
        raise LibertyError(f"{folder}: no {process} library at {vdd:g} V for corner {corner_process} (offered: {choices})")
    if len(fits) > 1:
        names = ", ".join(entry[0].name for entry in fits)
        raise LibertyError(f"{folder}: several libraries fit {corner_process} at {vdd:g} V: {names}")

    path, _, _, temperature = fits[0]
    if abs(temperature - temp) > TEMPERATURE_TOLERANCE_C:
        raise LibertyError(
            f"{path}: characterized at {temperature:g} C, more than {TEMPERATURE_TOLERANCE_C:g} C"
            f" from the {temp:g} C of corner {corner_process}"
        )
    return path


# PARSING

def line_of(text, pos):
    return text.count("\n", 0, pos) + 1


def tokenize(text, path):
    tokens = []
    pos = 0
    end = len(text)
    while pos < end:
        match = TOKENS.match(text, pos)
        kind = match.lastgroup
        if kind == "bad":
            what = {"/*": "an unterminated comment", '"': "an unterminated string"}.get(match.group(), "a stray backslash")
            raise LibertyError(f"{path}, line {line_of(text, pos)}: {what}")
        if kind != "skip":
            tokens.append((kind, match.group(kind), pos))
        pos = match.end()
    return tokens


def parse(text, path):
    tokens = tokenize(text, path)
    count = len(tokens)
    root = Group("", [], 0)
    stack = [root]
    index = 0

    def fail(message, pos):
        raise LibertyError(f"{path}, line {line_of(text, pos)}: {message}")

    def token(at, what):
        if at >= count:
            fail(f"the file ends where {what} was expected", len(text.rstrip()))
        return tokens[at]

    while index < count:
        kind, name, pos = tokens[index]

        if kind == "symbol" and name == "}":
            if len(stack) == 1:
                fail("a closing brace without a group", pos)
            stack.pop()
            index += 1
            continue
        if kind != "word":
            fail(f"expected an attribute or group name, found {name!r}", pos)

        group = stack[-1]
        kind, mark, at = token(index + 1, f"':' or '(' after {name}")

        # simple attribute
        if mark == ":" and kind == "symbol":
            kind, value, at = token(index + 2, f"a value of {name}")
            if kind == "symbol":
                fail(f"{name} has no value", at)
            kind, closing, at = token(index + 3, f"';' after {name}")
            if closing != ";" or kind != "symbol":
                fail(f"expected ';' after the value of {name}, found {closing!r}", at)
            group.attributes[name] = (None, pos) if name in group.attributes else (value, pos)
            index += 4
            continue

        if mark != "(" or kind != "symbol":
            fail(f"expected ':' or '(' after {name}, found {mark!r}", at)

        # arguments
        args = []
        index += 2
        while True:
            kind, value, at = token(index, f"the arguments of {name}")
            index += 1
            if kind == "symbol" and value == ")" and not args:
                break
            if kind == "symbol":
                fail(f"expected an argument of {name}, found {value!r}", at)
            args.append(value)

            kind, value, at = token(index, f"',' or ')' in the arguments of {name}")
            index += 1
            if kind == "symbol" and value == ")":
                break
            if kind != "symbol" or value != ",":
                fail(f"expected ',' or ')' in the arguments of {name}, found {value!r}", at)

        # group or complex attribute
        kind, value, at = token(index, f"'{{' or ';' after {name} (...)")
        if kind == "symbol" and value == "{":
            child = Group(name, args, pos)
            group.groups.append(child)
            stack.append(child)
        elif kind == "symbol" and value == ";":
            group.lists.setdefault(name, []).append((args, pos))
        else:
            fail(f"expected '{{' or ';' after {name} (...), found {value!r}", at)
        index += 1

    if len(stack) > 1:
        opened = stack[-1]
        fail(f"the file ends inside {opened.kind} ({', '.join(opened.args)}) opened at line {line_of(text, opened.pos)}", len(text.rstrip()))
    if [group.kind for group in root.groups] != ["library"] or root.attributes or root.lists:
        fail("expected exactly one library group and nothing outside it", 0)
    return root.groups[0]


def load(path):
    try:
        stamp = path.stat()
        key = path.resolve()
        cached = _parsed.get(key)
        if cached and cached[0] == (stamp.st_mtime_ns, stamp.st_size):
            return cached[1]
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read the Liberty file: {error}") from None

    library = parse(text, path)
    _parsed[key] = ((stamp.st_mtime_ns, stamp.st_size), (text, library))
    return text, library


# TABLES

class Table:
    __slots__ = ("slews", "loads", "grid")

    def __init__(self, slews, loads, grid):
        self.slews = slews  # None when the table does not depend on slew
        self.loads = loads
        self.grid = grid  # grid[slew][load], one row or column for a missing index


def bracket(axis, point):
    if len(axis) == 1:
        return 0, 0, 0.0
    point = min(max(point, axis[0]), axis[-1])
    lower = min(bisect_right(axis, point) - 1, len(axis) - 2)
    weight = (point - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, lower + 1, weight


class Library:
    def __init__(self, path):
        self.path = Path(path)
        self._text, self._library = load(self.path)
        self.name = self._library.args[0] if self._library.args else self.path.stem

        self.time_scale = self._unit("time_unit", "s")
        self.voltage_scale = self._unit("voltage_unit", "V")
        self.leakage_scale = self._unit("leakage_power_unit", "W")
        self.capacitance_scale = self._capacitance_unit()

        # Liberty gives internal_power no unit of its own. Its tables hold energy per transition in
        # voltage_unit squared times capacitive_load_unit (1 V x 1 V x 1 pF = 1 pJ in the kit). The kit
        # tables include the CV^2/2 of the output load, since their slope against load is V^2/2 per pF
        # in every corner, so the load energy must not be added again.
        self.energy_scale = self.voltage_scale**2 * self.capacitance_scale

        self._templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for group in self._library.children(kind):
                if group.args:
                    self._templates[group.args[0]] = group
        self._cells = {}
        for group in self._library.children("cell"):
            if group.args:
                self._cells[group.args[0]] = None if group.args[0] in self._cells else group
        self._tables = {}

    # ERRORS AND VALUES

    def _error(self, context, message, pos=None):
        place = str(self.path) if pos is None else f"{self.path}, line {line_of(self._text, pos)}"
        return LibertyError(f"{place}: {context}: {message}")

    def _attribute(self, group, name, context):
        if name not in group.attributes:
            raise self._error(context, f"no {name}", group.pos)
        value, pos = group.attributes[name]
        if value is None:
            raise self._error(context, f"{name} is given twice", pos)
        return value, pos

    def _number(self, text, pos, context):
        if not NUMBER.fullmatch(text.strip()):
            raise self._error(context, f"{text.strip()!r} is not a number", pos)
        return float(text)

    def _numbers(self, text, pos, context):
        return [self._number(item, pos, context) for item in text.split(",")]

    def _list(self, group, name, context):
        entries = group.lists.get(name)
        if not entries:
            return None
        if len(entries) > 1:
            raise self._error(context, f"{name} is given twice", entries[1][1])
        return entries[0]

    # HEADER

    def _unit(self, name, symbol):
        text, pos = self._attribute(self._library, name, "library header")
        match = re.fullmatch(rf"\s*(1|10|100)\s*([munpf]?){symbol}\s*", text)
        if not match:
            raise self._error("library header", f"cannot read {name} {text!r}", pos)
        return int(match.group(1)) * PREFIXES[match.group(2)]

    def _capacitance_unit(self):
        entry = self._list(self._library, "capacitive_load_unit", "library header")
        if entry is None:
            raise self._error("library header", "no capacitive_load_unit", self._library.pos)
        args, pos = entry
        if len(args) != 2 or args[1].lower() not in CAPACITANCE_UNITS:
            raise self._error("library header", f"cannot read capacitive_load_unit ({', '.join(args)})", pos)
        return self._number(args[0], pos, "library header") * CAPACITANCE_UNITS[args[1].lower()]

    @property
    def voltage(self):
        text, pos = self._attribute(self._library, "nom_voltage", "library header")
        return self._number(text, pos, "library header") * self.voltage_scale

    # CELLS AND PINS

    def _cell(self, cell, context):
        if cell not in self._cells:
            raise self._error(context, f"no cell {cell} in the library")
        group = self._cells[cell]
        if group is None:
            raise self._error(context, f"cell {cell} is declared twice")
        return group

    def _pin(self, cell, pin, context):
        found = [group for group in self._cell(cell, context).children("pin") if pin in group.args]
        if not found:
            raise self._error(context, f"cell {cell} has no pin {pin}")
        if len(found) > 1:
            raise self._error(context, f"pin {pin} is declared twice", found[1].pos)
        return found[0]

    def pin_capacitance(self, cell, pin):
        context = f"cell {cell}, pin {pin}, capacitance"
        text, pos = self._attribute(self._pin(cell, pin, context), "capacitance", context)
        return self._number(text, pos, context) * self.capacitance_scale

    def leakage_power(self, cell):
        context = f"cell {cell}, cell_leakage_power"
        text, pos = self._attribute(self._cell(cell, context), "cell_leakage_power", context)
        return self._number(text, pos, context) * self.leakage_scale

    # ARCS

    def _label(self, group):
        parts = []
        for name in ("related_pin", "timing_type", "when"):
            if name in group.attributes:
                parts.append(f"{name} {group.attributes[name][0]}")
        return ", ".join(parts) or "no related_pin"

    def _arc(self, groups, related_pin, timing_type, when, context):
        def matches(group):
            if related_pin is None:
                if "related_pin" in group.attributes:
                    return False
            elif "related_pin" not in group.attributes:
                return False
            elif related_pin not in self._attribute(group, "related_pin", context)[0].split():
                return False

            # Without a when argument only groups without a condition are taken, which Liberty makes
            # the default arc, and a conditional group never stands in for it.
            if when is None:
                if "when" in group.attributes:
                    return False
            elif "when" not in group.attributes:
                return False
            elif self._attribute(group, "when", context)[0].split() != when.split():
                return False

            if timing_type is None:
                return True
            if "timing_type" not in group.attributes:
                return timing_type == "combinational"
            return self._attribute(group, "timing_type", context)[0] == timing_type

        chosen = [group for group in groups if matches(group)]

        wanted = f"related_pin {related_pin}" if related_pin is not None else "no related_pin"
        if timing_type is not None:
            wanted += f", timing_type {timing_type}"
        wanted += f", when {when}" if when is not None else ", no when"
        if not chosen:
            offered = "; ".join(self._label(group) for group in groups) or "none"
            raise self._error(context, f"no arc with {wanted} (the pin has: {offered})")
        if len(chosen) > 1:
            found = "; ".join(f"{self._label(group)} (line {line_of(self._text, group.pos)})" for group in chosen)
            raise self._error(context, f"{len(chosen)} arcs with {wanted}, choose one by timing_type or when: {found}")
        return chosen[0]

    def _table_group(self, arc, table, context):
        found = arc.children(table)
        if not found:
            raise self._error(context, f"the arc ({self._label(arc)}) has no {table} table", arc.pos)
        if len(found) > 1:
            raise self._error(context, f"the arc has two {table} tables", found[1].pos)
        return found[0]

    # TABLES

    def _index(self, table, template, name, context):
        entry = self._list(table, name, context) or self._list(template, name, context)
        if entry is None:
            raise self._error(context, f"neither the table nor its template gives {name}", table.pos)
        args, pos = entry
        if len(args) != 1:
            raise self._error(context, f"{name} must be one quoted list", pos)
        axis = self._numbers(args[0], pos, context)
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise self._error(context, f"{name} does not increase", pos)
        return axis

    def _roles(self, template, context):
        roles = []
        for number in (1, 2, 3):
            name = f"variable_{number}"
            if name not in template.attributes:
                break
            variable, pos = self._attribute(template, name, context)
            if variable in SLEW_VARIABLES:
                roles.append("slew")
            elif variable in LOAD_VARIABLES:
                roles.append("load")
            else:
                raise self._error(context, f"template {template.args[0]} has {name} {variable}, neither a slew nor a load", pos)
        if not 1 <= len(roles) <= 2 or len(set(roles)) != len(roles):
            raise self._error(context, f"template {template.args[0]} needs a slew, a load or both as variables", template.pos)
        return roles

    def _table(self, group, context):
        if id(group) in self._tables:
            return self._tables[id(group)]

        entry = self._list(group, "values", context)
        if entry is None:
            raise self._error(context, "the table has no values", group.pos)
        rows, pos = entry
        numbers = [self._numbers(row, pos, context) for row in rows]
        name = group.args[0] if group.args else ""

        if name == "scalar":
            if len(numbers) != 1 or len(numbers[0]) != 1:
                raise self._error(context, "a scalar table must hold exactly one value", pos)
            table = Table(None, None, numbers)
        else:
            template = self._templates.get(name)
            if template is None:
                raise self._error(context, f"unknown table template {name!r}", group.pos)
            roles = self._roles(template, context)
            axes = [self._index(group, template, f"index_{number}", context) for number in range(1, len(roles) + 1)]
            sizes = " by ".join(str(len(axis)) for axis in axes)
            found = ", ".join(str(len(row)) for row in numbers)

            # values against index sizes
            if len(axes) == 1:
                if len(numbers) != 1 or len(numbers[0]) != len(axes[0]):
                    raise self._error(context, f"rows of {found} values for an index of {sizes}", pos)
                grid = [[value] for value in numbers[0]] if roles[0] == "slew" else numbers
            else:
                if len(numbers) != len(axes[0]) or any(len(row) != len(axes[1]) for row in numbers):
                    raise self._error(context, f"rows of {found} values for indices of {sizes}", pos)
                grid = numbers if roles[0] == "slew" else [list(column) for column in zip(*numbers)]

            axis = dict(zip(roles, axes))
            table = Table(axis.get("slew"), axis.get("load"), grid)

        self._tables[id(group)] = table
        return table

    def _position(self, axis, point, scale, quantity, unit, context):
        if point is None:
            raise self._error(context, f"the table has a {quantity} index, so a {quantity} must be given")
        value = point / scale
        low, high = axis[0], axis[-1]
        margin = EDGE_TOLERANCE * max(abs(low), abs(high))
        if not math.isfinite(value) or value < low - margin or value > high + margin:
            raise self._error(
                context, f"{quantity} {point:.7g} {unit} lies outside the index {low * scale:g} to {high * scale:g} {unit}"
            )
        return bracket(axis, value)

    def _lookup(self, table, slew, load, context):
        if table.slews is None and table.loads is None:
            return table.grid[0][0]
        if table.slews is None and slew is not None:
            raise self._error(context, "the table has no slew index, so no slew may be given")
        if table.loads is None and load is not None:
            raise self._error(context, "the table has no load index, so no load may be given")

        still = (0, 0, 0.0)
        first, second, across = still if table.slews is None else self._position(table.slews, slew, self.time_scale, "slew", "s", context)
        left, right, up = still if table.loads is None else self._position(table.loads, load, self.capacitance_scale, "load", "F", context)
        grid = table.grid
        near = grid[first][left] * (1 - up) + grid[first][right] * up
        far = grid[second][left] * (1 - up) + grid[second][right] * up
        return near * (1 - across) + far * across

    # LOOKUPS

    def delay(self, cell, pin, related_pin, table, slew, load, timing_type=None, when=None):
        context = f"cell {cell}, pin {pin}, table {table}"
        if table not in DELAY_TABLES:
            raise self._error(context, f"unknown table, expected one of {', '.join(DELAY_TABLES)}")
        arc = self._arc(self._pin(cell, pin, context).children("timing"), related_pin, timing_type, when, context)
        values = self._table(self._table_group(arc, table, context), context)
        return self._lookup(values, slew, load, context) * self.time_scale

    def energy(self, cell, pin, table, slew, load=None, related_pin=None, when=None):
        context = f"cell {cell}, pin {pin}, table {table}"
        if table not in POWER_TABLES:
            raise self._error(context, f"unknown table, expected one of {', '.join(POWER_TABLES)}")
        groups = self._pin(cell, pin, context).children("internal_power")
        values = self._table(self._table_group(self._arc(groups, related_pin, None, when, context), table, context), context)
        return self._lookup(values, slew, load, context) * self.energy_scale

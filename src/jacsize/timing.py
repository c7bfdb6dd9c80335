"""Timing study of a control block with OpenSTA, judged against budgets read from the design's timing.toml."""

import re
import ast
import json
import keyword
import math
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "control/timing.toml"
RECORD = "control/paths.toml"
RECORD_TOLERANCE_PS = 1.0
KIT = "ihp-sg13g2"
LIBERTY_FOLDER = Path("libs.ref/sg13g2_stdcell/lib")
TOOL = "sta"
TIMEOUT_S = 600
KINDS = ("max", "min", "recovery")
EDGES = ("rise", "fall")
BEGIN = "<!-- timing: begin -->"
END = "<!-- timing: end -->"
HEADING = "# Control unit\n"
MARK = "@@ "
RECOVERY_GROUP = "asynchronous"

# Every clock gets a 10 ps period with its falling edge at 5 ps. Only arrivals are read, and STA prints them
# to four significant digits, so edges near zero keep the figures to 0.1 ps below 1 ns and to 1 ps above.
PERIOD_NS = 0.01

PS = 1e-12
NAME_BREAKS = set("{}\\\"$; \t\n")


class TimingError(Exception):
    pass


@dataclass
class PathSpec:
    name: str
    origin: str
    to: list[str]
    from_clock: str | None = None
    from_port: str | None = None
    from_drivers: list[str] = field(default_factory=list)
    from_pin: str | None = None     # the clock pin of a flop that no clock reaches, as in a ripple counter
    through: list[str] = field(default_factory=list)
    then: list[str] = field(default_factory=list)     # pins passed after one of through
    via: list[str] = field(default_factory=list)
    edge: str | None = None
    after: str | None = None        # a path that ends where this one starts, whose worst delay is added


@dataclass
class Check:
    name: str
    kind: str
    paths: list[str]
    limit: str


@dataclass
class Config:
    path: Path
    top: str
    corners: dict[str, str]
    figures: dict[str, dict[str, float]]
    clocks: dict[str, str]
    slews: dict[str, dict[str, dict[str, float]]]
    loads: dict[str, float]
    paths: dict[str, PathSpec]
    recovery_pins: list[str]
    checks: list[Check]


@dataclass
class Found:
    path: str
    endpoint: str
    delay: float            # ps from the origin edge, with the recovery time added for a recovery check
    recovery: float | None = None


@dataclass
class Row:
    check: Check
    corner: str
    limit: float
    worst: Found

    @property
    def slack(self):
        if self.check.kind == "min":
            return self.worst.delay - self.limit
        return self.limit - self.worst.delay

    @property
    def met(self):
        return math.isfinite(self.slack) and self.slack >= 0


@dataclass
class Outcome:
    rows: list
    text: str
    parasitics: str | None

    @property
    def passed(self):
        return bool(self.rows) and all(row.met for row in self.rows)


# CONFIGURATION

def evaluate(expression, values, where):
    """A limit or derived figure: names of figures joined by + - * / and numbers."""
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise TimingError(f"{where}: cannot read {expression!r}") from error

    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}

    def value(node):
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise TimingError(f"{where}: {expression!r} divides by zero")
            return operators[type(node.op)](left, right)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise TimingError(f"{where}: {expression!r} names {node.id}, which is not a figure")
            return values[node.id]
        raise TimingError(f"{where}: {expression!r} may only join figures and numbers with + - * /")

    result = value(tree.body)
    if not math.isfinite(result):
        raise TimingError(f"{where}: {expression!r} is not finite")
    return result


def require_keys(table, required, optional, where):
    if not isinstance(table, dict):
        raise TimingError(f"{where} must be a table")
    missing = [key for key in required if key not in table]
    unknown = sorted(set(table) - set(required) - set(optional))
    if missing:
        raise TimingError(f"{where} needs {', '.join(missing)}")
    if unknown:
        raise TimingError(f"{where} has unknown keys {', '.join(unknown)}")


def name_list(value, where, allow_empty=False):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value) \
            or (not value and not allow_empty):
        raise TimingError(f"{where} must be a list of names")
    for item in value:
        plain_name(item, where)
    return list(value)


def plain_name(value, where):
    if not isinstance(value, str) or not value or NAME_BREAKS & set(value):
        raise TimingError(f"{where}: {value!r} is not a plain netlist name")
    return value


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TimingError(f"{where} must be a finite number, got {value!r}")
    return float(value)


def per_corner(value, corners, where):
    if not isinstance(value, dict) or set(value) != set(corners):
        raise TimingError(f"{where} must give exactly the corners {', '.join(corners)}")
    return {corner: number(value[corner], f"{where}.{corner}") for corner in corners}


def read_path(name, table):
    where = f"paths.{name}"
    require_keys(table, ("origin", "to"),
                 ("from_clock", "from_port", "from_drivers", "from_pin", "through", "then", "via", "edge", "after"), where)
    starts = [key for key in ("from_clock", "from_port", "from_drivers", "from_pin") if key in table]
    if len(starts) != 1:
        raise TimingError(f"{where} needs exactly one of from_clock, from_port, from_drivers and from_pin")
    spec = PathSpec(name, plain_name(table["origin"], f"{where}.origin"), name_list(table["to"], f"{where}.to"))
    if "from_clock" in table:
        spec.from_clock = plain_name(table["from_clock"], f"{where}.from_clock")
    if "from_port" in table:
        spec.from_port = plain_name(table["from_port"], f"{where}.from_port")
    if "from_drivers" in table:
        spec.from_drivers = name_list(table["from_drivers"], f"{where}.from_drivers")
    if "from_pin" in table:
        spec.from_pin = plain_name(table["from_pin"], f"{where}.from_pin")
        if "/" not in spec.from_pin or spec.from_pin != spec.origin:
            raise TimingError(f"{where}.from_pin must be a pin (instance/pin) and the path's origin")
    if "after" in table:
        spec.after = plain_name(table["after"], f"{where}.after")
    spec.through = name_list(table.get("through", []), f"{where}.through", allow_empty=True)
    spec.then = name_list(table.get("then", []), f"{where}.then", allow_empty=True)
    if spec.then and not spec.through:
        raise TimingError(f"{where}.then needs a through to follow")
    spec.via = name_list(table.get("via", []), f"{where}.via", allow_empty=True)
    if "edge" in table:
        if table["edge"] not in ("rise", "fall"):
            raise TimingError(f"{where}.edge must be rise or fall, not {table['edge']!r}")
        spec.edge = table["edge"]
    # OpenSTA 3.1.0 crashes on a path search from a clock through a net, so every through must be a pin.
    for key in ("through", "then"):
        for pin in getattr(spec, key):
            if "/" not in pin:
                raise TimingError(f"{where}.{key}: {pin} is not a pin (instance/pin)")
    return spec


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TimingError(f"cannot read {path}: {error}") from error
    require_keys(data, ("top", "corners", "figures", "clocks", "paths", "check"),
                 ("derived", "slews", "loads", "recovery"), str(path))

    # CORNERS AND FIGURES
    corners = data["corners"]
    if not isinstance(corners, dict) or not corners:
        raise TimingError(f"{path}: [corners] must name a Liberty file per corner")
    for corner, liberty in corners.items():
        if not isinstance(liberty, str) or not liberty.endswith(".lib") or "/" in liberty:
            raise TimingError(f"{path}: corners.{corner} must be the file name of a Liberty of the kit")
    names = list(corners)
    if not isinstance(data["figures"], dict) or not data["figures"]:
        raise TimingError(f"{path}: [figures] is empty")
    derived = data.get("derived", {})
    if not isinstance(derived, dict):
        raise TimingError(f"{path}: [derived] must be a table")
    figures = {corner: {} for corner in names}
    for name in [*data["figures"], *derived]:
        if not name.isidentifier() or keyword.iskeyword(name):
            raise TimingError(f"{path}: {name!r} cannot name a figure")
    for name, value in data["figures"].items():
        for corner, number_ in per_corner(value, names, f"figures.{name}").items():
            figures[corner][name] = number_
    for name, expression in derived.items():
        if name in figures[names[0]]:
            raise TimingError(f"{path}: derived.{name} is also a figure")
        if not isinstance(expression, str):
            raise TimingError(f"{path}: derived.{name} must be an expression")
        for corner in names:
            figures[corner][name] = evaluate(expression, figures[corner], f"derived.{name} at {corner}")

    # CLOCKS, SLEWS AND LOADS
    clocks = data["clocks"]
    if not isinstance(clocks, dict) or not clocks:
        raise TimingError(f"{path}: [clocks] must name a port per clock")
    clocks = {plain_name(name, "clocks"): plain_name(port, f"clocks.{name}") for name, port in clocks.items()}
    slews = {}
    for port, table in data.get("slews", {}).items():
        require_keys(table, EDGES, (), f"slews.{plain_name(port, 'slews')}")
        slews[port] = {edge: per_corner(table[edge], names, f"slews.{port}.{edge}") for edge in EDGES}
    loads = {plain_name(port, "loads"): number(value, f"loads.{port}") for port, value in data.get("loads", {}).items()}
    for port, table in slews.items():
        for edge in EDGES:
            if any(value <= 0 for value in table[edge].values()):
                raise TimingError(f"{path}: slews.{port}.{edge} must be positive")
    if any(value < 0 for value in loads.values()):
        raise TimingError(f"{path}: a load is negative")

    # PATHS AND CHECKS
    if not isinstance(data["paths"], dict) or not data["paths"]:
        raise TimingError(f"{path}: [paths] is empty")
    paths = {name: read_path(name, table) for name, table in data["paths"].items()}
    for spec in paths.values():
        if spec.from_clock and spec.from_clock not in clocks:
            raise TimingError(f"{path}: paths.{spec.name} starts at clock {spec.from_clock}, which [clocks] lacks")
        chain(paths, spec.name, f"{path}: paths.{spec.name}")
    recovery = data.get("recovery", {})
    require_keys(recovery, (), ("clock_pins",), "[recovery]")
    recovery_pins = name_list(recovery.get("clock_pins", []), "recovery.clock_pins", allow_empty=True)

    checks = []
    if not isinstance(data["check"], list) or not data["check"]:
        raise TimingError(f"{path}: no [[check]]")
    for index, table in enumerate(data["check"]):
        where = f"check {index + 1}"
        require_keys(table, ("name", "kind", "paths", "limit"), (), where)
        if table["kind"] not in KINDS:
            raise TimingError(f"{where}: kind must be one of {', '.join(KINDS)}, got {table['kind']!r}")
        if not isinstance(table["name"], str) or not table["name"] or not isinstance(table["limit"], str):
            raise TimingError(f"{where}: name and limit must be strings")
        check = Check(table["name"], table["kind"], name_list(table["paths"], f"{where}.paths"), table["limit"])
        unknown = [name for name in check.paths if name not in paths]
        if unknown:
            raise TimingError(f"{where}: no path named {', '.join(unknown)}")
        if check.kind == "recovery" and not recovery_pins:
            raise TimingError(f"{where}: a recovery check needs recovery.clock_pins")
        if check.kind == "recovery" and any(paths[name].after for name in check.paths):
            raise TimingError(f"{where}: a recovery check cannot follow a path with after")
        for corner in names:
            evaluate(check.limit, figures[corner], f"{where} at {corner}")
        checks.append(check)
    if len({check.name for check in checks}) != len(checks):
        raise TimingError(f"{path}: two checks share a name")

    return Config(path, plain_name(data["top"], "top"), dict(corners), figures, clocks, slews, loads, paths,
                  recovery_pins, checks)


def chain(paths, name, where):
    """The names of a path and of the paths it follows through after, the first of the chain last. A path
    that follows must start at the pin where the one before it ends, and a chain may not close on itself."""
    names = [name]
    while paths[names[-1]].after is not None:
        before = paths[names[-1]].after
        if before not in paths:
            raise TimingError(f"{where}: after names {before}, which is not a path")
        if before in names:
            raise TimingError(f"{where}: after closes a loop through {', '.join(names)}")
        if len(paths[before].to) != 1 or paths[before].to[0] != paths[names[-1]].origin:
            raise TimingError(f"{where}: {names[-1]} starts at {paths[names[-1]].origin}, but {before} does not end "
                              f"there alone")
        names.append(before)
    return names


def liberty_path(config, corner, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TimingError("PDK_ROOT is not set, so the kit's Liberty files cannot be found")
    path = Path(root) / KIT / LIBERTY_FOLDER / config.corners[corner]
    if not path.is_file():
        raise TimingError(f"no Liberty file {path}")
    return path


# SCRIPT

def tcl(name):
    return "{" + name + "}"


def objects(kind, names):
    return f"[need {kind} {' '.join(tcl(name) for name in names)}]"


def endpoints(names):
    return "[concat " + " ".join(objects("pins" if "/" in name else "ports", [name]) for name in names) + "]"


def queries(config):
    """The (path, kind) pairs of the main and the recovery set-up, in check order."""
    main, recovery = [], []
    for check in config.checks:
        target = recovery if check.kind == "recovery" else main
        for name in check.paths:
            for link in reversed(chain(config.paths, name, config.path)):
                if (link, check.kind) not in target:
                    target.append((link, check.kind))
    return main, recovery


def report_command(spec, kind):
    start = (f"-from {objects('clocks', [spec.from_clock])}" if spec.from_clock else
             f"-from {objects('ports', [spec.from_port])}" if spec.from_port else
             f"-from {objects('pins', [spec.from_pin])}" if spec.from_pin else
             f"-from [drivers {' '.join(tcl(name) for name in spec.from_drivers)}]")
    through = f" -through {objects('pins', spec.through)}" if spec.through else ""
    through += f" -through {objects('pins', spec.then)}" if spec.then else ""
    unconstrained = "" if kind == "recovery" else " -unconstrained"
    delay = "min" if kind == "min" else "max"
    to = f"-{spec.edge}_to" if spec.edge else "-to"
    return (f"report_checks{unconstrained} -path_delay {delay} {start}{through} {to} $to "
            f"-group_path_count 100000 -endpoint_path_count 1 -format json")


def query_lines(spec, kind):
    return [f'puts "{MARK}query {spec.name} {kind}"',
            f"set to {endpoints(spec.to)}",
            f'puts "{MARK}targets [join [lmap object $to {{get_full_name $object}}]]"',
            report_command(spec, kind)]


def clock_lines(clocks):
    lines = [f"create_clock -name {name} -period {PERIOD_NS} -waveform {{0 {PERIOD_NS / 2}}} "
             f"{objects('ports', [port])}" for name, port in clocks.items()]
    return lines + ["set_propagated_clock [all_clocks]"]


NEED_PROC = [
    "proc need {kind args} {",
    "    set found {}",
    "    foreach pattern $args {",
    "        set objects [get_$kind -quiet $pattern]",
    '        if {[llength $objects] == 0} { error "no $kind matches $pattern" }',
    "        set found [concat $found $objects]",
    "    }",
    "    return $found",
    "}",
]


def port_lines(config, corner):
    """The input slews and output loads of the study, which the SDF of a timed run carries as well."""
    lines = []
    for port, table in config.slews.items():
        for edge in EDGES:
            lines.append(f"set_input_transition -{edge} {table[edge][corner] / 1000:.6g} {objects('ports', [port])}")
    for port, value in config.loads.items():
        lines.append(f"set_load {value / 1000:.6g} {objects('ports', [port])}")
    return lines


def reset_arcs(enabled):
    # An unknown variable name is taken silently by Tcl, so the setting is read back.
    value = int(enabled)
    return [f"set sta_preset_clear_arcs_enabled {value}",
            f'if {{[sta::preset_clr_arcs_enabled] != {value}}} {{ error "reset arcs are not set to {value}" }}']


def script(config, corner, netlist, liberty, spef=None, only=None):
    """The STA script of one corner; only names one (path, kind) query to run alone."""
    main, recovery = queries(config)
    if only is not None:
        if only not in main + recovery:
            raise TimingError(f"no query {only[0]} ({only[1]}) in {config.path}")
        main, recovery = [query for query in main if query == only], [query for query in recovery if query == only]
    lines = [
        "# SET-UP",
        "# Reset arcs stay off, so no path runs from a counter's reset to its count.",
        *reset_arcs(False),
        *NEED_PROC,
        "proc drivers {args} {",
        '    set pins [get_pins -quiet -of_objects [need nets {*}$args] -filter "direction == output"]',
        '    if {[llength $pins] == 0} { error "no driver of $args" }',
        "    return [get_cells -of_objects $pins]",
        "}",
        "",
        "# DESIGN",
        f"read_liberty {tcl(str(liberty))}",
        f"read_verilog {tcl(str(netlist))}",
        f"link_design {config.top}",
    ]
    if spef:
        lines.append(f"read_spef {tcl(str(spef))}")
    lines += port_lines(config, corner)

    lines += ["", "# PATHS", *clock_lines(config.clocks)]
    for name, kind in main:
        lines += query_lines(config.paths[name], kind)

    if recovery:
        # A launch clock keeps the name that [clocks] gives its port, so a path through a latch can start at it.
        origins = {config.paths[name].origin for name, _ in recovery}
        named = {port: name for name, port in config.clocks.items()}
        launch = {named.get(port, f"launch_{port}"): port for port in sorted(origins)}
        lines += ["", "# RECOVERY", "delete_clock [all_clocks]",
                  f"create_clock -name capture -period {PERIOD_NS} {objects('pins', config.recovery_pins)}",
                  *clock_lines(launch)]
        for name, kind in recovery:
            lines += query_lines(config.paths[name], kind)
    lines.append(f'puts "{MARK}end"')
    return "\n".join(lines) + "\n"


# PARSING

def parse(text, where):
    """{(path, kind): (targets, entries)} from the output of one STA run, refusing anything unexpected."""
    result, key, targets, body, ended = {}, None, None, [], False

    def close():
        if key is None:
            return
        if targets is None:
            raise TimingError(f"{where}: STA named no endpoints for {key[0]} ({key[1]})")
        try:
            data = json.loads("\n".join(body))
        except json.JSONDecodeError as error:
            raise TimingError(f"{where}: the report of {key[0]} ({key[1]}) is not JSON: {error}") from error
        if not isinstance(data, dict) or set(data) != {"checks"} or not isinstance(data["checks"], list):
            raise TimingError(f"{where}: the report of {key[0]} ({key[1]}) holds no list of checks")
        result[key] = (targets, data["checks"])

    for number_, line in enumerate(text.splitlines(), 1):
        if ended and line.strip():
            raise TimingError(f"{where}: line {number_} follows the end: {line!r}")
        if line.startswith(MARK):
            words = line[len(MARK):].split()
            if words[:1] == ["query"] and len(words) == 3 and words[2] in KINDS:
                close()
                key, targets, body = (words[1], words[2]), None, []
                if key in result:
                    raise TimingError(f"{where}: {key[0]} ({key[1]}) is reported twice")
            elif words[:1] == ["targets"] and key is not None and targets is None and not body:
                targets = words[1:]
                if not targets:
                    raise TimingError(f"{where}: {key[0]} ({key[1]}) has no endpoints")
            elif words == ["end"]:
                close()
                key, ended = None, True
            else:
                raise TimingError(f"{where}: line {number_} is not understood: {line!r}")
        elif key is not None and targets is not None:
            body.append(line)
        elif line.strip():
            raise TimingError(f"{where}: line {number_} is not understood: {line!r}")
    if not ended:
        raise TimingError(f"{where}: the STA run stopped before its end")
    return result


def read_entry(spec, kind, entry, where):
    """One reported path as a Found, after checking that it is the path that was asked for."""
    try:
        clock = entry.get("source_clock_path") or []
        data = entry["source_path"]
        endpoint = entry["endpoint"]
        start = (clock or data)[0]
        pins = [point["pin"] for point in clock + data]
        arrivals = [float(point["arrival"]) for point in clock + data]
        if not all(isinstance(pin, str) for pin in pins) or not all(map(math.isfinite, arrivals)):
            raise ValueError("a pin or an arrival is not readable")
        delay = (float(data[-1]["arrival"]) - float(start["arrival"])) / PS
        recovery = float(entry["margin"]) / PS if kind == "recovery" else None
    except (AttributeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise TimingError(f"{where}: a path of {spec.name} is garbled ({error!r})") from error
    if kind == "recovery" and entry.get("type") != "check":
        raise TimingError(f"{where}: {spec.name} to {endpoint} is not a recovery check")
    if start["pin"] != spec.origin:
        raise TimingError(f"{where}: {spec.name} to {endpoint} starts at {start['pin']}, not at {spec.origin}")
    if data[-1]["pin"] != endpoint:
        raise TimingError(f"{where}: {spec.name} ends at {data[-1]['pin']}, not at its endpoint {endpoint}")
    missing = [pin for pin in spec.via if pin not in pins]
    if missing:
        raise TimingError(f"{where}: {spec.name} to {endpoint} does not pass {', '.join(missing)}")
    if recovery is not None:
        delay += recovery
    if not math.isfinite(delay) or delay < 0:
        raise TimingError(f"{where}: {spec.name} to {endpoint} has the delay {delay}")
    return Found(spec.name, endpoint, delay, recovery)


def found_paths(config, reports, check, where):
    """Every endpoint's path of every path of a check, each endpoint reached exactly as asked, and each with
    the worst delay of the paths that it follows added."""
    found = []
    for name in check.paths:
        found += chained(config, reports, name, check.kind, where)
    return found


def chained(config, reports, name, kind, where):
    own = reported_paths(config, reports, name, kind, where)
    before = config.paths[name].after
    if before is None:
        return own
    lead = worst(chained(config, reports, before, kind, where), kind).delay
    return [Found(path.path, path.endpoint, path.delay + lead, path.recovery) for path in own]


def reported_paths(config, reports, name, kind, where):
    spec = config.paths[name]
    if (name, kind) not in reports:
        raise TimingError(f"{where}: STA reported nothing for {name} ({kind})")
    targets, entries = reports[(name, kind)]
    # A flop with both set and reset also checks one against the other, which STA reports in the group
    # of the launching clock. Only the recovery checks against the flop's clock are judged here.
    if kind == "recovery":
        entries = [entry for entry in entries if isinstance(entry, dict)
                   and entry.get("path_group") == RECOVERY_GROUP]
    if not entries:
        raise TimingError(f"{where}: STA found no path for {name} ({kind})")
    paths = [read_entry(spec, kind, entry, where) for entry in entries]
    # A set or reset pin is the endpoint of a recovery check and of the check against its partner pin, so
    # an unconstrained report can name it twice, each time with the same path.
    by_end = {}
    for path in paths:
        same = by_end.setdefault(path.endpoint, path)
        if not math.isclose(same.delay, path.delay, rel_tol=0, abs_tol=0.01):
            raise TimingError(f"{where}: {name} reaches {path.endpoint} twice, in {same.delay:.2f} and "
                              f"{path.delay:.2f} ps")
    paths = list(by_end.values())
    ends = [path.endpoint for path in paths]
    if set(ends) != set(targets):
        lost = sorted(set(targets) - set(ends))
        extra = sorted(set(ends) - set(targets))
        raise TimingError(f"{where}: {name} ({kind})" + (f" reaches no path to {', '.join(lost)}" if lost else "")
                          + (f" reaches {', '.join(extra)}, which it did not ask for" if extra else ""))
    return paths


def worst(paths, kind):
    if not paths:
        raise TimingError("no path to judge")
    pick = min if kind == "min" else max
    return pick(paths, key=lambda path: path.delay)


def judge(config, corner, reports, where=None):
    where = where or corner
    rows = []
    for check in config.checks:
        paths = found_paths(config, reports, check, where)
        limit = evaluate(check.limit, config.figures[corner], f"{check.name} at {corner}")
        rows.append(Row(check, corner, limit, worst(paths, check.kind)))
    return rows


# RUN

def run_sta(text, work, name, tool=TOOL):
    """Runs one STA script on one core and returns its output."""
    if shutil.which(tool) is None:
        raise TimingError(f"{tool} is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{name}.tcl"
    path.write_text(text)
    try:
        done = subprocess.run([tool, "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TimingError(f"{tool} on {path} failed: {error}") from error
    output = done.stdout + done.stderr
    (work / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise TimingError(f"{tool} on {path} stopped with code {done.returncode}: {tail(output)}")
    noise = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if noise:
        raise TimingError(f"{tool} on {path}: " + "; ".join(noise[:5]))
    return done.stdout


def tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:]) or "no output"


def parasitics_for(netlist, spef, without=False):
    """The SPEF to read: the one given, else the one beside the netlist, or none only when asked for."""
    if without:
        if spef:
            raise TimingError(f"a SPEF ({spef}) is given for a run without parasitics")
        return None
    spef = Path(spef) if spef else Path(netlist).with_suffix(".spef")
    if not spef.is_file():
        raise TimingError(f"no SPEF {spef}; give the parasitics with --spef, or run without them with --no-spef")
    return spef


# RECORD

def read_record(path):
    """The recorded worst path of every check, {check: {corner: ps}}."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimingError(f"cannot read {path}: {error}") from None
    if set(data) != {"path"} or not isinstance(data["path"], list):
        raise TimingError(f"{path}: the record holds only [[path]] entries")
    found = {}
    for entry in data["path"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("check"), str):
            raise TimingError(f"{path}: every [[path]] names its check")
        name = entry["check"]
        if name in found:
            raise TimingError(f"{path}: {name} is recorded twice")
        values = {corner: value for corner, value in entry.items() if corner != "check"}
        for corner, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise TimingError(f"{path}: {name} at {corner} is {value!r}, not a positive number of ps")
        if not values:
            raise TimingError(f"{path}: {name} has no corner")
        found[name] = {corner: float(value) for corner, value in values.items()}
    return found


def record_text(rows):
    lines = ["# Worst path of every check of control/timing.toml on the routed block, in ps, written by `jacsize",
             "# timing --record`. The sizing holds each check's limit, written with the predicted budgets, to",
             "# these paths, and `jacsize timing` fails when its own run lies more than "
             f"{RECORD_TOLERANCE_PS:g} ps from them."]
    by_check = {}
    for row in rows:
        by_check.setdefault(row.check.name, {})[row.corner] = row.worst.delay
    for name, values in by_check.items():
        lines += ["", "[[path]]", f'check = "{name}"'] + [f"{corner} = {value:.1f}" for corner, value in values.items()]
    return "\n".join(lines) + "\n"


def check_record(path, rows):
    """Every row's worst path within RECORD_TOLERANCE_PS of the record, which must hold every row."""
    recorded = read_record(path)
    problems = []
    for row in rows:
        value = recorded.get(row.check.name, {}).get(row.corner)
        if value is None:
            problems.append(f"{row.check.name} at {row.corner} is not recorded")
        elif not abs(row.worst.delay - value) <= RECORD_TOLERANCE_PS:
            problems.append(f"{row.check.name} at {row.corner}: {row.worst.delay:.1f} ps, recorded {value:.1f} ps")
    if problems:
        raise TimingError(f"{path} differs from this run (write it with --record): " + "; ".join(problems))


def run(design, netlist, corners=None, spef=None, report=None, command="", work="build/timing", pdk_root=None,
        without_parasitics=False, record=None):
    """The study at the corners; record is "write" to write the design's record of worst paths, "check" to
    hold the run to it, or None."""
    config = load(Path(design) / CONFIG)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TimingError(f"no netlist {netlist}")
    spef = parasitics_for(netlist, spef, without_parasitics)
    corners = corners or list(config.corners)
    unknown = [corner for corner in corners if corner not in config.corners]
    if unknown:
        raise TimingError(f"no corner {', '.join(unknown)} in {config.path}")

    # OpenSTA 3.1.0 can return no path for a query from one clock after a query from another clock in the
    # same session once latches lie on the paths, so every query runs in a session of its own.
    rows, libraries = [], {}
    main, recovery = queries(config)
    for corner in corners:
        liberty = liberty_path(config, corner, pdk_root)
        libraries[corner] = liberty.name
        reports = {}
        for name, kind in main + recovery:
            output = run_sta(script(config, corner, netlist, liberty, spef, only=(name, kind)), work,
                             f"{config.top}_{corner}_{name}_{kind}")
            reports.update(parse(output, f"sta at {corner} ({name}, {kind})"))
        rows += judge(config, corner, reports)
    text = table(config, rows, libraries, spef, command)
    if record == "write":
        (Path(design) / RECORD).write_text(record_text(rows))
    elif record == "check":
        check_record(Path(design) / RECORD, rows)
    elif record is not None:
        raise TimingError(f"record must be write, check or None, not {record!r}")
    if report:
        write_block(report, text)
    return Outcome(rows, text, str(spef) if spef else None)


def write_sdf(design, netlist, out_dir, corners=None, spef=None, work="build/timing", pdk_root=None,
              without_parasitics=False):
    """One SDF per corner for gate-level simulation, with typical values so that Icarus reads delays.
    Returns the files, the SPEF and, per file, the number of wires into check-only pins that were left out."""
    config = load(Path(design) / CONFIG)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TimingError(f"no netlist {netlist}")
    spef = parasitics_for(netlist, spef, without_parasitics)
    corners = corners or list(config.corners)
    written, dropped = [], {}
    for corner in corners:
        if corner not in config.corners:
            raise TimingError(f"no corner {corner} in {config.path}")
        sdf = Path(out_dir) / f"{config.top}_{corner}.sdf"
        sdf.parent.mkdir(parents=True, exist_ok=True)
        # Reset arcs are on here, so that the SDF carries the flops' reset-to-output delays.
        lines = [*reset_arcs(True),
                 f"read_liberty {tcl(str(liberty_path(config, corner, pdk_root)))}",
                 f"read_verilog {tcl(str(netlist))}", f"link_design {config.top}"]
        if spef:
            lines.append(f"read_spef {tcl(str(spef))}")
        # The ports' slews and loads are the study's, so that the first and the last gate of a path have the
        # same delay in the SDF as in the study; without them STA takes ideal input edges and unloaded outputs.
        lines += [*NEED_PROC, *port_lines(config, corner)]
        lines += [f"write_sdf -include_typ -digits 4 {tcl(str(sdf))}", f'puts "{MARK}end"']
        output = run_sta("\n".join(lines) + "\n", work, f"{config.top}_{corner}_sdf")
        if output.strip() != f"{MARK}end":
            raise TimingError(f"sta while writing {sdf}: {tail(output)}")
        sdf_written(sdf)
        folded, dropped[sdf] = fold_interconnect(sdf.read_text(), str(sdf))
        sdf.write_text(folded)
        written.append(sdf)
    return written, spef, dropped


TRIPLE = re.compile(r"\(([-0-9.]*):([-0-9.]*):([-0-9.]*)\)")
WIRE = re.compile(r"^\s*\(INTERCONNECT (\S+) (\S+) (\(\S*\))(?: (\(\S*\)))?\)\s*$")
IOPATH = re.compile(r"^(\s*\(IOPATH )(\(\w+ \w+\)|\w+)( \w+ )(.*)\)\s*$")  # the rest may close a COND
INSTANCE = re.compile(r"^\s*\(INSTANCE ?(\S*)\)\s*$")
TIMINGCHECK = re.compile(r"^\s*\(TIMINGCHECK\s*$")
CHECK_WORDS = {"SETUP", "HOLD", "SETUPHOLD", "RECOVERY", "REMOVAL", "RECREM", "SKEW", "WIDTH", "PERIOD", "NOCHANGE",
               "COND", "posedge", "negedge"}
CONSTANT = re.compile(r"\d*'[bB][01xXzZ]+")
EMPTY_TOP = re.compile(r' \(CELL\n  \(CELLTYPE "[^"]*"\)\n  \(INSTANCE\)\n  \(DELAY\n   \(ABSOLUTE\n   \)\n  \)\n \)\n')
HEADER = re.compile(r'^(\s*\((?:VOLTAGE|PROCESS|TEMPERATURE) "?)([-0-9.]+)::([-0-9.]+)("?\))\s*$')


def triple(text, where):
    if text == "()":
        return None
    found = TRIPLE.fullmatch(text)
    if not found or not all(found.groups()):
        raise TimingError(f"{where}: cannot read the delay {text}")
    return [float(value) for value in found.groups()]


def fold_interconnect(text, where="SDF"):
    """Move every wire delay into the IOPATHs of the cell it drives, for Icarus, which cannot annotate
    INTERCONNECT entries. The larger of the wire's rise and fall delay is added to both output edges of each
    IOPATH that starts at the wire's load pin (or, for a wire to an output port, that ends at its driver), so
    the fold errs late by the rise-fall difference of a wire. The header's triplets get their typical value.
    Returns the text and the number of wires left out because their load pin only has timing checks."""
    wires = {}
    outputs = {}
    kept = []
    for number, line in enumerate(text.splitlines(), 1):
        if "(INTERCONNECT" in line:
            found = WIRE.match(line)
            if not found:
                raise TimingError(f"{where}:{number}: cannot read {line.strip()}")
            delays = [triple(found.group(3), f"{where}:{number}"),
                      triple(found.group(4) or found.group(3), f"{where}:{number}")]
            delays = [one for one in delays if one]
            if not delays:
                raise TimingError(f"{where}:{number}: a wire with no delay")
            source, load = found.group(1), found.group(2)
            wire = [max(values) for values in zip(*delays)]
            if "/" in load:
                wires[load] = [max(a, b) for a, b in zip(wires.get(load, wire), wire)]
            elif "/" in source:
                outputs[source] = [max(a, b) for a, b in zip(outputs.get(source, wire), wire)]
            else:
                raise TimingError(f"{where}:{number}: a wire from port {source} to port {load}")
            continue
        header = HEADER.match(line)
        if header:
            line = f"{header.group(1)}{header.group(2)}:{header.group(2)}:{header.group(3)}{header.group(4)}"
        kept.append(line)

    dropped = unfolded_wires(kept, wires, outputs, where)

    instance = None
    lines = []
    for line in kept:
        found = INSTANCE.match(line)
        if found:
            instance = found.group(1)
        path = IOPATH.match(line)
        if path and instance:
            pin = path.group(2).strip("()").split()[-1]
            output = path.group(3).strip()
            wire = [a + b for a, b in zip(wires.get(f"{instance}/{pin}", [0.0] * 3),
                                          outputs.get(f"{instance}/{output}", [0.0] * 3))]
            if any(wire):
                def later(match, wire=wire):
                    values = triple(match.group(0), f"{where}: {instance}")
                    return "(" + ":".join(f"{value + extra:.4f}" for value, extra in zip(values, wire)) + ")"
                line = path.group(1) + path.group(2) + path.group(3) + TRIPLE.sub(later, path.group(4)) + ")"
        lines.append(line)

    # The top cell held only wires, and Icarus refuses the empty block that they leave.
    text = "\n".join(lines) + "\n"
    return EMPTY_TOP.sub("", text), dropped


def sdf_pins(lines):
    """{instance: (IOPATH inputs, IOPATH outputs, pins named in its TIMINGCHECK block)} of an SDF's cells."""
    cells = {}
    instance, checking = None, False
    for line in lines:
        found = INSTANCE.match(line)
        if found:
            instance, checking = found.group(1), False
            cells.setdefault(instance, (set(), set(), set()))
            continue
        if instance is None:
            continue
        if TIMINGCHECK.match(line):
            checking = True
            continue
        path = IOPATH.match(line)
        if path:
            cells[instance][0].add(path.group(2).strip("()").split()[-1])
            cells[instance][1].add(path.group(3).strip())
        elif checking:
            words = re.findall(r"[A-Za-z_][\w\[\]]*", CONSTANT.sub(" ", TRIPLE.sub(" ", line)))
            cells[instance][2].update(word for word in words if word not in CHECK_WORDS)
    return cells


def unfolded_wires(lines, wires, outputs, where):
    """The number of wires whose load pin only has timing checks, which simulation does not make. Any other
    wire that no IOPATH takes stops the fold, because a naming mismatch would otherwise lose every wire delay."""
    cells = sdf_pins(lines)
    dropped = 0
    for load in sorted(wires):
        instance, pin = load.rsplit("/", 1)
        if instance not in cells:
            raise TimingError(f"{where}: a wire into {load}, where the SDF has no cell {instance}")
        inputs, _, checked = cells[instance]
        if pin in inputs:
            continue
        if pin not in checked:
            raise TimingError(f"{where}: a wire into {load}, which has neither an IOPATH nor a timing check")
        dropped += 1
    for source in sorted(outputs):
        instance, pin = source.rsplit("/", 1)
        if instance not in cells or pin not in cells[instance][1]:
            raise TimingError(f"{where}: a wire from {source} to an output port, where no IOPATH ends at {source}")
    return dropped


def sdf_written(path):
    path = Path(path)
    if not path.is_file() or "(DELAYFILE" not in path.read_text()[:200]:
        raise TimingError(f"STA wrote no SDF to {path}")


# REPORT

def path_label(found):
    return f"{found.path} to {found.endpoint}"


def table(config, rows, libraries, spef, command):
    lines = ["| check | corner | worst path | delay ps | limit ps | slack ps | met |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        side = "at least" if row.check.kind == "min" else "at most"
        recovery = f" (recovery {row.worst.recovery:.1f})" if row.worst.recovery is not None else ""
        lines.append(f"| {row.check.name} | {row.corner} | {path_label(row.worst)} | {row.worst.delay:.1f}{recovery} "
                     f"| {side} {row.limit:.1f} | {row.slack:+.1f} | {'yes' if row.met else 'NO'} |")
    lines += ["", "Limits, with figures from " + f"`{config.path}`:", ""]
    seen = []
    for row in rows:
        if row.check.name not in seen:
            seen.append(row.check.name)
            lines.append(f"- {row.check.name}: {row.check.kind} path, limit {row.check.limit}")
    corners = ", ".join(f"{corner} `{name}`" for corner, name in libraries.items())
    lines += ["", f"Liberty: {corners}."]
    if spef:
        lines.append(f"Parasitics: `{spef}`, read at every corner.")
    else:
        lines.append("Parasitics: none. The study ran without parasitics (--no-spef), so the delays hold no wiring.")
    missed = [row for row in rows if not row.met]
    lines.append(f"Result: {len(missed)} of {len(rows)} checks missed." if missed else
                 f"Result: all {len(rows)} checks met.")
    if command:
        lines += ["", "Command, run from the repository root:", "", f"    {command}"]
    return "\n".join(lines)


def write_block(path, block):
    path = Path(path)
    text = path.read_text() if path.exists() else HEADING
    begins, ends = text.count(BEGIN), text.count(END)
    if begins == 0 and ends == 0:
        text = text.rstrip("\n") + f"\n\n{BEGIN}\n{END}\n"
    elif begins != 1 or ends != 1 or text.index(BEGIN) > text.index(END):
        raise TimingError(f"{path} needs exactly one {BEGIN} ... {END} block for the table")
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[:start] + f"{BEGIN}\n{block}\n{END}" + text[stop:])

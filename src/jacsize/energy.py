"""Energy per count of the control unit: transistor-level run, OpenSTA's Liberty figure and a hand calculation."""

import fnmatch
import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from jacsize import liberty, logic, netlist, spec, timing, units

TOP = "dco_control"
BENCH = Path("benches") / "control_energy.sp"
TOGGLE_BENCH = Path("benches") / "counter_toggle.sp"
PARTS = Path("control") / "parts.toml"
RECORD = Path("control") / "energy.toml"
RECORD_TOLERANCE = 0.02     # the recorded figures that the sizing reads, against the run
COUNTER_FLOP = "sg13g2_sdfbbp_1"
CORNER = spec.Corner("tt", "tt", 1.2, 27.0)
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLIES = {"VDD": "vdd", "VSS": "0"}
PRINTED = ("window_charge", "quiet_charge", "ring_charge", "ring_net_charge", "supply", "window", "quiet",
           "counts")
# A checked figure must lie within this factor of the transistor-level one, either way. The differences
# that are expected come to some tens of percent: the hand figure leaves out short-circuit current and takes
# every stack node at full swing, and the Liberty is characterised at 25 C and read between table points.
# A factor of 1.6 passes those and still fails a figure that is doubled or halved.
TOLERANCE = 1.6
TIMEOUT_S = 900
# The parts' supplies must carry the block's whole charge; they differ only by the solver's tolerance.
PART_TOLERANCE = 0.01
# A part that draws under 1 fJ per count both in ngspice and by hand only leaks while the counter counts,
# and the ratio of two such figures says nothing, so it is not compared. Every other part is held to TOLERANCE.
PART_FLOOR = 1e-15
MARK_BEGIN = "<!-- energy: begin -->"
MARK_END = "<!-- energy: end -->"


class EnergyError(Exception):
    pass


# PARTS

@dataclass(frozen=True)
class Part:
    name: str
    supply: str         # the deck's node that the part's cells draw on
    cells: tuple        # instance name patterns

    @property
    def charge(self):
        return f"charge_{self.supply}"


def read_parts(path):
    """The parts of the block, in order; a cell belongs to the first part with a pattern matching its name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise EnergyError(f"cannot read {path}: {error}") from None
    tables = data.get("part")
    if set(data) != {"part"} or not isinstance(tables, list) or not tables:
        raise EnergyError(f"{path}: needs [[part]] tables and nothing else")
    parts = []
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict) or set(table) != {"name", "supply", "cells"}:
            raise EnergyError(f"{path}: part {index} needs exactly name, supply and cells")
        name, supply, cells = table["name"], table["supply"], table["cells"]
        if not isinstance(name, str) or not name or not isinstance(supply, str) \
                or not re.fullmatch(r"vdd_[a-z0-9_]+", supply):
            raise EnergyError(f"{path}: part {index} needs a name and a supply node named vdd_...")
        if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
            raise EnergyError(f"{path}: part {name} needs a list of cell patterns")
        parts.append(Part(name, supply, tuple(cells)))
    for key in ("name", "supply"):
        values = [getattr(part, key) for part in parts]
        if len(set(values)) != len(values):
            raise EnergyError(f"{path}: two parts share a {key}")
    return parts


def part_of(parts, instance):
    for part in parts:
        if any(fnmatch.fnmatchcase(instance, pattern) for pattern in part.cells):
            return part
    raise EnergyError(f"cell {instance} belongs to no part")


# SPICE DECK

def node(port):
    """The deck's node for a port: lower case, with C1[9] written as c1_9."""
    if port in SUPPLIES:
        return SUPPLIES[port]
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?", port)
    if not match:
        raise EnergyError(f"port {port!r} has no node name in the deck")
    name, index = match.groups()
    return name.lower() + ("" if index is None else f"_{index}")


def subcircuit(library, name, where):
    """The ports and body lines of one subcircuit of a parsed SPICE file, which must have both supplies."""
    found = library.get(name)
    if found is None:
        raise EnergyError(f"{where}: no .subckt {name}")
    missing = [supply for supply in SUPPLIES if supply not in found.ports]
    if missing:
        raise EnergyError(f"{where}: {name} has no port {', '.join(missing)}")
    return found.ports, found.lines


def parse_spice(text, where):
    try:
        return netlist.parse_subcircuits(text, where)
    except netlist.NetlistError as error:
        raise EnergyError(str(error)) from None


def read_spef(path):
    """Total capacitance of every net in farads, by its netlist name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EnergyError(f"cannot read the parasitics {path}: {error}") from None
    scale = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|F)\b", text, re.M)
    if not scale:
        raise EnergyError(f"{path}: no *C_UNIT line")
    unit = float(scale.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[scale.group(2)]
    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.M | re.S)
    if mapping:
        for line in mapping.group(1).splitlines():
            words = line.split()
            if len(words) == 2 and words[0].startswith("*"):
                names[words[0]] = words[1]
    caps = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        key, value = match.groups()
        name = names.get(key, key).replace("\\", "")
        try:
            farads = float(value) * unit
        except ValueError:
            raise EnergyError(f"{path}: net {name} has capacitance {value!r}") from None
        if not math.isfinite(farads) or farads < 0:
            raise EnergyError(f"{path}: net {name} has capacitance {value}")
        if name in caps:
            raise EnergyError(f"{path}: net {name} is given twice")
        caps[name] = farads
    if not caps:
        raise EnergyError(f"{path}: no *D_NET section")
    return caps


def block_text(spice_path, spef_path, parts=()):
    """The routed subcircuit with one capacitor per net of the SPEF, and its instance on the deck's nodes.

    With parts, every cell draws on its part's supply node instead of VDD, and those nodes become ports.
    """
    spice_path = Path(spice_path)
    try:
        text = spice_path.read_text()
    except OSError as error:
        raise EnergyError(f"cannot read the routed netlist {spice_path}: {error}") from None
    ports, body = subcircuit(parse_spice(text, spice_path), TOP, spice_path)
    nets = set(ports)
    if parts:
        split = []
        for line in body:
            words = line.split()
            if words and words[0][:1].upper() == "X":
                supply = part_of(parts, words[0][1:]).supply
                if words[1:-1].count("VDD") != 1:
                    raise EnergyError(f"{spice_path}: cell {words[0][1:]} is not on VDD once")
                line = " ".join(supply if word == "VDD" and 0 < index < len(words) - 1 else word
                                for index, word in enumerate(words))
            split.append(line)
        body = split
        ports = list(ports) + [part.supply for part in parts]
    for line in body:
        words = line.split()
        if words and words[0][:1].upper() == "X":
            nets.update(word for word in words[1:-1] if "=" not in word)
    caps = read_spef(spef_path)
    unknown = sorted(set(caps) - nets)
    if unknown:
        raise EnergyError(f"{spef_path}: nets not in {spice_path}: {', '.join(unknown[:10])}")

    lines = [f"* {TOP} from {spice_path}, with the net capacitance of {spef_path} to ground"]
    lines += [f".subckt {TOP} " + " ".join(ports)]
    lines += body
    lines += [f"Cw{index} {name} 0 {farads:.6g}" for index, (name, farads) in enumerate(sorted(caps.items()))
              if farads > 0]
    lines += [f".ends {TOP}", "", f"Xdut {' '.join(node(port) for port in ports)} {TOP}"]
    return "\n".join(lines) + "\n", ports


def deck_text(bench_path, spice_path, spef_path, inputs, parts=()):
    """The bench with the routed block in place of its include line; every input port and part supply must
    be driven."""
    bench_path = Path(bench_path)
    try:
        bench = bench_path.read_text()
    except OSError as error:
        raise EnergyError(f"cannot read the bench {bench_path}: {error}") from None
    include = re.compile(rf"^\.include\s+{TOP}\.spice\s*$", re.M | re.I)
    if len(include.findall(bench)) != 1:
        raise EnergyError(f"{bench_path}: expected one line '.include {TOP}.spice'")
    block, ports = block_text(spice_path, spef_path, parts)
    driven = {word.lower() for line in bench.splitlines() if line[:1].upper() == "V" and len(line.split()) > 3
              for word in line.split()[1:3]}
    undriven = [port for port in list(inputs) + [part.supply for part in parts] if node(port) not in driven]
    if undriven:
        raise EnergyError(f"{bench_path}: no source drives {', '.join(undriven)}")
    missing = [port for port in inputs if port not in ports]
    if missing:
        raise EnergyError(f"{spice_path}: {TOP} has no port {', '.join(missing)}")
    return include.sub(lambda _: block.rstrip("\n"), bench)


def run_spice(design, spice_path, spef_path, inputs, build, parts=()):
    """Run the composed deck at tt through units.run_deck; its values and the ngspice run's wall time."""
    composed = Path(build) / "energy" / "control_energy.sp"
    composed.parent.mkdir(parents=True, exist_ok=True)
    composed.write_text(deck_text(Path(design) / BENCH, spice_path, spef_path, inputs, parts))
    names = PRINTED + tuple(part.charge for part in parts)
    try:
        values = units.run_deck(composed, {CORNER.name: CORNER}, build=build, names=names)[CORNER.name]
    except units.UnitsError as error:
        raise EnergyError(str(error)) from None
    return values, values.get(units.RUN_SECONDS)


# BENCH PARAMETERS

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise EnergyError(f"{text!r} is not a number")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


def parameters(text, where):
    """The .param values of a deck in order; an expression may use the parameters above it and vdd."""
    values = {"vdd": CORNER.vdd}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for item in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[len(words[0]):]):
            name, value = item
            if value.startswith("{"):
                expression = value[1:-1]
                if not re.fullmatch(r"[\w.+\-*/() ]+", expression):
                    raise EnergyError(f"{where}: cannot evaluate {name}={value}")
                try:
                    values[name] = float(eval(expression, {"__builtins__": {}}, dict(values)))
                except (NameError, SyntaxError, ZeroDivisionError, TypeError) as error:
                    raise EnergyError(f"{where}: cannot evaluate {name}={value}: {error}") from None
            else:
                try:
                    values[name] = number(value)
                except EnergyError:
                    raise EnergyError(f"{where}: {name}={value} is not a number") from None
    return values


def levels(text, ports, where):
    """The steady level (0 or 1) of every port that a DC source of the deck holds."""
    found = {}
    by_node = {node(port): port for port in ports}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][:1].upper() == "V" and words[2] == "0" and words[1].lower() in by_node:
            value = words[3].lower()
            if value not in ("0", "{vdd}"):
                continue
            found[by_node[words[1].lower()]] = 1 if value == "{vdd}" else 0
    return found


# GATE-LEVEL RUN

def bench_events(params):
    """EN, ENTRY, LEAD and RT edges of the deck at their 50 % times in ns, with the level after each.

    ENTRY rises, falls, rises and falls, LEAD leads each of its edges, RT follows each a pass late, and in
    the last half RT falls a pass after the entry and then once per round trip.
    """
    needed = ("t_enable", "t_apply", "t_load", "t_half0", "t_half1", "t_lead", "t_rt", "one_pass", "pulses")
    missing = [name for name in needed if name not in params]
    if missing:
        raise EnergyError(f"the bench sets no {', '.join(missing)}")
    pulses = params["pulses"]
    if pulses != int(pulses) or pulses < 1:
        raise EnergyError(f"pulses = {pulses:g} is not a whole number of round trips")
    if not 0 < params["t_lead"] < params["t_load"] - params["t_apply"]:
        raise EnergyError(f"t_lead = {params['t_lead']:g} s does not lie inside a setting-up half")
    ns = 1e9
    entries = [(params["t_apply"], 1), (params["t_load"], 0), (params["t_half0"], 1), (params["t_half1"], 0)]
    events = [(params["t_enable"], "EN", 1)]
    events += [(at, "ENTRY", level) for at, level in entries]
    events += [(at - params["t_lead"], "LEAD", level) for at, level in entries]
    events += [(at + params["one_pass"], "RT", level) for at, level in entries[:3]]
    for trip in range(int(pulses)):
        fall = params["t_half1"] + params["one_pass"] + trip * params["t_rt"]
        events += [(fall, "RT", 0), (fall + params["one_pass"], "RT", 1)]
    return sorted((at * ns, signal, level) for at, signal, level in events)


def testbench(routed, params, static, vcd):
    """Verilog testbench of the routed block with the deck's stimulus, dumping exactly the measured window."""
    ns = 1e9
    events = bench_events(params)
    moving = {signal for _, signal, _ in events}
    inputs = {port.name for port in routed.ports if port.direction == "input"}
    missing = sorted(moving - inputs)
    if missing:
        raise EnergyError(f"{routed.name} has no input {', '.join(missing)}")

    lines = ["`timescale 1ns/1ps", "", "module control_energy_tb;", ""]
    connections = []
    for port in routed.ports:
        if port.name in SUPPLIES:
            continue
        width = len(port.bits)
        declared = "" if port.bits == [None] else f"[{max(port.bits)}:{min(port.bits)}] "
        if port.direction == "input":
            held = [net for net in port.nets() if net not in moving]
            missing = [net for net in held if net not in static]
            if missing:
                raise EnergyError(f"the bench holds no level on {', '.join(missing)}")
            value = sum(static[net] << (bit or 0) for net, bit in zip(port.nets(), port.bits) if net in held)
            lines.append(f"    reg  {declared}{port.name} = {width}'d{value};")
        else:
            lines.append(f"    wire {declared}{port.name};")
        connections.append(f".{port.name}({port.name})")
    lines += ["    reg  window_end = 1'b0;", "", f"    {TOP} dut ({', '.join(connections)});", "",
              "    initial begin"]
    now = 0.0
    for at, signal, level in events:
        lines.append(f"        #({at - now:.6f}) {signal} = 1'b{level};")
        now = at
    lines += ["    end", "", "    initial begin",
              f"        #({params['window_start'] * ns:.6f});",
              f'        $dumpfile("{vcd}");',
              "        $dumpvars(0, dut);",
              "        $dumpvars(0, window_end);",
              f"        #({(params['window_stop'] - params['window_start']) * ns:.6f});",
              "        window_end = 1'b1;",
              "        $finish;",
              "    end", "", "endmodule", ""]
    return "\n".join(lines)


def simulate_gates(routed_path, routed, params, static, work):
    """Icarus run of the routed netlist with the kit's zero-delay models; returns the VCD's path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise EnergyError(f"{tool} is not on PATH")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vcd = work / "control_energy.vcd"
    vcd.unlink(missing_ok=True)
    bench = work / "control_energy_tb.v"
    bench.write_text(testbench(routed, params, static, vcd))
    compiled = work / "control_energy_tb.vvp"
    try:
        sources = [str(path) for path in logic.kit_verilog()]
    except logic.LogicError as error:
        raise EnergyError(str(error)) from None
    command = ["iverilog", "-g2012", "-s", "control_energy_tb", "-o", str(compiled), str(bench),
               str(Path(routed_path).resolve()), *sources]
    for step in (command, ["vvp", "-n", str(compiled)]):
        try:
            ran = subprocess.run(step, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=work)
        except subprocess.TimeoutExpired:
            raise EnergyError(f"{step[0]} ran past {TIMEOUT_S} s") from None
        if ran.returncode != 0:
            raise EnergyError(f"{step[0]} exited with {ran.returncode}:\n{ran.stderr[-2000:]}")
    if not vcd.is_file():
        raise EnergyError(f"the gate-level run wrote no {vcd}")
    return vcd


def read_vcd(path, scope):
    """Transitions between 0 and 1 of every bit in one scope, and the dumped span in seconds."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EnergyError(f"cannot read {path}: {error}") from None
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise EnergyError(f"{path}: no $enddefinitions")
    unit = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not unit:
        raise EnergyError(f"{path}: no $timescale")
    scales = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    step = int(unit.group(1)) * scales[unit.group(2)]

    bits = {}
    stack = []
    for words in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, fields = words[0], words[1].split()
        if kind == "scope":
            stack.append(fields[1])
        elif kind == "upscope":
            stack.pop()
        elif ".".join(stack) == scope:
            width, code, name = int(fields[1]), fields[2], fields[3].lstrip("\\")
            if width == 1:
                bits[code] = [name]
            else:
                match = re.fullmatch(r"\[(\d+):(\d+)\]", fields[4]) if len(fields) > 4 else None
                if not match:
                    raise EnergyError(f"{path}: cannot read the range of {name}")
                high, low = int(match.group(1)), int(match.group(2))
                step_bit = -1 if high >= low else 1
                bits[code] = [f"{name}[{index}]" for index in range(high, low + step_bit, step_bit)]
    if not bits:
        raise EnergyError(f"{path}: no signal in scope {scope}")

    values = {}
    counts = {name: 0 for names in bits.values() for name in names}
    times = []
    tokens = iter(body.split())
    for token in tokens:
        if token.startswith("#"):
            times.append(int(token[1:]))
            continue
        if token.startswith("$"):
            continue
        if token[0] in "bBrR":
            states, code = token[1:], next(tokens, "")
            if token[0] in "rR":
                continue
        else:
            states, code = token[0], token[1:]
        if code not in bits:
            continue
        names = bits[code]
        states = states.lower()
        states = states.rjust(len(names), states[0] if states[0] in "xz" else "0")
        for name, state in zip(names, states):
            before = values.get(name)
            if before is not None and {before, state} == {"0", "1"}:
                counts[name] += 1
            values[name] = state
    if len(times) < 2:
        raise EnergyError(f"{path}: fewer than two time stamps")
    return counts, (times[-1] - times[0]) * step


# LIBERTY FIGURE

STAGES = ("as run", "Q_N held", "D held", "Q held")


def sta_script(routed_path, liberty_path, spef_path, vcd, params, flop, held):
    """OpenSTA power reports of the routed block with the activity of the gate-level run.

    After the report as run, the Q_N pins of the held flops, then the D and the Q pin of one flop are held
    still in turn. Each step takes out exactly that pin's own internal energy, which splits the flop's
    figure by pin. Holding CLK would not, as OpenSTA weights the output arcs by their related pin.
    """
    slews = {"RT": (params["rt_rise"], params["rt_fall"]), "ENTRY": (params["entry_rise"], params["entry_fall"])}
    lines = [f"read_liberty {liberty_path}", f"read_verilog {routed_path}", f"link_design {TOP}",
             f"read_spef {spef_path}",
             f"create_clock -name rt -period {params['t_rt'] * 1e9:.6f} [get_ports RT]",
             "set_propagated_clock [all_clocks]"]
    # full-swing ramps of the deck, given to STA as 20 to 80 % slews
    for port, (rise, fall) in slews.items():
        lines.append(f"set_input_transition -rise {0.6 * rise * 1e9:.6f} [get_ports {port}]")
        lines.append(f"set_input_transition -fall {0.6 * fall * 1e9:.6f} [get_ports {port}]")
    lines.append(f"read_vcd -scope control_energy_tb/dut {vcd}")
    holds = {"as run": [], "Q_N held": [f"{name}/Q_N" for name in held], "D held": [f"{flop}/D"],
             "Q held": [f"{flop}/Q"]}
    for stage in STAGES:
        lines += [f"set_power_activity -pins [get_pins {{{pin}}}] -density 0 -duty 0.5" for pin in holds[stage]]
        lines += [f'puts "stage {stage}"', "report_power -digits 8",
                  f"report_power -digits 8 -instances [get_cells {{{flop}}}]"]
    return "\n".join(lines) + "\n"


def run_sta(text, work):
    try:
        return timing.run_sta(text, work, "control_energy_power")
    except timing.TimingError as error:
        raise EnergyError(str(error)) from None


@dataclass(frozen=True)
class Power:
    internal: float     # W
    switching: float
    leakage: float
    total: float


def read_power(output, flop):
    """The design's and one flop's power at every stage of the script, in watts."""
    parts = re.split(r"^stage (.+)$", output, flags=re.M)
    texts = dict(zip(parts[1::2], parts[2::2]))
    missing = [stage for stage in STAGES if stage not in texts]
    if missing:
        raise EnergyError(f"sta printed no report {', '.join(missing)}")
    found = {}
    for stage in STAGES:
        text = texts[stage]
        totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+[\d.]+%)?\s*$", text, re.M)
        if len(totals) != 1:
            raise EnergyError(f"sta printed {len(totals)} Total rows of report_power ({stage}), expected one")
        rows = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+" + re.escape(flop) + r"\s*$", text, re.M)
        if len(rows) != 1:
            raise EnergyError(f"sta printed {len(rows)} power rows for {flop} ({stage}), expected one")
        found[stage, None], found[stage, flop] = totals[0], rows[0]
    try:
        power = {key: Power(*(float(value) for value in row)) for key, row in found.items()}
    except ValueError:
        raise EnergyError("sta printed a power figure that is not a number") from None
    for key, figure in power.items():
        terms = (figure.internal, figure.switching, figure.leakage)
        if min(terms) < 0 or figure.total <= 0 or not math.isclose(figure.total, sum(terms), rel_tol=1e-3):
            raise EnergyError(f"sta's power {figure} ({key[0]}, {key[1] or 'design'}) does not add up")
    return power


# HAND CALCULATION

@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    kind: str           # n or p
    width: float        # um
    length: float       # um


def cell_devices(library, cell):
    """The transistors of one kit cell (from parse_spice) and its ports."""
    ports, body = subcircuit(library, cell, f"the kit's SPICE library, cell {cell}")
    devices = []
    for line in body:
        words = line.split()
        if not words or not words[0][:1].upper() == "X":
            continue
        model = next((word for word in words if re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", word)), None)
        width = re.search(r"\bw=([\d.]+)(n|u)\b", line)
        length = re.search(r"\bl=([\d.]+)(n|u)\b", line)
        if model is None or width is None or length is None:
            raise EnergyError(f"cell {cell}: cannot read the device line {line.strip()!r}")
        scale = {"n": 1e-3, "u": 1.0}
        devices.append(Device(words[1], words[2], words[3], "n" if model.endswith("nmos") else "p",
                              float(width.group(1)) * scale[width.group(2)],
                              float(length.group(1)) * scale[length.group(2)]))
    if not devices:
        raise EnergyError(f"cell {cell} holds no transistors")
    return ports, devices


def node_capacitance(devices, figures):
    """Gate and junction capacitance on every node of a cell, from the kit's unit figures."""
    caps = {}
    for device in devices:
        gate = device.width * (figures[f"c_gate_area_{device.kind}"] * device.length
                               + figures[f"c_gate_edge_{device.kind}"])
        caps[device.gate] = caps.get(device.gate, 0.0) + gate
        for terminal in (device.drain, device.source):
            caps[terminal] = caps.get(terminal, 0.0) + device.width * figures[f"c_drain_{device.kind}"]
    return caps


def clock_nodes(ports, devices, clock="CLK"):
    """Nodes of a cell that follow its clock through inverters, so they switch on every clock edge."""
    if clock not in ports:
        return set()
    rails = set(SUPPLIES)
    found = {clock}
    grew = True
    while grew:
        grew = False
        for output in {device.drain for device in devices} - found - set(ports):
            drivers = [device for device in devices if output in (device.drain, device.source)]
            gates = {device.gate for device in drivers}
            kinds = sorted(device.kind for device in drivers)
            others = {device.source if device.drain == output else device.drain for device in drivers}
            if kinds == ["n", "p"] and len(gates) == 1 and gates <= found and others <= rails:
                found.add(output)
                grew = True
    return found - {clock}


@dataclass
class HandTerm:
    wire: float = 0.0       # J per count, by the capacitance that is switched
    pins: float = 0.0
    drains: float = 0.0
    internal: float = 0.0
    cells: dict = field(default_factory=dict)   # J per count of each cell, the nets that it drives included

    @property
    def total(self):
        return self.wire + self.pins + self.drains + self.internal


def hand_energy(routed, library, pin_caps, wire_caps, transitions, counts, figures, vdd):
    """C V^2 / 2 for every transition of the run: nets (wire, input pins, output junctions) and cell nodes.

    A cell's inner nodes are taken to switch once for each transition of its output, and a flop's clock
    inverters once for each clock transition, which leaves out short-circuit current.
    """
    cells = {}
    for instance in routed.instances.values():
        if instance.cell in netlist.FILL_CELLS or instance.cell in cells:
            continue
        ports, devices = cell_devices(library, instance.cell)
        cells[instance.cell] = (ports, devices, node_capacitance(devices, figures))

    def moves(net):
        if net not in transitions:
            raise EnergyError(f"the gate-level run holds no activity for net {net}")
        return transitions[net]

    term = HandTerm()
    half = vdd ** 2 / 2 / counts
    loads, drains, drivers = {}, {}, {}
    for instance in routed.instances.values():
        if instance.cell not in cells:
            continue
        ports, devices, caps = cells[instance.cell]
        outputs = [port for port in ports if port not in SUPPLIES
                   and any(port in (device.drain, device.source) for device in devices)]
        for port in ports:
            net = instance.pins.get(port)
            if port in SUPPLIES or net is None:
                continue
            if port in outputs:
                drains[net] = drains.get(net, 0.0) + caps.get(port, 0.0)
                drivers[net] = instance.name
            else:
                loads[net] = loads.get(net, 0.0) + pin_caps(instance.cell, port)
        switching = max((moves(instance.pins[port]) for port in outputs if instance.pins.get(port)), default=0)
        clocked = clock_nodes(ports, devices)
        own = 0.0
        for name, farads in caps.items():
            if name in ports:
                continue
            if name in clocked:
                own += farads * moves(instance.pins["CLK"]) * half
            else:
                own += farads * switching * half
        term.internal += own
        term.cells[instance.name] = term.cells.get(instance.name, 0.0) + own
    # nets driven from outside the block draw on the driver's supply, not on VDD
    for net in drains:
        count = moves(net)
        net_terms = (wire_caps.get(net, 0.0) * count * half, loads.get(net, 0.0) * count * half,
                     drains.get(net, 0.0) * count * half)
        term.wire += net_terms[0]
        term.pins += net_terms[1]
        term.drains += net_terms[2]
        term.cells[drivers[net]] = term.cells.get(drivers[net], 0.0) + sum(net_terms)
    return term


def input_capacitance(routed, pin_caps, wire_caps, port):
    """Wire and input pins that a port's driver charges."""
    pins = sum(pin_caps(instance.cell, pin) for instance in routed.instances.values()
               for pin, net in instance.pins.items() if net == port)
    if pins == 0:
        raise EnergyError(f"no cell input is on port {port}")
    return wire_caps.get(port, 0.0) + pins


# RUN

@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    text: str = ""
    passed: bool = False


def within(ratio):
    return 1 / TOLERANCE < ratio < TOLERANCE


def ratio(figure, reference, name):
    if not (math.isfinite(figure) and math.isfinite(reference)) or figure <= 0 or reference <= 0:
        raise EnergyError(f"{name}: cannot compare {figure!r} with {reference!r}, both must be positive")
    return figure / reference


def part_ratios(spice_parts, hand_parts):
    """The hand figure over the ngspice one for each part, None for a part under PART_FLOOR in both."""
    if list(spice_parts) != list(hand_parts):
        raise EnergyError(f"the parts by hand ({', '.join(hand_parts)}) are not the parts in ngspice "
                          f"({', '.join(spice_parts)})")
    ratios = {}
    for name, value in spice_parts.items():
        hand = hand_parts[name]
        if not (math.isfinite(value) and math.isfinite(hand)) or value < 0 or hand < 0:
            raise EnergyError(f"part {name}: cannot compare {hand!r} by hand with {value!r} in ngspice")
        if max(value, hand) < PART_FLOOR:
            ratios[name] = None
        else:
            ratios[name] = hand / value if value > 0 else math.inf
    return ratios


def first_flop(routed, transitions, cell=COUNTER_FLOP):
    """The counter flop whose clock moves most, which is bit 0 of the running counter."""
    flops = [instance for instance in routed.instances.values() if instance.cell == cell]
    if not flops:
        raise EnergyError(f"the netlist holds no {cell}")
    ranked = sorted(flops, key=lambda instance: transitions.get(instance.pins.get("CLK"), 0), reverse=True)
    top = transitions.get(ranked[0].pins.get("CLK"), 0)
    if top == 0:
        raise EnergyError(f"no {cell} was clocked in the gate-level window")
    if len(ranked) > 1 and transitions.get(ranked[1].pins.get("CLK"), 0) == top:
        raise EnergyError(f"{ranked[0].name} and {ranked[1].name} are clocked equally often")
    return ranked[0]


def read_record(path):
    """The recorded energy per count (fJ) and RT charge per round trip (fC) at tt."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EnergyError(f"cannot read {path}: {error}") from None
    found = data.get(CORNER.name)
    if not isinstance(found, dict) or set(found) != {"count_fj", "ring_charge_fc"}:
        raise EnergyError(f"{path}: [{CORNER.name}] must hold exactly count_fj and ring_charge_fc")
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise EnergyError(f"{path}: {name} = {value!r} is not a positive number")
    return {name: float(value) for name, value in found.items()}


def check_record(path, spice):
    """The recorded figures within RECORD_TOLERANCE of the run's, because the sizing reads the record."""
    recorded = read_record(path)
    drift = {"count_fj": spice["dynamic"] * 1e15 / recorded["count_fj"] - 1,
             "ring_charge_fc": spice["ring_charge"] * 1e15 / recorded["ring_charge_fc"] - 1}
    stale = [f"{name} {recorded[name]:g} (the run lies {value:+.1%} from it)" for name, value in drift.items()
             if not abs(value) <= RECORD_TOLERANCE]
    if stale:
        raise EnergyError(f"{path} records {', '.join(stale)}; write the run's figures there")


def transistor_figures(values, params, parts=()):
    """Energy per count from the run's printed charges, leakage from its quiet window taken out.

    Each part's figure is the charge of its own supply over the window, leakage included, and the parts
    must add up to the whole block's supply charge.
    """
    missing = [name for name in PRINTED + tuple(part.charge for part in parts) if name not in values]
    if missing:
        raise EnergyError(f"the run printed no {', '.join(missing)}")
    counts = params["counts"]
    if values["counts"] != counts:
        raise EnergyError(f"the run counted {values['counts']:g} round trips, the bench sets {counts:g}")
    expected = params["window_stop"] - params["window_start"]
    if not math.isclose(values["window"], expected, rel_tol=1e-6):
        raise EnergyError(f"the run's window is {values['window']:g} s, the bench's {expected:g} s")
    if values["quiet"] <= 0 or values["window"] <= 0:
        raise EnergyError("the run's windows are empty")
    supply = values["supply"]
    if not math.isclose(supply, CORNER.vdd, rel_tol=1e-3):
        raise EnergyError(f"the run's supply is {supply:g} V, not {CORNER.vdd:g} V")
    leakage = -values["quiet_charge"] * supply / values["quiet"]
    total = -values["window_charge"] * supply / counts
    dynamic = total - leakage * values["window"] / counts
    if not leakage > 0 or not dynamic > 0:
        raise EnergyError(f"the run gives leakage {leakage:g} W and dynamic energy {dynamic:g} J, "
                          "both must be positive")
    split = {part.name: values[part.charge] * supply / counts for part in parts}
    if parts and not math.isclose(sum(split.values()), total, rel_tol=PART_TOLERANCE):
        raise EnergyError(f"the parts draw {sum(split.values()):g} J per count, the block {total:g} J")
    return {"dynamic": dynamic, "leakage": leakage * values["window"] / counts, "leakage_power": leakage,
            "ring_charge": values["ring_charge"] / counts, "ring_energy": values["ring_charge"] * supply / counts,
            "parts": split}


def paths(control):
    control = Path(control)
    found = {kind: control / f"{TOP}{suffix}" for kind, suffix in
             (("verilog", ".v"), ("spice", ".spice"), ("spef", ".spef"))}
    missing = [str(path) for path in found.values() if not path.is_file()]
    if missing:
        raise EnergyError(f"missing {', '.join(missing)}; `make control` writes them")
    return found


def snapshot(files, folder):
    """Copies of the routed views, taken together, so that a flow run during the study cannot mix them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = {}
    for kind, path in files.items():
        copies[kind] = folder / path.name
        shutil.copyfile(path, copies[kind])
    return copies


def check_views(routed, spice_path):
    """Every cell of the routed Verilog that holds devices must be an instance of the SPICE subcircuit."""
    _, body = subcircuit(parse_spice(Path(spice_path).read_text(), spice_path), TOP, spice_path)
    instances = {line.split()[0][1:] for line in body if line[:1].upper() == "X"}
    cells = {name for name, instance in routed.instances.items() if instance.cell not in netlist.FILL_CELLS}
    lost, extra = sorted(cells - instances), sorted(instances - cells)
    if lost or extra:
        raise EnergyError(f"{spice_path} does not match the routed Verilog: missing {lost[:5] or 'none'}, "
                          f"extra {extra[:5] or 'none'}; run `make control` again")


def run(design, control, report=None, command="", build=Path("build")):
    design, build = Path(design), Path(build)
    try:
        corners = spec.load(design).corners
    except spec.SpecError as error:
        raise EnergyError(str(error)) from None
    if corners.get(CORNER.name) != CORNER:
        raise EnergyError(f"the specification's {CORNER.name} corner is {corners.get(CORNER.name)}, "
                          f"the study's {CORNER}")
    named = paths(control)
    files = snapshot(named, build / "energy" / "inputs")
    root = units.kit_root()
    try:
        routed = netlist.read_verilog(files["verilog"])
    except netlist.NetlistError as error:
        raise EnergyError(str(error)) from None
    check_views(routed, files["spice"])
    inputs = [net for port in routed.ports if port.direction == "input" for net in port.nets()]
    try:
        bench_text = (design / BENCH).read_text()
    except OSError as error:
        raise EnergyError(f"cannot read the bench: {error}") from None
    params = parameters(bench_text, design / BENCH)
    static = levels(bench_text, [net for port in routed.ports for net in port.nets()], design / BENCH)
    counts = params["counts"]
    parts = read_parts(design / PARTS)
    members = {part.name: [] for part in parts}
    for instance in routed.instances.values():
        if instance.cell not in netlist.FILL_CELLS:
            members[part_of(parts, instance.name).name].append(instance.name)
    empty = [name for name, cells in members.items() if not cells]
    if empty:
        raise EnergyError(f"{design / PARTS}: no cell of the block belongs to {', '.join(empty)}")

    # transistor level
    values, seconds = run_spice(design, files["spice"], files["spef"], inputs, build, parts)
    spice = transistor_figures(values, params, parts)

    # activity of the same stimulus
    work = build / "energy"
    vcd = simulate_gates(files["verilog"], routed, params, static, work)
    transitions, span = read_vcd(vcd, "control_energy_tb.dut")
    if not math.isclose(span, values["window"], rel_tol=1e-6):
        raise EnergyError(f"the gate-level window is {span:g} s, the transistor-level one {values['window']:g} s")
    if transitions.get("RT") != 2 * counts:
        raise EnergyError(f"RT moved {transitions.get('RT')} times in the gate-level window, not {2 * counts:g}")
    first = first_flop(routed, transitions)
    toggles = transitions.get(first.pins.get("Q"), 0)
    if toggles != counts:
        raise EnergyError(f"the counter's first flop {first.name} toggled {toggles} times in {counts:g} counts")

    # Liberty
    liberty_path = root / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY
    held = [instance.name for instance in routed.instances.values()
            if instance.cell == first.cell and instance.pins.get("Q_N")]
    output = run_sta(sta_script(files["verilog"].resolve(), liberty_path, files["spef"].resolve(), vcd, params,
                                first.name, held), work)
    power = read_power(output, first.name)
    per_count = span / counts
    total = power["as run", None]
    sta = {"internal": total.internal * per_count, "switching": total.switching * per_count,
           "leakage": total.leakage * per_count, "internal_held": power["Q_N held", None].internal * per_count}
    sta["dynamic"] = sta["internal"] + sta["switching"]

    # hand calculation
    try:
        library = liberty.Library(liberty_path)
        figures = units.load({CORNER.name: CORNER}, build=build)[CORNER.name].figures
        kit_cells = parse_spice(netlist.kit_spice(root.parent).read_text(), "the kit's SPICE library")
        # the Q arc's growth with load, between the first two load points of its table
        slope = ((library.energy(COUNTER_FLOP, "Q", "rise_power", 0.1e-9, 23.4e-15, related_pin="CLK")
                  - library.energy(COUNTER_FLOP, "Q", "rise_power", 0.1e-9, 1e-15, related_pin="CLK"))
                 / 22.4e-15)
    except (liberty.LibertyError, units.UnitsError, OSError) as error:
        raise EnergyError(str(error)) from None
    wire_caps = read_spef(files["spef"])

    def pin_caps(cell, pin):
        try:
            return library.pin_capacitance(cell, pin)
        except liberty.LibertyError as error:
            raise EnergyError(str(error)) from None

    hand = hand_energy(routed, kit_cells, pin_caps, wire_caps, transitions, counts, figures, CORNER.vdd)
    ring_hand = input_capacitance(routed, pin_caps, wire_caps, "RT") * CORNER.vdd ** 2

    # one counter flop
    try:
        toggle = units.run_deck(design / TOGGLE_BENCH, {CORNER.name: CORNER}, build=build,
                                names=("flop_energy",))[CORNER.name]["flop_energy"]
    except units.UnitsError as error:
        raise EnergyError(str(error)) from None
    per_toggle = span / toggles
    internal = {stage: power[stage, first.name].internal * per_toggle for stage in STAGES}
    flop = {"name": first.name, "transistor": toggle,
            "q_n": internal["as run"] - internal["Q_N held"], "d": internal["Q_N held"] - internal["D held"],
            "q": internal["D held"] - internal["Q held"], "clk": internal["Q held"],
            "switching": power["as run", first.name].switching * per_toggle}
    negative = [pin for pin in ("q", "q_n", "clk", "d") if flop[pin] < 0]
    if negative:
        raise EnergyError(f"holding a pin of {first.name} raised its power ({', '.join(negative)})")
    flop["sum"] = flop["q"] + flop["q_n"] + flop["clk"] + flop["d"] + flop["switching"]

    # The Liberty's internal energy is held with every clock-to-output event counted once (Q arcs, Q_N held),
    # because the raw report counts it on both outputs and adds the load that the tables already hold.
    ratios = {"Liberty": ratio(sta["internal_held"], spice["dynamic"], "Liberty against transistor level"),
              "hand": ratio(hand.total, spice["dynamic"], "hand against transistor level")}
    hand_parts = {part.name: sum(hand.cells.get(name, 0.0) for name in members[part.name]) for part in parts}
    by_part = part_ratios(spice["parts"], hand_parts)
    ratios.update({f"hand for {name}": value for name, value in by_part.items() if value is not None})
    passed = all(within(value) for value in ratios.values())
    check_record(design / RECORD, spice)
    result = {"spice": spice, "sta": sta, "hand": hand, "ring_hand": ring_hand, "flop": flop, "ratios": ratios,
              "seconds": seconds, "params": params, "load_slope": slope, "hand_parts": hand_parts,
              "part_ratios": by_part,
              "members": {name: len(cells) for name, cells in members.items()}}
    text = table(result, passed, command, named)
    if report:
        write_block(report, text)
    return Outcome(result, text, passed)


# REPORT

def fj(value):
    return f"{value * 1e15:.1f}"


def part_ratio(value):
    return "not compared" if value is None else f"{value:.2f}"


def outside(ratios):
    failing = [f"the {name} figure ({value:.2f})" for name, value in ratios.items() if not within(value)]
    return " and ".join(failing) + (" lies" if len(failing) == 1 else " lie") + " outside."


def table(result, passed, command, files):
    spice, sta, hand, flop = result["spice"], result["sta"], result["hand"], result["flop"]
    params, ratios = result["params"], result["ratios"]
    counts = int(params["counts"])
    raw = sta["dynamic"] / spice["dynamic"]
    lines = [
        f"Energy per count of the counter at tt (1.2 V, 27 C in ngspice, the 25 C Liberty in OpenSTA), over {counts} "
        f"round trips of {params['t_rt'] * 1e12:.0f} ps after {int(params['settle'])} that let the release settle, "
        "in fJ.",
        "",
        "| source | internal | switching | leakage | dynamic | dynamic over transistor level |",
        "|---|---|---|---|---|---|",
        f"| ngspice, routed netlist with the SPEF wiring | | | {fj(spice['leakage'])} | {fj(spice['dynamic'])} | "
        "1 |",
        f"| OpenSTA internal energy, Q_N arcs of the counter flops held | {fj(sta['internal_held'])} | | | "
        f"{fj(sta['internal_held'])} | {ratios['Liberty']:.2f} |",
        f"| hand, C V^2 of the nets and the cells' nodes | {fj(hand.internal)} | "
        f"{fj(hand.wire + hand.pins + hand.drains)} | | {fj(hand.total)} | {ratios['hand']:.2f} |",
        f"| OpenSTA report_power as run, typical Liberty | {fj(sta['internal'])} | {fj(sta['switching'])} | "
        f"{fj(sta['leakage'])} | {fj(sta['dynamic'])} | {raw:.2f} |",
        "",
        "The transistor-level leakage is the supply current of a quiet window after the ring stops, and it is "
        "left out of the dynamic figure. The Liberty's internal energy is checked with the Q_N arcs of the counter "
        "flops held, so each clock-to-output event counts once, and without OpenSTA's switching power, which "
        "the internal tables already hold. The last row, OpenSTA's report as run, is not checked, because it "
        "counts both of these twice (below).",
        "",
        f"The hand figure is {fj(hand.wire)} fJ of SPEF wiring, {fj(hand.pins)} fJ of Liberty input pins and "
        f"{fj(hand.drains)} fJ of output junctions on the nets, and {fj(hand.internal)} fJ on the cells' own "
        "nodes (unit figures of the kit's devices). It leaves out short-circuit current.",
        "",
        "By part, each on a supply of its own in ngspice, leakage included, and by hand, each cell with the nets "
        f"that it drives. A part under {PART_FLOOR * 1e15:g} fJ in both only leaks while the counter counts and is "
        "not compared:",
        "",
        "| part | cells | ngspice | hand | hand over ngspice |",
        "|---|---|---|---|---|",
        *[f"| {name} | {result['members'][name]} | {fj(value)} | {fj(result['hand_parts'][name])} | "
          f"{part_ratio(result['part_ratios'][name])} |"
          for name, value in spice["parts"].items()],
        f"| the whole block | {sum(result['members'].values())} | {fj(sum(spice['parts'].values()))} | "
        f"{fj(hand.total)} | |",
        "",
        f"RT reaches the counter's first flop and the armed gate with no gate of its own between, so the "
        f"steering of RT is the charge that the ring drives into RT: {spice['ring_charge'] * 1e15:.2f} fC per "
        f"round trip, {fj(spice['ring_energy'])} fJ from the ring's supply, against {fj(result['ring_hand'])} fJ "
        "for the RT wire and input pins by hand. This is not part of the figures above.",
        "",
        f"One toggle of the counter's first flop ({flop['name']}) in OpenSTA, split by pin, against the kit "
        "flop's toggle in ngspice, in fJ:",
        "",
        f"| Q arcs | Q_N arcs | CLK pin | D pin | switching | sum | ngspice, `designs/dco/{TOGGLE_BENCH.as_posix()}` |",
        "|---|---|---|---|---|---|---|",
        f"| {fj(flop['q'])} | {fj(flop['q_n'])} | {fj(flop['clk'])} | {fj(flop['d'])} | {fj(flop['switching'])} | "
        f"{fj(flop['sum'])} | {fj(flop['transistor'])} |",
        "",
        "The pins are split by holding Q_N (of every counter flop), then D and then Q still, each step taking out "
        "that pin's own internal energy. The CLK pin is what is left. The ngspice toggle has Q loaded by one "
        "CLK pin and no wiring.",
        "",
        "The Liberty figure counts three things twice:",
        "",
        "- The Q and the Q_N arcs each carry the energy of the whole clock-to-output event, as the split shows.",
        f"- The internal tables already hold the output load's CV^2/2. The Q arc grows by "
        f"{result['load_slope']:.3f} pJ per pF of load (100 ps clock, 1 to 23.4 fF) against V^2/2 = "
        f"{CORNER.vdd ** 2 / 2:.3f} pJ per pF, and OpenSTA adds the load again as switching power.",
        "- OpenSTA sums every internal_power group of an input pin, the flop's CLK group without a when "
        "condition at full weight and the conditional groups at the product of the pin duties taken as "
        "independent, so the unconditional group's energy comes on top of the conditional groups' share.",
        "",
        f"Every figure that is checked, the parts' hand figures included, must lie within a factor of "
        f"{TOLERANCE:g} of the transistor-level one. "
        + ("Result: every comparison passes." if passed else "Result: " + outside(ratios)),
        (f"The ngspice run took {result['seconds']:.0f} s on one core." if result["seconds"] is not None
         else "The ngspice figures came from the cache of an earlier run, whose time was not recorded."),
        "",
        "Inputs: " + ", ".join(f"`{path}`" for path in files.values()) + f", Liberty `{LIBERTY}`.",
        "",
        "Command, run from the repository root:",
        "",
        f"    {command}",
    ]
    return "\n".join(lines)


def write_block(path, block):
    path = Path(path)
    text = path.read_text() if path.exists() else "# Control unit\n"
    begins, ends = text.count(MARK_BEGIN), text.count(MARK_END)
    if begins == 0 and ends == 0:
        text = text.rstrip("\n") + f"\n\n{MARK_BEGIN}\n{MARK_END}\n"
    elif begins != 1 or ends != 1 or text.index(MARK_BEGIN) > text.index(MARK_END):
        raise EnergyError(f"{path} needs exactly one {MARK_BEGIN} ... {MARK_END} block")
    start, stop = text.index(MARK_BEGIN), text.index(MARK_END) + len(MARK_END)
    path.write_text(text[:start] + f"{MARK_BEGIN}\n{block}\n{MARK_END}" + text[stop:])


# ENTRY

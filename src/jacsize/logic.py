"""Icarus Verilog runs of the control unit's testbench on its RTL or on the routed gate-level netlist."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BENCH_TOP = "dco_control_tb"
CORNERS = ("tt", "ss", "ff")
OUTERS = ("short", "long")
KEYS = ("t_rt", "mux", "stdc", "demux", "select", "outer_short", "outer_long", "lead", "prime")

PASS_LINE = re.compile(r"^PASS dco_control_tb: (\d+) half periods checked$")
FAIL_LINE = re.compile(r"^FAIL\b")
SLACK_LINE = re.compile(r"^SLACK prime set-up (-?[0-9.]+) ns$")


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class LoopDelays:
    corner: str
    t_rt: float
    mux: float
    stdc: float
    demux: float
    select: float
    outer_short: float
    outer_long: float
    lead: float
    prime: float

    @property
    def ret(self):
        """The inner return, what the mux, the STDC and the demux leave of one pass."""
        return self.t_rt / 2 - self.mux - self.stdc - self.demux

    def outer(self, which):
        if which not in OUTERS:
            raise LogicError(f"outer path '{which}' is not one of {', '.join(OUTERS)}")
        return self.outer_short if which == "short" else self.outer_long


@dataclass
class BenchResult:
    passed: bool
    halves: int
    failures: list = field(default_factory=list)
    output: str = ""
    setup_slack: float | None = None


def kit_verilog():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [root / "sg13g2_stdcell.v", root / "sg13g2_udp.v"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LogicError(f"the kit's cell models are missing: {', '.join(missing)}")
    return files


# TIMED CELL MODELS
# Icarus cannot run the kit's cell models at the delays of an SDF as they stand. It drops every "ifnone"
# path with an edge ("sorry: ifnone with an edge-sensitive path is not supported"), so an arc passes with
# no delay in every state that no "if" names: the B1 to Y arc of sg13g2_a22oi_1 with A1 = A2 = 0, and the
# clock to Q arc of every sg13g2_sdfbbp_1 with SCE = 0. And the models' timescale of 1 ns / 10 ps rounds
# every annotated delay to 10 ps. A timed run therefore takes a copy with each specify path once and without
# its condition, so that the SDF's unconditional IOPATH applies in every state, and with a 1 ps precision.

KIT_TIMESCALE = "`timescale 1ns/10ps"
TIMED_TIMESCALE = "`timescale 1ns/1ps"
SPECIFY = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.S)


def unconditional(block, where):
    """The statements of one specify block, each path once and without its condition, checks as they are."""
    statements = []
    for raw in block.split(";")[:-1]:
        statement = " ".join(raw.split())
        if statement.startswith("ifnone"):
            statement = statement[len("ifnone"):].lstrip()
        elif statement.startswith("if"):
            depth = None
            for index, char in enumerate(statement[2:], 2):
                if char == "(":
                    depth = (depth or 0) + 1
                elif char == ")":
                    depth -= 1
                    if depth == 0:
                        statement = statement[index + 1:].lstrip()
                        break
                elif depth is None and not char.isspace():
                    break
            else:
                raise LogicError(f"{where}: an unclosed condition in a specify block: {raw.strip()!r}")
            if depth is None:
                raise LogicError(f"{where}: a condition without parentheses: {raw.strip()!r}")
        if not (statement.startswith("(") and "=>" in statement or statement.startswith("$")):
            raise LogicError(f"{where}: a specify statement that is neither a path nor a check: {raw.strip()!r}")
        statement += ";"
        if statement not in statements:
            statements.append(statement)
    if block.split(";")[-1].strip():
        raise LogicError(f"{where}: a specify block ends without a semicolon: {block.split(';')[-1].strip()!r}")
    return statements


def timed_text(text, where):
    """A cell model file for timed runs; refuses a file that does not have the kit's form."""
    if KIT_TIMESCALE not in text:
        raise LogicError(f"{where}: no {KIT_TIMESCALE!r}, so the kit's models are not the ones this copy is for")
    text = text.replace(KIT_TIMESCALE, TIMED_TIMESCALE)
    if "`timescale" in text.replace(TIMED_TIMESCALE, ""):
        raise LogicError(f"{where}: a timescale other than {KIT_TIMESCALE!r}")

    def rewrite(found):
        statements = unconditional(found.group(1), where)
        return "specify\n" + "".join(f"\t\t{statement}\n" for statement in statements) + "\tendspecify"

    text = SPECIFY.sub(rewrite, text)
    if re.search(r"\bifnone\b", text) or "endspecify" in SPECIFY.sub("", text):
        raise LogicError(f"{where}: a specify block was not rewritten")
    return text


def timed_models(work):
    """Copies of the kit's cell models for a timed run, written into work and returned as paths."""
    folder = Path(work) / "timed_cells"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for source in kit_verilog():
        target = folder / source.name
        target.write_text("// Written by jacsize.logic.timed_models from the kit's model of the same name: each specify\n"
                          "// path once and without its condition, and a 1 ps precision, for Icarus.\n"
                          + timed_text(source.read_text(), str(source)))
        written.append(target)
    return written


def compile_messages(stderr):
    """iverilog's complaints that leave a model changed: a "sorry" line means a construct it did not build."""
    refused = [line for line in stderr.splitlines() if "sorry:" in line]
    if refused:
        raise LogicError(f"iverilog did not build {len(refused)} constructs, the first: {refused[0]}")


# LOOP DELAYS

def read_loops(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LogicError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise LogicError(f"{path}: {error}") from None

    table = data.get("corner")
    if not isinstance(table, dict):
        raise LogicError(f"{path}: no [corner.NAME] tables")
    loops = {}
    for corner in CORNERS:
        entry = table.get(corner)
        if not isinstance(entry, dict):
            raise LogicError(f"{path}: corner {corner} is missing")
        unknown = sorted(set(entry) - set(KEYS))
        if unknown:
            raise LogicError(f"{path}: corner {corner} has unknown keys {', '.join(unknown)}")
        values = {}
        for key in KEYS:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise LogicError(f"{path}: corner {corner} needs a positive {key} in ns, not {value!r}")
            values[key] = float(value)
        delays = LoopDelays(corner, **values)
        if delays.ret <= 0:
            raise LogicError(f"{path}: corner {corner}: mux, STDC and demux take the whole pass of {delays.t_rt / 2} ns"
                             ", which leaves no inner return")
        if delays.outer_long < delays.outer_short:
            raise LogicError(f"{path}: corner {corner}: the long outer path is shorter than the short one")
        if delays.lead >= delays.outer_short:
            raise LogicError(f"{path}: corner {corner}: LEAD must lie inside the outer path, but its lead of "
                             f"{delays.lead} ns is not under the short outer path")
        loops[corner] = delays
    return loops


# OUTPUT

def judge(output):
    """Passed only on exactly one PASS line and no FAIL line; anything else is a failure."""
    lines = output.splitlines()
    failures = [line for line in lines if FAIL_LINE.match(line)]
    passes = [PASS_LINE.match(line) for line in lines]
    passes = [match for match in passes if match]
    if len(passes) > 1:
        failures.append("the testbench printed more than one PASS line")
    if not passes and not failures:
        failures.append("the testbench printed no verdict")
    halves = int(passes[0].group(1)) if passes else 0
    slacks = [SLACK_LINE.match(line) for line in lines]
    slacks = [float(match.group(1)) for match in slacks if match]
    return BenchResult(passed=not failures and len(passes) == 1, halves=halves, failures=failures, output=output,
                       setup_slack=min(slacks) if slacks else None)


# RUNS

def parameters(delays, outer, *, timed):
    values = {
        "T_MUX": delays.mux,
        "T_STDC": delays.stdc,
        "T_DEMUX": delays.demux,
        "T_RETURN": delays.ret,
        "T_OUTER": delays.outer(outer),
        "T_LEAD": delays.lead,
        "T_SELECT": 0.0 if timed else delays.select,
        "T_PRIME": delays.prime,
        "ORDER": 1 if timed else 0,
    }
    return [f"-P{BENCH_TOP}.{name}={value:.4f}" if isinstance(value, float) else f"-P{BENCH_TOP}.{name}={value}"
            for name, value in values.items()]


def run_bench(design, sources, delays, outer, work, *, sdf=None, quick=False, timeout=600):
    """Compile and run the testbench; sdf marks a timed gate-level run, which also checks the hand-over order."""
    design = Path(design)
    bench = design / "rtl" / f"{BENCH_TOP}.v"
    sources = [Path(source) for source in sources]
    for path in [bench, *sources] + ([Path(sdf)] if sdf else []):
        if not path.is_file():
            raise LogicError(f"{path}: no such file")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    compiled = work / f"{BENCH_TOP}_{delays.corner}_{outer}.vvp"
    command = ["iverilog", "-g2012", "-s", BENCH_TOP, "-o", str(compiled)]
    command += parameters(delays, outer, timed=sdf is not None)
    if quick:
        command.append(f"-P{BENCH_TOP}.QUICK=1")
    if sdf:
        command += ["-gspecify", f'-DSDF="{Path(sdf).resolve()}"']
    command += [str(bench), *map(str, sources), *map(str, timed_models(work))]

    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"iverilog ran past {timeout} s") from None
    errors = [line for line in built.stderr.splitlines() if "warning" not in line]
    if built.returncode != 0:
        raise LogicError("iverilog failed:\n" + "\n".join(errors[-20:]))
    compile_messages(built.stderr)

    try:
        ran = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"the testbench ran past {timeout} s") from None
    (work / f"{compiled.stem}.out").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode}:\n{ran.stderr[-2000:]}")
    # Icarus reports an SDF entry it cannot apply and runs on without it, so such a run judges nothing.
    refused = [line for line in (ran.stdout + ran.stderr).splitlines() if line.startswith("SDF ERROR")]
    if refused:
        raise LogicError(f"Icarus could not apply {len(refused)} SDF entries, the first: {refused[0]}")
    result = judge(ran.stdout)
    if sdf and result.passed and result.setup_slack is None:
        result.passed = False
        result.failures.append("a timed run printed no prime set-up slack")
    return result


TRIPLE = re.compile(r"\(([-0-9.]+):([-0-9.]+):([-0-9.]+)\)")
SLOWED = 3.0


def slowed_sdf(source, target, factor=SLOWED):
    """A copy of an SDF with every cell delay multiplied; a run on it must fail, which shows that the
    annotation reaches the cells."""
    lines = []
    for line in Path(source).read_text().splitlines():
        if "IOPATH" in line:
            line = TRIPLE.sub(lambda found: "(" + ":".join(f"{float(value) * factor:.4f}" for value in found.groups())
                              + ")", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if text.count("IOPATH") == 0:
        raise LogicError(f"{source} holds no IOPATH delay")
    Path(target).write_text(text)
    return Path(target)


RTL_RUNS = (("ss", "short"), ("ss", "long"), ("tt", "short"), ("ff", "short"))
GATE_RUNS = (("tt", "short"), ("tt", "long"), ("ss", "short"), ("ff", "short"))


def rtl_sources(design):
    return [Path(design) / "rtl" / "dco_control.v"]

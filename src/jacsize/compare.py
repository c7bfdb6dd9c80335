"""Predicted cell figures against a schematic run of the design's cell testbench."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import sympy as sp

from jacsize import figures as bench_figures, size

TOLERANCE = 0.35            # a factor of 2 in either direction lies well outside
MISSES = "prediction_misses.toml"
# runs whose misses the list holds: the cell testbench on schematic or extracted cells, its mismatch samples,
# and the ring bench of a design
MISS_KINDS = ("schematic", "extracted", "mismatch", "ring")
BEGIN = "<!-- comparison: begin -->"
END = "<!-- comparison: end -->"
EXTRACTED_BEGIN = "<!-- extracted comparison: begin -->"
EXTRACTED_END = "<!-- extracted comparison: end -->"
SCALES = {"ps": 1e-12, "V": 1.0}


class CompareError(Exception):
    pass


@dataclass
class Line:
    corner: str
    figure: str
    unit: str
    predicted: float
    simulated: float
    listed: str | None

    @property
    def error(self):
        return self.predicted / self.simulated - 1

    @property
    def within(self):
        # Allow a part in 1e9 over the inclusive bound, because the ratio of two figures exactly 35 % apart
        # can round to just above it (135 over 100 gives an error of 0.3500000000000001).
        return math.isfinite(self.error) and abs(self.error) <= TOLERANCE * (1 + 1e-9)


@dataclass
class Outcome:
    lines: list
    commands: dict
    text: str

    @property
    def passed(self):
        return bool(self.lines) and all(line.within or line.listed for line in self.lines)


def read_misses(path, netlists="schematic"):
    """Listed misses of one kind of run: {(figure, corner): reason} from [[miss]] entries."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    unknown = sorted(set(data) - {"miss"})
    if unknown:
        raise CompareError(f"{path}: unknown keys {', '.join(unknown)}")
    misses = {}
    for entry in data.get("miss", []):
        if not isinstance(entry, dict) or set(entry) != {"figure", "corner", "netlists", "reason"} \
                or not all(isinstance(value, str) and value for value in entry.values()):
            raise CompareError(f"{path}: a [[miss]] needs exactly a figure, a corner, netlists and a reason, "
                               f"got {entry}")
        if entry["netlists"] not in MISS_KINDS:
            raise CompareError(f"{path}: netlists must be one of {', '.join(MISS_KINDS)}, got {entry['netlists']!r}")
        if entry["netlists"] == netlists:
            misses[(entry["figure"], entry["corner"])] = entry["reason"]
    return misses


def predict(context, sizes, corner, extracted=False):
    """The model's figures of the cell testbench at one corner, in the units that the bench prints."""
    expressions = context.model.bench(sizes, wired=extracted)
    values = {sp.Symbol(name, real=True): value for name, value in context.units[corner].figures.items()}
    values.update({symbol: value for symbol, value in context.settings[corner].items() if isinstance(symbol, sp.Symbol)})
    out = {}
    for name, expression in expressions.items():
        unit = bench_figures.FIGURES.get(name)
        if unit is None:
            raise CompareError(f"the model predicts {name}, which the cell testbench does not print")
        value = sp.sympify(expression).subs(values)
        if value.free_symbols:
            raise CompareError(f"{name}: the prediction still holds {', '.join(sorted(map(str, value.free_symbols)))}")
        out[name] = float(value) / SCALES[unit]
    return out


def compare(predicted, simulated, corner, misses):
    if not predicted:
        raise CompareError(f"{corner}: the model predicts no figure of the testbench")
    lines = []
    for name, value in predicted.items():
        if name not in simulated:
            raise CompareError(f"{corner}: the run printed no {name}")
        lines.append(Line(corner, name, bench_figures.FIGURES[name], value, simulated[name], misses.get((name, corner))))
    return lines


def table(lines, commands, netlists="schematic"):
    rows = [f"| corner | figure | unit | predicted | {netlists} run | error | within 35 % |",
            "|---|---|---|---|---|---|---|"]
    for line in lines:
        state = "yes" if line.within else ("no, listed miss" if line.listed else "no")
        digits = 3 if line.unit == "V" else 2
        rows.append(f"| {line.corner} | {line.figure} | {line.unit} | {line.predicted:.{digits}f} | "
                    f"{line.simulated:.{digits}f} | {line.error:+.1%} | {state} |")
    rows += ["", f"The {netlists} figures of each corner come from one command, run from the repository root:", ""]
    rows += [f"- {corner}: `{' '.join(command)}`" for corner, command in commands.items()]
    listed = [line for line in lines if line.listed]
    if listed:
        rows += ["", "Listed misses:", ""]
        rows += [f"- {line.figure} at {line.corner}: {line.listed}" for line in listed]
    return "\n".join(rows)


def write_block(path, block, begin=BEGIN, end=END):
    path = Path(path)
    text = path.read_text() if path.exists() else ""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise CompareError(f"{path} needs exactly one {begin} ... {end} block for the table")
    start, stop = text.index(begin), text.index(end) + len(end)
    path.write_text(text[:start] + f"{begin}\n{block}\n{end}" + text[stop:])


def run(context, corners, report=None, command=bench_figures.COMMAND, config=None, extracted=False):
    """Predicted against simulated figures of the cell testbench at each corner.

    The schematic run holds the equations to the devices alone. The extracted run, against predictions
    with the wiring of each cell pin, holds the wiring estimate to the layouts.
    """
    design = Path(context.design)
    misses = read_misses(design / MISSES, "extracted" if extracted else "schematic")
    sizes, _ = size.read_sizes(context, design / "sizes.toml")
    config = config or context.model.BENCH_CONFIG
    lines, commands = [], {}
    for corner in corners:
        if corner not in context.spec.corners:
            raise CompareError(f"corner {corner} is not one of the limits' {', '.join(context.spec.corners)}")
        try:
            measured = bench_figures.run_corner(corner, context.spec.corners[corner].vdd, command=command,
                                                config=config, schematic=not extracted)
        except bench_figures.FigureError as error:
            raise CompareError(str(error)) from error
        commands[corner] = measured.command
        lines += compare(predict(context, sizes, corner, extracted), measured.figures, corner, misses)
    text = table(lines, commands, "extracted" if extracted else "schematic")
    outcome = Outcome(lines, commands, text)
    if report:
        if extracted:
            write_block(report, text, EXTRACTED_BEGIN, EXTRACTED_END)
        else:
            write_block(report, text)
    return outcome


# MISMATCH

@dataclass
class Spread:
    figure: str
    unit: str
    predicted: float        # standard deviation, in the unit that the bench prints
    measured: float
    least: float
    greatest: float
    listed: str | None

    @property
    def error(self):
        return self.predicted / self.measured - 1 if self.measured > 0 else math.inf

    @property
    def within(self):
        return math.isfinite(self.error) and abs(self.error) <= TOLERANCE * (1 + 1e-9)


def predict_spread(context, sizes, corner):
    """The model's standard deviation of every figure of the cell testbench over mismatch samples of the
    extracted cells, in the units that the bench prints."""
    expressions = context.model.bench_spread(sizes, wired=True)
    names = list(expressions)
    values = {sp.Symbol(name, real=True): value for name, value in context.units[corner].figures.items()}
    values.update({symbol: value for symbol, value in context.settings[corner].items() if isinstance(symbol, sp.Symbol)})
    free = set()
    for name in names:
        free |= sp.sympify(expressions[name]).free_symbols
    unknown = sorted(str(symbol) for symbol in free if symbol not in values)
    if unknown:
        raise CompareError(f"the spread still holds {', '.join(unknown)}")
    ordered = sorted(free, key=str)
    function = sp.lambdify(ordered, [expressions[name] for name in names], modules="math", cse=True)
    out = {}
    for name, value in zip(names, function(*(values[symbol] for symbol in ordered))):
        unit = bench_figures.FIGURES.get(name)
        if unit is None:
            raise CompareError(f"the model predicts the spread of {name}, which the cell testbench does not print")
        value = float(value)
        if not (math.isfinite(value) and value >= 0):
            raise CompareError(f"the predicted spread of {name} is {value}")
        out[name] = value / SCALES[unit]
    return out


def compare_spreads(predicted, measured, corner, misses):
    if not predicted:
        raise CompareError(f"{corner}: the model predicts no spread of the testbench")
    lines = []
    for name, value in predicted.items():
        if name not in measured:
            raise CompareError(f"{corner}: the mismatch run printed no {name}")
        least, greatest, sigma = measured[name]
        lines.append(Spread(name, bench_figures.FIGURES[name], value, sigma, least, greatest, misses.get((name, corner))))
    return lines


def spread_table(lines, corner, command, netlists, sizes, where):
    rows = [f"| figure | unit | predicted standard deviation | measured | least | greatest | error | within 35 % |",
            "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        state = "yes" if line.within else ("no, listed miss" if line.listed else "no")
        digits = 4 if line.unit == "V" else 2
        rows.append(f"| {line.figure} | {line.unit} | {line.predicted:.{digits}f} | {line.measured:.{digits}f} | "
                    f"{line.least:.{digits}f} | {line.greatest:.{digits}f} | {line.error:+.1%} | {state} |")
    rows += ["", f"Measured at {corner} by `{' '.join(command)}`, run {where}, on {netlists.lower()} of the cells "
                 f"drawn from `{sizes}`. Predicted by `jacsize compare` from the same sizes."]
    listed = [line for line in lines if line.listed]
    if listed:
        rows += ["", "Listed misses:", ""]
        rows += [f"- {line.figure} at {corner}: {line.listed}" for line in listed]
    return "\n".join(rows)


def run_spreads(context, corner, samples, sizes_path, report=None, label="committed", root=None, config=None):
    """Predicted against measured standard deviations of the cell testbench over mismatch samples at one corner.

    root is the folder whose build the run simulates, the repository itself unless given; its cells must be
    drawn from sizes_path.
    """
    design = Path(context.design)
    if corner not in context.spec.corners:
        raise CompareError(f"corner {corner} is not one of the limits' {', '.join(context.spec.corners)}")
    misses = read_misses(design / MISSES, "mismatch")
    sizes, _ = size.read_sizes(context, sizes_path)
    predicted = predict_spread(context, sizes, corner)
    try:
        command, netlists, measured = bench_figures.run_samples(corner, samples, config=config or context.model.BENCH_CONFIG,
                                                                cwd=root)
    except bench_figures.FigureError as error:
        raise CompareError(str(error)) from error
    lines = compare_spreads(predicted, measured, corner, misses)
    where = "from the repository root" if root is None else f"in a copy of the repository at {root}"
    text = spread_table(lines, corner, command, netlists, sizes_path, where)
    outcome = Outcome(lines, {corner: command}, text)
    if report:
        write_block(report, text, f"<!-- mismatch {label}: begin -->", f"<!-- mismatch {label}: end -->")
    return outcome

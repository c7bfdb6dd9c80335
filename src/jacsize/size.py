"""Device sizes from the specification: the search under the rows, the cascade rule and the design window."""

import importlib.util
import inspect
import itertools
import math
import multiprocessing
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import sympy as sp
from scipy.optimize import minimize

from jacsize import liberty, spec as specification, units as kit_units
from jacsize.layout import LayoutError, read_sizes as read_cell

GRID = 0.005        # um, the layout grid that every size is rounded to
UNIT_SCALES = {"ps": 1e-12, "ns": 1e-9, "MHz": 1e6, "uW": 1e-6, "": 1.0}
SEED = 1
STARTS = 8          # random starts for each finalist
SCREENING_STARTS = 2   # random starts for every combination, besides the centre of the box
FINALISTS = 8       # combinations of choices that are searched again after screening
SCREEN_TOLERANCE = 0.005   # a hard shortfall at screening that the finalists' longer search can still close
ITERATIONS = 300
# The search's continuous steps take their last bits from the host's floating-point kernels (numpy's vector
# loops and the BLAS under SLSQP), so on another host it can end on neighbouring grid points. A committed sizes
# file then stands for the search where it is what an evaluation of its sizes gives and the search's score lies
# within SCORE_TOLERANCE of the file's in both parts (a margin is a fraction of its limit).
SCORE_TOLERANCE = 0.001


class SizeError(Exception):
    pass


# CONSTRAINTS

class Constraint:
    """A figure held at or above min, or at or below max, at the corners named (all when None).

    The search meets every hard constraint first and then makes the smallest margin of the others as
    large as it can.
    """

    def __init__(self, name, figure, corners=None, min=None, max=None, unit="", row=None, hard=False):
        if (min is None) == (max is None):
            raise ValueError(f"constraint {name} needs exactly one of min and max")
        bound = min if min is not None else max
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound == 0:
            raise ValueError(f"constraint {name}: the bound {bound!r} is not a finite number other than zero, "
                             "so no margin can be taken against it")
        self.name, self.figure, self.corners = name, figure, corners
        self.min, self.max, self.unit, self.row, self.hard = min, max, unit, row, hard

    def bound(self):
        return self.min if self.min is not None else self.max

    def margin(self, value):
        """Distance from the bound as a fraction of it, positive when met."""
        if self.min is not None:
            return (value - self.min) / abs(self.min)
        return (self.max - value) / abs(self.max)


# DESIGN

def load_model(design, form=None):
    """The design's model, or one of the forms that it offers besides its committed one (FORMS)."""
    path = Path(design) / "model.py"
    if not path.is_file():
        raise SizeError(f"{path}: no such model")
    loader = importlib.util.spec_from_file_location(f"jacsize_model_{Path(design).name}", path)
    module = importlib.util.module_from_spec(loader)
    try:
        loader.loader.exec_module(module)
    except Exception as error:
        raise SizeError(f"{path}: {type(error).__name__}: {error}") from error
    if form is not None:
        forms = getattr(module, "FORMS", {})
        if form not in forms:
            known = ", ".join(forms) or "none"
            raise SizeError(f"{path}: the model has no form {form!r} (forms: {known})")
        module = forms[form]
    for name in ("VARIABLES", "CHOICES", "NUMERIC_CHOICES", "FIGURE_CHOICES", "SETTINGS", "allowed", "sizes_of", "values_of", "figures", "settings",
                 "constraints", "window", "window_lines", "REPORT", "CELLS", "SIZE_CHOICES"):
        if not hasattr(module, name):
            raise SizeError(f"{path}: the model defines no {name}")
    return module


@dataclass
class Context:
    design: Path
    spec: object
    model: object
    units: dict                 # corner: jacsize.units.Units
    settings: dict              # corner: {symbol: value}
    constraints: list
    compiled: dict = field(default_factory=dict)    # structural choices: Compiled


def prepare(design, root=Path("."), build=Path("build"), kit_root=None, form=None):
    """Read the specification, measure or recall the unit figures, and read the Liberty per corner."""
    design = Path(design)
    try:
        spec = specification.load(design, root=root)
    except specification.SpecError as error:
        raise SizeError(str(error)) from error
    model = load_model(root / design, form)
    try:
        measured = kit_units.load(spec.corners, build=root / build)
        coefficients = kit_units.pelgrom(spec.corners, build=root / build)
    except kit_units.UnitsError as error:
        raise SizeError(f"unit figures: {error}") from error
    # the Pelgrom coefficients, measured once, stand beside every corner's unit figures
    measured = {name: kit_units.Units(found.corner, found.vdd, {**found.figures, **coefficients.figures})
                for name, found in measured.items()}
    decks = {}
    for deck, (path, names) in getattr(model, "DECKS", {}).items():
        try:
            decks[deck] = kit_units.run_deck(root / design / path, spec.corners, build=root / build, names=names)
        except kit_units.UnitsError as error:
            raise SizeError(f"deck {deck}: {error}") from error
    # a model whose settings take the unit figures gets those of every corner
    every = {"units": measured} if "units" in inspect.signature(model.settings).parameters else {}
    values = {}
    for name, corner in spec.corners.items():
        try:
            library = liberty.Library(liberty.library_file(corner.process, corner.vdd, corner.temp, kit_root))
            values[name] = model.settings(spec, name, library, {deck: found[name] for deck, found in decks.items()},
                                          **every)
        except (liberty.LibertyError, specification.SpecError) as error:
            raise SizeError(f"{name}: {error}") from error
    try:
        rules = model.constraints(spec)
    except (ValueError, specification.SpecError) as error:
        raise SizeError(f"{root / design / 'model.py'}: {error}") from error
    for rule in rules:
        for corner in rule.corners or ():
            if corner not in spec.corners:
                raise SizeError(f"constraint {rule.name} names corner {corner}, which the limits do not list")
    return Context(design, spec, model, measured, values, rules)


# EVALUATION

class Compiled:
    """Every figure for one set of structural choices, with the numeric choices left as arguments."""

    def __init__(self, context, structure):
        model = context.model
        self.context = context
        self.names = list(model.VARIABLES)
        self.numeric = [name for name in model.CHOICES if name in model.NUMERIC_CHOICES]
        symbols = {name: sp.Symbol(name, positive=True) for name in self.names + self.numeric}
        choices = dict(structure, **{name: symbols[name] for name in self.numeric})
        sizes = model.sizes_of({name: symbols[name] for name in self.names}, choices)
        expressions = model.figures(sizes, **{k: v for k, v in choices.items() if k in model.FIGURE_CHOICES})
        self.figure_names = sorted(expressions)
        free = set()
        for name in self.figure_names:
            free |= sp.sympify(expressions[name]).free_symbols
        settings = list(model.SETTINGS)
        known = set(symbols.values()) | set(settings)
        unit_symbols = sorted((s for s in free if s not in known), key=lambda s: s.name)
        self.unit_names = [s.name for s in unit_symbols]
        self.arguments = [symbols[name] for name in self.names + self.numeric] + unit_symbols + settings
        self.expressions = expressions
        self._function = None
        # the search reads only the figures that its constraints hold, so those are compiled on their own
        self.constrained_names = sorted({rule.figure for rule in context.constraints})
        unknown = [name for name in self.constrained_names if name not in expressions]
        if unknown:
            raise SizeError(f"a constraint holds {', '.join(unknown)}, which the model does not give")
        self.constrained = sp.lambdify(self.arguments, [expressions[name] for name in self.constrained_names],
                                       modules="math", cse=True)
        self.tails = {}
        for corner, measured in context.units.items():
            try:
                tail = [measured.figures[name] for name in self.unit_names]
            except KeyError as error:
                raise SizeError(f"{corner}: the model uses unit figure {error.args[0]}, which was not measured")
            self.tails[corner] = tail + [context.settings[corner][symbol] for symbol in settings]

    @property
    def function(self):
        if self._function is None:
            self._function = sp.lambdify(self.arguments, [self.expressions[name] for name in self.figure_names],
                                         modules="math", cse=True)
        return self._function


class Evaluator:
    """Every figure of one choice of the discrete options."""

    def __init__(self, context, choices):
        model = context.model
        self.context, self.choices = context, dict(choices)
        structure = tuple((k, v) for k, v in self.choices.items() if k not in model.NUMERIC_CHOICES)
        if structure not in context.compiled:
            context.compiled[structure] = Compiled(context, dict(structure))
        self.compiled = context.compiled[structure]
        self.names = self.compiled.names
        self.numeric = [self.choices[name] for name in self.compiled.numeric]
        self.figure_names = self.compiled.figure_names
        self.bounds = [(model.VARIABLES[name][3], model.VARIABLES[name][4]) for name in self.names]

    def figures(self, values):
        head = [values[name] for name in self.names] + self.numeric
        out = {}
        for corner, tail in self.compiled.tails.items():
            try:
                numbers = self.compiled.function(*head, *tail)
            except (ValueError, ZeroDivisionError, OverflowError):
                numbers = [math.nan] * len(self.figure_names)
            out[corner] = dict(zip(self.figure_names, (float(n) for n in numbers)))
        return out

    def constrained(self, values):
        """The figures that the constraints hold, at every corner."""
        head = [values[name] for name in self.names] + self.numeric
        names = self.compiled.constrained_names
        out = {}
        for corner, tail in self.compiled.tails.items():
            try:
                numbers = self.compiled.constrained(*head, *tail)
            except (ValueError, ZeroDivisionError, OverflowError):
                numbers = [math.nan] * len(names)
            out[corner] = dict(zip(names, (float(n) for n in numbers)))
        return out

    def margins(self, values):
        """(constraint, corner, value, margin) for every constraint at every corner it holds at."""
        figures = self.constrained(values)
        out = []
        for rule in self.context.constraints:
            for corner in rule.corners or self.context.spec.corners:
                value = figures[corner][rule.figure]
                margin = rule.margin(value) if math.isfinite(value) else -math.inf
                out.append((rule, corner, value, margin))
        return out


def worst(margins):
    """The smallest margin, the first one in the list where several are equal."""
    return min(margins, key=lambda item: item[3])


def score(margins):
    """Hard constraints first: how far the worst hard one is short (zero once all are met), then the
    smallest margin of the others. Larger is better, compared as a pair."""
    hard = [item[3] for item in margins if item[0].hard]
    soft = [item[3] for item in margins if not item[0].hard]
    shortfall = min(0.0, min(hard)) if hard else 0.0
    return shortfall, min(soft) if soft else (min(hard) if hard else 0.0)


# SEARCH

@dataclass
class Result:
    choices: dict
    values: dict
    sizes: dict
    figures: dict
    margins: list
    worst: tuple
    score: tuple = (0.0, 0.0)
    window: dict = field(default_factory=dict)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def solve(evaluator, start):
    """SLSQP from one start: the hard margins held at zero or above, the smallest soft margin maximised."""
    low = np.array([b[0] for b in evaluator.bounds])
    span = np.array([b[1] - b[0] for b in evaluator.bounds])
    hard = np.array([rule.hard for rule, _, _, _ in evaluator.margins(dict(zip(evaluator.names, low)))])

    def values_at(z):
        return dict(zip(evaluator.names, low + span * np.clip(z[:-1], 0.0, 1.0)))

    # SLSQP asks for both constraint groups at the same point, so the last point's margins are kept
    last = {}

    def margins_at(z):
        key = z.tobytes()
        if key not in last:
            margins = np.array([m for _, _, _, m in evaluator.margins(values_at(z))])
            margins[~np.isfinite(margins)] = -10.0
            last.clear()
            last[key] = margins
        return last[key]

    # a model may ask for a cushion on the hard margins, so that rounding to the grid keeps them met
    cushion = getattr(evaluator.context.model, "SEARCH", {}).get("hard_cushion", 0.0)
    constraints = [{"type": "ineq", "fun": lambda z: margins_at(z)[~hard] - z[-1]}]
    if hard.any():
        constraints.append({"type": "ineq", "fun": lambda z: margins_at(z)[hard] - cushion})
    z0 = np.append((np.asarray(start) - low) / span, -1.0)
    result = minimize(lambda z: -z[-1], z0, method="SLSQP", bounds=[(0.0, 1.0)] * len(low) + [(-10.0, 10.0)],
                      constraints=constraints, options={"maxiter": ITERATIONS, "ftol": 1e-10})
    return values_at(result.x)


def polish(evaluator, values):
    """Grid steps, one variable at a time, while the score grows."""
    bounds = dict(zip(evaluator.names, evaluator.bounds))
    best = score(evaluator.margins(values))
    improved = True
    while improved:
        improved = False
        for name in evaluator.names:
            for move in (GRID, -GRID):
                trial = dict(values, **{name: snap(values[name] + move)})
                if not bounds[name][0] - 1e-9 <= trial[name] <= bounds[name][1] + 1e-9:
                    continue
                found = score(evaluator.margins(trial))
                if found > (best[0], best[1] + 1e-9):
                    values, best, improved = trial, found, True
    return values, best


def attempt(evaluator, point):
    found = solve(evaluator, point)
    return polish(evaluator, {name: snap(value) for name, value in found.items()})


def start_points(model, number, seed, starts):
    """The starts of one combination: the centre of the box first, then random ones.

    Each combination draws from its own generator, seeded by the search seed and its number, so the result
    does not depend on the order in which the combinations or their starts are run.
    """
    random = np.random.default_rng([seed, number])
    low = np.array([model.VARIABLES[name][3] for name in model.VARIABLES])
    high = np.array([model.VARIABLES[name][4] for name in model.VARIABLES])
    return [(low + high) / 2] + [low + (high - low) * random.random(len(low)) for _ in range(starts)]


_shared = {}


def _attempts(context, task):
    """Each start of a task, as (number, start index, values, score)."""
    out = []
    for number, choices, index, point in task:
        values, found = attempt(Evaluator(context, choices), point)
        out.append((number, index, values, found))
    return out


def _attempts_shared(task):
    return _attempts(_shared["context"], task)


def structure_of(model, choices):
    return tuple((key, value) for key, value in choices.items() if key not in model.NUMERIC_CHOICES)


def search(context, seed=SEED, starts=None, finalists=None, progress=None, workers=None):
    """The sizes whose smallest margin over every constraint and corner is largest.

    Every allowed combination of choices is screened from the centre of the box and SCREENING_STARTS random
    starts, and the best few are searched again from more starts. Each result is rounded to the grid and polished
    there. Starts run in parallel worker processes.
    """
    model = context.model
    # a model may narrow the search's effort where every start costs more
    effort = getattr(model, "SEARCH", {})
    screening = effort.get("screening_starts", SCREENING_STARTS)
    starts = effort.get("starts", STARTS) if starts is None else starts
    finalists = effort.get("finalists", FINALISTS) if finalists is None else finalists
    combinations = [dict(zip(model.CHOICES, combination)) for combination in itertools.product(*model.CHOICES.values())
                    if model.allowed(dict(zip(model.CHOICES, combination)))]
    workers = workers or os.cpu_count() or 1

    def run(jobs, label):
        # The combinations of one structure share its compiled figures, which take seconds to build, so a task
        # holds starts of one structure only, about two tasks' worth for every worker. Results come back in the
        # order of the jobs.
        groups = {}
        for number, choices, job_seed, count in jobs:
            for index, point in enumerate(start_points(model, number, job_seed, count)):
                groups.setdefault(structure_of(model, choices), []).append((number, choices, index, point))
        size = max(1, math.ceil(sum(map(len, groups.values())) / (2 * workers)))
        tasks = [group[first:first + size] for group in groups.values() for first in range(0, len(group), size)]
        tasks.sort(key=len, reverse=True)
        if workers == 1:
            done = [_attempts(context, task) for task in tasks]
        else:
            _shared["context"] = context
            with multiprocessing.get_context("fork").Pool(min(workers, len(tasks))) as pool:
                done = pool.map(_attempts_shared, tasks, chunksize=1)
        tried = {}
        for number, index, values, found in (entry for task in done for entry in task):
            tried.setdefault(number, {})[index] = (values, found)
        # each combination keeps its best start, the first of equal ones
        results = []
        for number, choices, _, _ in jobs:
            ordered = [tried[number][index] for index in sorted(tried[number])]
            values, found = max(ordered, key=lambda item: item[1])
            results.append((found, number, choices, values))
        if progress:
            for found, number, choices, _ in results:
                progress(f"{label} {number} of {len(combinations)}: {choices}, hard {found[0]:+.4f}, "
                         f"others {found[1]:+.4f}")
        return results

    screened = run([(number, choices, seed, screening) for number, choices in enumerate(combinations, 1)], "screened")
    screened.sort(key=screen_rank)
    refined = run([(number, choices, seed + 1, starts) for _, number, choices, _ in screened[:finalists]], "refined")
    best = min(screened[:1] + refined, key=lambda item: (-item[0][0], -item[0][1], item[1]))
    return finish(context, best[2], best[3])


def screen_rank(item):
    """The order of the screened combinations, best first. Screening runs few starts, so a hard shortfall of at
    most SCREEN_TOLERANCE ranks as met, and such a combination is ordered by its other margins: otherwise a
    combination that one start left a hair short drops behind every met one however poor its other margins."""
    (hard, others), number = item[0], item[1]
    return (-hard if hard < -SCREEN_TOLERANCE else 0.0, -others, number)


def finish(context, choices, values):
    evaluator = Evaluator(context, choices)
    figures = evaluator.figures(values)
    margins = evaluator.margins(values)
    sizes = context.model.sizes_of(values, choices)
    result = Result(choices, values, sizes, figures, margins, worst(margins), score(margins))
    result.window = context.model.window(figures, context.spec)
    return result


def evaluate(context, sizes, choices):
    """The figures and margins of given sizes, as the search would report them."""
    try:
        values, held = context.model.values_of(sizes)
    except ValueError as error:
        raise SizeError(str(error)) from error
    return finish(context, {**choices, **held}, values)


# REPORT

def binding(result, tolerance=0.005):
    """The constraints that bind, smallest margin first: the hard ones that are short if any are, else every
    constraint within tolerance of the smallest soft margin."""
    hard = [item for item in result.margins if item[0].hard]
    short = [item for item in hard if item[3] < 0]
    if short:
        return sorted(short, key=lambda item: item[3])
    soft = [item for item in result.margins if not item[0].hard] or hard
    least = min(item[3] for item in soft)
    return sorted((item for item in soft if item[3] <= least + tolerance), key=lambda item: item[3])


def describe(item):
    rule, corner, value, margin = item
    scale = UNIT_SCALES.get(rule.unit, 1.0)
    sense = "at least" if rule.min is not None else "at most"
    unit = f" {rule.unit}" if rule.unit else ""
    state = "short" if margin < 0 else "to spare"
    return (f"{rule.name} at {corner}: {value / scale:.4g}{unit}, needs {sense} {rule.bound() / scale:.4g}{unit}"
            f" ({abs(margin):.1%} {state})")


def table(context, result):
    corners = list(context.spec.corners)
    choices = ", ".join(f"{name} {value}" for name, value in result.choices.items())
    lines = [f"Predicted figures ({choices})", "",
             "| figure | unit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for name, label, unit, scale in context.model.REPORT:
        cells = [f"{result.figures[corner][name] / scale:.4g}" for corner in corners]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")

    lines += [""] + context.model.window_lines(result.window)

    lines += ["", "Constraints, smallest margin first:"]
    for item in sorted(result.margins, key=lambda item: item[3]):
        lines.append(f"- {describe(item)}")
    return "\n".join(lines)


# SIZES FILE

HEADER = """\
# Device sizes of the {name} cells in um, keyed by cell and by the device name in its schematic, with the
# choices and the predicted figures that go with them. Generated by `jacsize size {design}` from the
# design's model.py and spec.toml and the locked limits; change those and run it again rather than
# editing this file. The layout generators and jacsize.emit read the cell tables.
"""


def number(value):
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def sizes_text(context, result):
    model = context.model
    lines = [HEADER.format(name=context.design.name.upper(), design=context.design.as_posix())]
    if result.worst[3] < 0:
        lines.append("# These sizes meet every hard constraint of the search but not every other one. The")
        lines.append("# constraints that bind are listed under [margin] with their shortfall.")
        lines.append("")
    notes = getattr(model, "CELL_NOTES", {})
    for cell in model.CELLS:
        if cell in notes:
            lines.append(f"# {notes[cell]}")
        lines.append(f"[{cell}]")
        for device in sorted(result.sizes[cell], key=lambda name: (name[1] != "P", name)):
            w, l = result.sizes[cell][device]
            lines.append(f"{device} = {{ w = {number(w)}, l = {number(l)} }}")
        lines.append("")
    lines.append("[choices]")
    for name, value in result.choices.items():
        lines.append(f"{name} = {value}")
    lines.append("")
    for corner in context.spec.corners:
        lines.append(f"[prediction.{corner}]")
        for name, label, unit, scale in model.REPORT:
            key = f"{name}_{unit}" if unit else name
            lines.append(f"{key} = {result.figures[corner][name] / scale:.5g}")
        lines.append("")
    lines += ["[margin]", f"worst = {result.worst[3]:.4f}"]
    lines.append("binding = [")
    lines += [f'    "{describe(item)}",' for item in binding(result)]
    lines += ["]", ""]
    return "\n".join(lines)


def score_gap(found, kept):
    """The larger of the two gaps between the parts of two scores."""
    return max(abs(first - second) for first, second in zip(found, kept))


def stands_for_search(context, path, result, tolerance=None):
    """Whether the sizes file at path stands for a search's result that differs from it in text: the file must be
    what an evaluation of its sizes gives, and both parts of the search's score must lie within tolerance
    (SCORE_TOLERANCE unless given) of the file's. Returns that and the reason. A file that cannot be read raises
    SizeError (read_sizes)."""
    tolerance = SCORE_TOLERANCE if tolerance is None else tolerance
    held = evaluate(context, *read_sizes(context, path))
    if sizes_text(context, held) != Path(path).read_text():
        return False, "the file is not what an evaluation of its sizes gives"
    gap = score_gap(result.score, held.score)
    scores = (f"the search's score is ({result.score[0]:+.5f}, {result.score[1]:+.5f}) and the file's "
              f"({held.score[0]:+.5f}, {held.score[1]:+.5f})")
    if gap > tolerance:
        return False, f"{scores}, {gap:.5f} apart, more than {tolerance}"
    return True, f"{scores}, {gap:.5f} apart, within {tolerance}"


def read_sizes(context, path):
    """The cell tables and choices of a sizes file, as the search would have written them."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"cannot read {path}: {error}") from error
    try:
        sizes = {cell: read_cell(path, cell) for cell in context.model.CELLS}
    except LayoutError as error:
        raise SizeError(str(error)) from error
    choices = data.get("choices")
    if not isinstance(choices, dict):
        raise SizeError(f"{path}: no [choices] table")
    model = context.model
    for name in model.CHOICES:
        if name not in choices:
            raise SizeError(f"{path}: [choices] gives no {name}")
        if choices[name] not in model.CHOICES[name]:
            raise SizeError(f"{path}: [choices] {name} = {choices[name]} is not one of {model.CHOICES[name]}")
    unknown = sorted(set(choices) - set(model.CHOICES))
    if unknown:
        raise SizeError(f"{path}: [choices] has unknown {', '.join(unknown)}")
    try:
        _, held = model.values_of(sizes)
    except ValueError as error:
        raise SizeError(f"{path}: {error}") from error
    for name, value in held.items():
        if choices[name] != value:
            raise SizeError(f"{path}: [choices] {name} = {choices[name]}, but the cell tables give {value}")
    return sizes, {name: choices[name] for name in model.CHOICES}
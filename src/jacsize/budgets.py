"""The control unit's timing budgets and the loop delays of its testbench, from the prediction of the sizes."""

import re
from pathlib import Path

from jacsize import size

TIMING = Path("control") / "timing.toml"
LOOPS = Path("control") / "loops.toml"


class BudgetError(Exception):
    pass


def rewrite(text, values, path):
    """The text with the value of every (table, key) of values put in its line. Each must stand exactly once."""
    found = {place: 0 for place in values}
    table = None
    lines = []
    for line in text.splitlines():
        header = re.fullmatch(r"\s*\[([^\]]+)\]\s*(#.*)?", line)
        if header:
            table = header.group(1).strip()
        entry = re.fullmatch(r"(\s*)([A-Za-z_][A-Za-z0-9_]*)(\s*=\s*)(.*?)(\s*#.*)?", line)
        if entry and not header and (table, entry.group(2)) in values:
            place = (table, entry.group(2))
            found[place] += 1
            line = f"{entry.group(1)}{entry.group(2)}{entry.group(3)}{values[place]}{entry.group(5) or ''}"
        lines.append(line)
    wrong = [f"[{table}] {key} ({count} times)" for (table, key), count in found.items() if count != 1]
    if wrong:
        raise BudgetError(f"{path}: each budget must stand once, but {', '.join(wrong)}")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def corner_table(values, corners, digits):
    return "{ " + ", ".join(f"{corner} = {values[corner]:.{digits}f}" for corner in corners) + " }"


def texts(context, design):
    """The new texts of timing.toml and loops.toml for the committed sizes."""
    sizes, choices = size.read_sizes(context, Path(design) / "sizes.toml")
    result = size.evaluate(context, sizes, choices)
    corners = list(context.spec.corners)
    found = {corner: context.model.budgets(result.figures[corner]) for corner in corners}
    names = list(found[corners[0]])
    timing_values = {}
    for table, key in context.model.TIMING_BUDGETS:
        picoseconds = {corner: found[corner][f"{table}.{key}"] * 1e12 for corner in corners}
        timing_values[(table, key)] = corner_table(picoseconds, corners, 1)
    loops_values = {}
    for corner in corners:
        for key, name in context.model.LOOP_DELAYS.items():
            loops_values[(f"corner.{corner}", key)] = f"{found[corner][name] * 1e9:.4f}"
    unknown = sorted({name for _, name in context.model.LOOP_DELAYS.items()} - set(names))
    if unknown:
        raise BudgetError(f"the model's budgets give no {', '.join(unknown)}")
    out = {}
    for relative, values in ((TIMING, timing_values), (LOOPS, loops_values)):
        path = Path(design) / relative
        try:
            text = path.read_text()
        except OSError as error:
            raise BudgetError(f"cannot read {path}: {error}") from None
        out[path] = (text, rewrite(text, values, path))
    return out


def run(context, design, check=False):
    """Write the budgets, or with check fail where a file differs from them. Returns the paths that differ."""
    differ = []
    for path, (old, new) in texts(context, design).items():
        if old != new:
            differ.append(path)
            if not check:
                path.write_text(new)
    if check and differ:
        raise BudgetError(f"{', '.join(map(str, differ))} differ from the budgets of the committed sizes; run "
                          f"jacsize budgets {design}")
    return differ

"""Step, range and cover of cascaded tuning stages, from their code-to-period lists."""

import sympy as sp

COVER = 1.2     # each stage's range over the step of the stage before it


class CascadeError(Exception):
    pass


def _numeric(values):
    return all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)


def step(periods):
    """The largest period change between adjacent codes."""
    periods = list(periods)
    if len(periods) < 2:
        raise CascadeError("a stage needs at least two codes to have a step")
    changes = [later - earlier for earlier, later in zip(periods, periods[1:])]
    return max(changes) if _numeric(changes) else sp.Max(*changes)


def span(periods):
    """The period at the slowest code less the period at the fastest code."""
    periods = list(periods)
    if len(periods) < 2:
        raise CascadeError("a stage needs at least two codes to have a range")
    return periods[-1] - periods[0]


def covers(stages):
    """Range of each stage over the step of the stage before it, for stages ordered coarse to fine."""
    stages = list(stages)
    if len(stages) < 2:
        raise CascadeError("a cascade needs at least two stages")
    out = {}
    for (before, coarse), (name, fine) in zip(stages, stages[1:]):
        out[name] = span(fine) / step(coarse)
    return out


def check(values, bound=COVER):
    """The covers that fall short of the rule, as (stage, cover) pairs; a cover that is not a number fails."""
    failing = []
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            failing.append((name, value))
            continue
        if not number >= bound:
            failing.append((name, number))
    return failing

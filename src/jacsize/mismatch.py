"""Covers of a cascade over mismatch samples: the largest of a stage's cell steps, and the worst of many samples."""

import math
from functools import lru_cache

from scipy import integrate, stats

SAMPLES = 40        # mismatch samples in which every cover must hold


class MismatchError(Exception):
    pass


def _count(n, what):
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise MismatchError(f"{what} must be a whole number of at least 1, got {n!r}")
    return n


@lru_cache(maxsize=None)
def order_statistic(n):
    """Mean and standard deviation of the largest of n independent standard normal draws."""
    _count(n, "the number of draws")
    if n == 1:
        return 0.0, 1.0

    def density(x):
        return n * stats.norm.pdf(x) * stats.norm.cdf(x) ** (n - 1)

    mean = integrate.quad(lambda x: x * density(x), -12, 12, limit=200)[0]
    second = integrate.quad(lambda x: x * x * density(x), -12, 12, limit=200)[0]
    return mean, math.sqrt(second - mean ** 2)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MismatchError(f"{what} is not a finite number: {value!r}")
    return float(value)


def largest(cells):
    """Mean and standard deviation of the largest of independent normal cell steps, each (mean, sd).

    Equal cells take the order statistic. Unequal ones are integrated over the product of their
    distributions, so their order does not matter.
    """
    cells = list(cells)
    if not cells:
        raise MismatchError("a stage needs at least one cell")
    for number, (mean, sd) in enumerate(cells, 1):
        if _number(sd, f"cell {number}'s standard deviation") < 0:
            raise MismatchError(f"cell {number}'s standard deviation is negative: {sd}")
        _number(mean, f"cell {number}'s mean")
    if all(cell == cells[0] for cell in cells):
        mean, sd = cells[0]
        factor, spread = order_statistic(len(cells))
        return mean + factor * sd, spread * sd

    def cdf(x):
        product = 1.0
        for mean, sd in cells:
            product *= stats.norm.cdf((x - mean) / sd) if sd > 0 else float(x >= mean)
        return product

    low = min(mean - 10 * sd for mean, sd in cells)
    high = max(mean + 10 * sd for mean, sd in cells)
    points = sorted({mean for mean, _ in cells})
    # E[X] = high - integral of F, E[X^2] = high^2 - integral of 2 x F, for X within [low, high]
    first = integrate.quad(cdf, low, high, points=points, limit=400)[0]
    second = integrate.quad(lambda x: 2 * x * cdf(x), low, high, points=points, limit=400)[0]
    mean = high - first
    variance = high ** 2 - second - mean ** 2
    return mean, math.sqrt(max(variance, 0.0))


def sample_cover(span, span_sd, step, step_sd, cells):
    """Mean and standard deviation of a stage's cover in one sample: its range over the largest of the cell
    steps of the stage before, with cells equal cells there. Numbers or sympy expressions alike."""
    _count(cells, "the number of cells")
    factor, spread = order_statistic(cells)
    step_mean = step + factor * step_sd
    cover = span / step_mean
    return cover, cover * ((span_sd / span) ** 2 + (spread * step_sd / step_mean) ** 2) ** 0.5


def worst_cover(span, span_sd, step, step_sd, cells, samples=SAMPLES):
    """The cover expected in the worst of samples: the sample's mean cover less k of its standard deviations,
    with k the mean of the largest of that many standard normal draws."""
    cover, sd = sample_cover(span, span_sd, step, step_sd, cells)
    return cover - order_statistic(_count(samples, "the number of samples"))[0] * sd

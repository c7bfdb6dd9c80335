import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from jacsize import spec

BENCH = "cells"
DESIGN = "designs/dco"
CONFIG = "signoff/dco.toml"
REPORT = "runs/cells.md"
COMMAND = ("signoff", "sim", "{config}", BENCH, "--corner", "{corner}")
TIMEOUT_S = 900

BEGIN = "<!-- figures: begin -->"
END = "<!-- figures: end -->"

# Delays and steps past 1 ns are refused, because the bench holds each input level for only 2 ns
# and no DCO cell should come near that.
MAX_PS = 1000.0

FIGURES = {
    "stdc_rise_ps": "ps",
    "stdc_fall_ps": "ps",
    "stdc_vth_up_v": "V",
    "stdc_vth_down_v": "V",
    "hdc_f0_ps": "ps",
    "hdc_f1_ps": "ps",
    "hdc_step_ps": "ps",
    "dcv_step_rise_ps": "ps",
    "dcv_step_fall_ps": "ps",
    "dcv_step_ps": "ps",
    "stdc_vtn_v": "V",
    "stdc_vtp_v": "V",
}


class FigureError(Exception):
    pass


@dataclass
class CornerRun:
    corner: str
    vdd: float
    command: list[str]
    netlists: str
    figures: dict[str, float]


# CORNERS

def supplies(design, root=Path(".")):
    return {name: corner.vdd for name, corner in spec.load(design, root).corners.items()}


# PARSING

def read_output(text, corner, head, read, what):
    """The one line of signoff's output that starts with head, read by read(body, number), and the
    netlists that signoff names. Any other line is an error."""
    found = None
    netlists = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue

        if line.startswith(head):
            if found is not None:
                raise FigureError(f"{corner}: line {number}: a second {what} line for bench {BENCH}")
            found = read(line[len(head):], number)
            continue

        match = re.fullmatch(r"Not a sign-off\. (.+); runs in (\S+)", line)
        if match:
            netlists = match.group(1)
            continue

        raise FigureError(f"{corner}: line {number}: unexpected output: {line!r}")

    if found is None:
        raise FigureError(f"{corner}: no line starting with {head!r} in the output of signoff")
    if netlists is None:
        raise FigureError(f"{corner}: signoff did not say which netlists it simulated")

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FigureError(f"{corner}: missing figures: {', '.join(missing)}")
    return found, netlists


def parse(text, corner):
    # The printed line is read because spec/values.csv only holds [[spec]] rows, and this bench has none
    return read_output(text, corner, f"{BENCH} {corner}:", lambda body, number: parse_pairs(body, corner, number),
                       "figure")


def parse_pairs(body, corner, number):
    figures = {}
    for pair in body.split(","):
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*", pair)
        if not match:
            raise FigureError(f"{corner}: line {number}: cannot read {pair.strip()!r} as name=number")
        name, text = match.groups()

        if name not in FIGURES:
            raise FigureError(f"{corner}: line {number}: the bench printed {name}, which is not a known figure")
        if name in figures:
            raise FigureError(f"{corner}: line {number}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{corner}: {name} = {text!r} is not a number (a failed measure?)") from None
        if not math.isfinite(value):
            raise FigureError(f"{corner}: {name} = {text} is not finite")

        figures[name] = value
    return figures


def parse_samples(text, corner):
    """The spread of every figure over the mismatch samples of one run: {name: (least, greatest, sigma)}."""
    return read_output(text, corner, f"{BENCH} {corner} mismatch:",
                       lambda body, number: parse_spreads(body, corner, number), "mismatch")


def parse_spreads(body, corner, number):
    spreads = {}
    for pair in body.split("),"):
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)?\s*", pair)
        if not match:
            raise FigureError(f"{corner}: line {number}: cannot read {pair.strip()!r} as name=least..greatest"
                              "(sigma number)")
        name, *texts = match.groups()
        if name not in FIGURES:
            raise FigureError(f"{corner}: line {number}: the bench printed {name}, which is not a known figure")
        if name in spreads:
            raise FigureError(f"{corner}: line {number}: {name} is printed twice")
        try:
            values = tuple(float(text) for text in texts)
        except ValueError:
            raise FigureError(f"{corner}: {name} = {pair.strip()!r} holds a word where a number belongs") from None
        least, greatest, sigma = values
        if not all(math.isfinite(value) for value in values) or not least <= greatest or not sigma >= 0:
            raise FigureError(f"{corner}: {name}: {least:g} to {greatest:g} with sigma {sigma:g} is not a spread")
        spreads[name] = values
    return spreads


# PLAUSIBILITY

def check(figures, corner, vdd):
    problems = []

    for name, unit in FIGURES.items():
        value = figures[name]
        if unit == "ps" and not 0 < value < MAX_PS:
            problems.append(f"{name} = {value:g} ps lies outside (0, {MAX_PS:g}) ps")

    up = figures["stdc_vth_up_v"]
    down = figures["stdc_vth_down_v"]
    for name, unit in FIGURES.items():
        if unit == "V" and not 0 < figures[name] < vdd:
            problems.append(f"{name} = {figures[name]:g} V lies outside (0, {vdd:g}) V")
    if not up > down:
        problems.append(f"stdc_vth_up_v = {up:g} V is not above stdc_vth_down_v = {down:g} V (no hysteresis)")

    if not figures["hdc_f1_ps"] > figures["hdc_f0_ps"]:
        problems.append(
            f"hdc_f1_ps = {figures['hdc_f1_ps']:g} ps is not above hdc_f0_ps = {figures['hdc_f0_ps']:g} ps"
        )

    # signoff prints five significant digits, so the sum is compared within their rounding
    total = figures["dcv_step_rise_ps"] + figures["dcv_step_fall_ps"]
    if abs(figures["dcv_step_ps"] - total) > 1e-3 * abs(total) + 1e-3:
        problems.append(f"dcv_step_ps = {figures['dcv_step_ps']:g} ps is not the sum of both edges ({total:g} ps)")

    if problems:
        raise FigureError(f"{corner}: implausible figures:\n  " + "\n  ".join(problems))


# RUNS

def simulate(corner, argv, cwd=None):
    """signoff's output of one command, which must exit cleanly."""
    try:
        done = subprocess.run(argv, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FigureError(f"{corner}: {' '.join(argv)} did not run: {error}") from error

    if done.returncode != 0:
        output = (done.stdout + done.stderr).strip()
        raise FigureError(f"{corner}: {' '.join(argv)} exited with {done.returncode}:\n{output}")
    return done.stdout


def run_corner(corner, vdd, command=COMMAND, config=CONFIG, schematic=False, cwd=None):
    argv = [part.format(corner=corner, config=config) for part in command]
    if schematic:
        argv.append("--schematic")

    figures, netlists = parse(simulate(corner, argv, cwd), corner)
    check(figures, corner, vdd)
    return CornerRun(corner, vdd, argv, netlists, figures)


def run_samples(corner, samples, config=CONFIG, cwd=None):
    """The spread of every figure over mismatch samples of the extracted cells at one corner."""
    argv = [part.format(corner=corner, config=config) for part in COMMAND] + ["--samples", str(samples)]
    spreads, netlists = parse_samples(simulate(corner, argv, cwd), corner)
    return argv, netlists, spreads


def collect(corners, **options):
    return [run_corner(corner, vdd, **options) for corner, vdd in corners.items()]


def spread(runs, name):
    values = [run.figures[name] for run in runs]
    return min(values), max(values)


# REPORT

def number(value, unit):
    return f"{value:.3f}" if unit == "V" else f"{value:.2f}"


def table(runs):
    names = [run.corner for run in runs]
    lines = [
        "| Figure | Unit | " + " | ".join(names) + " | Least | Greatest |",
        "|---|---|" + "---|" * len(names) + "---|---|",
    ]
    for name, unit in FIGURES.items():
        least, greatest = spread(runs, name)
        cells = [number(run.figures[name], unit) for run in runs] + [number(least, unit), number(greatest, unit)]
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")

    lines.append("")
    lines.append("Each column was made by one command, run from the repository root:")
    lines.append("")
    for run in runs:
        lines.append(f"- {run.corner} ({run.vdd:g} V): `{' '.join(run.command)}`, {run.netlists.lower()}")
    return "\n".join(lines)


def write_report(runs, path):
    block = f"{BEGIN}\n{table(runs)}\n{END}"
    path = Path(path)

    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"# DCO delay cells: first figures\n\n{block}\n")
        return

    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise FigureError(f"{path} needs exactly one {BEGIN} ... {END} block for the table")
    start = text.index(BEGIN)
    stop = text.index(END) + len(END)
    path.write_text(text[:start] + block + text[stop:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jacsize.figures", description="Record the DCO cell figures.")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic netlists")
    args = parser.parse_args(argv)

    try:
        corners = supplies(args.design)
        runs = collect(corners, config=args.config, schematic=args.schematic)
        write_report(runs, args.report)
    except (FigureError, spec.SpecError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

from jacsize import cascade, compare, emit, size, units as kit_units


def progress(message):
    print(message, file=sys.stderr, flush=True)


# COMMANDS

def run_size(args):
    context = size.prepare(args.design)
    result = size.search(context, seed=args.seed, progress=None if args.quiet else progress)
    print(size.table(context, result))
    path = Path(args.design) / "sizes.toml"
    hard_short = result.score[0] < 0
    failing = rule_failures(result)

    if hard_short:
        print("\nNo sizes meet the rows that the search must meet. The binding constraints, at the best sizes found:")
    elif result.score[1] < 0:
        print("\nThe sizes meet the rows that the search must meet, and these constraints are short:")
    for item in size.binding(result) if result.worst[3] < 0 else ():
        print(f"- {size.describe(item)}")
    if failing:
        print("\nThe predictions break the cascade rule:")
        print("\n".join(f"- {line}" for line in failing))

    if hard_short or failing:
        print(f"\n{path} is left as it is.")
        return 1

    text = size.sizes_text(context, result)
    if args.check:
        committed = path.read_text() if path.exists() else ""
        stale = [str(path)] if committed != text else []
        stale += [str(view) for view in emit.stale(Path(args.design))]
        if stale:
            print("\nOut of date with the search: " + ", ".join(stale))
            return 1
        print(f"\n{path} and the views are what the search gives.")
        return 0

    path.write_text(text)
    written = emit.write(Path(args.design))
    print(f"\nWrote {path}" + "".join(f", {view}" for view in written))
    return 0


def run_predict(args):
    context = size.prepare(args.design)
    sizes, choices = size.read_sizes(context, args.sizes or Path(args.design) / "sizes.toml")
    result = size.evaluate(context, sizes, choices)
    print(size.table(context, result))
    failing = rule_failures(result)
    if failing:
        print("\nThe predictions break the cascade rule:")
        print("\n".join(f"- {line}" for line in failing))
        return 1
    return 0


def rule_failures(result):
    lines = []
    for corner, figures in result.figures.items():
        stages = {name[len("cover_"):]: value for name, value in figures.items() if name.startswith("cover_")}
        for stage, value in cascade.check(stages):
            lines.append(f"cover_{stage} at {corner} is {value:.4g}, under {cascade.COVER}")
    return lines


def run_emit(args):
    if args.check:
        stale = emit.stale(Path(args.design))
        if stale:
            print("Out of date with the templates and sizes: " + ", ".join(str(path) for path in stale))
            return 1
        return 0
    for path in emit.write(Path(args.design)):
        print(f"wrote {path}")
    return 0


def run_compare(args):
    context = size.prepare(args.design)
    outcome = compare.run(context, corners=args.corner or list(context.spec.corners), report=args.report,
                          extracted=args.extracted)
    print(outcome.text)
    return 0 if outcome.passed else 1


def run_units(args):
    context = size.prepare(args.design)
    corners = list(context.units)
    print("| unit figure | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for name in sorted(context.units[corners[0]].figures):
        print(f"| {name} | " + " | ".join(f"{context.units[c].figures[name]:.4g}" for c in corners) + " |")
    return 0


# ENTRY

def main(argv=None):
    parser = argparse.ArgumentParser(prog="jacsize", description="Size a design from its specification.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("size", help="search the sizes and write sizes.toml and the views")
    command.add_argument("design")
    command.add_argument("--check", action="store_true", help="compare with the committed files, write nothing")
    command.add_argument("--seed", type=int, default=size.SEED)
    command.add_argument("--quiet", action="store_true")
    command.set_defaults(run=run_size)

    command = commands.add_parser("predict", help="print the predicted figures of the committed sizes")
    command.add_argument("design")
    command.add_argument("--sizes")
    command.set_defaults(run=run_predict)

    command = commands.add_parser("emit", help="write the xschem views from the templates and sizes")
    command.add_argument("design")
    command.add_argument("--check", action="store_true")
    command.set_defaults(run=run_emit)

    command = commands.add_parser("compare", help="compare the predicted cell figures with a schematic run")
    command.add_argument("design")
    command.add_argument("--corner", action="append")
    command.add_argument("--report", help="markdown file whose comparison block is rewritten")
    command.add_argument("--extracted", action="store_true",
                         help="compare predictions with wiring against the extracted netlists")
    command.set_defaults(run=run_compare)

    command = commands.add_parser("units", help="print the unit device figures of every corner")
    command.add_argument("design")
    command.set_defaults(run=run_units)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (size.SizeError, emit.EmitError, compare.CompareError, kit_units.UnitsError) as error:
        print(f"jacsize {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

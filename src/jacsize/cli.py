import argparse
import os
import shlex
import sys
from pathlib import Path

from jacsize import block, budgets, cascade, compare, emit, energy, logic, netlist, size, timing, units as kit_units


def progress(message):
    print(message, file=sys.stderr, flush=True)


# COMMANDS

def sizes_path(design, model):
    return Path(design) / getattr(model, "SIZES", "sizes.toml")


def run_size(args):
    context = size.prepare(args.design, form=args.form)
    path = sizes_path(args.design, context.model)
    if args.evaluate:
        # the committed sizes again, without a search
        sizes, choices = size.read_sizes(context, path)
        result = size.evaluate(context, sizes, choices)
    else:
        result = size.search(context, seed=args.seed, progress=None if args.quiet else progress)
    print(size.table(context, result))
    views = getattr(context.model, "VIEWS", True)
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
    source = "an evaluation of its sizes" if args.evaluate else "the search"
    if args.check:
        committed = path.read_text() if path.exists() else ""
        stale = [str(path)] if committed != text else []
        held = False
        if stale and committed and not args.evaluate:
            held, reason = size.stands_for_search(context, path, result)
            print(f"\n{path} is not the text that the search gives on this host: {reason}.")
            stale = [] if held else stale
        stale += [str(view) for view in emit.stale(Path(args.design))] if views else []
        if stale:
            print(f"\nOut of date with {source}: " + ", ".join(stale))
            return 1
        print(f"\n{path}{' and the views are' if views else ' is'} what {source} gives"
              + (", to within the search's score tolerance." if held else "."))
        return 0

    path.write_text(text)
    written = emit.write(Path(args.design)) if views else []
    print(f"\nWrote {path}" + "".join(f", {view}" for view in written))
    return 0


def run_predict(args):
    context = size.prepare(args.design, form=args.form)
    sizes, choices = size.read_sizes(context, args.sizes or sizes_path(args.design, context.model))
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
    if args.samples:
        corners = args.corner or ["tt"]
        if len(corners) != 1:
            raise compare.CompareError("a mismatch comparison runs at one corner")
        sizes = Path(args.sizes) if args.sizes else Path(args.design) / "sizes.toml"
        outcome = compare.run_spreads(context, corners[0], args.samples, sizes, report=args.report, label=args.label,
                                      root=args.root)
    else:
        if args.sizes or args.root:
            raise compare.CompareError("--sizes and --root go with --samples")
        outcome = compare.run(context, corners=args.corner or list(context.spec.corners), report=args.report,
                              extracted=args.extracted)
    print(outcome.text)
    return 0 if outcome.passed else 1


def run_budgets(args):
    context = size.prepare(args.design)
    differ = budgets.run(context, args.design, check=args.check)
    if args.check:
        print("The control unit's budgets and loop delays are those of the committed sizes.")
    else:
        print("Wrote " + ", ".join(map(str, differ)) if differ else "The budgets were already those of the sizes.")
    return 0


def run_units(args):
    context = size.prepare(args.design)
    if args.mismatch:
        record = kit_units.pelgrom(context.spec.corners)
        seconds = f", {record.seconds:g} s" if record.seconds is not None else ""
        print(f"Pelgrom coefficients from {kit_units.PELGROM_SAMPLES} draws of each size at "
              f"{kit_units.PELGROM_CORNER} (seed {kit_units.PELGROM_SEED}{seconds})")
        print()
        print(kit_units.pelgrom_table(record))
        return 0
    corners = list(context.units)
    print("| unit figure | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for name in sorted(context.units[corners[0]].figures):
        print(f"| {name} | " + " | ".join(f"{context.units[c].figures[name]:.4g}" for c in corners) + " |")
    return 0


def run_netlist_check(args):
    synthesised = netlist.read_verilog(args.synthesised)
    routed = netlist.read_verilog(args.routed)
    found = netlist.differences(synthesised, routed)
    kept = sum(1 for one in routed.instances.values() if one.cell not in netlist.FILL_CELLS)
    fill = len(routed.instances) - kept
    if found:
        print(f"{args.routed} differs from {args.synthesised} in {len(found)} places:")
        print("\n".join(f"- {line}" for line in found[:50]))
        return 1
    print(f"{args.routed} equals {args.synthesised}: {kept} cells, besides {fill} fill cells")
    return 0


def run_spice(args):
    routed = netlist.read_verilog(args.netlist)
    order = netlist.read_verilog(args.order) if args.order else None
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    library = args.library or netlist.kit_spice(root)
    directions = netlist.pin_directions(netlist.kit_liberty(root))
    text = netlist.spice_text(routed, netlist.read_subcircuits(library), directions, order, source=args.netlist)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


def run_block_gds(args):
    ports = netlist.read_verilog(args.netlist).port_nets()
    found, grown = block.write(args.def_file, args.out, ports)
    patches = ", ".join(f"{count} on {layer}" for layer, count in grown.items() if count) or "none"
    print(f"wrote {args.out}: {len(found)} ports labelled, minimum-area patches {patches}")
    return 0


def run_timing(args):
    record = "write" if args.record else ("check" if (Path(args.design) / timing.RECORD).is_file()
                                          and not args.corner and not args.no_spef else None)
    outcome = timing.run(args.design, args.netlist, corners=args.corner, spef=args.spef, report=args.report,
                         command=args.line, work=args.work, without_parasitics=args.no_spef, record=record)
    print(outcome.text)
    return 0 if outcome.passed else 1


def run_sdf(args):
    written, spef, dropped = timing.write_sdf(args.design, args.netlist, args.out, corners=args.corner,
                                              spef=args.spef, work=args.work, without_parasitics=args.no_spef)
    for path in written:
        print(f"wrote {path}, leaving out {dropped[path]} wires into pins that only have timing checks")
    print(f"with the parasitics of {spef}" if spef else "without parasitics (--no-spef)")
    return 0


def run_logic(args):
    loops = logic.read_loops(Path(args.design) / "control" / "loops.toml")
    if args.netlist:
        if not args.sdf or "{corner}" not in args.sdf:
            raise logic.LogicError("a gate-level run needs the SDF of each corner, as --sdf PATH_WITH_{corner}")
        sources, runs, kind = [args.netlist], logic.GATE_RUNS, "routed"
    else:
        sources, runs, kind = logic.rtl_sources(args.design), logic.RTL_RUNS, "RTL"
    failed = 0
    print("| netlist | corner | outer path | half periods | least prime set-up slack ns | result |\n"
          "|---|---|---|---|---|---|")
    for corner, outer in runs:
        sdf = args.sdf.format(corner=corner) if args.netlist else None
        result = logic.run_bench(args.design, sources, loops[corner], outer, args.work, sdf=sdf)
        failed += not result.passed
        slack = "" if result.setup_slack is None else f"{result.setup_slack:.3f}"
        print(f"| {kind}{f', SDF {sdf}' if sdf else ''} | {corner} | {outer} | {result.halves} | {slack} | "
              f"{'pass' if result.passed else 'FAIL'} |")
        for line in result.failures[:10]:
            print(f"  {line}")
    if args.netlist:
        slowed = logic.slowed_sdf(args.sdf.format(corner="tt"), Path(args.work) / "slowed.sdf")
        result = logic.run_bench(args.design, sources, loops["tt"], "short", Path(args.work) / "slowed", sdf=slowed)
        caught = not result.passed
        failed += not caught
        print(f"\nWith every cell delay of the typical SDF times {logic.SLOWED:g} the testbench "
              + ("fails, so the annotation reaches the cells." if caught else
                 "still passes: the SDF does not reach the cells."))
    return 1 if failed else 0


def run_energy(args):
    outcome = energy.run(args.design, args.control, report=args.report, command=args.line, build=Path(args.build))
    print(outcome.text)
    return 0 if outcome.passed else 1


# ENTRY

def main(argv=None):
    parser = argparse.ArgumentParser(prog="jacsize", description="Size a design from its specification.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("size", help="search the sizes and write sizes.toml and the views")
    command.add_argument("design")
    command.add_argument("--check", action="store_true", help="compare with the committed files, write nothing")
    command.add_argument("--seed", type=int, default=size.SEED)
    command.add_argument("--quiet", action="store_true")
    command.add_argument("--form", help="a form of the design that its model offers besides the committed one")
    command.add_argument("--evaluate", action="store_true",
                         help="take the committed sizes instead of searching (with --check: hold the sizes file "
                              "to their evaluation)")
    command.set_defaults(run=run_size)

    command = commands.add_parser("predict", help="print the predicted figures of the committed sizes")
    command.add_argument("design")
    command.add_argument("--sizes")
    command.add_argument("--form", help="a form of the design that its model offers besides the committed one")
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
    command.add_argument("--samples", type=int,
                         help="compare the predicted standard deviations with this many mismatch samples of the "
                              "extracted cells")
    command.add_argument("--sizes", help="sizes file that the simulated cells were drawn from (with --samples)")
    command.add_argument("--root", help="copy of the repository whose cells are simulated (with --samples)")
    command.add_argument("--label", default="committed", help="name of the report block (with --samples)")
    command.set_defaults(run=run_compare)

    command = commands.add_parser("budgets", help="write the control unit's budgets from the predicted figures")
    command.add_argument("design")
    command.add_argument("--check", action="store_true", help="compare with the committed files, write nothing")
    command.set_defaults(run=run_budgets)

    command = commands.add_parser("units", help="print the unit device figures of every corner")
    command.add_argument("design")
    command.add_argument("--mismatch", action="store_true", help="print the Pelgrom coefficients and their sizes")
    command.set_defaults(run=run_units)

    command = commands.add_parser("netlist-check", help="fail unless a routed netlist equals the synthesised one")
    command.add_argument("synthesised")
    command.add_argument("routed")
    command.set_defaults(run=run_netlist_check)

    command = commands.add_parser("spice", help="write a gate-level netlist as a SPICE subcircuit of kit cells")
    command.add_argument("netlist")
    command.add_argument("--out", required=True)
    command.add_argument("--order", help="netlist whose port order the subcircuit takes")
    command.add_argument("--library", help="SPICE library of the cells (default: the kit's stdcells)")
    command.set_defaults(run=run_spice)

    command = commands.add_parser("block-gds", help="merge a routed DEF with the kit's stdcell GDS")
    command.add_argument("def_file", metavar="def")
    command.add_argument("--netlist", required=True, help="netlist whose ports must all be labelled")
    command.add_argument("--out", required=True)
    command.set_defaults(run=run_block_gds)

    command = commands.add_parser("timing", help="time the control block with OpenSTA against its budgets")
    command.add_argument("design")
    command.add_argument("--netlist", required=True, help="gate-level netlist of the block")
    command.add_argument("--spef", help="parasitics (default: the SPEF beside the netlist, which must exist)")
    command.add_argument("--no-spef", action="store_true", help="run without parasitics")
    command.add_argument("--corner", action="append")
    command.add_argument("--report", help="markdown file whose timing block is rewritten")
    command.add_argument("--work", default="build/timing", help="folder for the STA scripts and logs")
    command.add_argument("--record", action="store_true",
                         help="write the worst path of every check to control/paths.toml (otherwise a run at "
                              "every corner with the SPEF is held to that record)")
    command.set_defaults(run=run_timing)

    command = commands.add_parser("sdf", help="write an SDF per corner for gate-level simulation")
    command.add_argument("design")
    command.add_argument("--netlist", required=True)
    command.add_argument("--spef", help="parasitics (default: the SPEF beside the netlist, which must exist)")
    command.add_argument("--no-spef", action="store_true", help="run without parasitics")
    command.add_argument("--corner", action="append")
    command.add_argument("--out", required=True, help="folder of the SDF files")
    command.add_argument("--work", default="build/timing")
    command.set_defaults(run=run_sdf)

    command = commands.add_parser("logic", help="run the control unit's testbench on its RTL or routed netlist")
    command.add_argument("design")
    command.add_argument("--netlist", help="routed gate-level netlist (default: the RTL)")
    command.add_argument("--sdf", help="SDF of each corner for the routed netlist, a path with {corner}")
    command.add_argument("--work", default="build/logic", help="folder for the compiled testbench and its output")
    command.set_defaults(run=run_logic)

    command = commands.add_parser("energy", help="energy per count of the control unit against its Liberty")
    command.add_argument("design")
    command.add_argument("--control", default="build/control", help="folder of the routed netlist, SPICE and SPEF")
    command.add_argument("--report", help="markdown file whose energy block is rewritten")
    command.add_argument("--build", default="build")
    command.set_defaults(run=run_energy)

    program = sys.argv[0] if argv is None else "jacsize"
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    args.line = shlex.join([program, *argv])
    try:
        return args.run(args)
    except (size.SizeError, emit.EmitError, compare.CompareError, kit_units.UnitsError, budgets.BudgetError,
            netlist.NetlistError, block.BlockError, timing.TimingError, logic.LogicError,
            energy.EnergyError) as error:
        print(f"jacsize {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Inner ring of the CCDS at the committed sizes against the model: round trip, return delay and energies."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

from jacsize import compare, size, spec as specification, units

DESIGN = Path(__file__).resolve().parents[1]
BEGIN = "<!-- ring: begin -->"
END = "<!-- ring: end -->"
PERIODS = 10            # round trips between the measured crossings
SETTLE = 5              # round trips left out after the start
FIGURES = (("t_rt", "round trip", 1e-12, "ps"), ("t_ret", "return delay", 1e-12, "ps"),
           ("energy_ring", "ring energy per round trip", 1e-15, "fJ"),
           ("energy_return", "return energy per round trip", 1e-15, "fJ"))


def device(name, kind, drain, gate, source, w, l):
    body = "VDD" if kind == "p" else "VSS"
    return f"X{name} {drain} {gate} {source} {body} sg13_lv_{kind}mos w={w:g}u l={l:g}u ng=1"


def deck(sizes, rt_load):
    """The closed inner ring typed out from the size tables, with each part on a supply of its own."""
    stdc, mux, demux, ret = (sizes[name] for name in ("dco_stdc", "dco_mux", "dco_demux", "dco_ret"))
    lines = ["* Inner ring of the CCDS: mux, dco_stdc, demux and the inner return, as sized in sizes.toml, with the",
             "* control unit's load on RT at the trigger's output",
             "", "* CELLS", ".subckt stdc A Y VDD VSS"]
    for name, kind, d, g, s in (("MP1", "p", "pmid", "A", "VDD"), ("MP2", "p", "Y", "A", "pmid"),
                                ("MN2", "n", "Y", "A", "nmid"), ("MN1", "n", "nmid", "A", "VSS"),
                                ("MP3", "p", "pmid", "Y", "VSS"), ("MN3", "n", "nmid", "Y", "VDD")):
        lines.append(device(name, kind, d, g, s, *stdc[name]))
    lines += [".ends", ".subckt tristate A Y EN ENB VDD VSS"]
    for name, kind, d, g, s in (("MP2", "p", "pm", "ENB", "VDD"), ("MP1", "p", "Y", "A", "pm"),
                                ("MN1", "n", "Y", "A", "nm"), ("MN2", "n", "nm", "EN", "VSS")):
        lines.append(device(name, kind, d, g, s, *mux[name]))
    lines += [".ends", ".subckt nand A B Y VDD VSS"]
    for name, kind, d, g, s in (("MP1", "p", "Y", "A", "VDD"), ("MP2", "p", "Y", "B", "VDD"),
                                ("MN1", "n", "Y", "A", "nm"), ("MN2", "n", "nm", "B", "VSS")):
        lines.append(device(name, kind, d, g, s, *demux[name]))
    lines += [".ends", ".subckt ret A Y VDD VSS"]
    for name, kind, d, g, s in (("MP1", "p", "Y", "A", "VDD"), ("MN1", "n", "Y", "A", "VSS")):
        lines.append(device(name, kind, d, g, s, *ret[name]))
    lines += [".ends", "", "* SUPPLIES AND START",
              "Vdd vdd 0 {vdd}", "Vring vring 0 {vdd}", "Vret vret 0 {vdd}",
              "Vstart start 0 PWL(0 0 0.2n 0 0.25n {vdd})", "", "* RING"]
    lines += [
        "Xmux back mux vdd 0 vring 0 tristate",
        "Xmux_outer 0 mux 0 vdd vring 0 tristate",
        "Xstdc mux stdc vring 0 stdc",
        "Xinner stdc start inner vring 0 nand",
        "Xouter stdc 0 outer vring 0 nand",
        "Xret1 inner mid vret 0 ret",
        "Xret2 mid back vret 0 ret",
        f"Crt stdc 0 {rt_load:.4g}",
    ]
    first, last = SETTLE, SETTLE + PERIODS
    lines += ["", ".control", "tran 1p 40n 0 2p",
              "let half = 0.5*v(vdd)[0]", 'set half = "$&half"',
              f"meas tran t0 when v(inner)=$half rise={first} > /dev/null",
              f"meas tran t1 when v(inner)=$half rise={last} > /dev/null",
              f"meas tran rr trig v(inner) val=$half rise={last} targ v(back) val=$half rise={last} > /dev/null",
              f"meas tran rf trig v(inner) val=$half fall={last} targ v(back) val=$half fall={last} > /dev/null",
              "meas tran qring integ i(Vring) from=t0 to=t1 > /dev/null",
              "meas tran qret integ i(Vret) from=t0 to=t1 > /dev/null",
              f"let t_rt = (t1-t0)/{PERIODS}",
              "let t_ret = (rr+rf)/2",
              f"let energy_ring = -(qring+qret)*v(vdd)[0]/{PERIODS}",
              f"let energy_return = -qret*v(vdd)[0]/{PERIODS}",
              'echo "t_rt = $&t_rt"', 'echo "t_ret = $&t_ret"',
              'echo "energy_ring = $&energy_ring"', 'echo "energy_return = $&energy_return"',
              "quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def load_model():
    loader = importlib.util.spec_from_file_location("dco_model", DESIGN / "model.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def run(build):
    design = Path(os.path.relpath(DESIGN))
    context = size.prepare(design, build=Path(build))
    model = context.model
    sizes, choices = size.read_sizes(context, design / "sizes.toml")

    # the deck has no wiring but the control unit's measured load on RT, so neither has the prediction
    for values in context.settings.values():
        values[model.wire] = 0.0
    result = size.evaluate(context, sizes, choices)
    rt_load = context.settings["tt"][model.clock_pin]
    folder = Path(build) / "ring"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ring.sp"
    path.write_text(deck(sizes, rt_load))
    simulated = units.run_deck(path, context.spec.corners, build=build, names=[name for name, *_ in FIGURES])
    rows = []
    for corner in context.spec.corners:
        for name, label, scale, unit in FIGURES:
            rows.append((corner, label, unit, result.figures[corner][name] / scale, simulated[corner][name] / scale))
    return rows


def table(rows):
    lines = ["| corner | figure | unit | predicted | schematic run | error | within 35 % |",
             "|---|---|---|---|---|---|---|"]
    for corner, label, unit, predicted, simulated in rows:
        error = predicted / simulated - 1
        state = "yes" if abs(error) <= compare.TOLERANCE else "no"
        lines.append(f"| {corner} | {label} | {unit} | {predicted:.1f} | {simulated:.1f} | {error:+.1%} | {state} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the inner ring of the model with ngspice.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", help="markdown file whose ring block is rewritten")
    args = parser.parse_args(argv)
    try:
        rows = run(Path(args.build))
        text = table(rows)
        if args.report:
            compare.write_block(args.report, text, begin=BEGIN, end=END)
    except (units.UnitsError, specification.SpecError, compare.CompareError, size.SizeError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print(text)
    misses = [row for row in rows if not abs(row[3] / row[4] - 1) <= compare.TOLERANCE]
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

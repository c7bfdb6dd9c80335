"""Energy per picosecond of delay of the cells that could form the inner return, from the model at tt."""

import argparse
import os
import sys
from pathlib import Path

import sympy as sp

from jacsize import size

DESIGN = Path(__file__).resolve().parents[1]
LENGTHS = (0.13, 0.2, 0.3, 0.4, 0.6)
WIDTH = 0.3             # um, the least width that the search allows


def options(context, sizes):
    """(label, delay of one stage over both edges, energy per round trip of its node) for every candidate."""
    model = context.model
    values = {sp.Symbol(name, real=True): value for name, value in context.units["tt"].figures.items()}
    values.update(context.settings["tt"])

    def number(expression):
        return float(sp.sympify(expression).xreplace(values))

    stdc, hdc = sizes["dco_stdc"], sizes["dco_hdc"]
    found = []
    node = model.stdc_output(stdc) + model.stdc_input(stdc) + 2 * model.wire
    ramp = model.hdc_edges(hdc)[0].ramp(node)
    rise, fall, _, _ = model.stdc_delay(stdc, node, ramp, ramp)
    inner = sum(model.drain(kind, stdc[name][0]) for kind, name in (("n", "MN1"), ("n", "MN3"), ("p", "MP1"),
                                                                  ("p", "MP3")))
    found.append(("dco_stdc at the committed sizes", number(rise + fall), number(model.vdd ** 2 * (node + inner))))
    node = model.hdc_output(hdc) + model.hdc_input(hdc) + 2 * model.wire
    found.append(("dco_hdc with F low at the committed sizes", number(sum(model.chain_delay(model.hdc_edges(hdc), node))),
                  number(model.vdd ** 2 * node)))
    for length in LENGTHS:
        cell = {"MP1": (WIDTH, length), "MN1": (WIDTH, length)}
        node = (model.gate("p", WIDTH, length) + model.gate("n", WIDTH, length) + model.drain("p", WIDTH)
                + model.drain("n", WIDTH) + 2 * model.wire)
        found.append((f"inverter {WIDTH:g}/{length:g} um", number(sum(model.chain_delay(model.hdc_edges(cell), node))),
                      number(model.vdd ** 2 * node)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per ps of the candidate cells of the inner return.")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    design = Path(os.path.relpath(DESIGN))
    try:
        context = size.prepare(design, build=Path(args.build))
        sizes, _ = size.read_sizes(context, design / "sizes.toml")
    except size.SizeError as error:
        print(f"return_choice: {error}", file=sys.stderr)
        return 1
    print("| cell, one stage | delay, both edges (ps) | energy per round trip (fJ) | fJ per ps |")
    print("|---|---|---|---|")
    for label, delay, energy in options(context, sizes):
        print(f"| {label} | {delay * 1e12:.1f} | {energy * 1e15:.2f} | {energy / delay * 1e3:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

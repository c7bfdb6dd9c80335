"""Hysteresis-cell step of the model against simulation, over a fixed list of cell sizes at every corner."""

import argparse
import importlib.util
import math
import os
import sys
from pathlib import Path

import sympy as sp

from jacsize import compare, spec as specification, units

DESIGN = Path(__file__).resolve().parents[1]

# inverter MP1, MN1 and feedback tri-state MP2 (= MP3), MN2 (= MN3) widths in um, all 0.13 um long
SIZES = [
    (1.0, 0.5, 0.7, 0.35),
    (1.0, 0.5, 0.45, 0.3),
    (1.0, 0.5, 1.2, 0.6),
    (2.0, 1.0, 0.7, 0.35),
    (1.5, 0.75, 1.5, 0.75),
    (0.6, 0.3, 0.6, 0.3),
    (1.0, 1.0, 0.5, 0.5),
    (2.0, 2.0, 0.6, 1.0),
    (1.375, 2.525, 0.3, 0.875),
]
BEGIN = "<!-- hdc sweep: begin -->"
END = "<!-- hdc sweep: end -->"

DECK = """* Hysteresis cell: step of the third cell of a chain of four, with its feedback off and on
.subckt hdc A Y F FN VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w={p1}u l=0.13u ng=1
XMN1 Y A VSS VSS sg13_lv_nmos w={n1}u l=0.13u ng=1
XMP3 pmid FN VDD VDD sg13_lv_pmos w={p2}u l=0.13u ng=1
XMP2 A Y pmid VDD sg13_lv_pmos w={p2}u l=0.13u ng=1
XMN2 A Y nmid VSS sg13_lv_nmos w={n2}u l=0.13u ng=1
XMN3 nmid F VSS VSS sg13_lv_nmos w={n2}u l=0.13u ng=1
.ends

* SUPPLY AND STIMULUS
Vdd vdd 0 {{vdd}}
Vin in 0 PULSE(0 {{vdd}} 0.2n 50p 50p 2n 4n)

* CHAINS WITH THE THIRD CELL OFF AND ON
Xf1 in f1 0 vdd vdd 0 hdc
Xf2 f1 f2 0 vdd vdd 0 hdc
Xf3 f2 f3 0 vdd vdd 0 hdc
Xf4 f3 f4 0 vdd vdd 0 hdc
Xn1 in n1 0 vdd vdd 0 hdc
Xn2 n1 n2 0 vdd vdd 0 hdc
Xn3 n2 n3 vdd 0 vdd 0 hdc
Xn4 n3 n4 0 vdd vdd 0 hdc

.control
tran 0.5p 4.5n 0 1p
let half = 0.5*v(vdd)[0]
set half = "$&half"
meas tran rf trig v(f1) val=$half fall=1 targ v(f3) val=$half fall=1 > /dev/null
meas tran rn trig v(n1) val=$half fall=1 targ v(n3) val=$half fall=1 > /dev/null
meas tran ff trig v(f1) val=$half rise=1 targ v(f3) val=$half rise=1 > /dev/null
meas tran fn trig v(n1) val=$half rise=1 targ v(n3) val=$half rise=1 > /dev/null
let step_up = (rn-rf)*1e12
let step_down = (fn-ff)*1e12
echo "step_up = $&step_up"
echo "step_down = $&step_down"
quit
.endc

.end
"""


def load_model():
    loader = importlib.util.spec_from_file_location("dco_model", DESIGN / "model.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def cell(sizes):
    p1, n1, p2, n2 = sizes
    return {"MP1": (p1, 0.13), "MN1": (n1, 0.13), "MP2": (p2, 0.13), "MN2": (n2, 0.13),
            "MP3": (p2, 0.13), "MN3": (n2, 0.13)}


def run(build):
    model = load_model()
    spec = specification.load(Path(os.path.relpath(DESIGN)))
    measured = units.load(spec.corners, build=build)
    rows = []
    for sizes in SIZES:
        folder = Path(build) / "hdc_sweep"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / ("hdc_" + "_".join(f"{size:g}".replace(".", "p") for size in sizes) + ".sp")
        deck.write_text(DECK.format(p1=sizes[0], n1=sizes[1], p2=sizes[2], n2=sizes[3]))
        simulated = units.run_deck(deck, spec.corners, build=build, names=("step_up", "step_down"))
        shape = cell(sizes)
        node = model.hdc_output(shape) + model.hdc_input(shape)
        up, down, divider = model.fight_edges(shape, node)
        scale_up, scale_down = model.fight_scale(shape)
        up, down = scale_up * sum(up), scale_down * sum(down)
        for corner, point in spec.corners.items():
            values = {sp.Symbol(name, real=True): value for name, value in measured[corner].figures.items()}
            values[model.vdd] = point.vdd
            predicted = [float(expression.subs(values)) * 1e12 for expression in (up, down)]
            rows.append((sizes, corner, float(divider.subs(values)) / point.vdd, predicted,
                         [simulated[corner]["step_up"], simulated[corner]["step_down"]]))
    return rows


def table(rows):
    low, high = load_model().RATIO_RANGE
    lines = ["| MP1, MN1, MP2, MN2 (um) | corner | divider | step up, model / sim (ps) | step down, model / sim (ps) "
             "| period step, model / sim (ps) | error |",
             "|---|---|---|---|---|---|---|"]
    inside, outside = [], []
    for sizes, corner, divider, predicted, simulated in rows:
        total, measured = sum(predicted), sum(simulated)
        error = total / measured - 1
        ratios = (sizes[0] / sizes[1], sizes[2] / sizes[3])
        (inside if all(low <= ratio <= high for ratio in ratios) and divider >= 0.6 else outside).append(error)
        lines.append(f"| {', '.join(f'{size:g}' for size in sizes)} | {corner} | {divider:.2f} | "
                     f"{predicted[0]:.1f} / {simulated[0]:.1f} | {predicted[1]:.1f} / {simulated[1]:.1f} | "
                     f"{total:.1f} / {measured:.1f} | {error:+.1%} |")
    lines.append("")
    for label, errors in (("inside", inside), ("outside", outside)):
        if errors:
            rms = math.sqrt(sum(error * error for error in errors) / len(errors))
            lines.append(f"- {len(errors)} rows {label} the search's region: error from {min(errors):+.1%} to "
                         f"{max(errors):+.1%}, {rms:.1%} RMS")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the hysteresis-cell step of the model with ngspice.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", help="markdown file whose sweep block is rewritten")
    args = parser.parse_args(argv)
    try:
        text = table(run(Path(args.build)))
        if args.report:
            compare.write_block(args.report, text, begin=BEGIN, end=END)
    except (units.UnitsError, specification.SpecError, compare.CompareError) as error:
        print(f"hdc_sweep: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

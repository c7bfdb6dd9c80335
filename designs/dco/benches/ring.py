"""Inner ring of the CCDS at the committed sizes against the model: round trip, return delay and energies.

With --third, the benches of the CCDS's third form run on the schematic devices of a sizes file instead.
"""

import argparse
import importlib.util
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jacsize import compare, layout, size, spec as specification, units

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


# THIRD FORM

PARTS = ("mux", "demux", "pol_entry", "pol_exit", "stdc", "ret")   # each on a supply of its own
INNER_STOP = 60e-9      # s
BYPASS_STOP = 8e-9
CLOSED_STOP = 70e-9
CLOSED_SETTLE = 2       # periods left out after the start
CLOSED_PERIODS = 4      # periods read, an even count so that both values of s are read alike
EDGE_LIMIT = 250        # crossings printed per node of the closed run, enough for the fastest corner
SIGMAS = (-0.1, -0.05, 0.0, 0.05, 0.1)   # um, skew of the return's inverters
GRID = 0.005            # um

# Select timing of the closed run, after the ring edge that triggers each select (s)
LATCH_CLOSE = 100e-12   # DEMUX_SEL high after the previous exit edge
INNER = 10e-12          # MUX_SEL high after RT_1, low after RT_(k+1)
FLIP = 40e-12           # s after RT_1, once MUX_SEL is high
LATCH_OPEN = 30e-12     # DEMUX_SEL low after RT_k or after YD has followed s, whichever comes later
SELECT_RAMP = 20e-12

# Return path of the closed run, EXIT to ENTRY
CHAIN_STAGES = 2        # own inverters, then two dco_hdc cells
CHAIN_LOAD = 50e-15     # F per own inverter
CHAIN_INVERTER = (("MP", "p", "Y", "A", "VDD", 0.6, 0.13), ("MN", "n", "Y", "A", "VSS", 0.3, 0.13))

# Every tri-state inverter has its enable devices at the output, so that a disabled stage keeps its output
# apart from the level at its input.
POLARITY = (("MP1", "p", "AN", "A", "VDD"), ("MN1", "n", "AN", "A", "VSS"),
            ("MP2", "p", "dp", "A", "VDD"), ("MP3", "p", "Y", "PN", "dp"),
            ("MN3", "n", "Y", "P", "dn"), ("MN2", "n", "dn", "A", "VSS"),
            ("MP4", "p", "cp", "AN", "VDD"), ("MP5", "p", "Y", "P", "cp"),
            ("MN5", "n", "Y", "PN", "cn"), ("MN4", "n", "cn", "AN", "VSS"))
THIRD_CELLS = {
    "dco_stdc": ("stdc", "A Y", (("MP1", "p", "pmid", "A", "VDD"), ("MP2", "p", "Y", "A", "pmid"),
                                 ("MN2", "n", "Y", "A", "nmid"), ("MN1", "n", "nmid", "A", "VSS"),
                                 ("MP3", "p", "pmid", "Y", "VSS"), ("MN3", "n", "nmid", "Y", "VDD"))),
    "dco_hdc": ("hdc", "A Y F FN", (("MP1", "p", "Y", "A", "VDD"), ("MN1", "n", "Y", "A", "VSS"),
                                    ("MP2", "p", "A", "Y", "pm"), ("MN2", "n", "A", "Y", "nm"),
                                    ("MP3", "p", "pm", "FN", "VDD"), ("MN3", "n", "nm", "F", "VSS"))),
    "dco_cts": ("cts", "A Y F FN", (("MP1", "p", "Y", "A", "VDD"), ("MN1", "n", "Y", "A", "VSS"),
                                    ("MP2", "p", "A", "Y", "pm"), ("MN2", "n", "A", "Y", "nm"),
                                    ("MP3", "p", "pm", "FN", "VDD"), ("MN3", "n", "nm", "F", "VSS"))),
    "dco_ret": ("ret", "A R1 Y", (("MP1", "p", "R1", "A", "VDD"), ("MN1", "n", "R1", "A", "VSS"),
                                  ("MP2", "p", "Y", "R1", "VDD"), ("MN2", "n", "Y", "R1", "VSS"))),
    "dco_mux": ("mux", "BACK YM M SEL SELN", (("MP1", "p", "pi", "BACK", "VDD"), ("MP2", "p", "M", "SELN", "pi"),
                                              ("MN2", "n", "M", "SEL", "ni"), ("MN1", "n", "ni", "BACK", "VSS"),
                                              ("MP3", "p", "po", "YM", "VDD"), ("MP4", "p", "M", "SEL", "po"),
                                              ("MN4", "n", "M", "SELN", "no"), ("MN3", "n", "no", "YM", "VSS"))),
    "dco_demux": ("demux", "M I YD EXIT SEL SELN EN ENN",
                  (("MP1", "p", "I", "M", "VDD"), ("MN1", "n", "I", "M", "VSS"),
                   ("MP4", "p", "p1", "ENN", "VDD"), ("MP2", "p", "p2", "YD", "p1"),
                   ("MP3", "p", "EXIT", "SEL", "p2"), ("MN3", "n", "EXIT", "SELN", "n1"),
                   ("MN2", "n", "n1", "YD", "VSS"), ("MN4", "n", "EXIT", "ENN", "VSS"),
                   ("MP5", "p", "K", "EXIT", "VDD"), ("MN5", "n", "K", "EXIT", "VSS"),
                   ("MP6", "p", "p3", "K", "VDD"), ("MP7", "p", "EXIT", "SELN", "p3"),
                   ("MN7", "n", "EXIT", "SEL", "n2"), ("MN6", "n", "n2", "K", "VSS"))),
    "dco_pol_entry": ("pol_entry", "A Y P PN", POLARITY),
    "dco_pol_exit": ("pol_exit", "A Y P PN", POLARITY),
}

# Closed runs: C1 = 1 with s following the sequence, C1 = 2 with s held at each value
CLOSED = (("c1", (0, 1), None), ("even0", (2, 0), 0), ("even1", (2, 0), 1))


class RingError(Exception):
    pass


def read_third(path):
    """The third form's cell tables of a sizes file, each with exactly the devices of its circuit."""
    sizes = {}
    for cell, (_, _, devices) in THIRD_CELLS.items():
        try:
            table = layout.read_sizes(path, cell)
        except layout.LayoutError as error:
            raise RingError(str(error)) from None
        names = [name for name, *_ in devices]
        missing = [name for name in names if name not in table]
        if missing:
            raise RingError(f"{path}: [{cell}] has no {', '.join(missing)}")
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise RingError(f"{path}: [{cell}] has {', '.join(unknown)}, which the third form does not hold")
        sizes[cell] = table
    return sizes


def rt_load_of(context):
    """The control unit's load on RT as the third form's settings take it at tt: the recorded charge over the
    supply, and the both-edge exit's gate."""
    symbols, found = context.model.SYMBOLS, context.settings["tt"]
    return found[symbols["clock_pin"]] + found[symbols["exit_pin"]]


def third_cells(sizes):
    lines = ["* CELLS"]
    for cell, (name, ports, devices) in THIRD_CELLS.items():
        lines.append(f".subckt {name} {ports} VDD VSS")
        lines += [device(device_name, kind, d, g, s, *sizes[cell][device_name])
                  for device_name, kind, d, g, s in devices]
        lines.append(".ends")
    # a coarse selector's input: the signal devices of the mux's outer tri-state, held disabled
    mux = sizes["dco_mux"]
    lines.append(".subckt selector A VDD VSS")
    lines += [device("MP3", "p", "po", "A", "VDD", *mux["MP3"]), device("MP4", "p", "Y", "VDD", "po", *mux["MP4"]),
              device("MN4", "n", "Y", "VSS", "no", *mux["MN4"]), device("MN3", "n", "no", "A", "VSS", *mux["MN3"])]
    lines.append(".ends")
    lines.append(".subckt chain A Y VDD VSS")
    lines += [device(name, kind, d, g, s, w, l) for name, kind, d, g, s, w, l in CHAIN_INVERTER]
    lines.append(".ends")
    return lines


def ccds(copy, rt_load, **given):
    """One copy of the CCDS with its nodes named after the copy, unless given, and each part on its own supply."""
    def node(name):
        return given.get(name, f"{name}_{copy}")

    supply = {part: f"v{part}_{copy}" for part in PARTS}
    lines = [f"V{part}_{copy} {supply[part]} 0 {{vdd}}" for part in PARTS]
    lines += [
        f"Xpol_entry_{copy} {node('entry')} {node('ym')} {node('s')} {node('sn')} {supply['pol_entry']} 0 pol_entry",
        f"Xmux_{copy} {node('back')} {node('ym')} {node('m')} {node('mux_sel')} {node('mux_seln')} {supply['mux']} 0 "
        "mux",
        f"Xpol_exit_{copy} {node('m')} {node('yd')} {node('sn')} {node('s')} {supply['pol_exit']} 0 pol_exit",
        f"Xdemux_{copy} {node('m')} {node('i')} {node('yd')} {node('exit')} {node('demux_sel')} "
        f"{node('demux_seln')} {node('en')} {node('enn')} {supply['demux']} 0 demux",
        f"Xstdc_{copy} {node('i')} {node('rt')} {supply['stdc']} 0 stdc",
        f"Xret_{copy} {node('rt')} {node('r1')} {node('back')} {supply['ret']} 0 ret",
        f"Crt_{copy} {node('rt')} 0 {rt_load:.4g}",
        f"Xexit_cts_{copy} {node('exit')} exit_cts_{copy} 0 vdd vdd 0 cts",
        f"Xexit_selector_{copy} {node('exit')} vdd 0 selector",
    ]
    return lines


def driver(copy, source, entry):
    """Two dco_hdc cells with their feedback off, which give ENTRY the ramp of a cell of the outer loop."""
    return [f"Xdrive1_{copy} {source} drive_{copy} 0 vdd vdd 0 hdc",
            f"Xdrive2_{copy} drive_{copy} {entry} 0 vdd vdd 0 hdc"]


def control(stop, measures):
    return ["", ".control", f"tran 1p {stop:.4g} 0 2p", "let half = 0.5*v(vdd)[0]", 'set half = "$&half"',
            *measures, "quit", ".endc", "", ".end", ""]


def quiet(line):
    return f"{line} > /dev/null"


def echo(name, expression=None):
    lines = [] if expression is None else [f"let {name} = {expression}"]
    return lines + [f'echo "{name} = $&{name}"']


# INNER LOOP

def inner_names():
    first, last = SETTLE + 1, SETTLE + 1 + PERIODS
    names = []
    for copy in ("a", "b"):
        names += [f"{copy}_rise_{j}" for j in range(first, last + 1)]
        names += [f"{copy}_fall_{j}" for j in range(first, last + 1)]
        names += [f"{copy}_charge_{part}" for part in PARTS]
    return names


def inner_deck(sizes, rt_load):
    """The free-running inner loop, twice: M starts low in copy a and high in copy b."""
    lines = ["* Third form of the CCDS, free-running inner loop with the mux inner and the latch holding", ""]
    lines += third_cells(sizes)
    lines += ["", "* SUPPLIES AND SELECTS",
              "Vdd vdd 0 {vdd}",
              "Vhold hold 0 PWL(0 0 0.1n 0 0.12n {vdd})", "Vholdn holdn 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0)",
              "Vinner inner 0 PWL(0 0 0.2n 0 0.22n {vdd})", "Vinnern innern 0 PWL(0 {vdd} 0.2n {vdd} 0.22n 0)",
              "", "* RINGS",
              "* the latch closes before the mux turns inner, and M starts as the complement of ENTRY at s = 0"]
    fixed = dict(s="0", sn="vdd", en="vdd", enn="0", mux_sel="inner", mux_seln="innern", demux_sel="hold",
                 demux_seln="holdn")
    lines += ccds("a", rt_load, entry="vdd", **fixed)
    lines += ccds("b", rt_load, entry="0", **fixed)

    first, last = SETTLE + 1, SETTLE + 1 + PERIODS
    measures = []
    for copy in ("a", "b"):
        for j in range(first, last + 1):
            for edge in ("rise", "fall"):
                measures.append(quiet(f"meas tran {copy}_{edge}_{j} when v(m_{copy})=$half {edge}={j}"))
                measures += echo(f"{copy}_{edge}_{j}")
        for part in PARTS:
            name = f"{copy}_charge_{part}"
            measures.append(quiet(f"meas tran {name} integ i(V{part}_{copy}) from={copy}_rise_{first} "
                                  f"to={copy}_rise_{last}"))
            measures += echo(name)
    return "\n".join(lines + control(INNER_STOP, measures))


def figure(values, name, where):
    if name not in values:
        raise RingError(f"{where}: the run printed no {name}")
    return values[name]


def inner_copy(values, copy, vdd, where):
    """Passes and energies of one copy over the round trips read."""
    first, last = SETTLE + 1, SETTLE + 1 + PERIODS
    rises = [figure(values, f"{copy}_rise_{j}", where) for j in range(first, last + 1)]
    falls = [figure(values, f"{copy}_fall_{j}", where) for j in range(first, last + 1)]
    passes_a, passes_b = [], []
    for begin, end in zip(rises, rises[1:]):
        inside = [fall for fall in falls if begin < fall < end]
        if len(inside) != 1:
            raise RingError(f"{where}: copy {copy} has {len(inside)} falls of M in the round trip from "
                            f"{begin * 1e9:.3f} ns")
        passes_a.append(inside[0] - begin)
        passes_b.append(end - inside[0])
    charges = {part: figure(values, f"{copy}_charge_{part}", where) for part in PARTS}
    t_rt = (rises[-1] - rises[0]) / PERIODS
    return {"t_pass": t_rt / 2, "t_pass_a": statistics.fmean(passes_a), "t_pass_b": statistics.fmean(passes_b),
            "t_rt": t_rt, "energy_ring": -sum(charges.values()) * vdd / PERIODS,
            "energy_return": -charges["ret"] * vdd / PERIODS}


def inner_figures(values, vdd, where="inner loop"):
    """The mean of both copies, which start the ring with M low and with M high, and the passes of each."""
    low, high = (inner_copy(values, copy, vdd, where) for copy in ("a", "b"))
    out = {name: (low[name] + high[name]) / 2 for name in low}
    for name in ("t_pass_a", "t_pass_b"):
        out[f"{name}_from_low"] = low[name]
        out[f"{name}_from_high"] = high[name]
    return out


# BYPASS PASS

BYPASS_NAMES = tuple(f"bypass_{edge}_s{parity}" for parity in (0, 1) for edge in ("rise", "fall"))


def bypass_deck(sizes, rt_load):
    """ENTRY to EXIT with the mux outer and the latch open, once at each value of s."""
    lines = ["* Third form of the CCDS, bypass pass from ENTRY to EXIT at s = 0 and s = 1", ""]
    lines += third_cells(sizes)
    lines += ["", "* SUPPLIES AND INPUT", "Vdd vdd 0 {vdd}",
              "Vsource source 0 PWL(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)", "", "* PASSES"]
    measures = []
    for parity in (0, 1):
        copy = f"s{parity}"
        levels = ("vdd", "0") if parity else ("0", "vdd")
        lines += driver(copy, "source", f"entry_{copy}")
        lines += ccds(copy, rt_load, s=levels[0], sn=levels[1], en="vdd", enn="0", mux_sel="0", mux_seln="vdd",
                      demux_sel="0", demux_seln="vdd")
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            name = f"bypass_{edge}_{copy}"
            measures.append(quiet(f"meas tran {name} trig v(entry_{copy}) val=$half {edge}=1 "
                                  f"targ v(exit_{copy}) val=$half {other}=1"))
            measures += echo(name)
    return "\n".join(lines + control(BYPASS_STOP, measures))


def bypass_figures(values, where="bypass pass"):
    out = {name: figure(values, name, where) for name in BYPASS_NAMES}
    for parity in (0, 1):
        out[f"bypass_pass_s{parity}"] = (out[f"bypass_rise_s{parity}"] + out[f"bypass_fall_s{parity}"]) / 2
    return out


# CLOSED RUN

def lookup(function, count):
    """A d_lut table of count inputs, input j being bit j of the entry's index."""
    return "".join("1" if function(*((index >> j) & 1 for j in range(count))) else "0"
                   for index in range(2 ** count))


def selects(copy, passes, parity):
    """Ideal logic that sequences MUX_SEL, DEMUX_SEL and s from ENTRY, RT, EXIT and YD.

    Two counters hold the edges of RT and of YD since the last ENTRY edge. MUX_SEL and s take the half from
    ENTRY, which is high through half 0. DEMUX_SEL takes it from EXIT, which is high through half 0 up to its
    exit edge, so that the latch closes for the next half before that half's entry edge arrives.
    """
    bits = (max(passes) + 1).bit_length()
    count = [f"n{j}_{copy}" for j in range(bits)]
    data_bits = (max(passes) + 2).bit_length()
    data = [f"y{j}_{copy}" for j in range(data_bits)]
    held = f"entry_late_{copy}"

    def half(entry):
        return 0 if entry else 1

    def number(*bit):
        return sum(value << j for j, value in enumerate(bit))

    def inner(entry, *bit):
        k, n = passes[half(entry)], number(*bit)
        return k > 0 and 1 <= n <= k

    # YD toggles once per M edge and once more when s flips, which it must have followed before the latch opens
    def latch(exit_, entry, *bit):
        k, n, y = passes[1 - exit_], number(*bit[:bits]), number(*bit[bits:])
        return k > 0 and (exit_ != entry or n < k or y < k + k % 2)

    def flip(entry, *bit):
        return passes[half(entry)] % 2 == 1 and number(*bit) == 1

    def gate(name, function, inputs, rise, fall):
        table = lookup(function, len(inputs))
        inverse = "".join("1" if value == "0" else "0" for value in table)
        return [f"A{name}_{copy} [{' '.join(inputs)}] {name}_d_{copy} {name}_{copy}",
                f".model {name}_{copy} d_lut(table_values=\"{table}\" rise_delay={rise:.4g} fall_delay={fall:.4g})",
                f"A{name}n_{copy} [{' '.join(inputs)}] {name}n_d_{copy} {name}n_{copy}",
                f".model {name}n_{copy} d_lut(table_values=\"{inverse}\" rise_delay={fall:.4g} fall_delay={rise:.4g})"]

    lines = [f"Asense_{copy} [entry_{copy} rt_{copy} exit_{copy} yd_{copy}] "
             f"[entry_d_{copy} rt_d_{copy} exit_d_{copy} yd_d_{copy}] sense",
             f"Aentry_late_{copy} entry_d_{copy} {held} late",
             f"Aentry_edge_{copy} [entry_d_{copy} {held}] entry_edge_{copy} pulse"]
    for node, outputs in (("rt", count), ("yd", data)):
        lines += [f"A{node}_late_{copy} {node}_d_{copy} {node}_late_{copy} late",
                  f"A{node}_edge_{copy} [{node}_d_{copy} {node}_late_{copy}] {node}_edge_{copy} pulse"]
        clock = f"{node}_edge_{copy}"
        for output in outputs:
            lines.append(f"A{output} one {clock} NULL entry_edge_{copy} {output} {output}n count")
            clock = f"{output}n"
    lines += gate("mux", inner, [held] + count, INNER, INNER)
    lines += gate("demux", latch, [f"exit_d_{copy}", held] + count + data, LATCH_CLOSE, LATCH_OPEN)
    digital = [f"mux_d_{copy}", f"muxn_d_{copy}", f"demux_d_{copy}", f"demuxn_d_{copy}"]
    analog = [f"mux_sel_{copy}", f"mux_seln_{copy}", f"demux_sel_{copy}", f"demux_seln_{copy}"]
    if parity is None:
        lines += [f"Aflip_{copy} [{' '.join([held] + count)}] flip_d_{copy} flip_{copy}",
                  f".model flip_{copy} d_lut(table_values=\"{lookup(flip, 1 + bits)}\" rise_delay={FLIP:.4g} "
                  f"fall_delay={FLIP:.4g})",
                  f"Aparity_{copy} one flip_d_{copy} NULL NULL s_d_{copy} sn_d_{copy} parity"]
        digital += [f"s_d_{copy}", f"sn_d_{copy}"]
        analog += [f"s_{copy}", f"sn_{copy}"]
    lines.append(f"Adrive_{copy} [{' '.join(digital)}] [{' '.join(analog)}] drive")
    return lines


def crossings(name, vector, edge, level=None):
    """Control lines that print every crossing of a node in order, up to EDGE_LIMIT, and their count.

    With level, the voltage of that node at each crossing is printed as well.
    """
    lines = ["let k = 1", f"while k <= {EDGE_LIMIT}", "let t = -1",
             quiet(f"meas tran t when {vector}=$half {edge}=$&k"), "if t < 0", "break", "end",
             f'echo "{name}_$&k = $&t"']
    if level:
        lines += [quiet(f"meas tran level find {level} when {vector}=$half {edge}=$&k"),
                  f'echo "{name}_level_$&k = $&level"']
    return lines + ["let k = k + 1", "end", f"let {name}_count = k - 1", f'echo "{name}_count = $&{name}_count"']


def closed_deck(sizes, rt_load, run):
    """The CCDS closed from EXIT to ENTRY through a chain of its own, with the selects sequenced from its nodes."""
    copy, passes, parity = run
    lines = ["* Third form of the CCDS, closed from EXIT back to ENTRY, selects sequenced by ideal logic", ""]
    lines += third_cells(sizes)
    lines += ["", "* SUPPLIES AND ENABLE", "Vdd vdd 0 {vdd}",
              "Ven en 0 PWL(0 0 0.3n 0 0.32n {vdd})", "Venn enn 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)",
              "", "* SELECT LOGIC",
              "Aone one high", ".model high d_pullup(load=0)",
              ".model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
              ".model late d_buffer(rise_delay=5e-12 fall_delay=5e-12)",
              ".model pulse d_xor(rise_delay=1e-12 fall_delay=1e-12)",
              "* the counter starts above every pass count, so that the selects stay outer until the first entry",
              ".model count d_tff(ic=1 clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
              ".model parity d_tff(ic=0 clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
              f".model drive dac_bridge(out_low=0 out_high={{vdd}} t_rise={SELECT_RAMP:.4g} t_fall={SELECT_RAMP:.4g})"]
    lines += ["", f"* C1 = {sum(passes)}, k0 = {passes[0]}, k1 = {passes[1]}"
              + ("" if parity is None else f", s held at {parity}")]
    given = {} if parity is None else {"s": "vdd" if parity else "0", "sn": "0" if parity else "vdd"}
    lines += ccds(copy, rt_load, en="en", enn="enn", **given)
    lines.append(f"Ecopy_{copy} exit_copy_{copy} 0 exit_{copy} 0 1")
    node = f"exit_copy_{copy}"
    for j in range(1, CHAIN_STAGES + 1):
        lines += [f"Xchain{j}_{copy} {node} chain{j}_{copy} vdd 0 chain",
                  f"Cchain{j}_{copy} chain{j}_{copy} 0 {CHAIN_LOAD:.4g}"]
        node = f"chain{j}_{copy}"
    lines += driver(copy, node, f"entry_{copy}")
    lines += selects(copy, passes, parity)
    level = f"v(s_{copy})" if parity is None else None
    measures = crossings(f"{copy}_entry_rise", f"v(entry_{copy})", "rise", level)
    measures += crossings(f"{copy}_entry_fall", f"v(entry_{copy})", "fall", level)
    measures += crossings(f"{copy}_exit", f"v(exit_{copy})", "cross")
    measures += crossings(f"{copy}_m", f"v(m_{copy})", "cross")
    return "\n".join(lines + control(CLOSED_STOP, measures))


def closed_names(run):
    return [f"{run[0]}_{node}_count" for node in ("entry_rise", "entry_fall", "exit", "m")]


def series(values, name, where):
    count = figure(values, f"{name}_count", where)
    if count >= EDGE_LIMIT:
        raise RingError(f"{where}: {name} has {EDGE_LIMIT} crossings or more, beyond what the run prints")
    return [figure(values, f"{name}_{k}", where) for k in range(1, round(count) + 1)]


def check_halves(entry, exit_, toggles=None, passes=None, where="closed run"):
    """Every half, from one ENTRY edge to the next, holds exactly one EXIT edge and 1 + k edges of M, and every
    interval between EXIT edges holds exactly one ENTRY edge. Half 0 starts on the first ENTRY edge."""
    if not entry or not exit_:
        raise RingError(f"{where}: ENTRY or EXIT never toggles")
    if exit_[0] > entry[0]:
        raise RingError(f"{where}: ENTRY toggles at {entry[0] * 1e9:.3f} ns before EXIT has started the loop")
    for number, (begin, end) in enumerate(zip(entry, entry[1:])):
        found = sum(begin < time < end for time in exit_)
        if found != 1:
            raise RingError(f"{where}: the half from {begin * 1e9:.3f} ns holds {found} EXIT edges, not one")
        if toggles is not None:
            wanted = 1 + passes[number % 2]
            found = sum(begin < time < end for time in toggles)
            if found != wanted:
                raise RingError(f"{where}: the half from {begin * 1e9:.3f} ns holds {found} edges of M, not {wanted}")
    for begin, end in zip(exit_, exit_[1:]):
        found = sum(begin < time < end for time in entry)
        if found != 1:
            raise RingError(f"{where}: between the EXIT edges at {begin * 1e9:.3f} and {end * 1e9:.3f} ns ENTRY has "
                            f"{found} edges, not one")


def closed_periods(values, copy, passes, where):
    """Periods read from the rising and from the falling ENTRY edges, each with the level of s at its start."""
    rises = series(values, f"{copy}_entry_rise", where)
    falls = series(values, f"{copy}_entry_fall", where)
    if not rises or (falls and falls[0] < rises[0]):
        raise RingError(f"{where}: ENTRY does not start with a rising edge")
    check_halves(sorted(rises + falls), series(values, f"{copy}_exit", where), series(values, f"{copy}_m", where),
                 passes, where)
    out = {}
    for edge, times in (("rise", rises), ("fall", falls)):
        if len(times) < CLOSED_SETTLE + CLOSED_PERIODS + 1:
            raise RingError(f"{where}: ENTRY has only {len(times)} {edge} edges, fewer than the "
                            f"{CLOSED_SETTLE + CLOSED_PERIODS + 1} that the periods need")
        window = range(CLOSED_SETTLE, CLOSED_SETTLE + CLOSED_PERIODS)
        levels = [values.get(f"{copy}_entry_{edge}_level_{j + 1}") for j in window]
        out[edge] = [(times[j + 1] - times[j], level) for j, level in zip(window, levels)]
    return out


def alternation(periods, vdd, where):
    """The mean period that starts with s = 1 less the one that starts with s = 0; s must alternate."""
    parities = []
    for _, level in periods:
        if level is None:
            raise RingError(f"{where}: the run printed no level of s")
        parities.append(level > vdd / 2)
    if any(first == second for first, second in zip(parities, parities[1:])):
        raise RingError(f"{where}: s does not alternate from period to period")
    high = [period for (period, _), parity in zip(periods, parities) if parity]
    low = [period for (period, _), parity in zip(periods, parities) if not parity]
    return statistics.fmean(high) - statistics.fmean(low)


def closed_figures(values, vdd, copies=CLOSED):
    out = {}
    even = {}
    for copy, passes, parity in copies:
        where = f"closed run {copy}"
        periods = closed_periods(values, copy, passes, where)
        if parity is None:
            out["alternation_rise"] = alternation(periods["rise"], vdd, where)
            out["alternation_fall"] = alternation(periods["fall"], vdd, where)
        else:
            even[parity] = statistics.fmean(period for period, _ in periods["rise"])
    if len(even) == 2:
        out["even_difference"] = even[1] - even[0]
    return out


# RUNS

def third_runs(sizes, rt_load, corners, build, stem="ring3", closed=CLOSED, bypass=True):
    """The printed values of the decks per corner, keyed by deck. Each closed run has a deck of its own."""
    folder = Path(build) / "ring"
    folder.mkdir(parents=True, exist_ok=True)
    decks = {"inner": (inner_deck(sizes, rt_load), inner_names())}
    if bypass:
        decks["bypass"] = (bypass_deck(sizes, rt_load), BYPASS_NAMES)
    for run in closed:
        decks[f"closed_{run[0]}"] = (closed_deck(sizes, rt_load, run), closed_names(run))
    paths = {}
    for deck_name, (text, _) in decks.items():
        paths[deck_name] = folder / f"{stem}_{deck_name}.sp"
        paths[deck_name].write_text(text)

    # every deck at once, each at its corners in parallel: one ngspice thread per run
    def one(deck_name):
        return deck_name, units.run_deck(paths[deck_name], corners, build=build, names=decks[deck_name][1])

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        return dict(pool.map(one, decks))


def third_figures(found, corner, closed=CLOSED):
    out = inner_figures(found["inner"][corner.name], corner.vdd, f"inner loop at {corner.name}")
    if "bypass" in found:
        out.update(bypass_figures(found["bypass"][corner.name], f"bypass pass at {corner.name}"))
    values = {}
    for run in closed:
        values.update(found[f"closed_{run[0]}"][corner.name])
    out.update(closed_figures(values, corner.vdd, closed))
    return out


def third_context(build):
    design = Path(os.path.relpath(DESIGN))
    try:
        return size.prepare(design, build=Path(build), form="third")
    except size.SizeError as error:
        raise RingError(str(error)) from None


def select_corners(spec, names):
    if not names:
        return spec.corners
    unknown = [name for name in names if name not in spec.corners]
    if unknown:
        raise RingError(f"no corner {', '.join(unknown)} in {spec.limits}")
    return {name: spec.corners[name] for name in names}


def measure_third(sizes_path, build=Path("build"), corners=None):
    """The third form's figures per corner from the sizes file, in seconds and joules: {corner: {figure: value}}."""
    context = third_context(build)
    chosen = select_corners(context.spec, corners)
    found = third_runs(read_third(sizes_path), rt_load_of(context), chosen, build)
    return {name: third_figures(found, corner) for name, corner in chosen.items()}


# SKEW OF THE RETURN

def skewed(sizes, sigma):
    """The return with its first inverter's nmos wider by sigma and pmos narrower, the second the reverse."""
    ret = sizes["dco_ret"]
    nominal = {"n": (ret["MN1"][0] + ret["MN2"][0]) / 2, "p": (ret["MP1"][0] + ret["MP2"][0]) / 2}
    shifts = {"MN1": sigma, "MP1": -sigma, "MN2": -sigma, "MP2": sigma}
    table = {}
    for name, (_, length) in ret.items():
        width = round(round((nominal[name[1].lower()] + shifts[name]) / GRID) * GRID, 3)
        if width < 0.15:
            raise RingError(f"a skew of {sigma:+g} um leaves dco_ret {name} at {width:g} um, below the kit's 0.15 um")
        table[name] = (width, length)
    return {**sizes, "dco_ret": table}


def zero_of(points):
    """The sigma at which the first difference changes sign, linear between the points around it."""
    for x, y in points:
        if y == 0:
            return x
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 < 0) != (y1 < 0):
            return x0 - y0 * (x1 - x0) / (y1 - y0)
    return None


def skew_sweep(sizes_path, build=Path("build"), sigmas=SIGMAS):
    """t_pass_a - t_pass_b and alternation_rise at tt per skew, and the skew that zeroes the first."""
    context = third_context(build)
    corner = context.spec.corners["tt"]
    sizes = read_third(sizes_path)
    rt_load = rt_load_of(context)
    closed = CLOSED[:1]

    def one(sigma):
        stem = f"ring3_skew_{'m' if sigma < 0 else 'p'}{round(abs(sigma) * 1000):03d}"
        found = third_runs(skewed(sizes, sigma), rt_load, {"tt": corner}, build, stem, closed, bypass=False)
        figures = third_figures(found, corner, closed)
        return sigma, figures["t_pass_a"] - figures["t_pass_b"], figures["alternation_rise"]

    # one corner per run, three runs at a time
    with ThreadPoolExecutor(max_workers=3) as pool:
        rows = list(pool.map(one, sorted(sigmas)))
    return rows, zero_of([(sigma, difference) for sigma, difference, _ in rows])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the inner ring of the model with ngspice.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", help="markdown file whose ring block is rewritten")
    parser.add_argument("--third", metavar="SIZES", help="run the third form's benches on this sizes file instead")
    parser.add_argument("--corners", nargs="+", help="corners of the third form's runs, every corner by default")
    parser.add_argument("--skew-sweep", action="store_true", help="sweep the skew of the third form's return at tt")
    parser.add_argument("--sigma", type=float, nargs="+", default=SIGMAS, help="skews of the sweep in um")
    args = parser.parse_args(argv)
    if args.skew_sweep and not args.third:
        parser.error("--skew-sweep needs --third")
    if args.third:
        return third_main(args)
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


# COMPARISON WITH THE MODEL
# figure, bound on the error as a fraction, least bound in seconds or None; the passes of each kind and the
# return's energy are printed without a bound
THIRD_BOUNDS = {
    "t_pass": (0.35, None), "bypass_pass_s0": (0.35, None), "bypass_pass_s1": (0.35, None),
    "energy_ring": (0.15, None), "alternation_rise": (0.35, 3e-12), "alternation_fall": (0.35, 3e-12),
    "even_difference": (0.35, 3e-12), "t_pass_a": None, "t_pass_b": None, "energy_return": None,
}
THIRD_BEGIN = "<!-- ring third: begin -->"
THIRD_END = "<!-- ring third: end -->"
MISS_KIND = "ring"


def predicted_third(context, sizes_path):
    """The model's figures of the sizes file with no wiring and the bench's RT load at every corner."""
    symbols = context.model.SYMBOLS
    load = context.settings["tt"][symbols["exit_pin"]]
    for values in context.settings.values():
        values[symbols["wire"]] = 0.0
        values[symbols["exit_pin"]] = load
    sizes, choices = size.read_sizes(context, sizes_path)
    return size.evaluate(context, sizes, choices).figures


def within(predicted, measured, bound):
    """Whether a prediction lies within the bound of the run: a share of the run, or the least bound in
    seconds where that is larger."""
    share, least = bound
    allowed = abs(measured) * share if least is None else max(abs(measured) * share, least)
    return abs(predicted - measured) <= allowed * (1 + 1e-9)


def compare_third(predicted, measured, misses):
    """Rows (corner, figure, predicted, measured, state) for every figure of THIRD_BOUNDS at every corner."""
    rows = []
    for corner, found in measured.items():
        for name, bound in THIRD_BOUNDS.items():
            if name not in found or name not in predicted.get(corner, {}):
                raise RingError(f"{corner}: no {name} to compare")
            value, run = predicted[corner][name], found[name]
            if bound is None:
                state = "-"
            elif within(value, run, bound):
                state = "yes" if (name, corner) not in misses else "yes, listed as a miss"
            else:
                state = "no, listed miss" if (name, corner) in misses else "no"
            rows.append((corner, name, value, run, state))
    return rows


def third_comparison(rows, misses, sizes_path):
    lines = ["| corner | figure | unit | predicted | schematic run | error | within its bound |",
             "|---|---|---|---|---|---|---|"]
    for corner, name, value, run, state in rows:
        scale, unit = (1e-15, "fJ") if name.startswith("energy") else (1e-12, "ps")
        error = f"{value / run - 1:+.1%}" if run else "-"
        lines.append(f"| {corner} | {name} | {unit} | {value / scale:.1f} | {run / scale:.1f} | {error} | {state} |")
    lines += ["", f"Run by `designs/dco/benches/ring.py --third {sizes_path}` from the repository root, and predicted "
                  "from the same sizes."]
    listed = [(corner, name) for corner, name, *_, state in rows if (name, corner) in misses]
    if listed:
        lines += ["", "Listed misses:", ""]
        lines += [f"- {name} at {corner}: {misses[(name, corner)]}" for corner, name in listed]
    return "\n".join(lines)


def third_main(args):
    build = Path(args.build)
    try:
        if args.skew_sweep:
            rows, zero = skew_sweep(args.third, build, args.sigma)
            print("| sigma (um) | t_pass_a - t_pass_b (ps) | alternation_rise (ps) |\n|---|---|---|")
            for sigma, difference, rise in rows:
                print(f"| {sigma:+.3f} | {difference * 1e12:+.2f} | {rise * 1e12:+.2f} |")
            print("no zero of t_pass_a - t_pass_b in the sweep" if zero is None
                  else f"t_pass_a - t_pass_b is zero at sigma = {zero:+.4f} um")
            return 0
        context = third_context(build)
        chosen = select_corners(context.spec, args.corners)
        rt_load = rt_load_of(context)
        found = third_runs(read_third(args.third), rt_load, chosen, build)
        measured = {name: third_figures(found, corner) for name, corner in chosen.items()}
        predicted = predicted_third(context, args.third)
        misses = compare.read_misses(DESIGN / compare.MISSES, MISS_KIND)
        rows = compare_third(predicted, measured, misses)
    except (RingError, units.UnitsError, specification.SpecError, size.SizeError, compare.CompareError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    text = third_comparison(rows, misses, args.third)
    if args.report:
        compare.write_block(args.report, text, begin=THIRD_BEGIN, end=THIRD_END)
    print(text)
    print(f"\nRT load {rt_load * 1e15:.2f} fF; EXIT drives one dco_cts cell and one selector")
    for deck_name, values in found.items():
        times = ", ".join(f"{corner} {values[corner][units.RUN_SECONDS]:.0f} s" for corner in chosen)
        print(f"{deck_name}: {times}")
    stale = [f"{name} at {corner}" for corner, name, *_, state in rows if state == "yes, listed as a miss"]
    if stale:
        print("Listed misses that now lie within their bound: " + ", ".join(stale))
    failing = [row for row in rows if row[4] in ("no",)]
    return 1 if failing or stale else 0


if __name__ == "__main__":
    sys.exit(main())

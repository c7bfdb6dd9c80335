"""Unit device figures of the kit, measured per corner from short ngspice runs."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "ihp-sg13g2"
LENGTHS = (0.13, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0)   # um, the channel lengths that the cells may use
LOADS = (5e-15, 15e-15)               # F, the two loads whose delay difference gives a resistance
FAST_RAMP = 40e-12                    # s, full-swing input ramps of the delay runs
SLOW_RAMP = 120e-12
STACKS = LENGTHS                      # um, lengths of the two-device stacks
VARACTOR_LENGTHS = (0.4, 1.0)         # um, two gate lengths separate the area and the edge charge
SHIFT = 0.02                          # V, threshold shift at which the varactor charge is measured again
GM_STEP = 0.05                        # V, gate step below vdd over which gm/Id is taken in saturation
# Two hysteresis cells of unit sizes, each measured in a chain of its own kind: inverter MP1-MN1 and
# feedback tri-state MP2-MN2 (enable MP3-MN3 alike), (w, l). The first switches its output fast against
# the edge at its input, the second slowly, and both leave the input near 0.7 vdd while they fight.
FIGHT_CELLS = {
    "fast": {"MP1": (1.0, 0.13), "MN1": (2.0, 0.13), "MP2": (3.6, 0.13), "MN2": (0.4, 0.13),
             "MP3": (3.6, 0.13), "MN3": (0.4, 0.13)},
    "slow": {"MP1": (2.0, 0.13), "MN1": (0.5, 0.13), "MP2": (0.9, 0.13), "MN2": (0.8, 0.13),
             "MP3": (0.9, 0.13), "MN3": (0.8, 0.13)},
}
TIMEOUT_S = 900     # a guard against a hung run, as jacsize.figures and jacsize.energy have; a run past it fails
SLOPE_RANGE = (-0.1, 1.0)
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "sg13g2_moslv_mismatch.lib",
               "sg13g2_moslv_mod_mismatch.lib")
OSDI_FILES = ("psp103.osdi",)


class UnitsError(Exception):
    pass


def tag(length):
    return f"{round(length * 1000):03d}"


# DECK

def deck(process, vdd, temp):
    """The characterisation deck of one corner. Every device is 1 um wide."""
    lines = [
        f"* unit device figures at {process}, {vdd:g} V, {temp:g} C",
        f".lib cornerMOSlv.lib mos_{process}",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        "Vdd vdd 0 {vdd}",
        "",
        "* INPUT RAMPS",
    ]
    for name, ramp in (("inf", FAST_RAMP), ("ins", SLOW_RAMP)):
        lines.append(f"V{name} {name} 0 PWL(0 0 100p 0 {100e-12 + ramp:.4g} {{vdd}} 1.1n {{vdd}} "
                     f"{1.1e-9 + ramp:.4g} 0)")
    lines += [
        "Vcap cap 0 PWL(0 0 0.1n 0 1.1n {vdd} 2.1n {vdd} 3.1n 0)",
        "",
        "* INVERTERS",
    ]
    for length in LENGTHS:
        t = tag(length)
        for case, source, load in (("a", "inf", LOADS[0]), ("b", "inf", LOADS[1]), ("c", "ins", LOADS[0])):
            out = f"y{t}{case}"
            lines += [
                f"XP{t}{case} {out} {source} vdd vdd sg13_lv_pmos w=1u l={length:g}u ng=1",
                f"XN{t}{case} {out} {source} 0 0 sg13_lv_nmos w=1u l={length:g}u ng=1",
                f"C{t}{case} {out} 0 {load:.4g}",
            ]
    lines += ["", "* TWO-DEVICE STACKS"]
    for length in STACKS:
        t = tag(length)
        for case, load in (("a", LOADS[0]), ("b", LOADS[1])):
            out = f"z{t}{case}"
            lines += [
                f"XPS{t}{case}1 zp{t}{case} inf vdd vdd sg13_lv_pmos w=1u l={length:g}u ng=1",
                f"XPS{t}{case}2 {out} inf zp{t}{case} vdd sg13_lv_pmos w=1u l={length:g}u ng=1",
                f"XNS{t}{case}2 {out} inf zn{t}{case} 0 sg13_lv_nmos w=1u l={length:g}u ng=1",
                f"XNS{t}{case}1 zn{t}{case} inf 0 0 sg13_lv_nmos w=1u l={length:g}u ng=1",
                f"CS{t}{case} {out} 0 {load:.4g}",
            ]
    lines += [
        "",
        "* GATE AND DRAIN CHARGE",
        "* gates swing with source and drain on the rail where the device starts off, drains swing with the gate off",
        "VgN1 cap gn1 0",
        "XGN1 0 gn1 0 0 sg13_lv_nmos w=1u l=1u ng=1",
        "VgN2 cap gn2 0",
        "XGN2 0 gn2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "VgP1 cap gp1 0",
        "XGP1 vdd gp1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1",
        "VgP2 cap gp2 0",
        "XGP2 vdd gp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        "VdN cap dn 0",
        "XDN dn 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "VdP cap dp 0",
        "XDP dp vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        "",
        "* VARACTORS",
        "* source and drain on the rail that lets the channel invert (on) or keeps it off (off)",
    ]
    for length in VARACTOR_LENGTHS:
        t = tag(length)
        lines += [
            f"VvNon{t} cap vnon{t} 0",
            f"XVNon{t} 0 vnon{t} 0 0 sg13_lv_nmos w=1u l={length:g}u ng=1",
            f"VvNoff{t} cap vnoff{t} 0",
            f"XVNoff{t} vdd vnoff{t} vdd 0 sg13_lv_nmos w=1u l={length:g}u ng=1",
            f"VvPon{t} cap vpon{t} 0",
            f"XVPon{t} vdd vpon{t} vdd vdd sg13_lv_pmos w=1u l={length:g}u ng=1",
            f"VvPoff{t} cap vpoff{t} 0",
            f"XVPoff{t} 0 vpoff{t} 0 vdd sg13_lv_pmos w=1u l={length:g}u ng=1",
        ]
    lines += [
        "* the same varactors with source, drain and body moved by the shift, which raises |Vt| by it",
        f"Vsh0n sh0n 0 {SHIFT:g}",
        f"Vsh1n sh1n 0 {{vdd+{SHIFT:g}}}",
        f"Vsh0p sh0p 0 {-SHIFT:g}",
        f"Vsh1p sh1p 0 {{vdd-{SHIFT:g}}}",
    ]
    for length in VARACTOR_LENGTHS:
        t = tag(length)
        lines += [
            f"VvNons{t} cap vnons{t} 0",
            f"XVNons{t} sh0n vnons{t} sh0n sh0n sg13_lv_nmos w=1u l={length:g}u ng=1",
            f"VvNoffs{t} cap vnoffs{t} 0",
            f"XVNoffs{t} sh1n vnoffs{t} sh1n sh0n sg13_lv_nmos w=1u l={length:g}u ng=1",
            f"VvPons{t} cap vpons{t} 0",
            f"XVPons{t} sh1p vpons{t} sh1p sh1p sg13_lv_pmos w=1u l={length:g}u ng=1",
            f"VvPoffs{t} cap vpoffs{t} 0",
            f"XVPoffs{t} sh0p vpoffs{t} sh0p sh1p sg13_lv_pmos w=1u l={length:g}u ng=1",
        ]
    lines += [
        "",
        "* FEEDBACK FIGHT",
        "* chains of unit hysteresis cells, the third with its feedback off (f) and on (n)",
    ]
    for cell, sizes in FIGHT_CELLS.items():
        lines.append(f".subckt unit_hdc_{cell} a y f fn vdd")
        for name, (w, l) in sizes.items():
            kind = "pmos" if name.startswith("MP") else "nmos"
            body = "vdd" if kind == "pmos" else "0"
            drain, gate, source = {"MP1": ("y", "a", "vdd"), "MN1": ("y", "a", "0"), "MP2": ("a", "y", "pm"),
                                   "MN2": ("a", "y", "nm"), "MP3": ("pm", "fn", "vdd"),
                                   "MN3": ("nm", "f", "0")}[name]
            lines.append(f"X{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={w:g}u l={l:g}u ng=1")
        lines.append(".ends")
        for case, (f, fn) in (("f", ("0", "vdd")), ("n", ("vdd", "0"))):
            nodes = ["inf"] + [f"h{cell}{case}{i}" for i in range(1, 5)]
            for i in range(4):
                enable = (f, fn) if i == 2 else ("0", "vdd")
                lines.append(f"XH{cell}{case}{i} {nodes[i]} {nodes[i + 1]} {enable[0]} {enable[1]} vdd "
                             f"unit_hdc_{cell}")
    lines += [
        "",
        "* THRESHOLDS AND SATURATION CURRENTS",
        "* the gate drive at which a device carries 100 nA times W/L with 50 mV across it, and devices with vdd",
        "* across them",
        "Vgt gt 0 0",
        "Vtn tdn 0 0.05",
        "Vtp tdp 0 {vdd-0.05}",
        "Egp tgp 0 vol='{vdd}-v(gt)'",
    ]
    for length in LENGTHS:
        t = tag(length)
        lines += [
            f"Vtn{t} tdn tdn{t} 0",
            f"XTN{t} tdn{t} gt 0 0 sg13_lv_nmos w=1u l={length:g}u ng=1",
            f"Vtp{t} tdp tdp{t} 0",
            f"XTP{t} tdp{t} tgp vdd vdd sg13_lv_pmos w=1u l={length:g}u ng=1",
            f"Vsn{t} vdd sdn{t} 0",
            f"XSN{t} sdn{t} gt 0 0 sg13_lv_nmos w=1u l={length:g}u ng=1",
            f"Vsp{t} sdp{t} 0 0",
            f"XSP{t} sdp{t} tgp vdd vdd sg13_lv_pmos w=1u l={length:g}u ng=1",
        ]

    lines += ["", ".control", "tran 0.2p 3.2n 0 0.5p"]
    half = vdd / 2
    low, high = 0.2 * vdd, 0.8 * vdd
    quiet = " > /dev/null"

    def echo(name, expression):
        lines.append(f"let {name} = {expression}")
        lines.append(f'echo "{name} = $&{name}"')

    for length in LENGTHS:
        t = tag(length)
        for case, source in (("a", "inf"), ("b", "inf"), ("c", "ins")):
            out = f"y{t}{case}"
            lines += [
                f"meas tran f{t}{case} trig v({source}) val={half:g} rise=1 targ v({out}) val={half:g} fall=1{quiet}",
                f"meas tran r{t}{case} trig v({source}) val={half:g} fall=1 targ v({out}) val={half:g} rise=1{quiet}",
            ]
            echo(f"fall_{t}{case}", f"f{t}{case}")
            echo(f"rise_{t}{case}", f"r{t}{case}")
        for case in ("a", "b"):
            out = f"y{t}{case}"
            lines += [
                f"meas tran sf{t}{case} trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1{quiet}",
                f"meas tran sr{t}{case} trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1{quiet}",
            ]
            echo(f"slew_fall_{t}{case}", f"sf{t}{case}")
            echo(f"slew_rise_{t}{case}", f"sr{t}{case}")
    for length in STACKS:
        t = tag(length)
        for case in ("a", "b"):
            out = f"z{t}{case}"
            lines += [
                f"meas tran sfs{t}{case} trig v(inf) val={half:g} rise=1 targ v({out}) val={half:g} fall=1{quiet}",
                f"meas tran srs{t}{case} trig v(inf) val={half:g} fall=1 targ v({out}) val={half:g} rise=1{quiet}",
            ]
            echo(f"stack_fall_{t}{case}", f"sfs{t}{case}")
            echo(f"stack_rise_{t}{case}", f"srs{t}{case}")

    for cell in FIGHT_CELLS:
        for case in ("f", "n"):
            first, third = f"h{cell}{case}1", f"h{cell}{case}3"
            lines += [
                f"meas tran pr{cell}{case} trig v({first}) val={half:g} rise=1 targ v({third}) val={half:g} "
                f"rise=1{quiet}",
                f"meas tran pf{cell}{case} trig v({first}) val={half:g} fall=1 targ v({third}) val={half:g} "
                f"fall=1{quiet}",
            ]
        # the third cell's input falls on the rising pair delay and rises on the falling one
        echo(f"fight_down_{cell}", f"pr{cell}n-pr{cell}f")
        echo(f"fight_up_{cell}", f"pf{cell}n-pf{cell}f")

    # charges are integrated over the rising ramp (0.1 to 1.1 ns) and the falling one (2.1 to 3.1 ns)
    for name, source in (("gate_n_1000", "VgN1"), ("gate_n_130", "VgN2"), ("gate_p_1000", "VgP1"),
                         ("gate_p_130", "VgP2"), ("drain_n", "VdN"), ("drain_p", "VdP")):
        lines.append(f"meas tran q_{name} integ i({source}) from=0.1n to=1.1n{quiet}")
        echo(f"charge_{name}", f"q_{name}")
    for length in VARACTOR_LENGTHS:
        t = tag(length)
        for device in ("Non", "Noff", "Pon", "Poff"):
            for shifted in ("", "s"):
                source = f"Vv{device}{shifted}{t}"
                name = f"{device.lower()}{shifted}_{t}"
                lines += [
                    f"meas tran qr_{name} integ i({source}) from=0.1n to=0.6n{quiet}",
                    f"meas tran qf_{name} integ i({source}) from=2.1n to=2.6n{quiet}",
                ]
                echo(f"varactor_rise_{name}", f"qr_{name}")
                echo(f"varactor_fall_{name}", f"-qf_{name}")

    # the sweep runs a little past vdd so that the current at vdd lies inside it
    lines.append("dc Vgt 0 {:g} 1m".format(vdd + 0.01))
    for length in LENGTHS:
        t = tag(length)
        current = 100e-9 / length
        lines += [
            f"meas dc vtn{t} find v(gt) when i(Vtn{t})={current:.6g}{quiet}",
            f"meas dc vtp{t} find v(gt) when i(Vtp{t})={-current:.6g}{quiet}",
        ]
        echo(f"vt_n_{t}", f"vtn{t}")
        echo(f"vt_p_{t}", f"vtp{t}")
        for kind in ("n", "p"):
            for point, level in (("high", vdd), ("low", vdd - GM_STEP)):
                lines.append(f"meas dc i{kind}{point}{t} find i(Vs{kind}{t}) at={level:g}{quiet}")
                echo(f"saturation_{kind}_{point}_{t}", f"i{kind}{point}{t}")
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


# FIGURES

LN2 = math.log(2)


@dataclass(frozen=True)
class Units:
    corner: str
    vdd: float
    figures: dict

    def __getitem__(self, name):
        try:
            return self.figures[name]
        except KeyError:
            raise UnitsError(f"{self.corner}: no unit figure {name}") from None


def expected_raw():
    names = []
    for length in LENGTHS:
        t = tag(length)
        names += [f"{edge}_{t}{case}" for case in "abc" for edge in ("fall", "rise")]
        names += [f"slew_{edge}_{t}{case}" for case in "ab" for edge in ("fall", "rise")]
        names += [f"vt_n_{t}", f"vt_p_{t}"]
        names += [f"saturation_{kind}_{point}_{t}" for kind in ("n", "p") for point in ("high", "low")]
    for length in STACKS:
        names += [f"stack_{edge}_{tag(length)}{case}" for case in "ab" for edge in ("fall", "rise")]
    names += [f"charge_{name}" for name in ("gate_n_1000", "gate_n_130", "gate_p_1000", "gate_p_130",
                                            "drain_n", "drain_p")]
    names += [f"fight_{edge}_{cell}" for cell in FIGHT_CELLS for edge in ("up", "down")]
    for length in VARACTOR_LENGTHS:
        names += [f"varactor_{edge}_{device}{shifted}_{tag(length)}"
                  for device in ("non", "noff", "pon", "poff") for shifted in ("", "s") for edge in ("rise", "fall")]
    return names


def printed(text, where):
    """The name = value lines of an ngspice log, each a finite number and printed once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*) = (\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise UnitsError(f"{where}: {name} is printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise UnitsError(f"{where}: {name} = {value!r} is not a number (a failed measure?)") from None
        if not math.isfinite(values[name]):
            raise UnitsError(f"{where}: {name} = {value} is not finite")
    return values


def parse(text, corner):
    """The figures that the deck echoes, every one of them."""
    raw = printed(text, corner)
    missing = [name for name in expected_raw() if name not in raw]
    if missing:
        raise UnitsError(f"{corner}: the run printed no {', '.join(missing)}")
    return raw


def derive(raw, vdd, corner):
    """Unit figures per um of width (resistances in ohm um, capacitances in F/um2 and F/um)."""
    span = LOADS[1] - LOADS[0]
    ramp = SLOW_RAMP - FAST_RAMP
    figures = {}

    # capacitance
    for kind in ("n", "p"):
        area = (raw[f"charge_gate_{kind}_1000"] - raw[f"charge_gate_{kind}_130"]) / (vdd * (1.0 - 0.13))
        figures[f"c_gate_area_{kind}"] = area
        figures[f"c_gate_edge_{kind}"] = raw[f"charge_gate_{kind}_130"] / vdd - area * 0.13
        figures[f"c_drain_{kind}"] = raw[f"charge_drain_{kind}"] / vdd
    short, long_ = VARACTOR_LENGTHS
    for device in ("non", "noff", "pon", "poff"):
        for edge in ("rise", "fall"):
            q_short = raw[f"varactor_{edge}_{device}_{tag(short)}"]
            q_long = raw[f"varactor_{edge}_{device}_{tag(long_)}"]
            area = (q_long - q_short) / ((long_ - short) * vdd / 2)
            figures[f"c_var_{device}_{edge}_area"] = area
            figures[f"c_var_{device}_{edge}_edge"] = q_short / (vdd / 2) - area * short

            # change of both per volt of |Vt|, from the run with the channel moved by the shift
            d_short = (raw[f"varactor_{edge}_{device}s_{tag(short)}"] - q_short) / SHIFT
            d_long = (raw[f"varactor_{edge}_{device}s_{tag(long_)}"] - q_long) / SHIFT
            area = (d_long - d_short) / ((long_ - short) * vdd / 2)
            figures[f"c_var_{device}_{edge}_area_dvt"] = area
            figures[f"c_var_{device}_{edge}_edge_dvt"] = d_short / (vdd / 2) - area * short

    # drive
    self_load = figures["c_drain_n"] + figures["c_drain_p"]
    for length in LENGTHS:
        t = tag(length)
        for kind, edge, slew in (("n", "fall", "slew_fall"), ("p", "rise", "slew_rise")):
            resistance = (raw[f"{edge}_{t}b"] - raw[f"{edge}_{t}a"]) / (LN2 * span)
            slope = (raw[f"{edge}_{t}c"] - raw[f"{edge}_{t}a"]) / ramp
            figures[f"r_{kind}_{t}"] = resistance
            figures[f"slope_{kind}_{t}"] = slope
            figures[f"ramp_{kind}_{t}"] = (raw[f"{slew}_{t}b"] - raw[f"{slew}_{t}a"]) / 0.6 / (resistance * span)
            figures[f"lag_{kind}_{t}"] = (raw[f"{edge}_{t}a"] - LN2 * resistance * (LOADS[0] + self_load)
                                          - slope * FAST_RAMP)
        figures[f"vt_n_{t}"] = raw[f"vt_n_{t}"]
        figures[f"vt_p_{t}"] = raw[f"vt_p_{t}"]
        for kind in ("n", "p"):
            high, low = raw[f"saturation_{kind}_high_{t}"], raw[f"saturation_{kind}_low_{t}"]
            # a current of the wrong sign or one that falls with more drive is caught by check()
            ratio = high / low if low > 0 and high > 0 else math.nan
            figures[f"gm_id_{kind}_{t}"] = math.log(ratio) / GM_STEP if ratio > 0 else math.nan
    for length in STACKS:
        t = tag(length)
        for kind, edge in (("n", "fall"), ("p", "rise")):
            resistance = (raw[f"stack_{edge}_{t}b"] - raw[f"stack_{edge}_{t}a"]) / (LN2 * span)
            figures[f"r_stack_{kind}_{t}"] = resistance
            figures[f"lag_stack_{kind}_{t}"] = (raw[f"stack_{edge}_{t}a"] - LN2 * resistance * (LOADS[0] + self_load)
                                               - figures[f"slope_{kind}_{t}"] * FAST_RAMP)

    for cell in FIGHT_CELLS:
        for edge in ("up", "down"):
            figures[f"fight_{edge}_{cell}"] = raw[f"fight_{edge}_{cell}"]

    check(figures, vdd, corner)
    return figures


def check(figures, vdd, corner):
    problems = []
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            problems.append(f"{name} = {value!r} is not a finite number")
            continue
        if name.startswith("slope_"):
            # a slow output hides the input ramp, so a long device reads a slope near zero
            if not SLOPE_RANGE[0] < value < SLOPE_RANGE[1]:
                problems.append(f"{name} = {value:g} lies outside {SLOPE_RANGE}")
        elif not name.startswith(("lag_", "c_var_")) and not value > 0:
            problems.append(f"{name} = {value:g} is not positive")
        if name.startswith("vt_") and not value < vdd:
            problems.append(f"{name} = {value:g} V is not below vdd = {vdd:g} V")
    for kind in ("n", "p"):
        for length in STACKS:
            t = tag(length)
            if not figures[f"r_stack_{kind}_{t}"] > figures[f"r_{kind}_{t}"]:
                problems.append(f"r_stack_{kind}_{t} is not above r_{kind}_{t}")
    if problems:
        raise UnitsError(f"{corner}: implausible unit figures:\n  " + "\n  ".join(problems))


# RUNS

def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise UnitsError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise UnitsError(f"no {KIT} under PDK_ROOT={root}")
    return path


def kit_version(root):
    """A digest of the model files and the deck generator, which keys the cache."""
    digest = hashlib.sha256()
    models = root / "libs.tech" / "ngspice"
    for name in MODEL_FILES:
        path = models / "models" / name
        if not path.is_file():
            raise UnitsError(f"the kit lacks {path}")
        digest.update(path.read_bytes())
    for name in OSDI_FILES:
        path = models / "osdi" / name
        if not path.is_file():
            raise UnitsError(f"the kit lacks {path}")
        digest.update(path.read_bytes())
    digest.update(Path(__file__).read_bytes())
    return digest.hexdigest()[:16]


def prepare(folder, root):
    """A run folder with the kit's .spiceinit, held to one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    init = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise UnitsError(f"the kit lacks {init}")
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


def simulate(folder, text, corner):
    """Run one deck in its own folder through spicelib and return the log that ngspice wrote."""
    folder = folder.resolve()
    netlist = folder / "units.sp"
    log = folder / "units.log"
    netlist.write_text(text)
    log.unlink(missing_ok=True)
    NGspiceSimulator.set_compatibility_mode(None)
    try:
        with open(folder / "units.out", "w") as handle:
            code = NGspiceSimulator.run(netlist, timeout=TIMEOUT_S, stdout=handle, stderr=subprocess.STDOUT,
                                        cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise UnitsError(f"{corner}: ngspice did not run: {error}") from error
    if code != 0:
        raise UnitsError(f"{corner}: ngspice exited with {code}; its log is {log}")
    if not log.is_file():
        raise UnitsError(f"{corner}: ngspice wrote no log {log}")
    return log.read_text()


def header(process, vdd, temp):
    """Corner lines for a deck of the project's own, with the kit's corner libraries."""
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{process}",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        "",
    ])


RUN_SECONDS = "run_seconds"


def run_deck(path, corners, build=Path("build"), names=()):
    """Run a deck of the design at every corner and return the name = value lines that it prints.

    The deck's title line comes first, then the corner lines; results are cached like the unit figures,
    keyed by the corner's whole deck as well. Each corner's values also hold RUN_SECONDS, the wall time of
    the ngspice run that made them, which a cached answer carries unchanged.
    """
    path = Path(path)
    if not corners:
        raise UnitsError(f"{path}: no corner to run the deck at")
    try:
        text = path.read_text()
    except OSError as error:
        raise UnitsError(f"cannot read {path}: {error}") from error
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise UnitsError(f"{path}: the first line must be a title comment")
    root = kit_root()
    os.environ["PDK"] = KIT
    cache = Path(build) / "units" / kit_version(root) / path.stem

    def one(corner):
        deck_text = f"{title}\n{header(corner.process, corner.vdd, corner.temp)}{body}"
        # the record is keyed by the whole deck of the corner, so a corner whose supply or temperature
        # changes under the same name is run again
        key = hashlib.sha256(deck_text.encode()).hexdigest()[:12]
        record = cache / f"{corner.name}-{key}.json"
        if record.is_file():
            try:
                values = json.loads(record.read_text())
                if all(isinstance(values.get(name), float) for name in names):
                    return corner.name, values
            except (ValueError, TypeError, AttributeError):
                pass
        folder = cache / corner.name
        prepare(folder, root)
        began = time.monotonic()
        values = printed(simulate(folder, deck_text, corner.name), f"{path} at {corner.name}")
        missing = [name for name in names if name not in values]
        if missing:
            raise UnitsError(f"{path} at {corner.name}: the run printed no {', '.join(missing)}")
        if RUN_SECONDS in values:
            raise UnitsError(f"{path} at {corner.name}: the deck prints {RUN_SECONDS}, which the record keeps")
        values[RUN_SECONDS] = round(time.monotonic() - began, 1)
        record.write_text(json.dumps(values, indent=1, sort_keys=True))
        return corner.name, values

    with ThreadPoolExecutor(max_workers=min(len(corners), os.cpu_count() or 1)) as pool:
        return dict(pool.map(one, corners.values()))


def measure(corner, folder, root):
    prepare(folder, root)
    text = simulate(folder, deck(corner.process, corner.vdd, corner.temp), corner.name)
    raw = parse(text, corner.name)
    return Units(corner.name, corner.vdd, derive(raw, corner.vdd, corner.name))


def load(corners, build=Path("build"), workers=None):
    """Unit figures of every corner, from the cache where the kit and the deck are unchanged."""
    root = kit_root()
    # the kit's .spiceinit builds its model paths from PDK, and spicelib passes the environment on
    os.environ["PDK"] = KIT
    cache = Path(build) / "units" / kit_version(root)
    results = {}
    todo = []
    for corner in corners.values():
        path = cache / f"{corner.name}.json"
        if path.is_file():
            try:
                stored = json.loads(path.read_text())
                if stored["vdd"] == corner.vdd and stored["process"] == corner.process \
                        and stored["temp"] == corner.temp:
                    check(stored["figures"], corner.vdd, corner.name)
                    results[corner.name] = Units(corner.name, corner.vdd, stored["figures"])
                    continue
            except (ValueError, KeyError, TypeError, AttributeError, UnitsError):
                pass
        todo.append(corner)

    def one(corner):
        units = measure(corner, cache / corner.name, root)
        record = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "figures": units.figures}
        (cache / f"{corner.name}.json").write_text(json.dumps(record, indent=1, sort_keys=True))
        return units

    if todo:
        with ThreadPoolExecutor(max_workers=workers or min(len(todo), os.cpu_count() or 1)) as pool:
            for units in pool.map(one, todo):
                results[units.corner] = units
    return {name: results[name] for name in corners}


# MISMATCH

# Devices of each kind at these sizes (w, l in um) are drawn PELGROM_SAMPLES times each, every instance with its
# own draw of the kit's mismatch models. Equal lengths at three widths and equal widths at two lengths separate
# the area term of each spread from the width and length terms.
PELGROM_SIZES = ((0.3, 0.13), (1.2, 0.13), (4.8, 0.13), (0.6, 0.4), (0.3, 1.0), (1.2, 1.0), (4.8, 1.0))
PELGROM_SAMPLES = 200
PELGROM_SEED = 11
PELGROM_CORNER = "tt"
LAW_TOLERANCE = 0.2        # every size's spread lies within this of the fitted law
KIT_TOLERANCE = 0.35       # the fitted threshold coefficient lies within this of the kit's own
KIT_MISMATCH = "sg13g2_moslv_mismatch.lib"
KIT_COEFFICIENT = "sg13g2_lv_{kind}mos_delvto_mm"
TERMS = ("area", "width", "length", "short")


def pelgrom_names(kind, index, sample):
    return f"{kind}{index}x{sample}"


def pelgrom_deck(corner, samples=PELGROM_SAMPLES, seed=PELGROM_SEED):
    """Threshold and saturation current of every drawn device, in one DC sweep of the gate with 50 mV and
    then vdd across the devices."""
    vdd = corner.vdd
    lines = [
        f"* mismatch of sg13_lv_nmos and sg13_lv_pmos at {corner.process}, {vdd:g} V, {corner.temp:g} C",
        f".lib cornerMOSlv.lib mos_{corner.process}_mismatch",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        f".option seed={seed}",
        f".param vdd={vdd:g}",
        f".temp {corner.temp:g}",
        "Vdd vdd 0 {vdd}",
        "Vgt gt 0 0",
        "Vdn dn 0 0.05",
        "Vdp dp 0 {vdd-0.05}",
        "Egp gp 0 vol='{vdd}-v(gt)'",
        "",
        "* DRAWN DEVICES",
    ]
    devices = []
    for kind in ("n", "p"):
        for index, (w, l) in enumerate(PELGROM_SIZES):
            for sample in range(samples):
                name = pelgrom_names(kind, index, sample)
                devices.append((kind, w, l, name))
                if kind == "n":
                    lines += [f"V{name} dn d{name} 0", f"X{name} d{name} gt 0 0 sg13_lv_nmos w={w:g}u l={l:g}u ng=1"]
                else:
                    lines += [f"V{name} dp d{name} 0",
                              f"X{name} d{name} gp vdd vdd sg13_lv_pmos w={w:g}u l={l:g}u ng=1"]
    quiet = " > /dev/null"

    # the results of each sweep are printed before the next one replaces its plot
    lines += ["", ".control", f"dc Vgt 0 {vdd + 0.01:g} 5m"]
    for kind, w, l, name in devices:
        current = 100e-9 * w / l * (1 if kind == "n" else -1)
        lines.append(f"meas dc t{name} find v(gt) when i(V{name})={current:.6g}{quiet}")
    lines += [f'echo "vt_{name} = $&t{name}"' for _, _, _, name in devices]
    lines += ["alter Vdn dc={:g}".format(vdd), "alter Vdp dc=0", f"dc Vgt {vdd - 0.1:g} {vdd + 0.01:g} 5m"]
    for kind, w, l, name in devices:
        lines.append(f"meas dc s{name} find i(V{name}) at={vdd:g}{quiet}")
        lines.append(f"meas dc u{name} find i(V{name}) at={vdd - GM_STEP:g}{quiet}")
    lines += [f'echo "high_{name} = $&s{name}"' for _, _, _, name in devices]
    lines += [f'echo "low_{name} = $&u{name}"' for _, _, _, name in devices]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def sample_spread(values, where):
    if len(values) < 3:
        raise UnitsError(f"{where}: {len(values)} samples give no spread")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spreads(raw, samples=PELGROM_SAMPLES):
    """Per kind and size: the threshold spread (V), the current factor's relative spread and gm/Id in saturation.

    The current factor of a sample is its saturation current at vdd relative to the mean, with the part that its
    threshold explains (gm/Id times its threshold shift) put back, so that the drive current of a device moves by
    the current factor less gm/Id times the threshold shift.
    """
    out = {}
    for kind in ("n", "p"):
        for index, (w, l) in enumerate(PELGROM_SIZES):
            names = [pelgrom_names(kind, index, sample) for sample in range(samples)]
            try:
                thresholds = [raw[f"vt_{name}"] for name in names]
                high = [abs(raw[f"high_{name}"]) for name in names]
                low = [abs(raw[f"low_{name}"]) for name in names]
            except KeyError as error:
                raise UnitsError(f"the mismatch run printed no {error.args[0]}") from None
            where = f"{kind}mos {w:g}/{l:g} um"
            mean_vt, sigma_vt = sample_spread(thresholds, where)
            mean_high = sum(high) / samples
            mean_low = sum(low) / samples
            if not 0 < mean_low < mean_high:
                raise UnitsError(f"{where}: the saturation current does not grow with the gate drive")
            gm_id = math.log(mean_high / mean_low) / GM_STEP
            factors = [current / mean_high - 1 + gm_id * (vt - mean_vt) for current, vt in zip(high, thresholds)]
            _, sigma_beta = sample_spread(factors, where)
            _, sigma_current = sample_spread([current / mean_high for current in high], where)
            out[(kind, w, l)] = {"vt": sigma_vt, "beta": sigma_beta, "current": sigma_current, "gm_id": gm_id}
    return out


def law(coefficients, w, l):
    area, width, length, short = coefficients
    return math.sqrt(area ** 2 / (w * l) + width ** 2 / w ** 2 + length ** 2 / l ** 2 + short ** 2 / l ** 4)


def fit_law(points, where):
    """Coefficients (area, width, length, short) of sigma^2 = A^2 / (W L) + B^2 / W^2 + C^2 / L^2 + D^2 / L^4,
    fitted to {(w, l): sigma} by least squares on the relative error, none of them negative.

    Beside the area term of Pelgrom's law, the kit draws the width and length of every device, whose effect
    falls as 1/W and 1/L. The current of a short pmos follows its length more steeply than 1/L, which the
    last term takes up.
    """
    from scipy.optimize import nnls
    import numpy as np

    if len(points) < len(TERMS) + 1:
        raise UnitsError(f"{where}: {len(points)} sizes cannot both fit and check a law of {len(TERMS)} terms")
    rows, target = [], []
    for (w, l), sigma in points.items():
        if not (isinstance(sigma, float) and math.isfinite(sigma) and sigma > 0):
            raise UnitsError(f"{where}: the spread at {w:g}/{l:g} um is {sigma!r}")
        rows.append([1 / (w * l) / sigma ** 2, 1 / w ** 2 / sigma ** 2, 1 / l ** 2 / sigma ** 2,
                     1 / l ** 4 / sigma ** 2])
        target.append(1.0)
    squares, _ = nnls(np.array(rows), np.array(target))
    coefficients = tuple(math.sqrt(value) for value in squares)
    check_law(coefficients, points, where)
    return coefficients


def check_law(coefficients, points, where):
    """Every measured spread within LAW_TOLERANCE of the law, and an area term in it."""
    if not coefficients[0] > 0:
        raise UnitsError(f"{where}: the spread has no area term, so the Pelgrom law does not hold")
    for (w, l), sigma in points.items():
        error = law(coefficients, w, l) / sigma - 1
        if not abs(error) <= LAW_TOLERANCE:
            raise UnitsError(f"{where}: the law gives {law(coefficients, w, l):.4g} at {w:g}/{l:g} um against "
                             f"{sigma:.4g} measured ({error:+.1%}, more than {LAW_TOLERANCE:.0%})")


def check_kit(area, kit, kind):
    """The fitted threshold coefficient against the kit's own, both in V um."""
    error = area / kit - 1
    if not abs(error) <= KIT_TOLERANCE:
        raise UnitsError(f"{kind}mos: the threshold coefficient {area * 1e3:.3g} mV um lies {error:+.1%} from "
                         f"the kit's {kit * 1e3:.3g} mV um, more than {KIT_TOLERANCE:.0%}")


def kit_coefficient(root, kind):
    """The kit's threshold mismatch coefficient (V um), from its mismatch parameters."""
    path = root / "libs.tech" / "ngspice" / "models" / KIT_MISMATCH
    try:
        text = path.read_text()
    except OSError as error:
        raise UnitsError(f"cannot read {path}: {error}") from error
    name = KIT_COEFFICIENT.format(kind=kind)
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise UnitsError(f"{path}: {name} is set {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise UnitsError(f"{path}: {name} = {found[0]!r} is not a number") from None
    # the kit divides by sqrt(W L) with W and L in um, so the parameter is already in V um
    if not (math.isfinite(value) and value > 0):
        raise UnitsError(f"{path}: {name} = {value} is not a positive number")
    return value


def coefficients_of(measured, kit):
    """The Pelgrom coefficients of both kinds as unit figures, each law checked over every size, and the
    threshold coefficients against the kit's."""
    figures = {}
    for kind in ("n", "p"):
        for quantity in ("vt", "beta"):
            points = {(w, l): value[quantity] for (k, w, l), value in measured.items() if k == kind}
            fitted = fit_law(points, f"{kind}mos {quantity} spread")
            for term, value in zip(TERMS, fitted):
                figures[f"mm_{quantity}_{term}_{kind}"] = value
        check_kit(figures[f"mm_vt_area_{kind}"], kit[kind], kind)
    return figures


def read_pelgrom(path):
    """A cached mismatch record; one that cannot be read is an error, because it stands for a long run."""
    try:
        record = json.loads(Path(path).read_text())
        figures = record["figures"]
        table = record["sizes"]
        kit = record["kit"]
        if not isinstance(figures, dict) or not isinstance(table, list) or not isinstance(kit, dict):
            raise TypeError("figures, sizes and kit must be a table, a list and a table")
        names = {f"mm_{quantity}_{term}_{kind}" for quantity in ("vt", "beta") for term in TERMS for kind in "np"}
        if set(figures) != names:
            raise KeyError(", ".join(sorted(names ^ set(figures))))
        for name, value in list(figures.items()) + list(kit.items()):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise ValueError(f"{name} = {value!r}")
        rows = {}
        for row in table:
            kind, w, l = row["kind"], float(row["w"]), float(row["l"])
            rows[(kind, w, l)] = {key: float(row[key]) for key in ("vt", "beta", "current", "gm_id")}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise UnitsError(f"{path}: not a mismatch record ({type(error).__name__}: {error}); remove it to "
                         "measure again") from None
    return Pelgrom(figures, rows, kit, record.get("seconds"))


@dataclass(frozen=True)
class Pelgrom:
    figures: dict       # Pelgrom coefficients as unit figures
    sizes: dict         # (kind, w, l): measured spreads and gm/Id
    kit: dict           # kind: the kit's threshold coefficient
    seconds: float | None = None


def pelgrom(corners, build=Path("build")):
    """The Pelgrom coefficients, measured once at the typical corner and cached with the unit figures."""
    if PELGROM_CORNER not in corners:
        raise UnitsError(f"the mismatch run needs the {PELGROM_CORNER} corner, which the limits do not list")
    corner = corners[PELGROM_CORNER]
    root = kit_root()
    os.environ["PDK"] = KIT
    kit = {kind: kit_coefficient(root, kind) for kind in ("n", "p")}
    cache = Path(build) / "units" / kit_version(root)
    record = cache / f"mismatch-{corner.name}.json"
    if record.is_file():
        return read_pelgrom(record)

    folder = cache / f"mismatch-{corner.name}"
    prepare(folder, root)
    began = time.monotonic()
    raw = printed(simulate(folder, pelgrom_deck(corner), corner.name), f"mismatch run at {corner.name}")
    measured = spreads(raw)
    figures = coefficients_of(measured, kit)
    rows = [{"kind": kind, "w": w, "l": l, **values} for (kind, w, l), values in measured.items()]
    seconds = round(time.monotonic() - began, 1)
    record.write_text(json.dumps({"figures": figures, "sizes": rows, "kit": kit, "seconds": seconds}, indent=1))
    return Pelgrom(figures, measured, kit, seconds)


def pelgrom_table(record):
    """The coefficients and the spread of every drawn size against its law, as markdown."""
    lines = ["| coefficient | nmos | pmos | unit |", "|---|---|---|---|"]
    units = {"area": "um", "width": "um", "length": "um", "short": "um2"}
    for quantity, label, scale, unit in (("vt", "threshold", 1e3, "mV"), ("beta", "current factor", 100, "%")):
        for term in TERMS:
            values = [record.figures[f"mm_{quantity}_{term}_{kind}"] * scale for kind in ("n", "p")]
            lines.append(f"| {label}, {term} term | {values[0]:.3g} | {values[1]:.3g} | {unit} {units[term]} |")
    lines += ["", f"The kit's own threshold coefficients (sg13g2_lv_nmos_delvto_mm and sg13g2_lv_pmos_delvto_mm in "
                  f"{KIT_MISMATCH}) are {record.kit['n'] * 1e3:.3g} and {record.kit['p'] * 1e3:.3g} mV um.", "",
              "| kind | w (um) | l (um) | threshold (mV) | law | current factor (%) | law | saturation current (%) | "
              "gm/Id (1/V) |", "|---|---|---|---|---|---|---|---|---|"]
    for (kind, w, l), values in sorted(record.sizes.items()):
        vt = law(tuple(record.figures[f"mm_vt_{term}_{kind}"] for term in TERMS), w, l)
        beta = law(tuple(record.figures[f"mm_beta_{term}_{kind}"] for term in TERMS), w, l)
        lines.append(f"| {kind}mos | {w:g} | {l:g} | {values['vt'] * 1e3:.2f} | {vt * 1e3:.2f} | "
                     f"{values['beta'] * 100:.2f} | {beta * 100:.2f} | {values['current'] * 100:.2f} | "
                     f"{values['gm_id']:.2f} |")
    return "\n".join(lines)

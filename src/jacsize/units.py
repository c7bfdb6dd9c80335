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
# Two hysteresis cells of unit sizes, each measured in a chain of its own kind: inverter MP1-MN1 and
# feedback tri-state MP2-MN2 (enable MP3-MN3 alike), (w, l). The first switches its output fast against
# the edge at its input, the second slowly, and both leave the input near 0.7 vdd while they fight.
FIGHT_CELLS = {
    "fast": {"MP1": (1.0, 0.13), "MN1": (2.0, 0.13), "MP2": (3.6, 0.13), "MN2": (0.4, 0.13),
             "MP3": (3.6, 0.13), "MN3": (0.4, 0.13)},
    "slow": {"MP1": (2.0, 0.13), "MN1": (0.5, 0.13), "MP2": (0.9, 0.13), "MN2": (0.8, 0.13),
             "MP3": (0.9, 0.13), "MN3": (0.8, 0.13)},
}
TIMEOUT_S = 300
SLOPE_RANGE = (-0.1, 1.0)
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")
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
        "* THRESHOLDS",
        "* the gate drive at which a device carries 100 nA times W/L with 50 mV across it",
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
            source = f"Vv{device}{t}"
            name = f"{device.lower()}_{t}"
            lines += [
                f"meas tran qr_{name} integ i({source}) from=0.1n to=0.6n{quiet}",
                f"meas tran qf_{name} integ i({source}) from=2.1n to=2.6n{quiet}",
            ]
            echo(f"varactor_rise_{name}", f"qr_{name}")
            echo(f"varactor_fall_{name}", f"-qf_{name}")

    lines.append("dc Vgt 0 {:g} 1m".format(vdd))
    for length in LENGTHS:
        t = tag(length)
        current = 100e-9 / length
        lines += [
            f"meas dc vtn{t} find v(gt) when i(Vtn{t})={current:.6g}{quiet}",
            f"meas dc vtp{t} find v(gt) when i(Vtp{t})={-current:.6g}{quiet}",
        ]
        echo(f"vt_n_{t}", f"vtn{t}")
        echo(f"vt_p_{t}", f"vtp{t}")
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
    for length in STACKS:
        names += [f"stack_{edge}_{tag(length)}{case}" for case in "ab" for edge in ("fall", "rise")]
    names += [f"charge_{name}" for name in ("gate_n_1000", "gate_n_130", "gate_p_1000", "gate_p_130",
                                            "drain_n", "drain_p")]
    names += [f"fight_{edge}_{cell}" for cell in FIGHT_CELLS for edge in ("up", "down")]
    for length in VARACTOR_LENGTHS:
        names += [f"varactor_{edge}_{device}_{tag(length)}"
                  for device in ("non", "noff", "pon", "poff") for edge in ("rise", "fall")]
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

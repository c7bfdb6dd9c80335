"""Equations of the DCO, in seconds, farads and um, of device sizes, unit figures and settings."""

import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import sympy as sp

from jacsize import cascade, energy, mismatch, timing
from jacsize.size import UNIT_SCALES, Constraint
from jacsize.spec import SpecError as spec_error
from jacsize.units import FIGHT_CELLS

LN2 = sp.log(2)

# ARCHITECTURE
FTS1_CELLS = 7
FTS2_CELLS = 7
CTS_PATHS = 5
COUNTER_BITS = 10
COARSE_STEPS = CTS_PATHS - 1
RETURN_STAGES = 2       # inverters of the inner return, an even number so that the return does not invert

# SETTINGS
vdd = sp.Symbol("vdd", positive=True)
wire = sp.Symbol("wire", nonnegative=True)              # wiring capacitance at one cell pin
clock_pin = sp.Symbol("clock_pin", nonnegative=True)    # the control unit's load on RT, the inner ring's node
flop_energy = sp.Symbol("flop_energy", positive=True)   # one select or phase flop toggling once
count_energy = sp.Symbol("count_energy", positive=True)   # the control unit's energy per count
handover = sp.Symbol("handover", nonnegative=True)      # hand-over h, as a fraction of a round trip
exit_latency = sp.Symbol("exit_latency", nonnegative=True)   # e, in round trips
frequency = sp.Symbol("frequency", positive=True)       # output frequency of the power row


def read_control(folder):
    """The checks and derived figures of control/timing.toml with the recorded worst path of every check.

    Each check holds its path to a limit that the timing study writes from budgets. The sizing writes the
    same limits from the predicted budgets, so that the sized cells leave the routed control unit its time.
    """
    try:
        data = tomllib.loads((folder / "timing.toml").read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {folder / 'timing.toml'}: {error}") from None
    recorded = timing.read_record(folder / "paths.toml")
    checks = []
    for index, check in enumerate(data.get("check", [])):
        if check["name"] not in recorded:
            raise ValueError(f"{folder / 'paths.toml'} records no path of {check['name']}")
        checks.append((f"timing_{index}", check["name"], check["kind"], check["limit"], recorded[check["name"]]))
    fixed = {name: values for name, values in data["figures"].items() if name not in BUDGET_FIGURES}
    return checks, dict(data.get("derived", {})), fixed


# figures of control/timing.toml that the sizing predicts; the others come from the kit's Liberty
BUDGET_FIGURES = ("round_trip", "mux", "stdc", "demux", "outer", "lead")
CHECKS, DERIVED, FIXED_FIGURES = read_control(Path(__file__).parent / "control")
path_delay = {key: sp.Symbol(f"path_{key}", positive=True) for key, *_ in CHECKS}
fixed_figure = {name: sp.Symbol(f"figure_{name}", positive=True) for name in FIXED_FIGURES}
SETTINGS = (vdd, wire, clock_pin, flop_energy, count_energy, handover,
            exit_latency, frequency, *path_delay.values(), *fixed_figure.values())


def unit(name):
    return sp.Symbol(name, real=True)


def tag(length):
    return f"{round(float(length) * 1000):03d}"


# DEVICES

def gate(kind, w, l):
    return w * (unit(f"c_gate_area_{kind}") * l + unit(f"c_gate_edge_{kind}"))


def drain(kind, w):
    return w * unit(f"c_drain_{kind}")


def resistance(kind, w, l, stack=False):
    return unit(f"r_{'stack_' if stack else ''}{kind}_{tag(l)}") / w


def conductance(kind, w, l):
    return w / unit(f"r_{kind}_{tag(l)}")


class Edge:
    """One output edge of a stage: pulled by a device of resistance r into capacitance c."""

    def __init__(self, kind, r, length, stack=False):
        self.kind, self.r, self.length, self.stack = kind, r, length, stack

    def delay(self, c, ramp_in):
        lag = unit(f"lag_{'stack_' if self.stack else ''}{self.kind}_{tag(self.length)}")
        return LN2 * self.r * c + unit(f"slope_{self.kind}_{tag(self.length)}") * ramp_in + lag

    def ramp(self, c):
        """Full-swing ramp time of the edge, the input ramp of the next stage."""
        return unit(f"ramp_{self.kind}_{tag(self.length)}") * self.r * c


# MISMATCH

SHIFTS = "shifts"       # key under which a drawn copy of a cell holds each device's shifts
DRAW = "z_"             # prefix of the standard normal draw symbols


def devices(cell):
    return [(name, size) for name, size in cell.items() if name != SHIFTS]


def sigma_vt(kind, w, l):
    """Standard deviation of a device's threshold (V), from the Pelgrom coefficients."""
    return sp.sqrt(unit(f"mm_vt_area_{kind}") ** 2 / (w * l) + unit(f"mm_vt_width_{kind}") ** 2 / w ** 2
                   + unit(f"mm_vt_length_{kind}") ** 2 / l ** 2 + unit(f"mm_vt_short_{kind}") ** 2 / l ** 4)


def sigma_beta(kind, w, l):
    """Relative standard deviation of a device's current factor at full drive."""
    return sp.sqrt(unit(f"mm_beta_area_{kind}") ** 2 / (w * l) + unit(f"mm_beta_width_{kind}") ** 2 / w ** 2
                   + unit(f"mm_beta_length_{kind}") ** 2 / l ** 2 + unit(f"mm_beta_short_{kind}") ** 2 / l ** 4)


def drawn(cell, instance):
    """A copy of a cell whose every device is shifted by draws of its own: the threshold (|Vt| up) and the
    current factor, each a standard normal symbol times the device's spread. Returns the copy and the draws."""
    shifts, draws = {}, []
    for name, (w, l) in devices(cell):
        kind = name[1].lower()
        z_vt = sp.Symbol(f"{DRAW}{instance}_{name}_vt", real=True)
        z_beta = sp.Symbol(f"{DRAW}{instance}_{name}_beta", real=True)
        shifts[name] = (sigma_vt(kind, w, l) * z_vt, sigma_beta(kind, w, l) * z_beta)
        draws += [z_vt, z_beta]
    return dict(cell, **{SHIFTS: shifts}), draws


def shift(cell, name):
    """Threshold and current-factor shift of a device, zero in a cell that is not drawn."""
    return cell.get(SHIFTS, {}).get(name, (0, 0))


def drive(cell, names, kind, length):
    """Factor on the resistance of the named devices in series: each moves by gm/Id times its threshold shift
    less its current-factor shift, and a stack takes the mean."""
    total = 0
    for name in names:
        vt, beta = shift(cell, name)
        total += unit(f"gm_id_{kind}_{tag(length)}") * vt - beta
    return 1 + total / len(names)


def switching_shift(cell):
    """Shift of an inverter's switching level from its MN1 and MP1 thresholds, each weighted by one half."""
    return (shift(cell, "MN1")[0] - shift(cell, "MP1")[0]) / 2


def spread(expression, draws):
    """First-order standard deviation of an expression over the named independent standard normal draws, with
    every draw in it held at zero."""
    zero = {symbol: 0 for symbol in sp.sympify(expression).free_symbols if symbol.name.startswith(DRAW)}
    return sp.sqrt(sum(sp.diff(expression, draw).xreplace(zero) ** 2 for draw in draws))


# HYSTERESIS DELAY CELL

def hdc_coupling(cell):
    """Capacitance from Y to A through the feedback pair: both overlaps, and one channel at a time."""
    (wp, lp), (wn, ln) = cell["MP2"], cell["MN2"]
    return (wp * unit("c_gate_edge_p") + wn * unit("c_gate_edge_n")
            + (wp * lp * unit("c_gate_area_p") + wn * ln * unit("c_gate_area_n")) / 2)


def hdc_input(cell):
    """Capacitance at A, with the coupling counted twice because Y moves against A."""
    return (gate("p", *cell["MP1"]) + gate("n", *cell["MN1"]) + drain("p", cell["MP2"][0])
            + drain("n", cell["MN2"][0]) + 2 * hdc_coupling(cell))


def hdc_output(cell):
    """Own capacitance at Y, without the load."""
    return drain("p", cell["MP1"][0]) + drain("n", cell["MN1"][0]) + 2 * hdc_coupling(cell)


def hdc_edges(cell):
    """Rising and falling output edges of the cell's inverter MP1-MN1."""
    (wp, lp), (wn, ln) = cell["MP1"], cell["MN1"]
    return (Edge("p", resistance("p", wp, lp) * drive(cell, ("MP1",), "p", lp), lp),
            Edge("n", resistance("n", wn, ln) * drive(cell, ("MN1",), "n", ln), ln))


def chain_delay(edges, c, driver=None):
    """Rising and falling delays of a stage in a chain of its own kind, each input ramp from the stage before
    (from the same edges unless the driver's are given)."""
    rise, fall = edges
    driver_rise, driver_fall = driver or edges
    t_rise = rise.delay(c, driver_fall.ramp(c))
    t_fall = fall.delay(c, driver_rise.ramp(c))
    return t_rise, t_fall


def fight(drive, fighter, c, slope, switch=None):
    """Extra delay of one edge at A while the enabled feedback pulls against it: before A crosses the cell's
    switching level (vdd/2 unless given, counted from the rail that the edge leaves), after it, and the level
    that the divider pulls A to.

    The driver (resistance drive) and the feedback tri-state (resistance fighter) form a divider, so A
    moves towards v_end with the parallel time constant until the cell switches. The cell then sees a
    slower ramp at A, which slope turns into delay.
    """
    switch = vdd / 2 if switch is None else switch
    v_end = vdd * fighter / (drive + fighter)
    tau = drive * fighter / (drive + fighter) * c
    # a divider at or below the switching level never lets the edge through; the floor keeps the search
    # finite there
    headroom = sp.Max(v_end - switch, vdd / 1000)
    before = tau * sp.log(v_end / headroom) - drive * c * sp.log(vdd / (vdd - switch))
    after = slope * (vdd * tau / headroom - vdd * drive * c / (vdd - switch))
    return before, after, v_end


def fight_edges(cell, c, driver=None):
    """The fight of the rising and the falling edge at A, each as (before, after), with the worst divider.
    The driver is the cell before (a cell of the same sizes unless given)."""
    rise, fall = hdc_edges(driver or cell)
    (wn, ln), (wp, lp) = cell["MN2"], cell["MP2"]
    tristate_n = resistance("n", wn, ln, stack=True) * drive(cell, ("MN2", "MN3"), "n", ln)
    tristate_p = resistance("p", wp, lp, stack=True) * drive(cell, ("MP2", "MP3"), "p", lp)
    length = cell["MN1"][1]
    level = switching_shift(cell)
    *up, v_up = fight(rise.r, tristate_n, c, unit(f"slope_n_{tag(length)}"), vdd / 2 + level)
    *down, v_down = fight(fall.r, tristate_p, c, unit(f"slope_p_{tag(length)}"), vdd / 2 - level)
    return tuple(up), tuple(down), sp.Min(v_up, v_down)


def release(cell, driver=None):
    """Resistance of the cell's own pull against that of its driver, for the rising and falling edge at A.

    A cell that switches its output fast against the edge at its input releases its feedback early.
    """
    rise, fall = hdc_edges(cell)
    driver_rise, driver_fall = hdc_edges(driver or cell)
    return fall.r / driver_rise.r, rise.r / driver_fall.r


def fight_scale(cell, driver=None):
    """Measured over predicted step for the rising and the falling edge at A.

    The formula follows A to vdd/2 and turns the slower ramp there into delay. How long the feedback
    really holds A back depends on how fast the cell's own output moves, which the formula leaves out.
    Two unit cells of jacsize.units, a fast and a slow one, measure both edges at every corner. Their
    ratio of measured to predicted step is interpolated in the cell's release ratio, held within the
    two unit cells' ratios.
    """
    points = {}
    for name, unit_cell in FIGHT_CELLS.items():
        up, down, _ = fight_edges(unit_cell, hdc_output(unit_cell) + hdc_input(unit_cell))
        ratio_up, ratio_down = release(unit_cell)
        points[name] = ((ratio_up, unit(f"fight_up_{name}") / sum(up)),
                        (ratio_down, unit(f"fight_down_{name}") / sum(down)))
    ratios = release(cell, driver)
    scales = []
    for edge in range(2):
        (x0, k0), (x1, k1) = points["fast"][edge], points["slow"][edge]
        x = sp.Min(sp.Max(ratios[edge], sp.Min(x0, x1)), sp.Max(x0, x1))
        scales.append(k0 + (k1 - k0) * (x - x0) / (x1 - x0))
    return tuple(scales)


def hdc_step(cell, c, driver=None):
    """Period step of one enabled cell inside a chain of its own kind, the worst divider, and each edge's
    share of the step after A crosses vdd/2 (by which the enabled cell's own delay grows)."""
    up, down, divider = fight_edges(cell, c, driver)
    scale_up, scale_down = fight_scale(cell, driver)
    step = scale_up * sum(up) + scale_down * sum(down)
    return step, divider, (scale_up * up[1], scale_down * down[1])


# SCHMITT-TRIGGER DELAY CELL

def stdc_input(cell):
    return sum(gate(kind, *cell[name]) for kind, name in (("p", "MP1"), ("p", "MP2"), ("n", "MN1"), ("n", "MN2")))


def stdc_output(cell):
    return (drain("p", cell["MP2"][0]) + drain("n", cell["MN2"][0]) + gate("p", *cell["MP3"])
            + gate("n", *cell["MN3"]))


def stdc_thresholds(cell):
    """Input levels at which the output starts to fall (up) and to rise (down).

    While A rises with Y high, MN3 holds the stack midpoint against MN1, and the output falls once MN2
    turns on at V(nmid) = A - Vtn. Equal square-law currents of MN1 at the edge of saturation and of
    MN3 give the upper threshold, and the pmos side the lower one.
    """
    (wn1, ln1), (wn3, ln3) = cell["MN1"], cell["MN3"]
    (wp1, lp1), (wp3, lp3) = cell["MP1"], cell["MP3"]
    (vn1, bn1), (vn2, _), (vn3, bn3) = (shift(cell, name) for name in ("MN1", "MN2", "MN3"))
    (vp1, bp1), (vp2, _), (vp3, bp3) = (shift(cell, name) for name in ("MP1", "MP2", "MP3"))
    ratio_n = sp.sqrt((wn1 / ln1 * (1 + bn1)) / (wn3 / ln3 * (1 + bn3)))
    ratio_p = sp.sqrt((wp1 / lp1 * (1 + bp1)) / (wp3 / lp3 * (1 + bp3)))
    # MN2 turns on at A - Vt2, MN1 sits at A - Vt1 and MN3 at its own threshold
    vt_n, vt_p = unit(f"vt_n_{tag(ln1)}"), unit(f"vt_p_{tag(lp1)}")
    up = (vdd + ratio_n * (vt_n + vn1) + vn2 - vn3) / (1 + ratio_n)
    down = vdd - (vdd + ratio_p * (vt_p + vp1) + vp2 - vp3) / (1 + ratio_p)
    return up, down


def stdc_delay(cell, c, ramp_rise, ramp_fall):
    """Output rise and fall of the trigger, given its load and the full-swing ramps at its input.

    The input first travels from vdd/2 to the threshold. The output then moves through the two-device
    stack, while the feedback device still feeds the midpoint, which slows the stack by a third of the
    ratio of their conductances on average over the swing.
    """
    up, down = stdc_thresholds(cell)
    (wn, ln), (wp, lp) = cell["MN1"], cell["MP1"]
    stack_n, stack_p = drive(cell, ("MN1", "MN2"), "n", ln), drive(cell, ("MP1", "MP2"), "p", lp)
    feedback_n = drive(cell, ("MN3",), "n", cell["MN3"][1])
    feedback_p = drive(cell, ("MP3",), "p", cell["MP3"][1])
    fight_n = 1 + conductance("n", *cell["MN3"]) / feedback_n / (conductance("n", wn, ln) / stack_n) / 3
    fight_p = 1 + conductance("p", *cell["MP3"]) / feedback_p / (conductance("p", wp, lp) / stack_p) / 3
    rise = Edge("p", resistance("p", wp, lp, stack=True) * stack_p * fight_p, lp, stack=True)
    fall = Edge("n", resistance("n", wn, ln, stack=True) * stack_n * fight_n, ln, stack=True)
    t_fall = (up - vdd / 2) / vdd * ramp_rise + fall.delay(c, ramp_rise)
    t_rise = (vdd / 2 - down) / vdd * ramp_fall + rise.delay(c, ramp_fall)
    return t_rise, t_fall, rise, fall


# VARACTOR CELL

def varactor(cell, name, state, edge):
    """Gate capacitance of one varactor device in a state (on or off) over the half swing of one edge, moved
    by its threshold shift."""
    kind = name[1].lower()
    w, l = cell[name]
    vt, _ = shift(cell, name)
    figure = f"c_var_{kind}{state}_{edge}"
    return w * (unit(f"{figure}_area") * l + unit(f"{figure}_edge")
                + vt * (unit(f"{figure}_area_dvt") * l + unit(f"{figure}_edge_dvt")))


def dcv_change(cell, edge):
    """Gate capacitance at N that the cell adds when F goes high, over the half swing of one edge."""
    return sum(varactor(cell, name, "on", edge) - varactor(cell, name, "off", edge) for name in ("MN2", "MP2"))


def dcv_load(cell, edge=None):
    """Capacitance at N with F low, over the half swing of one edge or averaged over both."""
    edges = (edge,) if edge else ("rise", "fall")
    return sum(varactor(cell, name, "off", one) for name in ("MN2", "MP2") for one in edges) / len(edges)


def dcv_step(cell, driver):
    """Period step of one varactor on a node driven by the inverter edges of driver (both edges)."""
    rise, fall = driver
    return LN2 * rise.r * dcv_change(cell, "rise"), LN2 * fall.r * dcv_change(cell, "fall")


# MUX AND DEMUX

def tristate_edges(cell):
    """A tri-state inverter pulls through its signal device in series with its enable device."""
    (wp, lp), (wn, ln) = cell["MP1"], cell["MN1"]
    return (Edge("p", resistance("p", wp, lp, stack=True) * drive(cell, ("MP1", "MP2"), "p", lp), lp, stack=True),
            Edge("n", resistance("n", wn, ln, stack=True) * drive(cell, ("MN1", "MN2"), "n", ln), ln, stack=True))


def tristate_input(cell):
    return gate("p", *cell["MP1"]) + gate("n", *cell["MN1"])


def tristate_output(cell):
    return drain("p", cell["MP1"][0]) + drain("n", cell["MN1"][0])


def nand_edges(cell):
    """A NAND2 whose select input is high: one pmos pulls up, the two-device stack pulls down."""
    (wp, lp), (wn, ln) = cell["MP1"], cell["MN1"]
    return (Edge("p", resistance("p", wp, lp) * drive(cell, ("MP1",), "p", lp), lp),
            Edge("n", resistance("n", wn, ln, stack=True) * drive(cell, ("MN1", "MN2"), "n", ln), ln, stack=True))


def nand_input(cell):
    return gate("p", *cell["MP1"]) + gate("n", *cell["MN1"])


def nand_output(cell):
    return 2 * drain("p", cell["MP1"][0]) + drain("n", cell["MN1"][0])


# STAGES

def pair(edges, c, ramps):
    """Rising and falling output delays of a stage, given its falling and rising input ramps."""
    rise, fall = edges
    ramp_fall, ramp_rise = ramps
    return rise.delay(c, ramp_fall), fall.delay(c, ramp_rise)


def fine_stages(hdc, dcv, fts2_buffers, out, last_load=None):
    """The hysteresis cells in a chain, FTS1 and FTS2, with their figures put in out. Every node carries the
    wiring of each cell pin on it. The last FTS2 buffer drives last_load, or a hysteresis cell's input."""
    hdc_in, hdc_own = hdc_input(hdc), hdc_output(hdc)
    node_hdc = hdc_own + hdc_in + 2 * wire
    hdc_rise, hdc_fall = chain_delay(hdc_edges(hdc), node_hdc)
    hdc_pass = hdc_rise + hdc_fall
    step_fts1, divider, _ = hdc_step(hdc, node_hdc)
    out["hdc_divider"] = divider / vdd
    out["hdc_inverter_ratio"] = hdc["MP1"][0] / hdc["MN1"][0]
    out["hdc_tristate_ratio"] = hdc["MP2"][0] / hdc["MN2"][0]

    # FTS1
    fixed_fts1 = FTS1_CELLS * hdc_pass
    out["t_fts1"] = fixed_fts1 / 2

    # FTS2: the varactors spread over the nodes of a buffer chain of hysteresis cells with F low
    rise, fall = hdc_edges(hdc)
    step_rise, step_fall = dcv_step(dcv, (rise, fall))
    step_fts2 = step_rise + step_fall
    fixed_fts2, nodes = 0, []
    for index in range(fts2_buffers):
        count = FTS2_CELLS // fts2_buffers + (1 if index < FTS2_CELLS % fts2_buffers else 0)
        load = last_load if last_load is not None and index == fts2_buffers - 1 else hdc_in
        node = hdc_own + load + count * dcv_load(dcv) + (2 + count) * wire
        fixed_fts2 += sum(chain_delay((rise, fall), node))
        nodes.append(node)
    out["t_fts2"] = fixed_fts2 / 2
    return {"hdc_in": hdc_in, "node_hdc": node_hdc, "hdc_pass": hdc_pass, "step_fts1": step_fts1,
            "fixed_fts1": fixed_fts1, "step_fts2": step_fts2, "fixed_fts2": fixed_fts2, "nodes": nodes,
            "edges": (rise, fall)}


def coarse_cell(cts, out):
    """The coarse cell in a chain of its own kind: its node, both edges and its step with F high, with its
    figures put in out."""
    node_cts = hdc_output(cts) + hdc_input(cts) + 2 * wire
    cts_pass = sum(chain_delay(hdc_edges(cts), node_cts))
    step_segment_cell, cts_divider, _ = hdc_step(cts, node_cts)
    out["cts_divider"] = cts_divider / vdd
    out["cts_inverter_ratio"] = cts["MP1"][0] / cts["MN1"][0]
    out["cts_tristate_ratio"] = cts["MP2"][0] / cts["MN2"][0]
    out["t_cts_cell"] = cts_pass / 2
    out["step_cts_cell"] = step_segment_cell
    return node_cts, cts_pass, step_segment_cell


def figures(sizes, cts_cells, cts_enabled, fts2_buffers):
    """Every predicted figure of the DCO at one corner, as expressions of unit figures and settings."""
    hdc, stdc, dcv = sizes["dco_hdc"], sizes["dco_stdc"], sizes["dco_dcv"]
    mux, demux, cts, ret = sizes["dco_mux"], sizes["dco_demux"], sizes["dco_cts"], sizes["dco_ret"]
    out = {}

    fine = fine_stages(hdc, dcv, fts2_buffers, out)
    hdc_in, node_hdc, hdc_pass, step_fts1 = fine["hdc_in"], fine["node_hdc"], fine["hdc_pass"], fine["step_fts1"]
    fixed_fts1, step_fts2, fixed_fts2 = fine["fixed_fts1"], fine["step_fts2"], fine["fixed_fts2"]
    rise, fall = fine["edges"]

    # CTS: path j holds j segments of cts_cells coarse hysteresis cells, cts_enabled of them with F high, and
    # one selector, which drives the first cell of FTS1
    node_cts, cts_pass, step_segment_cell = coarse_cell(cts, out)
    segment = cts_cells * cts_pass + cts_enabled * step_segment_cell
    selector_edges = tristate_edges(mux)
    node_cts_out = CTS_PATHS * tristate_output(mux) + hdc_in + (CTS_PATHS + 1) * wire
    cts_rise, cts_fall = hdc_edges(cts)
    ramps_into_cts = (cts_fall.ramp(node_cts), cts_rise.ramp(node_cts))
    fixed_cts = sum(pair(selector_edges, node_cts_out, ramps_into_cts))

    # CCDS: mux, trigger, demux and the inner return in the inner ring
    loop = ring(cts, stdc, mux, demux, ret)
    node_outer = loop["node_outer"]
    mux_rise, mux_fall = loop["mux"]
    stdc_rise, stdc_fall = loop["stdc"]
    outer_rise, outer_fall = loop["outer"]

    out["t_mux"] = (mux_rise + mux_fall) / 2
    out["t_stdc"] = (stdc_rise + stdc_fall) / 2
    out["t_demux"] = sum(loop["demux"]) / 2
    out["t_ret"] = sum(loop["return"]) / 2
    out["t_rt"] = sum(loop["mux"]) + sum(loop["stdc"]) + sum(loop["demux"]) + sum(loop["return"])
    out["t_outer_demux"] = (outer_rise + outer_fall) / 2
    out["ramp_rt_rise"], out["ramp_rt_fall"] = loop["ramp_rt"]
    out["ramp_hdc_rise"], out["ramp_hdc_fall"] = rise.ramp(node_hdc), fall.ramp(node_hdc)
    out["h"] = handover * out["t_rt"]
    bypass = mux_rise + mux_fall + stdc_rise + stdc_fall + outer_rise + outer_fall

    # period at the fastest codes
    out["t_fix"] = (bypass + fixed_cts + fixed_fts1 + fixed_fts2) / 2
    out["period_min"] = 2 * out["t_fix"]
    out["f_max"] = 1 / out["period_min"]

    # period model: C1 adds round trips, and the first two add the hand-over and exit latency of a half
    # that starts to use the inner ring
    def period(c1=0, c2=0, f1=0, f2=0):
        halves = min(c1, 2)
        return (out["period_min"] + c1 * out["t_rt"] + halves * (out["h"] + exit_latency * out["t_rt"])
                + c2 * segment + f1 * step_fts1 + f2 * step_fts2)

    stages = [
        ("ccds", [period(c1=code) for code in range(4)]),
        ("cts", [period(c2=code) for code in range(CTS_PATHS)]),
        ("fts1", [period(f1=code) for code in range(FTS1_CELLS + 1)]),
        ("fts2", [period(f2=code) for code in range(FTS2_CELLS + 1)]),
    ]
    for name, periods in stages:
        out[f"step_{name}"] = cascade.step(periods)
        out[f"range_{name}"] = cascade.span(periods)
    out["lsb"] = out["step_fts2"]
    for name, cover in cascade.covers(stages).items():
        out[f"cover_{name}"] = cover

    # energy: every inner node charges once per round trip, RT included, and the control unit takes its
    # measured energy per count
    stdc_inner = (drain("n", stdc["MN1"][0]) + drain("n", stdc["MN3"][0])
                  + drain("p", stdc["MP1"][0]) + drain("p", stdc["MP3"][0]))
    out["energy_ring"] = vdd ** 2 * (sum(loop["nodes"]) + stdc_inner)
    out["energy_return"] = vdd ** 2 * sum(loop["return_nodes"])
    out["energy_count"] = count_energy
    out["energy_rt"] = out["energy_ring"] + out["energy_count"]
    outer_nodes = (node_outer + node_cts_out + (FTS1_CELLS + fts2_buffers) * node_hdc
                   + FTS2_CELLS * dcv_load(dcv) + COARSE_STEPS * cts_cells * node_cts / 2)
    # at the power row's frequency the inner ring runs for all but the fixed part of each period, and
    # the phase flop and both select flops toggle once in every half period
    inner_share = 1 - out["period_min"] * frequency
    out["frequency"] = frequency
    out["inner_share"] = inner_share
    out["power"] = (out["energy_rt"] / out["t_rt"] * inner_share + frequency * vdd ** 2 * outer_nodes
                    + 6 * frequency * flop_energy)

    out["bypass_pass"] = bypass / 2

    # the control unit's checks: each limit written with the predicted budgets, over the routed block's path
    # (or the path over the limit for a check of the least delay)
    values = dict(control_figures(out), **fixed_figure)
    for name, expression in DERIVED.items():
        values[name] = sp.sympify(expression, locals=dict(values))
    for key, name, kind, limit, _ in CHECKS:
        bound = sp.sympify(limit, locals=dict(values))
        out[key] = path_delay[key] / bound if kind == "min" else bound / path_delay[key]

    # delay cells as laid out in a chain
    out["t_hdc"] = hdc_pass / 2
    out["stdc_up"], out["stdc_down"] = stdc_thresholds(stdc)

    # mismatch: each cover in the worst of the samples, its stage before taking the largest of its cells
    out.update(spreads(sizes, cts_cells, cts_enabled, fts2_buffers))
    worst_covers(out)
    return out


def worst_covers(out):
    """Each cover in the worst of the mismatch samples, its stage before taking the largest of its cells."""
    samples = (
        ("cts", "range_cts", "step_ccds", 1),
        ("fts1", "range_fts1", "step_cts", COARSE_STEPS),
        ("fts2", "range_fts2", "step_fts1", FTS1_CELLS),
    )
    for name, span, step, cells in samples:
        out[f"cover_{name}_mc"] = mismatch.worst_cover(out[span], out[f"sd_{span}"], out[step], out[f"sd_{step}"],
                                                       cells)


def ring(cts, stdc, mux, demux, ret):
    """Nodes and the rising and falling delays of the CCDS: mux, trigger, demux and the inner return in the
    inner ring, and the demux's outer output, which drives the first coarse cell of each path.

    The control unit takes RT at the trigger's output. The return is a chain of RETURN_STAGES inverters from
    the demux's inner output to the mux's inner input. It does not invert, so the mux's inner input follows the
    inner output, which is the complement of RT between half periods and so the level of the next entry.
    """
    ret_in = gate("p", *ret["MP1"]) + gate("n", *ret["MN1"])
    ret_own = drain("p", ret["MP1"][0]) + drain("n", ret["MN1"][0])
    out = {
        "node_mux": stdc_input(stdc) + 2 * tristate_output(mux) + 3 * wire,
        "node_stdc": stdc_output(stdc) + 2 * nand_input(demux) + clock_pin + 3 * wire,
        "node_inner": nand_output(demux) + ret_in + 2 * wire,
        "node_outer": (nand_output(demux) + (CTS_PATHS - 1) * hdc_input(cts) + tristate_input(mux)
                       + (CTS_PATHS + 1) * wire),
    }
    returns = [ret_own + ret_in + 2 * wire] * (RETURN_STAGES - 1) + [ret_own + tristate_input(mux) + 2 * wire]
    out["return_nodes"] = returns
    out["nodes"] = [out["node_mux"], out["node_stdc"], out["node_inner"]] + returns
    mux_edges, nand, inverter = tristate_edges(mux), nand_edges(demux), hdc_edges(ret)

    # the inner ring settles after a round trip, so each ramp comes from the stage before in the ring
    ramp_last = (inverter[1].ramp(returns[-1]), inverter[0].ramp(returns[-1]))
    out["mux"] = pair(mux_edges, out["node_mux"], ramp_last)
    ramp_mux = (mux_edges[1].ramp(out["node_mux"]), mux_edges[0].ramp(out["node_mux"]))
    stdc_rise, stdc_fall, stdc_up, stdc_down = stdc_delay(stdc, out["node_stdc"], ramp_mux[1], ramp_mux[0])
    out["stdc"] = (stdc_rise, stdc_fall)
    ramp_stdc = (stdc_down.ramp(out["node_stdc"]), stdc_up.ramp(out["node_stdc"]))
    out["demux"] = pair(nand, out["node_inner"], ramp_stdc)
    out["outer"] = pair(nand, out["node_outer"], ramp_stdc)
    out["ramp_rt"] = ramp_stdc[1], ramp_stdc[0]

    # the return's stages, the first driven by the demux's inner output
    ramps = (nand[1].ramp(out["node_inner"]), nand[0].ramp(out["node_inner"]))
    stages = []
    for node in returns:
        stages.append(pair(inverter, node, ramps))
        ramps = (inverter[1].ramp(node), inverter[0].ramp(node))
    out["return"] = tuple(sum(stage[edge] for stage in stages) for edge in range(2))
    return out


# MISMATCH OF THE STAGES

def spreads(sizes, cts_cells, cts_enabled, fts2_buffers, selector=None, with_ring=True):
    """Standard deviations over mismatch samples of the cell figures, the stage steps and the ranges.

    Each step is taken in place, in one cell, as the stage switches it. A range sums its cells, which are
    drawn independently, except that the varactors on one buffer node share that buffer's draw. The coarse
    selectors take the mux's sizes unless a selector cell is given, and with_ring adds the CCDS.
    """
    hdc, stdc, dcv, mux = sizes["dco_hdc"], sizes["dco_stdc"], sizes["dco_dcv"], sizes["dco_mux"]
    selector_cell = mux if selector is None else selector
    hdc_in, hdc_own = hdc_input(hdc), hdc_output(hdc)
    node_hdc = hdc_own + hdc_in + 2 * wire
    out = {}

    # one hysteresis cell in a chain, driven by the cell before it
    cell, cell_draws = drawn(hdc, "cell")
    before, before_draws = drawn(hdc, "before")
    draws = cell_draws + before_draws
    rise, fall = chain_delay(hdc_edges(cell), node_hdc, hdc_edges(before))
    out["sd_hdc_pass"] = spread(rise + fall, draws)
    out["sd_t_hdc"] = out["sd_hdc_pass"] / 2
    step, _, _ = hdc_step(cell, node_hdc, before)
    out["sd_step_fts1"] = spread(step, draws)
    out["sd_range_fts1"] = sp.sqrt(FTS1_CELLS) * out["sd_step_fts1"]

    # one varactor on the node of a buffer
    load, load_draws = drawn(dcv, "varactor")
    buffer, buffer_draws = drawn(hdc, "buffer")
    step = sum(dcv_step(load, hdc_edges(buffer)))
    by_varactor, by_buffer = spread(step, load_draws), spread(step, buffer_draws)
    out["sd_lsb"] = sp.sqrt(by_varactor ** 2 + by_buffer ** 2)
    out["sd_step_fts2"] = out["sd_lsb"]
    counts = [FTS2_CELLS // fts2_buffers + (1 if index < FTS2_CELLS % fts2_buffers else 0)
              for index in range(fts2_buffers)]
    out["sd_range_fts2"] = sp.sqrt(FTS2_CELLS * by_varactor ** 2 + sum(count ** 2 for count in counts) * by_buffer ** 2)

    # CTS: a segment of cts_cells coarse cells, cts_enabled of them with F high; path j+1 has its own selector
    cts = sizes["dco_cts"]
    node_cts = hdc_output(cts) + hdc_input(cts) + 2 * wire
    cell, cell_draws = drawn(cts, "coarse")
    before, before_draws = drawn(cts, "coarse_before")
    draws = cell_draws + before_draws
    out["sd_cts_pass"] = spread(sum(chain_delay(hdc_edges(cell), node_cts, hdc_edges(before))), draws)
    out["sd_cts_cell_step"] = spread(hdc_step(cell, node_cts, before)[0], draws)
    selector, selector_draws = drawn(selector_cell, "selector")
    node_cts_out = CTS_PATHS * tristate_output(selector_cell) + hdc_in + (CTS_PATHS + 1) * wire
    nominal_rise, nominal_fall = hdc_edges(cts)
    ramps = (nominal_fall.ramp(node_cts), nominal_rise.ramp(node_cts))
    out["sd_selector"] = spread(sum(pair(tristate_edges(selector), node_cts_out, ramps)), selector_draws)
    segment = cts_cells * out["sd_cts_pass"] ** 2 + cts_enabled * out["sd_cts_cell_step"] ** 2
    out["sd_step_cts"] = sp.sqrt(segment + 2 * out["sd_selector"] ** 2)
    out["sd_range_cts"] = sp.sqrt(COARSE_STEPS * segment + 2 * out["sd_selector"] ** 2)
    if not with_ring:
        return out

    # CCDS: every C1 step is the same ring's round trip and hand-over
    parts = {name: drawn(sizes[f"dco_{name}"], name) for name in ("stdc", "mux", "demux", "ret")}
    draws = [draw for _, found in parts.values() for draw in found]
    loop = ring(cts, parts["stdc"][0], parts["mux"][0], parts["demux"][0], parts["ret"][0])
    out["sd_t_rt"] = spread(sum(loop["mux"]) + sum(loop["stdc"]) + sum(loop["demux"]) + sum(loop["return"]), draws)
    out["sd_t_stdc"] = spread(sum(loop["stdc"]) / 2, parts["stdc"][1])
    out["sd_step_ccds"] = out["sd_t_rt"] * (1 + handover + exit_latency)
    return out


# CONTROL UNIT BUDGETS

# budgets of control/timing.toml as (table, key), and the loop delays of control/loops.toml with the budget
# that each takes
TIMING_BUDGETS = (
    ("figures", "round_trip"), ("figures", "mux"), ("figures", "stdc"), ("figures", "demux"), ("figures", "outer"),
    ("figures", "lead"), ("slews.RT", "rise"), ("slews.RT", "fall"), ("slews.ENTRY", "rise"),
    ("slews.ENTRY", "fall"), ("slews.LEAD", "rise"), ("slews.LEAD", "fall"),
)
LOOP_DELAYS = {"t_rt": "figures.round_trip", "mux": "figures.mux", "stdc": "figures.stdc", "demux": "figures.demux",
               "outer_short": "figures.outer", "outer_long": "outer_long", "lead": "figures.lead"}
SLEW_SHARE = 0.6       # 20 to 80 % of a full-swing ramp


def control_figures(figures):
    """The figures of control/timing.toml that the sizing predicts (BUDGET_FIGURES), as expressions or numbers.

    The outer path is what the period at the fastest codes leaves of a half after the inner pass, so that the
    shortest half of the timing study is half that period. The lead is the FTS1 and FTS2 chains at zero codes.
    """
    one_pass = figures["t_mux"] + figures["t_stdc"] + figures["t_demux"]
    return {"round_trip": figures["t_rt"], "mux": figures["t_mux"], "stdc": figures["t_stdc"],
            "demux": figures["t_demux"], "outer": figures["period_min"] / 2 - one_pass,
            "lead": figures["t_fts1"] + figures["t_fts2"]}


def budgets(figures):
    """The control unit's budgets at one corner, in seconds, from the numbers of figures(). The slowest codes
    add half of every range to the outer path. RT is the trigger's output, and ENTRY and LEAD come from nodes
    of hysteresis cells."""
    found = control_figures(figures)
    return {
        **{f"figures.{name}": value for name, value in found.items()},
        "outer_long": found["outer"] + (figures["range_cts"] + figures["range_fts1"] + figures["range_fts2"]) / 2,
        "slews.RT.rise": SLEW_SHARE * figures["ramp_rt_rise"],
        "slews.RT.fall": SLEW_SHARE * figures["ramp_rt_fall"],
        "slews.ENTRY.rise": SLEW_SHARE * figures["ramp_hdc_rise"],
        "slews.ENTRY.fall": SLEW_SHARE * figures["ramp_hdc_fall"],
        "slews.LEAD.rise": SLEW_SHARE * figures["ramp_hdc_rise"],
        "slews.LEAD.fall": SLEW_SHARE * figures["ramp_hdc_fall"],
    }


# CELL TESTBENCH

def bench(sizes, wired=False):
    """The figures that the cell testbench prints, for its own drivers and loads.

    With wired, every node carries the wiring of each cell pin on it, as in the extracted cells.
    """
    hdc, stdc, dcv = sizes["dco_hdc"], sizes["dco_stdc"], sizes["dco_dcv"]
    hdc_in, hdc_own = hdc_input(hdc), hdc_output(hdc)
    rise, fall = hdc_edges(hdc)
    pins = 2 * wire if wired else 0
    out = {}

    # trigger between a hysteresis cell driver and one hysteresis cell load
    node_in = hdc_own + stdc_input(stdc) + pins
    t_rise, t_fall, _, _ = stdc_delay(stdc, stdc_output(stdc) + hdc_in + pins, rise.ramp(node_in), fall.ramp(node_in))
    out["stdc_rise_ps"] = t_rise
    out["stdc_fall_ps"] = t_fall
    out["stdc_vth_up_v"], out["stdc_vth_down_v"] = stdc_thresholds(stdc)

    # hysteresis cell inside a chain of its own kind, with F low and high
    node = hdc_own + hdc_in + pins
    h_rise, h_fall = chain_delay((rise, fall), node)
    out["hdc_f0_ps"] = (h_rise + h_fall) / 2
    step, _, (after_up, after_down) = hdc_step(hdc, node)
    out["hdc_step_ps"] = step
    out["hdc_f1_ps"] = out["hdc_f0_ps"] + (after_up + after_down) / 2

    # one varactor on a node driven by a hysteresis cell
    step_rise, step_fall = dcv_step(dcv, (rise, fall))
    out["dcv_step_rise_ps"] = step_rise
    out["dcv_step_fall_ps"] = step_fall
    out["dcv_step_ps"] = step_rise + step_fall

    # the stack device thresholds are unit figures, which the bench measures again
    out["stdc_vtn_v"] = unit(f"vt_n_{tag(stdc['MN1'][1])}")
    out["stdc_vtp_v"] = unit(f"vt_p_{tag(stdc['MP1'][1])}")
    return out


# bare devices of the cell testbench whose thresholds it prints: kind, w and l in um
BENCH_DEVICES = {"stdc_vtn_v": ("n", 0.3, 0.2), "stdc_vtp_v": ("p", 0.75, 0.2)}


def bench_spread(sizes, wired=False):
    """Standard deviations over mismatch samples of the figures that the cell testbench prints.

    The testbench takes each step as the difference between two chains, one with the cell enabled and one
    without, so the spread of both chains' own delays is in its steps, besides that of the step itself.
    """
    hdc, stdc, dcv = sizes["dco_hdc"], sizes["dco_stdc"], sizes["dco_dcv"]
    hdc_in, hdc_own = hdc_input(hdc), hdc_output(hdc)
    pins = 2 * wire if wired else 0
    instances, draws = {}, []
    for name, cell in (("s2", hdc), ("s3", stdc), ("h01", hdc), ("h02", hdc), ("h03", hdc), ("h11", hdc),
                       ("h12", hdc), ("h13", hdc), ("d01", hdc), ("d02", hdc), ("d04", dcv), ("d11", hdc),
                       ("d12", hdc), ("d14", dcv)):
        instances[name], found = drawn(cell, name)
        draws += found
    edges = {name: hdc_edges(cell) for name, cell in instances.items() if name not in ("s3", "d04", "d14")}
    out = {}

    # trigger Xs3 between the hysteresis cells Xs2 and Xs4
    node_in = hdc_own + stdc_input(stdc) + pins
    driver_rise, driver_fall = edges["s2"]
    t_rise, t_fall, _, _ = stdc_delay(instances["s3"], stdc_output(stdc) + hdc_in + pins, driver_rise.ramp(node_in),
                                      driver_fall.ramp(node_in))
    out["stdc_rise_ps"] = spread(t_rise, draws)
    out["stdc_fall_ps"] = spread(t_fall, draws)

    # hysteresis chains Xh01 to Xh04 with F low, and Xh11 to Xh14 with Xh13 enabled
    node = hdc_own + hdc_in + pins

    def passes(cell, driver):
        return sum(chain_delay(edges[cell], node, edges[driver]))

    out["hdc_f0_ps"] = spread(passes("h03", "h02") / 2, draws)
    step, _, _ = hdc_step(instances["h13"], node, instances["h12"])
    enabled = passes("h12", "h11") + passes("h13", "h12") + step
    out["hdc_step_ps"] = spread(enabled - passes("h02", "h01") - passes("h03", "h02"), draws)

    # varactor chains: Xd02 drives Xd03 and the varactor Xd04 with F low, Xd12 drives Xd13 and Xd14 with F high
    node = hdc_own + hdc_in + pins + (wire if wired else 0)
    steps = []
    for index, edge in enumerate(("rise", "fall")):
        delays = []
        for chain, enabled in (("d0", 0), ("d1", 1)):
            driven = edges[f"{chain}2"][index]
            ramp = edges[f"{chain}1"][1 - index].ramp(hdc_own + hdc_in + pins)
            varactor = instances[f"{chain}4"]
            delays.append(driven.delay(node + dcv_load(varactor, edge) + enabled * dcv_change(varactor, edge), ramp))
        steps.append(delays[1] - delays[0])
        out[f"dcv_step_{edge}_ps"] = spread(steps[-1], draws)
    out["dcv_step_ps"] = spread(sum(steps), draws)

    for name, (kind, w, l) in BENCH_DEVICES.items():
        out[name] = sigma_vt(kind, w, l)
    return out


# SEARCH

CELLS = ("dco_stdc", "dco_hdc", "dco_dcv", "dco_cts", "dco_ret", "dco_mux", "dco_demux")
CELL_NOTES = {
    "dco_stdc": "Schmitt-trigger delay cell: series stacks MP1-MP2 and MN1-MN2, feedback MP3 and MN3",
    "dco_hdc": "Hysteresis delay cell: inverter MP1-MN1, feedback tri-state inverter MP2-MN2 gated by Y, "
               "MP3-MN3 enabled by FN and F",
    "dco_dcv": "Varactor cell: inverter MP1-MN1 makes fb from F, MN2 (source and drain on fb) and MP2 (on F) "
               "are gated by N",
    "dco_cts": "Coarse hysteresis cell, the dco_hdc circuit at sizes of its own: inverter MP1-MN1, feedback "
               "tri-state inverter MP2-MN2 gated by Y, MP3-MN3 enabled by FN and F",
    "dco_ret": "Inverter of the inner return, MP1-MN1, two of them in series",
    "dco_mux": "Mux of the CCDS, not drawn yet: a tri-state inverter per input, signal MP1-MN1, enable MP2-MN2",
    "dco_demux": "Demux of the CCDS, not drawn yet: a NAND2 per output, signal MP1-MN1, select MP2-MN2",
}

# Sizes that the search leaves alone: the inverter that makes fb in the varactor cell is static. The two
# varactors share one length, so that the layout runs one straight gate through both.
FIXED = {
    "dco_dcv": {"MP1": (0.6, 0.13), "MN1": (0.3, 0.13)},
}
LENGTH = {"dco_hdc": 0.13, "dco_cts": 0.13, "dco_mux": 0.13, "dco_demux": 0.13}

# name: cell, devices, size, lower bound, upper bound (um). The hysteresis cell stays at most 2 um wide, the
# widest cell of the hysteresis sweep: at 3.2 um the varactor step that it drives came out 40 to 68 % under
# the prediction in the schematic comparison, because the equation takes the step as ln2 R dC whatever the
# input ramp.
VARIABLES = {
    "stdc_stack_n": ("dco_stdc", ("MN1", "MN2"), "w", 0.3, 4.0),
    "stdc_stack_p": ("dco_stdc", ("MP1", "MP2"), "w", 0.3, 4.0),
    "stdc_feedback_n": ("dco_stdc", ("MN3",), "w", 0.3, 4.0),
    "stdc_feedback_p": ("dco_stdc", ("MP3",), "w", 0.3, 4.0),
    "hdc_inverter_n": ("dco_hdc", ("MN1",), "w", 0.3, 2.0),
    "hdc_inverter_p": ("dco_hdc", ("MP1",), "w", 0.3, 2.0),
    "hdc_tristate_n": ("dco_hdc", ("MN2", "MN3"), "w", 0.3, 2.0),
    "hdc_tristate_p": ("dco_hdc", ("MP2", "MP3"), "w", 0.3, 2.0),
    "dcv_varactor_n": ("dco_dcv", ("MN2",), "w", 0.3, 2.0),
    "dcv_varactor_p": ("dco_dcv", ("MP2",), "w", 0.3, 2.0),
    "dcv_varactor_l": ("dco_dcv", ("MN2", "MP2"), "l", 0.13, 1.0),
    "cts_inverter_n": ("dco_cts", ("MN1",), "w", 0.3, 4.0),
    "cts_inverter_p": ("dco_cts", ("MP1",), "w", 0.3, 4.0),
    "cts_tristate_n": ("dco_cts", ("MN2", "MN3"), "w", 0.3, 4.0),
    "cts_tristate_p": ("dco_cts", ("MP2", "MP3"), "w", 0.3, 4.0),
    "return_n": ("dco_ret", ("MN1",), "w", 0.3, 4.0),
    "return_p": ("dco_ret", ("MP1",), "w", 0.3, 4.0),
    "mux_n": ("dco_mux", ("MN1", "MN2"), "w", 0.3, 4.0),
    "mux_p": ("dco_mux", ("MP1", "MP2"), "w", 0.3, 4.0),
    "demux_n": ("dco_demux", ("MN1", "MN2"), "w", 0.3, 4.0),
    "demux_p": ("dco_demux", ("MP1", "MP2"), "w", 0.3, 4.0),
}

# Discrete choices: the trigger's channel length (stack and feedback alike), the length of the return's
# inverters, the cells of one coarse segment (even, so that every path keeps its polarity) and how many of
# them have F high, and the buffers of the varactor stage (even, for the polarity of the ring). The return
# carries the round trip's length now, so the trigger stays short for the bypass pass; the return's lengths
# are those whose delay per stage falls between the trigger's and the mux's.
CHOICES = {
    "stdc_length": (0.2, 0.3),
    "return_length": (0.13, 0.2, 0.3),
    "cts_cells": (2, 4),
    "cts_enabled": (0, 1, 2),
    "fts2_buffers": (2, 4, 6),
}
# choices that only scale figures, which the search may leave as symbols, and those that figures() takes
NUMERIC_CHOICES = ("cts_cells", "cts_enabled")
FIGURE_CHOICES = ("cts_cells", "cts_enabled", "fts2_buffers")


def allowed(choices):
    """Whether a combination of choices is a design: a segment cannot enable more cells than it holds."""
    return choices["cts_enabled"] <= choices["cts_cells"]


def sizes_of(values, choices, variables=None, fixed=None, lengths=None):
    """The size table of every cell for variable values and choices (numbers or sympy symbols)."""
    variables, fixed, lengths = variables or VARIABLES, fixed or FIXED, lengths or LENGTH
    sizes = {cell: dict(devices) for cell, devices in fixed.items()}
    for name, (cell, devices, size, _, _) in variables.items():
        for device in devices:
            w, l = sizes.setdefault(cell, {}).get(device, (None, None))
            if size == "w":
                w = values[name]
            else:
                l = values[name]
            sizes[cell][device] = (w, l)
    for cell, devices in sizes.items():
        for device, (w, l) in devices.items():
            if l is None:
                l = {"dco_stdc": choices["stdc_length"], "dco_ret": choices["return_length"]}.get(cell)
                l = lengths[cell] if l is None else l
            sizes[cell][device] = (w, l)
    return sizes


# choices that the sizes themselves carry, which values_of() reads back
SIZE_CHOICES = ("stdc_length", "return_length")


def values_of(sizes, variables=None, fixed=None, lengths=None, differ=None):
    """The variable values and the choices that a size table carries, the inverse of sizes_of. differ names,
    for a cell, how its devices may differ."""
    variables, fixed, lengths = variables or VARIABLES, fixed or FIXED, lengths or LENGTH
    values = {}
    for name, (cell, devices, size, _, _) in variables.items():
        if cell not in sizes:
            raise ValueError(f"the sizes hold no [{cell}]")
        missing = [device for device in devices if device not in sizes[cell]]
        if missing:
            raise ValueError(f"[{cell}] gives no size for {', '.join(missing)}")
        found = {sizes[cell][device][0 if size == "w" else 1] for device in devices}
        if len(found) != 1:
            what = (differ or {}).get(cell, "differ in")
            raise ValueError(f"[{cell}] {', '.join(devices)} {what} {size}, which the search holds equal")
        values[name] = found.pop()
    for cell, devices in fixed.items():
        for device, value in devices.items():
            if tuple(sizes[cell].get(device, ())) != value:
                raise ValueError(f"[{cell}] {device} must be {value[0]} / {value[1]} um, which the model assumes")
    held = {}
    for cell, choice in (("dco_stdc", "stdc_length"), ("dco_ret", "return_length")):
        found = {l for w, l in sizes[cell].values()}
        if len(found) != 1:
            raise ValueError(f"[{cell}] the devices differ in length, which the search holds equal")
        held[choice] = found.pop()
    for cell, length in lengths.items():
        if {l for w, l in sizes[cell].values()} != {length}:
            raise ValueError(f"[{cell}] every device must be {length} um long, which the model assumes")
    return values, held


# SETTINGS


# decks of the design that jacsize runs at every corner, with the figures that each must print
DECKS = {"flop_toggle": ("benches/flop_toggle.sp", ("flop_energy",))}


def settings(spec, corner, library, measured):
    """Numbers for the settings symbols at one corner.

    library is the corner's jacsize.liberty.Library and measured holds what the decks printed there. The
    control unit's energy per count and its load on RT are the routed unit's, measured at tt and recorded in
    control/energy.toml. The energy is taken at other corners as C V^2, in proportion to the square of the
    corner's supply, and the load as the same capacitance.
    """
    point = spec.corners[corner]
    wiring = spec.target("wire_ff") * 1e-15
    try:
        recorded = energy.read_record(Path(__file__).parent / energy.RECORD)
    except energy.EnergyError as error:
        raise spec_error(str(error)) from None
    reference = spec.corners[energy.CORNER.name].vdd
    return {
        vdd: point.vdd,
        wire: wiring,
        clock_pin: recorded["ring_charge_fc"] * 1e-15 / reference,
        flop_energy: measured["flop_toggle"]["flop_energy"],
        count_energy: recorded["count_fj"] * 1e-15 * (point.vdd / reference) ** 2,
        handover: spec.target("handover"),
        exit_latency: spec.target("exit_latency"),
        frequency: spec.target("power_frequency_mhz") * 1e6,
        **{path_delay[key]: paths[corner] * 1e-12 for key, _, _, _, paths in CHECKS},
        **{fixed_figure[name]: values[corner] * 1e-12 for name, values in FIXED_FIGURES.items()},
    }


# CONSTRAINTS

def row_bound(spec, name, side):
    row = spec.row(name)
    value = getattr(row, side)
    if value is None:
        raise ValueError(f"row {name} has no {side} bound")
    if row.unit not in UNIT_SCALES:
        raise ValueError(f"row {name}: unit {row.unit!r} is not one the model converts")
    return value * UNIT_SCALES[row.unit], row.unit, row.corners


def constraints(spec):
    out = []
    lsb, unit, corners = row_bound(spec, "lsb", "max")
    # rows 2 and 3, each cover also in the worst of the mismatch samples at every corner, are what the sizes
    # must meet
    out.append(Constraint("lsb", "lsb", corners, max=lsb, unit=unit, row="lsb", hard=True))
    out.append(Constraint("lsb_tt_target", "lsb", ("tt",), max=spec.target("lsb_tt_target_ps") * 1e-12, unit="ps"))
    for stage in ("cts", "fts1", "fts2"):
        cover, unit, corners = row_bound(spec, f"cover_{stage}", "min")
        out.append(Constraint(f"cover_{stage}", f"cover_{stage}", corners, min=cover, row=f"cover_{stage}",
                              hard=True))
        name = f"cover_{stage}_mc"
        cover, unit, corners = row_bound(spec, name, "min")
        if spec.row(name).samples != mismatch.SAMPLES:
            raise ValueError(f"row {name} holds over {spec.row(name).samples} samples, and the model over "
                             f"{mismatch.SAMPLES}")
        out.append(Constraint(name, name, None, min=cover, row=name, hard=True))
    f_max, unit, corners = row_bound(spec, "f_max", "min")
    out.append(Constraint("f_max", "f_max", corners, min=f_max * spec.target("fmax_margin"), unit=unit, row="f_max"))
    power, unit, corners = row_bound(spec, "power_10mhz", "max")
    out.append(Constraint("power", "power", corners, max=power, unit=unit, row="power_10mhz"))
    # every check of the control unit's timing study at every corner that its record holds
    for key, name, _, _, paths in CHECKS:
        out.append(Constraint(f"control: {name}", key, tuple(paths), min=1.0))
    out += [
        Constraint("hdc_divider", "hdc_divider", None, min=spec.target("hdc_divider"), hard=True),
        Constraint("cts_divider", "cts_divider", None, min=spec.target("hdc_divider"), hard=True),
    ]
    # the hysteresis equations hold to the simulation over cells whose pmos devices are one to three times
    # as wide as their nmos devices, so the search stays there
    low, high = RATIO_RANGE
    for name in ("hdc_inverter_ratio", "hdc_tristate_ratio", "cts_inverter_ratio", "cts_tristate_ratio"):
        out += [Constraint(f"{name}_low", name, ("tt",), min=low, hard=True),
                Constraint(f"{name}_high", name, ("tt",), max=high, hard=True)]
    return out


RATIO_RANGE = (1.0, 3.0)


# WINDOW

def window(figures_by_corner, spec):
    """The design window at tt, and the largest LSB at tt that meets the LSB row at every corner.

    The power row sets the shortest round trip at tt. The cascade sets the longest one, corner by
    corner, as the largest CCDS step that the coarse stage still covers, nominally and in the worst of the
    mismatch samples, scaled back to tt by the corner's round trip. The ring's spread grows with its round
    trip, so either cover falls as the round trip grows.
    """
    tt = figures_by_corner["tt"]
    bound = spec.row("cover_cts").min
    bound_mc = spec.row("cover_cts_mc").min
    power, _, _ = row_bound(spec, "power_10mhz", "max")
    lsb, _, _ = row_bound(spec, "lsb", "max")
    other = tt["power"] - tt["energy_rt"] / tt["t_rt"] * tt["inner_share"]
    shortest = tt["energy_rt"] * tt["inner_share"] / (power - other)
    longest = {}
    for corner, f in figures_by_corner.items():
        longest[corner] = tt["t_rt"] * min(f["cover_cts"] / bound, f["cover_cts_mc"] / bound_mc)
    lsb_tt = min(lsb * tt["lsb"] / f["lsb"] for f in figures_by_corner.values())
    return {"t_rt_shortest": shortest, "t_rt_longest": longest, "lsb_tt_largest": lsb_tt}


def window_lines(window):
    lines = ["Design window at tt:",
             f"- the power row needs t_rt of at least {window['t_rt_shortest'] * 1e12:.0f} ps"]
    for corner, longest in window["t_rt_longest"].items():
        lines.append(f"- the cascade at {corner} allows t_rt up to {longest * 1e12:.0f} ps (as its tt equivalent)")
    lines.append(f"- the largest LSB at tt that meets the LSB row at every corner is "
                 f"{window['lsb_tt_largest'] * 1e12:.2f} ps")
    return lines


# REPORT

# figure, label, unit, scale of the printed table
REPORT = [
    ("t_stdc", "trigger delay, mean of both edges", "ps", 1e-12),
    ("t_mux", "mux delay", "ps", 1e-12),
    ("t_demux", "demux delay", "ps", 1e-12),
    ("t_ret", "inner return delay", "ps", 1e-12),
    ("t_rt", "inner round trip t_rt", "ps", 1e-12),
    ("h", "hand-over h", "ps", 1e-12),
    ("bypass_pass", "bypass pass (mux, trigger, demux's outer output)", "ps", 1e-12),
    ("step_ccds", "CCDS step", "ps", 1e-12),
    ("step_cts", "CTS step", "ps", 1e-12),
    ("range_cts", "CTS range", "ps", 1e-12),
    ("step_fts1", "FTS1 step", "ps", 1e-12),
    ("range_fts1", "FTS1 range", "ps", 1e-12),
    ("lsb", "FTS2 step, the LSB", "ps", 1e-12),
    ("range_fts2", "FTS2 range", "ps", 1e-12),
    ("cover_cts", "cover_cts", "", 1.0),
    ("cover_fts1", "cover_fts1", "", 1.0),
    ("cover_fts2", "cover_fts2", "", 1.0),
    ("sd_t_rt", "t_rt, standard deviation over mismatch samples", "ps", 1e-12),
    ("sd_step_cts", "CTS step, standard deviation", "ps", 1e-12),
    ("sd_range_cts", "CTS range, standard deviation", "ps", 1e-12),
    ("sd_step_fts1", "FTS1 cell step, standard deviation", "ps", 1e-12),
    ("sd_range_fts1", "FTS1 range, standard deviation", "ps", 1e-12),
    ("sd_lsb", "varactor step, standard deviation", "ps", 1e-12),
    ("sd_range_fts2", "FTS2 range, standard deviation", "ps", 1e-12),
    ("cover_cts_mc", "cover_cts in the worst of 40 samples", "", 1.0),
    ("cover_fts1_mc", "cover_fts1 in the worst of 40 samples", "", 1.0),
    ("cover_fts2_mc", "cover_fts2 in the worst of 40 samples", "", 1.0),
    ("t_hdc", "hysteresis cell delay, F low", "ps", 1e-12),
    ("t_cts_cell", "coarse cell delay, F low", "ps", 1e-12),
    ("step_cts_cell", "coarse cell step", "ps", 1e-12),
    ("sd_t_hdc", "the same, standard deviation", "ps", 1e-12),
    ("sd_t_stdc", "trigger delay, standard deviation", "ps", 1e-12),
    ("t_fts1", "FTS1 chain at F1 = 0, mean of both edges", "ps", 1e-12),
    ("t_fts2", "FTS2 chain at F2 = 0, mean of both edges", "ps", 1e-12),
    ("period_min", "period at the fastest codes", "ps", 1e-12),
    ("f_max", "f_max", "MHz", 1e6),
    ("energy_ring", "ring energy per round trip, return and RT included", "fJ", 1e-15),
    ("energy_return", "the return's share", "fJ", 1e-15),
    ("energy_count", "control unit energy per count", "fJ", 1e-15),
    ("power", "power at the row's frequency", "uW", 1e-6),
    ("hdc_divider", "divider of an enabled hysteresis cell", "vdd", 1.0),
    ("cts_divider", "divider of an enabled coarse cell", "vdd", 1.0),
    ("stdc_up", "trigger threshold, rising input", "V", 1.0),
    ("stdc_down", "trigger threshold, falling input", "V", 1.0),
]

# the sign-off configuration whose cell testbench the bench() figures are compared with
BENCH_CONFIG = "signoff/dco.toml"


# THIRD FORM OF THE CCDS
# The trigger sits in the inner loop only, every pass is counted, a parity bit s keeps the polarity of a half
# with an even number of passes, and the coarse paths are the taps of one line. The committed design stays in
# the second form above until the control unit of the third form is built, so the third form has a search,
# settings and constraints of its own and writes sizes_third.toml.

RISE, FALL = "rise", "fall"
THIRD_SIZES = "sizes_third.toml"
SHORT_CIRCUIT = ("inv_130", "inv_200", "inv_300", "inv_400", "inv_600", "inv_800", "tristate_130", "trigger_200",
                 "trigger_300", "trigger_400")
# widths (um) of the third stage of each chain of the short-circuit deck: nmos and pmos of the stage kind
SHORT_CIRCUIT_CELLS = {
    "inv": {"MN1": (1.0, None), "MP1": (1.5, None)},
    "tristate": {"MN1": (1.0, 0.13), "MN2": (1.0, 0.13), "MP1": (1.5, 0.13), "MP2": (1.5, 0.13)},
    "trigger": {"MN1": (1.0, None), "MN2": (1.0, None), "MN3": (0.3, None), "MP1": (1.5, None), "MP2": (1.5, None),
                "MP3": (0.3, None)},
}

handover_time = sp.Symbol("handover_time", nonnegative=True)    # h, a time at every corner
exit_passes = sp.Symbol("exit_passes", nonnegative=True)        # exit latency, in passes
exit_energy = sp.Symbol("exit_energy", nonnegative=True)        # the both-edge exit per round trip, by hand
exit_pin = sp.Symbol("exit_pin", nonnegative=True)              # the exit gate's input on RT
stage_energy = {kind: sp.Symbol(f"stage_energy_{kind}", positive=True) for kind in SHORT_CIRCUIT}
stage_delay = {f"{kind}_{edge}": sp.Symbol(f"stage_delay_{kind}_{edge}", positive=True)
               for kind in SHORT_CIRCUIT for edge in ("rise", "fall")}


def flip(direction):
    return FALL if direction == RISE else RISE


def device_edge(cell, names, kind, factor=1):
    """A pull through the named devices in series, the first at the output; a stack of three is taken as
    factor times the two-device stack."""
    w, l = cell[names[0]]
    stacked = len(names) > 1
    return Edge(kind, resistance(kind, w, l, stack=stacked) * factor * drive(cell, names, kind, l), l, stack=stacked)


def pull(cell, p_names, n_names, factor_p=1):
    """Rising and falling output edges of a stage."""
    return device_edge(cell, p_names, "p", factor_p), device_edge(cell, n_names, "n")


def gates(cell, *names):
    return sum(gate(name[1].lower(), *cell[name]) for name in names)


def drains(cell, *names):
    return sum(drain(name[1].lower(), cell[name][0]) for name in names)


def edge_for(edges, direction):
    """The edge of a stage whose output moves in the direction given."""
    return edges[0] if direction == RISE else edges[1]


def stage(edges, c, ramps, direction, scale=None):
    """Delay and output ramp of an inverting stage for an input edge in the direction given, with the input's
    ramps as (rise, fall). scale, by the output's direction, multiplies the delay."""
    edge = edge_for(edges, flip(direction))
    ramp_in = ramps[0] if direction == RISE else ramps[1]
    factor = 1 if scale is None else scale[flip(direction)]
    return edge.delay(c, ramp_in) * factor, edge.ramp(c)


def deck_cell(kind, length):
    cell = SHORT_CIRCUIT_CELLS[kind]
    return {name: (w, l if l is not None else length) for name, (w, l) in cell.items()}


def chain_prediction(kind, length=None):
    """The model's rising and falling output delay of the third stage of the deck's chain of one kind."""
    cell = deck_cell(kind, length)
    if kind == "trigger":
        c = stdc_output(cell) + stdc_input(cell)
        _, _, up, down = stdc_delay(cell, c, 0, 0)
        rise, fall, _, _ = stdc_delay(cell, c, up.ramp(c), down.ramp(c))
        return rise, fall
    names = (("MP1", "MP2"), ("MN1", "MN2")) if kind == "tristate" else (("MP1",), ("MN1",))
    edges = pull(cell, *names)
    return chain_delay(edges, drains(cell, "MN1", "MP1") + gates(cell, "MN1", "MP1"))


def calibration(kind, length=None):
    """Measured over predicted delay of the deck's stage of one kind, by the output's direction. The model's
    edges of that kind in the CCDS are taken times this, because the stages of the inner loop drive loads and
    take ramps close to a chain's of their own kind, where the equations miss each edge by a tenth or two."""
    name = f"{kind}_{tag(deck_cell(kind, length)['MN1'][1])}"
    if name not in stage_energy:
        raise ValueError(f"the short-circuit deck has no stage {name}")
    rise, fall = chain_prediction(kind, length)
    return {RISE: stage_delay[f"{name}_rise"] / rise, FALL: stage_delay[f"{name}_fall"] / fall}


# POLARITY ELEMENT
# One circuit, drawn twice: an inverter MP1-MN1 makes AN from A, a direct tri-state MP2-MN2 (enable MP3-MN3)
# inverts A onto Y while P is high, and a complement tri-state MP4-MN4 (enable MP5-MN5) drives AN onto Y while P
# is low. A drives gates only, so the load of the ring node at A is the same at both values of P.

def pol_input(cell):
    return gates(cell, "MP1", "MN1", "MP2", "MN2")


def pol_output(cell):
    return drains(cell, "MP2", "MN2", "MP4", "MN4")


def pol_inner(cell):
    return drains(cell, "MP1", "MN1") + gates(cell, "MP4", "MN4")


def pol_arcs(cell, load, ramps, scales=None):
    """Delay and output ramp of each path for a rising and a falling input: {(path, input direction): ...}.
    scales holds the calibration of the inverter and of the tri-state inverter, if any."""
    scales = scales or {}
    direct = pull(cell, ("MP2", "MP3"), ("MN2", "MN3"))
    complement = pull(cell, ("MP4", "MP5"), ("MN4", "MN5"))
    inverter = pull(cell, ("MP1",), ("MN1",))
    inner = pol_inner(cell)
    out = {}
    for direction in (RISE, FALL):
        out[("direct", direction)] = stage(direct, load, ramps, direction, scales.get("tristate"))
        first, ramp = stage(inverter, inner, ramps, direction, scales.get("inv"))
        second, ramp_out = stage(complement, load, (ramp, ramp), flip(direction), scales.get("tristate"))
        out[("complement", direction)] = (first + second, ramp_out)
    return out


def pol_widths(cell, path):
    """Signal widths of the stages that switch on a path: the direct tri-state, or the inverter and the
    complement tri-state."""
    if path == "direct":
        return (("tristate_130", cell["MP2"][0] + cell["MN2"][0]),)
    return (("inv_130", cell["MP1"][0] + cell["MN1"][0]), ("tristate_130", cell["MP4"][0] + cell["MN4"][0]))


def selector_of(mux):
    """The coarse selectors are tri-state inverters at the sizes of the mux's outer tri-state."""
    return {"MP1": mux["MP3"], "MP2": mux["MP4"], "MN1": mux["MN3"], "MN2": mux["MN4"],
            **({SHIFTS: mux[SHIFTS]} if SHIFTS in mux else {})}


# CCDS

def ccds(sizes, entry_ramps, calibrated=True):
    """Nodes, passes and the arcs of the third form's CCDS.

    The inner loop runs mux, the demux's inner inverter, the trigger (RT at its output) and the return's two
    inverters back to the mux's inner input, five inversions. A pass is one trip round it. The bypass runs the
    entry element, the mux's outer tri-state, the exit element and the demux's latch. entry_ramps are the
    ramps of ENTRY as (rise, fall).
    """
    stdc, mux, demux, ret = (sizes[name] for name in ("dco_stdc", "dco_mux", "dco_demux", "dco_ret"))
    entry, exit_ = sizes["dco_pol_entry"], sizes["dco_pol_exit"]
    selector = selector_of(mux)
    out = {
        "node_m": drains(mux, "MP1", "MN1", "MP3", "MN3") + gates(demux, "MP1", "MN1") + pol_input(exit_) + 3 * wire,
        "node_i": drains(demux, "MP1", "MN1") + stdc_input(stdc) + 2 * wire,
        "node_rt": stdc_output(stdc) + gates(ret, "MP1", "MN1") + clock_pin + exit_pin + 3 * wire,
        "node_r1": drains(ret, "MP1", "MN1") + gates(ret, "MP2", "MN2") + 2 * wire,
        "node_back": drains(ret, "MP2", "MN2") + gates(mux, "MP1", "MN1") + 2 * wire,
        "node_yd": pol_output(exit_) + gates(demux, "MP2", "MN2") + 2 * wire,
        "node_an": pol_inner(exit_),
        "node_exit": (drains(demux, "MP2", "MN2", "MN4", "MP6", "MN6") + gates(demux, "MP5", "MN5")
                      + hdc_input(sizes["dco_cts"]) + tristate_input(selector) + 3 * wire),
        "node_ym": pol_output(entry) + gates(mux, "MP3", "MN3") + 2 * wire,
        "node_an_entry": pol_inner(entry),
        "stdc_inner": drains(stdc, "MN1", "MN3", "MP1", "MP3"),
    }
    mux_inner = pull(mux, ("MP1", "MP2"), ("MN1", "MN2"))
    mux_outer = pull(mux, ("MP3", "MP4"), ("MN3", "MN4"))
    inverter = pull(demux, ("MP1",), ("MN1",))
    first, second = pull(ret, ("MP1",), ("MN1",)), pull(ret, ("MP2",), ("MN2",))
    latch = pull(demux, ("MP2", "MP3", "MP4"), ("MN2", "MN3"), factor_p=1.5)
    out["edges"] = {"mux_inner": mux_inner, "mux_outer": mux_outer, "latch": latch}

    # the delay of every stage against a chain of its own kind, by the edge of its output
    scale = {}
    if calibrated:
        scale = {"inv": calibration("inv", 0.13), "return": calibration("inv", ret["MN1"][1]),
                 "trigger": calibration("trigger", stdc["MN1"][1]), "tristate": calibration("tristate")}

    # passes, each stage's input ramp from the stage before; a pass starts on an M edge from the inner mux
    ramps_m = (mux_inner[0].ramp(out["node_m"]), mux_inner[1].ramp(out["node_m"]))
    ramps_i = (inverter[0].ramp(out["node_i"]), inverter[1].ramp(out["node_i"]))
    stdc_rise, stdc_fall, stdc_up, stdc_down = stdc_delay(stdc, out["node_rt"], *ramps_i)
    if calibrated:
        stdc_rise, stdc_fall = stdc_rise * scale["trigger"][RISE], stdc_fall * scale["trigger"][FALL]
    ramps_rt = (stdc_up.ramp(out["node_rt"]), stdc_down.ramp(out["node_rt"]))
    out["ramp_rt"] = ramps_rt
    passes, parts = {}, {}
    for start in (RISE, FALL):
        t_i, _ = stage(inverter, out["node_i"], ramps_m, start, scale.get("inv"))
        t_rt = stdc_rise if start == RISE else stdc_fall
        t_r1, ramp_r1 = stage(first, out["node_r1"], ramps_rt, start, scale.get("return"))
        t_back, ramp_back = stage(second, out["node_back"], (ramp_r1, ramp_r1), flip(start), scale.get("return"))
        t_m, _ = stage(mux_inner, out["node_m"], (ramp_back, ramp_back), start, scale.get("tristate"))
        passes[start] = t_i + t_rt + t_r1 + t_back + t_m
        parts[start] = {"demux": t_i, "stdc": t_rt, "return": t_r1 + t_back, "mux": t_m}
    out["passes"], out["parts"] = passes, parts

    # entry arc: ENTRY to M, by the value of s (the entry element inverts at s = 1)
    entry_arcs = pol_arcs(entry, out["node_ym"], entry_ramps, scale)
    out["entry"] = {}
    for direction in (RISE, FALL):
        for s in (0, 1):
            t_element, ramp_ym = entry_arcs[("direct" if s else "complement", direction)]
            ym = flip(direction) if s else direction
            t_mux, ramp_m = stage(mux_outer, out["node_m"], (ramp_ym, ramp_ym), ym, scale.get("tristate"))
            out["entry"][(direction, s)] = (t_element + t_mux, flip(ym), ramp_m, t_element)

    # exit arc: M to EXIT, by the value of s (the exit element inverts at s = 0), for an M edge from the outer
    # tri-state (a bypassed half) and from the inner one
    out["exit"] = {}
    outer_ramps = (mux_outer[0].ramp(out["node_m"]), mux_outer[1].ramp(out["node_m"]))
    for source, ramps in (("outer", outer_ramps), ("inner", ramps_m)):
        arcs = pol_arcs(exit_, out["node_yd"], ramps, scale)
        for direction in (RISE, FALL):
            for s in (0, 1):
                t_element, ramp_yd = arcs[("complement" if s else "direct", direction)]
                yd = direction if s else flip(direction)
                t_latch, ramp_exit = stage(latch, out["node_exit"], (ramp_yd, ramp_yd), yd, scale.get("tristate"))
                out["exit"][(source, direction, s)] = (t_element + t_latch, ramp_exit, t_element)
    out["ramps_exit"] = (latch[0].ramp(out["node_exit"]), latch[1].ramp(out["node_exit"]))
    return out


def split(c1):
    """Extra passes of half 0 and half 1 for a code C1: both even where C1 allows, half 0 taking the larger."""
    if isinstance(c1, bool) or not isinstance(c1, int) or not 0 <= c1 < 2 ** COUNTER_BITS:
        raise ValueError(f"C1 = {c1!r} is not a code of {COUNTER_BITS} bits")
    k0 = 2 * ((c1 >> 2) + ((c1 >> 1) & 1))
    return k0, c1 - k0


def half(loop, direction, s, k, outer, handover, latency):
    """Duration of a half period from its entry (ENTRY moving in direction) to the next entry, and the value
    of s that it leaves. A half with an odd k holds an even number of passes and flips s."""
    t_entry, m1 = loop["entry"][(direction, s)][:2]
    if k == 0:
        return t_entry + loop["exit"][("outer", m1, s)][0] + outer, s
    passes = (k // 2) * (loop["passes"][RISE] + loop["passes"][FALL]) + (k % 2) * loop["passes"][m1]
    last = m1 if k % 2 == 0 else flip(m1)
    s_exit = s ^ (k % 2)
    t_pass = (loop["passes"][RISE] + loop["passes"][FALL]) / 2
    return t_entry + passes + loop["exit"][("inner", last, s_exit)][0] + outer + handover + latency * t_pass, s_exit


def period(loop, c1, s, start, outer, handover, latency):
    """The period of a code from an entry of half 0 (start RISE) or of half 1 (start FALL), with s as it stands
    at that entry."""
    k0, k1 = split(c1)
    first, second = ((RISE, k0), (FALL, k1)) if start == RISE else ((FALL, k1), (RISE, k0))
    t_first, s = half(loop, first[0], s, first[1], outer, handover, latency)
    t_second, _ = half(loop, second[0], s, second[1], outer, handover, latency)
    return t_first + t_second


def variants(loop, c1, outer, handover, latency):
    """Every period that a code can show: both values of s, from an entry of either half."""
    return [period(loop, c1, s, start, outer, handover, latency) for s in (0, 1) for start in (RISE, FALL)]


def greatest(*values):
    """The largest of numbers or expressions; a sympy Max left unevaluated, which keeps the model fast to build."""
    if all(isinstance(value, (int, float)) for value in values):
        return max(values)
    return values[0] if len(values) == 1 else sp.Max(*values, evaluate=False)


def least(*values):
    if all(isinstance(value, (int, float)) for value in values):
        return min(values)
    return values[0] if len(values) == 1 else sp.Min(*values, evaluate=False)


def largest_step(codes):
    """The largest period change between adjacent codes, each code given by the list of periods it can show:
    the slowest period of the later code less the fastest of the earlier one."""
    codes = [list(periods) for periods in codes]
    if len(codes) < 2 or any(not periods for periods in codes):
        raise ValueError("a step needs at least two codes, each with a period")
    return greatest(*(greatest(*later) - least(*earlier) for earlier, later in zip(codes, codes[1:])))


def signed_largest(first, second):
    """The one of two signed figures with the larger magnitude, with its sign."""
    return sp.Piecewise((first, sp.Abs(first) >= sp.Abs(second)), (second, True))


def stage_width(cell, *names):
    return sum(cell[name][0] for name in names)


def short_circuit(kind, length=None):
    """Energy per cycle and per um of signal width that the stage kind draws beyond the model's C V^2: the
    measured stage of the short-circuit deck less the model's charge of its node."""
    cells = SHORT_CIRCUIT_CELLS[kind]
    cell = {name: (w, l if l is not None else length) for name, (w, l) in cells.items()}
    if kind == "inv":
        charge = drains(cell, "MN1", "MP1") + gates(cell, "MN1", "MP1")
        width = cell["MN1"][0] + cell["MP1"][0]
    elif kind == "tristate":
        charge = drains(cell, "MN1", "MP1") + gates(cell, "MN1", "MP1")
        width = cell["MN1"][0] + cell["MP1"][0]
    else:
        charge = stdc_output(cell) + stdc_input(cell) + drains(cell, "MN1", "MN3", "MP1", "MP3")
        width = cell["MN1"][0] + cell["MP1"][0]
    name = f"{kind}_{tag(cell['MN1'][1])}"
    if name not in stage_energy:
        raise ValueError(f"the short-circuit deck has no stage {name}")
    return (stage_energy[name] - vdd ** 2 * charge) / width


def third_figures(sizes, cts_cells, cts_enabled, fts2_buffers):
    """Every predicted figure of the DCO in its third form at one corner."""
    hdc, stdc, dcv = sizes["dco_hdc"], sizes["dco_stdc"], sizes["dco_dcv"]
    mux, demux, cts, ret = sizes["dco_mux"], sizes["dco_demux"], sizes["dco_cts"], sizes["dco_ret"]
    entry, exit_ = sizes["dco_pol_entry"], sizes["dco_pol_exit"]
    selector = selector_of(mux)
    out = {}

    # hysteresis cells, FTS1 and FTS2 as in the second form; ENTRY drives the entry element
    fine = fine_stages(hdc, dcv, fts2_buffers, out, last_load=pol_input(entry))
    hdc_in, node_hdc, hdc_pass, step_fts1 = fine["hdc_in"], fine["node_hdc"], fine["hdc_pass"], fine["step_fts1"]
    fixed_fts1, step_fts2, fixed_fts2 = fine["fixed_fts1"], fine["step_fts2"], fine["fixed_fts2"]
    rise, fall = fine["edges"]
    fts2_nodes, node_entry = sum(fine["nodes"]), fine["nodes"][-1]
    entry_ramps = (rise.ramp(node_entry), fall.ramp(node_entry))

    # the CCDS
    loop = ccds(sizes, entry_ramps)
    t_a, t_b = loop["passes"][RISE], loop["passes"][FALL]
    out["t_pass_a"], out["t_pass_b"] = t_a, t_b
    out["t_pass"] = (t_a + t_b) / 2
    out["t_rt"] = t_a + t_b
    for name in ("demux", "stdc", "return", "mux"):
        out[f"t_{name}"] = (loop["parts"][RISE][name] + loop["parts"][FALL][name]) / 2
    out["t_ret"] = out["t_return"]
    out["ramp_rt_rise"], out["ramp_rt_fall"] = loop["ramp_rt"]
    out["ramp_hdc_rise"], out["ramp_hdc_fall"] = rise.ramp(node_hdc), fall.ramp(node_hdc)
    out["h"] = handover_time

    # CTS: one line of four segments, tap j behind selector j; a segment's last cell drives a tap node with a
    # selector's gate (the last tap a dummy cell besides), and EXIT drives the first cell and selector 0
    node_cts, cts_pass, step_segment_cell = coarse_cell(cts, out)
    node_tap = node_cts + tristate_input(selector) + wire
    tap_pass = sum(chain_delay(hdc_edges(cts), node_tap))
    segment = (cts_cells - 1) * cts_pass + tap_pass + cts_enabled * step_segment_cell
    node_cts_out = CTS_PATHS * tristate_output(selector) + hdc_in + (CTS_PATHS + 1) * wire
    fixed_cts = sum(pair(tristate_edges(selector), node_cts_out, (loop["ramps_exit"][1], loop["ramps_exit"][0])))
    outer = (fixed_cts + fixed_fts1 + fixed_fts2) / 2

    # halves and periods
    def variants_of(c1):
        return variants(loop, c1, outer, handover_time, exit_passes)

    zero = {s: period(loop, 0, s, RISE, outer, handover_time, exit_passes) for s in (0, 1)}
    out["period_min"] = greatest(zero[0], zero[1])
    out["f_max"] = 1 / out["period_min"]
    out["t_fix"] = out["period_min"] / 2
    out["bypass_pass_s0"] = zero[0] / 2 - outer
    out["bypass_pass_s1"] = zero[1] / 2 - outer
    out["bypass_pass"] = greatest(out["bypass_pass_s0"], out["bypass_pass_s1"])
    out["t_outer"] = outer
    out["t_entry"] = sum(loop["entry"][(d, s)][0] for d in (RISE, FALL) for s in (0, 1)) / 4
    out["t_element_entry"] = sum(loop["entry"][(d, s)][3] for d in (RISE, FALL) for s in (0, 1)) / 4
    out["t_exit"] = sum(loop["exit"][("inner", d, s)][0] for d in (RISE, FALL) for s in (0, 1)) / 4
    out["t_element_exit"] = sum(loop["exit"][("inner", d, s)][2] for d in (RISE, FALL) for s in (0, 1)) / 4
    for d in (RISE, FALL):
        for path, s_entry, s_exit in (("direct", 1, 0), ("complement", 0, 1)):
            out[f"arc_entry_{path}_{d}"] = loop["entry"][(d, s_entry)][3]
            out[f"arc_exit_{path}_{d}"] = loop["exit"][("inner", d, s_exit)][2]

    # the alternation: consecutive periods of an odd code, from an entry of either half, and the two periods
    # that an even code keeps for the two values of s
    def alternation_at(c1, start):
        return (period(loop, c1, 1, start, outer, handover_time, exit_passes)
                - period(loop, c1, 0, start, outer, handover_time, exit_passes))

    out["alternation_rise"] = alternation_at(1, RISE)
    out["alternation_fall"] = alternation_at(1, FALL)
    out["even_difference"] = alternation_at(2, RISE)
    out["alternation"] = signed_largest(out["alternation_rise"], out["alternation_fall"])
    out["alternation_passes"] = t_a - t_b
    arc = {key: value[0] for key, value in loop["entry"].items()}
    out["entry_skew"] = ((arc[(FALL, 1)] - arc[(RISE, 1)]) + (arc[(RISE, 0)] - arc[(FALL, 0)])) / 2
    out["element_entry_difference"] = sum(arc[(d, 1)] - arc[(d, 0)] for d in (RISE, FALL))
    exits = {key: value[0] for key, value in loop["exit"].items() if key[0] == "inner"}
    out["element_exit_difference"] = sum(exits[("inner", d, 1)] - exits[("inner", d, 0)] for d in (RISE, FALL))

    # period model: C1 adds passes, split over the halves, and the other stages add their steps
    def shifted(periods, c2=0, f1=0, f2=0):
        return [value + c2 * segment + f1 * step_fts1 + f2 * step_fts2 for value in periods]

    ccds_codes = [variants_of(code) for code in range(6)]
    out["step_ccds"] = largest_step(ccds_codes)
    out["range_ccds"] = greatest(*ccds_codes[-1]) - least(*ccds_codes[0])
    base = [out["period_min"]]
    stages = [
        ("cts", [shifted(base, c2=code)[0] for code in range(CTS_PATHS)]),
        ("fts1", [shifted(base, f1=code)[0] for code in range(FTS1_CELLS + 1)]),
        ("fts2", [shifted(base, f2=code)[0] for code in range(FTS2_CELLS + 1)]),
    ]
    for name, periods in stages:
        out[f"step_{name}"] = cascade.step(periods)
        out[f"range_{name}"] = cascade.span(periods)
    out["lsb"] = out["step_fts2"]
    out["cover_cts"] = out["range_cts"] / out["step_ccds"]
    out["cover_fts1"] = out["range_fts1"] / out["step_cts"]
    out["cover_fts2"] = out["range_fts2"] / out["step_fts1"]

    # energy: every ring node once per round trip, with each switching stage's short-circuit term, and the
    # control unit's count with the both-edge exit
    ring_nodes = ("node_m", "node_i", "node_rt", "node_r1", "node_back", "node_yd", "node_an", "stdc_inner")
    out["energy_ring_cv2"] = vdd ** 2 * sum(loop[name] for name in ring_nodes)
    return_length = ret["MN1"][1]
    exit_paths = ("direct", "complement")
    crowbar = (short_circuit("inv", 0.13) * stage_width(demux, "MP1", "MN1")
               + short_circuit("trigger", stdc["MN1"][1]) * stage_width(stdc, "MP1", "MN1")
               + short_circuit("inv", return_length) * stage_width(ret, "MP1", "MN1", "MP2", "MN2")
               + short_circuit("tristate") * stage_width(mux, "MP1", "MN1")
               + sum(short_circuit(*kind.split("_")[:1], 0.13) * width for path in exit_paths
                     for kind, width in pol_widths(exit_, path)) / 2)
    out["energy_short_circuit"] = crowbar
    out["energy_ring"] = out["energy_ring_cv2"] + crowbar
    out["energy_return"] = (vdd ** 2 * (loop["node_r1"] + loop["node_back"])
                            + short_circuit("inv", return_length) * stage_width(ret, "MP1", "MN1", "MP2", "MN2"))
    out["energy_count"] = count_energy
    out["energy_exit"] = exit_energy
    out["energy_control"] = count_energy + exit_energy
    out["energy_rt"] = out["energy_ring"] + out["energy_control"]
    out["energy_step"] = out["energy_rt"] / 2

    # per period: the outer nodes, their stages' short-circuit terms, the phase, select and parity flops, and
    # the parity net at the elements' enables
    outer_nodes = (loop["node_exit"] + loop["node_ym"] + loop["node_an_entry"] + COARSE_STEPS * cts_cells * node_cts
                   + node_cts_out + FTS1_CELLS * node_hdc + fts2_nodes)
    outer_crowbar = (short_circuit("inv", 0.13) * ((COARSE_STEPS * cts_cells) * stage_width(cts, "MP1", "MN1")
                                                 + (FTS1_CELLS + fts2_buffers) * stage_width(hdc, "MP1", "MN1"))
                     + short_circuit("tristate") * (stage_width(selector, "MP1", "MN1") + stage_width(mux, "MP3", "MN3")
                                                    + stage_width(demux, "MP2", "MN2"))
                     + sum(short_circuit(*kind.split("_")[:1], 0.13) * width for path in exit_paths
                           for kind, width in pol_widths(entry, path)) / 2)
    parity_net = (gates(entry, "MP3", "MN3", "MP5", "MN5") + gates(exit_, "MP3", "MN3", "MP5", "MN5")) / 2
    inner_share = 1 - out["period_min"] * frequency
    out["frequency"] = frequency
    out["inner_share"] = inner_share
    out["energy_outer"] = vdd ** 2 * outer_nodes + outer_crowbar
    out["power"] = (out["energy_rt"] / out["t_rt"] * inner_share + frequency * out["energy_outer"]
                    + 7 * frequency * flop_energy + frequency * vdd ** 2 * parity_net)

    # the control unit's checks, each limit written with the third form's predicted figures, over the path of
    # its stand-in in the routed second-form unit
    values = dict(third_control_figures(out), **fixed_figure)
    for name, expression in THIRD_DERIVED.items():
        values[name] = sp.sympify(expression, locals=dict(values))
    for key, name, kind, limit, paths in THIRD_CHECKS:
        bound = sp.sympify(limit, locals=dict(values))
        out[f"limit_{key}"] = bound
        if paths is not None:
            out[key] = path_delay[STAND_IN[key]] / bound if kind == "min" else bound / path_delay[STAND_IN[key]]

    # delay cells in a chain, and the thresholds of the trigger
    out["t_hdc"] = hdc_pass / 2
    out["stdc_up"], out["stdc_down"] = stdc_thresholds(stdc)

    # mismatch
    out.update(third_spreads(sizes, cts_cells, cts_enabled, fts2_buffers, entry_ramps, node_tap))
    worst_covers(out)
    return out


def third_spreads(sizes, cts_cells, cts_enabled, fts2_buffers, entry_ramps, node_tap):
    """Standard deviations over mismatch samples: the fine stages as in the second form, the tapped coarse line,
    and the passes and the alternation of the CCDS."""
    out = spreads(sizes, cts_cells, cts_enabled, fts2_buffers, selector=selector_of(sizes["dco_mux"]), with_ring=False)

    # CTS: a segment ends on a tap node, and two selectors differ between adjacent taps
    cts = sizes["dco_cts"]
    cell, cell_draws = drawn(cts, "coarse")
    before, before_draws = drawn(cts, "coarse_before")
    out["sd_tap_pass"] = spread(sum(chain_delay(hdc_edges(cell), node_tap, hdc_edges(before))), cell_draws + before_draws)
    segment = ((cts_cells - 1) * out["sd_cts_pass"] ** 2 + out["sd_tap_pass"] ** 2
               + cts_enabled * out["sd_cts_cell_step"] ** 2)
    out["sd_step_cts"] = sp.sqrt(segment + 2 * out["sd_selector"] ** 2)
    out["sd_range_cts"] = sp.sqrt(COARSE_STEPS * segment + 2 * out["sd_selector"] ** 2)

    # CCDS: each C1 step adds one pass, and an odd code alternates
    names = ("stdc", "mux", "demux", "ret", "pol_entry", "pol_exit")
    parts = {name: drawn(sizes[f"dco_{name}"], name) for name in names}
    draws = [draw for _, found in parts.values() for draw in found]
    copy = dict(sizes, **{f"dco_{name}": cell for name, (cell, _) in parts.items()})
    loop = ccds(copy, entry_ramps)
    out["sd_t_pass_a"] = spread(loop["passes"][RISE], draws)
    out["sd_t_pass_b"] = spread(loop["passes"][FALL], draws)
    out["sd_t_rt"] = spread(loop["passes"][RISE] + loop["passes"][FALL], draws)
    out["sd_t_stdc"] = spread((loop["parts"][RISE]["stdc"] + loop["parts"][FALL]["stdc"]) / 2, parts["stdc"][1])

    def alternation_at(c1, start):
        return period(loop, c1, 1, start, 0, 0, 0) - period(loop, c1, 0, start, 0, 0, 0)

    rise, fall = alternation_at(1, RISE), alternation_at(1, FALL)
    out["sd_alternation_rise"] = spread(rise, draws)
    out["sd_alternation_fall"] = spread(fall, draws)
    out["sd_even_difference"] = spread(alternation_at(2, RISE), draws)
    nominal_rise, nominal_fall = (expression.xreplace({draw: 0 for draw in draws}) for expression in (rise, fall))
    out["sd_alternation"] = sp.Piecewise((out["sd_alternation_rise"], sp.Abs(nominal_rise) >= sp.Abs(nominal_fall)),
                                         (out["sd_alternation_fall"], True))
    pass_spread = sp.sqrt((out["sd_t_pass_a"] ** 2 + out["sd_t_pass_b"] ** 2) / 2)
    out["sd_step_ccds"] = sp.sqrt(pass_spread ** 2 + greatest(out["sd_alternation_rise"], out["sd_alternation_fall"]) ** 2)
    return out


# CONTROL UNIT OF THE THIRD FORM

def read_third_checks(folder):
    """The checks of control/checks_third.toml as (key, name, kind, limit, recorded paths of the stand-in or
    None), their derived figures, and the second-form check that stands in for each. Every check of timing.toml
    must stand in for one of them or be named as removed."""
    path = folder / "checks_third.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    second = {name: (key, paths) for key, name, _, _, paths in CHECKS}
    checks, stand_in, used = [], {}, set()
    for index, check in enumerate(data.get("check", [])):
        missing = [field for field in ("name", "kind", "limit") if not isinstance(check.get(field), str)]
        if missing:
            raise ValueError(f"{path}: check {index + 1} gives no {', '.join(missing)}")
        if check["kind"] not in ("max", "min", "recovery"):
            raise ValueError(f"{path}: {check['name']} has kind {check['kind']!r}, not max, min or recovery")
        key, paths = f"third_timing_{index}", None
        if "stand_in" in check:
            if check["stand_in"] not in second:
                raise ValueError(f"{path}: {check['name']} stands in with {check['stand_in']!r}, which timing.toml "
                                 "does not check")
            stand_in[key], paths = second[check["stand_in"]]
            used.add(check["stand_in"])
        checks.append((key, check["name"], check["kind"], check["limit"], paths))
    removed = {entry.get("name") for entry in data.get("removed", [])}
    unknown = sorted(name for name in removed if name not in second)
    if unknown:
        raise ValueError(f"{path}: removes {', '.join(map(repr, unknown))}, which timing.toml does not check")
    unmapped = sorted(name for name in second if name not in used and name not in removed)
    if unmapped:
        raise ValueError(f"{path}: maps no check onto {', '.join(unmapped)} and does not remove it")
    return checks, dict(data.get("derived", {})), stand_in


THIRD_CHECKS, THIRD_DERIVED, STAND_IN = read_third_checks(Path(__file__).parent / "control")


def third_control_figures(figures):
    """The figures that the third form's check limits are written with, as expressions or numbers."""
    return {"round_trip": figures["t_rt"], "one_pass": figures["t_pass"], "mux": figures["t_mux"],
            "demux": figures["t_demux"], "stdc": figures["t_stdc"], "inner_return": figures["t_return"],
            "entry": figures["t_entry"], "element": figures["t_element_exit"], "exit": figures["t_exit"],
            "outer": figures["t_outer"], "lead": figures["t_fts1"] + figures["t_fts2"]}


# SEARCH OF THE THIRD FORM

def read_targets():
    path = Path(__file__).parent / "spec.toml"
    try:
        return tomllib.loads(path.read_text()).get("targets", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None


# The return's two inverters are skewed against each other by a width shift set from the ring bench: the first
# pulls down harder and the second pulls up harder for a positive skew.
RETURN_SKEW = read_targets().get("return_skew_um", 0.0)

THIRD_CELLS = ("dco_stdc", "dco_hdc", "dco_dcv", "dco_cts", "dco_ret", "dco_mux", "dco_demux", "dco_pol_entry",
               "dco_pol_exit")
THIRD_NOTES = dict(CELL_NOTES, **{
    "dco_ret": "Inner return, two inverters in series: MP1-MN1 from RT, MP2-MN2 into the mux, skewed against each "
               "other by return_skew_um of the design targets",
    "dco_mux": "Mux of the CCDS: inner tri-state inverter MP1-MN1 (enable MP2-MN2), outer tri-state inverter "
               "MP3-MN3 (enable MP4-MN4), which the coarse selectors copy",
    "dco_demux": "Demux of the CCDS: inner inverter MP1-MN1, never gated; outer latch MP2-MN2 (select MP3-MN3, "
                 "EN MP4), EN pull-down MN4, keeper inverter MP5-MN5 and tri-state MP6-MN6 (select MP7-MN7)",
    "dco_pol_entry": "Polarity element at the mux's outer input, inverting at s = 1: inverter MP1-MN1, direct "
                     "tri-state MP2-MN2 (enable MP3-MN3), complement tri-state MP4-MN4 (enable MP5-MN5)",
    "dco_pol_exit": "Polarity element at the latch's data input, inverting at s = 0: the same circuit as "
                    "dco_pol_entry at sizes of its own",
})
THIRD_FIXED = {
    "dco_dcv": FIXED["dco_dcv"],
    "dco_demux": {name: (0.3, 0.13) for name in ("MN4", "MP5", "MN5", "MP6", "MP7", "MN6", "MN7")},
}
THIRD_LENGTH = {"dco_hdc": 0.13, "dco_cts": 0.13, "dco_mux": 0.13, "dco_demux": 0.13, "dco_pol_entry": 0.13,
                "dco_pol_exit": 0.13}
THIRD_VARIABLES = {
    **{name: VARIABLES[name] for name in ("stdc_stack_n", "stdc_stack_p", "stdc_feedback_n", "stdc_feedback_p",
                                          "hdc_inverter_n", "hdc_inverter_p", "hdc_tristate_n", "hdc_tristate_p",
                                          "dcv_varactor_n", "dcv_varactor_p", "dcv_varactor_l", "cts_inverter_n",
                                          "cts_inverter_p", "cts_tristate_n", "cts_tristate_p")},
    "return_n": ("dco_ret", ("MN1", "MN2"), "w", 0.3, 4.0),
    "return_p": ("dco_ret", ("MP1", "MP2"), "w", 0.3, 4.0),
    "mux_inner_n": ("dco_mux", ("MN1", "MN2"), "w", 0.3, 4.0),
    "mux_inner_p": ("dco_mux", ("MP1", "MP2"), "w", 0.3, 4.0),
    "mux_outer_n": ("dco_mux", ("MN3", "MN4"), "w", 0.3, 4.0),
    "mux_outer_p": ("dco_mux", ("MP3", "MP4"), "w", 0.3, 4.0),
    "demux_inner_n": ("dco_demux", ("MN1",), "w", 0.3, 4.0),
    "demux_inner_p": ("dco_demux", ("MP1",), "w", 0.3, 4.0),
    "latch_n": ("dco_demux", ("MN2", "MN3"), "w", 0.3, 4.0),
    "latch_p": ("dco_demux", ("MP2", "MP3", "MP4"), "w", 0.3, 4.0),
    **{f"{element}_{path}_{kind}": (f"dco_pol_{element}", (f"M{kind.upper()}{first}", f"M{kind.upper()}{first + 1}"),
                                    "w", 0.3, 3.0)
       for element in ("entry", "exit") for path, first in (("direct", 2), ("complement", 4)) for kind in ("n", "p")},
    **{f"{element}_inverter_{kind}": (f"dco_pol_{element}", (f"M{kind.upper()}1",), "w", 0.3, 2.0)
       for element in ("entry", "exit") for kind in ("n", "p")},
}
# The trigger now sits in the inner loop only, so it may be longer; the return's lengths are those whose two
# stages give most of a pass of about 0.85 ns. Every attempt of the second form took two varactor buffers,
# and each start of this search costs more, so the buffers are held at two.
THIRD_CHOICES = {
    "stdc_length": (0.2, 0.3),
    "return_length": (0.3, 0.4, 0.6),
    "cts_cells": (2, 4),
    "cts_enabled": (0, 1, 2),
    "fts2_buffers": (2,),
}


def third_sizes_of(values, choices):
    """The size table of every cell of the third form; the return's skew is applied to its two inverters."""
    sizes = sizes_of(values, choices, THIRD_VARIABLES, THIRD_FIXED, THIRD_LENGTH)
    ret = sizes["dco_ret"]
    for device, sign in (("MN1", 1), ("MP1", -1), ("MN2", -1), ("MP2", 1)):
        w, l = ret[device]
        ret[device] = (w + sign * RETURN_SKEW, l)
    return sizes


def third_values_of(sizes):
    """The variable values and the choices that a third-form size table carries."""
    for cell in THIRD_CELLS:
        if cell not in sizes:
            raise ValueError(f"the sizes hold no [{cell}]")
    sizes = {cell: dict(devices) for cell, devices in sizes.items()}
    ret = sizes["dco_ret"]
    missing = [device for device in ("MN1", "MP1", "MN2", "MP2") if device not in ret]
    if missing:
        raise ValueError(f"[dco_ret] gives no size for {', '.join(missing)}")
    for device, sign in (("MN1", 1), ("MP1", -1), ("MN2", -1), ("MP2", 1)):
        w, l = ret[device]
        ret[device] = (round(w - sign * RETURN_SKEW, 6), l)
    return values_of(sizes, THIRD_VARIABLES, THIRD_FIXED, THIRD_LENGTH,
                     differ={"dco_ret": f"differ, less a skew of {RETURN_SKEW} um, in"})


THIRD_SETTINGS = (*SETTINGS, handover_time, exit_passes, exit_energy, exit_pin, *stage_energy.values(),
                  *stage_delay.values())
DECK_FIGURES = (*(f"e_{kind}" for kind in SHORT_CIRCUIT), *(f"d_{name}" for name in stage_delay))
THIRD_DECKS = {**DECKS, "short_circuit": ("benches/short_circuit.sp", DECK_FIGURES)}
EXIT_GATE = "sg13g2_xor2_1"     # the both-edge exit: RT through an XOR2 with the half's exit polarity
EXIT_SLEW = 0.1e-9              # s, about the RT ramp's 20 to 80 % at tt
EXIT_LOAD = 4e-15               # F, the armed gate's input and its wire


def third_settings(spec, corner, library, measured, units=None):
    """The second form's settings, and the third form's own: the hand-over as a time (the target at tt, scaled
    to the corner by the kit's unit drive resistance), the exit latency in passes, the both-edge exit's gate
    from the corner's Liberty, and the short-circuit deck's stage energies."""
    out = settings(spec, corner, library, measured)
    if not units or "tt" not in units or corner not in units:
        raise spec_error("the third form scales the hand-over from tt, so it needs the unit figures of tt")
    scale = sum(units[corner].figures[f"r_{kind}_130"] / units["tt"].figures[f"r_{kind}_130"] for kind in "np") / 2
    point = spec.corners[corner]
    try:
        pin = library.pin_capacitance(EXIT_GATE, "A")
        internal = sum(library.energy(EXIT_GATE, "X", table, EXIT_SLEW, EXIT_LOAD, related_pin="A", when="!B")
                       for table in ("rise_power", "fall_power"))
    except Exception as error:
        raise spec_error(f"{corner}: the both-edge exit's gate {EXIT_GATE} in the Liberty: {error}") from None
    found = measured["short_circuit"]
    for name in DECK_FIGURES:
        value = found.get(name)
        if value is None:
            raise spec_error(f"{corner}: the short-circuit deck printed no {name}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise spec_error(f"{corner}: the short-circuit deck's {name} = {value!r} is not a positive number")
    check_deck(corner, found, units[corner].figures, point.vdd)
    return {
        **out,
        handover_time: spec.target("handover_ps") * 1e-12 * scale,
        exit_passes: spec.target("exit_latency_passes"),
        exit_energy: internal + EXIT_LOAD * point.vdd ** 2,
        exit_pin: pin,
        **{stage_energy[kind]: found[f"e_{kind}"] for kind in SHORT_CIRCUIT},
        **{stage_delay[name]: found[f"d_{name}"] for name in stage_delay},
    }


CALIBRATION_RANGE = (0.5, 2.0)     # measured over predicted stage delay that the deck may give


def check_deck(corner, found, figures, supply):
    """Fail unless every stage of the deck draws at least the model's C V^2 of its node and lies within a
    factor of two of the model's delay on both edges: a stage below its node's charge or a swapped edge would
    otherwise pass into the ring's energy and delays unseen."""
    values = {sp.Symbol(name, real=True): value for name, value in figures.items()}
    values[vdd] = supply
    values.update({stage_energy[kind]: found[f"e_{kind}"] for kind in SHORT_CIRCUIT})
    values.update({stage_delay[name]: found[f"d_{name}"] for name in stage_delay})
    low, high = CALIBRATION_RANGE
    for name in SHORT_CIRCUIT:
        kind, length = name.rsplit("_", 1)
        length = int(length) / 1000
        term = float(sp.sympify(short_circuit(kind, length)).xreplace(values))
        if not term >= 0:
            raise spec_error(f"{corner}: the deck's {name} stage draws {found[f'e_{name}'] * 1e15:.2f} fJ per cycle, "
                             f"less than the model's C V^2 of its node ({term * 1e15:+.3f} fJ per um of width left)")
        for edge, scale in calibration(kind, length).items():
            factor = float(sp.sympify(scale).xreplace(values))
            if not low <= factor <= high:
                raise spec_error(f"{corner}: the deck's {name} stage's {edge} delay is {factor:.2f} times the model's, "
                                 f"outside {low} to {high}")


def third_constraints(spec):
    """The second form's rows and the cells' own bounds, the bypass pass at ss, the alternation at tt and each
    element's arcs, and the checks of the third form's control unit that have a stand-in path."""
    out = [rule for rule in constraints(spec) if not rule.name.startswith("control: ")]
    power = spec.target("power_target_uw")
    out.append(Constraint("power_target", "power", ("tt",), max=power * 1e-6, unit="uW"))
    out.append(Constraint("bypass_pass_ss", "bypass_pass", ("ss",), max=spec.target("bypass_ss_ps") * 1e-12,
                          unit="ps"))
    bound = spec.target("alternation_ps") * 1e-12
    # each element is sized for equal arcs at both values of s, besides the sums that the periods hold
    for figure in ("alternation_rise", "alternation_fall", "even_difference", "element_entry_difference",
                   "element_exit_difference"):
        out += [Constraint(f"{figure}_high", figure, ("tt",), max=bound, unit="ps", hard=True),
                Constraint(f"{figure}_low", figure, ("tt",), min=-bound, unit="ps", hard=True)]
    for key, name, _, _, paths in THIRD_CHECKS:
        if paths is not None:
            out.append(Constraint(f"control: {name}", key, tuple(paths), min=1.0))
    return out


def third_window(figures_by_corner, spec):
    """The design window at tt in passes: the shortest pass that the power row and the power target allow,
    and the longest that the cascade allows at each corner, nominally and in the worst of the mismatch
    samples, as its tt equivalent. A C1 step adds a pass and the rest of the step (hand-over, alternation)
    stays, so the cover's room goes to the pass alone."""
    tt = figures_by_corner["tt"]
    other = tt["power"] - tt["energy_rt"] / tt["t_rt"] * tt["inner_share"]
    shortest = {}
    for label, bound in (("row", row_bound(spec, "power_10mhz", "max")[0]),
                         ("target", spec.target("power_target_uw") * 1e-6)):
        # where the rest of the power alone reaches the bound, no pass meets it
        shortest[label] = tt["energy_rt"] * tt["inner_share"] / (2 * (bound - other)) if bound > other else None
    longest = {}
    bound, bound_mc = spec.row("cover_cts").min, spec.row("cover_cts_mc").min
    for corner, f in figures_by_corner.items():
        room = f["step_ccds"] * (min(f["cover_cts"] / bound, f["cover_cts_mc"] / bound_mc) - 1)
        longest[corner] = (f["t_pass"] + room) * tt["t_pass"] / f["t_pass"]
    lsb, _, _ = row_bound(spec, "lsb", "max")
    lsb_tt = min(lsb * tt["lsb"] / f["lsb"] for f in figures_by_corner.values())
    return {"t_pass_shortest": shortest, "t_pass_longest": longest, "lsb_tt_largest": lsb_tt, "t_pass": tt["t_pass"]}


def third_window_lines(window):
    def needs(value):
        return "no pass, because the rest of the power reaches it" if value is None else \
            f"a pass of at least {value * 1e12:.0f} ps"

    lines = [f"Design window at tt, in passes (the sized pass is {window['t_pass'] * 1e12:.0f} ps):",
             f"- the power row needs {needs(window['t_pass_shortest']['row'])}, and the power target "
             f"{needs(window['t_pass_shortest']['target'])}"]
    for corner, longest in window["t_pass_longest"].items():
        lines.append(f"- the cascade at {corner} allows a pass of up to {longest * 1e12:.0f} ps (as its tt equivalent)")
    lines.append(f"- the largest LSB at tt that meets the LSB row at every corner is "
                 f"{window['lsb_tt_largest'] * 1e12:.2f} ps")
    return lines


SECOND_REPORT = {entry[0]: entry for entry in REPORT}
THIRD_REPORT = [
    ("t_pass", "pass t_p, half the inner round trip", "ps", 1e-12),
    ("t_pass_a", "pass started on a rising mux output, t_a", "ps", 1e-12),
    ("t_pass_b", "pass started on a falling mux output, t_b", "ps", 1e-12),
    ("t_rt", "inner round trip t_rt", "ps", 1e-12),
    ("t_mux", "mux delay, inner tri-state", "ps", 1e-12),
    ("t_demux", "demux's inner inverter", "ps", 1e-12),
    ("t_stdc", "trigger delay, mean of both edges", "ps", 1e-12),
    ("t_return", "inner return delay", "ps", 1e-12),
    ("h", "hand-over h", "ps", 1e-12),
    ("t_entry", "entry arc, entry element and the mux's outer tri-state", "ps", 1e-12),
    ("t_element_entry", "the entry element's share", "ps", 1e-12),
    ("t_exit", "exit arc, exit element and latch", "ps", 1e-12),
    ("t_element_exit", "the exit element's share", "ps", 1e-12),
    *((f"arc_{element}_{path}_{d}", f"{element} element, {path} path, {'rising' if d == RISE else 'falling'} input",
       "ps", 1e-12) for element in ("entry", "exit") for path in ("direct", "complement") for d in (RISE, FALL)),
    ("bypass_pass_s0", "bypass pass at s = 0", "ps", 1e-12),
    ("bypass_pass_s1", "bypass pass at s = 1", "ps", 1e-12),
    ("alternation", "alternation at odd C1, the larger of both entries", "ps", 1e-12),
    ("alternation_rise", "the same, periods from an entry of half 0", "ps", 1e-12),
    ("alternation_fall", "the same, periods from an entry of half 1", "ps", 1e-12),
    ("even_difference", "period of C1 = 2 at s = 1 less at s = 0", "ps", 1e-12),
    ("alternation_passes", "t_a - t_b", "ps", 1e-12),
    ("entry_skew", "skew of the entry arc", "ps", 1e-12),
    ("element_entry_difference", "entry arcs at s = 1 less at s = 0, both edges", "ps", 1e-12),
    ("element_exit_difference", "exit arcs at s = 1 less at s = 0, both edges", "ps", 1e-12),
    ("sd_alternation", "alternation, standard deviation over mismatch samples", "ps", 1e-12),
    ("sd_even_difference", "even-code difference, standard deviation", "ps", 1e-12),
    ("step_ccds", "CCDS step, C1 = 0 to 5", "ps", 1e-12),
    *(SECOND_REPORT[name] for name in ("step_cts", "range_cts", "step_fts1", "range_fts1", "lsb", "range_fts2",
                                       "cover_cts", "cover_fts1", "cover_fts2")),
    ("sd_t_pass_a", "t_a, standard deviation over mismatch samples", "ps", 1e-12),
    ("sd_step_ccds", "CCDS step, standard deviation", "ps", 1e-12),
    *(SECOND_REPORT[name] for name in ("sd_step_cts", "sd_range_cts", "sd_step_fts1", "sd_range_fts1", "sd_lsb",
                                       "sd_range_fts2", "cover_cts_mc", "cover_fts1_mc", "cover_fts2_mc", "t_hdc",
                                       "t_cts_cell", "step_cts_cell", "t_fts1", "t_fts2")),
    ("t_outer", "outer path at the fastest codes, mean of both edges", "ps", 1e-12),
    *(SECOND_REPORT[name] for name in ("period_min", "f_max")),
    ("energy_ring", "ring energy per round trip, short-circuit included", "fJ", 1e-15),
    ("energy_ring_cv2", "the same as C V^2 of the nodes alone", "fJ", 1e-15),
    ("energy_return", "the return's share", "fJ", 1e-15),
    ("energy_control", "control unit energy per round trip", "fJ", 1e-15),
    ("energy_exit", "the both-edge exit's share, by hand", "fJ", 1e-15),
    ("energy_step", "energy per CCDS step", "fJ", 1e-15),
    ("energy_outer", "energy of the outer loop per period", "fJ", 1e-15),
    *(SECOND_REPORT[name] for name in ("power", "hdc_divider", "cts_divider", "stdc_up", "stdc_down")),
    *((f"limit_{key}", f"control unit: {name} ({kind})", "ps", 1e-12) for key, name, kind, _, _ in THIRD_CHECKS),
]


THIRD = SimpleNamespace(
    NAME="third", SIZES=THIRD_SIZES, VIEWS=False,
    VARIABLES=THIRD_VARIABLES, CHOICES=THIRD_CHOICES, NUMERIC_CHOICES=NUMERIC_CHOICES, FIGURE_CHOICES=FIGURE_CHOICES,
    SIZE_CHOICES=SIZE_CHOICES, SETTINGS=THIRD_SETTINGS, DECKS=THIRD_DECKS, CELLS=THIRD_CELLS, CELL_NOTES=THIRD_NOTES,
    REPORT=THIRD_REPORT, allowed=allowed, sizes_of=third_sizes_of, values_of=third_values_of, figures=third_figures,
    settings=third_settings, constraints=third_constraints, window=third_window, window_lines=third_window_lines,
    SEARCH={"screening_starts": 1, "starts": 4, "finalists": 4, "hard_cushion": 0.002},
    SYMBOLS={"wire": wire, "clock_pin": clock_pin, "exit_pin": exit_pin},
)
FORMS = {"third": THIRD}

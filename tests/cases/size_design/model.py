from types import SimpleNamespace

import sympy as sp

from jacsize.size import Constraint

LN2 = sp.log(2)
C_GATE = 2e-15          # F/um of width, made up
L_MIN = 0.13

# SETTINGS
load = sp.Symbol("load", positive=True)       # F, the load at the output
SETTINGS = (load,)


def unit(name):
    return sp.Symbol(name, real=True)


# SEARCH

CELLS = ("inv",)
CELL_NOTES = {"inv": "Inverter: MP1 over MN1"}

# name: cell, devices, size, lower bound, upper bound (um)
VARIABLES = {
    "inv_n": ("inv", ("MN1",), "w", 0.3, 4.0),
    "inv_p": ("inv", ("MP1",), "w", 0.3, 4.0),
}
CHOICES = {"inv_length": (0.13, 0.26)}
NUMERIC_CHOICES = ()
FIGURE_CHOICES = ()
SIZE_CHOICES = ("inv_length",)


def allowed(choices):
    return True


def sizes_of(values, choices):
    length = choices["inv_length"]
    return {"inv": {"MN1": (values["inv_n"], length), "MP1": (values["inv_p"], length)}}


def values_of(sizes):
    if "inv" not in sizes:
        raise ValueError("the sizes hold no [inv]")
    cell = sizes["inv"]
    missing = [device for device in ("MN1", "MP1") if device not in cell]
    if missing:
        raise ValueError(f"[inv] gives no size for {', '.join(missing)}")
    lengths = {l for w, l in cell.values()}
    if len(lengths) != 1:
        raise ValueError("[inv] the devices differ in length, which the search holds equal")
    return {"inv_n": cell["MN1"][0], "inv_p": cell["MP1"][0]}, {"inv_length": lengths.pop()}


# FIGURES

def figures(sizes):
    (wn, ln), (wp, lp) = sizes["inv"]["MN1"], sizes["inv"]["MP1"]
    c = load + C_GATE * (wn + wp)
    return {
        "fall": LN2 * unit("r_unit") * ln / L_MIN / wn * c,
        "rise": 2 * LN2 * unit("r_unit") * lp / L_MIN / wp * c,
        "area": (wn + wp) * ln,
        "ratio": wp / wn,
    }


def settings(spec, corner, library, measured):
    return {load: spec.target("load_ff") * 1e-15}


# CONSTRAINTS

def constraints(spec):
    return [
        Constraint("fall", "fall", None, max=spec.target("fall_ps") * 1e-12, unit="ps", hard=True),
        Constraint("area", "area", ("tt",), max=spec.target("area_um2"), unit="um2"),
        Constraint("ratio", "ratio", None, min=spec.target("ratio_min")),
    ]


# WINDOW

def window(figures_by_corner, spec):
    tt = figures_by_corner["tt"]
    return {"period_tt": tt["fall"] + tt["rise"]}


def window_lines(window):
    return [f"Period at tt: {window['period_tt'] * 1e12:.1f} ps"]


# REPORT

REPORT = [
    ("fall", "fall delay", "ps", 1e-12),
    ("rise", "rise delay", "ps", 1e-12),
    ("area", "gate area", "um2", 1.0),
]


# A SECOND FORM
# The same inverter at a longer length only, written to a sizes file of its own without views.

LONG = SimpleNamespace(**{name: value for name, value in globals().items() if name.isupper() or callable(value)})
LONG.CHOICES = {"inv_length": (0.26,)}
LONG.SIZES = "sizes_long.toml"
LONG.VIEWS = False
FORMS = {"long": LONG}

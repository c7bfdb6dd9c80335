import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jacsize import figures as cell_figures
from jacsize import spec, units
from jacsize.units import UnitsError

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
EPSILON_0 = 8.8541878e-12  # F/m

TT = spec.Corner("tt", "tt", 1.2, 27.0)
CORNERS = {"tt": TT, "ss": spec.Corner("ss", "ss", 1.08, 125.0), "ff": spec.Corner("ff", "ff", 1.32, -40.0)}

DIVIDER = """* resistor divider at three quarters of the supply
Vs top 0 {vdd}
R1 top mid 1k
R2 mid 0 3k
.control
op
let divide = v(mid)
echo "divide = $&divide"
quit
.endc
.end
"""

IDSAT = """* saturation current of a unit nmos at tt
.lib cornerMOSlv.lib mos_tt
.temp 27
Vd drain 0 {vdd:g}
Vg gate 0 {vdd:g}
XN drain gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
let idsat = -i(Vd)
echo "idsat = $&idsat"
quit
.endc
.end
"""


def recorded(name="units_tt.log"):
    return (CASES / name).read_text()


def tt_figures():
    return units.derive(units.parse(recorded(), "tt"), TT.vdd, "tt")


@pytest.fixture
def kit(monkeypatch):
    # load and run_deck set PDK for ngspice, and monkeypatch puts the old value back afterwards
    monkeypatch.setenv("PDK_ROOT", str(KIT.parent))
    monkeypatch.setenv("PDK", units.KIT)
    return KIT


# PARSE

def test_recorded_log_gives_every_figure():
    raw = units.parse(recorded(), "tt")
    assert sorted(raw) == sorted(units.expected_raw())
    assert raw["vt_n_200"] == 0.363522
    assert raw["charge_gate_n_1000"] == 1.20161e-14


def test_deck_echoes_every_expected_figure():
    text = units.deck("ss", 1.08, 125)
    assert text.startswith("* unit device figures at ss")
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".param vdd=1.08" in text and ".temp 125" in text
    echoed = re.findall(r'^echo "([a-z0-9_]+) = \$&\1"$', text, re.M)
    assert sorted(echoed) == sorted(units.expected_raw())


@pytest.mark.parametrize("case, message", [
    ("missing", r"tt: the run printed no charge_gate_n_130$"),
    ("garbled", r"tt: vt_p_400 = 'failed' is not a number"),
    ("nan", r"tt: fight_up_fast = nan is not finite"),
    ("twice", r"tt: rise_600b is printed twice"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(UnitsError, match=message):
        units.parse(recorded(f"units_tt_{case}.log"), "tt")


def test_empty_log_fails():
    with pytest.raises(UnitsError, match="printed no fall_130a, rise_130a"):
        units.parse("", "tt")


# DERIVE AND CHECK

def test_recorded_figures_pass_check():
    figures = tt_figures()
    units.check(figures, TT.vdd, "tt")
    for length in units.LENGTHS:
        t = units.tag(length)
        assert figures[f"r_stack_n_{t}"] > figures[f"r_n_{t}"] > 0
        assert figures[f"vt_n_{t}"] < TT.vdd


def below(value):
    return math.nextafter(value, -math.inf)


def above(value):
    return math.nextafter(value, math.inf)


@pytest.mark.parametrize("name, value, passes", [
    ("r_n_130", below(0.0), False),
    ("r_n_130", 0.0, False),
    ("r_n_130", above(0.0), True),
    ("c_gate_area_n", below(0.0), False),
    ("c_gate_area_n", 0.0, False),
    ("c_gate_area_n", above(0.0), True),
    ("vt_n_200", 0.0, False),
    ("vt_n_200", above(0.0), True),
    ("vt_p_200", above(TT.vdd), False),
    ("vt_p_200", TT.vdd, False),
    ("vt_p_200", below(TT.vdd), True),
    ("slope_n_130", below(units.SLOPE_RANGE[0]), False),
    ("slope_n_130", units.SLOPE_RANGE[0], False),
    ("slope_n_130", above(units.SLOPE_RANGE[0]), True),
    ("slope_p_1000", above(units.SLOPE_RANGE[1]), False),
    ("slope_p_1000", units.SLOPE_RANGE[1], False),
    ("slope_p_1000", below(units.SLOPE_RANGE[1]), True),
])
def test_check_limits(name, value, passes):
    figures = {**tt_figures(), name: value}
    if passes:
        units.check(figures, TT.vdd, "tt")
    else:
        with pytest.raises(UnitsError, match=rf"implausible unit figures:\n  {name} = "):
            units.check(figures, TT.vdd, "tt")


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("step, passes", [(below, False), (lambda value: value, False), (above, True)])
def test_stack_must_exceed_single_device(kind, step, passes):
    figures = tt_figures()
    figures[f"r_stack_{kind}_130"] = step(figures[f"r_{kind}_130"])
    if passes:
        units.check(figures, TT.vdd, "tt")
    else:
        with pytest.raises(UnitsError, match=f"r_stack_{kind}_130 is not above r_{kind}_130"):
            units.check(figures, TT.vdd, "tt")


def test_derive_refuses_implausible_raw_figures():
    raw = units.parse(recorded(), "tt")
    raw["stack_fall_130b"] = raw["stack_fall_130a"]
    with pytest.raises(UnitsError, match="r_stack_n_130 = 0 is not positive"):
        units.derive(raw, TT.vdd, "tt")


# HAND CALCULATIONS

def oxide_capacitance(kind):
    """eps_ox / tox of the kit's lv devices at tt, in F/um2."""
    parameters = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    thickness = set(re.findall(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}mos_toxo'", parameters))
    permittivity = set(re.findall(r"epsroxo\s*=\s*([0-9.eE+-]+)", parameters))
    assert len(thickness) == 1 and len(permittivity) == 1

    corners = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(r"^\.LIB mos_tt\n(.*?)^\.ENDL mos_tt", corners, re.M | re.S).group(1)
    scale = re.search(rf"\.param sg13g2_lv_{kind}mos_toxo\s*=\s*([0-9.]+)", section).group(1)

    tox = float(thickness.pop()) * float(scale)
    return float(permittivity.pop()) * EPSILON_0 / tox * 1e-12


def test_gate_capacitance_against_oxide():
    cox = oxide_capacitance("n")
    assert cox == pytest.approx(15.41e-15, rel=1e-3)

    # Over the 0 to vdd swing the channel is depleted below Vt and inverted above it, so the charge
    # per area is about Cinv (vdd - Vt) plus the depletion charge gained below Vt. Poly depletion and
    # the depth of the inversion layer add about 0.7 nm to the 2.24 nm of tox (Cinv about 0.76 Cox),
    # Vt of a long device lies between 0.2 and 0.45 V and the depletion part adds up to 0.05 Cox, which
    # gives a ratio of 0.45 to 0.85 (0.62 for Vt = 0.3 V). The ends are 1.9 apart, so a figure half or
    # twice the true one cannot lie inside the window as well.
    ratio = tt_figures()["c_gate_area_n"] / cox
    assert 0.45 < ratio < 0.85


def run_ngspice(folder, text, name):
    shutil.copyfile(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    environment = {**os.environ, "PDK_ROOT": str(KIT.parent), "PDK": units.KIT}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(rf"^{name} = (\S+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout
    return float(found[0])


def test_drive_resistance_against_saturation_current(tmp_path):
    idsat = run_ngspice(tmp_path, IDSAT.format(vdd=TT.vdd), "idsat")
    assert 300e-6 < idsat < 500e-6

    # A device that discharges its load from vdd to vdd/2 stays near saturation, and its average
    # resistance over that half swing is about 0.75 vdd / Idsat. The figure is taken from the delay
    # difference of two loads with the same ln 2 factor, and the input ramp and the output conductance
    # move it by some tens of percent, so 0.75 to 1.3 is accepted. The ends are 1.7 apart, so a figure
    # half or twice the true one cannot lie inside the window as well.
    ratio = tt_figures()["r_n_130"] / (0.75 * TT.vdd / idsat)
    assert 0.75 < ratio < 1.3


def test_threshold_agrees_with_cell_testbench():
    # both find the gate voltage at which an l = 0.2 um nmos carries 100 nA times W/L with 50 mV across it
    cells, _ = cell_figures.parse((CASES / "figures_good_tt.txt").read_text(), "tt")
    raw = units.parse(recorded(), "tt")
    assert raw["vt_n_200"] == pytest.approx(cells["stdc_vtn_v"], rel=0.02)


# LOAD

def counting_measure(calls):
    figures = tt_figures()

    def measure(corner, folder, root):
        calls.append(corner.name)
        folder.mkdir(parents=True, exist_ok=True)
        return units.Units(corner.name, corner.vdd, dict(figures))

    return measure


def refuse(*args, **kwargs):
    raise AssertionError("the cache must be read without running ngspice")


def cache_file(build, kit, corner="tt"):
    return build / "units" / units.kit_version(kit) / f"{corner}.json"


def test_second_load_reads_cache(kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(units, "measure", counting_measure(calls))
    first = units.load({"tt": TT}, build=tmp_path)
    assert calls == ["tt"]
    assert cache_file(tmp_path, kit).is_file()

    monkeypatch.setattr(units, "measure", refuse)
    second = units.load({"tt": TT}, build=tmp_path)
    assert second["tt"].vdd == TT.vdd
    assert second["tt"].figures == first["tt"].figures
    assert second["tt"]["r_n_130"] == first["tt"]["r_n_130"]


@pytest.mark.parametrize("field, value", [("vdd", 1.08), ("process", "ss"), ("temp", 125.0)])
def test_cache_of_other_corner_is_measured_again(kit, tmp_path, monkeypatch, field, value):
    record = {"process": TT.process, "vdd": TT.vdd, "temp": TT.temp, "figures": tt_figures(), field: value}
    path = cache_file(tmp_path, kit)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))

    calls = []
    monkeypatch.setattr(units, "measure", counting_measure(calls))
    units.load({"tt": TT}, build=tmp_path)
    assert calls == ["tt"]
    assert json.loads(path.read_text())[field] == getattr(TT, field)


@pytest.mark.parametrize("text", ['{"process": "tt", "vdd": 1.2, "temp": 27.0, "figu', "[1.2]",
                                  '{"process": "tt", "vdd": 1.2}'])
def test_garbled_cache_is_measured_again(kit, tmp_path, monkeypatch, text):
    path = cache_file(tmp_path, kit)
    path.parent.mkdir(parents=True)
    path.write_text(text)

    calls = []
    monkeypatch.setattr(units, "measure", counting_measure(calls))
    result = units.load({"tt": TT}, build=tmp_path)
    assert calls == ["tt"]
    assert result["tt"].figures == tt_figures()


def test_only_stale_corners_are_measured(kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(units, "measure", counting_measure(calls))
    units.load({"tt": TT}, build=tmp_path)
    result = units.load(CORNERS, build=tmp_path)
    assert sorted(calls) == ["ff", "ss", "tt"]
    assert list(result) == ["tt", "ss", "ff"]
    assert result["ss"].vdd == 1.08


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(units, "measure", refuse)
    with pytest.raises(UnitsError, match="PDK_ROOT is not set"):
        units.load({"tt": TT}, build=tmp_path)


def test_pdk_root_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(units, "measure", refuse)
    with pytest.raises(UnitsError, match="no ihp-sg13g2 under PDK_ROOT"):
        units.load({"tt": TT}, build=tmp_path / "build")


def fake_kit(folder, leave_out=None):
    ngspice = folder / "ihp-sg13g2" / "libs.tech" / "ngspice"
    files = [ngspice / "models" / name for name in units.MODEL_FILES]
    files += [ngspice / "osdi" / name for name in units.OSDI_FILES]
    for path in files:
        if path.name != leave_out:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"* {path.name}\n")
    return folder / "ihp-sg13g2"


def test_kit_version_follows_model_files(tmp_path):
    root = fake_kit(tmp_path)
    version = units.kit_version(root)
    assert re.fullmatch(r"[0-9a-f]{16}", version)
    assert units.kit_version(root) == version

    (root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").write_text("* changed\n")
    assert units.kit_version(root) != version


@pytest.mark.parametrize("name", units.MODEL_FILES + units.OSDI_FILES)
def test_kit_version_fails_without_a_model_file(tmp_path, name):
    with pytest.raises(UnitsError, match=f"the kit lacks .*{re.escape(name)}"):
        units.kit_version(fake_kit(tmp_path, leave_out=name))


# RUN_DECK

@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    """The divider deck run once at three corners, shared by the tests that read its cache."""
    folder = tmp_path_factory.mktemp("divider")
    path = folder / "divider.sp"
    path.write_text(DIVIDER)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(KIT.parent))
        patch.setenv("PDK", units.KIT)
        result = units.run_deck(path, CORNERS, build=folder / "build", names=("divide",))
    return path, folder / "build", result


def without_time(result):
    return {corner: {name: value for name, value in values.items() if name != units.RUN_SECONDS}
            for corner, values in result.items()}


def test_deck_value_at_every_corner(divider):
    _, _, result = divider
    assert list(result) == ["tt", "ss", "ff"]
    for name, corner in CORNERS.items():
        assert result[name]["divide"] == pytest.approx(0.75 * corner.vdd, rel=1e-6)


def test_deck_results_are_cached(kit, divider, monkeypatch):
    path, build, result = divider
    records = sorted(build.glob(f"units/{units.kit_version(kit)}/divider/*.json"))
    assert [record.name.split("-")[0] for record in records] == ["ff", "ss", "tt"]

    monkeypatch.setattr(units, "simulate", refuse)
    assert units.run_deck(path, CORNERS, build=build, names=("divide",)) == result


def test_deck_past_the_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT.parent))
    monkeypatch.setenv("PDK", units.KIT)
    monkeypatch.setattr(units, "TIMEOUT_S", 0.001)
    with pytest.raises(UnitsError, match="tt: ngspice did not run: .*timed out"):
        units.simulate(tmp_path, DIVIDER.format(vdd=1.2), "tt")


def test_deck_records_its_run_time(divider):
    _, _, result = divider
    assert all(values[units.RUN_SECONDS] >= 0 for values in result.values())


def test_deck_that_prints_the_run_time_key_fails(kit, tmp_path, monkeypatch):
    path = tmp_path / "timed.sp"
    path.write_text(DIVIDER)
    monkeypatch.setattr(units, "simulate", lambda folder, text, corner: "divide = 0.9\nrun_seconds = 1\n")
    with pytest.raises(UnitsError, match="prints run_seconds"):
        units.run_deck(path, {"tt": TT}, build=tmp_path / "build", names=("divide",))


def test_cached_deck_without_a_required_figure_runs_again(kit, divider, monkeypatch):
    path, build, _ = divider
    calls = []

    def simulate(folder, text, corner):
        calls.append(corner)
        return "divide = 0.9\n"

    monkeypatch.setattr(units, "simulate", simulate)
    with pytest.raises(UnitsError, match="divider.sp at tt: the run printed no ratio"):
        units.run_deck(path, {"tt": TT}, build=build, names=("divide", "ratio"))
    assert calls == ["tt"]


def test_garbled_deck_record_runs_again(kit, divider, tmp_path, monkeypatch):
    path, build, result = divider
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    record = next(copy.glob("units/*/divider/ss-*.json"))
    record.write_text('{"divide": 0.8')
    calls = []

    def simulate(folder, text, corner):
        calls.append(corner)
        assert ".lib cornerMOSlv.lib mos_ss\n" in text and ".param vdd=1.08\n" in text
        return "divide = 0.81\n"

    monkeypatch.setattr(units, "simulate", simulate)
    again = units.run_deck(path, CORNERS, build=copy, names=("divide",))
    assert calls == ["ss"]
    assert without_time(again) == without_time(result)
    assert without_time({"ss": json.loads(record.read_text())}) == {"ss": {"divide": 0.81}}


def test_deck_runs_again_when_a_corner_changes_under_its_name(kit, divider, monkeypatch):
    path, build, _ = divider
    calls = []

    def simulate(folder, text, corner):
        calls.append(corner)
        assert ".param vdd=1.1\n" in text
        return "divide = 0.55\n"

    monkeypatch.setattr(units, "simulate", simulate)
    changed = {"ss": spec.Corner("ss", "ss", 1.1, 125.0)}
    assert without_time(units.run_deck(path, changed, build=build, names=("divide",))) == {"ss": {"divide": 0.55}}
    assert calls == ["ss"]


def test_deck_printing_a_figure_twice_fails(kit, tmp_path, monkeypatch):
    path = write_deck(tmp_path, "* twice\n.end\n")
    monkeypatch.setattr(units, "simulate", lambda folder, text, corner: "divide = 0.5\ndivide = 0.6\n")
    with pytest.raises(UnitsError, match="divide is printed twice"):
        units.run_deck(path, {"tt": TT}, build=tmp_path / "build", names=("divide",))


def write_deck(folder, text):
    path = folder / "divider.sp"
    path.write_text(text)
    return path


def test_deck_without_title_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(units, "simulate", refuse)
    path = write_deck(tmp_path, DIVIDER.partition("\n")[2])
    with pytest.raises(UnitsError, match="the first line must be a title comment"):
        units.run_deck(path, {"tt": TT}, build=tmp_path / "build", names=("divide",))


def test_deck_printing_no_required_figure_fails(kit, tmp_path):
    path = write_deck(tmp_path, DIVIDER.replace('echo "divide = $&divide"\n', ""))
    with pytest.raises(UnitsError, match="divider.sp at tt: the run printed no divide$"):
        units.run_deck(path, {"tt": TT}, build=tmp_path / "build", names=("divide",))
    assert not list((tmp_path / "build").glob("units/*/divider-*/tt.json"))


def test_deck_printing_a_word_fails(kit, tmp_path):
    path = write_deck(tmp_path, DIVIDER.replace("$&divide", "none"))
    with pytest.raises(UnitsError, match="divider.sp at tt: divide = 'none' is not a number"):
        units.run_deck(path, {"tt": TT}, build=tmp_path / "build", names=("divide",))


def test_missing_deck_fails(kit, tmp_path):
    with pytest.raises(UnitsError, match="cannot read"):
        units.run_deck(tmp_path / "absent.sp", {"tt": TT}, build=tmp_path / "build", names=("divide",))


# MISMATCH

PELGROM = CASES / "pelgrom_tt.json"


def synthetic_raw(sigma_vt, sigma_current, samples=40, gm_id=2.0):
    """Samples of every drawn device whose thresholds and currents take two values each, so that their spread
    is known exactly: the current moves by sigma_current, against the threshold's shift."""
    raw = {}
    half = samples // 2
    for kind in ("n", "p"):
        for index, _ in enumerate(units.PELGROM_SIZES):
            for sample in range(samples):
                name = units.pelgrom_names(kind, index, sample)
                sign = 1 if sample < half else -1
                side = 1 if sample % 2 else -1
                raw[f"vt_{name}"] = 0.4 + sign * sigma_vt
                raw[f"high_{name}"] = 1e-4 * (1 + side * sigma_current)
                raw[f"low_{name}"] = 1e-4 * (1 + side * sigma_current) * math.exp(-gm_id * units.GM_STEP)
    return raw


def test_pelgrom_deck_draws_every_device_with_the_kit_mismatch():
    text = units.pelgrom_deck(TT, samples=3, seed=4)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in text and ".option seed=4" in text
    echoed = set(re.findall(r'^echo "([a-z0-9_]+) = \$&\w+"$', text, re.M))
    names = [units.pelgrom_names(kind, index, sample) for kind in "np" for index in range(len(units.PELGROM_SIZES))
             for sample in range(3)]
    assert echoed == {f"{quantity}_{name}" for name in names for quantity in ("vt", "high", "low")}
    assert text.count(" sg13_lv_nmos w=") == text.count(" sg13_lv_pmos w=") == 3 * len(units.PELGROM_SIZES)


def test_spreads_of_known_samples():
    samples = 40
    found = units.spreads(synthetic_raw(0.01, 0.03, samples), samples)
    correction = math.sqrt(samples / (samples - 1))
    for values in found.values():
        assert values["vt"] == pytest.approx(0.01 * correction)
        assert values["gm_id"] == pytest.approx(2.0)
        assert values["current"] == pytest.approx(0.03 * correction)
        # the threshold and the current move independently, so the current factor holds both
        assert values["beta"] == pytest.approx(math.hypot(0.03, 2.0 * 0.01) * correction)


def test_spreads_of_a_run_without_a_device_fail():
    raw = synthetic_raw(0.01, 0.03)
    del raw["high_p3x7"]
    with pytest.raises(UnitsError, match="printed no high_p3x7"):
        units.spreads(raw, 40)


def test_spreads_of_a_current_that_falls_with_drive_fail():
    raw = synthetic_raw(0.01, 0.03)
    for sample in range(40):
        name = units.pelgrom_names("n", 2, sample)
        raw[f"low_{name}"], raw[f"high_{name}"] = raw[f"high_{name}"], raw[f"low_{name}"]
    with pytest.raises(UnitsError, match="nmos 4.8/0.13 um: the saturation current does not grow"):
        units.spreads(raw, 40)


LAW = (0.004, 0.0005, 0.0002, 0.00001)


def law_points(scale=None):
    points = {(w, l): units.law(LAW, w, l) for w, l in units.PELGROM_SIZES}
    if scale:
        points[(0.6, 0.4)] *= scale
    return points


def test_fit_recovers_a_known_law():
    fitted = units.fit_law(law_points(), "test")
    for (w, l) in units.PELGROM_SIZES:
        assert units.law(fitted, w, l) == pytest.approx(units.law(LAW, w, l), rel=1e-6)
    assert fitted[0] == pytest.approx(LAW[0], rel=1e-4)


@pytest.mark.parametrize("error, passes", [(0.199, True), (0.201, False), (-0.199, True), (-0.201, False)])
def test_law_check_just_inside_and_past_its_tolerance(error, passes):
    points = law_points()
    points[(0.6, 0.4)] = units.law(LAW, 0.6, 0.4) / (1 + error)
    if passes:
        units.check_law(LAW, points, "test")
    else:
        with pytest.raises(UnitsError, match="test: the law gives .* at 0.6/0.4 um"):
            units.check_law(LAW, points, "test")


def test_law_without_an_area_term_fails():
    with pytest.raises(UnitsError, match="no area term"):
        units.check_law((0.0,) + LAW[1:], law_points(), "test")


def test_fit_of_too_few_sizes_fails():
    points = dict(list(law_points().items())[:4])
    with pytest.raises(UnitsError, match="4 sizes cannot both fit and check"):
        units.fit_law(points, "test")


@pytest.mark.parametrize("value", [0.0, -0.01, math.nan, "0.01"])
def test_fit_of_a_bad_spread_fails(value):
    points = law_points()
    points[(1.2, 1.0)] = value
    with pytest.raises(UnitsError, match="the spread at 1.2/1 um is"):
        units.fit_law(points, "test")


@pytest.mark.parametrize("ratio, passes", [(1.349, True), (1.351, False), (0.651, True), (0.649, False)])
def test_threshold_coefficient_against_the_kit(ratio, passes):
    if passes:
        units.check_kit(0.0039 * ratio, 0.0039, "n")
    else:
        with pytest.raises(UnitsError, match="nmos: the threshold coefficient"):
            units.check_kit(0.0039 * ratio, 0.0039, "n")


def test_kit_coefficients():
    assert units.kit_coefficient(KIT, "n") == 0.0039
    assert units.kit_coefficient(KIT, "p") == 0.0022


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n", ""), "set 0 times"),
    (lambda text: text + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n", "set 2 times"),
    (lambda text: text.replace("delvto_mm  = 0.0039", "delvto_mm  = 3.9m"), "is not a number"),
    (lambda text: text.replace("delvto_mm  = 0.0039", "delvto_mm  = -0.0039"), "is not a positive number"),
])
def test_garbled_kit_coefficient_fails(tmp_path, edit, message):
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    text = (MODELS / units.KIT_MISMATCH).read_text()
    assert ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n" in text
    (models / units.KIT_MISMATCH).write_text(edit(text))
    with pytest.raises(UnitsError, match=message):
        units.kit_coefficient(tmp_path, "n")


def test_missing_kit_mismatch_file_fails(tmp_path):
    with pytest.raises(UnitsError, match="cannot read"):
        units.kit_coefficient(tmp_path, "p")


def test_recorded_coefficients_read_back():
    record = units.read_pelgrom(PELGROM)
    assert record.figures["mm_vt_area_n"] == pytest.approx(0.003866, rel=1e-3)
    assert record.kit == {"n": 0.0039, "p": 0.0022}
    assert len(record.sizes) == 2 * len(units.PELGROM_SIZES)
    for kind in ("n", "p"):
        units.check_kit(record.figures[f"mm_vt_area_{kind}"], record.kit[kind], kind)


def garble(data, path, value):
    node = data
    for key in path[:-1]:
        node = node[key]
    if value is KeyError:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return data


@pytest.mark.parametrize("path, value", [
    (("figures", "mm_vt_area_n"), KeyError),
    (("figures", "mm_vt_area_p"), "0.0022"),
    (("figures", "mm_beta_width_n"), -0.001),
    (("figures", "mm_beta_short_p"), math.nan),
    (("figures", "mm_vt_made_up_n"), 0.001),
    (("kit", "n"), None),
    (("sizes",), KeyError),
    (("sizes", 0, "gm_id"), KeyError),
    (("sizes", 3, "vt"), "wide"),
])
def test_garbled_coefficient_file_fails(tmp_path, path, value):
    data = garble(json.loads(PELGROM.read_text()), path, value)
    record = tmp_path / "mismatch-tt.json"
    record.write_text(json.dumps(data))
    with pytest.raises(UnitsError, match="not a mismatch record"):
        units.read_pelgrom(record)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"figures": 1}'])
def test_unreadable_coefficient_file_fails(tmp_path, text):
    record = tmp_path / "mismatch-tt.json"
    record.write_text(text)
    with pytest.raises(UnitsError, match="not a mismatch record"):
        units.read_pelgrom(record)


def test_cached_coefficients_are_read_not_measured(kit, tmp_path, monkeypatch):
    cache = tmp_path / "units" / units.kit_version(kit)
    cache.mkdir(parents=True)
    shutil.copyfile(PELGROM, cache / "mismatch-tt.json")
    monkeypatch.setattr(units, "simulate", lambda *args: pytest.fail("the cache was not used"))
    assert units.pelgrom(CORNERS, build=tmp_path).figures == units.read_pelgrom(PELGROM).figures


def test_garbled_cached_coefficients_fail_rather_than_run(kit, tmp_path, monkeypatch):
    cache = tmp_path / "units" / units.kit_version(kit)
    cache.mkdir(parents=True)
    (cache / "mismatch-tt.json").write_text('{"figures": {}}')
    monkeypatch.setattr(units, "simulate", lambda *args: pytest.fail("a garbled record was measured again"))
    with pytest.raises(UnitsError, match="remove it to measure again"):
        units.pelgrom(CORNERS, build=tmp_path)


def test_coefficients_need_the_typical_corner(kit, tmp_path):
    with pytest.raises(UnitsError, match="needs the tt corner"):
        units.pelgrom({"ss": CORNERS["ss"]}, build=tmp_path)

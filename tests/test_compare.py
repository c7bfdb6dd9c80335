from pathlib import Path
from types import SimpleNamespace

import pytest
import sympy as sp

from jacsize import compare, figures, size, spec, units
from jacsize.compare import CompareError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "compare_schematic_tt.txt"
MISSES = (CASES / "compare_misses.toml").read_text()
ENTRY = "needs exactly a figure, a corner, netlists and a reason"
REPORT = f"# Notes\n\nAbove.\n\n{compare.BEGIN}\nold\n{compare.END}\n\nBelow.\n"


def simulated():
    values, _ = figures.parse(RUN.read_text(), "tt")
    figures.check(values, "tt", 1.2)
    return values


def predicted(factors=None):
    """The recorded figures, each scaled by its factor (1 when none is given)."""
    return {name: value * (factors or {}).get(name, 1.0) for name, value in simulated().items()}


def outcome(prediction, misses=None, corner="tt"):
    lines = compare.compare(prediction, simulated(), corner, misses or {})
    return compare.Outcome(lines, {}, compare.table(lines, {}))


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# RECORDED RUN

def test_recorded_run_is_of_the_schematic():
    _, netlists = figures.parse(RUN.read_text(), "tt")
    assert netlists.startswith("Schematic of")
    assert set(simulated()) == set(figures.FIGURES)


# TOLERANCE

def test_exact_prediction_passes():
    result = outcome(predicted())
    assert result.passed and len(result.lines) == len(figures.FIGURES)
    assert all(line.error == 0 and line.listed is None for line in result.lines)


@pytest.mark.parametrize("factor", [1.35, 0.65])
def test_prediction_35_percent_off_passes(factor):
    result = outcome(predicted({"stdc_rise_ps": factor}))
    line = next(line for line in result.lines if line.figure == "stdc_rise_ps")
    assert line.error == pytest.approx(factor - 1)
    assert line.within and result.passed


@pytest.mark.parametrize("predicted_ps, simulated_ps", [(135.0, 100.0), (65.0, 100.0)])
def test_round_numbers_35_percent_apart_pass(predicted_ps, simulated_ps):
    assert compare.Line("tt", "hdc_f0_ps", "ps", predicted_ps, simulated_ps, None).within


@pytest.mark.parametrize("factor", [1.351, 0.649])
def test_prediction_just_past_35_percent_fails(factor):
    result = outcome(predicted({"hdc_step_ps": factor}))
    line = next(line for line in result.lines if line.figure == "hdc_step_ps")
    assert not line.within and not result.passed
    assert "| tt | hdc_step_ps | ps |" in result.text and f"| {factor - 1:+.1%} | no |" in result.text


def test_prediction_that_is_not_a_number_fails():
    result = outcome(dict(predicted(), stdc_vth_up_v=float("nan")))
    assert not result.passed


def test_outcome_fails_on_any_line():
    lines = [compare.Line("tt", "hdc_f0_ps", "ps", 100.0, 100.0, None),
             compare.Line("ss", "hdc_f0_ps", "ps", 200.0, 100.0, None)]
    assert not compare.Outcome(lines, {}, "").passed
    assert not compare.Outcome(lines[::-1], {}, "").passed
    assert compare.Outcome(lines[:1], {}, "").passed


# LISTED MISSES

def test_listed_miss_passes_and_is_reported():
    reason = "the model leaves out the feedback device's charge"
    result = outcome(predicted({"dcv_step_fall_ps": 2.0}), {("dcv_step_fall_ps", "tt"): reason})
    line = next(line for line in result.lines if line.figure == "dcv_step_fall_ps")
    assert not line.within and line.listed == reason
    assert result.passed
    assert "| +100.0% | no, listed miss |" in result.text
    assert f"Listed misses:\n\n- dcv_step_fall_ps at tt: {reason}" in result.text


def test_miss_listed_at_another_corner_fails():
    result = outcome(predicted({"dcv_step_fall_ps": 2.0}), {("dcv_step_fall_ps", "ss"): "ss only"})
    assert not result.passed and "Listed misses" not in result.text


def test_missing_figure_fails():
    run = simulated()
    del run["hdc_f1_ps"]
    with pytest.raises(CompareError, match="tt: the run printed no hdc_f1_ps"):
        compare.compare(predicted(), run, "tt", {})


# MISSES FILE

def test_misses_file_is_read(tmp_path):
    path = tmp_path / "prediction_misses.toml"
    path.write_text(MISSES)
    misses = compare.read_misses(path)
    assert set(misses) == {("dcv_step_fall_ps", "ss"), ("stdc_vth_down_v", "ff")}
    assert misses[("stdc_vth_down_v", "ff")].startswith("the threshold equation")
    assert compare.read_misses(path, "extracted") == {("hdc_step_ps", "tt"): "the wiring entry of the reader test"}


def test_missing_misses_file_gives_none(tmp_path):
    assert compare.read_misses(tmp_path / "prediction_misses.toml") == {}


@pytest.mark.parametrize("old, new, message", [
    ('corner = "ss"', 'corner "ss"', "cannot read"),
    ('reason = "the varactor', '# reason = "the varactor', ENTRY),
    ('reason = "the varactor', 'about = "the varactor', ENTRY),
    ('reason = "the varactor', 'note = "x"\nreason = "the varactor', ENTRY),
    ('corner = "ss"', 'corner = ""', ENTRY),
    ('corner = "ss"', "corner = 1", ENTRY),
    ('netlists = "schematic"', "", ENTRY),
    ('netlists = "schematic"', 'netlists = "layout"', "netlists must be one of schematic, extracted, mismatch, ring, got 'layout'"),
    ("[[miss]]", "[[misses]]", "unknown keys misses"),
    ("[[miss]]", 'owner = "dco"\n\n[[miss]]', "unknown keys owner"),
])
def test_bad_misses_file_fails(tmp_path, old, new, message):
    path = tmp_path / "prediction_misses.toml"
    path.write_text(edited(MISSES, old, new))
    with pytest.raises(CompareError, match=message):
        compare.read_misses(path)


# REPORT BLOCK

def test_block_is_rewritten_alone(tmp_path):
    path = tmp_path / "cells.md"
    path.write_text(REPORT)
    compare.write_block(path, "| new |")
    assert path.read_text() == REPORT.replace("\nold\n", "\n| new |\n")


@pytest.mark.parametrize("text", [
    "# Notes\n",
    REPORT + REPORT,
    REPORT.replace(compare.END, ""),
    REPORT.replace(compare.BEGIN, ""),
    f"{compare.END}\nold\n{compare.BEGIN}\n",
    REPORT + compare.END + "\n",
])
def test_block_without_one_pair_of_markers_fails(tmp_path, text):
    path = tmp_path / "cells.md"
    path.write_text(text)
    with pytest.raises(CompareError, match="needs exactly one"):
        compare.write_block(path, "| new |")
    assert path.read_text() == text


def test_block_in_a_missing_report_fails(tmp_path):
    with pytest.raises(CompareError, match="needs exactly one"):
        compare.write_block(tmp_path / "cells.md", "| new |")
    assert not (tmp_path / "cells.md").exists()


# PREDICTION

r_unit = sp.Symbol("r_unit", real=True)
vt_n = sp.Symbol("vt_n_200", real=True)
load = sp.Symbol("load", positive=True)


def fake_context(expressions, design=Path("design")):
    model = SimpleNamespace(bench=lambda sizes, wired=False: expressions, CELLS=("inv",), CHOICES={},
                            values_of=lambda sizes: ({}, {}))
    measured = {"tt": units.Units("tt", 1.2, {"r_unit": 2e3, "vt_n_200": 0.36})}
    corners = {"tt": spec.Corner("tt", "tt", 1.2, 27.0)}
    fake = spec.Spec(design, "ihp-sg13g2", Path("limits.toml"), corners, {}, {})
    return size.Context(design, fake, model, measured, {"tt": {load: 5e-15, "note": 1.0}}, [])


def test_prediction_is_in_the_units_of_the_bench():
    context = fake_context({"hdc_f0_ps": sp.log(2) * r_unit * load, "stdc_vtn_v": vt_n})
    values = compare.predict(context, {}, "tt")
    assert values["hdc_f0_ps"] == pytest.approx(0.6931471805599453 * 2e3 * 5e-15 / 1e-12)
    assert values["stdc_vtn_v"] == pytest.approx(0.36)


def test_prediction_of_a_figure_the_bench_does_not_print_fails():
    context = fake_context({"hdc_f0_ps": r_unit * load, "hdc_f2_ps": r_unit * load})
    with pytest.raises(CompareError, match="predicts hdc_f2_ps, which the cell testbench does not print"):
        compare.predict(context, {}, "tt")


@pytest.mark.parametrize("expression, left", [
    (r_unit * load * sp.Symbol("wire", positive=True), "wire"),
    (sp.Symbol("r_unit", positive=True) * load, "r_unit"),
    (r_unit * sp.Symbol("load", real=True), "load"),
])
def test_prediction_with_a_free_symbol_fails(expression, left):
    with pytest.raises(CompareError, match=f"hdc_f0_ps: the prediction still holds {left}$"):
        compare.predict(fake_context({"hdc_f0_ps": expression}), {}, "tt")


# WHOLE RUN

def design_folder(tmp_path, misses=None):
    design = tmp_path / "inv"
    design.mkdir()
    (design / "sizes.toml").write_text("[inv]\nMP1 = { w = 0.6, l = 0.13 }\nMN1 = { w = 0.3, l = 0.13 }\n\n[choices]\n")
    if misses is not None:
        (design / compare.MISSES).write_text(misses)
    return design


def replay(tmp_path, factor):
    """A command that prints the recorded run with stdc_fall_ps scaled by factor."""
    values = simulated()
    text = RUN.read_text().replace(f"stdc_fall_ps={values['stdc_fall_ps']:g}",
                                   f"stdc_fall_ps={values['stdc_fall_ps'] * factor:g}")
    path = tmp_path / "run.txt"
    path.write_text(text)
    return ("sh", "-c", f"cat {path}", "{corner}")


def run_context(tmp_path, design):
    values = simulated()
    expressions = {"stdc_fall_ps": values["stdc_fall_ps"] * 1e-12 * r_unit / 2e3,
                   "stdc_vtn_v": vt_n * values["stdc_vtn_v"] / 0.36}
    return fake_context(expressions, design)


def test_run_passes_with_a_listed_miss_and_writes_the_report(tmp_path):
    misses = '[[miss]]\nfigure = "stdc_fall_ps"\ncorner = "tt"\nnetlists = "schematic"\nreason = "slow trigger"\n'
    design = design_folder(tmp_path, misses)
    report = tmp_path / "cells.md"
    report.write_text(REPORT)
    result = compare.run(run_context(tmp_path, design), ["tt"], report=report, command=replay(tmp_path, 2.0),
                         config="dco.toml")
    assert result.passed and [line.figure for line in result.lines] == ["stdc_fall_ps", "stdc_vtn_v"]
    assert result.commands["tt"][-1] == "--schematic"
    text = report.read_text()
    assert "old" not in text and "no, listed miss" in text and "- stdc_fall_ps at tt: slow trigger" in text


def test_run_fails_on_an_unlisted_miss(tmp_path):
    design = design_folder(tmp_path)
    result = compare.run(run_context(tmp_path, design), ["tt"], command=replay(tmp_path, 2.0), config="dco.toml")
    assert not result.passed


def test_run_at_an_unknown_corner_fails(tmp_path):
    design = design_folder(tmp_path)
    with pytest.raises(CompareError, match="corner ss is not one of the limits' tt"):
        compare.run(run_context(tmp_path, design), ["ss"], command=replay(tmp_path, 1.0), config="dco.toml")


def test_run_with_a_failing_command_fails(tmp_path):
    design = design_folder(tmp_path)
    with pytest.raises(CompareError, match="exited with 3"):
        compare.run(run_context(tmp_path, design), ["tt"], command=("sh", "-c", "exit 3"), config="dco.toml")


def test_extracted_run_uses_its_own_misses_and_block(tmp_path):
    misses = ('[[miss]]\nfigure = "stdc_fall_ps"\ncorner = "tt"\nnetlists = "extracted"\nreason = "wiring"\n\n'
              '[[miss]]\nfigure = "stdc_vtn_v"\ncorner = "tt"\nnetlists = "schematic"\nreason = "devices"\n')
    design = design_folder(tmp_path, misses)
    report = tmp_path / "cells.md"
    both = REPORT + f"\n{compare.EXTRACTED_BEGIN}\nextracted\n{compare.EXTRACTED_END}\n"
    report.write_text(both)
    result = compare.run(run_context(tmp_path, design), ["tt"], report=report, command=replay(tmp_path, 2.0),
                         config="dco.toml", extracted=True)
    assert result.passed and "--schematic" not in result.commands["tt"]
    assert [line.listed for line in result.lines] == ["wiring", None]
    text = report.read_text()
    assert text.startswith(REPORT) and "\nextracted\n" not in text and "| extracted run |" in text


def test_prediction_of_the_extracted_cells_is_wired():
    context = fake_context({})
    context.model.bench = lambda sizes, wired=False: {"hdc_f0_ps": r_unit * load * (2 if wired else 1)}
    assert compare.predict(context, {}, "tt", extracted=True)["hdc_f0_ps"] == pytest.approx(20.0)
    assert compare.predict(context, {}, "tt")["hdc_f0_ps"] == pytest.approx(10.0)


def test_comparison_of_nothing_fails():
    with pytest.raises(compare.CompareError, match="predicts no figure"):
        compare.compare({}, {"hdc_f0_ps": 40.0}, "tt", {})
    assert not compare.Outcome([], {}, "").passed


# MISMATCH

SAMPLES = CASES / "figures_mismatch_tt.txt"


def measured_spreads(text=None):
    spreads, _ = figures.parse_samples(text if text is not None else SAMPLES.read_text(), "tt")
    return spreads


def predicted_spreads(factors=None):
    return {name: sigma * (factors or {}).get(name, 1.0) for name, (_, _, sigma) in measured_spreads().items()}


def test_recorded_mismatch_run_is_of_the_extracted_cells():
    spreads, netlists = figures.parse_samples(SAMPLES.read_text(), "tt")
    assert netlists == "Extracted netlists"
    assert spreads["hdc_step_ps"] == (41.229, 77.805, 8.87)
    assert set(spreads) == set(figures.FIGURES)


@pytest.mark.parametrize("factor, within", [(1.349, True), (1.351, False), (0.651, True), (0.649, False)])
def test_spread_just_inside_and_past_the_tolerance(factor, within):
    lines = compare.compare_spreads(predicted_spreads({"dcv_step_ps": factor}), measured_spreads(), "tt", {})
    line = next(line for line in lines if line.figure == "dcv_step_ps")
    assert line.within == within
    assert compare.Outcome(lines, {}, "").passed == within


def test_spread_miss_in_either_order_fails():
    lines = compare.compare_spreads(predicted_spreads({"stdc_rise_ps": 2.0}), measured_spreads(), "tt", {})
    assert not compare.Outcome(lines, {}, "").passed
    assert not compare.Outcome(lines[::-1], {}, "").passed


def test_listed_spread_miss_passes_and_is_printed():
    misses = {("hdc_step_ps", "tt"): "the step's equation"}
    lines = compare.compare_spreads(predicted_spreads({"hdc_step_ps": 3.0}), measured_spreads(), "tt", misses)
    assert compare.Outcome(lines, {}, "").passed
    text = compare.spread_table(lines, "tt", ["signoff", "sim"], "Extracted netlists", "sizes.toml", "here")
    assert "| hdc_step_ps | ps | 26.61 | 8.87 | 41.23 | 77.81 | +200.0% | no, listed miss |" in text
    assert "- hdc_step_ps at tt: the step's equation" in text


def test_spread_of_a_figure_the_run_lacks_fails():
    prediction = predicted_spreads()
    measured = measured_spreads()
    del measured["stdc_vtn_v"]
    with pytest.raises(CompareError, match="the mismatch run printed no stdc_vtn_v"):
        compare.compare_spreads(prediction, measured, "tt", {})


def test_zero_measured_spread_is_a_miss():
    measured = measured_spreads()
    measured["hdc_f0_ps"] = (51.0, 51.0, 0.0)
    lines = compare.compare_spreads(predicted_spreads(), measured, "tt", {})
    assert not next(line for line in lines if line.figure == "hdc_f0_ps").within


@pytest.mark.parametrize("old, new, message", [
    ("hdc_f0_ps=49.504..53.114(sigma 0.883), ", "", "missing figures: hdc_f0_ps"),
    ("(sigma 0.883)", "(sigma nan)", "is not a spread"),
    ("(sigma 0.883)", "(sigma -0.883)", "is not a spread"),
    ("hdc_f0_ps=49.504..53.114", "hdc_f0_ps=53.114..49.504", "is not a spread"),
    ("(sigma 0.883)", "(sigma none)", "holds a word where a number belongs"),
    ("hdc_f0_ps=49.504..53.114", "hdc_f0_ps=49.504", "cannot read"),
    ("hdc_f0_ps=", "hdc_made_up_ps=", "not a known figure"),
    ("stdc_rise_ps=", "stdc_fall_ps=", "printed twice"),
    ("Not a sign-off. Extracted netlists; runs in build/signoff/dco.sim.cells/spec", "", "did not say which netlists"),
    ("cells tt mismatch:", "cells tt:", "unexpected output"),
    ("cells tt mismatch:", "cells ss mismatch:", "unexpected output"),
])
def test_garbled_mismatch_run_fails(old, new, message):
    with pytest.raises(figures.FigureError, match=message):
        measured_spreads(edited(SAMPLES.read_text(), old, new))


def test_second_mismatch_line_fails():
    text = SAMPLES.read_text()
    first = text.splitlines()[0]
    with pytest.raises(figures.FigureError, match="a second mismatch line"):
        measured_spreads(first + "\n" + text)


def test_misses_of_the_mismatch_run_are_read_apart(tmp_path):
    path = tmp_path / "prediction_misses.toml"
    path.write_text('[[miss]]\nfigure = "dcv_step_ps"\ncorner = "tt"\nnetlists = "mismatch"\nreason = "r"\n')
    assert compare.read_misses(path, "mismatch") == {("dcv_step_ps", "tt"): "r"}
    assert compare.read_misses(path, "extracted") == {}

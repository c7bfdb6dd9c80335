import re
import shutil
import tomllib
from pathlib import Path

import pytest

from jacsize import cli, size, spec, units
from jacsize.size import SizeError

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "size_design"
CORNERS = {"tt": spec.Corner("tt", "tt", 1.2, 27.0), "ss": spec.Corner("ss", "ss", 1.08, 125.0)}
R_UNIT = {"tt": 3e3, "ss": 4e3}     # ohm um, made up
FEASIBLE = {"fall_ps": 30.0, "area_um2": 0.5, "ratio_min": 1.0, "load_ff": 5.0}
IMPOSSIBLE = dict(FEASIBLE, fall_ps=5.0)     # the hard constraint cannot be met
SOFT_SHORT = dict(FEASIBLE, area_um2=0.05)     # below the least area, while the hard one is met
REQUIRED = ("VARIABLES", "CHOICES", "NUMERIC_CHOICES", "FIGURE_CHOICES", "SETTINGS", "allowed", "sizes_of",
            "values_of", "figures", "settings", "constraints", "window", "window_lines", "REPORT", "CELLS",
            "SIZE_CHOICES")

MODEL = size.load_model(DESIGN)


def context(targets=FEASIBLE, design=DESIGN, model=MODEL):
    fake = spec.Spec(Path(design), "ihp-sg13g2", Path("limits.toml"), CORNERS, {}, dict(targets))
    measured = {name: units.Units(name, corner.vdd, {"r_unit": R_UNIT[name]}) for name, corner in CORNERS.items()}
    values = {name: model.settings(fake, name, None, {}) for name in CORNERS}
    return size.Context(Path(design), fake, model, measured, values, model.constraints(fake))


def rule(name):
    return next(item for item in MODEL.constraints(spec.Spec(DESIGN, "", Path(), CORNERS, {}, FEASIBLE))
                if item.name == name)


def on_grid(value):
    return abs(value / size.GRID - round(value / size.GRID)) < 1e-6


def copy_design(tmp_path):
    design = tmp_path / "inv"
    shutil.copytree(DESIGN, design, ignore=shutil.ignore_patterns("__pycache__"))
    return design


def fake_result(margins):
    return size.Result({}, {}, {}, {}, margins, size.worst(margins))


@pytest.fixture(scope="module")
def feasible():
    found = context()
    return found, size.search(found, workers=1)


@pytest.fixture(scope="module")
def impossible():
    found = context(IMPOSSIBLE)
    return found, size.search(found, workers=1)


@pytest.fixture(scope="module")
def soft_short():
    found = context(SOFT_SHORT)
    return found, size.search(found, workers=1)


# WORST

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_smallest_margin_in_both_orders(reverse):
    margins = [(rule("fall"), "tt", 20e-12, 0.3), (rule("ratio"), "ss", 0.8, -0.2), (rule("area"), "tt", 0.4, 0.1)]
    if reverse:
        margins.reverse()
    assert size.worst(margins)[3] == -0.2 and size.worst(margins)[1] == "ss"


def test_worst_takes_the_first_of_equal_margins():
    margins = [(rule("fall"), "tt", 20e-12, 0.1), (rule("area"), "tt", 0.4, 0.1)]
    assert size.worst(margins)[0].name == "fall"
    assert size.worst(margins[::-1])[0].name == "area"


@pytest.mark.parametrize("values, expected", [
    ({"inv_n": 0.5, "inv_p": 2.0}, ("fall", "ss")),
    ({"inv_n": 2.0, "inv_p": 0.5}, ("ratio", "tt")),
])
def test_worst_of_evaluated_margins(values, expected):
    margins = size.Evaluator(context(), {"inv_length": 0.13}).margins(values)
    found = size.worst(margins)
    assert (found[0].name, found[1]) == expected
    assert all(found[3] <= item[3] for item in margins)


def test_margins_follow_the_figures():
    evaluator = size.Evaluator(context(), {"inv_length": 0.26})
    values = {"inv_n": 1.0, "inv_p": 1.5}
    figures = evaluator.figures(values)
    fall = 0.6931471805599453 * 3e3 * 2 / 1.0 * (5e-15 + 2e-15 * 2.5)
    assert figures["tt"]["fall"] == pytest.approx(fall, rel=1e-12)
    assert figures["ss"]["fall"] == pytest.approx(fall * 4 / 3, rel=1e-12)
    assert figures["tt"]["area"] == pytest.approx(0.65)
    margins = {(item[0].name, item[1]): item[3] for item in evaluator.margins(values)}
    assert set(margins) == {("fall", "tt"), ("fall", "ss"), ("area", "tt"), ("ratio", "tt"), ("ratio", "ss")}
    assert margins[("fall", "tt")] == pytest.approx((30e-12 - fall) / 30e-12)
    assert margins[("area", "tt")] == pytest.approx(-0.3)
    assert margins[("ratio", "ss")] == pytest.approx(0.5)


# SCORE

@pytest.mark.parametrize("reverse", [False, True])
def test_score_takes_the_worst_hard_shortfall_and_the_least_soft_margin(reverse):
    margins = [(rule("fall"), "tt", 0.0, -0.1), (rule("fall"), "ss", 0.0, -0.3),
               (rule("area"), "tt", 0.0, 0.2), (rule("ratio"), "tt", 0.0, 0.4)]
    if reverse:
        margins.reverse()
    assert size.score(margins) == (-0.3, 0.2)


@pytest.mark.parametrize("hard, expected", [(0.0, (0.0, 0.2)), (-0.0001, (-0.0001, 0.2)), (0.5, (0.0, 0.2))])
def test_score_of_a_hard_margin_at_and_past_its_bound(hard, expected):
    margins = [(rule("fall"), "tt", 0.0, hard), (rule("area"), "tt", 0.0, 0.2)]
    assert size.score(margins) == expected


# BINDING

@pytest.mark.parametrize("reverse", [False, True])
def test_binding_keeps_exactly_those_within_the_tolerance(reverse):
    margins = [(rule("ratio"), "tt", 0.0, 0.1051), (rule("ratio"), "ss", 0.0, 0.1),
               (rule("area"), "tt", 0.0, 0.1049), (rule("fall"), "tt", 0.0, 0.05), (rule("fall"), "ss", 0.0, 0.5)]
    if reverse:
        margins.reverse()
    kept = size.binding(fake_result(margins))
    assert [(item[0].name, item[1], item[3]) for item in kept] == [("ratio", "ss", 0.1), ("area", "tt", 0.1049)]


def test_binding_follows_a_soft_shortfall():
    margins = [(rule("ratio"), "tt", 0.0, -0.3), (rule("area"), "tt", 0.0, -0.296), (rule("ratio"), "ss", 0.0, -0.294),
               (rule("fall"), "tt", 0.0, 0.0)]
    assert [item[3] for item in size.binding(fake_result(margins))] == [-0.3, -0.296]


@pytest.mark.parametrize("reverse", [False, True])
def test_binding_lists_only_the_short_hard_constraints(reverse):
    margins = [(rule("fall"), "tt", 0.0, -0.1), (rule("ratio"), "tt", 0.0, -0.5), (rule("fall"), "ss", 0.0, -0.2),
               (rule("area"), "tt", 0.0, -0.15)]
    if reverse:
        margins.reverse()
    kept = size.binding(fake_result(margins))
    assert [(item[0].name, item[1]) for item in kept] == [("fall", "ss"), ("fall", "tt")]


# DESCRIBE

@pytest.mark.parametrize("name, corner, value, text", [
    ("fall", "ss", 20e-12, "fall at ss: 20 ps, needs at most 30 ps (33.3% to spare)"),
    ("fall", "ss", 33e-12, "fall at ss: 33 ps, needs at most 30 ps (10.0% short)"),
    ("fall", "tt", 30e-12, "fall at tt: 30 ps, needs at most 30 ps (0.0% to spare)"),
    ("fall", "tt", 30.003e-12, "fall at tt: 30 ps, needs at most 30 ps (0.0% short)"),
    ("ratio", "tt", 1.5, "ratio at tt: 1.5, needs at least 1 (50.0% to spare)"),
    ("ratio", "tt", 0.9, "ratio at tt: 0.9, needs at least 1 (10.0% short)"),
    ("area", "tt", 0.55, "area at tt: 0.55 um2, needs at most 0.5 um2 (10.0% short)"),
])
def test_describe(name, corner, value, text):
    constraint = rule(name)
    assert size.describe((constraint, corner, value, constraint.margin(value))) == text


# SEARCH

def test_feasible_spec_is_met_on_the_grid(feasible):
    found, result = feasible
    assert result.worst[3] >= 0
    assert all(item[3] >= 0 for item in result.margins)
    assert len(result.margins) == 5
    for name, value in result.values.items():
        low, high = MODEL.VARIABLES[name][3:]
        assert on_grid(value) and low <= value <= high
    for w, l in result.sizes["inv"].values():
        assert on_grid(w) and on_grid(l)
    assert result.sizes == MODEL.sizes_of(result.values, result.choices)
    assert result.choices["inv_length"] in MODEL.CHOICES["inv_length"]


def test_impossible_spec_ends_short(impossible):
    found, result = impossible
    assert result.worst[3] < 0 and result.score[0] < 0
    assert result.worst == size.worst(result.margins)
    assert all(on_grid(value) for value in result.values.values())


def test_soft_shortfall_keeps_the_hard_constraint(soft_short):
    found, result = soft_short
    assert result.score[0] == 0 and result.score[1] < 0
    assert all(item[3] >= 0 for item in result.margins if item[0].hard)
    assert [item[0].name for item in size.binding(result)] == ["area"]


def test_search_does_not_depend_on_the_workers(feasible):
    found, one = feasible
    two = size.search(found, workers=2)
    assert (two.choices, two.values, two.worst[3]) == (one.choices, one.values, one.worst[3])


def test_search_follows_the_seed():
    found = context()
    first = size.search(found, seed=5, starts=1, finalists=1, workers=1)
    again = size.search(found, seed=5, starts=1, finalists=1, workers=2)
    assert (first.choices, first.values) == (again.choices, again.values)


# COMMAND LINE

def command(monkeypatch, design, targets, *options):
    found = context(targets, design=design, model=size.load_model(design))
    monkeypatch.setattr(size, "prepare", lambda *args, **kwargs: found)
    return cli.main(["size", str(design), "--quiet", *options]), found


def listed(out, heading):
    return out.split(heading + "\n")[1].split("\n\n")[0].splitlines()


@pytest.mark.parametrize("option", [(), ("--check",)])
def test_hard_shortfall_writes_nothing(tmp_path, monkeypatch, capsys, impossible, option):
    design = copy_design(tmp_path)
    (design / "sizes.toml").write_text("# kept\n")
    code, found = command(monkeypatch, design, IMPOSSIBLE, *option)
    out = capsys.readouterr().out
    assert code == 1
    assert "is left as it is" in out
    lines = listed(out, "No sizes meet the rows that the search must meet. The binding constraints, at the best "
                        "sizes found:")
    _, result = impossible
    assert lines == [f"- {size.describe(item)}" for item in size.binding(result)]
    assert lines and all(line.startswith("- fall at ") and line.endswith("short)") for line in lines)
    assert (design / "sizes.toml").read_text() == "# kept\n"
    assert not (design / "xschem").exists()


def test_soft_shortfall_is_written_with_the_file(tmp_path, monkeypatch, capsys, soft_short):
    design = copy_design(tmp_path)
    code, found = command(monkeypatch, design, SOFT_SHORT)
    out = capsys.readouterr().out
    assert code == 0
    _, result = soft_short
    lines = listed(out, "The sizes meet the rows that the search must meet, and these constraints are short:")
    assert lines == [f"- {size.describe(item)}" for item in size.binding(result)]
    text = (design / "sizes.toml").read_text()
    assert "# constraints that bind are listed under [margin] with their shortfall." in text
    data = tomllib.loads(text)
    assert data["margin"]["worst"] == pytest.approx(result.worst[3], abs=1e-4) and data["margin"]["worst"] < 0
    assert data["margin"]["binding"] == [size.describe(item) for item in size.binding(result)]
    assert all(line.startswith("area at tt") and line.endswith("short)") for line in data["margin"]["binding"])
    assert set(data["inv"]) == {"MN1", "MP1"}
    assert (design / "xschem" / "inv.sch").is_file() and (design / "xschem" / "inv.sym").is_file()


def test_write_best_is_refused(tmp_path, monkeypatch, capsys):
    design = copy_design(tmp_path)
    with pytest.raises(SystemExit) as stop:
        command(monkeypatch, design, IMPOSSIBLE, "--write-best")
    assert stop.value.code == 2 and "unrecognized arguments: --write-best" in capsys.readouterr().err
    assert not (design / "sizes.toml").exists()


def test_check_follows_the_written_file(tmp_path, monkeypatch, capsys):
    design = copy_design(tmp_path)
    assert command(monkeypatch, design, FEASIBLE)[0] == 0
    path = design / "sizes.toml"
    written = path.read_text()
    assert "No sizes met" not in written and tomllib.loads(written)["margin"]["worst"] >= 0
    capsys.readouterr()

    assert command(monkeypatch, design, FEASIBLE, "--check")[0] == 0
    assert "are what the search gives" in capsys.readouterr().out

    edited, count = re.subn(r"(MN1 = \{ w = )([0-9.]+)", lambda m: f"{m[1]}{float(m[2]) + 0.005:.3f}", written)
    assert count == 1 and edited != written
    path.write_text(edited)
    assert command(monkeypatch, design, FEASIBLE, "--check")[0] == 1
    assert f"Out of date with the search: {path}" in capsys.readouterr().out
    assert path.read_text() == edited


def test_check_without_a_sizes_file_fails(tmp_path, monkeypatch, capsys):
    design = copy_design(tmp_path)
    assert command(monkeypatch, design, FEASIBLE, "--check")[0] == 1
    assert not (design / "sizes.toml").exists()


# A SEARCH THAT ENDS ON OTHER SIZES

@pytest.mark.parametrize("found, kept, gap", [((0.0, -0.5), (0.0, -0.503), 0.003), ((0.0, -0.503), (0.0, -0.5), 0.003),
                                              ((-0.01, -0.5), (0.0, -0.502), 0.01), ((0.0, -0.502), (-0.01, -0.5), 0.01)])
def test_score_gap_takes_the_larger_part_in_both_orders(found, kept, gap):
    assert size.score_gap(found, kept) == pytest.approx(gap)


def neighbour_file(tmp_path, monkeypatch, capsys, feasible):
    """A sizes file that is the evaluation of sizes one grid step from the search's, and the gap of its score."""
    design = copy_design(tmp_path)
    assert command(monkeypatch, design, FEASIBLE)[0] == 0
    path = design / "sizes.toml"
    searched = path.read_text()
    edited, count = re.subn(r"(MN1 = \{ w = )([0-9.]+)", lambda m: f"{m[1]}{float(m[2]) + 0.005:.3f}", searched)
    assert count == 1
    path.write_text(edited)
    code, found = command(monkeypatch, design, FEASIBLE, "--evaluate")
    assert code == 0 and path.read_text() != searched
    capsys.readouterr()
    held = size.evaluate(found, *size.read_sizes(found, path))
    gap = size.score_gap(feasible[1].score, held.score)
    assert gap > 0
    return design, path, gap


@pytest.mark.parametrize("factor, code", [(1.001, 0), (0.999, 1)])
def test_check_holds_a_neighbour_file_only_within_the_score_tolerance(tmp_path, monkeypatch, capsys, feasible,
                                                                      factor, code):
    design, path, gap = neighbour_file(tmp_path, monkeypatch, capsys, feasible)
    kept = path.read_text()
    monkeypatch.setattr(size, "SCORE_TOLERANCE", gap * factor)
    assert command(monkeypatch, design, FEASIBLE, "--check")[0] == code
    out = capsys.readouterr().out
    assert "is not the text that the search gives on this host" in out
    if code == 0:
        assert "within" in out and "to within the search's score tolerance" in out
    else:
        assert "more than" in out and f"Out of date with the search: {path}" in out
    assert path.read_text() == kept


def test_check_refuses_a_file_that_its_evaluation_does_not_give(tmp_path, monkeypatch, capsys, feasible):
    design, path, gap = neighbour_file(tmp_path, monkeypatch, capsys, feasible)
    text, count = re.subn(r"(?m)^worst = .*$", "worst = 0.9999", path.read_text())
    assert count == 1
    path.write_text(text)
    monkeypatch.setattr(size, "SCORE_TOLERANCE", 10.0)
    assert command(monkeypatch, design, FEASIBLE, "--check")[0] == 1
    out = capsys.readouterr().out
    assert "the file is not what an evaluation of its sizes gives" in out and "Out of date with the search" in out


def test_check_of_a_garbled_file_fails(tmp_path, monkeypatch, capsys):
    design = copy_design(tmp_path)
    (design / "sizes.toml").write_text("[inv\nMN1 = \n")
    assert command(monkeypatch, design, FEASIBLE, "--check")[0] == 1
    assert "cannot read" in capsys.readouterr().err
    assert (design / "sizes.toml").read_text() == "[inv\nMN1 = \n"


# SIZES FILE

def written(tmp_path, feasible, edit=None):
    found, result = feasible
    text = size.sizes_text(found, result)
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return found, result, path


def test_sizes_file_reads_back(tmp_path, feasible):
    found, result, path = written(tmp_path, feasible)
    sizes, choices = size.read_sizes(found, path)
    assert sizes == result.sizes and choices == result.choices


def test_read_sizes_of_a_missing_file_fails(tmp_path, feasible):
    with pytest.raises(SizeError, match="cannot read"):
        size.read_sizes(feasible[0], tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[choices]\ninv_length = 0.13\n", "", r"no \[choices\] table"),
    ("inv_length = 0.13\n", "", "gives no inv_length"),
    ("inv_length = 0.13\n", "inv_length = 0.13\ninv_width = 1\n", "unknown inv_width"),
    ("inv_length = 0.13\n", "inv_length = 0.2\n", r"inv_length = 0.2 is not one of \(0.13, 0.26\)"),
    ("MN1 = {", "MN1 {", "cannot read"),
    ("[inv]\n", "[cell]\n", r"no table \[inv\]"),
])
def test_bad_sizes_file_fails(tmp_path, feasible, old, new, message):
    found, _, path = written(tmp_path, feasible, (old, new))
    with pytest.raises(SizeError, match=message):
        size.read_sizes(found, path)


# MODEL FILE

def test_missing_model_fails(tmp_path):
    with pytest.raises(SizeError, match="model.py: no such model"):
        size.load_model(tmp_path)


@pytest.mark.parametrize("line", ["raise RuntimeError('no model here')\n", "def figures(:\n"])
def test_model_that_fails_to_import_fails(tmp_path, line):
    design = copy_design(tmp_path)
    path = design / "model.py"
    path.write_text(path.read_text() + line)
    with pytest.raises(SizeError, match=re.escape(str(path))):
        size.load_model(design)


@pytest.mark.parametrize("name", REQUIRED)
def test_model_without_a_required_name_fails(tmp_path, name):
    design = copy_design(tmp_path)
    path = design / "model.py"
    text, count = re.subn(rf"^(def |class )?{name}\b", rf"\g<1>{name}_unused", path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)
    with pytest.raises(SizeError, match=f"the model defines no {name}$"):
        size.load_model(design)


@pytest.mark.parametrize("bounds, message", [
    ({}, "exactly one of min and max"),
    ({"min": 1.0, "max": 2.0}, "exactly one of min and max"),
    ({"min": 0}, "other than zero"),
    ({"max": float("nan")}, "other than zero"),
    ({"min": True}, "other than zero"),
])
def test_constraint_without_a_usable_bound_is_refused(bounds, message):
    with pytest.raises(ValueError, match=message):
        size.Constraint("bad", "figure", **bounds)


@pytest.mark.parametrize("bounds, value, sign", [({"min": 2.0}, 1.99, -1), ({"min": 2.0}, 2.01, 1),
                                                 ({"max": 2.0}, 2.01, -1), ({"max": 2.0}, 1.99, 1)])
def test_margin_changes_sign_just_past_the_bound(bounds, value, sign):
    assert size.Constraint("edge", "figure", **bounds).margin(value) * sign > 0


def test_screen_rank_forgives_a_hair_of_hard_shortfall():
    near = ((-0.001, -0.10), 1, {}, {})
    met = ((0.0, -0.50), 2, {}, {})
    assert sorted([near, met], key=size.screen_rank) == [near, met]
    assert sorted([met, near], key=size.screen_rank) == [near, met]


def test_screen_rank_keeps_a_real_shortfall_behind():
    short = ((-size.SCREEN_TOLERANCE - 0.001, -0.10), 1, {}, {})
    met = ((0.0, -0.50), 2, {}, {})
    assert sorted([short, met], key=size.screen_rank) == [met, short]
    assert sorted([met, short], key=size.screen_rank) == [met, short]
    # two real shortfalls rank by how short they are, whatever their other margins
    shorter = ((-0.02, 0.5), 3, {}, {})
    assert sorted([shorter, short], key=size.screen_rank) == [short, shorter]
    assert sorted([short, shorter], key=size.screen_rank) == [short, shorter]


# FORMS AND EVALUATION

def test_a_form_of_the_model_is_loaded_by_name():
    form = size.load_model(DESIGN, "long")
    assert form.CHOICES == {"inv_length": (0.26,)} and form.SIZES == "sizes_long.toml"
    assert MODEL.CHOICES == {"inv_length": (0.13, 0.26)}


def test_a_form_the_model_lacks_fails_with_its_name():
    with pytest.raises(SizeError, match=r"has no form 'nokit' \(forms: long\)"):
        size.load_model(DESIGN, "nokit")


def form_command(monkeypatch, design, *options):
    model = size.load_model(design, "long")
    found = context(FEASIBLE, design=design, model=model)
    monkeypatch.setattr(size, "prepare", lambda *args, **kwargs: found)
    return cli.main(["size", str(design), "--quiet", "--form", "long", *options])


def test_a_form_writes_its_own_sizes_file_and_no_views(tmp_path, monkeypatch, capsys):
    design = copy_design(tmp_path)
    assert form_command(monkeypatch, design) == 0
    data = tomllib.loads((design / "sizes_long.toml").read_text())
    assert {l for _, l in (tuple(v.values()) for v in data["inv"].values())} == {0.26}
    assert not (design / "sizes.toml").exists() and not (design / "xschem").exists()
    capsys.readouterr()
    assert form_command(monkeypatch, design, "--check") == 0
    assert "sizes_long.toml is what the search gives" in capsys.readouterr().out


def test_evaluate_holds_the_file_to_its_own_sizes(tmp_path, monkeypatch, capsys):
    design = copy_design(tmp_path)
    assert command(monkeypatch, design, FEASIBLE)[0] == 0
    path = design / "sizes.toml"
    written = path.read_text()
    capsys.readouterr()
    assert command(monkeypatch, design, FEASIBLE, "--evaluate", "--check")[0] == 0
    assert "what an evaluation of its sizes gives" in capsys.readouterr().out

    # another size still evaluates, but its predictions are no longer the file's
    edited, count = re.subn(r"(MN1 = \{ w = )([0-9.]+)", lambda m: f"{m[1]}{float(m[2]) + 0.005:.3f}", written)
    assert count == 1
    path.write_text(edited)
    assert command(monkeypatch, design, FEASIBLE, "--evaluate", "--check")[0] == 1
    assert "Out of date with an evaluation of its sizes" in capsys.readouterr().out
    assert path.read_text() == edited


def test_evaluate_without_a_sizes_file_fails(tmp_path, monkeypatch, capsys):
    design = copy_design(tmp_path)
    assert command(monkeypatch, design, FEASIBLE, "--evaluate", "--check")[0] == 1
    assert "cannot read" in capsys.readouterr().err

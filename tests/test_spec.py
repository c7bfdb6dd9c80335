import shutil
from pathlib import Path

import pytest

from jacsize import spec
from jacsize.spec import Corner, SpecError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = (CASES / "spec_limits.toml").read_text()
TARGETS = (CASES / "spec_targets.toml").read_text()
KIT = 'kit = "ihp-sg13g2"\n'
CORNER = "[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\n"


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def limits(tmp_path, text=LIMITS):
    (tmp_path / "spec_limits.toml").write_text(text)
    return spec.read_limits("spec_limits.toml", root=tmp_path)


def design(tmp_path, targets=TARGETS, text=LIMITS):
    (tmp_path / "dco").mkdir()
    (tmp_path / "dco" / "spec.toml").write_text(targets)
    (tmp_path / "spec_limits.toml").write_text(text)
    return spec.load("dco", root=tmp_path)


# REAL DESIGN

def test_dco_specification_loads():
    dco = spec.load("designs/dco", root=ROOT)
    assert dco.kit == spec.KIT
    assert dco.limits == Path("signoff/dco.limits.toml")
    assert dco.corners == {
        "tt": Corner("tt", "tt", 1.2, 27.0),
        "ss": Corner("ss", "ss", 1.08, 125.0),
        "ff": Corner("ff", "ff", 1.32, -40.0),
    }
    assert dco.row("lsb").max == 20 and dco.row("lsb").min is None
    assert dco.row("power_10mhz").corners == ("tt",)
    assert dco.row("f_max").corners == ("tt", "ss", "ff")
    assert dco.row("cover_cts_mc").samples == 40
    assert dco.row("pushing").stretch
    assert dco.target("lsb_tt_target_ps") == 12.5


# GOOD INPUTS

def test_limits_are_read(tmp_path):
    kit, corners, rows = limits(tmp_path)
    assert kit == "ihp-sg13g2"
    assert list(corners) == ["tt", "ss", "ff"]
    assert corners["ss"] == Corner("ss", "ss", 1.08, 125.0)
    assert list(rows) == ["f_max", "lsb", "vth_band", "cover_mc", "power"]

    assert rows["f_max"].min == 300 and rows["f_max"].max is None and rows["f_max"].unit == "MHz"
    assert rows["vth_band"].min == 0.5 and rows["vth_band"].max == 0.9
    assert rows["cover_mc"].unit == "" and rows["cover_mc"].samples == 40 and not rows["cover_mc"].stretch
    assert rows["power"].corners == ("tt",) and rows["power"].stretch and rows["power"].samples == 0


def test_targets_are_read(tmp_path):
    dco = design(tmp_path)
    assert dco.design == Path("dco") and dco.limits == Path("spec_limits.toml")
    assert dco.target("cover_margin") == 1.1
    assert dco.target("power_frequency_mhz", "ss") == 10
    assert dco.target("lsb_ps", "ss") == 16
    assert dco.row("lsb").max == 20


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda dco: dco.target("lsb_tt"), r"dco/spec.toml: no target lsb_tt"),
        (lambda dco: dco.target("lsb_ps"), r"dco/spec.toml: target lsb_ps is given per corner, so it needs a corner"),
        (lambda dco: dco.target("lsb_ps", "hot"), r"dco/spec.toml: target lsb_ps has no value for corner hot"),
        (lambda dco: dco.row("jitter"), r"spec_limits.toml: no row jitter"),
    ],
)
def test_unknown_name_fails(tmp_path, call, message):
    dco = design(tmp_path)
    with pytest.raises(SpecError, match=message):
        call(dco)


# UNREADABLE FILES

def test_missing_files_fail(tmp_path):
    with pytest.raises(SpecError, match="cannot read none/spec.toml"):
        spec.load("none", root=tmp_path)
    with pytest.raises(SpecError, match="cannot read none.toml"):
        spec.read_limits("none.toml", root=tmp_path)
    with pytest.raises(SpecError, match="cannot read none.toml"):
        design(tmp_path, edited(TARGETS, '"spec_limits.toml"', '"none.toml"'))


def test_garbled_files_fail(tmp_path):
    with pytest.raises(SpecError, match="cannot read spec_garbled.toml"):
        spec.read_limits("spec_garbled.toml", root=CASES)
    with pytest.raises(SpecError, match="cannot read dco/spec.toml"):
        design(tmp_path, (CASES / "spec_garbled.toml").read_text())


def test_other_kit_fails(tmp_path):
    with pytest.raises(SpecError, match="spec_limits.toml: kit is 'nokit'"):
        limits(tmp_path, edited(LIMITS, KIT, 'kit = "nokit"\n'))
    with pytest.raises(SpecError, match="spec_limits.toml: kit is None"):
        limits(tmp_path, edited(LIMITS, KIT, ""))
    with pytest.raises(SpecError, match="dco/spec.toml: kit is 'nokit'"):
        design(tmp_path, edited(TARGETS, KIT, 'kit = "nokit"\n'))


# CORNERS

@pytest.mark.parametrize(
    "files, message",
    [
        ({"c.toml": KIT + 'include = "none.toml"\n' + CORNER}, "c.toml: include is not supported"),
        ({}, "cannot read c.toml"),
        ({"c.toml": "[[corner]\nname = 'tt'\n"}, "cannot read c.toml"),
        ({"c.toml": KIT + CORNER.replace("vdd = 1.2", "vdd = '1.2'")}, "c.toml: a \\[\\[corner\\]\\] needs .* numeric vdd"),
        ({"c.toml": KIT + CORNER + CORNER}, "c.toml: corner tt is listed twice"),
        ({"c.toml": KIT + "kind = 'analog'\n"}, "c.toml lists no"),
    ],
)
def test_bad_configuration_fails(tmp_path, files, message):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    with pytest.raises(SpecError, match=message):
        spec.read_limits("c.toml", root=tmp_path)


@pytest.mark.parametrize(
    "old, new",
    [
        ("vdd = 1.08", "vdd = nan"),
        ("vdd = 1.08", "vdd = true"),
        ("vdd = 1.08\n", ""),
        ("temp = 125", "temp = '125'"),
        ("temp = 125\n", ""),
        ('process = "ss"\n', ""),
        ('name = "ss"\n', ""),
    ],
)
def test_incomplete_corner_fails(tmp_path, old, new):
    with pytest.raises(SpecError, match="spec_limits.toml: a \\[\\[corner\\]\\] needs a name, a process"):
        limits(tmp_path, edited(LIMITS, old, new))


def test_corner_table_not_array_fails(tmp_path):
    with pytest.raises(SpecError, match="corner must be an array of tables"):
        limits(tmp_path, KIT + CORNER.replace("[[corner]]", "[corner]"))


# ROWS

@pytest.mark.parametrize(
    "old, new, message",
    [
        ('name = "lsb"\n', "", "\\[\\[spec\\]\\] number 2 has no name"),
        ('name = "lsb"', "name = 20", "\\[\\[spec\\]\\] number 2 has no name"),
        ('name = "lsb"', 'name = "f_max"', "row f_max is listed twice"),
        ('figure = "steps.lsb_ps"\n', "", "row lsb has no figure"),
        ("max = 20\n", "", "row lsb has neither min nor max"),
        ("max = 20", "max = nan", "row lsb: max = nan is not a finite number"),
        ("max = 20", "max = inf", "row lsb: max = inf is not a finite number"),
        ("max = 20", "max = '20'", "row lsb: max = '20' is not a finite number"),
        ("max = 20", "max = true", "row lsb: max = True is not a finite number"),
        ("min = 300", "min = -inf", "row f_max: min = -inf is not a finite number"),
        ("min = 0.5", "min = 0.9001", "row vth_band: min 0.9001 is above max 0.9"),
        ('corners = ["tt"]', 'corners = ["tt", "hot"]', "row power holds at hot, which the limits do not list"),
        ('corners = ["tt"]', "corners = []", "row power: corners = \\[\\] is not a list of corner names"),
        ('corners = ["tt"]', 'corners = "tt"', "row power: corners = 'tt' is not a list of corner names"),
        ('unit = "ps"', "unit = 1", "row lsb: unit = 1 is not a string"),
        ("samples = 40", "samples = -1", "row cover_mc: samples = -1 is not a count"),
        ("samples = 40", "samples = '40'", "row cover_mc: samples = '40' is not a count"),
        ("stretch = true", "stretch = 'yes'", "row power: stretch = 'yes' is neither true nor false"),
    ],
)
def test_bad_row_fails(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=f"spec_limits.toml: {message}"):
        limits(tmp_path, edited(LIMITS, old, new))


@pytest.mark.parametrize(
    "old, new, name, field, value",
    [
        ("min = 0.5", "min = 0.9", "vth_band", "min", 0.9),
        ("min = 0.5", "min = -0.5", "vth_band", "min", -0.5),
        ('corners = ["tt"]', 'corners = ["ss", "ff"]', "power", "corners", ("ss", "ff")),
        ("samples = 40", "samples = 0", "cover_mc", "samples", 0),
        ("stretch = true", "stretch = false", "power", "stretch", False),
    ],
)
def test_row_inside_a_check_passes(tmp_path, old, new, name, field, value):
    _, _, rows = limits(tmp_path, edited(LIMITS, old, new))
    assert getattr(rows[name], field) == value


# SPEC.TOML

@pytest.mark.parametrize(
    "old, new, message",
    [
        ("[targets]", "margin = 1.1\n[targets]", "dco/spec.toml: unknown key margin"),
        ('limits = "spec_limits.toml"\n', "", "dco/spec.toml: limits must name the limits file, got None"),
        ('limits = "spec_limits.toml"', "limits = 1", "dco/spec.toml: limits must name the limits file, got 1"),
        ("cover_margin = 1.1", "cover_margin = nan", "target cover_margin = nan is not a finite number"),
        ("cover_margin = 1.1", "cover_margin = '1.1'", "target cover_margin = '1.1' is not a finite number"),
        ("cover_margin = 1.1", "cover_margin = true", "target cover_margin = True is not a finite number"),
        ("cover_margin = 1.1", "cover_margin = [1.1]", "target cover_margin = \\[1.1\\] is not a finite number"),
        ("ff = 10", "ff = 10, hot = 9", "target lsb_ps names hot, which the limits do not list"),
        ("ss = 16, ", "", "target lsb_ps has no value for ss"),
        ("ss = 16", "ss = inf", "target lsb_ps at ss = inf is not a finite number"),
        ("ss = 16", "ss = false", "target lsb_ps at ss = False is not a finite number"),
    ],
)
def test_bad_target_fails(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        design(tmp_path, edited(TARGETS, old, new))


def test_targets_not_a_table_fail(tmp_path):
    with pytest.raises(SpecError, match="dco/spec.toml: targets must be a table"):
        design(tmp_path, KIT + 'limits = "spec_limits.toml"\ntargets = 1\n')


def test_target_inside_a_check_passes(tmp_path):
    text = edited(edited(TARGETS, "cover_margin = 1.1", "cover_margin = 0"), "ss = 16", "ss = -1e-3")
    dco = design(tmp_path, text)
    assert dco.target("cover_margin") == 0.0
    assert dco.target("lsb_ps", "ss") == -1e-3


def test_spec_without_targets_loads(tmp_path):
    assert design(tmp_path, KIT + 'limits = "spec_limits.toml"\n').targets == {}

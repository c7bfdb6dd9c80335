import re
from pathlib import Path

import pytest

from jacsize import figures
from jacsize.figures import FigureError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32}


def replay(name):
    return ("cat", str(CASES / name))


def good(corner="tt"):
    return (CASES / f"figures_good_{corner}.txt").read_text()


def with_value(text, name, value):
    return re.sub(rf"\b{name}=[^,\s]+", f"{name}={value}", text)


def parsed(text, corner="tt"):
    values, _ = figures.parse(text, corner)
    figures.check(values, corner, VDD[corner])
    return values


# GOOD RUN

def test_good_run_writes_the_table(tmp_path):
    corners = figures.supplies("designs/dco", root=ROOT)
    assert corners == VDD

    runs = figures.collect(corners, command=("cat", str(CASES / "figures_good_{corner}.txt")))
    assert runs[0].figures["dcv_step_ps"] == 9.5074
    assert runs[1].netlists == "Extracted netlists"

    report = tmp_path / "cells.md"
    report.write_text(f"# Notes\n\nAbove.\n\n{figures.BEGIN}\nold\n{figures.END}\n\nBelow.\n")
    figures.write_report(runs, report)
    text = report.read_text()
    assert "old" not in text and text.startswith("# Notes") and text.endswith("Below.\n")
    assert "| stdc_fall_ps | ps | 191.29 | 321.87 | 128.25 | 128.25 | 321.87 |" in text
    assert "| stdc_vth_up_v | V | 0.763 | 0.688 | 0.834 | 0.688 | 0.834 |" in text


def test_missing_report_is_created(tmp_path):
    runs = figures.collect({"tt": 1.2}, command=replay("figures_good_tt.txt"))
    report = tmp_path / "runs" / "cells.md"
    figures.write_report(runs, report)
    assert "| dcv_step_ps | ps | 9.51 | 9.51 | 9.51 |" in report.read_text()


def test_report_without_markers_fails(tmp_path):
    runs = figures.collect({"tt": 1.2}, command=replay("figures_good_tt.txt"))
    report = tmp_path / "cells.md"
    report.write_text("# Notes\n")
    with pytest.raises(FigureError, match="needs exactly one"):
        figures.write_report(runs, report)


# LEAST AND GREATEST

@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_spread_in_both_orders(order):
    runs = [figures.CornerRun(corner, 1.2, [], "", {"hdc_step_ps": value}) for corner, value in zip(VDD, order)]
    assert figures.spread(runs, "hdc_step_ps") == (1.0, 2.0)


# BROKEN OUTPUT

@pytest.mark.parametrize(
    "case, message",
    [
        ("figures_missing.txt", "missing figures: dcv_step_ps"),
        ("figures_garbled.txt", "cannot read 'hdc_f0_ps 61.532'"),
        ("figures_none.txt", "hdc_step_ps = 'none' is not a number"),
        ("figures_nan.txt", "stdc_vth_up_v = nan is not finite"),
        ("figures_failed_measure.txt", "cannot read 'the measure d1r"),
    ],
)
def test_broken_output_fails(case, message):
    with pytest.raises(FigureError, match=message):
        figures.run_corner("tt", 1.2, command=replay(case))


@pytest.mark.parametrize(
    "text, message",
    [
        (good() + "Traceback (most recent call last):\n", "unexpected output"),
        (good() + good().splitlines()[0] + "\n", "second figure line"),
        (good().replace("hdc_f0_ps=", "hdc_f9_ps="), "hdc_f9_ps, which is not a known figure"),
        (good().replace("hdc_f1_ps=76.441", "hdc_f0_ps=76.441"), "hdc_f0_ps is printed twice"),
        (good().splitlines()[1], "no line starting with 'cells tt:'"),
        (good().splitlines()[0], "did not say which netlists"),
        (good("ss"), "unexpected output: 'cells ss:"),
    ],
)
def test_unexpected_text_fails(text, message):
    with pytest.raises(FigureError, match=message):
        figures.parse(text, "tt")


def test_failing_command_fails():
    command = ("sh", "-c", f"cat {CASES / 'figures_failed_measure.txt'}; exit 1")
    with pytest.raises(FigureError, match="exited with 1:\ncells tt: the measure d1r found nothing"):
        figures.run_corner("tt", 1.2, command=command)


def test_missing_command_fails():
    with pytest.raises(FigureError, match="did not run"):
        figures.run_corner("tt", 1.2, command=("/nonexistent/signoff", "sim"))


# LIMITS

@pytest.mark.parametrize(
    "name, value",
    [
        ("stdc_rise_ps", 0),
        ("stdc_fall_ps", -0.1),
        ("hdc_f0_ps", 0),
        ("dcv_step_rise_ps", -0.001),
        ("stdc_fall_ps", 1000.1),
        ("hdc_step_ps", 1000),
        ("stdc_vth_down_v", 0),
        ("stdc_vth_up_v", 1.2001),
        ("stdc_vth_down_v", 0.76324),
        ("hdc_f1_ps", 61.532),
        ("dcv_step_ps", 9.519),
        ("dcv_step_ps", 9.496),
        ("stdc_vtn_v", 0),
        ("stdc_vtp_v", 1.2001),
    ],
)
def test_value_past_a_limit_fails(name, value):
    with pytest.raises(FigureError, match=f"{name} = "):
        parsed(with_value(good(), name, value))


@pytest.mark.parametrize(
    "name, value",
    [
        ("stdc_rise_ps", 0.01),
        ("stdc_fall_ps", 999.9),
        ("stdc_vth_up_v", 1.199),
        ("stdc_vth_down_v", 0.76323),
        ("hdc_f1_ps", 61.533),
        ("dcv_step_ps", 9.517),
        ("dcv_step_ps", 9.498),
        ("stdc_vtn_v", 0.001),
        ("stdc_vtp_v", 1.199),
    ],
)
def test_value_inside_a_limit_passes(name, value):
    assert parsed(with_value(good(), name, value))[name] == value


def test_threshold_limit_follows_the_corner_supply():
    text = with_value(good(), "stdc_vth_up_v", 1.25).replace("cells tt:", "cells ff:")
    assert parsed(text, "ff")["stdc_vth_up_v"] == 1.25
    with pytest.raises(FigureError, match="outside"):
        parsed(with_value(good(), "stdc_vth_up_v", 1.25))


# CORNERS

def test_unreadable_design_fails(tmp_path, capsys):
    assert figures.main(["--design", str(tmp_path / "none"), "--report", str(tmp_path / "cells.md")]) == 1
    assert "figures: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "cells.md").exists()

import dataclasses
import json
import re
from pathlib import Path

import pytest

from jacsize import cli, timing
from jacsize.timing import Check, Found, Row, TimingError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CONFIG = CASES / "timing_block.toml"
NETLIST = CASES / "timing_block.v"
RECORDED = CASES / "timing_block_tt.txt"
DESIGN_CONFIG = ROOT / "designs" / "dco" / timing.CONFIG


def config_from(tmp_path, text=None):
    path = tmp_path / "timing.toml"
    path.write_text(CONFIG.read_text() if text is None else text)
    return timing.load(path)


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def recorded_reports(text=None):
    return timing.parse(RECORDED.read_text() if text is None else text, "tt")


def rows(config=None, text=None):
    return timing.judge(config or timing.load(CONFIG), "tt", recorded_reports(text))


def row(rows_, name):
    return next(one for one in rows_ if one.check.name == name)


# CONFIGURATION

def test_design_budgets_load_with_their_derived_figures():
    config = timing.load(DESIGN_CONFIG)
    assert list(config.corners) == ["tt", "ss", "ff"]
    figures = config.figures
    assert figures["tt"]["one_pass"] == pytest.approx(482.2)
    assert figures["ss"]["one_pass"] == pytest.approx(774.25)
    assert figures["ss"]["bypass_pass"] == pytest.approx(154.4 + 294.2 + 163.9)
    assert figures["tt"]["inner_return"] == pytest.approx(482.2 - 97.5 - 186.2 - 97.3)
    assert figures["ff"]["shortest_half"] == pytest.approx(64.1 + 121.6 + 56.8 + 543.8)
    assert figures["ss"]["first_after_lead"] == pytest.approx(960.8 + 154.4 + 294.2)
    assert {check.kind for check in config.checks} == set(timing.KINDS)


@pytest.mark.parametrize("old, new, message", [
    ("demux = { tt = 108.0, ss = 177.1, ff = 65.8 }", "demux = { tt = 108.0, ss = 177.1 }", "exactly the corners"),
    ("demux = { tt = 108.0,", 'demux = { tt = "fast",', "finite number"),
    ('one_pass = "round_trip / 2"', 'one_pass = "round_trip / 2 + hand_over"', "names hand_over"),
    ('one_pass = "round_trip / 2"', 'one_pass = "round_trip ** 2"', "may only join"),
    ('one_pass = "round_trip / 2"', 'one_pass = "round_trip / (demux - demux)"', "divides by zero"),
    ('one_pass = "round_trip / 2"', 'one_pass = "round_trip /"', "cannot read"),
    ('one_pass = "round_trip / 2"', 'lambda = "round_trip / 2"', "cannot name a figure"),
    ('from_port = "ENTRY"\nto = ["SEL"]', 'from_port = "ENTRY"\nfrom_clock = "entry"\nto = ["SEL"]', "exactly one of"),
    ('from_clock = "rt"', 'from_clock = "ring"', "which [clocks] lacks"),
    ('through = ["u_flop/Q"]', 'through = ["q"]', "is not a pin"),
    ('through = ["u_flop/Q"]', 'then = ["u_flop/Q"]', "needs a through to follow"),
    ('through = ["u_flop/Q"]', 'through = ["u_flop/Q"]\nthen = ["q"]', "then: q is not a pin"),
    ('to = ["SEL"]', 'to = ["SEL OUT"]', "not a plain netlist name"),
    ('paths = ["exit"]', 'paths = ["exits"]', "no path named exits"),
    ('kind = "min"', 'kind = "hold"', "kind must be one of"),
    ('limit = "demux"', 'limit = "demux - hold"', "names hold"),
    ('clock_pins = ["u_flop/CLK"]', 'clock_pins = []', "needs recovery.clock_pins"),
    ("SEL = 11.5", "SEL = -1.0", "load is negative"),
    ("fall = { tt = 100.0,", "fall = { tt = 0.0,", "must be positive"),
    ('top = "timing_block"', 'top = "timing_block"\nflow = "fast"', "unknown keys flow"),
    ('name = "exit after the demux"', 'name = "exit within a pass"', "share a name"),
    ("[clocks]", "[clock]", "needs clocks"),
])
def test_bad_configuration_is_refused(tmp_path, old, new, message):
    with pytest.raises(TimingError, match=message.replace("[", r"\[").replace("]", r"\]")):
        config_from(tmp_path, edited(CONFIG.read_text(), old, new))


def test_garbled_configuration_is_refused(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        config_from(tmp_path, CONFIG.read_text().replace("]", "", 1))


def test_missing_configuration_is_refused(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        timing.load(tmp_path / "none.toml")


def test_limits_evaluate_in_order():
    values = {"a": 10.0, "b": 4.0}
    assert timing.evaluate("a - b / 2", values, "x") == 8.0
    assert timing.evaluate("-a + 3 * b", values, "x") == 2.0
    with pytest.raises(TimingError, match="may only join"):
        timing.evaluate("max(a, b)", values, "x")


# SCRIPT

def test_script_passes_then_after_through(tmp_path):
    text = edited(CONFIG.read_text(), 'through = ["u_flop/Q"]', 'through = ["u_flop/Q"]\nthen = ["u_select/A"]')
    script = timing.script(config_from(tmp_path, text), "tt", NETLIST, "kit.lib")
    assert "-through [need pins {u_flop/Q}] -through [need pins {u_select/A}] -to $to" in script


def test_script_runs_one_query_alone():
    config = timing.load(CONFIG)
    text = timing.script(config, "tt", NETLIST, "kit.lib", only=("entry", "max"))
    assert text.count("@@ query") == 1 and "query entry max" in text and "# RECOVERY" not in text
    alone = timing.script(config, "tt", NETLIST, "kit.lib", only=("release", "recovery"))
    assert alone.count("@@ query") == 1 and "# RECOVERY" in alone
    # a launch clock keeps the name that [clocks] gives its port
    assert "create_clock -name entry -period 0.01" in alone.split("# RECOVERY")[1]
    with pytest.raises(TimingError, match="no query entry \\(min\\)"):
        timing.script(config, "tt", NETLIST, "kit.lib", only=("entry", "min"))


def test_script_checks_every_object_and_sets_the_corner():
    config = timing.load(CONFIG)
    text = timing.script(config, "ss", NETLIST, "kit.lib")
    assert "set_input_transition -rise 0.286 [need ports {RT}]" in text
    assert "set_input_transition -fall 0.167 [need ports {RT}]" in text
    assert "set_load 0.0115 [need ports {SEL}]" in text
    assert "-through [need pins {u_flop/Q}]" in text
    assert "-from [drivers {q}]" in text
    assert "read_spef" not in text
    # the recovery set-up follows every other query and has the flop's clock pin as its own clock
    recovery = text.index("# RECOVERY")
    assert text.index("query release recovery") > recovery > text.index("query entry max")
    assert "create_clock -name capture -period 0.01 [need pins {u_flop/CLK}]" in text
    assert text.rstrip().endswith('puts "@@ end"')


# PARSING

def test_recorded_run_gives_every_check():
    found = rows()
    assert [one.check.name for one in found] == [check.name for check in timing.load(CONFIG).checks]
    exit_ = row(found, "exit within a pass")
    assert exit_.worst.endpoint == "SEL" and exit_.worst.delay == pytest.approx(460.4, abs=0.05)
    assert exit_.met and exit_.slack == pytest.approx(475.0 - exit_.worst.delay)
    late = row(found, "late count within a pass")
    assert not late.met and late.slack < 0
    release = row(found, "release before the first count")
    assert release.worst.recovery == pytest.approx(125.4, abs=0.05)
    assert release.worst.delay == pytest.approx(213.1 + 125.4, abs=0.1)


def test_cut_run_is_refused():
    with pytest.raises(TimingError, match="stopped before its end"):
        recorded_reports(edited(RECORDED.read_text(), "@@ end\n", ""))


@pytest.mark.parametrize("old, new, message", [
    ("@@ targets SEL\n", "", "is not understood"),
    ('"checks": [\n{', '"checks": [\n{{', "is not JSON"),
    ("@@ query exit min", "@@ query exit max", "reported twice"),
    ("@@ query exit min", "@@ query exit min now", "is not understood"),
    ("@@ query exit min", "@@ query exit hold", "is not understood"),
    ("@@ end", "@@ end\nWarning: late", "follows the end"),
    ('{"checks": [', '{"paths": [', "holds no list of checks"),
])
def test_garbled_run_is_refused(old, new, message):
    with pytest.raises(TimingError, match=message):
        recorded_reports(edited(RECORDED.read_text(), old, new))


def test_stray_line_is_refused():
    with pytest.raises(TimingError, match="line 1 is not understood"):
        recorded_reports("Error: no design\n" + RECORDED.read_text())


def test_empty_report_is_refused():
    text = RECORDED.read_text()
    start = text.index("@@ query entry max")
    stop = text.index("@@ query release recovery")
    empty = text[:start] + '@@ query entry max\n@@ targets SEL\n{"checks": [\n]\n}\n' + text[stop:]
    with pytest.raises(TimingError, match="found no path for entry"):
        rows(text=empty)


def test_missing_query_is_refused():
    text = RECORDED.read_text()
    start = text.index("@@ query entry max")
    stop = text.index("@@ query release recovery")
    with pytest.raises(TimingError, match="reported nothing for entry"):
        rows(text=text[:start] + text[stop:])


def test_endpoint_without_a_path_is_refused():
    text = edited(RECORDED.read_text(), "@@ targets u_flop/RESET_B", "@@ targets u_flop/RESET_B u_other/RESET_B")
    with pytest.raises(TimingError, match="reaches no path to u_other/RESET_B"):
        rows(text=text)


def test_endpoint_not_asked_for_is_refused():
    text = edited(RECORDED.read_text(), "@@ query entry max\n@@ targets SEL", "@@ query entry max\n@@ targets OUT")
    with pytest.raises(TimingError, match="reaches SEL, which it did not ask for"):
        rows(text=text)


def test_path_off_its_via_pin_is_refused(tmp_path):
    text = edited(CONFIG.read_text(), 'via = ["u_count_gate/Y"]', 'via = ["u_select/Y", "u_run/X"]')
    config = config_from(tmp_path, text)
    with pytest.raises(TimingError, match="exit to SEL does not pass u_run/X"):
        rows(config)


def test_path_from_another_origin_is_refused(tmp_path):
    text = edited(CONFIG.read_text(), 'origin = "ENTRY"\nfrom_drivers', 'origin = "RT"\nfrom_drivers')
    with pytest.raises(TimingError, match="late_count to SEL starts at ENTRY, not at RT"):
        rows(config_from(tmp_path, text))


def test_recovery_without_its_margin_is_refused():
    text = RECORDED.read_text()
    start = text.index("@@ query release recovery")
    cut = text[start:].replace('  "margin":', '  "spare":', 1)
    with pytest.raises(TimingError, match="release is garbled"):
        rows(text=text[:start] + cut)


def test_recovery_check_of_another_group_is_left_out():
    reports = recorded_reports()
    targets, entries = reports[("release", "recovery")]
    partner = json.loads(json.dumps(entries[0]))
    partner["path_group"] = "entry"
    partner["margin"] = entries[0]["margin"] * 4
    for order in ([entries[0], partner], [partner, entries[0]]):
        reports[("release", "recovery")] = (targets, order)
        found = row(timing.judge(timing.load(CONFIG), "tt", reports), "release before the first count")
        assert found.worst.recovery == pytest.approx(float(entries[0]["margin"]) / timing.PS)
    reports[("release", "recovery")] = (targets, [partner])
    with pytest.raises(TimingError, match="found no path for release"):
        timing.judge(timing.load(CONFIG), "tt", reports)


def test_endpoint_named_twice_on_one_path_is_taken_once():
    reports = recorded_reports()
    targets, entries = reports[("entry", "max")]
    twice = json.loads(json.dumps(entries[0]))
    reports[("entry", "max")] = (targets, [entries[0], twice])
    assert row(timing.judge(timing.load(CONFIG), "tt", reports), "entry within a pass").worst.endpoint == "SEL"
    twice["source_path"][-1]["arrival"] += 1e-12
    reports[("entry", "max")] = (targets, [entries[0], twice])
    with pytest.raises(TimingError, match="reaches SEL twice"):
        timing.judge(timing.load(CONFIG), "tt", reports)


def test_recovery_path_that_is_not_a_check_is_refused():
    text = RECORDED.read_text()
    start = text.index("@@ query release recovery")
    cut = text[start:].replace('"type": "check"', '"type": "unconstrained"', 1)
    with pytest.raises(TimingError, match="is not a recovery check"):
        rows(text=text[:start] + cut)


def test_garbled_arrival_is_refused():
    text = edited(RECORDED.read_text(), '"arrival": 2.538e-10', '"arrival": "late"')
    with pytest.raises(TimingError, match="exit is garbled"):
        rows(text=text)


def test_path_ending_elsewhere_is_refused():
    text = RECORDED.read_text()
    start = text.index("@@ query entry max")
    cut = text[start:].replace('"endpoint": "SEL"', '"endpoint": "OUT"', 1)
    with pytest.raises(TimingError, match="not at its endpoint OUT"):
        rows(text=text[:start] + cut)


# LIMITS

def recorded_delay(name):
    return row(rows(), name).worst.delay


@pytest.mark.parametrize("name, kind", [("exit within a pass", "max"), ("exit after the demux", "min"),
                                        ("release before the first count", "recovery")])
@pytest.mark.parametrize("offset", [-0.1, 0.0, 0.1])
def test_limits_just_inside_and_just_past(name, kind, offset):
    delay = recorded_delay(name)
    config = timing.load(CONFIG)
    config.checks = [dataclasses.replace(check, limit=repr(delay + offset)) if check.name == name else check
                     for check in config.checks]
    found = row(rows(config), name)
    assert found.check.kind == kind
    inside = offset >= 0 if kind != "min" else offset <= 0
    assert found.met == inside
    assert found.slack == pytest.approx(-offset if kind == "min" else offset)


@pytest.mark.parametrize("kind, expected", [("max", "b"), ("recovery", "b"), ("min", "a")])
def test_worst_path_in_both_orders(kind, expected):
    paths = [Found("a", "SEL", 100.0), Found("b", "SEL", 100.5)]
    assert timing.worst(paths, kind).path == expected
    assert timing.worst(paths[::-1], kind).path == expected


def test_worst_of_nothing_is_refused():
    with pytest.raises(TimingError, match="no path"):
        timing.worst([], "max")


def test_worst_endpoint_of_a_query_is_taken():
    config = timing.load(CONFIG)
    reports = recorded_reports()
    targets, entries = reports[("exit", "max")]
    late = json.loads(json.dumps(entries[0]))
    late["endpoint"] = "OUT"
    late["source_path"][-1]["pin"] = "OUT"
    late["source_path"][-1]["arrival"] += 1e-12
    for order in ([entries[0], late], [late, entries[0]]):
        reports[("exit", "max")] = (["SEL", "OUT"], order)
        found = row(timing.judge(config, "tt", reports), "exit within a pass")
        assert found.worst.endpoint == "OUT"


def test_outcome_fails_on_one_miss_or_no_rows():
    check = Check("exit", "max", ["exit"], "one_pass")
    good = Row(check, "tt", 475.0, Found("exit", "SEL", 474.9))
    bad = Row(check, "ss", 475.0, Found("exit", "SEL", 475.1))
    assert timing.Outcome([good], "", None).passed
    assert not timing.Outcome([good, bad], "", None).passed
    assert not timing.Outcome([], "", None).passed


def test_table_marks_misses_and_names_the_command():
    text = timing.table(timing.load(CONFIG), rows(), {"tt": "kit.lib"}, None, "jacsize timing x --netlist y")
    assert "| late count within a pass | tt | late_count to SEL |" in text
    assert text.count("| NO |") == 1
    assert "Parasitics: none. The study ran without parasitics" in text
    assert "Result: 1 of 5 checks missed." in text
    assert text.rstrip().endswith("    jacsize timing x --netlist y")


# REPORT

def test_report_is_created_with_a_heading_and_rewritten(tmp_path):
    path = tmp_path / "runs" / "control.md"
    timing.write_block(path, "first")
    assert path.read_text().startswith(timing.HEADING)
    path.write_text(path.read_text() + "\nA paragraph outside the block.\n")
    timing.write_block(path, "second")
    text = path.read_text()
    assert "second" in text and "first" not in text and text.endswith("A paragraph outside the block.\n")


def test_report_with_a_broken_block_is_refused(tmp_path):
    path = tmp_path / "control.md"
    path.write_text(f"# Control unit\n\n{timing.END}\n{timing.BEGIN}\n")
    with pytest.raises(TimingError, match="needs exactly one"):
        timing.write_block(path, "table")


# RUN

def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimingError, match="sta is not on PATH"):
        timing.run_sta("puts hello\n", tmp_path, "none")


def test_missing_netlist_fails(tmp_path):
    design = tmp_path / "design"
    (design / "control").mkdir(parents=True)
    (design / timing.CONFIG).write_text(CONFIG.read_text())
    with pytest.raises(TimingError, match="no netlist"):
        timing.run(design, tmp_path / "none.v", work=tmp_path)
    with pytest.raises(TimingError, match="no SPEF"):
        timing.run(design, NETLIST, spef=tmp_path / "none.spef", work=tmp_path)
    with pytest.raises(TimingError, match="no corner hot"):
        timing.run(design, NETLIST, corners=["hot"], work=tmp_path, without_parasitics=True)


def test_missing_spef_beside_the_netlist_fails(tmp_path):
    design = tmp_path / "design"
    (design / "control").mkdir(parents=True)
    (design / timing.CONFIG).write_text(CONFIG.read_text())
    beside = str(NETLIST.with_suffix(".spef")).replace("[", r"\[")
    with pytest.raises(TimingError, match=f"no SPEF {beside}; .* --no-spef"):
        timing.run(design, NETLIST, corners=["tt"], work=tmp_path)
    with pytest.raises(TimingError, match="no SPEF"):
        timing.write_sdf(design, NETLIST, tmp_path / "sdf", corners=["tt"], work=tmp_path)
    assert not (tmp_path / "sdf").exists()


def test_parasitics_come_from_beside_the_netlist_or_are_left_out_on_request(tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text("")
    with pytest.raises(TimingError, match="no SPEF"):
        timing.parasitics_for(netlist, None)
    (tmp_path / "block.spef").write_text("")
    assert timing.parasitics_for(netlist, None) == tmp_path / "block.spef"
    assert timing.parasitics_for(netlist, None, without=True) is None
    with pytest.raises(TimingError, match="is given for a run without parasitics"):
        timing.parasitics_for(netlist, tmp_path / "block.spef", without=True)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(TimingError, match="no Liberty file"):
        timing.liberty_path(timing.load(CONFIG), "tt", pdk_root=tmp_path)


def test_failing_script_fails(tmp_path):
    with pytest.raises(TimingError, match="stopped with code"):
        timing.run_sta("error broken\n", tmp_path, "broken")


def test_unknown_pin_stops_the_run(tmp_path):
    config = timing.load(CONFIG)
    config.paths["exit"].through = ["u_flop/QQ"]
    text = timing.script(config, "tt", NETLIST, timing.liberty_path(config, "tt"))
    with pytest.raises(TimingError, match="no pins matches u_flop/QQ"):
        timing.run_sta(text, tmp_path, "unknown")


def test_block_run_repeats_the_recorded_one(tmp_path):
    design = tmp_path / "design"
    (design / "control").mkdir(parents=True)
    (design / timing.CONFIG).write_text(CONFIG.read_text())
    report = tmp_path / "control.md"
    outcome = timing.run(design, NETLIST, corners=["tt"], report=report, command="jacsize timing", work=tmp_path,
                         without_parasitics=True)
    assert not outcome.passed and outcome.parasitics is None
    assert "without parasitics" in outcome.text
    live = {one.check.name: round(one.worst.delay, 1) for one in outcome.rows}
    assert live == {one.check.name: round(one.worst.delay, 1) for one in rows()}
    assert outcome.text in report.read_text()


def test_sdf_holds_typical_delays_and_reset_arcs(tmp_path):
    design = tmp_path / "design"
    (design / "control").mkdir(parents=True)
    (design / timing.CONFIG).write_text(CONFIG.read_text())
    written, spef, dropped = timing.write_sdf(design, NETLIST, tmp_path / "sdf", corners=["ff"], work=tmp_path,
                                              without_parasitics=True)
    assert spef is None and [path.name for path in written] == ["timing_block_ff.sdf"]
    assert dropped == {written[0]: 1}
    text = written[0].read_text()
    assert '(VOLTAGE 1.320:1.320:1.320)' in text and 'INTERCONNECT' not in text
    reset = next(line for line in text.splitlines() if "IOPATH RESET_B Q " in line)
    assert "(0.0000:0.0000:0.0000)" not in reset


def test_sdf_needs_a_file_written(tmp_path):
    (tmp_path / "empty.sdf").write_text("")
    with pytest.raises(TimingError, match="wrote no SDF"):
        timing.sdf_written(tmp_path / "empty.sdf")


def test_pdk_root_is_needed(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TimingError, match="PDK_ROOT is not set"):
        timing.liberty_path(timing.load(CONFIG), "tt")


# COMMAND

def test_command_prints_the_table_and_fails_on_a_miss(tmp_path, capsys):
    design = tmp_path / "design"
    (design / "control").mkdir(parents=True)
    (design / timing.CONFIG).write_text(CONFIG.read_text())
    report = tmp_path / "control.md"
    argv = ["timing", str(design), "--netlist", str(NETLIST), "--corner", "tt", "--work", str(tmp_path),
            "--report", str(report), "--no-spef"]
    assert cli.main(argv) == 1
    printed = capsys.readouterr().out
    assert "| late count within a pass | tt |" in printed and "Result: 1 of 5 checks missed." in printed
    assert f"    jacsize timing {design} --netlist {NETLIST}" in report.read_text()
    assert "--no-spef" in report.read_text()


def test_commands_without_a_spef_fail_unless_told(tmp_path, capsys):
    design = tmp_path / "design"
    (design / "control").mkdir(parents=True)
    (design / timing.CONFIG).write_text(CONFIG.read_text())
    common = [str(design), "--netlist", str(NETLIST), "--corner", "ff", "--work", str(tmp_path)]
    assert cli.main(["timing", *common]) == 1
    assert "no SPEF" in capsys.readouterr().err
    assert cli.main(["sdf", *common, "--out", str(tmp_path / "sdf")]) == 1
    assert "no SPEF" in capsys.readouterr().err
    assert cli.main(["sdf", *common, "--out", str(tmp_path / "sdf"), "--no-spef"]) == 0
    printed = capsys.readouterr().out
    assert "leaving out 1 wires into pins that only have timing checks" in printed
    assert "without parasitics (--no-spef)" in printed


def test_command_reports_an_error(tmp_path, capsys):
    assert cli.main(["timing", str(tmp_path), "--netlist", str(NETLIST)]) == 1
    assert "jacsize timing: cannot read" in capsys.readouterr().err


# WIRES FOLDED FOR ICARUS

FOLD_CASE = Path(__file__).parent / "cases" / "fold_wires.sdf"
CHECKS_CASE = Path(__file__).parent / "cases" / "fold_checks.sdf"


def folded(text):
    text, dropped = timing.fold_interconnect(text)
    assert dropped == 0
    return text


def iopaths(text, instance):
    block = text.split(f"(INSTANCE {instance})")[1].split("(CELL")[0]
    return [line.strip() for line in block.splitlines() if "IOPATH" in line]


def test_fold_moves_each_wire_into_its_cell():
    text = folded(FOLD_CASE.read_text())
    assert "INTERCONNECT" not in text
    assert '(CELLTYPE "block")' not in text
    gate = iopaths(text, "u_gate")
    # the larger of the wire's rise and fall, triplet by triplet, on both output edges, from pin A only
    assert gate[0] == "(IOPATH A Y (0.1200:0.1210:0.1220) (0.2200:0.2210:0.2220)))"
    assert gate[1] == "(IOPATH B Y (0.1000:0.1000:0.1000) (0.2000:0.2000:0.2000))"
    flop = iopaths(text, "u_flop")
    # a one-triplet wire into CLK, and the wire to an output port on the driver's IOPATH into Q
    assert flop[0] == "(IOPATH CLK Q (0.3050:0.3070:0.3090) (0.3050:0.3070:0.3090))"
    assert flop[1] == "(IOPATH RESET_B Q () (0.4040:0.4050:0.4060))"
    assert "(VOLTAGE 1.200:1.200:1.200)" in text and '(PROCESS "1.000:1.000:1.000")' in text


def test_fold_takes_the_larger_wire_in_either_order():
    base = FOLD_CASE.read_text()
    first = base.replace("(0.0100:0.0120:0.0140) (0.0200:0.0210:0.0220)", "(0.0200:0.0210:0.0220) (0.0100:0.0120:0.0140)")
    assert iopaths(folded(first), "u_gate") == iopaths(folded(base), "u_gate")


@pytest.mark.parametrize("line, message", [
    ("(INTERCONNECT RT u_gate/A (0.01:0.01))", "cannot read"),
    ("(INTERCONNECT RT u_gate/A () ())", "no delay"),
    ("(INTERCONNECT RT OUT (0.01:0.01:0.01))", "from port RT to port OUT"),
    ("(INTERCONNECT RT u_gate/A (0.01:x:0.01))", "cannot read"),
])
def test_fold_refuses_a_bad_wire(line, message):
    text = FOLD_CASE.read_text().replace("(INTERCONNECT u_gate/Y u_flop/CLK (0.0010:0.0020:0.0030))", line)
    with pytest.raises(timing.TimingError, match=message):
        timing.fold_interconnect(text)


def test_fold_leaves_out_wires_into_check_only_pins():
    text, dropped = timing.fold_interconnect(CHECKS_CASE.read_text())
    assert dropped == 2
    assert "INTERCONNECT" not in text
    # the wires into D and GATE are left out, and the clock gate still takes the wire into its CLK
    assert iopaths(text, "u_flop") == iopaths(folded(FOLD_CASE.read_text()), "u_flop")
    assert iopaths(text, "u_clock_gate") == ["(IOPATH CLK GCLK (0.0920:0.0930:0.0940) (0.0720:0.0730:0.0740))"]
    assert "(SETUP (posedge D) (posedge CLK) (0.1100:0.1100:0.1100))" in text


@pytest.mark.parametrize("old, new, message", [
    ("u_gate/Y u_flop/D", "u_gate/Y u_flip/D", "into u_flip/D, where the SDF has no cell u_flip"),
    ("u_gate/Y u_flop/D", "u_gate/Y u_flop/E", "into u_flop/E, which has neither an IOPATH nor a timing check"),
    ("u_flop/Q u_clock_gate/GATE", "u_flop/Q u_gate/D", "into u_gate/D, which has neither"),
    ("(INTERCONNECT u_flop/Q OUT", "(INTERCONNECT u_flop/Q_N OUT", "from u_flop/Q_N to an output port"),
    ("(INTERCONNECT u_flop/Q OUT", "(INTERCONNECT u_flip/Q OUT", "from u_flip/Q to an output port"),
])
def test_fold_refuses_a_wire_that_no_iopath_takes(old, new, message):
    text = CHECKS_CASE.read_text()
    assert old in text
    with pytest.raises(timing.TimingError, match=message):
        timing.fold_interconnect(text.replace(old, new, 1))


# RECORD

def record_rows():
    check = timing.Check("exit decision", "max", ["exit"], "one_pass")
    other = timing.Check("exit hold", "min", ["exit"], "demux")
    return [timing.Row(check, "tt", 400.0, timing.Found("exit", "DEMUX_SEL", 350.1)),
            timing.Row(check, "ss", 636.5, timing.Found("exit", "DEMUX_SEL", 553.7)),
            timing.Row(other, "tt", 72.2, timing.Found("exit", "DEMUX_SEL", 293.6))]


def test_record_reads_back(tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text(timing.record_text(record_rows()))
    assert timing.read_record(path) == {"exit decision": {"tt": 350.1, "ss": 553.7}, "exit hold": {"tt": 293.6}}
    timing.check_record(path, record_rows())


@pytest.mark.parametrize("shift, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_run_against_the_record(tmp_path, shift, passes):
    path = tmp_path / "paths.toml"
    path.write_text(timing.record_text(record_rows()))
    rows = record_rows()
    rows[1].worst.delay += shift
    if passes:
        timing.check_record(path, rows)
    else:
        with pytest.raises(timing.TimingError, match="exit decision at ss: 554.7 ps, recorded 553.7 ps|"
                                                     "exit decision at ss: 552.7 ps, recorded 553.7 ps"):
            timing.check_record(path, rows)


def test_a_row_that_the_record_lacks_fails(tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text(timing.record_text(record_rows()[:2]))
    with pytest.raises(timing.TimingError, match="exit hold at tt is not recorded"):
        timing.check_record(path, record_rows())


@pytest.mark.parametrize("text, message", [
    ('[[path]]\ncheck = "a"\ntt = -1.0\n', "not a positive number"),
    ('[[path]]\ncheck = "a"\ntt = "1"\n', "not a positive number"),
    ('[[path]]\ncheck = "a"\n', "has no corner"),
    ('[[path]]\ntt = 1.0\n', "names its check"),
    ('[[path]]\ncheck = "a"\ntt = 1.0\n[[path]]\ncheck = "a"\ntt = 2.0\n', "recorded twice"),
    ('[paths]\n', "only \\[\\[path\\]\\] entries"),
    ('[[path]\n', "cannot read"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    with pytest.raises(timing.TimingError, match=message):
        timing.read_record(path)


def sdf_delays(path, instance):
    """The typical IOPATH delays of one cell of an SDF, as {(input, output): (rise, fall)} in ns."""
    text = path.read_text()
    block = text[text.index(f"(INSTANCE {instance})"):]
    block = block[:block.index("(CELL", 1) if "(CELL" in block[1:] else len(block)]
    delays = {}
    for found in re.finditer(r"^\s*\(IOPATH (\w+) (\w+) \(([^)]*)\)(?: \(([^)]*)\))?", block, re.M):
        rise = float(found.group(3).split(":")[1])
        fall = float((found.group(4) or found.group(3)).split(":")[1])
        delays.setdefault((found.group(1), found.group(2)), (rise, fall))
    return delays


def test_sdf_carries_the_study_load_and_slew(tmp_path):
    """The study's load on SEL and ramp on RT reach the SDF: heavier ones give longer delays, lighter shorter."""
    results = {}
    for name, load, slew in (("light", 1.0, 10.0), ("heavy", 40.0, 300.0)):
        design = tmp_path / name
        (design / "control").mkdir(parents=True)
        text = CONFIG.read_text().replace("SEL = 11.5", f"SEL = {load}")
        text = text.replace("rise = { tt = 199.0, ss = 286.0, ff = 140.0 }", f"rise = {{ tt = {slew}, ss = {slew}, ff = {slew} }}")
        (design / timing.CONFIG).write_text(text)
        written, _, _ = timing.write_sdf(design, NETLIST, tmp_path / name / "sdf", corners=["tt"], work=tmp_path / name,
                                         without_parasitics=True)
        results[name] = written[0]
    light, heavy = (sdf_delays(results[name], "u_select") for name in ("light", "heavy"))
    # NOR2 output rising into 40 fF against 1 fF: well over twice as slow
    assert heavy[("A", "Y")][0] > 2 * light[("A", "Y")][0]
    light, heavy = (sdf_delays(results[name], "u_count_gate") for name in ("light", "heavy"))
    # the NAND2 output falls later after a 300 ps than after a 10 ps rising ramp on RT
    assert heavy[("A", "Y")][1] > light[("A", "Y")][1] + 0.01


# PATHS THAT FOLLOW ONE ANOTHER
# A ripple counter clocks each bit from the bit below it, and STA carries no clock through a flop. A path
# from the clock pin of the later flop (from_pin) that follows the path into that pin (after) adds the two.

RIPPLE = CASES / "timing_ripple.toml"
RIPPLE_NETLIST = CASES / "timing_ripple.v"


def ripple_design(tmp_path, text=None):
    design = tmp_path / "design"
    (design / "control").mkdir(parents=True)
    (design / timing.CONFIG).write_text(RIPPLE.read_text() if text is None else text)
    return design


def test_a_path_after_another_adds_its_worst_delay(tmp_path):
    outcome = timing.run(ripple_design(tmp_path), RIPPLE_NETLIST, corners=["tt"], work=tmp_path,
                         without_parasitics=True)
    found = {one.check.name: one.worst.delay for one in outcome.rows}
    # each flop's clock to Q is a few hundred ps, so neither part is near zero and their sum is the chain
    assert 150 < found["first flop"] < 600 and 150 < found["second flop and the inverter"] < 600
    assert found["ripple within a round trip"] == pytest.approx(
        found["first flop"] + found["second flop and the inverter"], abs=0.01)
    assert outcome.passed


def test_a_chain_just_past_its_limit_fails(tmp_path):
    outcome = timing.run(ripple_design(tmp_path / "a"), RIPPLE_NETLIST, corners=["tt"], work=tmp_path / "a",
                         without_parasitics=True)
    chain = next(one for one in outcome.rows if one.check.name == "ripple within a round trip").worst.delay
    for offset, met in ((-0.2, False), (0.2, True)):
        text = RIPPLE.read_text().replace("tt = 950.0", f"tt = {chain + offset:.2f}")
        outcome = timing.run(ripple_design(tmp_path / str(met), text), RIPPLE_NETLIST, corners=["tt"],
                             work=tmp_path / str(met), without_parasitics=True)
        assert next(one for one in outcome.rows if one.check.name == "ripple within a round trip").met is met


@pytest.mark.parametrize("old, new, message", [
    ('after = "to_b"', 'after = "to_c"', "after names to_c, which is not a path"),
    ('after = "to_b"', 'after = "b_out"', "closes a loop"),
    ('after = "to_b"', 'after = "b_out_alone"', "does not end there alone"),
    ('from_pin = "u_bit_b/CLK"\nafter', 'from_pin = "u_bit_a/CLK"\nafter', "from_pin must be a pin .* and the path's origin"),
    ('from_pin = "u_bit_b/CLK"\nafter', 'from_clock = "rt"\nfrom_pin = "u_bit_b/CLK"\nafter', "exactly one of"),
])
def test_a_garbled_chain_is_refused(tmp_path, old, new, message):
    path = tmp_path / "timing.toml"
    path.write_text(edited(RIPPLE.read_text(), old, new))
    with pytest.raises(TimingError, match=message):
        timing.load(path)


def test_a_chain_needs_every_link_reported(tmp_path):
    config = timing.load(RIPPLE)
    reports = {("b_out", "max"): (["OUT"], [])}
    with pytest.raises(TimingError, match="found no path for b_out"):
        timing.judge(config, "tt", reports)
    main, _ = timing.queries(config)
    assert main.index(("to_b", "max")) < main.index(("b_out", "max"))


def test_a_recovery_check_cannot_follow_a_path(tmp_path):
    text = RIPPLE.read_text() + '\n[recovery]\nclock_pins = ["u_bit_b/CLK"]\n\n[[check]]\nname = "release"\n' \
        'kind = "recovery"\npaths = ["b_out"]\nlimit = "round_trip"\n'
    path = tmp_path / "timing.toml"
    path.write_text(text)
    with pytest.raises(TimingError, match="cannot follow a path with after"):
        timing.load(path)

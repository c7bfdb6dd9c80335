import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jacsize import logic, timing

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dco"
BUGS = sorted((ROOT / "tests" / "cases" / "control_bugs").glob("*.patch"))
MISSES = {entry["bug"]: entry["reason"] for entry in
          tomllib.loads((ROOT / "tests" / "cases" / "control_bugs" / "misses.toml").read_text())["miss"]}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")

LOOPS = """
[corner.tt]
t_rt = 0.8
mux = 0.06
stdc = 0.12
demux = 0.072
select = 0.32
outer_short = 0.743
outer_long = 1.586
lead = 0.243
prime = 0.3

[corner.ss]
t_rt = 1.273
mux = 0.096
stdc = 0.185
demux = 0.119
select = 0.48
outer_short = 1.19
outer_long = 2.477
lead = 0.393
prime = 0.42

[corner.ff]
t_rt = 0.517
mux = 0.04
stdc = 0.079
demux = 0.044
select = 0.21
outer_short = 0.48
outer_long = 0.99
lead = 0.153
prime = 0.21
"""


def write(tmp_path, text):
    path = tmp_path / "loops.toml"
    path.write_text(text)
    return path


# LOOP DELAYS

def test_committed_loops_read():
    loops = logic.read_loops(DESIGN / "control" / "loops.toml")
    assert set(loops) == {"tt", "ss", "ff"}
    assert loops["tt"].ret == pytest.approx(0.9644 / 2 - 0.0975 - 0.1862 - 0.0973)
    assert loops["ss"].outer("long") > loops["ss"].outer("short")


def test_committed_loops_are_the_timing_study_figures():
    # The testbench and the timing study take the same budgets; loops.toml is in ns to 0.1 ps, timing.toml in ps.
    loops = logic.read_loops(DESIGN / "control" / "loops.toml")
    figures = timing.load(DESIGN / "control" / "timing.toml").figures
    pairs = {"t_rt": "round_trip", "mux": "mux", "stdc": "stdc", "demux": "demux", "outer_short": "outer",
             "lead": "lead", "prime": "prime"}
    for corner, delays in loops.items():
        for key, name in pairs.items():
            assert getattr(delays, key) * 1000 == pytest.approx(figures[corner][name], abs=0.11), (corner, key)


def test_committed_select_is_the_recorded_exit_decision():
    # select is written by hand from the recorded exit decision, rounded up to the picosecond; a record written
    # again must bring it along.
    recorded = timing.read_record(DESIGN / "control" / "paths.toml")["exit decision within a pass"]
    loops = logic.read_loops(DESIGN / "control" / "loops.toml")
    for corner, delays in loops.items():
        assert delays.select * 1000 == pytest.approx(math.ceil(recorded[corner]), abs=1e-6), corner


def test_loops_missing_corner(tmp_path):
    text = LOOPS.split("[corner.ff]")[0]
    with pytest.raises(logic.LogicError, match="corner ff is missing"):
        logic.read_loops(write(tmp_path, text))


def test_loops_missing_file(tmp_path):
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.read_loops(tmp_path / "absent.toml")


def test_loops_garbled(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_loops(write(tmp_path, "[corner.tt\nt_rt = "))


@pytest.mark.parametrize("value", ["0", "-0.1", "'fast'", "true"])
def test_loops_refuse_a_bad_delay(tmp_path, value):
    with pytest.raises(logic.LogicError, match="positive mux"):
        logic.read_loops(write(tmp_path, LOOPS.replace("mux = 0.06\n", f"mux = {value}\n", 1)))


def test_loops_unknown_key(tmp_path):
    with pytest.raises(logic.LogicError, match="unknown keys"):
        logic.read_loops(write(tmp_path, LOOPS.replace("mux = 0.06\n", "mux = 0.06\nmuxx = 1\n", 1)))


def test_loops_return_just_inside_and_just_past(tmp_path):
    inside = LOOPS.replace("demux = 0.072\n", "demux = 0.219\n", 1)
    assert logic.read_loops(write(tmp_path, inside))["tt"].ret == pytest.approx(0.001)
    past = LOOPS.replace("demux = 0.072\n", "demux = 0.221\n", 1)
    with pytest.raises(logic.LogicError, match="leaves no inner return"):
        logic.read_loops(write(tmp_path, past))


def test_loops_lead_just_inside_and_just_past_the_outer_path(tmp_path):
    inside = LOOPS.replace("lead = 0.243\n", "lead = 0.742\n", 1)
    assert logic.read_loops(write(tmp_path, inside))["tt"].lead == pytest.approx(0.742)
    past = LOOPS.replace("lead = 0.243\n", "lead = 0.743\n", 1)
    with pytest.raises(logic.LogicError, match="LEAD must lie inside the outer path"):
        logic.read_loops(write(tmp_path, past))


def test_loops_long_outer_shorter_than_short(tmp_path):
    text = LOOPS.replace("outer_long = 1.586", "outer_long = 0.742", 1)
    with pytest.raises(logic.LogicError, match="long outer path is shorter"):
        logic.read_loops(write(tmp_path, text))
    equal = LOOPS.replace("outer_long = 1.586", "outer_long = 0.743", 1)
    assert logic.read_loops(write(tmp_path, equal))["tt"].outer("long") == pytest.approx(0.743)


def test_unknown_outer_path():
    delays = logic.read_loops(DESIGN / "control" / "loops.toml")["tt"]
    with pytest.raises(logic.LogicError, match="not one of"):
        delays.outer("medium")


# VERDICT

def test_judge_pass():
    result = logic.judge("PASS dco_control_tb: 566 half periods checked\n")
    assert result.passed and result.halves == 566 and result.setup_slack is None


def test_judge_reads_the_least_slack():
    result = logic.judge("SLACK prime set-up 0.210 ns\nSLACK prime set-up -0.015 ns\n"
                         "PASS dco_control_tb: 566 half periods checked\n")
    assert result.setup_slack == pytest.approx(-0.015)
    result = logic.judge("SLACK prime set-up -0.015 ns\nSLACK prime set-up 0.210 ns\n"
                         "PASS dco_control_tb: 566 half periods checked\n")
    assert result.setup_slack == pytest.approx(-0.015)


@pytest.mark.parametrize("output", [
    "",
    "dco_control_tb.v:274: $finish called\n",
    "PASS dco_control_tb: many half periods checked\n",
    "FAIL at 1.0 ns: the ring stopped\nPASS dco_control_tb: 566 half periods checked\n",
    "PASS dco_control_tb: 566 half periods checked\nFAIL dco_control_tb: 1 errors in 566 half periods\n",
    "PASS dco_control_tb: 566 half periods checked\nPASS dco_control_tb: 566 half periods checked\n",
])
def test_judge_fails_anything_else(output):
    assert not logic.judge(output).passed


# RUNS

def test_missing_iverilog(monkeypatch, tmp_path):
    delays = logic.read_loops(DESIGN / "control" / "loops.toml")["tt"]
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog is not on PATH"):
        logic.run_bench(DESIGN, logic.rtl_sources(DESIGN), delays, "short", tmp_path)


def test_missing_netlist(tmp_path):
    delays = logic.read_loops(DESIGN / "control" / "loops.toml")["tt"]
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.run_bench(DESIGN, [tmp_path / "absent.v"], delays, "short", tmp_path)


@needs_icarus
def test_rtl_passes(tmp_path):
    delays = logic.read_loops(DESIGN / "control" / "loops.toml")["ss"]
    result = logic.run_bench(DESIGN, logic.rtl_sources(DESIGN), delays, "short", tmp_path)
    assert result.passed, result.output
    assert result.halves >= 200


@needs_icarus
def test_a_broken_netlist_is_an_error(tmp_path):
    broken = tmp_path / "dco_control.v"
    broken.write_text("module dco_control(input EN);\n  wire x = ;\nendmodule\n")
    delays = logic.read_loops(DESIGN / "control" / "loops.toml")["tt"]
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run_bench(DESIGN, [broken], delays, "short", tmp_path / "work")


@needs_icarus
@pytest.mark.parametrize("patch", BUGS, ids=[path.stem for path in BUGS])
def test_planted_bug_fails(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(DESIGN / "rtl", copy / "designs" / "dco" / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    delays = logic.read_loops(DESIGN / "control" / "loops.toml")["ss"]
    sources = [copy / "designs" / "dco" / "rtl" / "dco_control.v"]
    result = logic.run_bench(copy / "designs" / "dco", sources, delays, "short", tmp_path / "work", quick=True)
    if patch.stem in MISSES:
        assert result.passed, f"{patch.name} is listed as a miss but was caught; drop it from misses.toml"
        pytest.xfail(MISSES[patch.stem])
    assert not result.passed, f"{patch.name} was not caught"


def test_listed_misses_name_planted_bugs():
    assert set(MISSES) <= {patch.stem for patch in BUGS}


# COMMAND

@needs_icarus
def test_command_runs_the_rtl_set(tmp_path, capsys):
    from jacsize import cli
    assert cli.main(["logic", str(DESIGN), "--work", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("| pass |") == len(logic.RTL_RUNS)


def test_command_refuses_a_netlist_without_sdf(tmp_path, capsys):
    from jacsize import cli
    netlist = tmp_path / "dco_control.v"
    netlist.write_text("module dco_control; endmodule\n")
    assert cli.main(["logic", str(DESIGN), "--netlist", str(netlist), "--work", str(tmp_path)]) == 1
    assert "needs the SDF of each corner" in capsys.readouterr().err


# SLOWED SDF

def test_slowed_sdf_multiplies_cell_delays_only(tmp_path):
    source = ROOT / "tests" / "cases" / "fold_wires.sdf"
    text = logic.slowed_sdf(source, tmp_path / "slowed.sdf", 3.0).read_text()
    assert "(IOPATH CLK Q (0.9000:0.9000:0.9000) (0.9000:0.9000:0.9000))" in text
    assert "(INTERCONNECT RT u_gate/A (0.0100:0.0120:0.0140)" in text
    assert "(VOLTAGE 1.200::1.200)" in text


def test_slowed_sdf_refuses_a_file_without_delays(tmp_path):
    source = tmp_path / "empty.sdf"
    source.write_text("(DELAYFILE\n)\n")
    with pytest.raises(logic.LogicError, match="no IOPATH"):
        logic.slowed_sdf(source, tmp_path / "slowed.sdf")


# TIMED CELL MODELS

TIMED = ROOT / "tests" / "cases" / "timed_cells"


def run_timed_cells(tmp_path, models):
    compiled = tmp_path / "cells.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", f'-DSDF="{TIMED / "cells.sdf"}"', "-s",
                            "timed_cells_tb", "-o", str(compiled), str(TIMED / "bench.v"), *map(str, models)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    return built.stderr, [line for line in ran.stdout.splitlines() if line.startswith(("GATE", "FLOP"))]


def test_timed_models_keep_every_annotated_delay(tmp_path):
    """The copies give each arc its SDF delay to the ps, in states that no condition of the kit's model names."""
    stderr, lines = run_timed_cells(tmp_path, logic.timed_models(tmp_path))
    logic.compile_messages(stderr)
    assert lines == ["GATE 61 0", "GATE 86 1", "FLOP 308 1"]


def test_the_kits_own_models_lose_those_delays(tmp_path):
    """Why the copies exist: the kit's models as they stand give the same arcs no delay, and iverilog says so."""
    stderr, lines = run_timed_cells(tmp_path, logic.kit_verilog())
    assert lines == ["GATE 0 0", "GATE 0 1", "FLOP 0 1"]
    with pytest.raises(logic.LogicError, match="did not build .* ifnone"):
        logic.compile_messages(stderr)


def test_unconditional_paths():
    block = """
        if (A2 == 1'b1 && (B1 == 1'b1))
            (posedge A1 => (Y : A1)) = (0.0,0.0);
        ifnone
            (posedge A1 => (Y : A1)) = (0.0,0.0);
        (negedge RESET_B => (Q :1'b0)) = (0.0,0.0);
        $setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier);
    """
    assert logic.unconditional(block, "case") == [
        "(posedge A1 => (Y : A1)) = (0.0,0.0);", "(negedge RESET_B => (Q :1'b0)) = (0.0,0.0);",
        "$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier);"]


@pytest.mark.parametrize("block, message", [
    ("if (A == 1'b1 (posedge A => (Y : A)) = (0.0,0.0);", "unclosed condition"),
    ("if A (posedge A => (Y : A)) = (0.0,0.0);", "without parentheses"),
    ("specparam tpd = 1.0;", "neither a path nor a check"),
    ("(posedge A => (Y : A)) = (0.0,0.0)", "without a semicolon"),
])
def test_unconditional_refuses_a_garbled_block(block, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.unconditional(block, "case")


def test_timed_text_needs_the_kits_timescale():
    with pytest.raises(logic.LogicError, match="no '`timescale 1ns/10ps'"):
        logic.timed_text("module m; endmodule\n", "case")
    with pytest.raises(logic.LogicError, match="a timescale other than"):
        logic.timed_text("`timescale 1ns/10ps\nmodule m; endmodule\n`timescale 1ns/100ps\n", "case")
    text = logic.timed_text("`timescale 1ns/10ps\nmodule m(Y, A);\nspecify\nifnone (posedge A => (Y : A)) = (0.0,0.0);\n"
                            "endspecify\nendmodule\n", "case")
    assert "`timescale 1ns/1ps" in text and "ifnone" not in text and "(posedge A => (Y : A)) = (0.0,0.0);" in text


def test_timed_models_refuse_an_unwritten_block():
    """A specify block that the rewrite would not match (a typo in its end) is refused, not passed on."""
    with pytest.raises(logic.LogicError, match="not rewritten"):
        logic.timed_text("`timescale 1ns/10ps\nmodule m(Y, A);\nspecify\nifnone (posedge A => (Y : A)) = (0.0,0.0);\n"
                         "endspecfy\nendmodule\n", "case")

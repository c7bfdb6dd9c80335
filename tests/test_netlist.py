import os
from pathlib import Path

import pytest

from jacsize import netlist
from jacsize.cli import main

CASES = Path(__file__).parent / "cases" / "netlist"
KIT = netlist.kit_spice(os.environ.get("PDK_ROOT") or "/opt/pdk")
DIRECTIONS = netlist.pin_directions(netlist.kit_liberty(os.environ.get("PDK_ROOT") or "/opt/pdk"))


def read(name):
    return netlist.read_verilog(CASES / name)


# READING

def test_reads_yosys_and_openroad_forms_alike():
    synthesised, routed = read("synthesised.v"), read("routed.v")
    assert synthesised.port_nets() == ["A", "B[1]", "B[0]", "Y", "Q[1]", "Q[0]"]
    assert routed.port_nets()[-2:] == ["VSS", "VDD"]
    flop = routed.instances["u_count.g_bit[0].u_flop"]
    assert flop.cell == "sg13g2_dfrbp_1"
    assert flop.pins == synthesised.instances["u_count.g_bit[0].u_flop"].pins
    assert flop.pins["D"] == "u_count.q_n[0]"
    assert routed.instances["FILLER_0_0"].pins == {}


def test_open_pin_reads_as_none():
    assert read("routed_open_pin.v").instances["u_count.g_bit[0].u_flop"].pins["Q_N"] is None


@pytest.mark.parametrize("name, message", [
    ("routed_truncated.v", "ends early"),
    ("routed_assign.v", "assign statements are not supported"),
    ("missing.v", "no such netlist"),
])
def test_unreadable_netlists_fail(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        read(name)


def test_two_modules_fail(tmp_path):
    text = (CASES / "synthesised.v").read_text()
    path = tmp_path / "two.v"
    path.write_text(text + text.replace("module pair", "module other"))
    with pytest.raises(netlist.NetlistError, match="2 modules"):
        netlist.read_verilog(path)


# COMPARISON

def test_routed_netlist_with_fill_equals_the_synthesised_one():
    assert netlist.differences(read("synthesised.v"), read("routed.v")) == []


@pytest.mark.parametrize("name, expected", [
    ("routed_buffered.v", ["rebuffer1 (sg13g2_buf_1) was added", "_2_.A moved from _0_ to net1"]),
    ("routed_resized.v", ["_2_ changed from sg13g2_inv_1 to sg13g2_inv_2"]),
    ("routed_without_inverter.v", ["_2_ (sg13g2_inv_1) is missing from the routed netlist"]),
    ("routed_swapped.v", ["_1_.A moved from A to B[1]", "_1_.B moved from B[1] to A"]),
    ("routed_open_pin.v", ["u_count.g_bit[0].u_flop.Q_N moved from u_count.q_n[0] to nothing"]),
    ("routed_antenna.v", ["ANTENNA_1 (sg13g2_antennanp) was added"]),
])
def test_changes_by_the_flow_are_found(name, expected):
    assert netlist.differences(read("synthesised.v"), read(name)) == expected


@pytest.mark.parametrize("name, expected", [
    ("routed_port_inout.v", ["port Y changed from output to inout"]),
    ("routed_supply_input.v", ["port VDD (input) was added"]),
    ("routed_port_renamed.v", ["port Y (output) is missing from the routed netlist", "port Z (output) was added",
                               "_2_.Y moved from Y to Z"]),
])
def test_port_changes_are_found(name, expected):
    assert netlist.differences(read("synthesised.v"), read(name)) == expected


def test_ports_are_compared_both_ways():
    assert netlist.differences(read("routed_port_renamed.v"), read("synthesised.v")) == [
        "port VDD (inout) is missing from the routed netlist", "port VSS (inout) is missing from the routed netlist",
        "port Z (output) is missing from the routed netlist", "port Y (output) was added", "_2_.Y moved from Z to Y"]


@pytest.mark.parametrize("name, cell", [("routed_decap.v", "sg13g2_decap_4"), ("routed_fill_4.v", "sg13g2_fill_4")])
def test_only_the_two_fill_cells_are_ignored(name, cell):
    assert netlist.differences(read("synthesised.v"), read(name)) == [f"FILLER_0_7 ({cell}) was added"]


def test_check_command_fails_on_a_change(capsys):
    assert main(["netlist-check", str(CASES / "synthesised.v"), str(CASES / "routed.v")]) == 0
    assert main(["netlist-check", str(CASES / "synthesised.v"), str(CASES / "routed_resized.v")]) == 1
    assert "changed from sg13g2_inv_1 to sg13g2_inv_2" in capsys.readouterr().out


def test_check_command_reports_a_garbled_netlist(capsys):
    assert main(["netlist-check", str(CASES / "synthesised.v"), str(CASES / "routed_truncated.v")]) == 1
    assert "ends early" in capsys.readouterr().err


# SPICE

def test_kit_library_gives_port_orders_and_device_counts():
    cells = netlist.read_subcircuits(KIT)
    assert cells["sg13g2_dfrbp_1"].ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_fill_1"].devices == 0
    assert cells["sg13g2_inv_1"].devices == 2


def test_spice_takes_kit_port_order_and_leaves_out_fill():
    text = netlist.spice_text(read("routed.v"), netlist.read_subcircuits(KIT), DIRECTIONS, read("synthesised.v"),
                              source="routed.v")
    lines = text.splitlines()
    assert lines[0] == "* pair, written by jacsize spice from routed.v"
    assert "* left out, as they hold no devices: 1 sg13g2_fill_1, 1 sg13g2_fill_2" in lines
    assert ".subckt pair A B[1] B[0] Y Q[1] Q[0] VDD VSS" in lines
    assert "Xu_count.g_bit[0].u_flop Q[0] u_count.q_n[0] B[0] u_count.q_n[0] A VDD VSS sg13g2_dfrbp_1" in lines
    assert "X_3_ Q[1] B[0] _0_ A VDD VSS sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends pair"
    assert sum(line.startswith("X") for line in lines) == 4


def test_open_output_gets_its_own_net():
    text = netlist.spice_text(read("routed_open_pin.v"), netlist.read_subcircuits(KIT), DIRECTIONS)
    assert "Xu_count.g_bit[0].u_flop Q[0] u_count.g_bit[0].u_flop_Q_N_open B[0]" in text


@pytest.mark.parametrize("name, message", [
    ("routed_open_input.v", "instance _1_: the input pin B of sg13g2_nand2_1 is open"),
    ("routed_unlisted_input.v", "instance _2_: the input pin A of sg13g2_inv_1 is open"),
])
def test_open_input_is_refused(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.spice_text(read(name), netlist.read_subcircuits(KIT), DIRECTIONS)


def test_open_pin_of_unknown_direction_is_refused():
    directions = {cell: dict(pins) for cell, pins in DIRECTIONS.items()}
    del directions["sg13g2_dfrbp_1"]["Q_N"]
    with pytest.raises(netlist.NetlistError, match="pin Q_N is open, and sg13g2_dfrbp_1 has no direction"):
        netlist.spice_text(read("routed_open_pin.v"), netlist.read_subcircuits(KIT), directions)


def test_kit_liberty_gives_pin_directions():
    assert DIRECTIONS["sg13g2_dfrbp_1"] == {"Q": "output", "Q_N": "output", "CLK": "input", "D": "input",
                                            "RESET_B": "input"}
    assert DIRECTIONS["sg13g2_lgcp_1"]["GATE"] == "input"


@pytest.mark.parametrize("name, message", [("missing.lib", "no such Liberty file"),
                                           ("liberty_truncated.lib", "the file ends inside")])
def test_unreadable_liberty_fails(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.pin_directions(CASES.parent / name)


def test_cell_with_devices_is_kept_next_to_fill():
    text = netlist.spice_text(read("routed_decap.v"), netlist.read_subcircuits(KIT), DIRECTIONS)
    assert "XFILLER_0_7 VDD VSS sg13g2_decap_4" in text


@pytest.mark.parametrize("name, message", [
    ("routed_unknown_cell.v", "cell sg13g2_dfxyz_1 is not in the kit's SPICE library"),
    ("routed_unknown_pin.v", "sg13g2_dfrbpq_1 has no pin SET_B"),
    ("routed_constant.v", "tied to the constant 1'b1"),
])
def test_spice_refuses_what_the_kit_cannot_carry(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.spice_text(read(name), netlist.read_subcircuits(KIT), DIRECTIONS)


def test_port_order_from_another_design_fails():
    order = read("synthesised.v")
    order.ports = order.ports[:-1]
    with pytest.raises(netlist.NetlistError, match=r"not in the order \['Q\[0\]', 'Q\[1\]'\]"):
        netlist.spice_text(read("routed.v"), netlist.read_subcircuits(KIT), DIRECTIONS, order)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuits"),
    (".subckt inv A Y VDD VSS\nM1 Y A VSS VSS n\n", "has no .ends"),
    (".ends\n", ".ends outside a subcircuit"),
])
def test_garbled_spice_library_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_subcircuits(path)


def test_spice_command_writes_the_file(tmp_path):
    out = tmp_path / "pair.spice"
    assert main(["spice", str(CASES / "routed.v"), "--order", str(CASES / "synthesised.v"), "--out", str(out)]) == 0
    assert ".subckt pair A B[1] B[0] Y Q[1] Q[0] VDD VSS" in out.read_text()


def test_spice_command_fails_on_an_open_input(tmp_path, capsys):
    out = tmp_path / "pair.spice"
    assert main(["spice", str(CASES / "routed_open_input.v"), "--out", str(out)]) == 1
    assert "the input pin B of sg13g2_nand2_1 is open" in capsys.readouterr().err
    assert not out.exists()

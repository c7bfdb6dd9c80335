import os
from pathlib import Path

import pytest

from jacsize import energy, spec, units

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLOP = "sg13g2_dfrbp_1"
CLOCK_NODES = ("clkneg", "clkpos")
DATA_NODES = ("Db", "net6", "net4", "net5", "net1", "net2", "Q", "Q_N")   # change once in every toggle
NEXT_CLOCK_PIN = 2.8e-15      # F, the Liberty's CLK capacitance of the flop that Q drives


def node_capacitance(netlist, figures):
    """Gate and drain capacitance on every node of the kit's flop, from the unit figures."""
    library = energy.parse_spice(Path(netlist).read_text(), netlist)
    _, devices = energy.cell_devices(library, FLOP)
    return energy.node_capacitance(devices, figures)


def hand_energy(caps, vdd):
    """The clock buffers charge their nodes once per clock cycle; each data node rises or falls once."""
    return (sum(caps[node] for node in CLOCK_NODES) * vdd ** 2
            + (sum(caps[node] for node in DATA_NODES) + NEXT_CLOCK_PIN) * vdd ** 2 / 2)


def test_flop_toggle_agrees_with_a_hand_calculation(tmp_path, monkeypatch):
    # The hand calculation leaves out short-circuit current, so it reads low; a factor of 2 either way
    # would fall outside 0.6 to 1.2.
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    netlist = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    corner = {"tt": spec.Corner("tt", "tt", 1.2, 27.0)}
    measured = units.run_deck(ROOT / "designs" / "dco" / "benches" / "flop_toggle.sp", corner, build=tmp_path,
                              names=("flop_energy",))["tt"]["flop_energy"]
    figures = units.derive(units.parse((CASES / "units_tt.log").read_text(), "tt"), 1.2, "tt")
    hand = hand_energy(node_capacitance(netlist, figures), 1.2)
    assert 0.6 < hand / measured < 1.2, (hand, measured)


def test_hand_calculation_counts_each_node_once():
    figures = {"c_gate_area_n": 1e-14, "c_gate_edge_n": 0.0, "c_drain_n": 1e-15,
               "c_gate_area_p": 2e-14, "c_gate_edge_p": 0.0, "c_drain_p": 2e-15}
    netlist = CASES / "counter_flop.spice"
    caps = node_capacitance(netlist, figures)
    assert caps["clkneg"] == pytest.approx(1.0 * 2e-15 + 0.5 * 1e-15 + 1.0 * 2e-14 * 0.13)
    assert caps["Q"] == pytest.approx(0.5 * 1e-15)
    nodes = {name: 1e-15 for name in CLOCK_NODES + DATA_NODES}
    assert hand_energy(nodes, 1.0) == pytest.approx(2e-15 + (8e-15 + NEXT_CLOCK_PIN) / 2)


def test_missing_node_fails():
    nodes = {name: 1e-15 for name in CLOCK_NODES + DATA_NODES[1:]}
    with pytest.raises(KeyError, match=DATA_NODES[0]):
        hand_energy(nodes, 1.0)


def test_netlist_without_the_flop_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(energy.EnergyError, match="no .subckt sg13g2_dfrbp_1"):
        node_capacitance(netlist, {})

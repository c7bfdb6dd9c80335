# Test inputs

| files | made by |
|---|---|
| figures_good_tt.txt, figures_good_ss.txt, figures_good_ff.txt | the output of `signoff sim signoff/dco.toml cells --corner C` on the extracted cells, recorded unchanged |
| figures_missing.txt, figures_garbled.txt, figures_none.txt, figures_nan.txt | figures_good_tt.txt with one figure dropped, one `=` removed, one value replaced by `none` and one by `nan` |
| figures_mismatch_tt.txt | the output of `signoff sim signoff/dco.toml cells --corner tt --samples 40` on the extracted cells at the sizes of designs/dco/sizes.toml at commit a88abc5, recorded unchanged |
| pelgrom_tt.json | the record that `units.pelgrom` wrote for the tt corner of designs/dco/spec.toml, recorded unchanged |
| figures_failed_measure.txt | the output of `signoff sim` on a scratch copy of the cell bench whose measure d1r found nothing, recorded unchanged |
| layout_sizes_without_mn3.toml, layout_sizes_with_mn4.toml | the dco_stdc table of designs/dco/sizes.toml with MN3 removed and with an extra MN4 |
| spec_limits.toml | written in the form of signoff/dco.limits.toml, with its three corners and five rows that between them use a lone min, a lone max, both bounds, samples, named corners and stretch |
| spec_targets.toml | written in the form of designs/dco/spec.toml, naming spec_limits.toml, with two plain targets and one given per corner |
| spec_garbled.toml | spec_targets.toml cut short, with the closing bracket of `[targets]` removed |
| liberty_basic.lib | written by hand in Liberty syntax with the header units of the kit (1 ns, 1 pF, 1 V): a flop with two clock arcs of different timing types and a clear arc, an inverter whose cell_fall holds the cell_rise values under a template with swapped index order, and a multiplexer with conditional and duplicated arcs |
| liberty_units.lib | written by hand with a header in 1 ps, 1 fF, 1 mV and 1 uW, and one buffer |
| liberty_bad_tables.lib | written by hand with a garbled table value, a garbled pin capacitance, an index that decreases, and tables with a short row and an extra row |
| liberty_truncated.lib | the first 56 lines of liberty_basic.lib, cut inside a cell_fall table |
| emit_hand_drawn_sizes.toml | designs/dco/sizes.toml at commit 26cc13f, whose sizes equal the ones typed into the hand-drawn schematics of that commit, with a [dco_cts] table copied from its [dco_hdc] and a [dco_ret] table of 0.3/0.13 um devices appended for the cells added since |
| emit_hand_drawn_dco_stdc.spice, emit_hand_drawn_dco_hdc.spice, emit_hand_drawn_dco_dcv.spice | the xschem netlists of the hand-drawn schematics and symbols at commit 26cc13f, made with the command of the Makefile's `build/xschem/%.spice` rule, with the `** sch_path:` line dropped |
| emit_sizes_without_mn3.toml, emit_sizes_with_mn4.toml, emit_sizes_wide_mp1.toml | emit_hand_drawn_sizes.toml with MN3 of dco_stdc removed, with an extra MN4 in dco_stdc, and with MP1 of dco_stdc widened to 1.50 |
| emit_sizes_garbled.toml | emit_hand_drawn_sizes.toml with the `=` of MN1 in dco_hdc removed |
| emit_undefined/ | a design folder with one inverter template, written in the form of designs/dco/templates, that uses the undefined variable `corner`, and its sizes |
| units_tt.log | the ngspice log of the tt corner, recorded unchanged from a run of `units.load` on the corners of designs/dco/spec.toml (kept whole, 17 kB) |
| units_tt_missing.log, units_tt_garbled.log, units_tt_nan.log, units_tt_twice.log | units_tt.log with the charge_gate_n_130 line removed, with the value of vt_p_400 replaced by `failed`, with the value of fight_up_fast replaced by `nan`, and with the rise_600b line printed twice |
| size_design/ | a design folder written for the search tests: model.py, an inverter whose fall delay, gate area and width ratio are sympy expressions of its two widths, a length choice of two options, the made-up unit figure r_unit and the load setting, a second form `long` at the longer length alone, written to a sizes file of its own without views, and templates/inv.sch.j2, the inverter template of emit_undefined/ without its `corner` line |
| stage_energies_tt.toml | the energies and delays that the short-circuit deck of designs/dco/benches printed at tt through `units.run_deck`, typed out from its cached record as name = value lines |
| compare_schematic_tt.txt | the output of `signoff sim signoff/dco.toml cells --corner tt --schematic`, recorded unchanged while build/xschem held the schematic netlists of the three cells |
| compare_misses.toml | written in the form of a design's prediction_misses.toml, with two schematic entries and one extracted entry |
| counter_flop.spice | a made-up subcircuit named like the kit's sg13g2_dfrbp_1, four devices, written for the node-capacitance test of the counter flop's hand calculation |
| timing_block.v | written by hand for the timing tests: kit cells in the shape of the control unit's counter bit, a delay cell, a count gate, a run gate, a flop, an XOR and a select gate |
| timing_block.toml | written in the form of designs/dco/control/timing.toml for timing_block.v, with the design's round trip and demux figures, four paths and five checks of the three kinds |
| timing_block_tt.txt | the output of `sta` on the script that `jacsize.timing.script` writes for timing_block.toml and timing_block.v at tt, without parasitics, recorded unchanged |
| netlist/synthesised.v | written by hand in the form that Yosys's write_verilog gives after splitnets: a NAND, an inverter, a counter flop with an escaped generate name and a flop without Q_N, on a scalar and a bus input and two outputs |
| netlist/routed.v | netlist/synthesised.v in the form that OpenROAD's write_verilog gives: ports reordered and VDD and VSS added, pins in another order, and one sg13g2_fill_1 and one sg13g2_fill_2 |
| netlist/routed_buffered.v, routed_resized.v, routed_without_inverter.v, routed_swapped.v, routed_open_pin.v, routed_antenna.v | netlist/routed.v with a buffer inserted before the inverter, the inverter changed to sg13g2_inv_2, the inverter removed, the NAND's inputs swapped, the flop's Q_N left open, and the sg13g2_fill_1 replaced by an antenna diode on `_0_` |
| netlist/routed_decap.v, routed_fill_4.v | netlist/routed.v with the sg13g2_fill_1 replaced by an sg13g2_decap_4 and by an sg13g2_fill_4 |
| netlist/routed_unknown_cell.v, routed_unknown_pin.v, routed_constant.v | netlist/routed.v with the flop without Q_N renamed to the made-up sg13g2_dfxyz_1, given a SET_B pin, and with the NAND's B input tied to 1'b1 |
| netlist/routed_truncated.v, routed_assign.v | the first 24 lines of netlist/routed.v, cut inside the counter flop, and netlist/routed.v with an assign statement |
| netlist/tiny.def | written by hand in the DEF form that OpenROAD writes: one sg13g2_inv_1 and two Metal3 pins of the minimum area, one of them a bus bit |
| netlist/tiny_unknown_master.def, tiny_truncated.def | netlist/tiny.def with the inverter's master renamed to the made-up sg13g2_inv_7, and its first 12 lines, cut inside the pins |
| control_bugs/*.patch | written by control_bugs/make_patches.py from its list of planted bugs against designs/dco/rtl/dco_control.v; run it again after the RTL changes |
| control_bugs/misses.toml | written by hand: the planted bugs that the testbench does not catch, each with its reason, which the tests expect to pass the testbench until it catches them |
| fold_wires.sdf | written by hand in the SDF form that OpenSTA's write_sdf -include_typ gives: a top cell of wires (from an input port, one with a single triplet, one to an output port), a NAND2 with a COND IOPATH and a flop with a reset arc |
| energy/block.v, energy/block.spice, energy/block.spef | written by hand for the energy tests in the forms that OpenROAD's write_verilog, `jacsize spice` and OpenROAD's write_spef give: a block named dco_control with an inverter and a NAND2, a two-bit bus input and RT, and in block.v also the unconnected inputs EN, ENTRY and LEAD |
| energy/block_no_unit.spef, block_garbled.spef, block_unknown_net.spef | energy/block.spef without its `*C_UNIT` line, with the capacitance of net `*3` garbled to `0.00x4`, and with net `*4` renamed to `b_n`, which the netlist does not hold |
| energy/bench.sp, energy/bench_undriven.sp | written by hand in the form of designs/dco/benches/control_energy.sp, with expressions over earlier parameters, and the same without the source of `a_1` |
| energy/cells.spice | made-up cells in the form of the kit's stdcell SPICE: an inverter, a NAND2 with a stack node, a latch whose clock passes two inverters, and a cell whose device has no width |
| energy/window.vcd, window_one_stamp.vcd, window_other_scope.vcd | written by hand in the VCD form that Icarus gives: a testbench scope, the block's scope with a scalar, a bus and an escaped name moving through x and z, and a cell scope below it; the same cut after its first time stamp; and a VCD of another scope |
| fold_checks.sdf | fold_wires.sdf with a TIMINGCHECK block on the flop, an sg13g2_lgcp_1 clock gate with its own checks, and wires into the flop's D, the gate's CLK and the gate's GATE |
| netlist/routed_open_input.v, routed_unlisted_input.v | netlist/routed.v with the NAND's B input left open as `.B()`, and with the inverter's A pin left out of its connection list |
| netlist/routed_port_inout.v, routed_supply_input.v, routed_port_renamed.v | netlist/routed.v with the output Y declared inout, with VDD declared input, and with the port Y renamed to Z on the inverter's output |
| control_energy_tt.log | the name = value lines of the ngspice log of `designs/dco/benches/control_energy.sp` on the routed block at tt, as `python -m jacsize.energy designs/dco --control build/control` ran it |
| control_energy_power.log | the output of `sta` on the power script of the same run, recorded unchanged |
| timed_cells/bench.v, timed_cells/cells.sdf | written by hand for the timed cell model tests: a testbench of one sg13g2_a22oi_1 driven on B1 with A1 = A2 = 0 and one sg13g2_sdfbbp_1 clocked with SCE = 0, and an SDF in the form of OpenSTA's write_sdf -include_typ for both, with an unconditional and a COND IOPATH each |

# Test inputs

| files | made by |
|---|---|
| figures_good_tt.txt, figures_good_ss.txt, figures_good_ff.txt | the output of `signoff sim signoff/dco.toml cells --corner C` on the extracted cells, recorded unchanged |
| figures_missing.txt, figures_garbled.txt, figures_none.txt, figures_nan.txt | figures_good_tt.txt with one figure dropped, one `=` removed, one value replaced by `none` and one by `nan` |
| figures_failed_measure.txt | the output of `signoff sim` on a scratch copy of the cell bench whose measure d1r found nothing, recorded unchanged |
| layout_sizes_without_mn3.toml, layout_sizes_with_mn4.toml | the dco_stdc table of designs/dco/sizes.toml with MN3 removed and with an extra MN4 |
| spec_limits.toml | written in the form of signoff/dco.limits.toml, with its three corners and five rows that between them use a lone min, a lone max, both bounds, samples, named corners and stretch |
| spec_targets.toml | written in the form of designs/dco/spec.toml, naming spec_limits.toml, with two plain targets and one given per corner |
| spec_garbled.toml | spec_targets.toml cut short, with the closing bracket of `[targets]` removed |
| liberty_basic.lib | written by hand in Liberty syntax with the header units of the kit (1 ns, 1 pF, 1 V): a flop with two clock arcs of different timing types and a clear arc, an inverter whose cell_fall holds the cell_rise values under a template with swapped index order, and a multiplexer with conditional and duplicated arcs |
| liberty_units.lib | written by hand with a header in 1 ps, 1 fF, 1 mV and 1 uW, and one buffer |
| liberty_bad_tables.lib | written by hand with a garbled table value, a garbled pin capacitance, an index that decreases, and tables with a short row and an extra row |
| liberty_truncated.lib | the first 56 lines of liberty_basic.lib, cut inside a cell_fall table |
| emit_hand_drawn_sizes.toml | designs/dco/sizes.toml at commit 26cc13f, whose sizes equal the ones typed into the hand-drawn schematics of that commit |
| emit_hand_drawn_dco_stdc.spice, emit_hand_drawn_dco_hdc.spice, emit_hand_drawn_dco_dcv.spice | the xschem netlists of the hand-drawn schematics and symbols at commit 26cc13f, made with the command of the Makefile's `build/xschem/%.spice` rule, with the `** sch_path:` line dropped |
| emit_sizes_without_mn3.toml, emit_sizes_with_mn4.toml, emit_sizes_wide_mp1.toml | emit_hand_drawn_sizes.toml with MN3 of dco_stdc removed, with an extra MN4 in dco_stdc, and with MP1 of dco_stdc widened to 1.50 |
| emit_sizes_garbled.toml | emit_hand_drawn_sizes.toml with the `=` of MN1 in dco_hdc removed |
| emit_undefined/ | a design folder with one inverter template, written in the form of designs/dco/templates, that uses the undefined variable `corner`, and its sizes |
| units_tt.log | the ngspice log of the tt corner, recorded unchanged from a run of `units.load` on the corners of designs/dco/spec.toml (kept whole, 13 kB) |
| units_tt_missing.log, units_tt_garbled.log, units_tt_nan.log, units_tt_twice.log | units_tt.log with the charge_gate_n_130 line removed, with the value of vt_p_400 replaced by `failed`, with the value of fight_up_fast replaced by `nan`, and with the rise_600b line printed twice |
| size_design/ | a design folder written for the search tests: model.py, an inverter whose fall delay, gate area and width ratio are sympy expressions of its two widths, a length choice of two options, the made-up unit figure r_unit and the load setting, and templates/inv.sch.j2, the inverter template of emit_undefined/ without its `corner` line |
| compare_schematic_tt.txt | the output of `signoff sim signoff/dco.toml cells --corner tt --schematic`, recorded unchanged while build/xschem held the schematic netlists of the three cells |
| compare_misses.toml | written in the form of a design's prediction_misses.toml, with two schematic entries and one extracted entry |
| counter_flop.spice | a made-up subcircuit named like the kit's sg13g2_dfrbp_1, four devices, written for the node-capacitance test of the counter flop's hand calculation |

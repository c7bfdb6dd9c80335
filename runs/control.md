# Control unit

These are the figures of the DCO's control unit ("Control unit of the DCO", `docs/control.md`) as routed from `designs/dco/rtl/dco_control.v` by `make control`. Each table names the command that made it, run from the repository root on 2026-12-24.

## Size

| figure | value |
|---|---|
| cells that hold devices | 216, of which 72 flops (21 sg13g2_dfrbp_1, 49 sg13g2_dfrbpq_1, 2 sg13g2_dfrbpq_2) and 4 clock gates |
| fill | 64 sg13g2_fill_1 and 483 sg13g2_fill_2 |
| cell area | 5316 um2 |
| block (die) | 91.1 um by 91.1 um, 8307 um2, with 74 % of the core taken by cells |

The cell counts and the cell area come from `make control` (Yosys's statistics in `build/control/synth_stat.txt` and the routed DEF), and the block area from `signoff run signoff/dco.toml` (figure dco_control.area_um2), which also passes drc, lvs and pex for the block. The routed netlist equals the synthesised one in every cell that holds devices (`jacsize netlist-check`, run by `make control`).

## Testbench

Every half period is checked against 2k + 1 passes, with the loads, code changes and EN cases of `designs/dco/rtl/dco_control_tb.v`.

`build/venv/bin/jacsize logic designs/dco`

| netlist | corner | outer path | half periods | result |
|---|---|---|---|---|
| RTL | ss | short | 566 | pass |
| RTL | ss | long | 566 | pass |
| RTL | tt | short | 566 | pass |
| RTL | ff | short | 566 | pass |

`build/venv/bin/jacsize logic designs/dco --netlist build/control/dco_control.v --sdf 'build/control/dco_control_{corner}.sdf'`

| netlist | corner | outer path | half periods | result |
|---|---|---|---|---|
| routed, SDF build/control/dco_control_tt.sdf | tt | short | 566 | pass |
| routed, SDF build/control/dco_control_tt.sdf | tt | long | 566 | pass |
| routed, SDF build/control/dco_control_ss.sdf | ss | short | 566 | pass |
| routed, SDF build/control/dco_control_ff.sdf | ff | short | 566 | pass |

With every cell delay of the typical SDF times 3 the testbench fails, so the annotation reaches the cells.

## Timing

The study holds each path of the unit to the budget that the ring gives it at the slow, typical and fast Liberty. The exit decision is held to one pass, because the counted RT edge is the demux's own input edge, and to the round trip of the design window as well.

<!-- timing: begin -->
| check | corner | worst path | delay ps | limit ps | slack ps | met |
|---|---|---|---|---|---|---|
| exit decision within a pass | tt | exit_count1_mux to MUX_SEL | 430.0 | at most 475.0 | +45.0 | yes |
| exit decision within a round trip | tt | exit_count1_mux to MUX_SEL | 430.0 | at most 950.0 | +520.0 | yes |
| exit hold at the demux | tt | exit_count0_demux to DEMUX_SEL | 371.0 | at least 108.0 | +263.0 | yes |
| exit hold at the mux | tt | exit_count0_mux to MUX_SEL | 381.3 | at least 198.4 | +182.9 | yes |
| entry, demux inner before pass 1 | tt | entry_demux to DEMUX_SEL | 329.0 | at most 367.0 | +38.0 | yes |
| entry, mux after the entering edge | tt | entry_mux to MUX_SEL | 206.1 | at least 90.4 | +115.7 | yes |
| entry, mux inner within a pass | tt | entry_mux to MUX_SEL | 346.6 | at most 475.0 | +128.4 | yes |
| counter release before the first count | tt | release to u_counter0_g_bit_0__u_flop/RESET_B | 417.2 (recovery 140.8) | at most 842.0 | +424.8 | yes |
| load of counter 1 within the shortest half | tt | load_counter1 to DEMUX_SEL | 694.9 | at most 1335.7 | +640.8 | yes |
| load of counter 0 within the shortest half | tt | load_counter0 to DEMUX_SEL | 773.6 | at most 1335.7 | +562.1 | yes |
| applied codes within a pass | tt | fine_codes to F2Q[3] | 440.8 | at most 475.0 | +34.2 | yes |
| exit decision within a pass | ss | exit_count1_mux to MUX_SEL | 690.2 | at most 766.1 | +76.0 | yes |
| exit decision within a round trip | ss | exit_count1_mux to MUX_SEL | 690.2 | at most 1532.3 | +842.1 | yes |
| exit hold at the demux | ss | exit_count0_demux to DEMUX_SEL | 599.3 | at least 177.1 | +422.2 | yes |
| exit hold at the mux | ss | exit_count0_mux to MUX_SEL | 616.2 | at least 320.8 | +295.4 | yes |
| entry, demux inner before pass 1 | ss | entry_demux to DEMUX_SEL | 517.0 | at most 589.0 | +72.0 | yes |
| entry, mux after the entering edge | ss | entry_mux to MUX_SEL | 321.7 | at least 143.7 | +178.0 | yes |
| entry, mux inner within a pass | ss | entry_mux to MUX_SEL | 544.4 | at most 766.1 | +221.8 | yes |
| counter release before the first count | ss | release to u_counter0_g_bit_0__u_flop/RESET_B | 677.6 (recovery 241.7) | at most 1355.2 | +677.6 | yes |
| load of counter 1 within the shortest half | ss | load_counter1 to DEMUX_SEL | 1089.0 | at most 2143.7 | +1054.7 | yes |
| load of counter 0 within the shortest half | ss | load_counter0 to DEMUX_SEL | 1207.0 | at most 2143.7 | +936.7 | yes |
| applied codes within a pass | ss | fine_codes to F2Q[3] | 691.7 | at most 766.1 | +74.4 | yes |
| exit decision within a pass | ff | exit_count1_mux to MUX_SEL | 286.5 | at most 313.0 | +26.5 | yes |
| exit decision within a round trip | ff | exit_count1_mux to MUX_SEL | 286.5 | at most 626.0 | +339.5 | yes |
| exit hold at the demux | ff | exit_count0_demux to DEMUX_SEL | 243.9 | at least 65.8 | +178.1 | yes |
| exit hold at the mux | ff | exit_count0_mux to MUX_SEL | 250.9 | at least 125.0 | +125.9 | yes |
| entry, demux inner before pass 1 | ff | entry_demux to DEMUX_SEL | 216.2 | at most 247.2 | +31.0 | yes |
| entry, mux after the entering edge | ff | entry_mux to MUX_SEL | 131.7 | at least 59.2 | +72.5 | yes |
| entry, mux inner within a pass | ff | entry_mux to MUX_SEL | 227.7 | at most 313.0 | +85.3 | yes |
| counter release before the first count | ff | release to u_counter0_g_bit_6__u_flop/RESET_B | 275.6 (recovery 86.2) | at most 560.2 | +284.6 | yes |
| load of counter 1 within the shortest half | ff | load_counter1 to DEMUX_SEL | 459.9 | at most 868.2 | +408.4 | yes |
| load of counter 0 within the shortest half | ff | load_counter0 to DEMUX_SEL | 509.7 | at most 868.2 | +358.5 | yes |
| applied codes within a pass | ff | fine_codes to F2Q[3] | 291.6 | at most 313.0 | +21.4 | yes |

Limits, with figures from `designs/dco/control/timing.toml`:

- exit decision within a pass: max path, limit one_pass
- exit decision within a round trip: max path, limit round_trip
- exit hold at the demux: min path, limit demux
- exit hold at the mux: min path, limit demux + mux
- entry, demux inner before pass 1: max path, limit one_pass - demux
- entry, mux after the entering edge: min path, limit mux
- entry, mux inner within a pass: max path, limit one_pass
- counter release before the first count: recovery path, limit round_trip - demux
- load of counter 1 within the shortest half: max path, limit shortest_half
- load of counter 0 within the shortest half: max path, limit shortest_half
- applied codes within a pass: max path, limit one_pass

Liberty: tt `sg13g2_stdcell_typ_1p20V_25C.lib`, ss `sg13g2_stdcell_slow_1p08V_125C.lib`, ff `sg13g2_stdcell_fast_1p32V_m40C.lib`.
Parasitics: `build/control/dco_control.spef`, read at every corner.
Result: all 33 checks met.

Command, run from the repository root:

    build/venv/bin/jacsize timing designs/dco --netlist build/control/dco_control.v --report runs/control.md
<!-- timing: end -->

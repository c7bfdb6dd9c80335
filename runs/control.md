# Control unit

These are the figures of the DCO's control unit ("Control unit of the DCO", `docs/control.md`) as routed from `designs/dco/rtl/dco_control.v` by `make control`. Each table names the command that made it, run from the repository root on 2026-12-24.

## Size

| figure | value |
|---|---|
| cells that hold devices | 210, of which 61 flops (21 sg13g2_dfrbp_1, 38 sg13g2_dfrbpq_1, 2 sg13g2_dfrbpq_2) and 4 clock gates |
| fill | 58 sg13g2_fill_1 and 442 sg13g2_fill_2 |
| cell area | 4844 um2 |
| block (die) | 87.2 um by 87.2 um, 7602 um2, with 74 % of the core taken by cells |

The cell counts and the cell area come from `make control` (Yosys's statistics in `build/control/synth_stat.txt` and the routed DEF), and the block's size from the routed DEF, which `signoff run signoff/dco.toml` reports as the figure dco_control.area_um2 when it passes drc, lvs and pex for the block. The routed netlist equals the synthesised one in every cell that holds devices (`jacsize netlist-check`, run by `make control`). The build in a clean clone (the CI run of commit 64f74b2) gave the same DEF and routed netlist byte for byte as the build in the working checkout, with OpenROAD on four threads.

## Testbench

Every half period is checked against 2k + 1 passes, with the loads, code changes and EN cases of `designs/dco/rtl/dco_control_tb.v`. On the routed netlist the testbench also fails an exit flop whose D moves within its set-up time before a counted edge, and prints the least slack it saw. That slack is the margin of the count near zero (bits 0 and 1 and the decode of a count of one within a round trip), which the timing study does not trace, because STA times no path through the ripple clock of bit 1.

`build/venv/bin/jacsize logic designs/dco`

| netlist | corner | outer path | half periods | least exit set-up slack ns | result |
|---|---|---|---|---|---|
| RTL | ss | short | 609 |  | pass |
| RTL | ss | long | 609 |  | pass |
| RTL | tt | short | 609 |  | pass |
| RTL | ff | short | 611 |  | pass |

`build/venv/bin/jacsize logic designs/dco --netlist build/control/dco_control.v --sdf 'build/control/dco_control_{corner}.sdf'`

| netlist | corner | outer path | half periods | least exit set-up slack ns | result |
|---|---|---|---|---|---|
| routed, SDF build/control/dco_control_tt.sdf | tt | short | 609 | 0.060 | pass |
| routed, SDF build/control/dco_control_tt.sdf | tt | long | 609 | 0.060 | pass |
| routed, SDF build/control/dco_control_ss.sdf | ss | short | 609 | 0.082 | pass |
| routed, SDF build/control/dco_control_ff.sdf | ff | short | 611 | 0.046 | pass |

With every cell delay of the typical SDF times 3 the testbench fails, so the annotation reaches the cells.

## Timing

The study holds each path of the unit to the budget that the ring gives it at the slow, typical and fast Liberty. The exit decision is held to one pass, because the counted RT edge is the demux's own input edge, and to the round trip of the design window as well.

<!-- timing: begin -->
| check | corner | worst path | delay ps | limit ps | slack ps | met |
|---|---|---|---|---|---|---|
| exit decision within a pass | tt | exit_count1_demux to DEMUX_SEL | 429.2 | at most 475.0 | +45.8 | yes |
| exit decision within a round trip | tt | exit_count1_mux to MUX_SEL | 446.2 | at most 950.0 | +503.8 | yes |
| exit hold at the demux | tt | exit_count0_demux to DEMUX_SEL | 374.9 | at least 108.0 | +266.9 | yes |
| exit hold at the mux | tt | exit_count0_mux to MUX_SEL | 392.5 | at least 198.4 | +194.1 | yes |
| entry, demux inner before pass 1 | tt | entry_demux to DEMUX_SEL | 314.5 | at most 367.0 | +52.5 | yes |
| entry, mux after the entering edge | tt | entry_mux to MUX_SEL | 207.9 | at least 90.4 | +117.5 | yes |
| entry, mux inner within a pass | tt | entry_mux to MUX_SEL | 344.2 | at most 475.0 | +130.8 | yes |
| counter release before the first count | tt | release to u_counter0_g_bit_2__u_flop/RESET_B | 510.2 (recovery 136.8) | at most 842.0 | +331.8 | yes |
| load of counter 1 within the shortest half | tt | load_counter1 to DEMUX_SEL | 1269.0 | at most 1335.7 | +66.7 | yes |
| load of counter 0 within the shortest half | tt | load_counter0 to DEMUX_SEL | 844.3 | at most 1335.7 | +491.4 | yes |
| applied codes within a pass | tt | fine_codes to F2Q[1] | 438.7 | at most 475.0 | +36.3 | yes |
| exit decision within a pass | ss | exit_count1_demux to DEMUX_SEL | 687.2 | at most 766.1 | +79.0 | yes |
| exit decision within a round trip | ss | exit_count1_mux to MUX_SEL | 714.9 | at most 1532.3 | +817.4 | yes |
| exit hold at the demux | ss | exit_count0_demux to DEMUX_SEL | 604.8 | at least 177.1 | +427.7 | yes |
| exit hold at the mux | ss | exit_count0_mux to MUX_SEL | 633.6 | at least 320.8 | +312.8 | yes |
| entry, demux inner before pass 1 | ss | entry_demux to DEMUX_SEL | 493.5 | at most 589.0 | +95.5 | yes |
| entry, mux after the entering edge | ss | entry_mux to MUX_SEL | 324.7 | at least 143.7 | +181.0 | yes |
| entry, mux inner within a pass | ss | entry_mux to MUX_SEL | 539.8 | at most 766.1 | +226.3 | yes |
| counter release before the first count | ss | release to u_counter0_g_bit_0__u_flop/RESET_B | 817.5 (recovery 236.0) | at most 1355.2 | +537.7 | yes |
| load of counter 1 within the shortest half | ss | load_counter1 to DEMUX_SEL | 1996.0 | at most 2143.7 | +147.6 | yes |
| load of counter 0 within the shortest half | ss | load_counter0 to DEMUX_SEL | 1320.0 | at most 2143.7 | +823.7 | yes |
| applied codes within a pass | ss | fine_codes to F2Q[1] | 687.6 | at most 766.1 | +78.5 | yes |
| exit decision within a pass | ff | exit_count1_demux to DEMUX_SEL | 285.7 | at most 313.0 | +27.3 | yes |
| exit decision within a round trip | ff | exit_count1_mux to MUX_SEL | 297.4 | at most 626.0 | +328.6 | yes |
| exit hold at the demux | ff | exit_count0_demux to DEMUX_SEL | 246.1 | at least 65.8 | +180.3 | yes |
| exit hold at the mux | ff | exit_count0_mux to MUX_SEL | 258.2 | at least 125.0 | +133.2 | yes |
| entry, demux inner before pass 1 | ff | entry_demux to DEMUX_SEL | 207.4 | at most 247.2 | +39.8 | yes |
| entry, mux after the entering edge | ff | entry_mux to MUX_SEL | 132.8 | at least 59.2 | +73.6 | yes |
| entry, mux inner within a pass | ff | entry_mux to MUX_SEL | 226.5 | at most 313.0 | +86.5 | yes |
| counter release before the first count | ff | release to u_counter0_g_bit_7__u_flop/RESET_B | 335.7 (recovery 85.4) | at most 560.2 | +224.5 | yes |
| load of counter 1 within the shortest half | ff | load_counter1 to DEMUX_SEL | 842.1 | at most 868.2 | +26.1 | yes |
| load of counter 0 within the shortest half | ff | load_counter0 to DEMUX_SEL | 559.0 | at most 868.2 | +309.2 | yes |
| applied codes within a pass | ff | fine_codes to F1Q[6] | 291.7 | at most 313.0 | +21.3 | yes |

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

<!-- energy: begin -->
Energy per count of counter 0 at tt (1.2 V, 27 C in ngspice, the 25 C Liberty in OpenSTA), over 32 round trips of 950 ps after 4 that let the release settle, in fJ.

| source | internal | switching | leakage | dynamic | dynamic over transistor level |
|---|---|---|---|---|---|
| ngspice, routed netlist with the SPEF wiring | | | 0.2 | 180.7 | 1 |
| OpenSTA internal energy, Q_N arcs of the counter flops held | 250.1 | | | 250.1 | 1.38 |
| hand, C V^2 of the nets and the cells' nodes | 117.2 | 56.3 | | 173.5 | 0.96 |
| OpenSTA report_power as run, typical Liberty | 314.7 | 48.4 | 0.1 | 363.0 | 2.01 |

The transistor-level leakage is the supply current of a quiet window after the ring stops, and it is left out of the dynamic figure. The Liberty's internal energy is checked with the Q_N arcs of the counter flops held, so each clock-to-output event counts once, and without OpenSTA's switching power, which the internal tables already hold. The last row, OpenSTA's report as run, is not checked, because it counts both of these twice (below).

The hand figure is 11.1 fJ of SPEF wiring, 31.4 fJ of Liberty input pins and 13.8 fJ of output junctions on the nets, and 117.2 fJ on the cells' own nodes (unit figures of the kit's devices). It leaves out short-circuit current.

The ring drives 13.67 fC into RT per round trip, 16.4 fJ from its own supply, against 13.8 fJ for the RT wire and input pins by hand. This is not part of the figures above.

One toggle of the counter's first flop (u_counter0_g_bit_0__u_flop) in OpenSTA, split by pin, against the kit flop's toggle in ngspice, in fJ:

| Q arcs | Q_N arcs | CLK pin | D pin | switching | sum | ngspice, `designs/dco/benches/flop_toggle.sp` |
|---|---|---|---|---|---|---|
| 34.7 | 32.6 | 45.3 | 7.1 | 8.1 | 127.9 | 51.5 |

The pins are split by holding Q_N (of every counter flop), then D and then Q still, each step taking out that pin's own internal energy. The CLK pin is what is left. The ngspice toggle has Q loaded by one CLK pin and no wiring.

The Liberty figure counts three things twice:

- The Q and the Q_N arcs each carry the energy of the whole clock-to-output event, as the split shows.
- The internal tables already hold the output load's CV^2/2. The Q arc grows by 0.755 pJ per pF of load (100 ps clock, 1 to 23.4 fF) against V^2/2 = 0.720 pJ per pF, and OpenSTA adds the load again as switching power.
- OpenSTA sums every internal_power group of an input pin, the flop's CLK group without a when condition at full weight and the conditional groups at the product of the pin duties taken as independent, so the unconditional group's energy comes on top of the conditional groups' share.

Every figure that is checked must lie within a factor of 1.6 of the transistor-level one. Result: both comparisons pass.
The ngspice run took 138 s on one core.

Inputs: `build/control/dco_control.v`, `build/control/dco_control.spice`, `build/control/dco_control.spef`, Liberty `sg13g2_stdcell_typ_1p20V_25C.lib`.

Command, run from the repository root:

    build/venv/bin/jacsize energy designs/dco --control build/control --report runs/control.md
<!-- energy: end -->

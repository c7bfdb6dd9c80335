# Control unit

These are the figures of the DCO's control unit ("Control unit of the DCO", `doc/control.md`) as routed from `designs/dco/rtl/dco_control.v` by `make control`. Each table names the command that made it, run from the repository root on 2026-12-24.

## Size

| figure | value |
|---|---|
| cells that hold devices | 256, of which 70 flops (10 sg13g2_sdfbbp_1, 4 sg13g2_dfrbp_1, 56 sg13g2_dfrbpq_1), 3 latches (sg13g2_dlhrq_1) and 6 clock gates |
| fill | 88 sg13g2_fill_1 and 692 sg13g2_fill_2 |
| cell area | 5733 um2 |
| block (die) | 97.2 um by 97.2 um, 9449 um2, at a placement utilisation of 66 % |

The cell counts and the cell area come from `make control` (Yosys's statistics in `build/control/synth_stat.txt` and the routed DEF), and the block's size from the routed DEF, which `signoff run signoff/dco.toml` reports as the figure dco_control.area_um2 (9448.8 um2 in the CI runs of commits 0d202cc and 6e39b1c, which passed drc, lvs and pex for the block). The routed netlist equals the synthesised one in every cell that holds devices (`jacsize netlist-check`, run by `make control`). The earlier unit of two counters took 4844 um2 of cells in a 7602 um2 block. The single counter is smaller, and the load registers, the staged coarse code and the live latches make up the rest.

## Testbench

Every half period is checked against 2k + 1 passes, with the loads, code changes and EN cases of `designs/dco/rtl/dco_control_tb.v`, and every pass of a half but the last must find the demux inner while the last finds it outer. The cases added for the opened window are C1 stepped on the running ring from 0 to 2 and 3 and from 1 to 2, 3 and 4 during half 0 and from 0 to 2 and from 1 to 3 during half 1, EN raised with C1 = 1 and with C1 = 2, and the latched exit at C1 = 1, 2, 3 and 1023. The loop model has the inner return and the LEAD tap, and its mux, STDC and demux delays are the budget figures of `designs/dco/control/loops.toml`, so pass 1 reaches the demux after the shortest t_mux + t_stdc of each corner. On the routed netlist the testbench also fails a count decode that moves within the prime latch's time before a rising RT of a counting half 1 and prints the least slack it saw.

`build/venv/bin/jacsize logic designs/dco`

| netlist | corner | outer path | half periods | least prime set-up slack ns | result |
|---|---|---|---|---|---|
| RTL | ss | short | 729 |  | pass |
| RTL | ss | long | 729 |  | pass |
| RTL | tt | short | 734 |  | pass |
| RTL | ff | short | 744 |  | pass |

`build/venv/bin/jacsize logic designs/dco --netlist build/control/dco_control.v --sdf 'build/control/dco_control_{corner}.sdf'`

| netlist | corner | outer path | half periods | least prime set-up slack ns | result |
|---|---|---|---|---|---|
| routed, SDF build/control/dco_control_tt.sdf | tt | short | 734 | 0.243 | pass |
| routed, SDF build/control/dco_control_tt.sdf | tt | long | 729 | 0.243 | pass |
| routed, SDF build/control/dco_control_ss.sdf | ss | short | 729 | 0.416 | pass |
| routed, SDF build/control/dco_control_ff.sdf | ff | short | 744 | 0.134 | pass |

With every cell delay of the typical SDF times 3 the testbench fails, so the annotation reaches the cells.

Each planted bug of `tests/cases/control_bugs/` fails the RTL testbench at ss (`tests/test_logic.py`), among them `demux_select_at_entry`, which raises DEMUX_SEL at the entry as the earlier unit did. One is a listed miss in `tests/cases/control_bugs/misses.toml`: `selects_ignore_exit0` drops the exit gate of half 0 from the demux select, whose live latch still turns it outer a reset delay later, and a zero-delay run with one lumped select delay cannot see the lost margin.

## Timing

The study holds each path of the unit to the budget that the ring gives it at the slow, typical and fast Liberty. The budgets are the targets of "jacsize architecture" (section Opening the window), scaled to ss and ff by the committed prediction, and `designs/dco/control/timing.toml` names the source of each. Every query runs in an STA session of its own.

<!-- timing: begin -->
| check | corner | worst path | delay ps | limit ps | slack ps | met |
|---|---|---|---|---|---|---|
| exit decision within a pass | tt | exit_half0_demux to DEMUX_SEL | 351.5 | at most 482.2 | +130.7 | yes |
| exit hold at the demux | tt | exit_half1_demux to DEMUX_SEL | 297.5 | at least 97.3 | +200.2 | yes |
| exit at the mux before the exit pass returns | tt | exit_half0_mux to MUX_SEL | 541.7 | at most 680.7 | +139.0 | yes |
| exit hold at the mux | tt | exit_half1_mux to MUX_SEL | 460.1 | at least 296.0 | +164.1 | yes |
| live latch of half 0 cleared within a pass | tt | clear_half0 to u_live0/RESET_B | 260.0 | at most 362.2 | +102.2 | yes |
| demux inner before pass 1 of the next half | tt | turn_half0_demux to DEMUX_SEL | 572.2 | at most 881.7 | +309.5 | yes |
| entry, mux after the entering edge | tt | entry_mux to MUX_SEL | 170.8 | at least 97.5 | +73.3 | yes |
| entry, mux inner before pass 1 returns | tt | entry_mux to MUX_SEL | 203.4 | at most 482.2 | +278.8 | yes |
| counter release before the first count | tt | release to u_counter_g_bit_0__u_flop/RESET_B | 584.4 (recovery 25.9) | at most 881.7 | +297.3 | yes |
| decode and exit of half 0 within a round trip | tt | decode_exit to DEMUX_SEL | 679.6 | at most 964.4 | +284.8 | yes |
| decode of half 1 within a round trip | tt | decode to u_armed/B | 396.7 | at most 614.4 | +217.7 | yes |
| ripple, decode and exit of half 0 within two round trips | tt | ripple_exit to DEMUX_SEL | 1755.7 | at most 1928.8 | +173.1 | yes |
| ripple and decode of half 1 within two round trips | tt | ripple_decode to u_armed/B | 1433.0 | at most 1578.8 | +145.8 | yes |
| prime to the demux within a round trip | tt | prime_half1 to DEMUX_SEL | 532.6 | at most 964.4 | +431.8 | yes |
| load within the shortest half | tt | load_half1 to u_counter_g_bit_0__u_flop/SET_B | 834.9 | at most 1218.9 | +384.0 | yes |
| load choice before the release | tt | load_select to u_counter_g_bit_0__u_flop/SET_B | 284.9 | at most 620.9 | +336.0 | yes |
| half-0 load within a period | tt | c1_to_load0 to u_load0_g_bit_10__u_flop/D | 970.7 | at most 2437.8 | +1467.1 | yes |
| half-1 load sum within a period | tt | c1_to_load1 to u_load1_g_bit_9__u_flop/D | 1695.0 | at most 2437.8 | +742.8 | yes |
| coarse code within the bypass pass | tt | coarse_codes to C2Q[4] | 178.7 | at most 381.0 | +202.3 | yes |
| fine codes within the shortest half | tt | fine_codes to F2Q[5] | 468.3 | at most 1218.9 | +750.6 | yes |
| exit decision within a pass | ss | exit_half0_demux to DEMUX_SEL | 557.3 | at most 774.2 | +216.9 | yes |
| exit hold at the demux | ss | exit_half1_demux to DEMUX_SEL | 481.4 | at least 163.9 | +317.5 | yes |
| exit at the mux before the exit pass returns | ss | exit_half0_mux to MUX_SEL | 870.5 | at most 1099.9 | +229.4 | yes |
| exit hold at the mux | ss | exit_half1_mux to MUX_SEL | 746.8 | at least 480.0 | +266.8 | yes |
| live latch of half 0 cleared within a pass | ss | clear_half0 to u_live0/RESET_B | 415.7 | at most 614.2 | +198.5 | yes |
| demux inner before pass 1 of the next half | ss | turn_half0_demux to DEMUX_SEL | 902.1 | at most 1409.4 | +507.3 | yes |
| entry, mux after the entering edge | ss | entry_mux to MUX_SEL | 269.8 | at least 154.4 | +115.4 | yes |
| entry, mux inner before pass 1 returns | ss | entry_mux to MUX_SEL | 320.6 | at most 774.2 | +453.6 | yes |
| counter release before the first count | ss | release to u_counter_g_bit_0__u_flop/RESET_B | 917.5 (recovery 32.0) | at most 1409.4 | +491.9 | yes |
| decode and exit of half 0 within a round trip | ss | decode_exit to DEMUX_SEL | 1076.0 | at most 1548.5 | +472.5 | yes |
| decode of half 1 within a round trip | ss | decode to u_armed/B | 635.4 | at most 1028.5 | +393.1 | yes |
| ripple, decode and exit of half 0 within two round trips | ss | ripple_exit to DEMUX_SEL | 2790.9 | at most 3097.0 | +306.1 | yes |
| ripple and decode of half 1 within two round trips | ss | ripple_decode to u_armed/B | 2286.9 | at most 2577.0 | +290.1 | yes |
| prime to the demux within a round trip | ss | prime_half1 to DEMUX_SEL | 846.8 | at most 1548.5 | +701.7 | yes |
| load within the shortest half | ss | load_half1 to u_counter_g_bit_0__u_flop/SET_B | 1288.0 | at most 1948.3 | +660.3 | yes |
| load choice before the release | ss | load_select to u_counter_g_bit_0__u_flop/SET_B | 431.1 | at most 987.5 | +556.4 | yes |
| half-0 load within a period | ss | c1_to_load0 to u_load0_g_bit_10__u_flop/D | 1514.0 | at most 3896.6 | +2382.6 | yes |
| half-1 load sum within a period | ss | c1_to_load1 to u_load1_g_bit_9__u_flop/D | 2629.0 | at most 3896.6 | +1267.6 | yes |
| coarse code within the bypass pass | ss | coarse_codes to C2Q[4] | 283.1 | at most 612.5 | +329.4 | yes |
| fine codes within the shortest half | ss | fine_codes to F2Q[5] | 712.6 | at most 1948.3 | +1235.7 | yes |
| exit decision within a pass | ff | exit_half0_demux to DEMUX_SEL | 232.1 | at most 309.2 | +77.2 | yes |
| exit hold at the demux | ff | exit_half1_demux to DEMUX_SEL | 199.2 | at least 56.8 | +142.4 | yes |
| exit at the mux before the exit pass returns | ff | exit_half0_mux to MUX_SEL | 355.7 | at most 432.8 | +77.1 | yes |
| exit hold at the mux | ff | exit_half1_mux to MUX_SEL | 304.6 | at least 187.6 | +117.0 | yes |
| live latch of half 0 cleared within a pass | ff | clear_half0 to u_live0/RESET_B | 166.2 | at most 219.2 | +53.1 | yes |
| demux inner before pass 1 of the next half | ff | turn_half0_demux to DEMUX_SEL | 376.2 | at most 566.8 | +190.6 | yes |
| entry, mux after the entering edge | ff | entry_mux to MUX_SEL | 113.9 | at least 64.1 | +49.8 | yes |
| entry, mux inner before pass 1 returns | ff | entry_mux to MUX_SEL | 136.4 | at most 309.2 | +172.8 | yes |
| counter release before the first count | ff | release to u_counter_g_bit_0__u_flop/RESET_B | 392.4 (recovery 21.1) | at most 566.8 | +174.3 | yes |
| decode and exit of half 0 within a round trip | ff | decode_exit to DEMUX_SEL | 453.8 | at most 618.5 | +164.7 | yes |
| decode of half 1 within a round trip | ff | decode to u_armed/B | 260.5 | at most 378.5 | +118.0 | yes |
| ripple, decode and exit of half 0 within two round trips | ff | ripple_exit to DEMUX_SEL | 1156.8 | at most 1237.0 | +80.2 | yes |
| ripple and decode of half 1 within two round trips | ff | ripple_decode to u_armed/B | 939.6 | at most 997.0 | +57.4 | yes |
| prime to the demux within a round trip | ff | prime_half1 to DEMUX_SEL | 351.6 | at most 618.5 | +266.9 | yes |
| load within the shortest half | ff | load_half1 to u_counter_g_bit_9__u_flop/SET_B | 561.9 | at most 786.3 | +224.4 | yes |
| load choice before the release | ff | load_select to u_counter_g_bit_0__u_flop/SET_B | 195.8 | at most 405.2 | +209.4 | yes |
| half-0 load within a period | ff | c1_to_load0 to u_load0_g_bit_10__u_flop/D | 652.8 | at most 1572.6 | +919.8 | yes |
| half-1 load sum within a period | ff | c1_to_load1 to u_load1_g_bit_9__u_flop/D | 1128.0 | at most 1572.6 | +444.6 | yes |
| coarse code within the bypass pass | ff | coarse_codes to C2Q[4] | 116.1 | at most 242.5 | +126.4 | yes |
| fine codes within the shortest half | ff | fine_codes to F2Q[5] | 320.1 | at most 786.3 | +466.2 | yes |

Limits, with figures from `designs/dco/control/timing.toml`:

- exit decision within a pass: max path, limit one_pass
- exit hold at the demux: min path, limit demux
- exit at the mux before the exit pass returns: max path, limit one_pass + demux + inner_return
- exit hold at the mux: min path, limit demux + inner_return + mux
- live latch of half 0 cleared within a pass: max path, limit one_pass - clear
- demux inner before pass 1 of the next half: max path, limit first_after_lead
- entry, mux after the entering edge: min path, limit mux
- entry, mux inner before pass 1 returns: max path, limit one_pass
- counter release before the first count: recovery path, limit first_after_lead
- decode and exit of half 0 within a round trip: max path, limit round_trip
- decode of half 1 within a round trip: max path, limit round_trip - prime
- ripple, decode and exit of half 0 within two round trips: max path, limit 2 * round_trip
- ripple and decode of half 1 within two round trips: max path, limit 2 * round_trip - prime
- prime to the demux within a round trip: max path, limit round_trip
- load within the shortest half: max path, limit shortest_half
- load choice before the release: max path, limit load_window
- half-0 load within a period: max path, limit period_fastest
- half-1 load sum within a period: max path, limit period_fastest
- coarse code within the bypass pass: max path, limit bypass_pass
- fine codes within the shortest half: max path, limit shortest_half

Liberty: tt `sg13g2_stdcell_typ_1p20V_25C.lib`, ss `sg13g2_stdcell_slow_1p08V_125C.lib`, ff `sg13g2_stdcell_fast_1p32V_m40C.lib`.
Parasitics: `build/control/dco_control.spef`, read at every corner.
Result: all 60 checks met.

Command, run from the repository root:

    build/venv/bin/jacsize timing designs/dco --netlist build/control/dco_control.v --record --report runs/control.md
<!-- timing: end -->

## Energy per count

The count path was rebuilt for the 120 fJ per count of the plan. Each arrangement tried was routed and run with `build/venv/bin/jacsize energy designs/dco --control build/control` at tt, with the same round trip of 800 ps except the first, and the last is the one kept:

| arrangement | energy per count, ngspice | run |
|---|---|---|
| two counters of sg13g2_dfrbp_1, count = q ^ load with an XOR in every ripple link, exit flop sg13g2_dfrbpq_2 on the count clock, each counter clocked through a NAND2 of RT | 180.7 fJ | this file at commit 8876787, t_rt 950 ps |
| two counters of sg13g2_sdfbbp_1 loaded by set and reset, no XOR, exit through a prime latch and a live latch, each counter clocked through a NAND2 or OR2 of RT and ENTRY with four gate pins on that clock | 155.4 fJ | a scratch build of this change, not kept |
| one counter of sg13g2_sdfbbp_1 clocked by RT itself, loaded by set and reset with the load of the half to come, the armed NOR2 of RT and the count the only other gate on RT, the demux turned inner from LEAD | 124.4 fJ | the energy block below |

The target is not reached: the kept arrangement is 4.4 fJ over it. Its whole figure is the ten flops' own ripple (bit 0 62.1 fJ, the other bits 62.2 fJ). The ngspice toggle of one sg13g2_sdfbbp_1 with one clock pin on Q is 55.4 fJ (`designs/dco/benches/counter_toggle.sp`), and a down count toggles about two flops per count, so the flops alone need about 111 fJ. The rest is the wiring of the ripple nets (7.5 fJ by hand) and the decode's pin on bit 0. The load, the decode and the exit, and the code registers draw leakage only while the counter counts. No gate steers RT any more: the ring charges bit 0's clock pin and the armed gate's input, 13.5 fJ per round trip from its own supply, which belongs to the ring's energy per round trip.

<!-- energy: begin -->
Energy per count of the counter at tt (1.2 V, 27 C in ngspice, the 25 C Liberty in OpenSTA), over 32 round trips of 800 ps after 4 that let the release settle, in fJ.

| source | internal | switching | leakage | dynamic | dynamic over transistor level |
|---|---|---|---|---|---|
| ngspice, routed netlist with the SPEF wiring | | | 0.4 | 124.4 | 1 |
| OpenSTA internal energy, Q_N arcs of the counter flops held | 128.8 | | | 128.8 | 1.03 |
| hand, C V^2 of the nets and the cells' nodes | 109.4 | 22.9 | | 132.2 | 1.06 |
| OpenSTA report_power as run, typical Liberty | 160.9 | 19.5 | 0.1 | 180.4 | 1.45 |

The transistor-level leakage is the supply current of a quiet window after the ring stops, and it is left out of the dynamic figure. The Liberty's internal energy is checked with the Q_N arcs of the counter flops held, so each clock-to-output event counts once, and without OpenSTA's switching power, which the internal tables already hold. The last row, OpenSTA's report as run, is not checked, because it counts both of these twice (below).

The hand figure is 7.5 fJ of SPEF wiring, 11.0 fJ of Liberty input pins and 4.3 fJ of output junctions on the nets, and 109.4 fJ on the cells' own nodes (unit figures of the kit's devices). It leaves out short-circuit current.

By part, each on a supply of its own in ngspice, leakage included, and by hand, each cell with the nets that it drives. A part under 1 fJ in both only leaks while the counter counts and is not compared:

| part | cells | ngspice | hand | hand over ngspice |
|---|---|---|---|---|
| bit 0 | 1 | 62.1 | 67.9 | 1.09 |
| the other bits | 9 | 62.2 | 64.4 | 1.03 |
| the load | 67 | 0.1 | 0.0 | not compared |
| the decode and the exit | 23 | 0.2 | 0.0 | not compared |
| the code registers and the rest | 156 | 0.2 | 0.0 | not compared |
| the whole block | 256 | 124.9 | 132.2 | |

RT reaches the counter's first flop and the armed gate with no gate of its own between, so the steering of RT is the charge that the ring drives into RT: 11.21 fC per round trip, 13.5 fJ from the ring's supply, against 12.5 fJ for the RT wire and input pins by hand. This is not part of the figures above.

One toggle of the counter's first flop (u_counter_g_bit_0__u_flop) in OpenSTA, split by pin, against the kit flop's toggle in ngspice, in fJ:

| Q arcs | Q_N arcs | CLK pin | D pin | switching | sum | ngspice, `designs/dco/benches/counter_toggle.sp` |
|---|---|---|---|---|---|---|
| 16.3 | 16.3 | 31.7 | 16.9 | 10.8 | 92.0 | 55.4 |

The pins are split by holding Q_N (of every counter flop), then D and then Q still, each step taking out that pin's own internal energy. The CLK pin is what is left. The ngspice toggle has Q loaded by one CLK pin and no wiring.

The Liberty figure counts three things twice:

- The Q and the Q_N arcs each carry the energy of the whole clock-to-output event, as the split shows.
- The internal tables already hold the output load's CV^2/2. The Q arc grows by 0.016 pJ per pF of load (100 ps clock, 1 to 23.4 fF) against V^2/2 = 0.720 pJ per pF, and OpenSTA adds the load again as switching power.
- OpenSTA sums every internal_power group of an input pin, the flop's CLK group without a when condition at full weight and the conditional groups at the product of the pin duties taken as independent, so the unconditional group's energy comes on top of the conditional groups' share.

Every figure that is checked, the parts' hand figures included, must lie within a factor of 1.6 of the transistor-level one. Result: every comparison passes.
The ngspice run took 162 s on one core.

Inputs: `build/control/dco_control.v`, `build/control/dco_control.spice`, `build/control/dco_control.spef`, Liberty `sg13g2_stdcell_typ_1p20V_25C.lib`.

Command, run from the repository root:

    build/venv/bin/jacsize energy designs/dco --control build/control --report runs/control.md
<!-- energy: end -->

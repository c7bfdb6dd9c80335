# Control unit of the DCO

The control unit sequences the cycle-controlled delay stage (CCDS). It registers the four codes, splits C1 over the two half periods, counts inner-ring round trips and drives the mux and demux selects. It is Verilog in `designs/dco/rtl/dco_control.v`, mapped by Yosys to sg13g2_stdcell and placed and routed by OpenROAD as a small block with its own rails. The routed netlist is the one source for the block's LVS netlist, for STA and for later benches.

## Ports

| port | dir | function |
|---|---|---|
| EN | in | low resets every register, holds both counters and turns both selects to the outer loop |
| C1[9:0], C2[4:0], F1[6:0], F2[6:0] | in | codes, sampled at the entry of half 0 |
| RT | in | the STDC output, which the demux also receives |
| ENTRY | in | the outer loop at the mux's outer input, high through half 0 and low through half 1 |
| MUX_SEL, DEMUX_SEL | out | high selects the inner loop |
| C2Q[4:0], F1Q[6:0], F2Q[6:0] | out | the applied codes, to the coarse and fine stages |

ENTRY serves as the entry marker because its level is the phase. The ring has an odd number of inversions, so the outer edge that arrives at the mux toggles ENTRY once per half period, and the half that starts on a rising ENTRY is half 0. No phase flop is needed, and the phase can never disagree with the ring.

The unit relies on three properties of the CCDS cells, which the stage must keep:

- Between half periods RT equals ENTRY. The mux and the STDC together do not invert from the mux's outer input to RT.
- The deselected inner output of the demux follows ENTRY. Both selects turn together at an entry, so the mux reads the inner output while the demux is still turning it, and only an inner output that already carries the entry level adds no edge. A held inner output adds a pulse at every other entry.
- The deselected outer output of the demux holds its level or follows ENTRY, which is the same level there. The outer output changes level every half period, so a gate that forces it to a fixed level would add an edge to the outer loop at every other entry.
- EN low holds ENTRY and RT low, so the first entry after EN rises is the entry of half 0.

## Half periods

An edge that enters the CCDS takes one pass through mux, STDC and demux. A half with load k holds 2k + 1 passes, so the exit edge has the polarity that the outer loop expects. With the codes applied at the entry of half 0, the loads are k0 = C1[9:1] for half 0 and k1 = C1[9:1] + C1[0] for half 1, and a half whose load is zero bypasses the inner ring.

| C1 | k0 | k1 | passes in half 0 | passes in half 1 |
|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 1 | 3 |
| 2 | 1 | 1 | 3 | 3 |
| 3 | 1 | 2 | 3 | 5 |
| 1023 | 511 | 512 | 1023 | 1025 |

RT toggles on every pass. In half 0 the entering pass raises RT, so the round trips end on falling RT edges (passes 2, 4, ..., 2k). In half 1 they end on rising RT edges. Each half therefore has its own counter. Counter 0 is clocked through a NAND2 of RT and ENTRY and counts falling RT in half 0, and counter 1 through a NAND2 of the inverted RT and the inverted ENTRY and counts rising RT in half 1. The gate of the idle counter is closed through the other half. It gives one edge as it closes, because RT has the opposite level at that entry, and the counter is already held from its own exit on, so that edge moves none of its bits.

## Counters

Each counter is a ten-bit ripple down-counter of sg13g2_dfrbp_1 in which only bit 0 sees the ring. The flops reset to zero, and the count is q ^ load, so loading needs no set input. A bit toggles when the count bit below it rises, which is the borrow of a down count. A counter is held at its load (every flop in reset) from its own exit through the other half and is released at its own entry when its load is not zero. RT equals ENTRY at that moment, so the release never meets a clock edge, and the first counted edge arrives a round trip later.

The exit is armed one count before zero. The decode count == 1 (the settled upper bits, count bit 0 and an XNOR of flop bit 1 with its load bit, into one AND) settles a whole round trip ahead, and an exit flop (sg13g2_dfrbpq_2) on the same gated clock takes it at the next counted edge. The selects fall from that flop through one AOI gate, so the decision path is the clock gate, one clock-to-Q and one gate. The counted edge is the demux input's own edge, so the next pass reaches the demux one pass later, and that pass, not a round trip, is the budget that the timing study holds the path to.

The kit's only flop with set and reset, sg13g2_sdfbbp_1, is slower than sg13g2_dfrbp_1 (clock to Q 0.48 to 0.65 ns at ss, "jacsize architecture", section Counter), and a single counter reloaded between an exit and the next counted edge would change its load at the same edge that releases it. Two counters, each loaded through a whole half period while the other runs, avoid both. The counters use sg13g2_dfrbp_1, because its Q_N feeds D, where the smaller sg13g2_dfrbpq_1 would need an inverter and end up larger. The code registers are sg13g2_dfrbpq_1, the smallest flop with a reset, as the mapping chooses. Only the two exit flops are sg13g2_dfrbpq_2, whose stronger Q gives the exit path 7.5 to 10 % margin against one pass at the three corners (timing block of `runs/control.md`).

## Selects

| event | DEMUX_SEL and MUX_SEL | condition |
|---|---|---|
| entry of a counted half | rise to inner | through the phase-selected load flag, after the entering edge has passed the mux and before pass 1 reaches the demux |
| exit flop of the running half sets | fall to outer | after the counted edge has left the demux and before the next pass reaches it |
| bypassed half, or EN low | stay outer | |

Both selects come from the same logic, each from its own sg13g2_a221oi_1, which gates the exit flop of each half with the phase (ENTRY) and takes the load flag of the running half as its third term. At an entry they rise a few gate delays after ENTRY, which is longer than the mux delay, so the mux takes the inner loop only after the entering edge has passed it. At an exit they fall a clock-to-Q and a gate after the counted edge, which is longer than the demux delay. Both orders are held by minimum-delay checks in the timing study and by the hand-over assertions of the gate-level testbench.

## Code registers

The codes are sampled at the rising ENTRY of half 0, when the outer edge has left every coarse path and both fine stages. C2Q, F1Q and F2Q change within one pass of that entry, before the edge returns to the coarse stage even in a bypassed half. The coarse code, the fine codes and C1 each have a clock gate (sg13g2_lgcp_1) that passes the entry edge only when one of its codes differs from the registered value, so unchanged codes cost no clock energy. The five coarse flops take their gate's output directly, because the coarse code has the shortest deadline, and the other two gated clocks are buffered to their flops. k1 and its non-zero flag are formed from the registered C1 and settle during half 0, while counter 1 is held, so they can never disagree with it. The falling ENTRY of half 1 copies the registered C1[9:1] into k0 and its flag through a fourth gate, while counter 0 is held.

The codes are asynchronous to the ring. A code that moves within the setup time of the clock gates around the rising ENTRY may be taken in part. The registered code then differs from the input, so the whole code is taken again at the next entry of half 0, and every load follows the registered C1.

A new C2, F1 or F2 therefore takes effect at the first entry of half 0 after it is set. A new C1 is registered at the same entry and takes effect from the next half period: half 1 of the same period runs with the new k1, and the following half 0 with the new k0. The half that was running when C1 was registered keeps its count, so a change on the running ring never leaves a partly read code.

EN low resets the applied codes to the fastest valid setting (C2Q = 00001, F1Q = F2Q = 0, both loads zero), so the first period after EN rises bypasses the inner ring in half 0.

## Verification

- `designs/dco/rtl/dco_control_tb.v` runs the unit on a delay model of the inner and outer loops. It counts the passes of every half against a reference of the loads, checks the applied codes after every code step and whenever they move, counts the pulses of each clock gate against the entries at which its codes changed, ends the run when a half period outlasts the longest one, and takes EN low in the middle of a count of either half and just after an entry. `jacsize` runs it on the RTL (with a lumped decision delay on the selects) at the loop delays of `designs/dco/control/loops.toml`, and on the routed netlist with the kit's cell models and the SDF of each corner (`jacsize sdf`), where it also checks the hand-over order. The SDF's wire delays are folded into the cells they drive, because Icarus cannot apply INTERCONNECT entries, and a run with every cell delay tripled must fail, which shows that the annotation reaches the cells. Icarus checks no setup, hold or recovery time, so the testbench itself fails an exit flop whose D moves within the Liberty's set-up time before a counted edge and reports the least slack. That covers the count near zero (bits 0 and 1 and the decode of a count of one, within a round trip), which the timing study cannot trace through the ripple clock of bit 1. The other set-up, hold and recovery times are left to the timing study.
- `tests/test_logic.py` applies each planted bug of `tests/cases/control_bugs/` to a copy of the RTL and requires the testbench to fail.
- The timing study (`jacsize timing`) holds the routed block to the budgets of `designs/dco/control/timing.toml` at the slow, typical and fast Liberty. Its figures, the energy per count and the block's size are in `runs/control.md`.

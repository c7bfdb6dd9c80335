# Control unit of the DCO

The control unit sequences the cycle-controlled delay stage (CCDS). It registers the four codes, splits C1 over the two half periods, counts inner-ring round trips on one counter and drives the mux and demux selects. It is Verilog in `designs/dco/rtl/dco_control.v`, mapped by Yosys to sg13g2_stdcell and placed and routed by OpenROAD as a small block with its own rails. The routed netlist is the one source for the block's LVS netlist, for STA and for later benches.

## Ports

| port | dir | function |
|---|---|---|
| EN | in | low resets every register, clears both live latches, holds the counter and turns both selects to the outer loop |
| C1[9:0], C2[4:0], F1[6:0], F2[6:0] | in | codes |
| RT | in | the STDC output, which the demux also receives, and the counter's clock |
| LEAD | in | the outer loop at the input of FTS1, ahead of ENTRY by both fine stages |
| ENTRY | in | the outer loop at the mux's outer input, high through half 0 and low through half 1 |
| MUX_SEL, DEMUX_SEL | out | high selects the inner loop |
| C2Q[4:0], F1Q[6:0], F2Q[6:0] | out | the applied codes, to the coarse and fine stages |

ENTRY serves as the entry marker because its level is the phase. The ring has an odd number of inversions, so the outer edge that arrives at the mux toggles ENTRY once per half period, and the half that starts on a rising ENTRY is half 0. LEAD carries the same edge earlier, while it is still travelling through the fine stages.

The unit relies on these properties of the CCDS and the core:

- Between half periods RT equals ENTRY. The mux and the STDC together do not invert from the mux's outer input to RT.
- The demux's inner output is an inverter of RT that is never gated, and the inner return brings it back to the mux's inner input, so that input carries the entry level between half periods.
- The deselected outer output of the demux holds its level. The demux turns inner for the next half while the last exit edge is still travelling the outer path, so an outer output that followed anything but RT would cut that edge short.
- EN low holds ENTRY, LEAD and RT low, so the first entry after EN rises is the entry of half 0.

## Half periods

An edge that enters the CCDS takes one pass through mux, STDC and demux. A half with load k holds 2k + 1 passes, so the exit edge has the polarity that the outer loop expects. A half whose load is zero bypasses the inner ring.

| C1 | k0 | k1 | passes in half 0 | passes in half 1 |
|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 1 | 3 |
| 2 | 1 | 1 | 3 | 3 |
| 3 | 1 | 2 | 3 | 5 |
| 1023 | 511 | 512 | 1023 | 1025 |

RT toggles on every pass. The counter counts rising RT edges, which in half 0 are the odd passes (1, 3, ..., 2k - 1) and in half 1 the even passes (2, 4, ..., 2k). The last round trip of a half ends on pass 2k, a falling RT in half 0 and a rising RT in half 1, and the demux must be outer before pass 2k + 1 reaches it, half a round trip later.

## Counter

One ten-bit ripple down-counter of sg13g2_sdfbbp_1 serves both halves. Bit 0 is clocked by RT itself, and each other bit by the rise of the bit below it, which is the borrow of a down count. While no half is live the counter is held, every flop set or reset to its bit of the load of the half to come, and ENTRY picks that load: the half-1 load while ENTRY is high, the half-0 load while it is low. The live latch of the coming half releases it while LEAD and ENTRY differ, the fine stages ahead of the entry, so the release has that travel and the mux and STDC to settle before the first count. No flop is clocked by a gate of RT, and RT drives only bit 0's clock pin and one gate.

The counter runs down to 2 in either half, because a count of 2 follows a count of 3 by a fall of bit 0 alone. So the decode's last input is bit 0, and the rest of it (bit 1 high, bits 2 to 9 low, a half live) settles a round trip ahead. Half 0 starts from k0 + 2 and reaches 2 on the count of pass 2k - 1. Half 1 starts from k1 + 1 and reaches 2 on the count of pass 2k - 2.

## Exit

The armed gate is a NOR2 of RT and the decode, high in every low phase of RT at a count of 2.

- In half 0 that low phase follows pass 2k, the last round trip's edge, so the armed gate itself is the exit. With ENTRY high it turns both selects outer through one gate and clears the live latch of half 0, and the cleared latch holds the selects outer once the armed gate closes with the exit pass.
- In half 1 the low phase follows pass 2k - 1 and precedes the last round trip's rising RT. A prime latch, open while the armed gate is high and fed with the complement of ENTRY, is set there, and the rising RT of pass 2k closes the armed gate. The prime latch and the closed gate then turn the selects outer and clear the live latch of half 1, and the prime latch, held clear while half 1 is not live, keeps the exit until that latch has cleared.

The exit is taken by gates and latches, not by a flop on the ring clock, so the decision path is the armed NOR2 and one select gate.

## Selects

| event | DEMUX_SEL | MUX_SEL |
|---|---|---|
| exit of a counted half | outer, through the armed gate or the prime latch | outer, a buffer and a gate later |
| LEAD and ENTRY differ before a counted half | inner, from the live latch that LEAD opens | stays outer |
| entry of a counted half | stays inner | inner, once the entering edge has passed the mux |
| bypassed half, or EN low | stays outer | stays outer |

A live latch follows its half's flag while LEAD and ENTRY differ after the other half's exit pass and holds from its own entry. So DEMUX_SEL turns inner while the last exit edge travels from the input of FTS1 to the mux, well before pass 1 of the new half reaches the demux t_mux + t_stdc after the entry. MUX_SEL turns inner only on ENTRY, through its own inverter of ENTRY, and turns outer only after the last round trip has come back through the demux and the return and passed the mux. It follows DEMUX_SEL through a buffer and the live latches through a delay cell for that reason.

## Loads and codes

C1 is registered as C1 + 4 at the entry of half 0, through a clock gate that passes the entry only when C1 has changed, and a parity bit toggles with every update. The half-0 load register takes the update at the next entry of half 0, straight from the registered value (C1[9:1] + 2), and the half-1 load register at the next entry of half 1, from a decrement that has had a whole period to settle (C1[9:1] + C1[0] + 1). Each register is clocked once per update, when its own parity copy differs, and holds a flag that is low for k = 0. A register changes only while the counter runs the other half or is held with the other load. So a new C1 reaches the loads one period after it is registered, and the period after that runs on it in both halves.

The fine codes are sampled at the entry of half 0 through their clock gate. A coarse path that changed after the exit edge of a bypassed half had entered the coarse stage would add a pulse, and that edge leaves the demux one bypass pass after the entry, sooner than a flop can follow the entry. So the coarse code is staged at the entry of half 1 and applied at the entry of half 0 by a mux on ENTRY, and a second register takes the staged code behind it for the mux's other input. A new C2, F1 or F2 therefore takes effect at an entry of half 0, C2 from the entry of half 1 before it. A fine code that settles after the exit edge of a bypassed half has entered a fine stage changes that edge's delay once and adds no pulse.

The codes are asynchronous to the ring. A code that moves within the setup time of a clock gate may be taken in part. The registered code then differs from the input and is taken again at the next entry, and every load follows the registered C1.

EN low resets the applied codes to the fastest valid setting (C2Q = 00001, F1Q = F2Q = 0, C1 = 0), so the first periods after EN rises bypass the inner ring.

## Verification

- `designs/dco/rtl/dco_control_tb.v` runs the unit on a delay model of the inner loop with its return and of the outer loop with the LEAD tap. It counts the passes of every half against a reference of the loads, requires every pass but the last to find the demux inner and the last to find it outer, checks the applied codes after every code step and whenever they move, counts the pulses of each clock gate against the updates that should clock it, ends the run when a half period outlasts the longest one, and takes EN low in the middle of a count of either half and just after an entry. It also holds the hand-over order: the mux turns inner after the entering edge has passed it and outer after the last round trip has passed it, and the demux turns outer after the last round trip has left it and inner after the exit pass has left it. `jacsize` runs it on the RTL (with a lumped decision delay on the selects) at the loop delays of `designs/dco/control/loops.toml`, and on the routed netlist with the kit's cell models and the SDF of each corner (`jacsize sdf`). The SDF's wire delays are folded into the cells they drive, because Icarus cannot apply INTERCONNECT entries, and a run with every cell delay tripled must fail, which shows that the annotation reaches the cells. Icarus checks no setup time, so the timed testbench fails a count decode that moves within the prime latch's time before a rising RT of a counting half 1 and reports the least slack.
- `tests/test_logic.py` applies each planted bug of `tests/cases/control_bugs/` to a copy of the RTL and requires the testbench to fail, except the listed misses of `tests/cases/control_bugs/misses.toml`.
- The timing study (`jacsize timing`) holds the routed block to the budgets of `designs/dco/control/timing.toml` at the slow, typical and fast Liberty. STA starts a new path at a reset pin, so the live latch's clear is checked up to its reset pin, with the latch's reset-to-Q delay taken from the Liberty. Its figures, the energy per count by part and the block's size are in `runs/control.md`.
- The worst path of every check at every corner is recorded in `designs/dco/control/paths.toml` (`jacsize timing --record`), and a run of the study at every corner with the SPEF fails when it lies more than 1 ps from the record. The sizing holds each check's limit, written with the predicted budgets, to that record. The energy per count and the charge into RT, which the sizing also reads, are recorded in `designs/dco/control/energy.toml`, and the energy bench fails when its run lies more than 2 % from them.

## Budgets from the prediction

The budgets of `designs/dco/control/timing.toml` and the loop delays of `loops.toml` are still the plan's targets, scaled by the prediction of earlier sizes. `jacsize budgets designs/dco` writes both from the prediction of the committed sizes (`make budgets`). We ran it on the sizes that the three attempts of "Sizing of the DCO" (section Attempts for the opened window) gave, with a round trip of 988 ps and a mux of 89 ps at tt, and then the timing study and the testbench. The timing study met all 54 checks with those budgets, once the record had been written again for their input slews. The testbench passed on the RTL at every corner, and failed on the routed netlist at every corner, with two faults:

- With only the mux budget raised from 60.5 to 89.3 ps at tt (every other loop delay as committed), the mux turns inner before the entering edge has passed it, in the halves of C1 = 1 and 2.
- With only the round trip raised from 800 to 988 ps at tt, so that the return takes 243 ps, the mux turns outer before the last round trip has passed it, in the same halves.

A dump of the timed testbench at tt (a scratch run with the unit's nets traced, not kept) shows both edges. In the first case ENTRY fell at 25.180 ns, the live latch and DEMUX_SEL had been set before it, and MUX_SEL rose 70 ps later through u_entry_select_inverter, u_mux_dead and u_mux_select, 19 ps before the entering edge had passed a mux of 89.3 ps. In the second, RT rose at 25.323 ns, DEMUX_SEL fell 180 ps later and MUX_SEL 320 ps later, through the inverter, the buffer and the NOR2, against 375.5 ps of demux, return and mux. The timing study reports 169.5 and 456.2 ps at tt as the least delays of these two checks ("entry, mux after the entering edge" and "exit hold at the mux"), so its least-delay checks read paths 100 to 136 ps longer than the timed testbench shows on the same block and SDF. With the committed budgets both checks still pass in the testbench, with the prediction's they do not. Until the study's least delays are mended and the unit or the sizes are changed to pass, the committed budgets stay the plan's targets and `jacsize budgets --check` is not part of `make test`.

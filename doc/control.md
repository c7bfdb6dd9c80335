# Control unit of the DCO

The control unit sequences the cycle-controlled delay stage (CCDS). It registers the four codes, splits C1 over the two half periods, counts inner-ring round trips on one counter and drives the mux and demux selects. It is Verilog in `designs/dco/rtl/dco_control.v`, mapped by Yosys to sg13g2_stdcell and placed and routed by OpenROAD as a small block with its own rails. The routed netlist is the one source for the block's LVS netlist, for STA and for later benches.

## Ports

| port | dir | function |
|---|---|---|
| EN | in | low resets every register, clears both live latches, holds the counter and turns both selects to the outer loop; it is the unit's only reset and must be held low until the supply has settled |
| C1[9:0], C2[4:0], F1[6:0], F2[6:0] | in | codes |
| RT | in | the STDC output, which the demux also receives, and the counter's clock |
| LEAD | in | the outer loop at the input of FTS1, ahead of ENTRY by both fine stages |
| ENTRY | in | the outer loop at the mux's outer input, high through half 0 and low through half 1; it drives 25 standard-cell inputs of the routed unit (15 mux2 select pins, four clock gates and six other gates, counted on the netlist that `make control` routes), a load that the predicted outer path does not carry |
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

The counter runs down to 2 in either half, because a count of 2 follows a count of 3 by a fall of bit 0 alone. So the decode's last input is bit 0, and the rest of it (bit 1 high, bits 2 to 9 low, a half live) moves a round trip ahead, at the count from 4 to 3, through a ripple of bits 0, 1 and 2. That ripple is not short: in a scratch trace of the timed testbench at tt (the unit's nets printed, not kept) the three flops took 388, 331 and 340 ps, 1.06 ns in all, longer than the plan's round trip of 800 ps, so the rest arrived after bit 0 and the decode moved late. STA carries no clock through a flop, so the study times the ripple as a chain of paths, each from the clock pin of one bit to that of the next, the last one on through the decode (a path's `after` in `designs/dco/control/timing.toml` adds the worst delay of the path it follows). Two checks hold the chain to two round trips, less the prime latch's time in half 1, and the prime set-up check of the timed testbench holds it as well (section Budgets from the prediction). Half 0 starts from k0 + 2 and reaches 2 on the count of pass 2k - 1. Half 1 starts from k1 + 1 and reaches 2 on the count of pass 2k - 2.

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

- `designs/dco/rtl/dco_control_tb.v` runs the unit on a delay model of the inner loop with its return and of the outer loop with the LEAD tap. It counts the passes of every half against a reference of the loads, requires every pass but the last to find the demux inner and the last to find it outer, checks the applied codes after every code step and whenever they move, counts the pulses of each clock gate against the updates that should clock it, ends the run when a half period outlasts the longest one, and takes EN low in the middle of a count of either half and just after an entry. It also holds the hand-over order: the mux turns inner after the entering edge has passed it and outer after the last round trip has passed it, and the demux turns outer after the last round trip has left it and inner after the exit pass has left it. `jacsize` runs it on the RTL (with a lumped decision delay on the selects) at the loop delays of `designs/dco/control/loops.toml`, and on the routed netlist with copies of the kit's cell models and the SDF of each corner (`jacsize sdf`, which sets the study's input slews and output loads before it writes the SDF). The copies (`jacsize.logic.timed_models`, written into the run folder) hold each specify path once and without its condition, and a precision of 1 ps: Icarus drops the kit's `ifnone` paths with an edge, so an arc had no delay in every state that no condition names (among them the clock-to-Q arc of every counter flop, whose scan enable is tied low), and the kit's timescale of 1 ns / 10 ps rounded every delay to 10 ps. `tests/test_logic.py` runs a gate and a counter flop of the kit in those states on both models: the kit's give 0 ps, the copies the SDF's 61, 86 and 308 ps. A compile that prints a `sorry` line now fails. The SDF's wire delays are folded into the cells they drive, because Icarus cannot apply INTERCONNECT entries, and a run with every cell delay tripled must fail, which shows that the annotation reaches the cells. Icarus checks no setup time, so the timed testbench fails a count decode that moves within the prime latch's time before a rising RT of a counting half 1 and reports the least slack.
- `tests/test_logic.py` applies each planted bug of `tests/cases/control_bugs/` to a copy of the RTL and requires the testbench to fail, except the listed misses of `tests/cases/control_bugs/misses.toml`.
- The timing study (`jacsize timing`) holds the routed block to the budgets of `designs/dco/control/timing.toml` at the slow, typical and fast Liberty. STA starts a new path at a reset pin, so the live latch's clear is checked up to its reset pin, with the latch's reset-to-Q delay taken from the Liberty. Its figures, the energy per count by part and the block's size are in `runs/control.md`.
- The worst path of every check at every corner is recorded in `designs/dco/control/paths.toml` (`jacsize timing --record`), and a run of the study at every corner with the SPEF fails when it lies more than 1 ps from the record. The sizing holds each check's limit, written with the predicted budgets, to that record. The energy per count and the charge into RT, which the sizing also reads, are recorded in `designs/dco/control/energy.toml`, and the energy bench fails when its run lies more than 2 % from them.

## Budgets from the prediction

The budgets of `designs/dco/control/timing.toml` and the loop delays of `loops.toml` are the prediction of the committed sizes, written by `jacsize budgets designs/dco` (`make budgets`), and `jacsize budgets designs/dco --check` in `make test` fails when they differ. The input slews changed with them, so `designs/dco/control/paths.toml` was written again (`jacsize timing --record`); the search on the new record gave the committed sizes unchanged. The timing study meets all 60 checks at tt, ss and ff (timing block of `runs/control.md`); the least slack is 49.8 ps, "entry, mux after the entering edge" at ff.

The timed testbench passes at every corner with these budgets, with a least prime set-up slack of 159, 309 and 70 ps at tt, ss and ff (`make control-check`).

The ripple checks set the shortest round trip at which the unit counts right. The half-1 check binds: its chain (1433.0, 2286.9 and 939.6 ps in "Control unit", section Timing) and the prime latch's time in the budgets (350, 520 and 240 ps) fit in two round trips only while a round trip lasts at least about 892, 1404 and 590 ps at tt, ss and ff. The committed inner ring reaches that only with the wiring that the prediction carries, 1.6 fF on every pin (the budgets' round trip of 964.4, 1548.5 and 618.5 ps, written by `jacsize budgets designs/dco`); without wiring the inner-ring run gives 764.2, 1206.3 and 508.5 ps ("Predicted against simulated cell figures", section Inner ring), so a CCDS drawn with less wiring can miscount. A transistor-level inner ring of the committed sizes with no wiring on the mux and demux pins miscounts at tt and ss: the routed unit in the kit's standard cells, closed around the extracted dco_stdc and two dco_ret, at C1 = 5 and the fastest outer codes; that run was made outside the project's benches and is not kept, and the bench that will hold it waits (pending row jacsize:counter).

How it got there. When the prediction's budgets were first tried (recorded at commit 6aaab0a), the testbench on the routed netlist failed with the prediction's budgets while the study met them, and a traced run showed MUX_SEL rising 70 ps after ENTRY against the study's least delay of 169.5 ps. The study was right and the testbench was not: the gate-level run lost delays. Icarus drops every `ifnone` path with an edge in the kit's cell models ("sorry: ifnone with an edge-sensitive path is not supported", which `jacsize logic` had filtered out), so sg13g2_a22oi_1 passed B1 to Y with no delay while A1 = A2 = 0, and every counter flop (sg13g2_sdfbbp_1 with SCE low) switched with no clock-to-Q delay; the kit's timescale rounded the other delays to 10 ps; and the SDF was written with ideal input edges and unloaded outputs. With the copies of the models and the study's slews and loads in the SDF, a scratch run of the timed testbench at the new budgets (MUX_SEL and ENTRY printed, not kept) shows MUX_SEL rising 194 to 195, 301 to 306 and 130 to 135 ps after an ENTRY edge at tt, ss and ff, inside the study's least and greatest delays of that path (170.8 to 203.4, 269.8 to 320.6 and 113.9 to 136.4 ps).

The corrected testbench then failed with the committed budgets of the plan, which the study still met: the prime set-up slack was -161, -233 and -131 ps at tt, ss and ff, and at ss and ff the exit pass also found the demux inner. The cause is the counter's ripple into the decode (section Counter), which the zero clock-to-Q delay had hidden and which the study did not time, because its decode paths started at bit 0. The prediction's round trip (964.4 ps at tt against 800 ps) leaves the ripple room, so the unit passes with the prediction's budgets without a change to the unit. The study now times the ripple as a chain of paths (an STA run with generated clocks on the counter flops had not finished after ten minutes and was stopped, so each link is its own path from a flop's clock pin). With the prediction's budgets the two ripple checks are met with 173.1 and 145.8 ps to spare at tt, 306.1 and 290.1 ps at ss and 80.2 and 57.4 ps at ff (half 0 and half 1). The half-1 check's slack lies 13 to 19 ps below the testbench's prime set-up slack at every corner (159, 309 and 70 ps), so the study is the stricter of the two; with the plan's round trip of 800 ps at tt the same chain (1433.0 ps) would have missed its limit of 1250 ps by 183 ps, against the testbench's 161 ps.

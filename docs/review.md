# Review findings

This table follows the findings of "Design review of the plan" through the project: R1 to R12 (section Findings), S1 to S4 (section Second review), W1 to W3 (section Measured design window), R13 to R17 (section Review of the split C1) and R18 to R22 (section Review of the opened window). A finding is closed only by the run or test named in its row. Milestones are those of "jacsize architecture" (section Milestones).

| finding | covered by | state |
|---|---|---|
| R1 ring stops when single passes are counted | logic: the control unit's testbench (`jacsize logic designs/dco`, RTL at ss, tt and ff loop delays and the routed netlist with the SDF of each corner), which counts the passes of every half period against 2k + 1 for C1 = 0 to 4, 1023 and loads 2^n - 1, 2^n and 2^n + 1; ring: transient of the closed ring at C1 = 0, 1, 2, 3 and the 10 MHz code | open: the logic part is met (each counter counts round trips on the one RT polarity that its half period gives, and the exit leaves on pass 2k + 1 in every case of the testbench, "Control unit of the DCO", section Half periods). The closed-ring transient is issue 8 (the CCDS stage) |
| R2 power mis-multiplied, synchronous counter too costly | energy per round trip from the typical Liberty and from a transistor-level run, and the tile power bench | open, advanced: one ripple counter of sg13g2_sdfbbp_1 serves both halves, clocked by RT itself, with no flop or gate on the ring clock but bit 0 and the armed NOR2. The routed control unit costs 124.4 fJ per count at tt in a transistor-level run of its netlist with the SPEF wiring, against 132.2 fJ by hand and 128.8 fJ from the Liberty's internal energy with each clock-to-output event counted once, and the counter's flops carry all of it (bit 0 62.1 fJ, the other bits 62.2 fJ, each part on a supply of its own; `runs/control.md`, section Energy per count, `make control-energy`). That is 4.4 fJ over the 120 fJ of the plan after three arrangements (180.7, 155.4 and 124.4 fJ), each recorded there. The ring drives 13.5 fJ per round trip into RT. The energy per round trip of the ring and the tile power bench are later issues |
| R3 no round-trip time fits both the LSB chain and the counter | the design window as equations in jacsize, STA of the counter block at ss with the period set to t_rt, and the margin bench at ss and ff | open, advanced: `designs/dco/model.py` writes the window (power row, select and count paths at ss, select hold at ff, the cascade per corner) and `jacsize size designs/dco` prints it at tt ("Sizing of the DCO", section Present result). It shows the window closed with the kit flop's measured toggle energy and the extracted wiring. The control unit's timing study (`jacsize timing designs/dco`, `runs/control.md`) holds the exit decision to half a round trip, the decode to a pass or a round trip, and the entry, release, load and code paths to budgets taken from the plan's targets at the slow, typical and fast Liberty, and all 54 checks are met on the routed block. The model's own select and count paths still describe the earlier unit; the sizing of the opened window is the next issue. The margin bench at ss and ff is a later issue |
| R4 f_min at C1 = 1023 cannot run in CI | range bench at the slowest driven code, and C1 = 1023 on the extracted tile recorded in `runs/` | open, range bench |
| R5 benches priced in periods | open-loop steps compared once with ring periods at tt, and the recorded bench times | open, steps bench |
| R6 CI budget incomplete, ngspice threads | `[spice] init` sets `set num_threads=1` in `signoff/dco.toml`, and every deck that jacsize runs has it in its `.spiceinit`; CI's own run time is recorded per landing in `runs/ci.md` | open, advanced: the thread setting and the CI times are in place, the budget needs the benches |
| R7 C1 = 0 and exit latency undefined | the steps bench at C1 = 0 to 1, 1 to 2 and 511 to 512 | open, counter and CCDS milestone |
| R8 weak-HDC fault might not break row 3 | the fault entry in `signoff/dco.toml` and its predicted cover in `runs/` | open, the HDC fault (pending row jacsize:fault-hdc). The equations that will predict it exist in `designs/dco/model.py` |
| R9 open-loop fault could pass a lone-maximum row | the patched copy shows spec:f_min failing, not a crash | open, the open-loop fault (pending row jacsize:fault-open-loop) |
| R10 OpenROAD changes the counter after Yosys | tile LVS on the routed block's final netlist | open, advanced: the control block is placed and routed with no clock-tree synthesis, repair or buffering and only sg13g2_fill_1 and sg13g2_fill_2 as fill, `jacsize netlist-check` fails the build unless the routed netlist equals the synthesised one in every cell that holds devices, and the block's LVS in `signoff run signoff/dco.toml` is against SPICE written from the routed netlist. Tile LVS waits for the tile |
| R11 rows signed off on a core that LVS never saw | every stage cell and the core listed in `signoff/dco.toml`, and the XSPICE counter against the transistor-level counter at each corner | open, advanced: the three delay cells and the control block are listed and pass drc, lvs and pex, and their figures in `runs/cells.md` come from the extracted netlists |
| R12 LSB target left 4 % at ss | the tt LSB target as an equation in jacsize, and every step figure compared once with a 1 ps step-ceiling run | open, advanced: the largest tt LSB that meets row 2 at every corner is an equation of the model, printed by `jacsize size designs/dco` (13.88 ps for the committed sizes, whose LSB is 13.63 ps at tt and 19.65 ps at ss). The step spread is no longer taken off the row: row 2 is a nominal row, and the spread of the steps enters the covers in the worst of 40 samples. The 1 ps comparison waits for the steps bench |

## Second review

The four cases below came from a second reading of the plan and the specification. Each is held as a rule for its part and stays on the pending list under the row named here until the run that shows it on the built part exists.

| case | part | rule for the part | covered by | state | pending row |
|---|---|---|---|---|---|
| S1 the cycle-stage step was taken as 2 t_rt, which hides the mux and demux hand-over and the exit latency | steps and deadzone benches | the CCDS step is the largest change of the closed-ring period between C1 = 0 and 1 and between 1 and 2, in each corner and sample, and cover_cts uses it; 511 to 512 is measured per corner outside CI | the ccds, steps and deadzone benches | open, issue 8 and the steps bench | dco:spec:cover_cts, dco:spec:cover_cts_mc |
| S2 codes that change on the running ring can add a pulse or a wrong count | control unit | the control unit registers C1, C2, F1 and F2 and applies them together at one point of the period where every coarse path has settled; the update timing is stated for users and a bench changes codes on the running ring | the control unit's testbench (`jacsize logic designs/dco`), which changes all four codes in the middle of a half 0 and of a half 1 and checks every count and the applied codes, and its timing study (the coarse code within the bypass pass, the fine codes within the shortest half) | open, advanced: met in the control unit. The fine codes are registered at the entry of half 0, the coarse code is staged at the entry of half 1 and applied at the entry of half 0 by a mux on ENTRY within the bypass pass, and a new C1 reaches the loads one period after it is registered, so a running half keeps its count ("Control unit of the DCO", section Loads and codes). The ring-level bench is a later issue | jacsize:counter |
| S3 the bandgap core can stay with its diodes off | bandgap start-up | the start-up branch releases only once the diodes carry current, and the start-up bench runs over mismatch samples and fails unless the output settles at the intended operating point | the start-up bench | open, bandgap milestone | bandgap:spec:startup |
| S4 a counter that counts up to C1 can miss a rippling decode | counter | the counter loads C1 and counts down, its reload between exit and re-entry is budgeted at ss, and the transistor-level counter is tested at C1 = 2^n - 1, 2^n and 2^n + 1 | the control unit's testbench at loads 2^n - 1, 2^n and 2^n + 1 for every n in both halves, on the RTL and on the routed netlist with the SDF of each corner; the timing study of the load, load-choice and release paths; the transistor-level counter at those loads on dco_ccds | open, advanced: met in logic and in STA. The counter is loaded by set and reset and counts down to 2, whose decode's last input is bit 0 alone, and the exit is taken by the armed gate and a prime latch, not by a flop. The transistor-level runs are a later issue | jacsize:counter |

## Measured design window

| finding | covered by | state |
|---|---|---|
| W1 with C1 applied whole, no t_rt fits | the design window in jacsize, and the CCDS and power benches | open until the CCDS stage measures t_rt and the energy per round trip: the window is written with the split C1 and the hand-over, and for the committed sizes it is closed at tt (the power row needs t_rt of at least 893 ps, the cascade allows at most 788 ps at ff as its tt equivalent, each cover held nominally and in the worst of 40 mismatch samples; "Sizing of the DCO", section Present result), with the kit flop's measured toggle (103 fJ per count at tt) and 1.6 fF of wiring per cell pin. The rebuilt control unit measures 124.4 fJ per count at tt (`runs/control.md`), down from 181 fJ, and the sizing of the opened window takes it into the model |
| W2 the hysteresis-to-varactor ratio leaves the window at a crossing | the crossings run of the steps bench | open until the steps bench and its crossings run (a later issue), advanced: the search holds each link of the cascade at every corner, nominally and in the worst of 40 mismatch samples, so no link is sized at tt alone. The crossings are not run |
| W3 mismatch of the fine cells breaks row 3 in the mismatch run | the 40-sample cells run against the predicted spreads, and the deadzone bench | open until the deadzone bench (a later issue), advanced: jacsize measures Pelgrom coefficients of both device kinds at seven sizes (threshold 3.87 and 2.19 mV um against the kit's 3.9 and 2.2), writes the spread of every cell step, range and round trip as an equation of the sizes, and holds each cover at its worst of 40 samples at every corner ("Sizing of the DCO", section Mismatch). The predicted spreads of the cell testbench lie within 35 % of 40 samples of the extracted cells at the committed sizes and at sizes with the fine cells twice as wide (`runs/mismatch.md`). With the spreads in the model, the sizes committed before gave cover_fts2 of 1.01 at tt and 1.00 at ss in the worst of 40 samples; the search's new sizes give 1.27, 1.23 and 1.75 at tt, ss and ff, and cover_cts and cover_fts1 in the worst sample are at their bound of 1.2 at ff. The testbench takes each step between two chains, so its step spreads (hdc_step_ps 7.3 ps, dcv_step_ps 3.4 ps at tt) exceed the spread of a step taken in place (5.7 and 0.3 ps by the model). The covers in real samples wait for the deadzone bench |

## Review of the split C1

| finding | covered by | state |
|---|---|---|
| R13 C1 = 1 wrapped the counter | C1 = 1 in both phases at every corner in the ccds bench, and the control unit's testbench | open, advanced: a half with load zero has its flag low, so its live latch stays low, the counter stays held and the selects stay outer, and the testbench checks both halves of C1 = 1 (1 and 3 passes) with the code entered in either half and with EN raised at C1 = 1, on the RTL and the routed netlist. The ccds bench at every corner is a later issue |
| R14 the reload could not land in time at ss | the control unit's timing study and the transistor-level counter at ss in CI | open, advanced: each load register changes only while the counter runs the other half or is held with the other load, and the one counter is held with the coming half's load from an exit until LEAD, the fine stages ahead of the next entry. The study holds the load registers to the shortest half, the load choice of a counter held through a bypassed half to the shortest half less the lead, and the release to the first count, met at every corner (`runs/control.md`). The transistor-level counter at ss in CI is a later issue |
| R15 the window left out the hand-over and the per-half costs | the power bench and the design window in jacsize | open until the power bench (a later issue), advanced: the model carries h (0.1 t_rt until measured), the outer nodes and three flops toggling every half period in the power row, and clock-gated code registers (no clock energy at an entry with unchanged codes; RT drives bit 0 of the counter and the armed gate without a gate, so the held counter still takes the RT edges of each half's passes outside its count, which the power row does not yet hold). The power bench is not built |
| R16 single entry edges hid the closed-ring timing | the ccds bench closed through real cells | open, issue 8 (the CCDS stage). The control unit's testbench already closes a delay model of both loops, with the outer path at the fastest codes of ss |
| R17 d_cosim defaults hid the counter's timing | the XSPICE comparison and the transistor-level counter run in CI | open, issue 8. `jacsize sdf` writes an SDF per corner that Icarus applies whole (wire delays folded into the cells, every value typical), and the gate-level testbench fails with every delay tripled, which shows that the SDF reaches the cells |

## Review of the opened window

| finding | covered by | state |
|---|---|---|
| R18 pass 1 reaches the demux before DEMUX_SEL turns | the control unit's timing study with budgets from the prediction, and the ccds bench at C1 = 1, 2 and 3 at every corner | open, advanced: DEMUX_SEL turns inner for the coming half from LEAD, the outer loop at the input of FTS1, while the last exit edge travels the fine stages, through the live latch that LEAD opens. The study holds that path to the lead plus t_mux + t_stdc, which is t_mux + t_stdc after ENTRY, and it is met at tt, ss and ff (570.6, 898.9 and 375.5 ps against 751.3, 1200.8 and 484.1 ps; `runs/control.md`). The testbench requires every pass of a counted half but the last to find the demux inner, with pass 1 reaching the demux after the budget's t_mux + t_stdc of each corner, and a planted bug that raises DEMUX_SEL at the entry, as the earlier unit did, fails it. The budgets are the plan's targets until the sizing of the opened window gives its prediction, and the ccds bench is a later issue |
| R19 counter 1's flag misses the shortest half | the timing study, and the testbench and ccds bench with C1 stepped on the running ring at the fastest outer path | open, advanced: C1 is registered at the entry of half 0, the half-0 load a period later and the half-1 load, from a decrement, a half after that, so each load register is fed by a value that has had at least a whole period to settle and changes only while its load is not in use. The study holds both to the period at the fastest codes and the load registers to the shortest half, a bypassed half at the f_max target (1590 ps at ss), all met (`runs/control.md`). The testbench covers EN raised with C1 = 1 and 2 and C1 stepped on the running ring from 0 to 2 and 3 and from 1 to 2, 3 and 4 during half 0 and from 0 to 2 and from 1 to 3 during half 1 at the short outer path of every corner, on the RTL and the routed netlist. The ccds bench is a later issue |
| R20 the ring's energy share was below what the ring uses today | the search's printed window, and the energy per round trip of the ccds bench | open, the sizing of the opened window. The rebuilt control unit puts no gate of its own on RT besides bit 0: RT drives bit 0's clock pin and the armed NOR2, 11.2 fC per round trip at tt (13.5 fJ from the ring's supply, 9.4 fF with its wire by hand; `runs/control.md`) |
| R21 the exit budget shrinks while the exit path grows | the timing study at the sized t_rt at every corner | open, advanced: the exit is taken by the armed NOR2 of RT and the count and, in half 1, a prime latch, not by a flop on the ring clock, and the study holds it to half a round trip at the target t_rt at every corner, met with 49.9, 82.8 and 26.6 ps to spare at tt, ss and ff (`runs/control.md`). The sized t_rt is the next issue's, which rewrites the budgets and reruns the study |
| R22 the cover margin taken at ss is not there at ff | the search's covers at every corner, and the steps bench at ff | open, advanced: the cover margin is gone, and the search holds each cover at 1.2 nominally and in the worst of 40 mismatch samples at every corner, so a link is held at its worst corner. With the present structure cover_cts and cover_fts1 bind at ff in the worst sample (1.200 and 1.201). The coarse segment's own sizes are the sizing of the opened window, and the steps bench is a later issue |

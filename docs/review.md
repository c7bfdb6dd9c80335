# Review findings

This table follows the findings of "Design review of the plan" through the project: R1 to R12 (section Findings), S1 to S4 (section Second review), W1 and W2 (section Measured design window) and R13 to R17 (section Review of the split C1). A finding is closed only by the run or test named in its row. Milestones are those of "jacsize architecture" (section Milestones).

| finding | covered by | state |
|---|---|---|
| R1 ring stops when single passes are counted | transient of the closed ring at C1 = 0, 1, 2, 3 and the 10 MHz code, with the period growing by 2 t_rt per code | open, counter and CCDS milestone |
| R2 power mis-multiplied, synchronous counter too costly | energy per round trip from the typical Liberty and from a transistor-level run, and the tile power bench | open, counter and CCDS milestone, power bench |
| R3 no round-trip time fits both the LSB chain and the counter | the design window as equations in jacsize, STA of the counter block at ss with the period set to t_rt, and the margin bench at ss and ff | open, advanced: `designs/dco/model.py` writes the window (power row, select and count paths at ss, select hold at ff, the cascade per corner) and `jacsize size designs/dco` prints it at tt ("Sizing of the DCO", section Present result). It shows the window closed with the kit flop's measured toggle energy and the extracted wiring. STA waits for the counter block |
| R4 f_min at C1 = 1023 cannot run in CI | range bench at the slowest driven code, and C1 = 1023 on the extracted tile recorded in `runs/` | open, range bench |
| R5 benches priced in periods | open-loop steps compared once with ring periods at tt, and the recorded bench times | open, steps bench |
| R6 CI budget incomplete, ngspice threads | `[spice] init` sets `set num_threads=1` in `signoff/dco.toml`, and every deck that jacsize runs has it in its `.spiceinit`; CI's own run time is recorded per landing in `runs/ci.md` | open, advanced: the thread setting and the CI times are in place, the budget needs the benches |
| R7 C1 = 0 and exit latency undefined | the steps bench at C1 = 0 to 1, 1 to 2 and 511 to 512 | open, counter and CCDS milestone |
| R8 weak-HDC fault might not break row 3 | the fault entry in `signoff/dco.toml` and its predicted cover in `runs/` | open, the HDC fault (pending row jacsize:fault-hdc). The equations that will predict it exist in `designs/dco/model.py` |
| R9 open-loop fault could pass a lone-maximum row | the patched copy shows spec:f_min failing, not a crash | open, the open-loop fault (pending row jacsize:fault-open-loop) |
| R10 OpenROAD changes the counter after Yosys | tile LVS on the routed block's final netlist | open, tile milestone |
| R11 rows signed off on a core that LVS never saw | every stage cell and the core listed in `signoff/dco.toml`, and the XSPICE counter against the transistor-level counter at each corner | open, advanced: the three delay cells are listed and pass drc, lvs and pex, and their figures in `runs/cells.md` come from the extracted netlists |
| R12 LSB target left 4 % at ss | the tt LSB target as an equation in jacsize, and every step figure compared once with a 1 ps step-ceiling run | open, advanced: the largest tt LSB that meets row 2 at every corner, with the step spread taken off, is an equation of the model, printed by `jacsize size designs/dco` (12.63 ps for the committed sizes, whose LSB is 12.56 ps at tt and 18.08 ps at ss). The 1 ps comparison waits for the steps bench |

## Second review

The four cases below came from a second reading of the plan and the specification. No simulation stood behind them, and none of the parts they concern is built yet, so no run has shown them or ruled them out. Each is held as a rule for its part and stays on the pending list under the row named here.

| case | part | rule for the part | pending row |
|---|---|---|---|
| S1 the cycle-stage step was taken as 2 t_rt, which hides the mux and demux hand-over and the exit latency | steps and deadzone benches | the CCDS step is the largest change of the closed-ring period between C1 = 0 and 1 and between 1 and 2, in each corner and sample, and cover_cts uses it; 511 to 512 is measured per corner outside CI | dco:spec:cover_cts, dco:spec:cover_cts_mc |
| S2 codes that change on the running ring can add a pulse or a wrong count | control unit | the control unit registers C1, C2, F1 and F2 and applies them together at one point of the period where every coarse path has settled; the update timing is stated for users and a bench changes codes on the running ring | jacsize:counter |
| S3 the bandgap core can stay with its diodes off | bandgap start-up | the start-up branch releases only once the diodes carry current, and the start-up bench runs over mismatch samples and fails unless the output settles at the intended operating point | bandgap:spec:startup |
| S4 a counter that counts up to C1 can miss a rippling decode | counter | the counter loads C1 and counts down, its reload between exit and re-entry is budgeted at ss, and the transistor-level counter is tested at C1 = 2^n - 1, 2^n and 2^n + 1 | jacsize:counter |

## Measured design window

| finding | covered by | state |
|---|---|---|
| W1 with C1 applied whole, no t_rt fits | the design window in jacsize, and the CCDS and power benches | open: the window is written with the split C1 and the hand-over, and for the committed sizes it is closed at tt (the power row needs t_rt of at least 905 ps, the cascade allows at most 752 ps at ff as its tt equivalent), with the kit flop's measured toggle (103 fJ per count at tt) and 1.6 fF of wiring per cell pin. The CCDS and power benches come with the counter and CCDS milestone |
| W2 the hysteresis-to-varactor ratio leaves the window at a crossing | the crossings run of the steps bench | open, advanced: the search holds each link of the cascade at every corner with the cover margin, so no link is sized at tt alone. The crossings are not run |

## Review of the split C1

| finding | covered by | state |
|---|---|---|
| R13 C1 = 1 wrapped the counter | C1 = 1 in both phases at every corner in the ccds bench | open, control unit and CCDS issues |
| R14 the reload could not land in time at ss | the control unit's timing study and the transistor-level counter at ss in CI | open, control unit issue |
| R15 the window left out the hand-over and the per-half costs | the power bench and the design window in jacsize | open, advanced: the model carries h (0.1 t_rt until measured), the outer nodes and three flops toggling every half period in the power row, and clock-gated code registers (no cost per entry). The power bench is not built |
| R16 single entry edges hid the closed-ring timing | the ccds bench closed through real cells | open, CCDS issue |
| R17 d_cosim defaults hid the counter's timing | the XSPICE comparison and the transistor-level counter run in CI | open, CCDS issue |

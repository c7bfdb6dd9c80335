# Review findings

This table follows the findings R1 to R12 of "Design review of the plan" (section Findings) through the project. A finding is closed only by the run or test named in its row. Milestones are those of "jacsize architecture" (section Milestones).

| finding | covered by | state |
|---|---|---|
| R1 ring stops when single passes are counted | transient of the closed ring at C1 = 0, 1, 2, 3 and the 10 MHz code, with the period growing by 2 t_rt per code | open, counter and CCDS milestone |
| R2 power mis-multiplied, synchronous counter too costly | energy per round trip from the typical Liberty and from a transistor-level run, and the tile power bench | open, counter and CCDS milestone, power bench |
| R3 no round-trip time fits both the LSB chain and the counter | the design window as equations in jacsize, STA of the counter block at ss with the period set to t_rt, and the margin bench at ss and ff | open, equations in the jacsize-core issue, STA with the counter |
| R4 f_min at C1 = 1023 cannot run in CI | range bench at the slowest driven code, and C1 = 1023 on the extracted tile recorded in `runs/` | open, range bench |
| R5 benches priced in periods | open-loop steps compared once with ring periods at tt, and the recorded bench times | open, steps bench |
| R6 CI budget incomplete, ngspice threads | `[spice] init` sets `set num_threads=1` in `signoff/dco.toml`; CI's own run time is recorded per landing in `runs/ci.md` | open, advanced: the thread setting and the first CI time are in place, the budget needs the benches |
| R7 C1 = 0 and exit latency undefined | the steps bench at C1 = 0 to 1, 1 to 2 and 511 to 512 | open, counter and CCDS milestone |
| R8 weak-HDC fault might not break row 3 | the fault entry in `signoff/dco.toml` and its predicted cover in `runs/` | open, the HDC fault (pending row jacsize:fault-hdc) |
| R9 open-loop fault could pass a lone-maximum row | the patched copy shows spec:f_min failing, not a crash | open, the open-loop fault (pending row jacsize:fault-open-loop) |
| R10 OpenROAD changes the counter after Yosys | tile LVS on the routed block's final netlist | open, tile milestone |
| R11 rows signed off on a core that LVS never saw | every stage cell and the core listed in `signoff/dco.toml`, and the XSPICE counter against the transistor-level counter at each corner | open, advanced: the three delay cells are listed and pass drc, lvs and pex, and their figures in `runs/cells.md` come from the extracted netlists |
| R12 LSB target left 4 % at ss | the tt LSB target as an equation in jacsize, and every step figure compared once with a 1 ps step-ceiling run | open, equation in the jacsize-core issue, comparison with the steps bench |

## Second review

The four cases below came from a second reading of the plan and the specification. No simulation stood behind them, and none of the parts they concern is built yet, so no run has shown them or ruled them out. Each is held as a rule for its part and stays on the pending list under the row named here.

| case | part | rule for the part | pending row |
|---|---|---|---|
| S1 the cycle-stage step was taken as 2 t_rt, which hides the mux and demux hand-over and the exit latency | steps and deadzone benches | the CCDS step is the largest change of the closed-ring period between C1 = 0 and 1 and between 1 and 2, in each corner and sample, and cover_cts uses it; 511 to 512 is measured per corner outside CI | dco:spec:cover_cts, dco:spec:cover_cts_mc |
| S2 codes that change on the running ring can add a pulse or a wrong count | control unit | the control unit registers C1, C2, F1 and F2 and applies them together at one point of the period where every coarse path has settled; the update timing is stated for users and a bench changes codes on the running ring | jacsize:counter |
| S3 the bandgap core can stay with its diodes off | bandgap start-up | the start-up branch releases only once the diodes carry current, and the start-up bench runs over mismatch samples and fails unless the output settles at the intended operating point | bandgap:spec:startup |
| S4 a counter that counts up to C1 can miss a rippling decode | counter | the counter loads C1 and counts down, its reload between exit and re-entry is budgeted at ss, and the transistor-level counter is tested at C1 = 2^n - 1, 2^n and 2^n + 1 | jacsize:counter |

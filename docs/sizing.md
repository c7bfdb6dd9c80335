# Sizing of the DCO

jacsize sizes the DCO from the locked limits and the design targets in `designs/dco/spec.toml`. It measures the kit's unit device figures at each corner, writes every figure of the oscillator as a sympy expression of device sizes and unit figures (`designs/dco/model.py`), searches the sizes with scipy, and writes `designs/dco/sizes.toml` with the predicted figures of every stage at every corner. The cells' xschem schematics are rendered from templates with those sizes (`jacsize emit`), and the layout generators read the same file.

    jacsize size designs/dco        search, check the cascade rule, write sizes.toml and the schematics
    jacsize predict designs/dco     the table of predicted figures for the committed sizes
    jacsize compare designs/dco     the cell predictions against the cell testbench (schematic or --extracted)
    jacsize units designs/dco       the unit device figures of every corner

## Unit figures

Every figure comes from one short ngspice run per corner on the kit's models (cornerMOSlv, one thread), cached in `build/units` under a digest of the model files and the deck. Devices are 1 um wide.

| figure | measured as |
|---|---|
| drive resistance, single device and two-device stack, n and p, at 0.13 to 1 um | delay change of an inverter between 5 fF and 15 fF loads, with a 40 ps input ramp |
| slope coefficient, lag, output ramp | delay change between 40 ps and 120 ps input ramps, the intercept left over, and the 20 to 80 % output time per RC |
| gate capacitance per area and per width | gate charge over a 0 to vdd ramp at L = 1 um and 0.13 um |
| drain capacitance per width | drain charge over a 0 to vdd ramp with the gate off |
| varactor capacitance, both states, both half swings | gate charge of devices with source and drain on either rail, at L = 0.4 um and 1 um |
| threshold | gate drive at 100 nA times W/L with 50 mV across the device |
| feedback fight | period step of a hysteresis cell of unit sizes in a chain of its own kind, for a fast and a slow cell |
| counter flop toggle | supply energy of the kit's sg13g2_dfrbp_1 toggling with D from Q_N, its Q loaded by a second flop's clock pin |

## Cell equations

- A stage edge is ln2 R C plus the slope coefficient times the input ramp plus the lag of its device kind. Node capacitances sum gate, drain and wiring capacitance. The Y to A coupling of a hysteresis cell counts twice at both nodes, because the two nodes move against each other.
- The Schmitt-trigger delay adds the input's travel from vdd/2 to the threshold of the edge. The thresholds come from equal square-law currents in the stack and feedback devices. The output moves through the two-device stack while the feedback device still feeds the midpoint.
- The hysteresis step is the delay that the enabled tri-state adds to both edges at its input. The driver and the tri-state form a divider. A moves towards the divider's level until the cell switches, and the cell then sees a slower ramp. The ratio of measured to predicted step of the two unit fight cells is interpolated in the cell's own pull over its driver's.
- The varactor step is ln2 times the driver's resistance times the capacitance that the two varactors add over each half swing.

## Stages

The stage cells are not drawn yet, so the model assumes their structure. The later stage cells either follow it or change the model first.

| stage | assumed structure | step, range |
|---|---|---|
| CCDS | tri-state inverter mux, dco_stdc, NAND2 demux, one flop clock pin on the inner output | step: largest period change over C1 = 0 to 3 |
| CTS | five paths behind tri-state selectors, path j holding j segments of `cts_cells` hysteresis cells, `cts_enabled` of them with F high | step: one segment, range: four |
| FTS1 | seven hysteresis cells in a chain | step: one enabled cell, range: seven |
| FTS2 | `fts2_buffers` hysteresis cells with F low, the seven varactor cells spread over their nodes | step: one varactor (the LSB), range: seven |

Every node carries 1.6 fF of wiring for each cell pin on it. On the signal pins of the extracted delay cells at the committed sizes the wiring capacitors sum to 0.9 to 1.8 fF (A and Y of dco_hdc 1.8 and 1.7 fF, in the netlists that `signoff run signoff/dco.toml` extracts). The period is C1 t_rt plus, for the first two codes, the hand-over h and the exit latency of a half that starts to use the inner ring, plus the outer path at the codes of the other stages. The hand-over is held at 0.1 t_rt and the exit latency at zero until the CCDS bench measures them.

## Design window

- The power row at tt: the ring's energy per round trip (C V^2 of the inner nodes) and the counter's energy per count (the flop toggle summed over the ripple bits) over t_rt, for the share of a 10 MHz period spent in the inner ring, plus the outer nodes and three select and phase flops toggling in every half period.
- Decision time at ss: the select flop (clock to Q from the Liberty) and one gate must switch the demux before the next pass has come back through the mux and the trigger, and the two counter bits that change near zero must settle within a round trip.
- At ff, the mux select must not change before the entry edge that clocked it has left the mux.
- f_max at every corner from the period at the fastest codes.

`jacsize size` prints the window at tt: the shortest round trip that the power row allows, the longest one that the cascade allows at each corner (scaled to tt by that corner's round trip), and the largest LSB at tt that meets the LSB row at every corner with the step spread taken off.

## Search

The search meets the hard constraints first and then makes the smallest margin of the soft ones as large as it can. Margins are fractions of each bound.

| constraint | corners | bound | kind |
|---|---|---|---|
| LSB (row 2) | all | 20 ps / (1 + lsb_spread) | hard |
| cover_cts, cover_fts1, cover_fts2 (row 3) | all | 1.2 times cover_margin | hard |
| divider of an enabled hysteresis cell | all | hdc_divider of vdd | hard |
| width ratio of the hysteresis cell's pmos to nmos, inverter and tri-state | tt | 1 to 3 | hard |
| f_max (row 1) | all | 300 MHz times fmax_margin | soft |
| power at 10 MHz (row 4) | tt | 200 uW | soft |
| select path, count path | ss | within their budgets | soft |
| select hold | ff | after the mux | soft |
| LSB target | tt | lsb_tt_target_ps | soft |

The width ratios hold the hysteresis cell where its equations were compared with simulation. The discrete choices (trigger length, coarse segment, varactor buffers) are enumerated. Every combination is screened with SLSQP from the centre of the box and two random starts, and the best eight are searched again from eight more. Results are rounded to the 5 nm grid and polished there. Each combination has its own seeded generator, so the result is the same on any number of cores. Sizes are written only when every hard constraint holds and the predictions keep the cascade rule at every corner. Short soft constraints are printed and kept in sizes.toml.

## Present result

The run of `jacsize size designs/dco` behind the committed sizes.toml meets every hard constraint and leaves two rows short: power at tt (239 uW) and f_max at ss (253 MHz against the 315 MHz aim). The window at tt is closed. The power row needs a round trip of at least 905 ps, while the cascade allows at most 752 to 782 ps. The trigger's own pass sits in both the round trip and the period at the fastest codes, so a longer round trip for power also lowers f_max. The counter's energy (103 fJ per count at tt, the toggle of sg13g2_dfrbp_1 summed over the ripple bits) is two thirds of the energy per round trip. The model still takes that flop and the decision time of a select flop: the rebuilt control unit counts with sg13g2_sdfbbp_1 and measures 124.4 fJ per count at tt on its routed netlist (the results note "Control unit", section Energy per count), and takes its exits through latches, and the sizing of the opened window has not yet read either. The closed window is kept under the rows that it concerns, dco:spec:power_10mhz and dco:spec:f_max, in the pending list.

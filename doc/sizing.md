# Sizing of the DCO

jacsize sizes the DCO from the locked limits and the design targets in `designs/dco/spec.toml`. It measures the kit's unit device figures at each corner, writes every figure of the oscillator as a sympy expression of device sizes and unit figures (`designs/dco/model.py`), searches the sizes with scipy, and writes `designs/dco/sizes.toml` with the predicted figures of every stage at every corner. The cells' xschem schematics are rendered from templates with those sizes (`jacsize emit`), and the layout generators read the same file.

    jacsize size designs/dco        search, check the cascade rule, write sizes.toml and the schematics
    jacsize predict designs/dco     the table of predicted figures for the committed sizes
    jacsize compare designs/dco     the cell predictions against the cell testbench (schematic, --extracted, or
                                    their spreads against --samples 40)
    jacsize units designs/dco       the unit device figures of every corner (--mismatch: the Pelgrom coefficients)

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
| gm/Id in saturation, n and p, at 0.13 to 1 um | change of the log of the current over 50 mV of gate drive below vdd, with vdd across the device |
| varactor capacitance per volt of threshold | the varactor runs again with source, drain and body moved by 20 mV in the sense that raises the threshold |
| feedback fight | period step of a hysteresis cell of unit sizes in a chain of its own kind, for a fast and a slow cell |
| flop toggle | supply energy of the kit's sg13g2_dfrbp_1 toggling with D from Q_N, its Q loaded by a second flop's clock pin, for the flops that toggle in every half period |
| control unit per count and its load on RT | the routed unit's energy per count and the charge that the ring drives into RT per round trip at tt, from its energy bench, recorded in `designs/dco/control/energy.toml` (124.4 fJ and 11.21 fC); the energy is taken at the other corners in proportion to the square of the supply |

## Cell equations

- A stage edge is ln2 R C plus the slope coefficient times the input ramp plus the lag of its device kind. Node capacitances sum gate, drain and wiring capacitance. The Y to A coupling of a hysteresis cell counts twice at both nodes, because the two nodes move against each other.
- The Schmitt-trigger delay adds the input's travel from vdd/2 to the threshold of the edge. The thresholds come from equal square-law currents in the stack and feedback devices. The output moves through the two-device stack while the feedback device still feeds the midpoint.
- The hysteresis step is the delay that the enabled tri-state adds to both edges at its input. The driver and the tri-state form a divider. A moves towards the divider's level until the cell switches, and the cell then sees a slower ramp. The ratio of measured to predicted step of the two unit fight cells is interpolated in the cell's own pull over its driver's.
- The varactor step is ln2 times the driver's resistance times the capacitance that the two varactors add over each half swing.
- The inner return is a chain of two inverters of the cell dco_ret, from the demux's inner output (where the control unit takes RT) to the mux's inner input. It does not invert, so the mux's inner input follows the demux's inner output, which the deselected NAND2 holds high between half periods. Its stages are edges of the kind above, each driven by the stage before.
- The coarse cell dco_cts is the hysteresis cell's circuit at sizes of its own, with the same equations.

## Mismatch

Row 3 must hold in every one of 40 mismatch samples, so jacsize writes the spread of every step and range as an equation of the sizes and holds each cover at its worst of 40 samples.

The Pelgrom coefficients come from one ngspice run at tt with the kit's mismatch models (`mos_tt_mismatch`, `.option seed=11`), cached in `build/units` with the unit figures. It draws 200 devices of each kind at seven sizes (0.3, 1.2 and 4.8 um wide at 0.13 um and at 1 um, and 0.6/0.4 um), sweeps the gate once with 50 mV and once with vdd across them, and reads each device's threshold (as in the unit figures) and its current at full drive. A device's current factor is its full-drive current relative to the mean, with its threshold's share (gm/Id times its threshold shift) put back, so that the current moves by the current factor less gm/Id times the threshold shift. The spread of both quantities is fitted with

    sigma^2 = A^2 / (W L) + B^2 / W^2 + C^2 / L^2 + D^2 / L^4

by non-negative least squares. A is Pelgrom's area coefficient. B and C take up the kit's own draws of every device's width and length, and D the steeper length dependence of a short pmos current. The fit fails unless every size lies within 20 % of its law and the law has an area term, and unless the threshold's area coefficient of each kind lies within 35 % of the kit's own (`sg13g2_lv_nmos_delvto_mm` and `sg13g2_lv_pmos_delvto_mm`, 3.9 and 2.2 mV um). The coefficients and the spread of every size are in the results note "Mismatch of the DCO cells".

Each device of a drawn cell carries two independent standard normal draws, scaled by its threshold and current-factor spreads.

- The resistance of a device moves by gm/Id times its threshold shift less its current-factor shift. A two-device stack takes the mean of both.
- The switching level of a hysteresis cell's inverter moves by half the difference of its nmos and pmos threshold shifts. The fight of an enabled cell is taken against that level, so a cell whose level moves towards the divider's gives a longer step.
- The trigger's thresholds take the threshold of each of their three devices and the current factors of MN1 and MN3 (and of the pmos devices).
- A varactor's capacitance in each state moves by its threshold shift times the measured capacitance per volt.

The standard deviation of a figure is the first-order sum over the draws, sigma^2 = sum (d figure / d z)^2 at zero draws. The stage figures follow from the cells.

| figure | cells drawn | spread |
|---|---|---|
| FTS1 step | one enabled cell and the cell that drives it | the cell's step; the range sums seven cells |
| FTS2 step | one varactor and the buffer that drives its node | the varactor's step; the range sums seven varactors, and those on one buffer node share that buffer's draw |
| CTS step | `cts_cells` passes and `cts_enabled` fights of the coarse cell, and two selectors | a segment and the difference of the selectors of its two paths; the range sums four segments and two selectors |
| CCDS step | the mux, the trigger, the demux and the return's inverters | the round trip's spread times 1 + h / t_rt, because every code uses the same ring |

In one sample a stage's step is the largest of its cells' steps (seven in FTS1 and FTS2, four in the CTS, one ring in the CCDS), and its cover is the next stage's range over that step. The largest of n equal normal steps has the mean mu + a_n sigma and the standard deviation b_n sigma, from the order statistics of n standard normal draws (a_4 = 1.029, b_4 = 0.701, a_7 = 1.352, b_7 = 0.626). The cover of a sample then has the mean R / (mu + a_n sigma) and a relative spread of sqrt((sigma_R / R)^2 + (b_n sigma / (mu + a_n sigma))^2). The worst of 40 samples is that mean less k = 2.161 of its standard deviations, where k is the mean of the largest of 40 standard normal draws (`jacsize.mismatch`). Seeded draws of 4000 trials of 40 samples agree with the equation within 3 % for the three links of the cascade (`tests/test_mismatch.py`).

The cell testbench takes each step as the difference between two chains, one with the cell enabled and one without, so its spread holds the spread of both chains' own delays besides that of the step. jacsize predicts the testbench's spreads with the testbench's own instances (`bench_spread` in the model), and the stages take each step in place, in one cell. For the varactor step the difference is large: at the committed sizes the testbench's dcv_step_ps varies by about 2.7 ps at tt, against 0.3 ps for a varactor's step in place.

The equations leave out the correlation of neighbouring cells of a chain through their driver (except the shared buffer of FTS2), the second-order terms, the spread of the wiring, and the coefficients' own change with the corner. They are measured at tt and applied at every corner with that corner's gm/Id and varactor charges. No allowance is added for these, and the spread equations are held to the testbench within 35 % ("Mismatch of the DCO cells").

## Stages

The stage cells are not drawn yet, so the model assumes their structure. The later stage cells either follow it or change the model first.

| stage | assumed structure | step, range |
|---|---|---|
| CCDS | tri-state inverter mux, dco_stdc, NAND2 demux, the inner return of two dco_ret inverters, the control unit's load on RT at the demux's inner output | step: largest period change over C1 = 0 to 3 |
| CTS | five paths behind tri-state selectors, path j holding j segments of `cts_cells` dco_cts cells, `cts_enabled` of them with F high | step: one segment, range: four |
| FTS1 | seven hysteresis cells in a chain | step: one enabled cell, range: seven |
| FTS2 | `fts2_buffers` hysteresis cells with F low, the seven varactor cells spread over their nodes | step: one varactor (the LSB), range: seven |

Every node carries 1.6 fF of wiring for each cell pin on it. On the signal pins of the extracted delay cells at the committed sizes the wiring capacitors sum to 0.4 to 2.1 fF (A and Y of dco_hdc 2.1 and 1.9 fF, of dco_ret 0.5 and 0.4 fF, in the netlists that `signoff run signoff/dco.toml` extracts). The period is C1 t_rt plus, for the first two codes, the hand-over h and the exit latency of a half that starts to use the inner ring, plus the outer path at the codes of the other stages. The hand-over is held at 0.1 t_rt and the exit latency at zero until the CCDS bench measures them.

## Design window

- The power row at tt: the ring's energy per round trip (C V^2 of the inner nodes, the return and RT included) and the control unit's recorded energy per count over t_rt, for the share of a 10 MHz period spent in the inner ring, plus the outer nodes and three flops toggling in every half period.
- The control unit's time: every check of its timing study (`designs/dco/control/timing.toml`) has its limit written with the predicted budgets, which `jacsize budgets designs/dco` also writes into that file, and is held to the routed block's worst path of that check, recorded in `designs/dco/control/paths.toml` by `jacsize timing --record`. `jacsize timing` fails when its own run lies more than 1 ps from the record, so the record follows the block.
- f_max at every corner from the period at the fastest codes.

`jacsize size` prints the window at tt: the shortest round trip that the power row allows, the longest one that the cascade allows at each corner, nominally and in the worst of 40 samples (scaled to tt by that corner's round trip), and the largest LSB at tt that meets the LSB row at every corner.

## Search

The search meets the hard constraints first and then makes the smallest margin of the soft ones as large as it can. Margins are fractions of each bound.

| constraint | corners | bound | kind |
|---|---|---|---|
| LSB (row 2) | all | 20 ps | hard |
| cover_cts, cover_fts1, cover_fts2 (row 3) | all | 1.2 | hard |
| the same covers in the worst of 40 mismatch samples (row 3) | all | 1.2 | hard |
| divider of an enabled hysteresis cell and coarse cell | all | hdc_divider of vdd | hard |
| width ratio of the pmos to nmos of both cells, inverter and tri-state | tt | 1 to 3 | hard |
| f_max (row 1) | all | 300 MHz times fmax_margin | soft |
| power at 10 MHz (row 4) | tt | 200 uW | soft |
| every check of the control unit's timing study | as recorded | limit over path (path over limit for a least delay) at least 1 | soft |
| LSB target | tt | lsb_tt_target_ps | soft |

The width ratios hold the hysteresis cell where its equations were compared with simulation. The discrete choices (trigger length, the return's length, coarse segment, varactor buffers) are enumerated. Every combination is screened with SLSQP from the centre of the box and two random starts, and the best eight are searched again from eight more. For that pick a hard shortfall of at most 0.005 counts as met, because two starts can leave a combination a hair short that more starts close. Results are rounded to the 5 nm grid and polished there. Each combination has its own seeded generator, so the result is the same on any number of cores. Sizes are written only when every hard constraint holds and the predictions keep the cascade rule at every corner. Short soft constraints are printed and kept in sizes.toml.

## Inner return

The inner return lies in the round trip only, so the trigger, the mux and the demux can stay short for the bypass pass while the return makes up the round trip. Its cells are chosen by energy per picosecond of delay at tt. The table is the output of `designs/dco/benches/return_choice.py`, which takes each candidate as one stage in a chain of its own kind from the model's equations at tt, with 1.6 fF of wiring per pin. A stage's delay is over both edges, as a round trip takes them, and its energy is C V^2 of its node once per round trip.

| cell, one stage | delay, both edges (ps) | energy per round trip (fJ) | fJ per ps |
|---|---|---|---|
| dco_stdc at the committed sizes | 301.2 | 30.37 | 0.101 |
| dco_hdc with F low at the committed sizes | 120.8 | 31.21 | 0.258 |
| inverter 0.3/0.13 um | 124.4 | 6.67 | 0.054 |
| inverter 0.3/0.2 um | 187.1 | 7.23 | 0.039 |
| inverter 0.3/0.3 um | 283.9 | 8.04 | 0.028 |
| inverter 0.3/0.4 um | 401.0 | 8.84 | 0.022 |
| inverter 0.3/0.6 um | 683.3 | 10.44 | 0.015 |

A long, narrow inverter gives the most delay for its energy, two to seventeen times less per picosecond than a second trigger or a buffer of hysteresis cells. The return is therefore two inverters of the cell dco_ret, the fewest that keep the ring's polarity, and the search chooses their length (0.13, 0.2 or 0.3 um) and widths. Longer inverters give more delay than the round trip needs.

## Attempts for the opened window

Each attempt below is one run of `jacsize size designs/dco` with every cover held at its worst of 40 samples at every corner. Rows 1 to 4 and their limits were left as they are.

| attempt | what was changed | power at tt | f_max at ss | t_rt at tt | what binds |
|---|---|---|---|---|---|
| 1 | the inner return of two dco_ret inverters, the coarse cell dco_cts at sizes of its own, the control unit's measured energy per count (124.4 fJ) and load on RT (9.3 fF, then placed on the demux's inner output); the earlier select and count paths kept | 228.6 uW | 270.8 MHz | 988.3 ps | power and f_max (14.3 and 14.0 % short); covers at 1.2 at their worst corner, the LSB at 20 ps at ss, and the select path at ss 14.3 % short |
| 2 | the select and count paths replaced by every check of the control unit's timing study at its recorded path, coarse segments with at most two cells enabled | 228.6 uW | 270.8 MHz | 988.3 ps | the same sizes; no check of the control unit comes within 32 % of its limit |
| 3 | the trigger's length widened to 0.13 to 0.4 um and the return's to 0.13 to 0.6 um, with four-cell segments and two varactor buffers | 228.6 uW | 270.8 MHz | 988.3 ps | the same sizes (trigger 0.2 um, return 0.13 um) |
| 4 | RT moved to the trigger's output, and the hysteresis cell held at most 2 um wide (see below) | 237.1 uW | 256.6 MHz | 964.4 ps | power and f_max (18.5 % short each); the covers in the worst sample at 1.2 and the LSB at 20 ps at ss |
| 5 | the control unit's recorded paths written again for the prediction's input slews (a few ps longer, "Control unit of the DCO", section Budgets from the prediction) | 243.7 uW | 246.8 MHz | 977.7 ps | power and f_max (21.8 and 21.7 % short); a 0.2 um return. The screening had ranked the attempt 4 structure, 0.001 short of a hard constraint after two starts, behind every combination that met them |
| 6 | as 5, with the screening counting a hard shortfall of at most 0.005 as met when it picks the eight combinations to search again (`jacsize.size.screen_rank`) | 237.1 uW | 256.6 MHz | 964.4 ps | the sizes of attempt 4, unchanged |

The first three attempts end at the same sizes, and in them the hysteresis cell grew to 2.9 um (pmos inverter) and 3.9 um (pmos tri-state), which gave the largest steps for their spread. A run with only RT moved took the cell to 3.2 and 4.0 um, and at its sizes the schematic comparison found the varactor step 40 to 68 % under the prediction at every corner, because the equation takes the step as ln2 R dC whatever the input ramp, and the cell sweep of "Predicted against simulated cell figures" reaches 2 um only. Attempt 4 holds the cell at 2 um, where the varactor step lies within 3 % of the schematic run, and its sizes are the committed ones. Its figures are therefore the ones that stand, and the first three show that neither the control unit's checks nor the lengths of the trigger and the return open the window. Attempts 5 and 6 show that the search's screening, not the model, moved the result when the recorded paths moved by a few picoseconds; with the tolerance the search returns attempt 4's sizes, and these stay committed (the runs took 9.6 and 9.8 minutes on 8 cores).

In every attempt the window is set by the cascade on one side and by the energy per round trip on the other. The covers sit at 1.2 at their worst corners and the LSB at 20 ps at ss, which holds t_rt near 1 ns at tt, while the control unit's 124.4 fJ per count and a ring of 96 to 102 fJ per round trip need t_rt of 1138 to 1151 ps. The trigger, mux and demux together take a bypass pass of 715 to 792 ps at ss, far from the 400 ps of the plan, so f_max stays short as well.

## Present result

The committed sizes come from attempt 4, with the model as committed, in which the control unit's load on RT sits on the trigger's output, where "Cycle-controlled delay stage of the DCO" (section Stage ports) takes RT. The run took 7 minutes on 8 cores, and its repeat as attempt 6 9.8 minutes. It meets every hard constraint and leaves two rows short: power at tt (237.1 uW, 18.5 % over 200 uW) and f_max at ss (256.6 MHz, 18.5 % short of the 315 MHz aim). The LSB target at tt (13.83 ps against 12.5 ps) is short as well. The choices are a 0.2 um trigger, a 0.13 um return, coarse segments of four cells with one enabled, and two varactor buffers.

The binding constraints are the cascade's: cover_fts1 in the worst of 40 samples at ff (1.200), cover_cts in the worst sample at ss (1.200), cover_fts2 in the worst sample at ss (1.201), the LSB at ss (20.0 ps) and the coarse cell's tri-state width ratio (1.0). The window at tt is closed: the power row needs a round trip of at least 1151 ps, while the cascade allows at most 965 to 1002 ps (ss to ff). The ring's energy per round trip is 101.5 fJ at tt, 22.3 fJ of it in the return and 13.4 fJ in RT, against the plan's 45 fJ, and the trigger, mux and demux take a bypass pass of 792 ps at ss against the plan's 400 ps. The inner ring's schematic run gives more ring energy than the model's C V^2 ("Predicted against simulated cell figures", section Inner ring), so the power row is shorter still than predicted.

The control unit's budgets in `designs/dco/control/timing.toml` and `loops.toml` are this prediction's, written by `jacsize budgets designs/dco` and held to it in `make test`. With them the timing study meets all 60 checks (the two ripple checks included; in the search these are the control unit's nearest constraints, 6.1 % to spare at ff, and `jacsize size designs/dco --check` with them gave the committed sizes unchanged in 7.5 minutes on 8 cores) and the control unit's timed testbench on the routed netlist passes at every corner ("Control unit of the DCO", section Budgets from the prediction). The closed window is kept under the rows that it concerns, dco:spec:power_10mhz and dco:spec:f_max, in the pending list.

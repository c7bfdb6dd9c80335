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
| counter flop toggle | supply energy of the kit's sg13g2_dfrbp_1 toggling with D from Q_N, its Q loaded by a second flop's clock pin |

## Cell equations

- A stage edge is ln2 R C plus the slope coefficient times the input ramp plus the lag of its device kind. Node capacitances sum gate, drain and wiring capacitance. The Y to A coupling of a hysteresis cell counts twice at both nodes, because the two nodes move against each other.
- The Schmitt-trigger delay adds the input's travel from vdd/2 to the threshold of the edge. The thresholds come from equal square-law currents in the stack and feedback devices. The output moves through the two-device stack while the feedback device still feeds the midpoint.
- The hysteresis step is the delay that the enabled tri-state adds to both edges at its input. The driver and the tri-state form a divider. A moves towards the divider's level until the cell switches, and the cell then sees a slower ramp. The ratio of measured to predicted step of the two unit fight cells is interpolated in the cell's own pull over its driver's.
- The varactor step is ln2 times the driver's resistance times the capacitance that the two varactors add over each half swing.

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
| CTS step | `cts_cells` passes, `cts_enabled` fights and two selectors | a segment and the difference of the selectors of its two paths; the range sums four segments and two selectors |
| CCDS step | the mux, the trigger and the demux of the ring | the round trip's spread times 1 + h / t_rt, because every code uses the same ring |

In one sample a stage's step is the largest of its cells' steps (seven in FTS1 and FTS2, four in the CTS, one ring in the CCDS), and its cover is the next stage's range over that step. The largest of n equal normal steps has the mean mu + a_n sigma and the standard deviation b_n sigma, from the order statistics of n standard normal draws (a_4 = 1.029, b_4 = 0.701, a_7 = 1.352, b_7 = 0.626). The cover of a sample then has the mean R / (mu + a_n sigma) and a relative spread of sqrt((sigma_R / R)^2 + (b_n sigma / (mu + a_n sigma))^2). The worst of 40 samples is that mean less k = 2.161 of its standard deviations, where k is the mean of the largest of 40 standard normal draws (`jacsize.mismatch`). Seeded draws of 4000 trials of 40 samples agree with the equation within 3 % for the three links of the cascade (`tests/test_mismatch.py`).

The cell testbench takes each step as the difference between two chains, one with the cell enabled and one without, so its spread holds the spread of both chains' own delays besides that of the step. jacsize predicts the testbench's spreads with the testbench's own instances (`bench_spread` in the model), and the stages take each step in place, in one cell. For the varactor step the difference is large: at the committed sizes the testbench's dcv_step_ps varies by about 2.7 ps at tt, against 0.3 ps for a varactor's step in place.

The equations leave out the correlation of neighbouring cells of a chain through their driver (except the shared buffer of FTS2), the second-order terms, the spread of the wiring, and the coefficients' own change with the corner. They are measured at tt and applied at every corner with that corner's gm/Id and varactor charges. No allowance is added for these, and the spread equations are held to the testbench within 35 % ("Mismatch of the DCO cells").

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

`jacsize size` prints the window at tt: the shortest round trip that the power row allows, the longest one that the cascade allows at each corner, nominally and in the worst of 40 samples (scaled to tt by that corner's round trip), and the largest LSB at tt that meets the LSB row at every corner.

## Search

The search meets the hard constraints first and then makes the smallest margin of the soft ones as large as it can. Margins are fractions of each bound.

| constraint | corners | bound | kind |
|---|---|---|---|
| LSB (row 2) | all | 20 ps | hard |
| cover_cts, cover_fts1, cover_fts2 (row 3) | all | 1.2 | hard |
| the same covers in the worst of 40 mismatch samples (row 3) | all | 1.2 | hard |
| divider of an enabled hysteresis cell | all | hdc_divider of vdd | hard |
| width ratio of the hysteresis cell's pmos to nmos, inverter and tri-state | tt | 1 to 3 | hard |
| f_max (row 1) | all | 300 MHz times fmax_margin | soft |
| power at 10 MHz (row 4) | tt | 200 uW | soft |
| select path, count path | ss | within their budgets | soft |
| select hold | ff | after the mux | soft |
| LSB target | tt | lsb_tt_target_ps | soft |

The width ratios hold the hysteresis cell where its equations were compared with simulation. The discrete choices (trigger length, coarse segment, varactor buffers) are enumerated. Every combination is screened with SLSQP from the centre of the box and two random starts, and the best eight are searched again from eight more. Results are rounded to the 5 nm grid and polished there. Each combination has its own seeded generator, so the result is the same on any number of cores. Sizes are written only when every hard constraint holds and the predictions keep the cascade rule at every corner. Short soft constraints are printed and kept in sizes.toml.

## Present result

The run of `jacsize size designs/dco` behind the committed sizes.toml holds every cover at its worst of 40 mismatch samples at every corner, with the present structure (no inner return, the coarse segment built from the FTS1 cell). It took 3 minutes on 8 cores. It meets every hard constraint and leaves two rows short: power at tt (225.8 uW, 12.9 % over 200 uW) and f_max at ss (274.4 MHz, 12.9 % short of the 315 MHz aim). The LSB target at tt (13.63 ps against 12.5 ps) and the select path at ss (0.97 of its budget) are short as well.

What binds among the hard constraints is the cascade at ff in the worst of 40 samples: cover_cts_mc is 1.200 and cover_fts1_mc 1.201 there. The worst cover_fts2 of 40 samples is 1.27, 1.23 and 1.75 at tt, ss and ff. The search moved the varactors to two buffer nodes (four before), which lengthens the FTS2 range, so the spread of the largest FTS1 step no longer decides that link. The FTS1 cell step varies with a standard deviation of 5.7 ps at tt (9.8 % of its 58.2 ps). Of its variance, about two fifths come from the pmos of the cell that drives the enabled one, a third from the enabled cell's switching level and the rest from its feedback tri-state (the first-order terms at tt). A varactor's step in place varies by 0.3 ps (2.2 %).

With the spreads in the model, the sizes committed before this search (cover margin 1.1, LSB spread 0.1) gave cover_fts2 in the worst of 40 samples of 1.01 at tt and 1.00 at ss, short of 1.2, as "Design review of the plan" (W3) estimated. Dropping the margin and the spread, which the equations replace, moved power from 239.3 to 225.8 uW and f_max at ss from 253.1 to 274.4 MHz.

The window at tt stays closed. The power row needs a round trip of at least 893 ps, while the cascade allows at most 788 to 806 ps (ff to tt). The trigger's own pass sits in both the round trip and the period at the fastest codes, so a longer round trip for power also lowers f_max. The counter's energy (103 fJ per count at tt, the toggle of sg13g2_dfrbp_1 summed over the ripple bits) is more than half of the energy per round trip. The model still takes that flop and the decision time of a select flop: the rebuilt control unit counts with sg13g2_sdfbbp_1 and measures 124.4 fJ per count at tt on its routed netlist (the results note "Control unit", section Energy per count), and takes its exits through latches, and the sizing of the opened window has not yet read either. The closed window is kept under the rows that it concerns, dco:spec:power_10mhz and dco:spec:f_max, in the pending list.

# Sizing of the DCO

jacsize sizes the DCO from the locked limits and the design targets in `designs/dco/spec.toml`. It measures the kit's unit device figures at each corner, writes every figure of the oscillator as a sympy expression of device sizes and unit figures (`designs/dco/model.py`), searches the sizes with scipy, and writes `designs/dco/sizes.toml` with the predicted figures of every stage at every corner. The cells' xschem schematics are rendered from templates with those sizes (`jacsize emit`), and the layout generators read the same file.

The committed sizes are those of the second form of the CCDS, whose control unit is built. The model also holds the third form ("Cycle-controlled delay stage of the DCO"), with the trigger in the inner loop, single passes counted with a parity bit and the coarse paths on one tapped line. Its search writes `designs/dco/sizes_third.toml` beside the committed sizes, and no views, until the control unit of that form is built.

    jacsize size designs/dco        search, check the cascade rule, write sizes.toml and the schematics
    jacsize size designs/dco --form third
                                    the same for the third form, into sizes_third.toml
    jacsize size designs/dco --evaluate --check
                                    hold sizes.toml to an evaluation of its own sizes, without a search
    jacsize predict designs/dco     the table of predicted figures for the committed sizes (--form third)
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
| stage energy and stage delay of each kind (third form) | the third stage of a chain of five of its own kind, on a supply of its own: energy per cycle, and the delay of its rising and falling output (`designs/dco/benches/short_circuit.sp`: inverters at 0.13 to 0.8 um, 1/1.5 um wide; a tri-state inverter held enabled, its enable at the output; triggers at 0.2 to 0.4 um); the settings fail unless every stage draws at least the model's C V^2 of its node and its delays lie within a factor of two of the model's on both edges |
| both-edge exit of the third form's control unit | a hand figure from the corner's Liberty until the unit is built: the input capacitance of sg13g2_xor2_1's A pin on RT, and per round trip its rise and fall internal energy from A (B low) at a 100 ps slew into 4 fF, with those 4 fF charged once |

## Cell equations

- A stage edge is ln2 R C plus the slope coefficient times the input ramp plus the lag of its device kind. Node capacitances sum gate, drain and wiring capacitance. The Y to A coupling of a hysteresis cell counts twice at both nodes, because the two nodes move against each other.
- The Schmitt-trigger delay adds the input's travel from vdd/2 to the threshold of the edge. The thresholds come from equal square-law currents in the stack and feedback devices. The output moves through the two-device stack while the feedback device still feeds the midpoint.
- The hysteresis step is the delay that the enabled tri-state adds to both edges at its input. The driver and the tri-state form a divider. A moves towards the divider's level until the cell switches, and the cell then sees a slower ramp. The ratio of measured to predicted step of the two unit fight cells is interpolated in the cell's own pull over its driver's.
- The varactor step is ln2 times the driver's resistance times the capacitance that the two varactors add over each half swing.
- The inner return is a chain of two inverters of the cell dco_ret, from the demux's inner output (where the control unit takes RT) to the mux's inner input. It does not invert, so the mux's inner input follows the demux's inner output, which the deselected NAND2 holds high between half periods. Its stages are edges of the kind above, each driven by the stage before.
- The coarse cell dco_cts is the hysteresis cell's circuit at sizes of its own, with the same equations.

The third form adds these.

- A tri-state inverter of the CCDS pulls through its signal device in series with its enable device, as a two-device stack. The latch's pull-up holds a third device (the one gated by EN), taken as 1.5 times the two-device stack.
- A polarity element's direct path is its direct tri-state inverter. Its complement path is its inverter into its own node (the inverter's drains and the complement tri-state's gates) and then the complement tri-state inverter, the second stage's input ramp taken from the first.
- Every stage of the CCDS is taken times the measured over predicted delay of the third stage of a chain of its own kind (the stage deck above), for each edge of its output and at every corner: the inverters at their length, the trigger at its length, and every tri-state inverter (the mux, the latch and the elements' paths) as the enabled tri-state. The first ring bench of attempt 9's sizes found the pass 12 % and the bypass pass 15 % under the run without this, and within 3 % and 6 % with it ("Predicted against simulated cell figures", section Inner ring). The ramps that a stage passes on stay as the equations give them.
- The energy of a stage is C V^2 of its output node once per cycle, and a short-circuit term: the stage deck's energy per cycle less the model's C V^2 of the same stage's node, per um of the stage's signal width, for each kind and corner. The term is added for every stage of the inner loop, the active path of the exit element included, and for every stage of the outer loop once per period.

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
| CCDS step, third form | the mux, the demux, the trigger, the return and both elements | the root mean square of the spreads of t_a and t_b, with the larger spread of the alternation added in quadrature, because a C1 step adds one pass and an odd code alternates |
| alternation, third form | the same | the first-order spread of each period difference, printed beside its nominal figure |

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

### Third form

| stage | assumed structure | step, range |
|---|---|---|
| CCDS | inner loop: the mux's inner tri-state inverter, the demux's inner inverter, dco_stdc (RT at its output, with the control unit's load and the both-edge exit's gate), the return's two inverters (dco_ret, MP1-MN1 and MP2-MN2) back to the mux; bypass: the entry element, the mux's outer tri-state inverter, the exit element and the demux's latch with its keeper and EN pull-down | step: the largest period change over C1 = 0 to 5, over both values of s and both entries of an odd code |
| CTS | one line of four segments of `cts_cells` dco_cts cells, `cts_enabled` of them with F high; tap j after j segments behind selector j, a tri-state inverter at the sizes of the mux's outer one; EXIT drives the first segment and selector 0, every other tap one segment (a dummy cell at the last) and one selector | step: one segment, range: four |
| FTS1, FTS2 | as in the second form, the last FTS2 buffer driving the entry element | as in the second form |

Both polarity elements are the circuit of "Cycle-controlled delay stage of the DCO" (section Polarity elements): an inverter MP1-MN1 from the input A, a direct tri-state inverter MP2-MN2 (enable MP3-MN3) from A onto Y while P is high, and a complement tri-state inverter MP4-MN4 (enable MP5-MN5) from the inverter's output onto Y while P is low. The entry element (dco_pol_entry) takes ENTRY and drives the mux's outer input, and inverts at s = 1 (P = S). The exit element (dco_pol_exit) takes the mux output M and drives the latch's data input, and inverts at s = 0 (P = SN). A drives gates only, so the ring node at A carries the same load at both values of s. The two paths differ by the inverter, and the search sizes each element for equal arcs; the model predicts the rising and the falling arc of each path:

| element | path | input | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|---|
| entry | direct | rising | 110.1 | 181.7 | 69.8 |
| entry | direct | falling | 110.7 | 174.4 | 70.8 |
| entry | complement | rising | 140.0 | 227.0 | 85.1 |
| entry | complement | falling | 106.6 | 169.1 | 70.3 |
| exit | direct | rising | 156.8 | 266.5 | 91.2 |
| exit | direct | falling | 167.7 | 269.4 | 101.9 |
| exit | complement | rising | 189.2 | 316.7 | 106.5 |
| exit | complement | falling | 157.3 | 253.2 | 97.2 |

The arcs are those of `jacsize predict designs/dco --form third` for the sizes of `sizes_third.toml` (attempt 11), each from an edge of M that the inner tri-state drives for the exit element. Each element's arcs at s = 1 and at s = 0, summed over both edges, differ by 6.0 ps (entry) and 0.4 ps (exit) at tt.

The period of a code is the sum of its two halves, each written from its arcs: the entry arc (entry element and the mux's outer tri-state inverter, by the edge of ENTRY and the value of s), one pass for each extra pass of the half (t_a or t_b by the edge of M that starts it), the exit arc (exit element and latch, by the edge of M, the value of s at the exit and whether M last moved through the inner or the outer tri-state), the outer path, and for a half that uses the inner loop the hand-over h and the exit latency in passes. C1 is split as k0 = 2 (C1[9:2] + C1[1]) and k1 = 2 C1[9:2] + C1[0], so both halves hold an even number of extra passes where C1 allows and the number of halves on the inner loop follows the split (one at C1 = 1 and 2, two above). s flips in the half with an odd load. The CCDS step is the largest change over C1 = 0 to 5 from the fastest period of a code to the slowest of the next, over both values of s and the periods from an entry of either half. The hand-over is the second form's 96 ps at tt, scaled to each corner by the kit's unit drive resistance (the mean of the nmos and pmos ratios of r_n_130 and r_p_130), until the ccds bench measures it, and the exit latency is zero passes.

The alternation is printed as one signed figure, the larger of the two period differences of C1 = 1 (the period that starts with s = 1 less the one that starts with s = 0, from an entry of half 0 and of half 1), with its parts: t_a - t_b, the skew of the entry arc, and each element's arcs at s = 1 less those at s = 0. The two periods of C1 = 2 with s held at 1 and at 0 are printed beside it.

The ring's energy per round trip is C V^2 of every node of the inner loop (M, the demux's inner output, RT with the control unit's load and the exit gate, the return's two nodes, the trigger's two inner nodes, the exit element's inner node and its output, which drives the latch's gates) and the short-circuit term of every stage that switches (the demux's inner inverter, the trigger, the return, the mux's inner tri-state and the exit element's active path, the mean of both paths). The control unit's energy per round trip is the second form's measured 124.4 fJ per count, scaled to the corner as C V^2, and the hand figure of the both-edge exit. A round trip holds two CCDS steps. The power at 10 MHz takes these over t_rt for the share of the period spent in the inner loop, the outer nodes and their short-circuit terms once per period, the phase and both select flops toggling in every half, the parity flop once per period, and the parity net at the elements' enables.

## Design window

- The power row at tt: the ring's energy per round trip (C V^2 of the inner nodes, the return and RT included) and the control unit's recorded energy per count over t_rt, for the share of a 10 MHz period spent in the inner ring, plus the outer nodes and three flops toggling in every half period.
- The control unit's time: every check of its timing study (`designs/dco/control/timing.toml`) has its limit written with the predicted budgets, which `jacsize budgets designs/dco` also writes into that file, and is held to the routed block's worst path of that check, recorded in `designs/dco/control/paths.toml` by `jacsize timing --record`. `jacsize timing` fails when its own run lies more than 1 ps from the record, so the record follows the block.
- f_max at every corner from the period at the fastest codes.

`jacsize size` prints the window at tt: the shortest round trip that the power row allows, the longest one that the cascade allows at each corner, nominally and in the worst of 40 samples (scaled to tt by that corner's round trip), and the largest LSB at tt that meets the LSB row at every corner.

For the third form the window is printed in passes. A C1 step adds one pass, while the hand-over and the alternation stay in the step, so the cascade's room goes to the pass alone: the longest pass at a corner is the sized pass plus the CCDS step times the cover's margin over 1.2 (the lesser of the nominal and the worst-sample cover), scaled to tt by that corner's pass. The shortest pass is the one at which the power row (200 uW) and the plan's power target (150 uW) would just be met, with the energy per round trip and the rest of the power as sized.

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

The third form's search adds these constraints, and holds the control unit's checks as the third form maps them (section Control unit of the third form).

| constraint | corners | bound | kind |
|---|---|---|---|
| power at 10 MHz, the plan's target | tt | 150 uW (power_target_uw) | soft |
| bypass pass, the slower value of s | ss | 430 ps (bypass_ss_ps) | soft |
| alternation of C1 = 1 from an entry of either half, and the two periods of C1 = 2 | tt | within 6 ps either way (alternation_ps) | hard |

The width ratios hold the hysteresis cell where its equations were compared with simulation. The discrete choices (trigger length, the return's length, coarse segment, varactor buffers) are enumerated. Every combination is screened with SLSQP from the centre of the box and two random starts, and the best eight are searched again from eight more. For that pick a hard shortfall of at most 0.005 counts as met, because two starts can leave a combination a hair short that more starts close. Results are rounded to the 5 nm grid and polished there. Each combination has its own seeded generator, so the result is the same on any number of cores. Sizes are written only when every hard constraint holds and the predictions keep the cascade rule at every corner. Short soft constraints are printed and kept in sizes.toml.

A start of the third form takes 15 to 27 s on one core (scratch runs of single combinations, not kept), so its model asks for less effort: each combination is screened from the centre and one random start, and the best four are searched again from four more. Its SLSQP runs hold every hard margin at 0.002 or more, so that rounding to the grid keeps them met. For either form the search spreads the starts over the cores in pieces of one structure each, about two pieces for every core, so that few structures still fill every core. Its varactor buffers are held at two, the number that every attempt of the second form took. One search took 6.7 to 7.6 minutes on 8 cores (attempts 8 to 11).

## Control unit of the third form

The third form moves the trigger out of the bypass and counts single passes, so the paths that the control unit's timing study checks move with it. `designs/dco/control/checks_third.toml` maps every check of `designs/dco/control/timing.toml` onto the third form's paths and writes its limit with the third form's predicted figures (one pass, the round trip of two passes, the mux's inner tri-state, the demux's inner inverter, the trigger, the return, the entry arc, the exit element, the exit arc, the outer path and the lead). A check that keeps the kind of path it had names the second form's check whose recorded path (`designs/dco/control/paths.toml`) the search holds to the new limit until the unit of the third form is routed. The model fails unless every check of timing.toml stands in for one of them or is named as removed.

| check of the second form | in the third form | limit |
|---|---|---|
| exit decision within a pass | exit decision before the exit pass reaches the latch (stand-in) | return + mux + exit element |
| exit hold at the demux | removed: the latch may open while M holds the level of the pass before the exit, which reaches the exit element a demux and a trigger ahead of the RT edge that opens it | |
| exit at the mux before the exit pass returns | removed, replaced by the check that R26 adds: mux outer on the exit pass's RT edge, before its echo returns (no stand-in) | return |
| exit hold at the mux | removed: MUX_SEL turns outer on the exit pass's own RT edge, a demux and a trigger after that pass has left the mux | |
| live latch of half 0 cleared within a pass | the same (stand-in) | one pass less the clear |
| demux inner before pass 1 of the next half | latch holding before the entering edge reaches it (stand-in) | lead + entry arc + exit element |
| entry, mux after the entering edge | removed: MUX_SEL turns inner on pass 1's RT edge, a demux and a trigger after the entering edge has left the mux | |
| entry, mux inner before pass 1 returns | removed, replaced by the added check mux inner on pass 1's RT edge, before its echo returns (no stand-in) | return |
| (none) | added by R23: parity flip at the exit element before the exit pass reaches it, from pass 1's RT edge (no stand-in) | return + mux |
| counter release before the first count | the same (stand-in) | lead + entry arc + demux + trigger |
| decode and exit of half 0 within a round trip, decode of half 1 within a round trip, and the two ripple checks | the same, the counter still being clocked once per round trip by RT (stand-ins) | round trip (less the prime latch in half 1), twice that for the ripple |
| prime to the demux within a round trip | the same (stand-in) | round trip |
| load within the shortest half, load choice before the release, half-0 load and half-1 load sum within a period, fine codes within the shortest half | the same (stand-ins) | the third form's shortest half (bypass pass and outer path), less the lead for the load choice, twice it for a period |
| coarse code within the bypass pass | the same (stand-in) | the third form's bypass pass |

R23 also orders two paths of the unit: the latch must open only after s has reached the exit element's output. That is a relation between the unit's own paths, not a limit from the prediction, and its timing study will hold it once the unit is routed. The limits that the third form's sizes give are printed by `jacsize predict designs/dco --form third` and kept in `sizes_third.toml`:

| check | kind | stand-in path | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|---|
| exit decision before the exit pass reaches the latch | max | yes | 552.6 | 883.5 | 352.0 |
| mux outer on the exit pass's RT edge, before its echo returns | max | none yet | 201.1 | 316.3 | 130.3 |
| live latch of half 0 cleared within a pass | max | yes | 711.5 | 1150.9 | 445.8 |
| latch holding before the entering edge reaches it | max | yes | 915.4 | 1475.1 | 576.7 |
| mux inner on pass 1's RT edge, before its echo returns | max | none yet | 201.1 | 316.3 | 130.3 |
| parity flip at the exit element before the exit pass reaches it | max | none yet | 384.9 | 607.0 | 252.8 |
| counter release before the first count | recovery | yes | 1194.3 | 1902.5 | 760.5 |
| decode and exit of half 0 within a round trip | max | yes | 1663.1 | 2621.8 | 1071.6 |
| decode of half 1 within a round trip | max | yes | 1313.1 | 2101.8 | 831.6 |
| ripple, decode and exit of half 0 within two round trips | max | yes | 3326.2 | 5243.5 | 2143.3 |
| ripple and decode of half 1 within two round trips | max | yes | 2976.2 | 4723.5 | 1903.3 |
| prime to the demux within a round trip | max | yes | 1663.1 | 2621.8 | 1071.6 |
| load within the shortest half | max | yes | 1142.8 | 1841.7 | 722.1 |
| load choice before the release | max | yes | 606.0 | 982.6 | 378.4 |
| half-0 load within a period | max | yes | 2285.5 | 3683.3 | 1444.2 |
| half-1 load sum within a period | max | yes | 2285.5 | 3683.3 | 1444.2 |
| coarse code within the bypass pass | max | yes | 487.2 | 790.1 | 302.4 |
| fine codes within the shortest half | max | yes | 1142.8 | 1841.7 | 722.1 |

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

## Attempts

### Attempts for the opened window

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

### Attempts of the third form

Each attempt below is one run of `jacsize size designs/dco --form third` on 8 cores, with every cover held at its worst of 40 samples at every corner, the alternation held at tt and the power and bypass targets of the plan as soft constraints. Rows 1 to 4 and their limits were left as they are. The third form's sizes are in `designs/dco/sizes_third.toml`, written by the last attempt.

| attempt | what was changed | power at tt | f_max at ss | pass at tt | what binds |
|---|---|---|---|---|---|
| 7 | the third form as first written: the elements' inverters held at 0.45/0.3 um, every check of the control unit mapped with a stand-in path (the entry checks from ENTRY, the check of R26 on the second form's path from RT to MUX_SEL), three starts for each of 72 combinations with two or four varactor buffers (20.9 minutes) | 341.6 uW | 200.9 MHz | 624 ps | power and bypass targets (127.8 % short each); the stand-ins of R26 (70 % short) and of the entry (38 %); the elements grew slow to hold the alternation with their inverters fixed |
| 8 | the elements' inverters sized by the search, MUX_SEL taken inner on pass 1's RT edge (the entry checks removed or added without a stand-in), two varactor buffers, two starts for each combination and four from four more for the best four (7.5 minutes) | 267.4 uW | 257.9 MHz | 719 ps | power and bypass targets (78.2 % short); R26's stand-in (56 % short); the combination that met every hard constraint exactly won over those a hair short after the grid |
| 9 | the check of R26 without a stand-in (its path changes with the form), and every hard margin held at 0.002 in the search so that the grid keeps it (7.6 minutes) | 193.6 uW | 303.8 MHz | 889 ps | power and bypass targets (29 % short); rows 1 and 4 met. The first ring bench of these sizes found the pass 12 %, the bypass pass 15 % and the ring's energy 9 % under its run |
| 10 | every stage of the CCDS taken times the stage deck's delay over the model's for its kind and edge, the deck's tri-state inverter with its enable at the output as in the CCDS, and the return's skew at -0.015 um from the ring bench's sweep at attempt 9's sizes (7.1 minutes) | 238.4 uW | 286.7 MHz | 840 ps | power and bypass targets (59 % short); rows 1 and 4 short by 19.2 % and 4.4 %; the covers in the worst sample and the LSB at ss at their bounds. The ring bench now agrees within 6.1 % on the pass, the bypass pass and the energy, but the elements' arcs differed by 62 ps between the values of s, which the alternation's sums cancelled against each other |
| 11 | each element held to equal arcs at both values of s (its arcs summed over both edges within 6 ps at tt, hard) besides the sums of the periods (6.7 minutes) | 244.1 uW | 285.5 MHz | 832 ps | power and bypass targets (62.8 % short); rows 1 and 4 short by 4.8 % and 22.0 %; the covers in the worst sample at 1.2, the LSB at 19.9 ps at ss, and the hysteresis and coarse cells' width ratios at 1. The ring bench agrees within 6 % on the pass, the bypass pass and the energy, and not on the alternation (section Third form's result) |

Every attempt of the third form leaves the same two constraints short and balanced against each other, the power target at tt and the bypass pass at ss, while the cascade sits at its bounds in the worst sample. Attempts 7 and 8 show that a stand-in path that belongs to the second form's unit, held to a limit of the third form, steers the search (both were soft constraints short by more than half). Attempt 9 is the model's most optimistic result; the ring bench then showed that the equations made every stage of the CCDS 10 to 20 % fast, and attempt 10 takes that error out. Attempt 11 gives each element equal arcs as the plan's fix of R25 asks, instead of letting the two elements' differences cancel in the sums, and its sizes are the ones in `sizes_third.toml`.

## Present result

The committed sizes come from attempt 4, with the model as committed, in which the control unit's load on RT sits on the trigger's output, where "Cycle-controlled delay stage of the DCO" (section Stage ports) takes RT. The run took 7 minutes on 8 cores, and its repeat as attempt 6 9.8 minutes. It meets every hard constraint and leaves two rows short: power at tt (237.1 uW, 18.5 % over 200 uW) and f_max at ss (256.6 MHz, 18.5 % short of the 315 MHz aim). The LSB target at tt (13.83 ps against 12.5 ps) is short as well. The choices are a 0.2 um trigger, a 0.13 um return, coarse segments of four cells with one enabled, and two varactor buffers.

The binding constraints are the cascade's: cover_fts1 in the worst of 40 samples at ff (1.200), cover_cts in the worst sample at ss (1.200), cover_fts2 in the worst sample at ss (1.201), the LSB at ss (20.0 ps) and the coarse cell's tri-state width ratio (1.0). The window at tt is closed: the power row needs a round trip of at least 1151 ps, while the cascade allows at most 965 to 1002 ps (ss to ff). The ring's energy per round trip is 101.5 fJ at tt, 22.3 fJ of it in the return and 13.4 fJ in RT, against the plan's 45 fJ, and the trigger, mux and demux take a bypass pass of 792 ps at ss against the plan's 400 ps. The inner ring's schematic run gives more ring energy than the model's C V^2 ("Predicted against simulated cell figures", section Inner ring), so the power row is shorter still than predicted.

The control unit's budgets in `designs/dco/control/timing.toml` and `loops.toml` are this prediction's, written by `jacsize budgets designs/dco` and held to it in `make test`. With them the timing study meets all 60 checks (the two ripple checks included; in the search these are the control unit's nearest constraints, 6.1 % to spare at ff, and `jacsize size designs/dco --check` with them gave the committed sizes unchanged in 7.5 minutes on 8 cores) and the control unit's timed testbench on the routed netlist passes at every corner ("Control unit of the DCO", section Budgets from the prediction). The closed window is kept under the rows that it concerns, dco:spec:power_10mhz and dco:spec:f_max, in the pending list.

## Third form's result

The third form's sizes in `designs/dco/sizes_third.toml` come from attempt 11, `jacsize size designs/dco --form third`, which took 6.7 minutes on 8 cores. They meet every hard constraint, and `make test` runs the search again and requires the same file, or, where the search ends on other grid points, a file that is what an evaluation of its own sizes gives and whose score lies within 0.001 of the search's in both parts (`jacsize.size.SCORE_TOLERANCE`, a margin being a fraction of its limit). The search's continuous steps take their last bits from the host's floating-point kernels: on a host with AVX-512 (`lscpu`), the search ended 5 nm from the committed sizes on 12 devices, with a soft score of -0.627640 against the file's -0.627653, 0.000013 apart (one run of `jacsize size designs/dco --form third` on that host, 13.7 minutes on 8 cores, its file not kept), and two repeats there showed where the bits come from: with numpy's AVX-512 loops turned off the search ended on the same sizes, and with OpenBLAS also held to its Haswell kernels on sizes of its own again (neither file kept). The choices are a 0.2 um trigger, a 0.3 um return skewed by -0.015 um, coarse segments of two cells with one enabled, and two varactor buffers. The figures at every corner, as `jacsize predict designs/dco --form third` prints them:

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| pass t_p | ps | 831.5 | 1311 | 535.8 |
| t_a | ps | 841.8 | 1343 | 537.6 |
| t_b | ps | 821.3 | 1278 | 534 |
| round trip t_rt | ps | 1663 | 2622 | 1072 |
| mux, inner tri-state | ps | 183.8 | 290.8 | 122.5 |
| demux's inner inverter | ps | 208.4 | 334.9 | 122.7 |
| trigger | ps | 238.2 | 369 | 160.3 |
| return | ps | 201.1 | 316.3 | 130.3 |
| hand-over h | ps | 96 | 154.1 | 62.68 |
| entry arc | ps | 210.9 | 339.6 | 133.9 |
| exit arc | ps | 276.4 | 450.4 | 168.5 |
| bypass pass at s = 0 | ps | 436 | 699.9 | 278.1 |
| bypass pass at s = 1 | ps | 436.1 | 699.9 | 278.3 |
| alternation of C1 = 1 (the larger of both entries) | ps | 5.66 | -11.56 | -0.282 |
| the same from an entry of half 0 | ps | -0.613 | -11.56 | -0.277 |
| the same from an entry of half 1 | ps | 5.66 | 0.318 | -0.282 |
| C1 = 2, period at s = 1 less at s = 0 | ps | -1.72 | 5.8 | -6.8 |
| t_a - t_b | ps | 20.46 | 65.09 | 3.62 |
| skew of the entry arc | ps | 14.15 | 27.74 | 5.3 |
| alternation, standard deviation over mismatch samples | ps | 14.38 | 24.62 | 8.19 |
| CCDS step | ps | 983.3 | 1560 | 630.1 |
| CTS step | ps | 307.6 | 490.2 | 196.2 |
| CTS range | ps | 1230 | 1961 | 784.6 |
| FTS1 step | ps | 64.28 | 94.41 | 36.08 |
| FTS1 range | ps | 449.9 | 660.9 | 252.6 |
| LSB | ps | 13.74 | 19.88 | 10 |
| FTS2 range | ps | 96.22 | 139.2 | 69.98 |
| cover_cts |  | 1.251 | 1.256 | 1.245 |
| cover_fts1 |  | 1.463 | 1.348 | 1.288 |
| cover_fts2 |  | 1.497 | 1.474 | 1.94 |
| cover_cts, worst of 40 samples |  | 1.201 | 1.201 | 1.2 |
| cover_fts1, worst of 40 samples |  | 1.341 | 1.237 | 1.2 |
| cover_fts2, worst of 40 samples |  | 1.213 | 1.201 | 1.642 |
| outer path at the fastest codes | ps | 655.5 | 1052 | 419.7 |
| period at the fastest codes | ps | 2183 | 3503 | 1396 |
| f_max | MHz | 458 | 285.5 | 716.4 |
| ring energy per round trip | fJ | 249.8 | 195.6 | 314.9 |
| the same as C V^2 alone | fJ | 188.1 | 148.7 | 235 |
| control unit per round trip | fJ | 145.1 | 117.4 | 176.3 |
| the both-edge exit's share, by hand | fJ | 20.73 | 16.67 | 25.78 |
| energy per CCDS step | fJ | 197.4 | 156.5 | 245.6 |
| power at 10 MHz | uW | 244.1 | 124.6 | 466.6 |

Rows 1 and 4 stay short in prediction: f_max at ss is 285.5 MHz against 300 MHz (315 MHz aimed), and the power at tt is 244.1 uW against 200 uW (150 uW aimed). The window in passes at tt, as `jacsize size designs/dco --form third` prints it: the power row needs a pass of at least 1026 ps and the power target one of at least 1397 ps, while the cascade allows at most 832 ps at every corner (tt equivalent), the sized pass. The cascade binds in the worst of 40 samples (cover_cts at 1.201 at every corner, cover_fts1 at 1.200 at ff, cover_fts2 at 1.201 at ss) and through the LSB, 19.9 ps at ss.

Two terms set the gap. The ring takes 249.8 fJ per round trip at tt, 61.7 fJ of it short-circuit current, against the plan's 105 fJ: the mux output carries the outer tri-state and the exit element's input, which the bypass pass needs wide, and RT carries 15.1 fF of the control unit's load and the both-edge exit's gate. The control unit takes 145.1 fJ per round trip with the hand figure of that gate (20.7 fJ). So a round trip costs about 395 fJ, and the power row would need a pass of about 1.03 ns where the cascade allows 0.83 ns. The bypass pass takes 699.9 ps at ss against 430 ps aimed, because the elements are each two stages slow (their arcs held equal at both values of s), and the latch and the mux's outer tri-state drive the line and the mux output. The inner-ring run holds the pass, the bypass pass and the ring's energy within 6 % of these predictions ("Predicted against simulated cell figures", section Inner ring), so the shortfall is not the model's ring energy, which the short-circuit term now holds within 5 % of the run.

The alternation is held to 6 ps at tt in prediction, but the run of the same sizes without wiring gives -25.4 and -31.1 ps for the odd code and -18.6 ps between the even code's periods at tt, against -13.0, -7.7 and -0.8 ps predicted without wiring. The model does not resolve these differences of long arcs, and eight of the nine comparisons are listed misses. The return's skew, set from the run at attempt 9's sizes, no longer cancels the alternation at these sizes: a sweep at attempt 10's sizes moved the alternation by 0.31 ps per nm of skew and t_a - t_b by -0.28 ps per nm.


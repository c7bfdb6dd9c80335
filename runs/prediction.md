# Predicted against simulated cell figures

jacsize writes the delay of each cell, the hysteresis step and the varactor step as equations of device sizes and of unit figures that it measures at each corner ("Sizing of the DCO", sections Unit figures and Cell equations). This note holds those equations to ngspice at tt, ss and ff. The predictions must lie within 35 % of the simulation, which catches a factor of 2 in either direction. A prediction outside that stays in `designs/dco/prediction_misses.toml` as a listed miss with its figures, and the equation is improved, not the tolerance. None lies outside 35 % today, so the list is empty.

## Cell testbench, schematic netlists

The cells have the committed sizes of `designs/dco/sizes.toml`, and the testbench is the one of "DCO delay cells: first figures". The predictions take the testbench's own drivers and loads and no wiring. The table is written by `make prediction` (`jacsize compare designs/dco --report runs/prediction.md`), and `make test` runs the same comparison at the three corners.

<!-- comparison: begin -->
| corner | figure | unit | predicted | schematic run | error | within 35 % |
|---|---|---|---|---|---|---|
| tt | stdc_rise_ps | ps | 164.13 | 154.62 | +6.2% | yes |
| tt | stdc_fall_ps | ps | 91.91 | 112.55 | -18.3% | yes |
| tt | stdc_vth_up_v | V | 0.655 | 0.658 | -0.4% | yes |
| tt | stdc_vth_down_v | V | 0.547 | 0.515 | +6.2% | yes |
| tt | hdc_f0_ps | ps | 52.30 | 53.37 | -2.0% | yes |
| tt | hdc_step_ps | ps | 53.26 | 53.08 | +0.4% | yes |
| tt | hdc_f1_ps | ps | 69.81 | 71.25 | -2.0% | yes |
| tt | dcv_step_rise_ps | ps | 8.36 | 8.33 | +0.4% | yes |
| tt | dcv_step_fall_ps | ps | 5.47 | 5.64 | -3.0% | yes |
| tt | dcv_step_ps | ps | 13.83 | 13.97 | -1.0% | yes |
| tt | stdc_vtn_v | V | 0.364 | 0.362 | +0.4% | yes |
| tt | stdc_vtp_v | V | 0.419 | 0.420 | -0.1% | yes |
| ss | stdc_rise_ps | ps | 245.30 | 230.54 | +6.4% | yes |
| ss | stdc_fall_ps | ps | 151.84 | 179.06 | -15.2% | yes |
| ss | stdc_vth_up_v | V | 0.604 | 0.591 | +2.1% | yes |
| ss | stdc_vth_down_v | V | 0.475 | 0.470 | +1.0% | yes |
| ss | hdc_f0_ps | ps | 83.07 | 84.72 | -1.9% | yes |
| ss | hdc_step_ps | ps | 85.50 | 83.66 | +2.2% | yes |
| ss | hdc_f1_ps | ps | 112.29 | 113.59 | -1.1% | yes |
| ss | dcv_step_rise_ps | ps | 11.88 | 11.76 | +1.1% | yes |
| ss | dcv_step_fall_ps | ps | 8.12 | 8.12 | -0.1% | yes |
| ss | dcv_step_ps | ps | 20.00 | 19.88 | +0.6% | yes |
| ss | stdc_vtn_v | V | 0.349 | 0.358 | -2.5% | yes |
| ss | stdc_vtp_v | V | 0.402 | 0.403 | -0.1% | yes |
| ff | stdc_rise_ps | ps | 110.00 | 106.87 | +2.9% | yes |
| ff | stdc_fall_ps | ps | 61.23 | 76.90 | -20.4% | yes |
| ff | stdc_vth_up_v | V | 0.690 | 0.713 | -3.2% | yes |
| ff | stdc_vth_down_v | V | 0.641 | 0.568 | +12.9% | yes |
| ff | hdc_f0_ps | ps | 34.06 | 35.27 | -3.4% | yes |
| ff | hdc_step_ps | ps | 33.33 | 33.37 | -0.1% | yes |
| ff | hdc_f1_ps | ps | 43.89 | 46.13 | -4.9% | yes |
| ff | dcv_step_rise_ps | ps | 5.87 | 5.86 | +0.3% | yes |
| ff | dcv_step_fall_ps | ps | 4.18 | 4.27 | -2.0% | yes |
| ff | dcv_step_ps | ps | 10.05 | 10.12 | -0.7% | yes |
| ff | stdc_vtn_v | V | 0.353 | 0.340 | +3.9% | yes |
| ff | stdc_vtp_v | V | 0.406 | 0.405 | +0.1% | yes |

The schematic figures of each corner come from one command, run from the repository root:

- tt: `signoff sim signoff/dco.toml cells --corner tt --schematic`
- ss: `signoff sim signoff/dco.toml cells --corner ss --schematic`
- ff: `signoff sim signoff/dco.toml cells --corner ff --schematic`
<!-- comparison: end -->

The equations took their present form while the testbench figures of the starting sizes (the sizes of the first delay-cell landing) were in view, so a comparison at those sizes would not be independent. The committed sizes came from the search afterwards and were not in view when the equations were fixed. The largest errors are in the trigger's falling edge (-15 to -20 %), whose output moves through the stack against a feedback device that the equation treats as a constant share of its current.

## Cell testbench, extracted netlists

The same testbench on the netlists that signoff extracts from the layouts, against predictions with 1.6 fF of wiring at every cell pin (the `wire_ff` target). This holds the wiring estimate that the search uses to the layouts.

<!-- extracted comparison: begin -->
| corner | figure | unit | predicted | extracted run | error | within 35 % |
|---|---|---|---|---|---|---|
| tt | stdc_rise_ps | ps | 189.02 | 154.24 | +22.5% | yes |
| tt | stdc_fall_ps | ps | 106.26 | 108.81 | -2.3% | yes |
| tt | stdc_vth_up_v | V | 0.655 | 0.658 | -0.4% | yes |
| tt | stdc_vth_down_v | V | 0.547 | 0.515 | +6.2% | yes |
| tt | hdc_f0_ps | ps | 60.39 | 54.48 | +10.9% | yes |
| tt | hdc_step_ps | ps | 62.49 | 52.51 | +19.0% | yes |
| tt | hdc_f1_ps | ps | 80.94 | 71.10 | +13.8% | yes |
| tt | dcv_step_rise_ps | ps | 8.36 | 7.82 | +6.9% | yes |
| tt | dcv_step_fall_ps | ps | 5.47 | 5.32 | +2.8% | yes |
| tt | dcv_step_ps | ps | 13.83 | 13.14 | +5.2% | yes |
| tt | stdc_vtn_v | V | 0.364 | 0.362 | +0.4% | yes |
| tt | stdc_vtp_v | V | 0.419 | 0.420 | -0.1% | yes |
| ss | stdc_rise_ps | ps | 282.85 | 232.63 | +21.6% | yes |
| ss | stdc_fall_ps | ps | 177.11 | 176.01 | +0.6% | yes |
| ss | stdc_vth_up_v | V | 0.604 | 0.591 | +2.1% | yes |
| ss | stdc_vth_down_v | V | 0.475 | 0.470 | +1.0% | yes |
| ss | hdc_f0_ps | ps | 96.59 | 87.79 | +10.0% | yes |
| ss | hdc_step_ps | ps | 100.81 | 84.55 | +19.2% | yes |
| ss | hdc_f1_ps | ps | 131.04 | 115.21 | +13.7% | yes |
| ss | dcv_step_rise_ps | ps | 11.88 | 11.10 | +7.1% | yes |
| ss | dcv_step_fall_ps | ps | 8.12 | 7.70 | +5.4% | yes |
| ss | dcv_step_ps | ps | 20.00 | 18.80 | +6.4% | yes |
| ss | stdc_vtn_v | V | 0.349 | 0.358 | -2.5% | yes |
| ss | stdc_vtp_v | V | 0.402 | 0.403 | -0.1% | yes |
| ff | stdc_rise_ps | ps | 126.42 | 105.25 | +20.1% | yes |
| ff | stdc_fall_ps | ps | 69.94 | 73.34 | -4.6% | yes |
| ff | stdc_vth_up_v | V | 0.690 | 0.713 | -3.2% | yes |
| ff | stdc_vth_down_v | V | 0.641 | 0.568 | +12.9% | yes |
| ff | hdc_f0_ps | ps | 38.81 | 35.38 | +9.7% | yes |
| ff | hdc_step_ps | ps | 38.92 | 32.24 | +20.7% | yes |
| ff | hdc_f1_ps | ps | 50.28 | 45.27 | +11.1% | yes |
| ff | dcv_step_rise_ps | ps | 5.87 | 5.49 | +7.1% | yes |
| ff | dcv_step_fall_ps | ps | 4.18 | 4.01 | +4.2% | yes |
| ff | dcv_step_ps | ps | 10.05 | 9.50 | +5.9% | yes |
| ff | stdc_vtn_v | V | 0.353 | 0.340 | +3.9% | yes |
| ff | stdc_vtp_v | V | 0.406 | 0.405 | +0.1% | yes |

The extracted figures of each corner come from one command, run from the repository root:

- tt: `signoff sim signoff/dco.toml cells --corner tt`
- ss: `signoff sim signoff/dco.toml cells --corner ss`
- ff: `signoff sim signoff/dco.toml cells --corner ff`
<!-- extracted comparison: end -->

## Hysteresis step over cell sizes

The hysteresis step has the least certain equation, because the feedback releases A only once the cell's own output moves. `designs/dco/benches/hdc_sweep.py` (run by `make prediction`) simulates a chain of four cells for nine size sets at every corner and compares the step of the third cell. The search holds the cell's pmos-to-nmos width ratios between 1 and 3 and its divider above 0.6 vdd, which is the region below where the equation holds to about 10 %. Outside it (the last two size sets, with nmos devices wider than pmos ones) the equation reads 19 to 28 % low.

<!-- hdc sweep: begin -->
| MP1, MN1, MP2, MN2 (um) | corner | divider | step up, model / sim (ps) | step down, model / sim (ps) | period step, model / sim (ps) | error |
|---|---|---|---|---|---|---|
| 1, 0.5, 0.7, 0.35 | tt | 0.73 | 20.9 / 20.7 | 15.6 / 17.1 | 36.5 / 37.8 | -3.4% |
| 1, 0.5, 0.7, 0.35 | ss | 0.74 | 31.0 / 29.1 | 28.6 / 31.8 | 59.6 / 60.9 | -2.2% |
| 1, 0.5, 0.7, 0.35 | ff | 0.74 | 12.2 / 12.2 | 10.7 / 12.0 | 22.9 / 24.2 | -5.6% |
| 1, 0.5, 0.45, 0.3 | tt | 0.76 | 14.1 / 14.8 | 7.3 / 7.8 | 21.4 / 22.6 | -5.4% |
| 1, 0.5, 0.45, 0.3 | ss | 0.77 | 21.0 / 20.7 | 13.3 / 13.8 | 34.2 / 34.5 | -0.9% |
| 1, 0.5, 0.45, 0.3 | ff | 0.78 | 8.3 / 8.9 | 5.0 / 5.6 | 13.3 / 14.5 | -8.6% |
| 1, 0.5, 1.2, 0.6 | tt | 0.61 | 79.9 / 71.2 | 55.4 / 59.0 | 135.4 / 130.1 | +4.0% |
| 1, 0.5, 1.2, 0.6 | ss | 0.62 | 114.3 / 102.3 | 107.1 / 117.1 | 221.4 / 219.4 | +0.9% |
| 1, 0.5, 1.2, 0.6 | ff | 0.62 | 42.2 / 38.1 | 39.5 / 40.8 | 81.7 / 78.9 | +3.5% |
| 2, 1, 0.7, 0.35 | tt | 0.84 | 6.0 / 6.3 | 4.6 / 4.2 | 10.6 / 10.5 | +0.9% |
| 2, 1, 0.7, 0.35 | ss | 0.85 | 9.0 / 8.7 | 8.3 / 7.2 | 17.3 / 15.9 | +8.3% |
| 2, 1, 0.7, 0.35 | ff | 0.85 | 3.6 / 4.0 | 3.1 / 3.1 | 6.7 / 7.0 | -4.3% |
| 1.5, 0.75, 1.5, 0.75 | tt | 0.65 | 47.5 / 47.2 | 34.2 / 33.8 | 81.7 / 81.0 | +0.9% |
| 1.5, 0.75, 1.5, 0.75 | ss | 0.66 | 69.2 / 68.5 | 64.4 / 63.3 | 133.6 / 131.8 | +1.4% |
| 1.5, 0.75, 1.5, 0.75 | ff | 0.66 | 26.3 / 26.1 | 23.9 / 23.8 | 50.3 / 49.9 | +0.7% |
| 0.6, 0.3, 0.6, 0.3 | tt | 0.65 | 47.5 / 42.8 | 34.2 / 38.7 | 81.7 / 81.5 | +0.3% |
| 0.6, 0.3, 0.6, 0.3 | ss | 0.66 | 69.2 / 61.4 | 64.4 / 77.2 | 133.6 / 138.6 | -3.6% |
| 0.6, 0.3, 0.6, 0.3 | ff | 0.66 | 26.3 / 23.9 | 23.9 / 26.1 | 50.3 / 50.0 | +0.5% |
| 1, 1, 0.5, 0.5 | tt | 0.65 | 26.1 / 29.4 | 3.8 / 3.8 | 30.0 / 33.2 | -9.8% |
| 1, 1, 0.5, 0.5 | ss | 0.67 | 37.1 / 40.9 | 6.6 / 6.3 | 43.7 / 47.2 | -7.3% |
| 1, 1, 0.5, 0.5 | ff | 0.68 | 14.5 / 16.3 | 2.7 / 2.9 | 17.1 / 19.2 | -10.6% |
| 2, 2, 0.6, 1 | tt | 0.65 | 23.8 / 31.2 | 2.0 / 1.9 | 25.9 / 33.1 | -21.9% |
| 2, 2, 0.6, 1 | ss | 0.67 | 33.9 / 44.9 | 3.4 / 3.0 | 37.3 / 47.9 | -22.0% |
| 2, 2, 0.6, 1 | ff | 0.68 | 13.2 / 16.6 | 1.4 / 1.5 | 14.6 / 18.1 | -19.4% |
| 1.375, 2.525, 0.3, 0.875 | tt | 0.60 | 36.9 / 48.8 | 0.8 / 1.2 | 37.8 / 50.0 | -24.5% |
| 1.375, 2.525, 0.3, 0.875 | ss | 0.61 | 49.4 / 68.4 | 1.4 / 1.7 | 50.8 / 70.2 | -27.5% |
| 1.375, 2.525, 0.3, 0.875 | ff | 0.62 | 18.9 / 24.7 | 0.6 / 0.9 | 19.5 / 25.7 | -24.0% |

- 21 rows inside the search's region: error from -10.6% to +8.3%, 5.1% RMS
- 6 rows outside the search's region: error from -27.5% to -19.4%, 23.4% RMS
<!-- hdc sweep: end -->

## Inner ring

`designs/dco/benches/ring.py` (run by `make prediction`, and by `make test` without the report) types out the closed inner ring of the CCDS from the committed sizes: the mux as two tri-state inverters (the outer one disabled), dco_stdc, the demux as two NAND2 (the outer one deselected), the inner return as two dco_ret inverters, and the control unit's load on RT as the capacitor that its recorded charge gives (9.3 fF). The ring starts when the inner NAND2 is selected, and the figures are read over ten round trips after five. The return and the rest of the ring run on supplies of their own. The deck has no wiring, so the predictions here take none either. The figures are the round trip, the return's delay (the mean of both edges from the demux's inner output to the mux's input), and the energy per round trip drawn from both supplies and from the return's alone.

<!-- ring: begin -->
| corner | figure | unit | predicted | schematic run | error | within 35 % |
|---|---|---|---|---|---|---|
| tt | round trip | ps | 733.1 | 764.2 | -4.1% | yes |
| tt | return delay | ps | 61.7 | 76.7 | -19.6% | yes |
| tt | ring energy per round trip | fJ | 73.9 | 100.0 | -26.1% | yes |
| tt | return energy per round trip | fJ | 13.1 | 17.5 | -25.5% | yes |
| ss | round trip | ps | 1165.1 | 1206.3 | -3.4% | yes |
| ss | return delay | ps | 96.0 | 122.5 | -21.6% | yes |
| ss | ring energy per round trip | fJ | 58.7 | 79.1 | -25.8% | yes |
| ss | return energy per round trip | fJ | 10.2 | 13.7 | -25.8% | yes |
| ff | round trip | ps | 480.3 | 508.5 | -5.6% | yes |
| ff | return delay | ps | 43.4 | 50.3 | -13.8% | yes |
| ff | ring energy per round trip | fJ | 91.8 | 125.1 | -26.6% | yes |
| ff | return energy per round trip | fJ | 16.5 | 22.1 | -25.1% | yes |
<!-- ring: end -->

All four figures lie within 35 % at every corner. The model's energies lie 25 to 27 % under the run at every corner: C V^2 of the nodes leaves out the short-circuit current of every stage and the charge that the switching devices' gate-drain coupling adds, so the predicted power row is short by more than it shows. The return's delay is 14 to 22 % low. Its first stage is driven by the demux's inner output, whose ramp the model takes from the edges of a NAND2 demux that is not drawn yet, and no run has split the error between the two stages.

### Third form

`designs/dco/benches/ring.py --third designs/dco/sizes_third.toml` (run by `make prediction`, and by `make test` without the report) types out the third form's CCDS from the sizes of `sizes_third.toml` on schematic devices: the mux (both tri-state inverters, enable devices at the output), the demux's inner inverter and latch with its keeper and EN pull-down, both polarity elements, dco_stdc and the return's two inverters. RT carries the control unit's recorded load and the both-edge exit's gate as one capacitor (15.09 fF), and EXIT one dco_cts cell and one selector's input. Each part runs on a supply of its own. Five decks run at tt, ss and ff:

- the free-running inner loop, MUX_SEL high and the latch holding, started once on each edge of M: the pass t_p, a pass started on a rising (t_a) and on a falling M (t_b), and the energy per round trip, read over a fixed count of round trips after a fixed count left out;
- the bypass pass from ENTRY to EXIT, ENTRY driven through two dco_hdc cells, at s = 0 and s = 1;
- three short closed runs, the outer loop closed through a chain of the bench's own cells (about 1.1 ns at tt), with MUX_SEL, DEMUX_SEL and s driven by ideal XSPICE logic from ENTRY, RT, EXIT and the latch's data input as "Cycle-controlled delay stage of the DCO" (section Half periods) sequences them: C1 = 1, and C1 = 2 with s held at 0 and at 1. Every half must show one edge on EXIT and on ENTRY and 1 + k edges of M, or the run fails.

The predictions take no wiring and the bench's RT load at every corner. The pass, the bypass pass and the energy must lie within 35 % of the run and the energy within 15 %, and the alternation figures within 3 ps or 35 %, whichever is larger. A miss is listed in `designs/dco/prediction_misses.toml` with its figures.

The return's skew (return_skew_um in `designs/dco/spec.toml`) comes from `designs/dco/benches/ring.py --third designs/dco/sizes_third.toml --skew-sweep`, which runs the inner loop and the closed run of C1 = 1 at tt with the return's first inverter widened on its nmos and narrowed on its pmos by a width shift, the second the other way. At attempt 9's sizes ("Sizing of the DCO", section Attempts) it gave:

| skew (um) | t_a - t_b (ps) | alternation from an entry of half 0 (ps) |
|---|---|---|
| -0.040 | -35.86 | -17.96 |
| -0.020 | -48.03 | -4.58 |
| 0.000 | -60.01 | +8.64 |
| +0.020 | -71.93 | +21.91 |
| +0.040 | -83.92 | +35.08 |

A skew that cancels t_a - t_b lies near -0.10 um, where the alternation would have been about -58 ps, because the elements' arcs and the entry arc left their own share in the run. So the target was set to -0.015 um, the step of the 5 nm grid nearest -0.016 um, where the sweep's slope of the alternation (0.66 ps per nm) cancels the mean of the two alternations of C1 = 1 at zero skew (+8.6 and +12.9 ps in the comparison of those sizes), and the search ran again with it (attempts 10 and 11). At attempt 10's sizes the same sweep gave -29.87, -23.56, -17.33, -11.07 and -4.77 ps of alternation at -0.035, -0.015, +0.005, +0.025 and +0.045 um, so the skew no longer cancels it once the search has moved the other cells, and the model, which holds the alternation within 6 ps, does not resolve the run's (table below).

<!-- ring third: begin -->
| corner | figure | unit | predicted | schematic run | error | within its bound |
|---|---|---|---|---|---|---|
| tt | t_pass | ps | 686.9 | 695.0 | -1.2% | yes |
| tt | bypass_pass_s0 | ps | 379.7 | 363.0 | +4.6% | yes |
| tt | bypass_pass_s1 | ps | 380.1 | 365.4 | +4.0% | yes |
| tt | energy_ring | fJ | 217.5 | 207.7 | +4.7% | yes |
| tt | alternation_rise | ps | -13.0 | -25.4 | -48.6% | no, listed miss |
| tt | alternation_fall | ps | -7.7 | -31.1 | -75.2% | no, listed miss |
| tt | even_difference | ps | -0.8 | -18.6 | -95.5% | no, listed miss |
| tt | t_pass_a | ps | 695.4 | 703.4 | -1.1% | - |
| tt | t_pass_b | ps | 678.3 | 686.5 | -1.2% | - |
| tt | energy_return | fJ | 29.4 | 27.3 | +8.0% | - |
| ss | t_pass | ps | 1078.0 | 1095.4 | -1.6% | yes |
| ss | bypass_pass_s0 | ps | 605.9 | 572.4 | +5.8% | yes |
| ss | bypass_pass_s1 | ps | 606.3 | 576.3 | +5.2% | yes |
| ss | energy_ring | fJ | 169.9 | 162.6 | +4.5% | yes |
| ss | alternation_rise | ps | -32.6 | -40.0 | -18.5% | yes |
| ss | alternation_fall | ps | -22.5 | -52.3 | -57.0% | no, listed miss |
| ss | even_difference | ps | 5.5 | -26.2 | -120.8% | no, listed miss |
| ss | t_pass_a | ps | 1106.0 | 1107.0 | -0.1% | - |
| ss | t_pass_b | ps | 1050.1 | 1083.8 | -3.1% | - |
| ss | energy_return | fJ | 23.0 | 21.3 | +8.3% | - |
| ff | t_pass | ps | 446.4 | 466.2 | -4.2% | yes |
| ff | bypass_pass_s0 | ps | 245.3 | 239.6 | +2.4% | yes |
| ff | bypass_pass_s1 | ps | 245.6 | 241.5 | +1.7% | yes |
| ff | energy_ring | fJ | 274.9 | 264.0 | +4.1% | yes |
| ff | alternation_rise | ps | -5.9 | -31.2 | -80.9% | no, listed miss |
| ff | alternation_fall | ps | -6.3 | -38.0 | -83.4% | no, listed miss |
| ff | even_difference | ps | -5.1 | -8.2 | -37.4% | no, listed miss |
| ff | t_pass_a | ps | 447.1 | 473.4 | -5.5% | - |
| ff | t_pass_b | ps | 445.6 | 459.0 | -2.9% | - |
| ff | energy_return | fJ | 37.5 | 35.3 | +6.3% | - |

Run by `designs/dco/benches/ring.py --third designs/dco/sizes_third.toml` from the repository root, and predicted from the same sizes.

Listed misses:

- alternation_rise at tt: predicted -13.0 ps against -25.4 ps in the run at the sizes of sizes_third.toml; the model lies 12.4 ps from the run; the figure is a difference of arcs tens of times longer, and the model does not resolve its parts (the passes of each edge, the entry arc's skew and the elements' arcs) to a few picoseconds
- alternation_fall at tt: predicted -7.7 ps against -31.1 ps in the run at the sizes of sizes_third.toml; the model lies 23.4 ps from the run; the figure is a difference of arcs tens of times longer, and the model does not resolve its parts (the passes of each edge, the entry arc's skew and the elements' arcs) to a few picoseconds
- even_difference at tt: predicted -0.8 ps against -18.6 ps in the run at the sizes of sizes_third.toml; the two periods of an even code differ by the elements' arcs alone; the bypass pass, whose mux edges come from the outer tri-state, differs between the values of s by +2.4 ps in the run and +0.4 ps in the model at tt, so most of the error lies in the exit arcs after an edge of the inner tri-state or in the passes of the closed run, which no run has split
- alternation_fall at ss: predicted -22.5 ps against -52.3 ps in the run at the sizes of sizes_third.toml; the model lies 29.8 ps from the run; the figure is a difference of arcs tens of times longer, and the model does not resolve its parts (the passes of each edge, the entry arc's skew and the elements' arcs) to a few picoseconds
- even_difference at ss: predicted +5.5 ps against -26.2 ps in the run at the sizes of sizes_third.toml; the two periods of an even code differ by the elements' arcs alone; the bypass pass, whose mux edges come from the outer tri-state, differs between the values of s by +2.4 ps in the run and +0.4 ps in the model at tt, so most of the error lies in the exit arcs after an edge of the inner tri-state or in the passes of the closed run, which no run has split
- alternation_rise at ff: predicted -5.9 ps against -31.2 ps in the run at the sizes of sizes_third.toml; the model lies 25.3 ps from the run; the figure is a difference of arcs tens of times longer, and the model does not resolve its parts (the passes of each edge, the entry arc's skew and the elements' arcs) to a few picoseconds
- alternation_fall at ff: predicted -6.3 ps against -38.0 ps in the run at the sizes of sizes_third.toml; the model lies 31.7 ps from the run; the figure is a difference of arcs tens of times longer, and the model does not resolve its parts (the passes of each edge, the entry arc's skew and the elements' arcs) to a few picoseconds
- even_difference at ff: predicted -5.1 ps against -8.2 ps in the run at the sizes of sizes_third.toml; the two periods of an even code differ by the elements' arcs alone; the bypass pass, whose mux edges come from the outer tri-state, differs between the values of s by +2.4 ps in the run and +0.4 ps in the model at tt, so most of the error lies in the exit arcs after an edge of the inner tri-state or in the passes of the closed run, which no run has split
<!-- ring third: end -->

## Hand calculations and second simulations

- The thresholds stdc_vtn_v and stdc_vtp_v in the tables above are unit figures of jacsize measured a second time by the testbench, with the same definition. They agree within 4 %.
- The gate capacitance per area of the nmos unit figure is 9.57 fF/um2 at tt (`jacsize units designs/dco`), 0.62 of the oxide capacitance 15.4 fF/um2 from the kit's toxo. Over a 0 to vdd swing the inversion charge sits above the threshold and behind the gate's depletion, which gives 0.45 to 0.85. The drive resistance of the 0.13 um nmos, 2335 ohm um, is 1.04 times 0.75 vdd / Idsat from a DC run. Both checks are tests (`tests/test_units.py`).
- The counter flop's toggle at tt, from the transistor-level deck `designs/dco/benches/flop_toggle.sp`, is 51.5 fJ (102.9 fJ per count in the table of `jacsize predict designs/dco`). A hand calculation from the kit's netlist of sg13g2_dfrbp_1 and the unit figures (C vdd^2 of the two clock buffer nodes, half of it for the eight data nodes and the next flop's clock pin) gives about 41 fJ, which leaves out short-circuit current. `tests/test_counter_energy.py` makes both and holds their ratio between 0.6 and 1.2.
- The Liberty's arcs for the same toggle (the Q and Q_N arcs from CLK and the clock fall) add up to 1.84 times the transistor-level figure: 189.8 fJ against 102.9 fJ per count of the ten-bit ripple counter at tt, as `jacsize predict designs/dco` prints them. The Q and Q_N arcs each carry the flop's internal energy, so their sum counts it twice. The search uses the transistor-level figure, and the counter's own transistor-level run will measure it again on the routed block.

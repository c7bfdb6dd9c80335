# DCO delay cells: first figures

The fine stages of the DCO are built from three cells: the inverting Schmitt-trigger delay cell dco_stdc, the hysteresis delay cell dco_hdc (an inverter with a tri-state inverter fed back from Y to A, enabled by F) and the varactor cell dco_dcv on a driven node N. This note records their first figures at the three corners of the specification (tt 1.2 V 27 C, ss 1.08 V 125 C, ff 1.32 V -40 C). Every figure in the table comes from the testbench `designs/dco/benches/cells.sp`, run on the netlists that signoff extracts from the layouts in `build/gds`, with the sizes of `designs/dco/sizes.toml`. The table is written by `make figures` (`python3 -m jacsize.figures`), and the list under it names the run behind each column.

## Figures

<!-- figures: begin -->
| Figure | Unit | tt | ss | ff | Least | Greatest |
|---|---|---|---|---|---|---|
| stdc_rise_ps | ps | 154.24 | 232.63 | 105.25 | 105.25 | 232.63 |
| stdc_fall_ps | ps | 108.81 | 176.01 | 73.34 | 73.34 | 176.01 |
| stdc_vth_up_v | V | 0.658 | 0.591 | 0.713 | 0.591 | 0.713 |
| stdc_vth_down_v | V | 0.515 | 0.470 | 0.568 | 0.470 | 0.568 |
| hdc_f0_ps | ps | 54.48 | 87.79 | 35.38 | 35.38 | 87.79 |
| hdc_f1_ps | ps | 71.10 | 115.21 | 45.27 | 45.27 | 115.21 |
| hdc_step_ps | ps | 52.51 | 84.55 | 32.24 | 32.24 | 84.55 |
| dcv_step_rise_ps | ps | 7.82 | 11.10 | 5.49 | 5.49 | 11.10 |
| dcv_step_fall_ps | ps | 5.32 | 7.70 | 4.01 | 4.01 | 7.70 |
| dcv_step_ps | ps | 13.14 | 18.80 | 9.50 | 9.50 | 18.80 |
| stdc_vtn_v | V | 0.362 | 0.358 | 0.340 | 0.340 | 0.362 |
| stdc_vtp_v | V | 0.420 | 0.403 | 0.405 | 0.403 | 0.420 |

Each column was made by one command, run from the repository root:

- tt (1.2 V): `signoff sim signoff/dco.toml cells --corner tt`, extracted netlists
- ss (1.08 V): `signoff sim signoff/dco.toml cells --corner ss`, extracted netlists
- ff (1.32 V): `signoff sim signoff/dco.toml cells --corner ff`, extracted netlists
<!-- figures: end -->

## Testbench

Only cells of the project, two bare kit devices and independent sources appear in the deck. One pulse source (0 V to vdd, 50 ps edges, each level held for 2 ns) feeds several independent chains, and each chain starts with a dco_hdc with F low as a shaper, so every cell under test sees the edge of a real dco_hdc. F is tied to a supply, so F low means F = 0 V and FN = vdd, and F high the reverse. Delays are taken between the 50 % points of the corner's vdd, in one transient of 4.5 ns with a step ceiling of 1 ps.

| Figure | Definition |
|---|---|
| stdc_rise_ps, stdc_fall_ps | dco_stdc driven by a dco_hdc with F low and loaded by exactly one dco_hdc with F low. Delay from its input at 50 % to its output at 50 %, for the output rising and falling. |
| stdc_vth_up_v, stdc_vth_down_v | Input level of a dco_stdc (loaded by one dco_hdc with F low) at which its output crosses vdd/2, in a DC sweep of the input from 0 V up to vdd and from vdd down to 0 V in 0.5 mV steps. |
| hdc_f0_ps, hdc_f1_ps | Chain of four dco_hdc: shaper, driver (F low), cell under test, load (F low). Delay of the cell under test from its A at 50 % to its Y at 50 %, the mean of the rising and the falling output, with its F low and with its F high. |
| hdc_step_ps | Change of the rising plus the falling delay from the driver's A to the Y of the cell under test, when that cell's F goes from low to high. This is the period step that one enabled cell adds to a ring. |
| dcv_step_rise_ps, dcv_step_fall_ps | Node N driven by a dco_hdc with F low and loaded by one dco_hdc with F low and one dco_dcv. Change of the delay from the driver's A at 50 % to N at 50 %, when the dco_dcv's F goes from low to high, for N rising and falling. |
| dcv_step_ps | Sum of dcv_step_rise_ps and dcv_step_fall_ps, the period step of one varactor. |
| stdc_vtn_v, stdc_vtp_v | Gate drive at which a bare copy of the dco_stdc stack device (nmos 0.3/0.2 um, pmos 0.75/0.2 um) carries 100 nA times W/L with 50 mV across it, from a DC sweep. These feed the hand calculation below. |

The thresholds are swept in DC because the trigger regenerates slowly near its trip points, so a transient ramp of 20 ns still reads each of them 80 to 90 mV past its static value (ramps of 20 ns and 2 us in scratch copies of this deck on the schematic netlists at tt, not kept in the repository). The sweep down restarts by source stepping where the lower branch ends, which ngspice notes in the log.

## Observations

- The extracted delays at tt are 0.97 to 1.02 times the schematic ones for the committed sizes, and the extracted varactor step is 0.94 times the schematic one. `signoff sim signoff/dco.toml cells --corner tt --schematic` gives stdc_rise_ps 154.6, stdc_fall_ps 112.6, hdc_f0_ps 53.4, hdc_step_ps 53.1 and dcv_step_ps 14.0 (the schematic comparison of "Predicted against simulated cell figures"), against 154.2, 108.8, 54.5, 52.5 and 13.1 in the table. The wiring capacitors on the signal pins of the extracted cells sum to 0.4 to 2.1 fF (the netlists of `signoff run signoff/dco.toml`), and the sizing carries 1.6 fF per pin as its `wire_ff` target. The extracted comparison of the same note holds the predictions with that wiring to this table.
- hdc_step_ps is larger than twice the difference of hdc_f1_ps and hdc_f0_ps (52.5 ps against 33.2 ps at tt), because the enabled feedback also fights the driver's output and slows the driver's own edge.
- The ratio of the hysteresis-cell step to the varactor step is 4.0 at tt, 4.5 at ss and 3.4 at ff in this table. The cascade rule allows at most 5.83 between these two stages. The stage cells and their own buffers will move both figures.
- The dco_stdc keeps some memory in its inner nodes, so stdc_rise_ps depends on how long the input was held before the edge. The bench holds each level for 2 ns.
- The thresholds are the same on the schematic and the extracted netlists, as they must be for a DC figure.

## Switching thresholds of the dco_stdc

While the input A rises with Y high, the feedback device MN3 (gate and drain at vdd) holds the stack midpoint nmid up against MN1. The output starts to fall when MN2 turns on, at V(nmid) = A - Vtn. MN1 is then at the edge of saturation and MN3 saturated, and equal square-law currents give

    VTH+ = (vdd + r_n Vtn) / (1 + r_n),   r_n = sqrt((W/L)_MN1 / (W/L)_MN3)

and by the same argument on the pmos side, with r_p = sqrt((W/L)_MP1 / (W/L)_MP3),

    vdd - VTH- = (vdd + r_p |Vtp|) / (1 + r_p)

Body effect is ignored. This hand calculation is now the trigger's threshold equation in jacsize, with Vtn and |Vtp| from its own unit runs. Its comparison with stdc_vth_up_v and stdc_vth_down_v at the three corners is in "Predicted against simulated cell figures", where every threshold lies within 11 % of the bench.

## Known miss: DCV step from the oxide capacitance

A first hand estimate of dcv_step_ps at the starting sizes charged Cox W L of both varactors over the part of each edge where each varactor is inverted, through the mean drive current of the dco_hdc inverter. It gave 18.5 ps at tt against 9.5 ps from the bench of that landing, 1.95 times too high, because an inverted varactor presents less than Cox W L and the cell still puts overlap and depletion capacitance on N with F low. jacsize now takes the capacitance of both states over each half swing from its own unit runs, and its varactor step lies within 9 % of the bench ("Predicted against simulated cell figures"). The oxide-only estimate stays recorded here as a miss of that first estimate.

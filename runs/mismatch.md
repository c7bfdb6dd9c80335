# Mismatch of the DCO cells

Row 3 must hold in every one of 40 mismatch samples, so jacsize writes the standard deviation of each cell figure as an equation of the device sizes and of Pelgrom coefficients that it measures ("Sizing of the DCO", section Mismatch). This note records the coefficients and holds the predicted spreads of the cell testbench to 40 mismatch samples of the extracted cells. A prediction must lie within 35 % of the measured standard deviation. A miss stays in `designs/dco/prediction_misses.toml` (netlists = "mismatch") with its figures, and the equation is improved. None lies outside 35 % today.

## Pelgrom coefficients

One ngspice run at tt with the kit's mismatch models draws 200 devices of each kind at each of seven sizes (`.option seed=11`, one thread). The table is the output of `jacsize units designs/dco --mismatch`, which reads the cached record of that run (69.7 s on one core). Each law column is the fitted law at that size, and every size lies within 20 % of it, so the area law is checked from 0.039 to 4.8 um2. The threshold's area coefficients agree with the kit's own to 1 %.

| coefficient | nmos | pmos | unit |
|---|---|---|---|
| threshold, area term | 3.87 | 2.19 | mV um |
| threshold, width term | 0.499 | 0.492 | mV um |
| threshold, length term | 0.169 | 0 | mV um |
| threshold, short term | 0 | 0.00817 | mV um2 |
| current factor, area term | 0.406 | 0.257 | % um |
| current factor, width term | 0.37 | 0.303 | % um |
| current factor, length term | 0.115 | 0.188 | % um |
| current factor, short term | 0 | 0.0355 | % um2 |

The kit's own threshold coefficients (sg13g2_lv_nmos_delvto_mm and sg13g2_lv_pmos_delvto_mm in sg13g2_moslv_mismatch.lib) are 3.9 and 2.2 mV um.

| kind | w (um) | l (um) | threshold (mV) | law | current factor (%) | law | saturation current (%) | gm/Id (1/V) |
|---|---|---|---|---|---|---|---|---|
| nmos | 0.3 | 0.13 | 18.40 | 19.69 | 2.32 | 2.55 | 4.71 | 2.25 |
| nmos | 0.3 | 1 | 7.19 | 7.25 | 1.45 | 1.44 | 1.97 | 1.79 |
| nmos | 0.6 | 0.4 | 8.42 | 7.95 | 1.11 | 1.07 | 1.91 | 1.85 |
| nmos | 1.2 | 0.13 | 9.91 | 9.88 | 1.38 | 1.39 | 2.39 | 2.26 |
| nmos | 1.2 | 1 | 3.74 | 3.56 | 0.50 | 0.50 | 0.86 | 1.87 |
| nmos | 4.8 | 0.13 | 5.07 | 5.07 | 1.01 | 1.02 | 1.10 | 2.16 |
| nmos | 4.8 | 1 | 1.77 | 1.78 | 0.27 | 0.23 | 0.41 | 1.84 |
| pmos | 0.3 | 0.13 | 11.34 | 11.24 | 2.90 | 3.04 | 3.64 | 2.41 |
| pmos | 0.3 | 1 | 4.30 | 4.33 | 1.12 | 1.13 | 1.48 | 2.21 |
| pmos | 0.6 | 0.4 | 4.48 | 4.55 | 0.90 | 0.89 | 1.38 | 2.23 |
| pmos | 1.2 | 0.13 | 5.69 | 5.59 | 2.64 | 2.64 | 3.07 | 2.22 |
| pmos | 1.2 | 1 | 2.15 | 2.04 | 0.41 | 0.39 | 0.63 | 2.18 |
| pmos | 4.8 | 0.13 | 2.81 | 2.82 | 2.68 | 2.57 | 2.76 | 2.17 |
| pmos | 4.8 | 1 | 0.97 | 1.01 | 0.23 | 0.23 | 0.34 | 2.18 |

The current factor at 0.13 um hardly falls with width (2.9, 2.6 and 2.7 % for the pmos at 0.3, 1.2 and 4.8 um), because the kit draws the length of every device with 2 nm of spread, which moves the current of a short device whatever its width. The length terms take this up, so a short device gains matching from its length, not from its width.

## Cell testbench over 40 samples

`jacsize compare designs/dco --samples 40` runs `signoff sim signoff/dco.toml cells --corner tt --samples 40` on the extracted cells and compares each figure's standard deviation with `bench_spread` of the model, which draws every instance of the testbench on its own. The testbench's steps are differences between two chains, one with the cell enabled and one without, so their spread holds both chains' own delays besides the spread of the step.

At the committed sizes of `designs/dco/sizes.toml`, in this repository, as `make test` runs it as well:

<!-- mismatch committed: begin -->
| figure | unit | predicted standard deviation | measured | least | greatest | error | within 35 % |
|---|---|---|---|---|---|---|---|
| stdc_rise_ps | ps | 1.76 | 1.63 | 151.30 | 159.09 | +7.8% | yes |
| stdc_fall_ps | ps | 1.74 | 1.48 | 105.59 | 112.92 | +17.6% | yes |
| hdc_f0_ps | ps | 0.81 | 0.85 | 52.59 | 55.85 | -5.0% | yes |
| hdc_step_ps | ps | 6.11 | 5.48 | 41.77 | 68.09 | +11.6% | yes |
| dcv_step_rise_ps | ps | 2.20 | 2.22 | 2.61 | 12.59 | -0.7% | yes |
| dcv_step_fall_ps | ps | 1.61 | 1.64 | 1.56 | 10.01 | -1.9% | yes |
| dcv_step_ps | ps | 2.73 | 2.69 | 7.40 | 20.12 | +1.4% | yes |
| stdc_vtn_v | V | 0.0159 | 0.0145 | 0.3339 | 0.3909 | +9.6% | yes |
| stdc_vtp_v | V | 0.0057 | 0.0052 | 0.4085 | 0.4314 | +8.9% | yes |

Measured at tt by `signoff sim signoff/dco.toml cells --corner tt --samples 40`, run from the repository root, on extracted netlists of the cells drawn from `designs/dco/sizes.toml`. Predicted by `jacsize compare` from the same sizes.
<!-- mismatch committed: end -->

At `runs/mismatch_sizes.toml`, the committed sizes with every device of dco_hdc and both varactors of dco_dcv twice as wide. `make mismatch` writes both tables. For this one it copies the working tree without `build` and `.git` to `build/mismatch-larger`, puts that file there as `designs/dco/sizes.toml`, builds the views and layouts there, and compares from this repository's root. The copy's three delay cells pass drc and lvs (`signoff run signoff/dco.toml --only drc,lvs` in the copy, which fails only on dco_control, whose layout the copy does not build).

<!-- mismatch larger: begin -->
| figure | unit | predicted standard deviation | measured | least | greatest | error | within 35 % |
|---|---|---|---|---|---|---|---|
| stdc_rise_ps | ps | 2.62 | 2.05 | 191.28 | 201.24 | +27.6% | yes |
| stdc_fall_ps | ps | 2.02 | 1.67 | 120.93 | 127.96 | +21.2% | yes |
| hdc_f0_ps | ps | 0.67 | 0.71 | 46.41 | 49.29 | -5.9% | yes |
| hdc_step_ps | ps | 4.98 | 6.01 | 35.46 | 61.41 | -17.1% | yes |
| dcv_step_rise_ps | ps | 1.89 | 2.00 | 4.16 | 12.59 | -5.7% | yes |
| dcv_step_fall_ps | ps | 1.20 | 1.32 | 1.92 | 6.66 | -8.9% | yes |
| dcv_step_ps | ps | 2.24 | 2.71 | 7.67 | 19.04 | -17.5% | yes |
| stdc_vtn_v | V | 0.0159 | 0.0145 | 0.3339 | 0.3909 | +9.6% | yes |
| stdc_vtp_v | V | 0.0057 | 0.0052 | 0.4085 | 0.4314 | +8.9% | yes |

Measured at tt by `signoff sim signoff/dco.toml cells --corner tt --samples 40`, run in a copy of the repository at build/mismatch-larger, on extracted netlists of the cells drawn from `runs/mismatch_sizes.toml`. Predicted by `jacsize compare` from the same sizes.
<!-- mismatch larger: end -->

- The wider fine cells do not cut the measured spread of the testbench's steps: the hysteresis step goes from 5.48 to 6.01 ps and the varactor step from 2.69 to 2.71 ps, while the model predicts a fall from 6.11 to 4.98 ps and from 2.73 to 2.24 ps. Each prediction lies within 18 %, but the hysteresis step moves the other way. The doubled cell is 3.2 to 4 um wide, past the 2 um to which the search holds the cell and to which its step equations are compared, so the width dependence of the step's spread is not shown by these two runs.
- The largest errors are in the trigger's delays: stdc_rise_ps +7.8 % and +27.6 %, stdc_fall_ps +17.6 % and +21.2 %.
- The thresholds of the testbench's bare devices (0.3/0.2 um nmos, 0.75/0.2 um pmos) are a second look at the threshold law: 14.5 and 5.2 mV measured against 15.9 and 5.7 mV from the coefficients.
- The model's figures of the stages have no testbench yet: the coarse segment's step and the round trip wait for the CCDS and steps benches, and the covers in real samples for the deadzone bench.

## Cell testbench over 200 samples

In a 40-sample run with another seed the predicted spread of the hysteresis step lay 51 % over the measured one, so the cell testbench was run once at tt with 200 samples, outside CI, at the committed sizes. The table is the output of `jacsize compare designs/dco --samples 200`, run from the root of a copy of the repository at commit fdacba4 (without `build` and `.git`) after `make views layout` there. It runs `signoff sim signoff/dco.toml cells --corner tt --samples 200` on the extracted cells drawn from `designs/dco/sizes.toml`. The run took 7 min 36 s on 8 cores, with one single-thread ngspice run per core.

| figure | unit | predicted standard deviation | measured | least | greatest | error | within 35 % |
|---|---|---|---|---|---|---|---|
| stdc_rise_ps | ps | 1.76 | 1.68 | 150.78 | 159.86 | +4.6% | yes |
| stdc_fall_ps | ps | 1.74 | 1.79 | 104.80 | 117.82 | -2.8% | yes |
| hdc_f0_ps | ps | 0.81 | 0.94 | 52.50 | 57.12 | -14.3% | yes |
| hdc_step_ps | ps | 6.11 | 5.67 | 38.44 | 68.09 | +7.8% | yes |
| dcv_step_rise_ps | ps | 2.20 | 2.01 | 2.61 | 13.50 | +9.7% | yes |
| dcv_step_fall_ps | ps | 1.61 | 1.84 | 1.01 | 10.76 | -12.6% | yes |
| dcv_step_ps | ps | 2.73 | 2.99 | 5.75 | 21.58 | -8.7% | yes |
| stdc_vtn_v | V | 0.0159 | 0.0156 | 0.3256 | 0.4152 | +1.9% | yes |
| stdc_vtp_v | V | 0.0057 | 0.0057 | 0.4043 | 0.4344 | -0.6% | yes |

Without `--seed`, signoff runs sample k with `.option seed=k`, so this run drew seeds 1 to 200 (as its decks show). Its first 40 samples are the samples of the committed table above and give the same 5.48 ps for hdc_step_ps.

- Over 200 samples the hysteresis step's spread is 5.67 ps, and the prediction of 6.11 ps lies 7.8 % over it, so the step is not a miss. Its five blocks of 40 consecutive samples give 5.48, 5.47, 5.65, 5.34 and 6.32 ps (read from the run's sample logs).
- The 40-sample draw with another seed (27211), reported before this note and not rerun here, gave 4.04 ps, lower than any block of this run. Its ss figure (6.6 ps against 10.44 ps predicted) came from the same seed, and the ss corner draws its mismatch from the same model files, so it is the same draw of the devices and not a second check. No large draw has been made at ss.
- Every other figure lies within 15 % of its prediction. Against the committed 40 samples, hdc_f0_ps moves from -5.0 % to -14.3 %, dcv_step_ps from +1.4 % to -8.7 % and stdc_fall_ps from +17.6 % to -2.8 %.

## Earlier draw

A 40-sample run of the same testbench at the sizes committed before this note (`signoff sim signoff/dco.toml cells --corner tt --samples 40` at commit a88abc5) gave hdc_step_ps a standard deviation of 8.87 ps and dcv_step_ps 3.40 ps, and "Design review of the plan" (W3) records a draw with another seed (7.2 and 3.1 ps). Its output is the test input `tests/cases/figures_mismatch_tt.txt`.

# CI run times

Each landing records the time of one whole `.ci/run` on a clean clone with an empty HOME, on the machine named.

| landing | code commit | machine | cores | CI time | signoff verdict |
|---|---|---|---|---|---|
| delay cells through layout and sign-off | 72ae90d | chip kind, Debian 13 | 8 (`nproc`) | 39 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells |
| sizing from the specification | 282ae72 | chip kind, Debian 13 | 8 (`nproc`) | 384 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells at the searched sizes |
| control unit, placed and routed block | 64f74b2 | chip kind, Debian 13 | 8 (`nproc`) | 462 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells and dco_control |
| design note of the CCDS cells (issue of the CCDS stage still open) | 887b86c | chip kind, Debian 13 | 8 (`nproc`) | 439 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells and dco_control; 673 pytest cases pass |
| control unit for the opened window | 6e39b1c | chip kind, Debian 13 | 8 (`nproc`) | 385 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells and dco_control; 697 pytest cases pass, 1 listed miss |
| mismatch in the sizing model | 663a34d | chip kind, Debian 13 | 8 (`nproc`) | 614 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells at the new searched sizes and dco_control; 826 pytest cases pass, 1 listed miss |
| sizing for the opened window (issue still open) | 2f59c53 | chip kind, Debian 13 | 8 (`nproc`) | 918 s | SIGNOFF OPEN, drc, lvs and pex passing for the five delay cells (dco_cts and dco_ret added) and dco_control; 870 pytest cases pass, 1 listed miss |
| timed testbench with every cell delay, budgets from the prediction | 953504a | chip kind, Debian 13 | 8 (`nproc`) | 1040 s | SIGNOFF OPEN, drc, lvs and pex passing for the five delay cells and dco_control; 883 pytest cases pass, 1 listed miss; the timed testbench passes at every corner |
| third form of the CCDS in the sizing model | caec3c3 | chip kind, Debian 13 | 8 (`nproc`) | 1160 s | SIGNOFF OPEN, drc, lvs and pex passing for the five delay cells and dco_control; 1041 pytest cases pass, 1 listed miss; the third form's search gives sizes_third.toml again, and its ring bench passes with eight listed misses of the alternation |
| documents of the control unit's shortest round trip, EN at power-up and the load on ENTRY; the third form's search held up to the host's rounding; the kit runs' hang guard at 900 s | fa1fc2c | chip kind, Debian 13, an AVX-512 Xeon at 2.0 GHz (`lscpu`) | 8 (`nproc`) | 2575 s | SIGNOFF OPEN, drc, lvs and pex passing for the five delay cells and dco_control; 1050 pytest cases pass, 1 listed miss; the third form's search ends on sizes 0.00001 in score from sizes_third.toml, within the tolerance of 0.001 |
| mend after a second read of that change | c19b5e8 | chip kind, Debian 13, an AVX-512 Xeon at 2.0 GHz (`lscpu`) | 8 (`nproc`) | 2781 s | SIGNOFF OPEN, drc, lvs and pex passing for the five delay cells and dco_control; 1050 pytest cases pass, 1 listed miss; the third form's search 0.00001 in score from sizes_third.toml, within 0.001 |

The run installs the Python dependencies into a new virtual environment, so its time includes their download.

Since the sizing landing, `make test` also measures the unit figures (the three corners in parallel), runs the search again on every core to hold the committed sizes, and runs the cell testbench on the schematic netlists at the three corners one after another. The search takes most of the added time and scales with the number of cores.

Since the control-unit landing, `make test` also runs the control unit's testbench on its RTL, synthesises, places and routes the block (about 30 s), runs its timing study and the testbench on the routed netlist at three corners, and runs the transistor-level energy bench (147 s on one core in that CI run).

Since the landing of the control unit for the opened window, the timing study runs every query in an STA session of its own, and the energy bench counts in half 1 with a supply per part (147 s on one core in that CI run).

Since the mismatch landing, `make test` also measures the Pelgrom coefficients (one ngspice run at tt, about 70 s on one core), compiles the spread of every step into the search (the search now takes about 3 minutes on 8 cores), and holds the predicted spreads to 40 mismatch samples of the extracted cells at tt (about 90 s on 8 cores).

Since the landing of the sizing for the opened window, the search compiles 18 structures with the control unit's checks and takes about 7 minutes on 8 cores, `make test` runs the inner ring at three corners, and sign-off covers five delay cells.

Since the landing of the third form's sizing, `make test` holds the committed sizes file to an evaluation of its own sizes instead of searching again, runs the third form's search, the one full search left (6.7 to 7.6 minutes on 8 cores in the recorded attempts), runs the third form's ring bench (five decks at three corners at once, 2.2 minutes when it first ran on attempt 11's sizes), and the model's new tests compile the third form's figures at tt.

The run at fa1fc2c took over twice as long as the one before it on a host of the same kind. On this host the third form's search took 12.6 to 13.7 minutes, and the control unit's energy deck took 287 s when ngspice ran it by hand (147 s in the run of the control unit for the opened window).

# CI run times

Each landing records the time of one whole `.ci/run` on a clean clone with an empty HOME, on the machine named.

| landing | code commit | machine | cores | CI time | signoff verdict |
|---|---|---|---|---|---|
| delay cells through layout and sign-off | 72ae90d | chip kind, Debian 13 | 8 (`nproc`) | 39 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells |
| sizing from the specification | 282ae72 | chip kind, Debian 13 | 8 (`nproc`) | 384 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells at the searched sizes |

The run installs the Python dependencies into a new virtual environment, so its time includes their download.

Since the sizing landing, `make test` also measures the unit figures (the three corners in parallel), runs the search again on every core to hold the committed sizes, and runs the cell testbench on the schematic netlists at the three corners one after another. The search takes most of the added time and scales with the number of cores.

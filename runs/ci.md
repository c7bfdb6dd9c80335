# CI run times

Each landing records the time of one whole `.ci/run` on a clean clone with an empty HOME, on the machine named.

| landing | code commit | machine | cores | CI time | signoff verdict |
|---|---|---|---|---|---|
| delay cells through layout and sign-off | 72ae90d | chip kind, Debian 13 | 8 (`nproc`) | 39 s | SIGNOFF OPEN, drc, lvs and pex passing for the three delay cells |

The run installs the Python dependencies into a new virtual environment, so its time includes their download.

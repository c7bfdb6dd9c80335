# jacsize

jacsize is a Python sizing tool for analog and mixed-signal blocks on IHP SG13G2. It reads a specification table, writes each block's figures as equations, picks device sizes, and emits xschem schematics, ngspice benches and CACE datasheets. Every release is proved on a real block that is laid out and signed off.

The first block is a crystal-less reference clock for a body-area-network node, a cascaded all-digital DCO at 1.2 V. Its five delay cells and its control unit are built so far:

| cell | function | ports |
|---|---|---|
| dco_stdc | inverting Schmitt-trigger delay cell, six transistors | A Y VDD VSS |
| dco_hdc | inverter with a feedback tri-state inverter, enabled by F | A Y F FN VDD VSS |
| dco_dcv | varactor cell whose gate capacitance at N rises when F is high | N F VDD VSS |
| dco_cts | the dco_hdc circuit at sizes of its own, for the coarse stage | A Y F FN VDD VSS |
| dco_ret | inverter of the inner return of the cycle-controlled stage, two in series | A Y VDD VSS |
| dco_control | control unit of the cycle-controlled stage: code registers, one ripple counter clocked by the round trip with latched exits, and the mux and demux selects, a placed and routed block of the kit's standard cells | EN C1 C2 F1 F2 RT LEAD ENTRY MUX_SEL DEMUX_SEL C2Q F1Q F2Q VDD VSS |

jacsize sizes them from the locked limits and the design targets of `designs/dco/spec.toml`, with the equations of `designs/dco/model.py` and unit device figures that it measures at each corner in ngspice. The search writes `designs/dco/sizes.toml`, and the schematics and symbols in `designs/dco/xschem/` are rendered from the templates in `designs/dco/templates/` with those sizes. The layout generators in `designs/dco/layout/` read the same file.

The committed cells are those of the second form of the cycle-controlled stage (CCDS). The model also holds its third form, with the trigger in the inner loop, single passes counted with a parity bit and the coarse paths on one tapped line ("Cycle-controlled delay stage of the DCO", `doc/ccds.md`). Its search writes `designs/dco/sizes_third.toml` beside the committed sizes and no views, until the control unit for that form is built. "Sizing of the DCO" (`doc/sizing.md`) describes the equations, the search and its present result, `runs/prediction.md` holds the predictions against ngspice, `runs/mismatch.md` the Pelgrom coefficients and the predicted spreads against mismatch samples, and `runs/cells.md` the figures of the extracted cells.

The control unit is Verilog in `designs/dco/rtl/`. Yosys maps it to sg13g2_stdcell with the typical Liberty and OpenROAD places and routes it with the scripts in `designs/dco/control/`, with no clock-tree synthesis or repair, and the build fails unless the routed netlist equals the synthesised one. Its LVS netlist is SPICE written from the routed netlist with the kit's subcircuits. "Control unit of the DCO" (`doc/control.md`) describes it, and `runs/control.md` holds its size, testbench runs, timing study and energy per count.

## Commands

    make dco     # builds the views and layouts of the DCO and runs its sign-off
    make test    # the unit tests and the whole sign-off, as CI runs them

Both commands do their own set-up: they check the tools below and install the Python package with its dependencies into `build/venv`. `make dco` prints the predicted figures of the committed sizes and stops if they break the cascade rule. `make test` runs the unit tests, requires the committed sizes file and schematics to be what an evaluation of the committed sizes gives, runs the third form's search again and requires `sizes_third.toml`, or on a host that rounds the search differently a file that is its own sizes' evaluation and scores within the search's tolerance, holds the cell predictions to the schematic testbench at tt, ss and ff and their spreads to 40 mismatch samples of the extracted cells at tt, holds the inner ring's predicted round trip, return delay and energies to its schematic run and the third form's pass, bypass pass, energy and alternation to its own, runs the control unit's testbench on its RTL and on its routed netlist, holds the routed block to its timing budgets and to its recorded worst paths and its energy per count to the hand and Liberty figures and to the recorded figure that the sizing reads, and runs the whole sign-off. `.ci/run` installs the system packages it needs, runs `make test` and prints `signoff/pending`.

Other targets:

    make size        # search the sizes, write sizes.toml and the schematics (both are committed)
    make size-third  # search the third form of the CCDS, write sizes_third.toml (committed)
    make predict-third    # the predicted figures of the third form's sizes
    make budgets     # write the control unit's budgets and loop delays from the prediction
    make predict     # the predicted figures of the committed sizes
    make prediction  # rewrite the comparison tables in runs/prediction.md
    make figures     # rewrite the extracted cell figures in runs/cells.md
    make mismatch    # rewrite the spread comparisons in runs/mismatch.md (two runs of 40 samples)
    make control     # synthesise, place and route the control unit, and write its SPICE and GDS
    make control-check    # its timing study and its testbench on the routed netlist, as in make test
    make control-timing   # rewrite the timing table in runs/control.md
    make control-energy   # rewrite the energy per count in runs/control.md (about 3 minutes of ngspice)

The package also installs the command `jacsize` (`jacsize size|predict|emit|compare|units|logic|timing|sdf|energy|budgets designs/dco`, and `jacsize netlist-check|spice|block-gds` for the control block's build). `jacsize size` and `jacsize predict` take `--form NAME` for a form that a design's model offers besides its committed one, and `jacsize size --evaluate` takes the sizes file's own sizes instead of searching.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| IHP SG13G2 under `PDK_ROOT` | models, xschem symbols, KLayout PCells and rule decks |
| xschem | schematics, and the netlists that LVS compares |
| KLayout (Python module `klayout`) | layout generators with the SG13_dev PCells |
| ngspice 45, Magic, Netgen | simulation and extraction, driven by `signoff` |
| Python 3.11 or later, make | the package and its commands |
| Liberty of the kit's sg13g2_stdcell | the counter flop's clock pin, clock-to-Q and its arcs' energy in the design window, synthesis and STA |
| Yosys, OpenROAD | synthesis, placement and routing of the control unit |
| OpenSTA (`sta`) | the control unit's timing study and its SDF |
| Icarus Verilog (`iverilog`, `vvp`) | the control unit's testbench, with copies of the kit's Verilog cell models written into the run folder (each specify path once and unconditional, 1 ps precision) |

`signoff run signoff/dco.toml` judges what the build has produced. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of the DCO until all its stages are built.

The Python dependencies are numpy, scipy, sympy, jinja2, spicelib and klayout. CACE, named in the plan, is served by PyPI but is not installed yet, because no code of the project imports it before the datasheet work.

## Specification and open items

The limits are the locked specification in `signoff/dco.limits.toml` and `signoff/bandgap.limits.toml`, copied unchanged from the project's lock. `signoff/pending` lists every row, check and item of the project that is not met or not built yet, with its reason. CI prints it at the end of every run.

The design-review findings and their state are tracked in `doc/design_review.rst`.

## Layout of the repository

    src/jacsize/        the package: specification, unit figures, Liberty, search, templates, comparison, layout helpers,
                        gate-level netlists, the control block's GDS, STA, and the control unit's testbench runs
    designs/dco/        design targets, equations, sizes, templates, schematics, layout generators and benches of the DCO,
                        the control unit's RTL and testbench (rtl/) and its flow scripts and budgets (control/)
    signoff/            sign-off configuration, locked limits, pending list
    tests/              pytest, with own inputs in tests/cases
    doc/                design notes and the review table
    runs/               short reports of runs that the documents quote

Built files (GDS, netlists, the virtual environment, sign-off reports) go to `build/`, which is never committed.

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
JACSIZE := $(VENV)/bin/jacsize

DESIGN := designs/dco
CELLS := dco_stdc dco_hdc dco_dcv dco_cts dco_ret
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TOOLS := ngspice xschem klayout magic netgen signoff yosys openroad sta iverilog vvp
CONTROL := build/control
CONTROL_FLOW := $(DESIGN)/control

.DELETE_ON_ERROR:

.PHONY: setup size predict dco views layout control signoff figures prediction test clean

# SET-UP
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "setup: no $(PDK) under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# SIZING
# The search writes sizes.toml and the schematics, which are committed. Sizes that meet rows 2 and 3 are
# written even where another constraint is short, and the shortfall is printed and kept in sizes.toml.
size: setup
	$(JACSIZE) size $(DESIGN)

predict: setup
	$(JACSIZE) predict $(DESIGN)

# The third form of the CCDS, sized beside the committed second form until its control unit is built. Its
# search writes sizes_third.toml, which is committed, and no views.
.PHONY: size-third predict-third
size-third: setup
	$(JACSIZE) size $(DESIGN) --form third

predict-third: setup
	$(JACSIZE) predict $(DESIGN) --form third

# The control unit's timing budgets and its testbench's loop delays from the prediction of the sizes. The
# committed files still hold the plan's targets: with the prediction's figures the routed testbench fails.
.PHONY: budgets
budgets: setup
	$(JACSIZE) budgets $(DESIGN)

# VIEWS
views: $(NETLISTS)

$(DESIGN)/xschem/%.sch: $(DESIGN)/templates/%.sch.j2 $(DESIGN)/sizes.toml | $(VENV)/.installed
	$(JACSIZE) emit $(DESIGN)

build/xschem/%.spice: $(DESIGN)/xschem/%.sch $(DESIGN)/xschem/%.sym $(DESIGN)/xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(DESIGN)/xschem/xschemrc \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem could not resolve a symbol of $*" >&2; rm -f $@; exit 1; }

layout: $(GDS)

build/gds/%.gds: $(DESIGN)/layout/%.py $(DESIGN)/sizes.toml src/jacsize/layout.py | $(VENV)/.installed
	$(PY) $< --sizes $(DESIGN)/sizes.toml --out $@

# CONTROL UNIT
# Yosys maps the RTL to kit cells and OpenROAD places and routes them with no repair step, so the routed
# netlist must equal the synthesised one before the SPICE and the GDS are written from it.
control: $(CONTROL)/dco_control.spice build/gds/dco_control.gds

$(CONTROL)/dco_control_synth.v: $(DESIGN)/rtl/dco_control.v $(CONTROL_FLOW)/synth.tcl
	@mkdir -p $(CONTROL)
	TMPDIR=/tmp CONTROL_DIR=$(CONTROL) yosys -q -c $(CONTROL_FLOW)/synth.tcl -l $(CONTROL)/synth.log

$(CONTROL)/dco_control.def: $(CONTROL)/dco_control_synth.v $(CONTROL_FLOW)/flow.tcl $(CONTROL_FLOW)/pdn.tcl | $(VENV)/.installed
	CONTROL_DIR=$(CONTROL) openroad -exit -no_init -threads 4 -log $(CONTROL)/flow.log $(CONTROL_FLOW)/flow.tcl \
	    > /dev/null || { tail -20 $(CONTROL)/flow.log; exit 1; }
	$(JACSIZE) netlist-check $(CONTROL)/dco_control_synth.v $(CONTROL)/dco_control.v

$(CONTROL)/dco_control.spice: $(CONTROL)/dco_control.def src/jacsize/netlist.py
	$(JACSIZE) spice $(CONTROL)/dco_control.v --order $(CONTROL)/dco_control_synth.v --out $@

build/gds/dco_control.gds: $(CONTROL)/dco_control.def src/jacsize/block.py src/jacsize/netlist.py
	$(JACSIZE) block-gds $< --netlist $(CONTROL)/dco_control.v --out $@

# SIGN-OFF
signoff: views layout control
	signoff run signoff/dco.toml

dco: setup predict signoff

figures: views layout | $(VENV)/.installed
	$(PY) -m jacsize.figures

prediction: views layout | $(VENV)/.installed
	$(JACSIZE) compare $(DESIGN) --report runs/prediction.md
	signoff run signoff/dco.toml --only pex
	$(JACSIZE) compare $(DESIGN) --extracted --report runs/prediction.md
	$(PY) $(DESIGN)/benches/hdc_sweep.py --report runs/prediction.md
	$(PY) $(DESIGN)/benches/ring.py --report runs/prediction.md
	$(PY) $(DESIGN)/benches/ring.py --third $(DESIGN)/sizes_third.toml --report runs/prediction.md

# MISMATCH
# The predicted spreads of the cell testbench against 40 mismatch samples of the extracted cells, at the
# committed sizes and, in a copy of the repository under build, at the sizes of runs/mismatch_sizes.toml.
MISMATCH_COPY := build/mismatch-larger

.PHONY: mismatch
mismatch: views layout | $(VENV)/.installed
	$(JACSIZE) compare $(DESIGN) --samples 40 --report runs/mismatch.md
	$(PY) runs/mismatch_sizes.py
	rm -rf $(MISMATCH_COPY) && mkdir -p $(MISMATCH_COPY)/build
	rsync -a --exclude /build --exclude /.git ./ $(MISMATCH_COPY)/
	ln -s $(CURDIR)/$(VENV) $(MISMATCH_COPY)/$(VENV)
	cp runs/mismatch_sizes.toml $(MISMATCH_COPY)/$(DESIGN)/sizes.toml
	$(MAKE) -C $(MISMATCH_COPY) views layout
	$(JACSIZE) compare $(DESIGN) --samples 40 --sizes runs/mismatch_sizes.toml --root $(MISMATCH_COPY) \
	    --label larger --report runs/mismatch.md

# TESTS
# The committed sizes must give their own sizes file and views again, and the third form's search must give
# sizes_third.toml again, or, on a host whose floating-point kernels end the search on other grid points, a
# sizes_third.toml that its own evaluation gives and whose score lies within the search's tolerance; the cell
# predictions are then held to the schematic testbench at every corner and their spreads to 40 mismatch
# samples at tt, the inner ring of both forms to its schematic run, and the control unit's budgets to the
# prediction and the unit to its testbench and timing study.
test: setup
	$(PY) -m pytest -q
	$(JACSIZE) size $(DESIGN) --evaluate --check --quiet
	$(JACSIZE) size $(DESIGN) --form third --check --quiet
	$(JACSIZE) budgets $(DESIGN) --check
	$(MAKE) views layout
	$(JACSIZE) compare $(DESIGN)
	$(JACSIZE) compare $(DESIGN) --samples 40
	$(PY) $(DESIGN)/benches/ring.py
	$(PY) $(DESIGN)/benches/ring.py --third $(DESIGN)/sizes_third.toml
	$(MAKE) control-logic control-check
	$(JACSIZE) energy $(DESIGN) --control $(CONTROL)
	$(MAKE) signoff

clean:
	rm -rf build

# CONTROL CHECKS
# The testbench on the RTL at the loop delays of every corner, STA of the routed block against its budgets,
# and the testbench again on the routed netlist with the SDF of each corner. control-timing also
# rewrites the timing block of runs/control.md.
.PHONY: control-logic control-sdf control-check control-timing

control-logic: | $(VENV)/.installed
	$(JACSIZE) logic $(DESIGN)

control-sdf: $(CONTROL)/dco_control.def | $(VENV)/.installed
	$(JACSIZE) sdf $(DESIGN) --netlist $(CONTROL)/dco_control.v --out $(CONTROL)

control-check: control control-sdf
	$(JACSIZE) timing $(DESIGN) --netlist $(CONTROL)/dco_control.v
	$(JACSIZE) logic $(DESIGN) --netlist $(CONTROL)/dco_control.v --sdf '$(CONTROL)/dco_control_{corner}.sdf'

control-timing: $(CONTROL)/dco_control.def | $(VENV)/.installed
	$(JACSIZE) timing $(DESIGN) --netlist $(CONTROL)/dco_control.v --report runs/control.md

# CONTROL ENERGY
# Energy per count of the routed control block at tt: an ngspice run of its SPICE with the SPEF wiring,
# OpenSTA's report_power on the activity of the same stimulus, and a hand calculation, which rewrites the
# energy block of runs/control.md.
.PHONY: control-energy

control-energy: $(CONTROL)/dco_control.spice | $(VENV)/.installed
	$(JACSIZE) energy $(DESIGN) --control $(CONTROL) --report runs/control.md

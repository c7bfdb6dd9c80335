PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
JACSIZE := $(VENV)/bin/jacsize

DESIGN := designs/dco
CELLS := dco_stdc dco_hdc dco_dcv
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TOOLS := ngspice xschem klayout magic netgen signoff

.DELETE_ON_ERROR:

.PHONY: setup size predict dco views layout signoff figures prediction test clean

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

# SIGN-OFF
signoff: views layout
	signoff run signoff/dco.toml

dco: setup predict signoff

figures: views layout | $(VENV)/.installed
	$(PY) -m jacsize.figures

prediction: views layout | $(VENV)/.installed
	$(JACSIZE) compare $(DESIGN) --report runs/prediction.md
	signoff run signoff/dco.toml --only pex
	$(JACSIZE) compare $(DESIGN) --extracted --report runs/prediction.md
	$(PY) $(DESIGN)/benches/hdc_sweep.py --report runs/prediction.md

# TESTS
# The search runs again and must give the committed sizes and views; the cell predictions are then held
# to the schematic testbench at every corner.
test: setup
	$(PY) -m pytest -q
	$(JACSIZE) size $(DESIGN) --check --quiet
	$(MAKE) views
	$(JACSIZE) compare $(DESIGN)
	$(MAKE) signoff

clean:
	rm -rf build

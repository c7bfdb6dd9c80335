PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python

CELLS := dco_stdc dco_hdc dco_dcv
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TOOLS := ngspice xschem klayout magic netgen signoff

.DELETE_ON_ERROR:

.PHONY: setup dco views layout signoff figures test clean

# SET-UP
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "setup: no $(PDK) under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# VIEWS
views: $(NETLISTS)

build/xschem/%.spice: designs/dco/xschem/%.sch designs/dco/xschem/%.sym designs/dco/xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile designs/dco/xschem/xschemrc \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem could not resolve a symbol of $*" >&2; rm -f $@; exit 1; }

layout: $(GDS)

build/gds/%.gds: designs/dco/layout/%.py designs/dco/sizes.toml src/jacsize/layout.py | $(VENV)/.installed
	$(PY) $< --sizes designs/dco/sizes.toml --out $@

# SIGN-OFF
signoff: views layout
	signoff run signoff/dco.toml

dco: setup signoff

figures: views layout | $(VENV)/.installed
	$(PY) -m jacsize.figures

# TESTS
test: setup
	$(PY) -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build

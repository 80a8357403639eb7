# ----------------------------------------------------------------------
# Makefile   Netlists, lane runs and tests of kiebitz-rx
# ----------------------------------------------------------------------

CORNER   ?= tt
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
RAW      := $(CELLS:%=build/xschem/raw/%.spice)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists lane model behavioural test signoff corners clean
.SECONDARY: $(RAW)

all: netlists

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------
netlists: $(NETLISTS)

# Each leaf is netlisted on its own with an undo buffer in memory, so
# that parallel runs never share one on disk.
build/xschem/raw/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) $(abspath $<) >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/xschem/%.spice: build/xschem/raw/%.spice kiebitz/netlist.py | $(VENV)/.installed
	$(PYTHON) -m kiebitz.netlist $< $@

# ----------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------
lane: setup netlists
	$(PYTHON) benches/lane.py lane --corner $(CORNER)

model: setup netlists
	$(PYTHON) benches/lane.py model --corner $(CORNER)

behavioural: setup
	$(PYTHON) benches/lane.py lane --corner $(CORNER) --behavioural all

corners: setup netlists
	for corner in tt ss ff; do $(PYTHON) benches/lane.py lane --corner $$corner || exit 1; done

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/kiebitz_rx.toml

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Makefile   Netlists, lane runs and tests of kiebitz-rx
# ----------------------------------------------------------------------

CORNER   ?= tt
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
RAW      := $(CELLS:%=build/xschem/raw/%.spice)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists rtl lane model behavioural test signoff corners cases code-delay clean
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
# Logic
# ----------------------------------------------------------------------
RTL := $(sort $(wildcard rtl/*.sv))

rtl: build/rtl/synth.log build/rtl/rx_logic.vvp

# A slang warning, a latch, a logic loop, a second driver or an undriven
# net fails the target. slang ties a signal that nothing drives to x, so
# the elaborated design is searched for named nets that carry x or z.
RTL_SCRIPT := read_slang -Weverything $(RTL); hierarchy -top rx_logic; proc; flatten; opt_clean; \
              write_json build/rtl/elaborated.json; synth -top rx_logic; check -assert; \
              select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*; \
              tee -o build/rtl/stat.txt stat
UNDRIVEN   := import json, sys; nets = json.load(open(sys.argv[1]))["modules"]["rx_logic"]["netnames"]; \
              bad = [name for name, net in nets.items() if not name.startswith("$$") and {"x", "z"} & set(net["bits"])]; \
              bad and print("undriven:", *bad); sys.exit(bool(bad))

build/rtl/synth.log: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l $@.part -e 'driver|undriven|latch|loop' -p '$(RTL_SCRIPT)'
	grep -q 'Build succeeded: 0 errors, 0 warnings' $@.part
	python3 -c '$(UNDRIVEN)' $(@D)/elaborated.json
	mv $@.part $@
	@grep -E '^ +[0-9]+ cells$$' $(@D)/stat.txt | sed 's/^ */rx_logic: /'

build/rtl/rx_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL) > $(@D)/iverilog.log 2>&1 || { cat $(@D)/iverilog.log; rm -f $@; exit 1; }
	@if [ -s $(@D)/iverilog.log ]; then cat $(@D)/iverilog.log; rm -f $@; exit 1; fi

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
# Model cases and code delay
# ----------------------------------------------------------------------
CASE_CORNERS := tt ss ff ff_hot
CASE_RUNS    := $(CASE_CORNERS:%=case-%)

.PHONY: $(CASE_RUNS)

# The corners run side by side, one ngspice thread each. Each also puts
# its row into the code table that the block benches load.
cases: setup netlists
	$(MAKE) -j4 --output-sync=target $(CASE_RUNS)

$(CASE_RUNS): case-%:
	$(PYTHON) benches/lane.py model --corner $* --write-case tests/cases/lane_$*.json \
	    --write-codes tests/cases/lane_codes.json

code-delay: setup netlists
	$(PYTHON) benches/lane.py code-delay --corner tt

# ----------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------
TRAINING_CASE := tests/cases/lane_tt.json

.PHONY: training-plot

# The training trace of the bring-up case, planted offsets included
training-plot: setup
	$(PYTHON) benches/logic.py train --case $(TRAINING_CASE) --planted --out build/logic/training_tt
	$(PYTHON) benches/logic.py plot build/logic/training_tt/training.json doc/training_tt.png

# ----------------------------------------------------------------------
# Logic layout
# ----------------------------------------------------------------------
.PHONY: flow

# The stock asap7 flow of the logic through detailed routing in
# build/flow, its figures in results/ and the routed block's picture in
# doc/; the sign-off's own flow bench stops at global routing
FLOW_CORES ?= 4

flow: setup
	@mkdir -p results
	{ echo "# Written by make flow (flow/flow.py --stage final, the stock asap7 flow) on commit $$(git rev-parse --short HEAD); do not edit."; \
	  $(PYTHON) flow/flow.py --stage final --cores $(FLOW_CORES) --work build/flow 2>&1 || echo "result = failed (exit $$?)"; } > results/flow.txt
	cat results/flow.txt
	$(PYTHON) flow/picture.py build/flow doc/logic_layout.png

# ----------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------
.PHONY: timestep

# The lane bench at every corner with its sign-off settings and with the
# reference time steps and run lengths; results/timestep.txt, failures too.
timestep: setup netlists
	$(PYTHON) benches/timestep.py --jobs 4

# ----------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------
.PHONY: crossed

# Block benches and the model bench at slow and cold, fast and hot at the
# low supply, and passives spread against the transistors, and the lane
# bench at slow and cold; results/crossed_corners.txt. BENCHES="ctle
# select loop" takes a subset, OUT another record.
crossed: setup netlists
	$(PYTHON) benches/crossed.py --jobs 4 $(if $(BENCHES),--bench $(BENCHES)) $(if $(OUT),--out $(OUT))

# ----------------------------------------------------------------------
# Doubled wire loads
# ----------------------------------------------------------------------
.PHONY: wireloads

# The lane, offset and loop benches at ss and ff as built, with wire_loop
# at 2 and with every load at 2; results/wireloads.txt, failures too.
# BENCHES, CORNERS and SETTINGS (built loop all) take subsets, OUT and
# FOLDER move the record and the run folders.
wireloads: setup netlists
	$(PYTHON) benches/wireloads.py --jobs $(or $(JOBS),4) $(if $(BENCHES),--bench $(BENCHES)) \
	    $(if $(CORNERS),--corner $(CORNERS)) $(if $(SETTINGS),--setting $(SETTINGS)) \
	    $(if $(OUT),--out $(OUT)) $(if $(FOLDER),--folder $(FOLDER))

# ----------------------------------------------------------------------
# DAC sweep
# ----------------------------------------------------------------------
.PHONY: dac-sweep

# A transient trip at every code of both DACs for the fixed mismatch
# seeds, beside the bench's DC-derived ones; SEEDS=1,2 and
# CODES=7,8,15,16 (magnitudes, both signs) take subsets
dac-sweep: setup netlists
	$(PYTHON) benches/dac.py sweep --corner $(CORNER) $(if $(SEEDS),--seeds $(SEEDS)) \
	    $(if $(CODES),--codes $(CODES)) --out results/dac_sweep_$(CORNER).txt

# ----------------------------------------------------------------------
# Offset and DAC over every mismatch seed
# ----------------------------------------------------------------------
.PHONY: offset-full dac-full

# The sign-off runs the offset bench on seeds 1 to 4; this runs all 20 at
# CORNER and records what it prints, a failure too.
offset-full: setup netlists
	@mkdir -p results
	{ echo "# Written by make offset-full (benches/offset.py, seeds 1 to 20) at corner $(CORNER), schematic; do not edit."; \
	  $(PYTHON) benches/offset.py --corner $(CORNER) 2>&1 || echo "result = failed (exit $$?)"; } \
	    > results/offset_$(CORNER).txt
	cat results/offset_$(CORNER).txt

# The same for the dac bench, whose sign-off run also takes seeds 1 to 4;
# this one searches every carry of both signs, not the two weakest by DC
dac-full: setup netlists
	@mkdir -p results
	{ echo "# Written by make dac-full (benches/dac.py, seeds 1 to 20, every carry) at corner $(CORNER), schematic; do not edit."; \
	  $(PYTHON) benches/dac.py --corner $(CORNER) --carries all 2>&1 || echo "result = failed (exit $$?)"; } \
	    > results/dac_$(CORNER).txt
	cat results/dac_$(CORNER).txt

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: setup netlists rtl
	$(PYTHON) -m pytest -q tests

# SIGNOFF_JOBS, where set, is the cores signoff may use (its -j)
signoff: setup netlists
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS)) signoff/kiebitz_rx.toml

clean:
	rm -rf build

PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/ostrimref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := accuracy tempco line psrr current startup loop supply_events brownout trimrange model
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3

.PHONY: typical test unit signoff layout layout-plots netlists fit operating-point \
	ladder-switches plots crossings mismatch startup-sweep tempco-split psrr-sweep \
	hold-margin

# the whole macro at the typical corner
typical: layout model
	signoff sim -j $(JOBS) $(CONFIG) $(BENCHES) --corner tt

test: unit model signoff

unit: model
	$(PYTHON) -m pytest -q

signoff: layout model
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Magic exits 0 after an error in its script and then waits for commands, so it reads
# /dev/null, and the GDS is removed before the run and looked for after it.
define magic_layout
@mkdir -p build/layout
@rm -f build/layout/$(1).gds
$(MAGIC) layout/$(1).tcl < /dev/null > build/layout/$(1).log 2>&1
@if grep -q "^Error" build/layout/$(1).log || [ ! -s build/layout/$(1).gds ]; then \
	    grep "^Error" build/layout/$(1).log; echo "layout/$(1).tcl failed, see build/layout/$(1).log"; exit 1; fi
endef

# drawn leaves, written to build/layout
layout:
	$(call magic_layout,ostrimref_core)
	$(call magic_layout,ostrimref_ladder)

# Python with the klayout module
layout-plots: layout
	$(PYTHON_EXE) scripts/plot_layout.py ostrimref_core
	$(PYTHON_EXE) scripts/plot_layout.py ostrimref_ladder

# generated netlists, committed beside their generators
netlists:
	$(PYTHON) scripts/gen_ladder.py
	$(PYTHON) scripts/gen_core_strings.py

fit:
	$(PYTHON) scripts/fit_core.py > doc/core_fit.txt

ladder-switches:
	$(PYTHON) scripts/ladder_ron.py > doc/ladder_switches.txt

operating-point:
	$(PYTHON) scripts/operating_point.py > doc/operating_point.txt

# PSRR from 10 Hz to 10 MHz at tt after trim, and doc/psrr.png
psrr-sweep:
	mkdir -p build
	$(PYTHON) scripts/psrr_sweep.py > build/psrr_sweep.txt
	mv build/psrr_sweep.txt doc/psrr_sweep.txt

plots:
	$(PYTHON) scripts/plot_tempco.py
	$(PYTHON) scripts/plot_startup.py
	$(PYTHON) scripts/plot_loop.py
	$(PYTHON) scripts/plot_supply_event.py

# records too long for CI, written to doc/; RECORD_JOBS ngspice runs at a time (default 2)
crossings:
	$(PYTHON) scripts/crossings.py

mismatch:
	$(PYTHON) scripts/mismatch.py

startup-sweep:
	$(PYTHON) scripts/startup_sweep.py

tempco-split:
	$(PYTHON) scripts/tempco_split.py

# the output hold over 200 mismatch samples at fs_cold 5.5 V and ss cold 2.5 V, or
# HOLD_SAMPLES a point
HOLD_SAMPLES ?= 200
hold-margin:
	$(PYTHON) scripts/hold_margin.py $(HOLD_SAMPLES)

# trim
.PHONY: trim-yield

# production trim on 10,000 model dies, written to doc/trim_yield.txt
trim-yield:
	$(PYTHON) scripts/trim_yield.py

# model
.PHONY: model

# the Verilog-A model, compiled by OpenVAF into build/ (never committed)
model: build/ostrimref.osdi

build/ostrimref.osdi: model/ostrimref.va
	@mkdir -p build
	openvaf model/ostrimref.va -o build/ostrimref.osdi

# datasheet
.PHONY: datasheet-plots noise

# every curve of doc/datasheet.md
datasheet-plots: plots psrr-sweep
	$(PYTHON) scripts/plot_line.py
	$(PYTHON) scripts/plot_trim.py

# output noise estimate at tt, and doc/output_noise.png
noise:
	mkdir -p build
	$(PYTHON) scripts/noise.py > build/noise.txt
	mv build/noise.txt doc/noise.txt

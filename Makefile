PYTHON ?= python3
CONFIG := signoff/ostrimref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := accuracy tempco line psrr current startup loop trimrange

.PHONY: typical test unit signoff netlists fit operating-point ladder-switches plots psrr-sweep

# the whole macro at the typical corner
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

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

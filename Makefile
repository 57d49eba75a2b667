PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/ostrimref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := accuracy tempco line psrr current startup loop trimrange

.PHONY: typical test unit signoff layout layout-plots netlists fit operating-point ladder-switches plots

# the whole macro at the typical corner
typical: layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# drawn leaves, written to build/layout
layout:
	$(MAGIC) layout/ostrimref_core.tcl < /dev/null && test -s build/layout/ostrimref_core.gds

# layout views in doc/, by the Python that has the klayout module
layout-plots: layout
	$(PYTHON_EXE) scripts/plot_core_layout.py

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

plots:
	$(PYTHON) scripts/plot_tempco.py
	$(PYTHON) scripts/plot_startup.py
	$(PYTHON) scripts/plot_loop.py

PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv gmid loops drift-terms calibrate crossings layout layout-picture test signoff clean

all: rtl cosim

include rtl/Makefile.inc

venv: .venv/installed

# a stamp, since touching .venv/bin/python would touch the interpreter it links to
.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

gmid: venv
	$(PYTHON) sizing/gmid.py

loops: venv
	$(PYTHON) sizing/loops.py

drift-terms: venv
	$(PYTHON) sizing/drift_terms.py

layout: venv
	$(PYTHON) layout/core.py build/layout/core.gds

# the committed picture, redrawn by hand after a layout change
layout-picture: layout
	$(PYTHON) layout/plot.py build/layout/core.gds doc/core_layout.png

calibrate: cosim
	signoff sim signoff/thorncal.toml top --corner tt

CROSSINGS := cold_slow hot_fast_low ss_rc_low ff_rc_high sf fs hot_slow
CROSSING_BENCHES := core core_temp core_line startup trim vgen ramp comp top

# outside CI; a failed run is kept in the table, so the loop never stops early
crossings: venv cosim
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  folder=build/crossings/$$bench/$$corner; rm -rf $$folder; mkdir -p $$folder; \
	  echo "$$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 2 > $$folder/sim.log 2>&1; \
	  echo $$? > $$folder/sim.rc; grep -v '^Not a sign-off' $$folder/sim.log; \
	  cp -r build/signoff/crossings.sim.$$bench/spec/$$bench $$folder/runs 2>/dev/null; \
	  cp build/signoff/crossings.sim.$$bench/spec/table.md $$folder/ 2>/dev/null; \
	done; done; true
	$(PYTHON) benches/crossings.py $(CROSSING_BENCHES)

test: venv all
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

PYTHON := .venv/bin/python
# the klayout module is in the EDA tools' own interpreter
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv gmid loops drift-terms calibrate crossings records datasheet datasheet-table datasheet-recalibration layout extracted layout-picture flow flow-picture test signoff clean FORCE

all: rtl cosim extracted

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

# every drawn block, each by its own script in layout/, with its own configuration signoff/BLOCK.toml
BLOCKS := core vgen trim_dac ramp comp
DRAWN := $(filter $(BLOCKS),$(basename $(notdir $(wildcard layout/*.py))))

layout: venv
	@set -e; for block in $(DRAWN); do $(PYTHON) layout/$$block.py build/layout/$$block.gds; done

# the benches simulate each extraction with its parallel fingers merged
extracted: layout
	@set -e; for block in $(DRAWN); do \
	  signoff extract signoff/$$block.toml $$block; \
	  $(PYTHON) layout/parallel.py build/extracted/$$block.spice build/extracted/$${block}_merged.spice; \
	done

# the committed pictures, redrawn by hand after a layout change
layout-picture: layout
	@set -e; for block in $(DRAWN); do $(PYTHON) layout/plot.py build/layout/$$block.gds doc/$${block}_layout.png; done

FLOW_GDS := build/flow/results/sky130hd/thorncal_cal/base/6_final.gds

# the calibration logic through the stock OpenROAD flow, output under build/flow
flow:
	bash flow/run_flow.sh

# the committed picture, redrawn after a change of the flow or the logic
flow-picture: flow
	$(PYTHON_EXE) flow/plot.py $(FLOW_GDS) doc/logic_routed.png

calibrate: cosim extracted
	signoff sim signoff/thorncal.toml top --corner tt

CROSSINGS := cold_slow hot_fast_low ss_rc_low ff_rc_high sf fs hot_slow
CROSSING_BENCHES := core core_temp core_line startup startup_slow core_loop trim vgen ramp comp cal_en_step top background
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner)/sim.rc))

# outside CI, one run a bench and crossing (make -j N crossings); a failed run is kept in the table
crossings: venv cosim
	$(MAKE) $(CROSSING_RUNS)
	$(PYTHON) benches/crossings.py $(CROSSING_BENCHES)

# one signoff sim of a bench at a corner, named by the target's folder BENCH/CORNER, with the
# configuration $(1) and more arguments $(2); a failed run is kept in its log and the table
sim_run = @set -- $(subst /, ,$*); rm -rf $(@D); mkdir -p $(@D); echo "$$1 at $$2"; \
	signoff sim $(1) $$1 --corner $$2 -j 1 $(2) --out $(@D)/sim > $(@D)/sim.log 2>&1; \
	echo $$? > $@; grep -v '^Not a sign-off' $(@D)/sim.log; true

build/crossings/%/sim.rc: FORCE
	$(call sim_run,benches/crossings.toml,--samples 0)

# the model's long records outside CI, one run a bench and corner (make -j 4 records)
RECORD_RUNS := $(foreach corner,tt slow fast,build/records/model_linearity/$(corner)/sim.rc build/records/model_temperature/$(corner)/sim.rc) \
  $(foreach corner,tt slow fast,build/records/recalibration/$(corner)/sim.rc) \
  build/records/model_yield_long/slow/sim.rc build/records/datasheet_search/tt/sim.rc \
  build/records/model_linearity_mismatch/tt/sim.rc
RECORD_ARGS_model_temperature := --at temp=-20,27,85
RECORD_ARGS_model_yield_long := --at temp=-20,85 --samples 2
RECORD_ARGS_model_linearity_mismatch := --samples 3

records: venv cosim extracted
	$(MAKE) $(RECORD_RUNS)
	cat $(RECORD_RUNS:%.rc=%.log) | grep -v '^Not a sign-off' > build/records/summary.txt

# the datasheet's plots from the records
datasheet: records
	$(PYTHON) doc/datasheet_plots.py build/records doc

# the datasheet's table of rows from the last signoff run, named by RUN="..."
datasheet-table: venv
	test -n "$(RUN)" || { echo 'name the run: make datasheet-table RUN="..."'; exit 1; }
	$(PYTHON) doc/datasheet_table.py build/signoff/thorncal/spec/values.csv "$(RUN)"

# the datasheet's recalibration tables from the recalibration records, named by RUN="..."
datasheet-recalibration: venv
	test -n "$(RUN)" || { echo 'name the run: make datasheet-recalibration RUN="..."'; exit 1; }
	$(PYTHON) doc/recal_tables.py build/records/recalibration "$(RUN)"

build/records/%/sim.rc: FORCE
	$(call sim_run,benches/records.toml,$(RECORD_ARGS_$(firstword $(subst /, ,$*))))

FORCE:

# the drawn blocks' own configurations run on one core each beside the whole circuit's, and print after it
BLOCK_CONFIGS := $(filter-out signoff/thorncal.toml,$(CONFIGS))

test: venv all
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run -j 1 $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/thorncal.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build

PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv gmid loops drift-terms calibrate test signoff clean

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

calibrate: cosim
	signoff sim signoff/thorncal.toml top --corner tt

test: venv all
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

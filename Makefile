# Laumag: make run (typical transient), make test (what CI runs)

PYTHON ?= python3
CONFIG = signoff/laumag.toml

.PHONY: run test pytest signoff pending tables review casc-test

run:
	signoff sim $(CONFIG) tran --corner tt

# the pending list is printed even when the sign-off fails, and the exit
# status is the sign-off's
test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) casc-test
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests
	$(MAKE) casc-test

signoff:
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

tables:
	$(PYTHON) sizing/make_tables.py --run-folder build/sizing --tables sizing/tables

# the stage-1 cascode, isolated with its body on its source, read by the extraction
casc-test:
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/casc_test/make_gds.py
	signoff run layout/casc_test/casc_test.toml --only drawn

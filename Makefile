# Laumag: make run (typical transient), make test (what CI runs)

PYTHON ?= python3
CONFIG = signoff/laumag.toml

.PHONY: run test pytest signoff pending tables review review-noise review-dcmap review-iref review-servo-range casc-test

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

# design-review runs, written to doc/review/ (longer than CI)
review: review-noise review-dcmap review-iref review-servo-range

review-noise:
	$(PYTHON) review/run_review.py noise --corner tt --corner hot_low

review-dcmap:
	$(PYTHON) review/run_review.py dcmap

review-iref:
	$(PYTHON) review/run_review.py iref

review-servo-range:
	$(PYTHON) review/run_review.py servo_range --corner cold_high

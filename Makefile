# redramp: benches, tests and tables
CONFIG := signoff/redramp.toml
PYTHON ?= python3

.PHONY: osc test pytest signoff blocks tables sizes plots clean

# the main job: the whole circuit at the typical corner, untrimmed
osc:
	signoff sim $(CONFIG) osc --corner typ --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every bench at every corner, then the rows still open
signoff:
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# block runs that no row reads: the reversal step on RAMP and the comparators' delays
blocks:
	signoff sim $(CONFIG) core cmp_delay --corner typ,slow_cold,fast_hot --out build/signoff/blocks

# generated sizing tables (slow: about a minute)
tables:
	$(PYTHON) sizing/make_tables.py
	$(PYTHON) sizing/cmp_delay.py

sizes:
	$(PYTHON) -m redramp.size

plots:
	$(PYTHON) doc/make_plots.py

clean:
	rm -rf build

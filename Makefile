# redramp: benches, tests and tables
CONFIG := signoff/redramp.toml
PYTHON ?= python3

.PHONY: osc test pytest signoff blocks tables sizes plots gds clean mismatch crossings supply-sweep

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

# trim figures of 30 mismatch samples at typ into doc/mismatch.md: 31 trim runs of about 16 min, two at a time
mismatch:
	$(PYTHON) -m redramp.mismatch --samples 30

# block benches at six corner crossings into doc/crossings.md: six trim runs set the time, about an hour
crossings:
	$(PYTHON) -m redramp.crossings

# code-4 array currents for VDD from 1.55 to 1.98 V at slow_cold, into doc/crossings.md
supply-sweep:
	$(PYTHON) -m redramp.crossings --supply

# the drawn core
gds:
	python3 layout/redramp_core.py build/gds/redramp_core.gds

clean:
	rm -rf build

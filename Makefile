# redramp: benches, tests and tables
CONFIG := signoff/redramp.toml
PYTHON ?= python3
# the part of the block runs: 2m, 1m or 4m
PART ?= 2m
PART_CONFIG = $(if $(filter 2m,$(PART)),signoff/redramp.toml,signoff/redramp_$(PART).toml)

.PHONY: osc test pytest signoff blocks tables sizes plots gds clean mismatch crossings supply-sweep logic flow model yield offsets oscillator-tables

# the main job: the whole circuit at the typical corner, untrimmed
osc:
	signoff sim $(CONFIG) osc --corner typ --samples 0

test: pytest gds signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs whole, side by side, each with as many simulations at once as the number after its
# name (a 2 MHz model bench runs up to four ngspice processes at once); each log is printed once its run has
# ended, then the rows still open. A run that leaves no exit status fails.
RUNS := redramp_core:1 redramp_core_1m:1 redramp_core_4m:1 redramp_ladder:1 redramp_bias:1 redramp_cmp_h:1 redramp_cmp_l:1 redramp_cmp_h_4m:1 redramp_cmp_l_4m:1 redramp_cmp_h_1m:1 redramp_cmp_l_1m:1 redramp:8 redramp_1m:3 redramp_4m:4

signoff: gds
	@mkdir -p build/logs
	@for run in $(RUNS); do \
	  name=$${run%%:*}; cores=$${run##*:}; rm -f build/logs/$$name.status; \
	  { signoff run signoff/$$name.toml -j $$cores > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status; } & \
	done; wait
	@status=0; \
	for run in $(RUNS); do \
	  name=$${run%%:*}; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# block runs that no row reads: each part's reversal step on RAMP, the comparators' delays on their drawn
# layouts and on their schematics, and the variants' loop delays and steps from the period model's block runs
blocks: gds
	signoff sim $(CONFIG) core cmp_delay --corner typ,slow_cold,fast_hot --out build/signoff/blocks
	signoff sim signoff/redramp_1m.toml core cmp_delay loop --corner typ,slow_cold,fast_hot --out build/signoff/blocks_1m
	signoff sim signoff/redramp_4m.toml core cmp_delay loop --corner typ,slow_cold,fast_hot --out build/signoff/blocks_4m
	signoff sim $(CONFIG) cmp_delay --schematic --corner typ,slow_cold,fast_hot --out build/signoff/blocks_schematic
	signoff sim signoff/redramp_1m.toml cmp_delay --schematic --corner typ,slow_cold,fast_hot --out build/signoff/blocks_schematic_1m
	signoff sim signoff/redramp_4m.toml cmp_delay --schematic --corner typ,slow_cold,fast_hot --out build/signoff/blocks_schematic_4m

# the comparators' delays and random offsets over 20 mismatch samples at the three corners, PART=2m, 1m or 4m
offsets:
	signoff sim $(PART_CONFIG) cmp_delay --corner typ,slow_cold,fast_hot --samples 20 -j 3 --out build/signoff/offsets_$(PART)

# the period model against the whole circuit at the three corners
model: gds
	signoff sim $(CONFIG) model --corner typ,slow_cold,fast_hot --samples 0 --out build/signoff/model

# the trim engine's Icarus benches, and the engine through ORFS on sky130hd (about 4 minutes on two cores)
logic:
	signoff sim $(CONFIG) logic --corner typ
flow:
	flow/run.sh build/orfs

# generated sizing tables (slow: about a minute)
tables:
	$(PYTHON) sizing/make_tables.py
	$(PYTHON) sizing/cmp_delay.py

sizes:
	$(PYTHON) -m redramp.size

# RAMP and CLK, frequency against code for each part, and the drawn core, bias and high comparator; PLOTS_FROM
# may name a folder of finished signoff runs (build/signoff, say), which then serve every plot without simulating again
plots: gds
	$(PYTHON) doc/make_plots.py $(if $(PLOTS_FROM),$(PLOTS_FROM)/redramp)
	$(PYTHON) doc/make_plots.py --part 1m $(if $(PLOTS_FROM),$(PLOTS_FROM)/redramp_1m)
	$(PYTHON) doc/make_plots.py --part 4m $(if $(PLOTS_FROM),$(PLOTS_FROM)/redramp_4m)
	$$PYTHON_EXE layout/plot_layout.py build/gds/redramp_core.gds doc/core_layout.png
	$$PYTHON_EXE layout/plot_layout.py build/gds/redramp_bias.gds doc/bias_layout.png
	$$PYTHON_EXE layout/plot_layout.py build/gds/redramp_cmp_h.gds doc/cmp_h_layout.png

# trim figures of 30 mismatch samples at typ into doc/mismatch.md, PART=2m, 1m or 4m: 31 trim runs of 5 to 8 min,
# three at a time
mismatch:
	$(PYTHON) -m redramp.mismatch --part $(PART) --samples 30 --cores 3

# each part's block benches at seven corner crossings into doc/crossings.md; the seven trim runs set the time
# (run W ran the three parts side by side on seven cores each, 44 to 54 minutes a part)
crossings:
	$(PYTHON) -m redramp.crossings --part 2m --cores 3
	$(PYTHON) -m redramp.crossings --part 1m --cores 3
	$(PYTHON) -m redramp.crossings --part 4m --cores 3

# yield after trim from model draws into doc/yield.md and doc/yield.png, and the trim engine bench's
# oscillator table tests/cases/oscillator_codes.txt: 33 block runs of about a minute, six at a time
yield:
	$(PYTHON) -m redramp.trim_yield --cores 6

# the trim engine bench's oscillator tables of the 1 and 4 MHz parts from a finished `make test` in
# TABLES_FROM; RUN names that run in the tables' headers
TABLES_FROM ?= build/signoff
oscillator-tables:
	$(if $(RUN),,$(error give RUN, the run that made $(TABLES_FROM)))
	$(PYTHON) -m redramp.oscillator_table --part 1m --run "$(RUN)" $(TABLES_FROM)/redramp_1m
	$(PYTHON) -m redramp.oscillator_table --part 4m --run "$(RUN)" $(TABLES_FROM)/redramp_4m

# code-4 array currents for VDD from 1.55 to 1.98 V at slow_cold, into doc/crossings.md
supply-sweep:
	$(PYTHON) -m redramp.crossings --supply

# the drawn cores of the 2, 1 and 4 MHz parts
gds:
	python3 layout/redramp_core.py redramp_core build/gds/redramp_core.gds
	python3 layout/redramp_core.py redramp_core_1m build/gds/redramp_core_1m.gds
	python3 layout/redramp_core.py redramp_core_4m build/gds/redramp_core_4m.gds
	python3 layout/redramp_ladder.py build/gds/redramp_ladder.gds
	python3 layout/redramp_bias.py build/gds/redramp_bias.gds
	python3 layout/redramp_cmp.py redramp_cmp_h build/gds/redramp_cmp_h.gds
	python3 layout/redramp_cmp.py redramp_cmp_l build/gds/redramp_cmp_l.gds
	python3 layout/redramp_cmp.py redramp_cmp_h_4m build/gds/redramp_cmp_h_4m.gds
	python3 layout/redramp_cmp.py redramp_cmp_l_4m build/gds/redramp_cmp_l_4m.gds
	python3 layout/redramp_cmp.py redramp_cmp_h_1m build/gds/redramp_cmp_h_1m.gds
	python3 layout/redramp_cmp.py redramp_cmp_l_1m build/gds/redramp_cmp_l_1m.gds

clean:
	rm -rf build

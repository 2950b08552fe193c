# The main job builds every view; the tests are the generator's own, then sign-off.
CARGO ?= cargo
# A Python with KLayout's module, for the rule checks in rules/
PYTHON_EXE ?= python3

.PHONY: all views refresh analysis floorplan-density pictures bias-study core-extracted mc500 results test cargo-test rules-test guard-rings signoff hand-signoff ramp-profile repeatability restart restart-check toggle-study clean

all: views

views:
	$(CARGO) run --release --quiet -p forge -- build --out build

# After a change to a cell, copy its small views over the committed ones.
refresh: views
	cp build/lef/*.lef views/lef/
	cp build/spice/*.spice views/spice/

# The oscillator's hand analysis, from the descriptions
analysis:
	$(CARGO) run --release --quiet -p forge -- analysis

# Metal of the built floorplan and of the finished tile's estimate against the density cap
floorplan-density: views
	$(CARGO) run --release --quiet -p forge -- density --out build

# Pictures of layouts for the docs
pictures: views
	$(PYTHON_EXE) doc/layout/picture.py build/gds/rosc_floorplan.gds rosc_floorplan doc/rosc_floorplan.png
	$(PYTHON_EXE) doc/layout/picture.py build/gds/bias_core.gds bias_core doc/bias_core.png
	$(PYTHON_EXE) doc/layout/picture.py build/gds/threshold.gds threshold doc/threshold.png

# The bias study of rosc_core over every corner at 1.62, 1.8 and 1.98 V; not part of make test
bias-study: views
	signoff sim signoff/rosc.toml bias > build/bias_1.80.log
	signoff sim signoff/rosc.toml bias --at vdd=1.62 > build/bias_1.62.log
	signoff sim signoff/rosc.toml bias --at vdd=1.98 > build/bias_1.98.log
	python3 doc/study/bias_table.py $$(git rev-parse --short HEAD) build/bias_1.62.log build/bias_1.80.log build/bias_1.98.log > doc/rosc_core_bias.md

# psrr and the core's operating point with bias_core and threshold extracted and as schematics; not part of make test
core-extracted: views
	doc/study/run_core_extracted.sh "make core-extracted on commit $$(git rev-parse --short HEAD)" > doc/rosc_core_extracted.md

# 500 Monte Carlo samples of the mc bench at tt_27, about 280 CPU-minutes; not part of make test
mc500: views
	signoff sim signoff/rosc.toml mc --corner tt_27 --samples 500 > build/mc500.log
	python3 doc/study/mc_summary.py $$(git rev-parse --short HEAD) build/signoff/rosc.sim.mc/spec/mc 500 "make mc500" > doc/mc500.md

# Newton iterations of the codes bench at tt_27 by event of a ramp; not part of make test
ramp-profile: views
	doc/study/run_ramp_profile.sh

# Eight copies of the codes deck and of one Monte Carlo sample run at once; not part of make test
repeatability: views
	doc/study/run_repeatability.sh

# The tile restarted after EN low at every corner and from every set state at four; not part of make test
restart: views
	doc/study/run_restart.sh "make restart on commit $$(git rev-parse --short HEAD)" > doc/rosc_restart.md

# Four restarts of the study, held to its check
restart-check: views
	doc/study/run_restart_check.sh

# The toggle's phases and held nodes at ss_0 with 1.62 V and ff_60 with 1.98 V; not part of make test
toggle-study: views
	signoff sim doc/study/toggle.toml toggle --corner ss_0 --at vdd=1.62 > build/toggle_ss_0.txt
	signoff sim doc/study/toggle.toml toggle --corner ff_60 --at vdd=1.98 > build/toggle_ff_60.txt
	cat build/toggle_ss_0.txt build/toggle_ff_60.txt

# The results table from the values that the last sign-off run left; RUN names that run.
RUN ?= the sign-off run of make test on commit $(shell git rev-parse --short HEAD)
results:
	python3 doc/study/results_table.py "$(RUN)" signoff/rosc.limits.toml build/signoff/rosc/spec/values.csv > doc/results.md

cargo-test:
	$(CARGO) test --workspace --quiet

# The guard rings around the timing capacitor and the comparator, as the tile will hold them
guard-rings: views
	$(PYTHON_EXE) rules/guard_rings.py build/gds/guarded_timing_capacitor.gds --expect timing_capacitor
	$(PYTHON_EXE) rules/guard_rings.py build/gds/guarded_input_pair.gds --expect comparator

rules-test:
	$(PYTHON_EXE) -m unittest discover -s tests/cases/guard_rings
	$(PYTHON_EXE) -m unittest discover -s tests/cases/bias_table
	$(PYTHON_EXE) -m unittest discover -s tests/cases/mc_summary
	$(PYTHON_EXE) -m unittest discover -s tests/cases/results_table
	$(PYTHON_EXE) -m unittest discover -s tests/cases/picture
	python3 -m unittest discover -s tests/cases/ramp_profile
	python3 -m unittest discover -s tests/cases/repeatability
	python3 -m unittest discover -s tests/cases/restart_table
	python3 -m unittest discover -s tests/cases/compare_runs
	python3 -m unittest discover -s tests/cases/figure_table
	python3 -m unittest discover -s tests/cases/coupling

signoff: views
	signoff run signoff/prims.toml
	signoff run signoff/rosc.toml
	signoff run signoff/floorplan.toml

# The hand checks that read the sign-off run of signoff/rosc.toml rather than simulate again
hand-signoff:
	$(CARGO) test -p forge --test hand --quiet signoff_run_ -- --ignored

test: cargo-test rules-test guard-rings signoff hand-signoff restart-check

clean:
	rm -rf build

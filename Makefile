# The main job builds every view; the tests are the generator's own, then sign-off.
CARGO ?= cargo
# A Python with KLayout's module, for the rule checks in rules/
PYTHON_EXE ?= python3

.PHONY: all views refresh analysis bias-study test cargo-test rules-test guard-rings signoff clean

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

# The bias study of rosc_core over every corner at 1.62, 1.8 and 1.98 V; not part of make test
bias-study: views
	signoff sim signoff/rosc.toml bias > build/bias_1.80.log
	signoff sim signoff/rosc.toml bias --at vdd=1.62 > build/bias_1.62.log
	signoff sim signoff/rosc.toml bias --at vdd=1.98 > build/bias_1.98.log
	python3 doc/study/bias_table.py $$(git rev-parse --short HEAD) build/bias_1.62.log build/bias_1.80.log build/bias_1.98.log > doc/rosc_core_bias.md

cargo-test:
	$(CARGO) test --workspace --quiet

# The guard rings around the timing capacitor and the comparator, as the tile will hold them
guard-rings: views
	$(PYTHON_EXE) rules/guard_rings.py build/gds/guarded_timing_capacitor.gds --expect timing_capacitor
	$(PYTHON_EXE) rules/guard_rings.py build/gds/guarded_input_pair.gds --expect comparator

rules-test:
	$(PYTHON_EXE) -m unittest discover -s tests/cases/guard_rings
	$(PYTHON_EXE) -m unittest discover -s tests/cases/bias_table

signoff: views
	signoff run signoff/prims.toml
	signoff run signoff/rosc.toml

test: cargo-test rules-test guard-rings signoff

clean:
	rm -rf build

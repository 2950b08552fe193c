# The main job builds every view; the tests are the generator's own, then sign-off.
CARGO ?= cargo
# A Python with KLayout's module, for the rule checks in rules/
PYTHON_EXE ?= python3

.PHONY: all views refresh test cargo-test rules-test guard-rings signoff clean

all: views

views:
	$(CARGO) run --release --quiet -p forge -- build --out build

# After a change to a cell, copy its small views over the committed ones.
refresh: views
	cp build/lef/*.lef views/lef/
	cp build/spice/*.spice views/spice/

cargo-test:
	$(CARGO) test --workspace --quiet

# The guard rings around the timing capacitor and the comparator, as the tile will hold them
guard-rings: views
	$(PYTHON_EXE) rules/guard_rings.py build/gds/guarded_timing_capacitor.gds --expect timing_capacitor
	$(PYTHON_EXE) rules/guard_rings.py build/gds/guarded_input_pair.gds --expect comparator

rules-test:
	$(PYTHON_EXE) -m unittest discover -s tests/cases/guard_rings

signoff: views
	signoff run signoff/prims.toml

test: cargo-test rules-test guard-rings signoff

clean:
	rm -rf build

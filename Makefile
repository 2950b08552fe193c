# The main job builds every view; the tests are the generator's own, then sign-off.
CARGO ?= cargo

.PHONY: all views refresh test cargo-test signoff clean

all: views

views:
	$(CARGO) run --release --quiet -p forge -- build --out build

# After a change to a cell, copy its small views over the committed ones.
refresh: views
	cp build/lef/*.lef views/lef/
	cp build/spice/*.spice views/spice/

cargo-test:
	$(CARGO) test --workspace --quiet

signoff: views
	signoff run signoff/prims.toml

test: cargo-test signoff

clean:
	rm -rf build

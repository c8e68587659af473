MAGPIE := target/release/magpie
PYTHON_EXE ?= /opt/eda/bin/python3
VIEWS := build/views
DESIGNS := frontend

.PHONY: all views commit-views signoff test cargo-test guard-rings guard-ring-tests bench-tests

all: views signoff

$(MAGPIE): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	cargo build --release --locked

# VIEWS
# Sizing writes build/views/NAME.sized.toml; the views are drawn from the committed copy,
# so rebuilt holds sizing and drawing apart.
views: $(MAGPIE)
	for design in $(DESIGNS); do \
		$(MAGPIE) size designs/$$design.toml --out $(VIEWS) || exit 2; \
		$(MAGPIE) views designs/$$design.sized.toml --out $(VIEWS) || exit 2; \
	done

commit-views: $(MAGPIE)
	for design in $(DESIGNS); do \
		$(MAGPIE) size designs/$$design.toml --out $(VIEWS) || exit 2; \
		cp $(VIEWS)/$$design.sized.toml designs/; \
	done
	$(MAKE) views
	cp $(VIEWS)/cells/*.spice cells/
	cp $(VIEWS)/lef/*.lef lef/

# CHECKS
guard-rings: views
	status=0; for gds in $(VIEWS)/gds/*.gds; do \
		$(PYTHON_EXE) checks/guard_rings.py $$gds || status=1; \
	done; exit $$status

signoff: views
	signoff run signoff/magpie.toml

# TESTS
cargo-test:
	cargo test --release --locked

guard-ring-tests: views
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) -m unittest -v tests.guard_rings.test_guard_rings

bench-tests:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON_EXE) -m unittest -v tests.benches.test_array_dc

test: cargo-test guard-rings guard-ring-tests bench-tests signoff

# TABLES
gmid: $(MAGPIE)
	$(MAGPIE) gmid designs/gmid.toml --out build/gmid

# Edeon build and checks

PYTHON ?= python3
CONFIG ?= signoff/edeon.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= pattern
CORNER ?= tt_1v80_27c
DECKS := build/benches/pattern.sp build/benches/pattern_short.sp build/benches/standby.sp build/benches/reset_read.sp

.PHONY: all front benches update test signoff check sim names clean

all: front benches

# Input registers, synthesised and typed out as kit cells
front: build/front/edeon_front.spice

build/front/edeon_front.spice: logic/edeon_front.sv logic/edeon_front.tcl scripts/front_netlist.py
	@echo "make: synthesising edeon_front"
	@mkdir -p build/front
	TMPDIR=/tmp yosys -q -l build/front/yosys.log -c logic/edeon_front.tcl
	$(PYTHON) scripts/front_netlist.py build/front/edeon_front.json $@

# Generated benches
benches: $(DECKS)

build/benches/pattern.sp: scripts/make_benches.py scripts/pattern_plan.py
	$(PYTHON) scripts/make_benches.py pattern --sequence full --output $@

build/benches/pattern_short.sp: scripts/make_benches.py scripts/pattern_plan.py
	$(PYTHON) scripts/make_benches.py pattern --sequence short --output $@

build/benches/standby.sp: scripts/make_benches.py scripts/pattern_plan.py
	$(PYTHON) scripts/make_benches.py standby --output $@

build/benches/reset_read.sp: scripts/make_benches.py scripts/pattern_plan.py
	$(PYTHON) scripts/make_benches.py reset_read --output $@

# Copy built views over the committed ones, after a change to their sources
update: all
	cp build/front/edeon_front.spice cells/edeon_front.spice
	cp $(DECKS) benches/

# Measurement and script tests
test:
	@echo "make: running the project's own tests"
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

# Every configuration, whole
signoff: all
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: all test signoff

# One bench at one corner, while designing
sim: all
	@$(PYTHON) scripts/names.py $(CONFIG) --bench $(BENCH) --corner $(CORNER)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

names:
	@$(PYTHON) scripts/names.py $(CONFIG)

clean:
	rm -rf build

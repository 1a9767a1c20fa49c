# Edeon build and checks

SHELL := /bin/bash
PYTHON ?= python3
CONFIG ?= signoff/edeon.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= pattern
CORNER ?= tt_1v80_27c
DECKS := build/benches/pattern.sp build/benches/pattern_short.sp build/benches/standby.sp build/benches/reset_read.sp \
	build/benches/energy.sp build/benches/byte_write.sp

.PHONY: all front benches layout layout-plot datasheet-plots extracted update test signoff check sim names crossings mismatch model-large clean

all: front benches layout

# Input registers: synthesised with the clock gate, routed by the stock OpenROAD flow,
# and typed out as kit cells from the routed netlist
FRONT_ROUTED := build/front/flow/results/sky130hd/edeon_front/base/6_final.v
FRONT_FLOW := flow/edeon_front.mk flow/edeon_front.sdc flow/edeon_front_pre_cts.tcl \
	flow/edeon_front_post_cts.tcl flow/front_flow.sh

front: build/front/edeon_front.spice

build/front/edeon_front.json build/front/edeon_front.v &: logic/edeon_front.sv logic/edeon_front.tcl
	@echo "make: synthesising edeon_front"
	@mkdir -p build/front
	TMPDIR=/tmp yosys -q -l build/front/yosys.log -c logic/edeon_front.tcl

$(FRONT_ROUTED): build/front/edeon_front.v $(FRONT_FLOW)
	@echo "make: routing edeon_front"
	flow/front_flow.sh build/front/edeon_front.v build/front/flow

build/front/edeon_front_routed.json: $(FRONT_ROUTED) flow/edeon_front_routed.tcl
	TMPDIR=/tmp yosys -q -l build/front/yosys_routed.log -c flow/edeon_front_routed.tcl

build/front/edeon_front.spice: build/front/edeon_front_routed.json build/front/edeon_front.json flow/front_netlist.py
	$(PYTHON) flow/front_netlist.py build/front/edeon_front_routed.json $@ \
		--port-order build/front/edeon_front.json \
		--layout build/front/flow/results/sky130hd/edeon_front/base/6_final.def

# Drawn array unit and column periphery
layout: build/layout/edeon_unit.gds build/layout/edeon_io.gds

build/layout/edeon_unit.gds: layout/edeon_unit.py
	$(PYTHON) layout/edeon_unit.py --output $@

build/layout/edeon_io.gds: layout/edeon_io.py layout/edeon_unit.py
	$(PYTHON) layout/edeon_io.py --output $@

# Pictures of the drawn unit and periphery, for the documents; not part of all
layout-plot: build/layout/edeon_unit.gds build/layout/edeon_io.gds layout/plot_unit.py
	$(PYTHON) layout/plot_unit.py --gds build/layout/edeon_unit.gds --output doc/edeon_unit_layout.png
	$(PYTHON) layout/plot_unit.py --gds build/layout/edeon_io.gds --output doc/edeon_io_layout.png --width 300

# Plots of the datasheet, from the last sign-off run and make mismatch; not part of all
# RUN names the runs, and is printed under each plot.
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py access --values build/signoff/edeon/spec/values.csv \
		--run "$(RUN)" --output doc/access_corners.png
	$(PYTHON) scripts/plot_datasheet.py mismatch \
		--offset build/mismatch/final/offset/signoff/spec/offset --offset-corner "offset, $$($(PYTHON) -c 'import json; print(json.load(open("build/mismatch/chosen.json"))["offset"])')" \
		--rsnm build/mismatch/final/rsnm/signoff/spec/rsnm --rsnm-corner "rsnm, $$($(PYTHON) -c 'import json; print(json.load(open("build/mismatch/chosen.json"))["rsnm"])')" \
		--run "$(RUN)" --output doc/mismatch_histograms.png

# Generated benches
benches: $(DECKS)

build/benches/pattern.sp: scripts/make_benches.py scripts/pattern_plan.py
	$(PYTHON) scripts/make_benches.py pattern --sequence full --output $@

build/benches/pattern_short.sp: scripts/make_benches.py scripts/pattern_plan.py
	$(PYTHON) scripts/make_benches.py pattern --sequence short --output $@

build/benches/standby.sp: scripts/make_benches.py scripts/pattern_plan.py cells/edeon_core.spice
	$(PYTHON) scripts/make_benches.py standby --output $@

build/benches/reset_read.sp: scripts/make_benches.py scripts/pattern_plan.py
	$(PYTHON) scripts/make_benches.py reset_read --output $@

build/benches/byte_write.sp: scripts/make_benches.py scripts/pattern_plan.py
	$(PYTHON) scripts/make_benches.py byte_write --output $@

build/benches/energy.sp: scripts/make_benches.py scripts/pattern_plan.py cells/edeon_core.spice cells/edeon_timer.spice
	$(PYTHON) scripts/make_benches.py energy --output $@

# Copy built views over the committed ones, after a change to their sources
update: all
	cp build/front/edeon_front.spice cells/edeon_front.spice
	cp $(DECKS) benches/

# Extracted unit and column periphery, as the signoff runs simulate them
extracted: build/extracted/edeon_unit.spice build/extracted/edeon_io.spice

build/extracted/edeon_unit.spice: build/layout/edeon_unit.gds signoff/edeon.toml \
		cells/edeon_unit.spice cells/edeon_bitcell.spice cells/edeon_replica_cell.spice cells/edeon_precharge.spice cells/edeon_replica_precharge.spice
	@echo "make: extracting edeon_unit"
	signoff extract signoff/edeon.toml edeon_unit

build/extracted/edeon_io.spice: build/layout/edeon_io.gds signoff/edeon.toml \
		cells/edeon_io.spice cells/edeon_write_driver.spice cells/edeon_sense_amp.spice cells/edeon_dout.spice
	@echo "make: extracting edeon_io"
	signoff extract signoff/edeon.toml edeon_io

# Measurement and script tests
# The deck node tests read the extracted unit and column periphery.
test: extracted
	@echo "make: running the project's own tests"
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

# Jobs of each signoff run
# ngspice takes 2.7 to 3.1 GiB for a macro deck, so give each job 3.2 GiB of the
# memory, and no more jobs than cores.
MEMORY_JOBS := $(shell awk '/^MemTotal:/ {jobs = int($$2 / 3355443); print (jobs > 0 ? jobs : 1)}' /proc/meminfo)
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(shell echo $$(( $(MEMORY_JOBS) < $(CORES) ? $(MEMORY_JOBS) : $(CORES) )))

# Every configuration, whole, side by side
# Lines of each run are shown as they come, marked with the configuration's name.
signoff: all
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "make: signoff run -j $(SIGNOFF_JOBS) $$config"; \
		( set -o pipefail; signoff run -j $(SIGNOFF_JOBS) $$config 2>&1 | tee build/logs/signoff_$$name.log | sed -u "s/^/$$name: /"; \
		  echo $$? > build/logs/signoff_$$name.status ) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		status=$$(cat build/logs/signoff_$$name.status 2>/dev/null || echo missing); \
		echo "make: signoff run $$config exited $$status: $$(tail -n 1 build/logs/signoff_$$name.log)"; \
		[ "$$status" = 0 ] || failed=1; \
	done; \
	exit $$failed

# Run the tests beside the sign-off, which takes most of the time
check: all extracted
	@$(MAKE) --no-print-directory -j 2 test signoff

# One bench at one corner, while designing
sim: all
	@$(PYTHON) scripts/names.py $(CONFIG) --bench $(BENCH) --corner $(CORNER)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

names:
	@$(PYTHON) scripts/names.py $(CONFIG)

# Records outside CI
# Each writes its page in doc/ even where runs fail, so the failures are recorded.
JOBS ?= 2

crossings:
	$(PYTHON) scripts/crossings.py run --jobs $(JOBS)
	$(PYTHON) scripts/crossings.py table --output doc/crossings.rst

mismatch:
	$(PYTHON) scripts/mismatch.py run --jobs $(JOBS)
	$(PYTHON) scripts/mismatch.py table --output doc/mismatch.rst

# Model against the 32x32 and 64x64 paths at two corners
# Each corner is one job that runs one ngspice at a time, so -j 2 keeps two at
# once. The table of a corner is in build/model_large/spec/model_large/CORNER/.
model-large:
	signoff sim model/model_large.toml model_large --corner tt_1v80_27c,ss_1v62_m40c -j 2 --out build/model_large

clean:
	rm -rf build

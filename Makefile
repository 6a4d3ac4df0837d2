# cotter-track build

PYTHON ?= python3
RTL_BUILD := build/rtl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORE_CONFIG := signoff/cotter_core.toml
TOP_RUN := build/signoff/cotter.sim.top/spec/top/tt
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT := build/gds/sha_core.gds
MERGED := build/merged/sha_core.spice

.PHONY: all setup sim test pytest signoff layout merged plot clean

all: $(RTL_BUILD)/cal_fsm.vvp

# Compile the calibration state machine for d_cosim
$(RTL_BUILD)/cal_fsm.vvp: rtl/cal_fsm.sv | $(RTL_BUILD)
	iverilog -g2012 -s cal_fsm -o $@ $<

$(RTL_BUILD):
	mkdir -p $@

# Install the Python packages the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Run the top testbench at typical and plot its spectrum
# signoff sim exits 1 when a row misses, so the run is judged by what it
# printed and recorded, and every row is printed with its status either way.
sim: setup all $(MERGED)
	@mkdir -p build
	signoff sim signoff/cotter.toml top --corner tt --samples 0 2>&1 | tee build/sim.log
	@grep -q '^top tt: .*sfdr_db=' build/sim.log || { echo "make sim: the top run printed no figures"; exit 1; }
	$(PYTHON) benches/plot_spectrum.py $(TOP_RUN)/record.txt doc/spectrum_tt.png

# Run what CI runs
test: setup all pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Run the configurations one after the other, the short core one first, and
# go on after a failure so that both reports are printed
signoff: $(LAYOUT) $(MERGED)
	@status=0; for config in $(CORE_CONFIG) $(filter-out $(CORE_CONFIG),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# Draw the core
layout: $(LAYOUT)

build/gds/sha_core.gds: layout/sha_core.py netlist/sha_core.spice netlist/ota.spice netlist/boost_n.spice netlist/boost_p.spice netlist/cmfb.spice
	$(KLAYOUT) -r layout/sha_core.py

# Extract the core with Magic and merge its parallel fingers, which the
# benches would otherwise simulate one by one. The empty merged variable
# makes signoff extract run Magic instead of copying the merged netlist.
merged: $(MERGED)

$(MERGED): $(LAYOUT) layout/merge_fingers.py signoff/cotter_core.toml
	signoff extract signoff/cotter_core.toml sha_core -D merged=
	mkdir -p $(@D)
	$(PYTHON) layout/merge_fingers.py build/extracted/sha_core.spice $@

# Picture the layout
plot: build/gds/sha_core.gds
	$(KLAYOUT) -r layout/plot.py

clean:
	rm -rf build

# Crossed corners, outside CI
CROSSED_CONFIG := crossed/cotter_crossed.toml
CROSSED_OUT := build/crossed
CROSSED_CORNERS := ss_cold_typ ff_hot_low tt_hot_high sf_nom fs_nom ss_fast_rc ff_slow_rc
CROSSED_BENCHES := comparator settle loops noise startup
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),$(CROSSED_OUT)/$(bench)/$(corner).log))

.PHONY: crossed crossed-runs

# Run each short bench at each crossing, two at a time, then write the table
crossed: setup
	$(MAKE) -j2 crossed-runs
	$(PYTHON) crossed/table.py $(CROSSED_CONFIG) $(CROSSED_OUT) doc/crossed_corners.rst

crossed-runs: $(CROSSED_LOGS)

# Keep going after a failed run so that the table can show it
$(CROSSED_OUT)/%.log:
	@mkdir -p $(dir $@)
	@echo "== crossed $(subst /, at ,$*)"
	@echo "commit $$(git log -1 --format=%h -- netlist benches signoff cotter)$$(git status --porcelain -- netlist benches signoff cotter | grep -q . && echo ' with uncommitted changes')" > $@.part
	signoff sim $(CROSSED_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
		--samples 0 -j 1 --out $(CROSSED_OUT)/$* >> $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@

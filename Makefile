# cotter-track build

PYTHON ?= python3
RTL_BUILD := build/rtl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOP_RUN := build/signoff/cotter.sim.top/spec/top/tt
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT := build/gds/sha_core.gds build/lvs/sha_core.spice

.PHONY: all setup sim test pytest signoff layout plot clean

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
sim: setup all
	signoff sim signoff/cotter.toml top --corner tt
	$(PYTHON) benches/plot_spectrum.py $(TOP_RUN)/record.txt doc/spectrum_tt.png

# Run what CI runs
test: setup all pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: $(LAYOUT)
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Draw the core
layout: $(LAYOUT)

build/gds/sha_core.gds: layout/sha_core.py netlist/sha_core.spice netlist/ota.spice netlist/boost_n.spice netlist/boost_p.spice netlist/cmfb.spice
	$(KLAYOUT) -r layout/sha_core.py

# Compare the layout with the core's netlist less its estimated wire loads,
# which the extraction replaces
build/lvs/sha_core.spice: netlist/sha_core.spice
	mkdir -p $(@D)
	sed -e '/^\* estimated wire loads/d' -e '/^cw_/d' $< > $@

# Picture the layout
plot: build/gds/sha_core.gds
	$(KLAYOUT) -r layout/plot.py

clean:
	rm -rf build

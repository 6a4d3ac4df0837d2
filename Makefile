# cotter-track build

PYTHON ?= python3
RTL_BUILD := build/rtl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOP_RUN := build/signoff/cotter.sim.top/spec/top/tt

.PHONY: all setup sim test pytest signoff clean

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
	signoff sim signoff/cotter.toml top --corner tt --samples 0
	$(PYTHON) benches/plot_spectrum.py $(TOP_RUN)/record.txt doc/spectrum_tt.png

# Run what CI runs
test: setup all pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

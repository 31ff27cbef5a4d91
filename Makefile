# sahel-peak: build, main job and tests

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP := build/rtl/sahel_logic.vvp build/rtl/sahel_ctrl.vvp
OSDI := build/model/sahel_channel.osdi

.PHONY: all build generated layout channel test unit signoff pending crossings spectra clean

all: channel

build: $(VVP) $(OSDI) generated layout

build/rtl/sahel_logic.vvp: rtl/sahel_logic.sv rtl/sahel_cal.sv rtl/sahel_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/sahel_ctrl.vvp: rtl/sahel_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# compile the channel model for ngspice
$(OSDI): model/sahel_channel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# regenerate the committed stimulus files and fail if they drifted
generated:
	$(PYTHON) tools/make_pulses.py
	$(PYTHON) tools/make_burst.py
	$(PYTHON) tools/make_rearm.py
	git diff --exit-code -- benches/crrc2_pulse.inc benches/burst_stimulus.inc benches/rearm_stimulus.inc

# draw the core
layout:
	@mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/pd_core.py build/layout/pd_core.gds

# the main job: the whole channel at typical
channel: build
	signoff sim signoff/sahel_peak.toml channel --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: build unit signoff pending

# the shortest benches at the crossings of the ranges, outside CI
crossings: build
	$(PYTHON) tools/crossings.py

# amplitude spectra of Poisson-timed pulses on the model, outside CI
spectra: build
	$(PYTHON) tools/spectra.py

clean:
	rm -rf build

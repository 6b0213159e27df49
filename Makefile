PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
JOBS ?= $(shell nproc)

RTL := rtl/ampcal_ctrl.sv
COSIM := bench/cosim_top.sv bench/cal30_frames.sv bench/ctrl_preset.sv $(RTL)

.PHONY: all setup rtl calibration plots test unit signoff reset-run clean

all: setup rtl calibration plots

setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest

rtl: build/rtl/cosim_top.vvp

build/rtl/cosim_top.vvp: $(COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -s cosim_top -o $@ $(COSIM)

# Typical power-up calibration of all five levels, outside the sign-off tool
calibration: rtl
	mkdir -p build/run
	$(PYTHON) scripts/startup.py | tee build/run/startup.txt

plots:
	$(PYTHON) scripts/plot_startup.py build/run/startup-tt/startup_traces.npz doc/startup_tt.png

# Reset during the first 30 V charge on transistors, with its result kept in build/run
reset-run:
	mkdir -p build/run
	$(PYTHON) scripts/reset_run.py | tee build/run/reset_run.txt

unit: rtl
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl
	for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

test: setup unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
JOBS ?= $(shell nproc)
# The model's small matrices gain nothing from BLAS threads, which tripled its CPU time beside the other runs.
export OPENBLAS_NUM_THREADS := 1

RTL := rtl/ampcal_ctrl.sv
COSIM := rtl/ampcal_pkg.sv bench/cosim_top.sv $(RTL)

.PHONY: all setup rtl layout calibration plots doc-plots test unit signoff reset-run weak-30v crossed offset-corners offset-pairs \
  mismatch-30v model-sweep flow logic rate accuracy-check pulser-rest clean

all: setup rtl calibration plots

setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest cocotb

rtl: build/rtl/cosim_top.vvp

# Drawn core: each Magic script writes build/layout/CELL.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/comparator.gds build/layout/atten_bank.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }
	test -s $@

build/rtl/cosim_top.vvp: $(COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -s cosim_top -o $@ $(COSIM)

# Typical power-up calibration of all five levels on the extracted comparator and bank, as CI runs it
calibration: rtl layout
	mkdir -p build/run
	signoff sim signoff/ampcal.toml startup --corner tt -j 1 --out build/startup | tee build/run/startup.txt

plots:
	$(PYTHON) scripts/plot_startup.py build/startup/spec/startup/tt/startup_traces.npz build/startup_tt.png

# The datasheet's plots, redrawn from the folder of a whole sign-off run (CI's, or make signoff's)
RUN ?= build/signoff/ampcal

doc-plots:
	$(PYTHON) scripts/plot_startup.py $(RUN)/spec/startup/tt/startup_traces.npz doc/startup_tt.png
	$(PYTHON) scripts/plot_datasheet.py held $(RUN) doc/held_code.png
	$(PYTHON) scripts/plot_datasheet.py offset $(RUN) doc/offset_histogram.png
	$(PYTHON) scripts/plot_datasheet.py delay $(RUN) doc/delay_steps.png
	$(PYTHON) scripts/plot_datasheet.py current $(RUN) doc/frame_current.png

# Reset during the first 30 V charge on transistors, with its result kept in build/run
reset-run:
	mkdir -p build/run
	$(PYTHON) scripts/reset_run.py | tee build/run/reset_run.txt

# 30 V search at 3.0 V with L and C0 at +20% on transistors, outside CI
weak-30v: rtl
	mkdir -p build/run
	$(PYTHON) scripts/weak_30v.py | tee build/run/weak_30v.txt

# Time points and seconds of a 1.2 us whole-circuit run from reset at tt, with the default and the
# candidate solver options side by side, outside CI
rate:
	mkdir -p build/run
	$(PYTHON) scripts/rate.py --steps >build/run/rate_default.txt & default=$$!; \
	$(PYTHON) scripts/rate.py --steps --candidate >build/run/rate_candidate.txt; candidate=$$?; \
	wait $$default && test $$candidate -eq 0
	paste build/run/rate_default.txt build/run/rate_candidate.txt | tee build/run/rate.txt

# The 30 V search and the weak end's two-frame decks at tt, slow_cold and fast_hot, with the whole-circuit
# solver options and with chgtol at 0.1 pC, four runs at once
accuracy-check:
	mkdir -p build/run
	$(PYTHON) scripts/accuracy_check.py --jobs 4 | tee build/run/accuracy_check.txt

# The bench core alone at the weak end of 30 V: four code pairs against the same codes from rest, at 0, 27 and 70 C
pulser-rest:
	mkdir -p build/run
	$(PYTHON) scripts/pulser_rest.py | tee build/run/pulser_rest.txt

# Each block's shortest bench at the crossed corners, outside CI
CROSSED := ff_hot_low,ss_hot,ff_cold,sf_low,sf_high,fs_low,fs_high,ss_fast_passives,ff_slow_passives

crossed: layout
	mkdir -p build/run
	signoff sim bench/crossed.toml delay_taps decide ref_taps ref_wake bank_ratio --corner $(CROSSED) -j $(JOBS) \
	  --out build/crossed | tee build/run/crossed.txt

# Offset sigma at the extreme corners, and at the highest threshold the trim can select (tap 91)
offset-corners: layout
	mkdir -p build/run
	signoff sim signoff/ampcal.toml offset --corner slow_cold,fast_hot --samples 30 -j $(JOBS) \
	  --out build/offset_corners | tee build/run/offset_corners.txt
	signoff sim signoff/ampcal.toml offset --corner slow_cold --samples 30 --at vcm=0.956 -j $(JOBS) \
	  --out build/offset_tap91 | tee build/run/offset_tap91.txt

# Offset sigma of the split input pair and of a whole-device pair (in a scratch copy), 60 seeds each at tt
offset-pairs:
	mkdir -p build/run
	signoff sim signoff/ampcal.toml offset --corner tt --samples 60 --schematic -j $(JOBS) --out build/offset_split \
	  | tee build/run/offset_split.txt
	$(PYTHON) scripts/offset_pairs.py whole-pair build/whole_pair
	cd build/whole_pair && signoff sim signoff/ampcal.toml offset --corner tt --samples 60 --schematic -j $(JOBS) \
	  --out ../offset_whole | tee ../run/offset_whole.txt
	$(PYTHON) scripts/offset_pairs.py compare build/offset_split build/offset_whole | tee build/run/offset_pairs.txt

# The 30 V search at tt with the kit's mismatch on six fixed seeds, at the trim found without mismatch
mismatch-30v: rtl
	mkdir -p build/run
	$(PYTHON) scripts/mismatch_30v.py | tee build/run/mismatch_30v.txt

# The model over battery in 0.1 V steps and L and C0 in 5% steps at each corner, outside CI
model-sweep: layout
	mkdir -p build/run
	MODEL_GRID=fine signoff sim signoff/ampcal.toml model --corner tt,slow_cold,fast_hot -j 3 \
	  --out build/model_sweep | tee build/run/model_sweep.txt
	grep -H "worst case" build/model_sweep/spec/model/*/command.log | tee -a build/run/model_sweep.txt
	$(PYTHON) scripts/plot_datasheet.py levels build/model_sweep doc/levels_error.png

# The logic through the kit's OpenROAD flow, and its testbenches, outside the sign-off run
flow:
	$(PYTHON) flow/run_flow.py
	$(PYTHON) scripts/plot_layout.py --routing --width 600 build/flow/results/ihp-sg13g2/ampcal_ctrl/base/6_final.gds doc/flow_layout.png

logic:
	$(PYTHON) scripts/logic_bench.py
	$(PYTHON) scripts/logic_reset.py

unit: rtl
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration is short, so it runs beside the whole circuit's on two workers.
signoff: rtl layout
	mkdir -p build
	signoff run signoff/ampcal_core.toml -j 2 >build/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/ampcal.toml -j $(JOBS); whole=$$?; \
	wait $$core; drawn=$$?; \
	echo "signoff/ampcal_core.toml:"; cat build/signoff_core.log; \
	test $$whole -eq 0 && test $$drawn -eq 0

test: setup unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

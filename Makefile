# ARKOSE-BIAS build and benches

CONFIG := signoff/arkose_bias.toml
CORNER ?= tt
PYTHON ?= python3
PROBED := benches/lib/ab_integrator_probed.spice
BENCHES := startup trim supply match ripple ref_startup integrator_loop ref_supply dac_sweep array_headroom cal_enable en_pulse ramp_slow replica_held ripple_ac headroom_trip replica_offset code_step

.PHONY: all test signoff $(addprefix bench-,$(BENCHES)) clockgen latch clockgen-corners clean

all: rtl layout $(PROBED)

include rtl/build.mk
include layout/build.mk

# Type out the integrator with its loop probe for the stability bench
$(PROBED): cells/ab_integrator.spice benches/lib/integrator_probe.py
	$(PYTHON) benches/lib/integrator_probe.py

# Set up the test runner in its own environment under build/
VENV := build/venv
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

# Run the tests that CI runs
test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# Run one bench at one corner, for example make bench-trim CORNER=ss_cold
$(addprefix bench-,$(BENCHES)): bench-%: rtl layout $(PROBED)
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Run the clock generator or the latch at one combination, for example
# make latch PROCESS=ss PASSIVES=high VDDA=1.6 TEMP=-20
PROCESS ?= tt
PASSIVES ?= nominal
VDDA ?= 1.8
TEMP ?= 27
clockgen latch:
	$(PYTHON) benches/clockgen_corners.py benches/$@.spice $(PROCESS) $(PASSIVES) $(VDDA) $(TEMP)

# Run the clock generator at all 36 combinations and record the table
clockgen-corners:
	$(PYTHON) benches/clockgen_corners.py benches/records/clockgen_corners.md

# Run the SAR's reset test in Icarus
.PHONY: reset flow
reset:
	bash benches/reset.sh

# Place and route the SAR in the OpenROAD flow, work in build/flow
flow:
	$(PYTHON) flow/run_flow.py

# Run the whole sign-off
signoff: rtl layout $(PROBED)
	signoff run $(CONFIG)

clean:
	rm -rf build

# Recorded runs outside CI, each written with the commit that made it
RECORDS := benches/records
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold,ss_cold_2v0,ss_cold_passives_low,ff_hot_1v6,ff_hot,tt_passives_high,tt_passives_low,ff_hot_passives_high
CROSSING_JOBS ?= 4
BLOCK_BENCHES := ref_startup dac_sweep array_headroom integrator_loop cal_enable replica_held ripple_ac headroom_trip replica_offset
RECORD_HEADER = echo "Recorded by make $@ at commit $$(git rev-parse --short HEAD)"

.PHONY: crossings crossings-trim recorded-runs half-step random-start samples-corners clean-tree

# Refuse to record on a tree with local changes, so that each record names the code that made it
# Run the background check at ss_cold and ff_hot, which CI runs at tt only
.PHONY: recal-corners recal-tracking
recal-corners: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); TRIM_RECAL_CHECK=1 signoff sim $(CONFIG) trim --corner ss_cold,ff_hot --samples 0 -j 2 --out build/recal_corners 2>&1; } \
	  | tee $(RECORDS)/recal_corners.txt

# Step the bench clock from 10.0 to 10.3 MHz after lock and dip vdda during a later check, tt
recal-tracking: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); signoff sim $(CONFIG) recal_tracking --corner tt --out build/recal_tracking 2>&1; } \
	  | tee $(RECORDS)/recal_tracking.txt

clean-tree:
	@git diff --quiet HEAD || { echo "make: commit or stash local changes before recording" >&2; exit 1; }

# Run each block's shortest bench at the corners and crossings
# Leave out supply and ref_supply, which sweep vdda themselves.
crossings: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner $(CROSSING_CORNERS) -j 4 --out build/crossings 2>&1; } | tee $(RECORDS)/crossings.txt

# Run the whole trim loop at the corners and crossings
crossings-trim: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); signoff sim $(CROSSINGS) trim --corner $(CROSSING_CORNERS),tt --samples 0 -j $(CROSSING_JOBS) --out build/crossings_trim 2>&1; } | tee $(RECORDS)/crossings_trim.txt

# Characterise the blocks at -20, 27 and 85 C at one corner's process and supply, then run the
# model's background checks over a 100 ms temperature ramp, for example make model-tracking CORNER=ss_cold
# Leave out a saved characterisation, so that the record always comes from its own.
TRACKING_JOBS ?= 1
.PHONY: model-tracking
model-tracking: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); env -u MODEL_TRACKING_TABLES MODEL_TRACKING_JOBS=$(TRACKING_JOBS) \
	    signoff sim benches/tracking.toml model_tracking --corner $(CORNER) --samples 0 --out build/model_tracking 2>&1; } \
	  | tee $(RECORDS)/model_tracking.txt

# Trim the ten mismatch samples at ss_cold and ff_hot
samples-corners: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); signoff sim $(CONFIG) trim --corner ss_cold,ff_hot --samples 10 -j 4 --out build/samples_corners 2>&1; } \
	  | tee $(RECORDS)/samples_corners.txt

# Pulse en during a search and after lock at tt, and ramp over 60 us at ff_hot
recorded-runs: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); signoff sim $(CONFIG) en_pulse --corner tt --out build/run_en_pulse 2>&1; \
	  signoff sim $(CONFIG) ramp_slow trim --corner ff_hot --samples 0 -j 2 --out build/run_ramp_slow 2>&1; } \
	  | tee $(RECORDS)/recorded_runs.txt

# Run the typical trim loop at half its time step, to show that no decision depends on it
half-step: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); TRIM_STEP_NS=1.25 signoff sim $(CONFIG) trim --corner tt --samples 0 --out build/half_step 2>&1; } \
	  | tee $(RECORDS)/half_step.txt

# Start the whole loop from seeded random SAR states at tt
# Pass the seed to Verilator after --, since ngspice would read -G as its own option.
RANDOM_SEEDS := 1 2
random-start: layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); for seed in $(RANDOM_SEEDS); do \
	    rm -rf build/rtl_random && mkdir -p build/rtl_random && \
	    ( cd build/rtl_random && ngspice -b vlnggen -- -GSEED=$$seed --top-module ab_sar_random_cosim \
	      $(CURDIR)/benches/lib/ab_sar_random_cosim.sv $(addprefix $(CURDIR)/,$(RTL_SOURCES)) > vlnggen.log 2>&1 ) && \
	    mv build/rtl_random/.so build/rtl_random/ab_sar_random_cosim.so && \
	    sed 's#build/rtl/ab_sar_cosim.so#build/rtl_random/ab_sar_random_cosim.so#' cells/ab_logic.spice > build/rtl_random/ab_logic.spice && \
	    echo "random start from seed $$seed" && \
	    signoff sim $(CONFIG) random_start --corner tt --out build/random_start 2>&1; done; } \
	  | tee $(RECORDS)/random_start.txt

# Plot the datasheet's figures from a whole run, for example
# make datasheet-plots PLOT_RUN=../clone/build/signoff/arkose_bias PLOT_RUN_NAME="the CI run at commit abc1234"
PLOT_RUN ?= build/signoff/arkose_bias
PLOT_RUN_NAME ?= the run in $(PLOT_RUN)
PLOT_BUILD := build/plots
PLOT_VENV := build/plots_venv
PLOT_CORNERS := tt ss_cold ff_hot
comma := ,

# Run ref_supply one corner at a time, since signoff refuses a list of corners for a bench that
# sets its own vdda. Run startup at tt only where the whole run kept no waveform.
.PHONY: datasheet-plots
datasheet-plots: rtl layout layout-plot
	@test -f $(PLOT_RUN)/spec/values.csv || { echo "plots: $(PLOT_RUN) holds no spec/values.csv"; exit 1; }
	@python3 -c "import matplotlib" 2>/dev/null || test -x $(PLOT_VENV)/bin/python || \
	  { echo "plots: installing matplotlib in $(PLOT_VENV)"; python3 -m venv $(PLOT_VENV) && $(PLOT_VENV)/bin/pip install -q matplotlib; }
	signoff sim $(CONFIG) dac_sweep array_headroom --corner $(subst $() $(),$(comma),$(PLOT_CORNERS)) -j 2 --out $(PLOT_BUILD)/blocks
	for corner in $(PLOT_CORNERS); do \
	  signoff sim $(CONFIG) ref_supply --corner $$corner --out $(PLOT_BUILD)/ref_supply_$$corner || exit 1; done
	@test -f $(PLOT_RUN)/spec/startup/tt/startup_wave.txt || \
	  { echo "plots: $(PLOT_RUN) kept no startup waveform, running startup at tt"; \
	    signoff sim $(CONFIG) startup --corner tt --out $(PLOT_BUILD)/startup; }
	$$(python3 -c "import matplotlib" 2>/dev/null && echo python3 || echo $(PLOT_VENV)/bin/python) \
	  doc/plots.py $(PLOT_RUN) --name "$(PLOT_RUN_NAME)" --benches $(PLOT_BUILD) --out doc/plots

# Draw the tracking plot from the recorded run, for example
# make tracking-plot TRACKING_RUN_NAME="make recal-tracking at commit abc1234"
TRACKING_WAVE ?= build/recal_tracking/spec/recal_tracking/tt/tracking_wave.txt
TRACKING_RUN_NAME ?=
.PHONY: tracking-plot
tracking-plot:
	@test -n "$(TRACKING_RUN_NAME)" || { echo "tracking plot: name the run with TRACKING_RUN_NAME"; exit 1; }
	@python3 -c "import matplotlib" 2>/dev/null || test -x $(PLOT_VENV)/bin/python || \
	  { echo "plots: installing matplotlib in $(PLOT_VENV)"; python3 -m venv $(PLOT_VENV) && $(PLOT_VENV)/bin/pip install -q matplotlib; }
	$$(python3 -c "import matplotlib" 2>/dev/null && echo python3 || echo $(PLOT_VENV)/bin/python) \
	  doc/tracking_plot.py $(TRACKING_WAVE) --name "$(TRACKING_RUN_NAME)" --out doc/plots/tracking.png

# Write the README's and the datasheet's results tables from one sign-off run, for example
# make results-tables RESULTS_RUN=build/signoff/arkose_bias RESULTS_RUN_NAME="CI at commit abc1234"
RESULTS_RUN ?= build/signoff/arkose_bias
RESULTS_RUN_NAME ?=
.PHONY: results-tables
results-tables:
	@test -n "$(RESULTS_RUN_NAME)" || { echo "results: name the run with RESULTS_RUN_NAME"; exit 1; }
	$(PYTHON) doc/results_tables.py $(RESULTS_RUN) --name "$(RESULTS_RUN_NAME)"

# Run the model bench at one corner, for example make bench-model CORNER=ss_cold
.PHONY: bench-model bench-logic
bench-model: rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# Run the logic bench around the model
bench-logic:
	signoff sim $(CONFIG) logic

# Run the gm budget decks at tt and ss_cold
BUDGET := benches/budget.toml
BUDGET_BENCHES := vg_lag mirror_lag compression plate_parasitic cvg_reversal replica_charge latch_charge window_balance
BUDGET_CORNERS := tt,ss_cold
BUDGET_JOBS ?= 2

.PHONY: budget
budget: rtl layout clean-tree
	@mkdir -p $(RECORDS)
	{ $(RECORD_HEADER); signoff sim $(BUDGET) $(BUDGET_BENCHES) --corner $(BUDGET_CORNERS) -j $(BUDGET_JOBS) --out build/budget 2>&1; } \
	  | tee $(RECORDS)/budget.txt

# Read the calibration windows after cal_en with the first trial held, at tt and ss_cold
SETTLING_BUILD := build/rtl_settling
SETTLING_CORNERS := tt,ss_cold
.PHONY: settling
settling: layout clean-tree
	@mkdir -p $(RECORDS)
	rm -rf $(SETTLING_BUILD) && mkdir -p $(SETTLING_BUILD)
	cd $(SETTLING_BUILD) && ngspice -b vlnggen -- --top-module ab_sar_settling_cosim \
	  $(CURDIR)/benches/lib/ab_sar_settling_cosim.sv $(CURDIR)/rtl/ab_sar.sv > vlnggen.log 2>&1
	@test -f $(SETTLING_BUILD)/.so || { cat $(SETTLING_BUILD)/vlnggen.log; echo "settling: vlnggen wrote no library"; exit 1; }
	mv $(SETTLING_BUILD)/.so $(SETTLING_BUILD)/ab_sar_settling_cosim.so
	sed 's#build/rtl/ab_sar_cosim.so#$(SETTLING_BUILD)/ab_sar_settling_cosim.so#' cells/ab_logic.spice > $(SETTLING_BUILD)/ab_logic.spice
	{ $(RECORD_HEADER); signoff sim benches/settling.toml settling --corner $(SETTLING_CORNERS) -j 2 --out build/settling 2>&1; } \
	  | tee $(RECORDS)/settling.txt

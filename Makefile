# ARKOSE-BIAS build and benches

CONFIG := signoff/arkose_bias.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := startup trim supply match ripple ref_startup integrator_loop ref_supply dac_sweep array_headroom

.PHONY: all test signoff $(addprefix bench-,$(BENCHES)) clockgen latch clockgen-corners clean

all: rtl

include rtl/build.mk

# Run the tests that CI runs
test:
	$(PYTHON) -m pytest -q tests

# Run one bench at one corner, for example make bench-trim CORNER=ss_cold
$(addprefix bench-,$(BENCHES)): bench-%: rtl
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

# Run the whole sign-off
signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

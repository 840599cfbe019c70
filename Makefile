# ARKOSE-BIAS build and benches

CONFIG := signoff/arkose_bias.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := startup trim supply match ripple ref_startup integrator_loop ref_supply dac_sweep array_headroom

.PHONY: all test signoff $(addprefix bench-,$(BENCHES)) clean

all: rtl layout

include rtl/build.mk
include layout/build.mk

# Run the tests that CI runs
test:
	$(PYTHON) -m pytest -q tests

# Run one bench at one corner, for example make bench-trim CORNER=ss_cold
$(addprefix bench-,$(BENCHES)): bench-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Run the whole sign-off
signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

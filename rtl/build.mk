# ARKOSE-BIAS Verilated SAR for d_cosim

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/ab_sar_cosim.sv rtl/ab_sar.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/ab_sar_cosim.so

# Rename the library, because vlnggen names it only .so for .sv sources
$(RTL_BUILD)/ab_sar_cosim.so: $(RTL_SOURCES) rtl/build.mk
	@echo "rtl: verilating $(RTL_SOURCES)"
	@rm -rf $(RTL_BUILD)
	@mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && ngspice -b vlnggen $(addprefix $(CURDIR)/,$(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -f $(RTL_BUILD)/.so || { cat $(RTL_BUILD)/vlnggen.log; echo "rtl: vlnggen wrote no library"; exit 1; }
	mv $(RTL_BUILD)/.so $@
	@echo "rtl: built $@"

# Build the SAR with a check every five bit periods for the trim bench's check and the tracking run, one more than a check
RECAL_INTERVALS := 5
RECAL_LOGIC := $(foreach interval,$(RECAL_INTERVALS),build/rtl_recal$(interval)/ab_logic.spice)
rtl: $(RECAL_LOGIC)

build/rtl_recal%/ab_logic.spice: benches/lib/ab_sar_recal_cosim.sv rtl/ab_sar.sv cells/ab_logic.spice rtl/build.mk
	@echo "rtl: verilating the SAR with a check every $* bit periods"
	@rm -rf build/rtl_recal$* && mkdir -p build/rtl_recal$*
	cd build/rtl_recal$* && ngspice -b vlnggen -- -GINTERVAL=$* --top-module ab_sar_recal_cosim \
	  $(CURDIR)/benches/lib/ab_sar_recal_cosim.sv $(CURDIR)/rtl/ab_sar.sv > vlnggen.log 2>&1
	@test -f build/rtl_recal$*/.so || { cat build/rtl_recal$*/vlnggen.log; echo "rtl: vlnggen wrote no library"; exit 1; }
	mv build/rtl_recal$*/.so build/rtl_recal$*/ab_sar_recal_cosim.so
	sed 's#build/rtl/ab_sar_cosim.so#build/rtl_recal$*/ab_sar_recal_cosim.so#' cells/ab_logic.spice > $@

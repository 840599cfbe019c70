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

# ARKOSE-BIAS mirror array layout

LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

# Draw the array, every time, since the script is the source
layout:
	@echo "layout: drawing $(LAYOUT_BUILD)/ab_mirror_array.gds"
	@mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ab_mirror_array.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@grep "^layout:" $(LAYOUT_BUILD)/magic.log
	@grep -q "^layout: magic drc count 0$$" $(LAYOUT_BUILD)/magic.log || { echo "layout: Magic found DRC errors"; exit 1; }
	@test -f $(LAYOUT_BUILD)/ab_mirror_array.gds || { echo "layout: no GDS written"; exit 1; }

# Plot the datasheet picture
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_BUILD)/ab_mirror_array.gds doc/ab_mirror_array_layout.png

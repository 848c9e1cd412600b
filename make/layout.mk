# Core layout

LAYOUT_BUILD := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extracted

# signoff judges the GDS but builds nothing, so make check draws and
# extracts it first
check: extracted

# Magic writes vco_core.mag and .gds; the old GDS goes first so that a
# script that stops early can't leave it behind
layout:
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/vco_core.gds
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) ../../layout/vco_core.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $(LAYOUT_BUILD)/vco_core.gds || { tail -20 $(LAYOUT_BUILD)/magic.log; echo "layout: vco_core.gds was not written"; exit 1; }
	@echo "layout: wrote $(LAYOUT_BUILD)/vco_core.gds"

# Picture for the datasheet
layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_BUILD)/vco_core.gds doc/layout.png

# Magic's extraction of the core, then one device for each set of parallel
# fingers, because a device per finger doubles the cost of every
# whole-circuit bench, and the couplings under 0.1 fF lumped to ground,
# because their count adds about a third to it
extracted: layout
	$(SIGNOFF) extract make/extract_core.toml vco_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/vco_core.spice build/extracted/vco_core.fingers.spice
	$(PYTHON) scripts/lump_couplings.py build/extracted/vco_core.fingers.spice build/extracted/vco_core.merged.spice

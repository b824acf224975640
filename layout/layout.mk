# Core layout: Magic script into build/layout, and its picture

LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/bgr_core.mag

# the kit's generators name their cells by a hash of the parameters, so stale cells are removed first
$(LAYOUT_BUILD)/bgr_core.mag: layout/bgr_core.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/*.mag $(LAYOUT_BUILD)/bgr_core.gds
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/bgr_core.tcl \
	    > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^bgr_core ' $(LAYOUT_BUILD)/magic.log || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }

layout-png: doc/bgr_core_layout.png

doc/bgr_core_layout.png: $(LAYOUT_BUILD)/bgr_core.mag layout/bgr_core_png.py
	klayout -zz -rd gds=$(LAYOUT_BUILD)/bgr_core.gds -rd png=$@ -r layout/bgr_core_png.py

# unit array layout

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/unit_array.gds
LAYOUT_PLACEMENT := build/layout/unit_array_placement.tcl
LAYOUT_PNG := doc/unit_array.png

.PHONY: layout layout-png

# draw the array with the kit's device generators
layout: $(LAYOUT_GDS)

$(LAYOUT_PLACEMENT): scripts/make_unit_array.py
	mkdir -p build/layout
	$(PYTHON) scripts/make_unit_array.py build/layout/unit_array.spice $@

$(LAYOUT_GDS): layout/unit_array.tcl $(LAYOUT_PLACEMENT)
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/unit_array.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@grep -q "^wrote " build/layout/magic.log || (tail -20 build/layout/magic.log; exit 1)
	@echo "wrote $@"

# picture of the drawn array for the design notes
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)

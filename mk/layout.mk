# Drawn cells: Magic builds each GDS from its own script in layout/

LAYOUT_DIR   := build/layout
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Every script runs in a folder of its own, because each writes the .mag
# files of its generated devices beside its GDS. Magic exits 0 even when the
# script stops on a Tcl error, so the folder is cleared first and the log and
# the GDS are tested afterwards.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/lib/draw.tcl mk/layout.mk
	rm -rf $(LAYOUT_DIR)/$* $@
	mkdir -p $(LAYOUT_DIR)/$*
	cd $(LAYOUT_DIR)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	@! grep -n '^Error' $(LAYOUT_DIR)/$*/magic.log >&2 || exit 1
	test -s $(LAYOUT_DIR)/$*/$*.gds
	cp $(LAYOUT_DIR)/$*/$*.gds $@

# The pictures in doc/ are remade by hand, because CI has no use for them.
layout-png: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) layout/render_png.py $(LAYOUT_DIR)/$$cell.gds doc/$$cell.png || exit 1; \
	done

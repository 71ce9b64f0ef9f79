# Drawn array: Magic builds the GDS from the layout script

LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/wta_array.gds
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Magic exits 0 even when the script stops on a Tcl error, so the folder is
# cleared first and the log and the GDS are tested afterwards.
$(LAYOUT_GDS): layout/wta_array.tcl mk/layout.mk
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/wta_array.tcl < /dev/null > magic.log 2>&1
	@! grep -n '^Error' $(LAYOUT_DIR)/magic.log >&2 || exit 1
	test -s $@

# The picture in doc/ is remade by hand, because CI has no use for it.
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/render_png.py $(LAYOUT_GDS) doc/wta_array.png

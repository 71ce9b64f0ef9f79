# Schematic netlists of the leaf cells

SCH_CELLS := wta_row bias_mirror trim_dac cal_switch slicer
SCH_NETLISTS := $(SCH_CELLS:%=build/sch/%.spice)
SCH_XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# cells/ joins the library path here, so the kit's xschemrc stays as installed.
# xschem 3.4.7 calls the switch for a real .subckt line top_is_subckt.
SCH_TCL := set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :cells

.PHONY: sch
sch: $(SCH_NETLISTS)

# xschem exits 0 even when a symbol is missing, so the netlist is checked.
build/sch/%.spice: cells/%.sch cells/%.sym | build/sch $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --tcl '$(SCH_TCL)' --rcfile $(SCH_XSCHEMRC) -o build/sch $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { rm -f $@; exit 1; }

build/sch:
	mkdir -p $@

$(HOME)/.xschem:
	mkdir -p $@

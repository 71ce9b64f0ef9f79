# Stock OpenROAD flow on the sequencer, out of tree under build/flow

FLOW_WORK := build/flow
FLOW_FIGURES := build/flow_figures.txt
FLOW_SOURCES := rtl/dapsel_sequencer.sv flow/config.mk flow/constraint.sdc flow/derate.tcl flow/run.sh dapsel/flow.py

.PHONY: flow
flow: $(FLOW_FIGURES)
	@cat $<

# flow/run.sh empties build/flow first, so the figures are kept beside it.
$(FLOW_FIGURES): $(FLOW_SOURCES)
	$(PYTHON) -m dapsel.flow --work $(FLOW_WORK) > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

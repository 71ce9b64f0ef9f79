# Sequencer RTL: lint and the d_cosim library for the calibrate bench

RTL_SEQUENCER := rtl/dapsel_sequencer.sv
RTL_COSIM     := rtl/dapsel_cosim.sv
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/dapsel_cosim.so
NGSPICE_SHIM  ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/src

.PHONY: cosim lint

lint:
	verilator --lint-only -Wall --top-module dapsel_sequencer $(RTL_SEQUENCER)
	verilator --lint-only -Wall --top-module dapsel_cosim $(RTL_COSIM) $(RTL_SEQUENCER)

cosim: $(COSIM_LIB)

# The stock verilator_shim.cpp tests output bits with an int shift, so every bit above 30 of the 51-bit output
# vector comes out wrong. We build from a copy with 64-bit shifts, placed where vlnggen looks first (./src).
# vlnggen also names its output after the first *.v argument and exits 0 on failure, hence the .v copy and the
# final test for the library.
$(COSIM_LIB): $(RTL_COSIM) $(RTL_SEQUENCER) mk/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/src
	cp -r $(NGSPICE_SHIM)/ngspice $(NGSPICE_SHIM)/verilator_main.cpp $(COSIM_DIR)/src/
	sed 's/(1 << /((uint64_t)1 << /g' $(NGSPICE_SHIM)/verilator_shim.cpp > $(COSIM_DIR)/src/verilator_shim.cpp
	! grep -nE '[^0-9A-Za-z_)]1 *<<' $(COSIM_DIR)/src/verilator_shim.cpp
	cp $(RTL_COSIM) $(COSIM_DIR)/dapsel_cosim.v
	cp $(RTL_SEQUENCER) $(COSIM_DIR)/dapsel_sequencer.sv
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module dapsel_cosim dapsel_sequencer.sv dapsel_cosim.v > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }

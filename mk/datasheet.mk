# Datasheet tables and plots from a sign-off run, the decide sweep and the calibration record

DATASHEET_RUN  ?= build/signoff/dapsel
RUN_NAME       ?= make signoff of this tree
CALIBRATIONS   ?= doc/records/calibrations.txt
DECIDE_DIR     := build/datasheet/decide
DECIDE_LEADS   := 1m,2m,5m,10m,20m
DECIDE_CORNERS := tt,ss_cold,ff_hot

.PHONY: datasheet

datasheet: $(DECIDE_DIR)/name.txt
	$(PYTHON) -m dapsel.datasheet --run $(DATASHEET_RUN) --run-name "$(RUN_NAME)" \
	    --decide $(DECIDE_DIR) --leads $(DECIDE_LEADS) --calibrations "$(CALIBRATIONS)" \
	    --doc doc/datasheet.md --figures doc

# The sweep runs only when its output is missing, because it takes about 20
# minutes on eight cores. signoff sim exits non-zero whenever a lead misses the
# 20 ns row, so its exit code is ignored here and the datasheet script fails
# on any corner, common mode or lead that left no figure.
$(DECIDE_DIR)/name.txt: | build
	@mkdir -p $(dir $(DECIDE_DIR))
	signoff sim signoff/dapsel.toml decide --corner $(DECIDE_CORNERS) --samples 0 --at lead=$(DECIDE_LEADS) \
	    -j $(JOBS) --out $(DECIDE_DIR) > $(DECIDE_DIR).log 2>&1 || true
	test -s $(DECIDE_DIR)/spec/values.csv || { tail -20 $(DECIDE_DIR).log; exit 1; }
	echo "the decide sweep of commit $$(git rev-parse --short HEAD)" > $@

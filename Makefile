# dapsel build, typical-corner results and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := staircase lead decide power twospot

.PHONY: all build results deps test pytest signoff clean

all: results

include $(wildcard mk/*.mk)

build: sch cosim layout

# whole circuit at the typical corner, one run a core
JOBS ?= $(shell nproc)
results: build
	@signoff sim signoff/dapsel.toml $(TYPICAL_BENCHES) --corner tt --samples 0 -j $(JOBS) \
	    --out build/signoff/results > build/results.log 2>&1 || { cat build/results.log; exit 1; }
	@for bench in $(TYPICAL_BENCHES); do \
	    grep -E "^$$bench " build/results.log || { cat build/results.log; exit 1; }; \
	done

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest: build
	$(PYTHON) -m pytest -q tests

# A signoff run ends SIGNOFF PASS, OPEN or PARTIAL with exit 0 and FAIL with exit 1.
signoff: build
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: deps pytest signoff

clean:
	rm -rf build

# Corner crossings outside CI, kept in doc/records/crossings.txt
CROSSING_CORNERS := ff_hot_lowv ss_cold_highv
CROSSING_BENCHES := staircase lead decide twospot

.PHONY: crossings
crossings: build
	@mkdir -p doc/records
	@{ echo "# Written by make crossings (sweeps/crossings.toml), schematic, nominal devices"; \
	   for corner in $(CROSSING_CORNERS); do \
	     for bench in $(CROSSING_BENCHES); do \
	       signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 | grep -E "^$$bench " || echo "$$bench $$corner: no figures"; \
	     done; \
	   done; } > doc/records/crossings.txt
	@cat doc/records/crossings.txt

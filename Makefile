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

# Release of the switched tails outside CI, on the schematic rows, with the
# plot of the first ns after release in the design notes.
.PHONY: release
release: build
	signoff sim sweeps/release.toml release --corner tt,ss_cold,ff_hot --samples 0 --schematic \
	    -j $(JOBS) --out build/release > build/release.log 2>&1 || { cat build/release.log; exit 1; }
	grep -E "^release " build/release.log
	$(PYTHON) -m dapsel.release --plot doc/release.png build/release/spec/release/ss_cold \
	    build/release/spec/release/ff_hot --label "ss_cold, schematic" --label "ff_hot, schematic"

# Corner crossings outside CI, kept in doc/records/crossings.txt. The frame
# benches run with nominal devices; trim and calibrate take two mismatch
# samples, the fewest that signoff sim draws. signoff sim exits non-zero when
# a row misses at a crossing, so the record is written first and any bench
# that printed nothing fails the target.
comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_CORNERS := ss_cold ff_hot_lowv ff_cold_highv ss_passives_low ff_passives_high
CROSSING_BENCHES := staircase lead decide twospot power slicer
CROSSING_SAMPLED := trim calibrate

.PHONY: crossings crossings-record
crossings: build
	@mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
	    --samples 0 -j $(JOBS) --out build/crossings/frames > build/crossings/frames.log 2>&1 || true
	signoff sim sweeps/crossings.toml $(CROSSING_SAMPLED) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
	    --samples 2 -j $(JOBS) --out build/crossings/sampled > build/crossings/sampled.log 2>&1 || true
	$(MAKE) crossings-record

# The record is written from the logs of the last crossings run.
crossings-record:
	@mkdir -p doc/records
	@{ echo "# Written by make crossings (sweeps/crossings.toml) at commit $$(git rev-parse --short HEAD) with the netlists of signoff/dapsel.toml, wta_array, trim_dac and slicer extracted."; \
	   echo "# Frame benches with nominal devices; trim and calibrate on two mismatch samples, then every row over all crossings."; \
	   for corner in $(CROSSING_CORNERS); do \
	     for bench in $(CROSSING_BENCHES) $(CROSSING_SAMPLED); do \
	       grep -hE "^$$bench $$corner[ :]" build/crossings/frames.log build/crossings/sampled.log \
	           || echo "$$bench $$corner: no figures"; \
	     done; \
	   done; \
	   grep -hE "^row " build/crossings/frames.log build/crossings/sampled.log || echo "rows: no figures"; } > doc/records/crossings.txt
	@cat doc/records/crossings.txt
	@! grep -q "no figures" doc/records/crossings.txt

# Time step check outside CI, kept in doc/records/step-check.txt: the first
# decide and twospot frames at ss_cold and ff_hot with the decks' own maximum
# step and with 50 ps. ngspice's own analysis time of each run is listed with
# its figures. Every run must leave its figures: two benches at two corners
# and two steps make eight.
STEP_CORNERS := ss_cold,ff_hot
STEP_RUNS := 8

.PHONY: step-check
step-check: build
	@mkdir -p build/step doc/records
	signoff sim sweeps/step.toml step_decide step_twospot --corner $(STEP_CORNERS) --samples 0 \
	    -j $(JOBS) --out build/step/runs > build/step/step.log 2>&1 || true
	@{ echo "# Written by make step-check (sweeps/step.toml) at commit $$(git rev-parse --short HEAD) with the netlists of signoff/dapsel.toml, wta_array, trim_dac and slicer extracted."; \
	   grep -E "^step_(decide|twospot) " build/step/step.log || echo "step: no figures"; \
	   for log in build/step/runs/spec/step_*/*/run.log; do \
	     echo "$$(basename $$(dirname $$log)) $$(basename $$(dirname $$(dirname $$log))): $$(grep -h 'Total analysis time' $$log || echo 'no analysis time')"; \
	   done; } > doc/records/step-check.txt
	@cat doc/records/step-check.txt
	@! grep -q "no figures\|no analysis time" doc/records/step-check.txt
	@test "$$(grep -cE '^step_(decide|twospot) .*: correct_fraction' build/step/step.log)" -eq $(STEP_RUNS) || \
	    { echo "step-check: not every one of the $(STEP_RUNS) runs printed its figures"; exit 1; }
	@test "$$(ls build/step/runs/spec/step_*/*/run.log | wc -l)" -eq $(STEP_RUNS) || \
	    { echo "step-check: not $(STEP_RUNS) runs"; exit 1; }

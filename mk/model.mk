# Model calibrations at each corner's measured offset sigma and trim step, kept in doc/records/calibrations.txt

TRIM_RUN ?= build/signoff/dapsel/spec/trim
TRIM_RUN_NAME ?= the signoff run whose trim folder was $(TRIM_RUN)
CALIBRATION_COUNT ?= 5000

.PHONY: calibrations
calibrations:
	@mkdir -p build/calibrations doc/records
	$(PYTHON) -m dapsel.calibrations $(TRIM_RUN) --source "$(TRIM_RUN_NAME)" --count $(CALIBRATION_COUNT) \
	    --work build/calibrations --out build/calibrations/calibrations.txt
	cp build/calibrations/calibrations.txt doc/records/calibrations.txt

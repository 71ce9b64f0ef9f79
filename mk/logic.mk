# Sequencer benches in Icarus, and the unit tests of their runners and of the flow's figures

LOGIC_DIR := build/logic

.PHONY: seqbench reset logic-test

seqbench reset:
	$(PYTHON) -m dapsel.logic $@ --work $(LOGIC_DIR)/$@

logic-test:
	$(PYTHON) -m pytest -q tests/test_logic.py tests/test_flow.py

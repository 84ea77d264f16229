# Sequencer logic bench

PYTHON ?= python3

.PHONY: logic

# Run the testbench and the reset test on the RTL and the netlist
logic: build/gs_seq.v
	$(PYTHON) tb/run_logic.py

# Bias-current sweep

PYTHON ?= python3

.PHONY: ibias ibias-redraw

# Run conv and noise at five IBIAS values at tt and ss_cold, two simulators at a time
ibias: deps build
	$(PYTHON) scripts/ibias_sweep.py --jobs 2

# Redraw the table and plot from the finished runs in build/ibias
ibias-redraw: deps
	$(PYTHON) scripts/ibias_sweep.py --redraw

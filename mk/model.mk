# Settling model and recorded results

PYTHON ?= python3

# the run whose results are recorded, made by `make signoff`
RUN ?= build/signoff/gumsettle

.PHONY: model-sweep record plots

# Sweep the step size on the model of every corner of the run
model-sweep:
	$(PYTHON) -m model.sweep $(RUN)/spec/model --out results/model_sweep.csv

# Record the run's figures and draw the datasheet's plots from it
record: model-sweep
	$(PYTHON) scripts/record.py $(RUN) --out results
	$(MAKE) --no-print-directory plots

plots:
	$(PYTHON) scripts/plot_datasheet.py $(RUN) --sweep results/model_sweep.csv --out doc/img

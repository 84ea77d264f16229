# Device sweeps

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
NGSPICE ?= ngspice

SWEEP_DIR := build/sweeps
SWEEP_DEVICES := nfet_01v8_lvt pfet_01v8_lvt nfet_01v8 pfet_01v8
SWEEP_CORNERS := tt ss_cold ss_hot ff_hot
SWEEP_JOBS := 2

# map each corner to process and temperature
sweep_process_tt := tt
sweep_process_ss_cold := ss
sweep_process_ss_hot := ss
sweep_process_ff_hot := ff
sweep_celsius_tt := 27
sweep_celsius_ss_cold := -20
sweep_celsius_ss_hot := 105
sweep_celsius_ff_hot := 105

SWEEP_LOGS := $(foreach device,$(SWEEP_DEVICES),$(foreach corner,$(SWEEP_CORNERS),$(SWEEP_DIR)/$(device)_$(corner).log))

.PHONY: sweeps sweep-runs

# Limit the runs through a sub-make, so a parallel top-level make
# still starts at most two simulators.
sweeps:
	@$(MAKE) --no-print-directory -j$(SWEEP_JOBS) -f $(firstword $(MAKEFILE_LIST)) sweep-runs
	$(PYTHON) sweeps/plot_sweeps.py

sweep-runs: $(SWEEP_LOGS)

# run one deck at one corner
define sweep_run
$(SWEEP_DIR)/$(1)_$(2).log: sweeps/$(1).spice mk/sweeps.mk
	@mkdir -p $(SWEEP_DIR)
	@echo "ngspice $(1) at $(2)"
	@OMP_NUM_THREADS=1 SWEEP_MODELS=$(PDK_ROOT)/sky130A/libs.tech/ngspice/corners/$(sweep_process_$(2)).spice \
	  $(NGSPICE) -b -D ngbehavior=hsa -D ng_nomodcheck -D num_threads=1 \
	  -D corner=$(2) -D celsius=$(sweep_celsius_$(2)) -D outdir=$(SWEEP_DIR) \
	  sweeps/$(1).spice > $$@.tmp 2>&1 || { tail -20 $$@.tmp; exit 1; }
	@mv $$@.tmp $$@
endef
$(foreach device,$(SWEEP_DEVICES),$(foreach corner,$(SWEEP_CORNERS),$(eval $(call sweep_run,$(device),$(corner)))))

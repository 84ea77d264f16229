RESULTS := $(WORK_HOME)/results/sky130hd/gs_seq/base

finish:
	@mkdir -p $(RESULTS)
	@echo "not a database" > $(RESULTS)/6_final.odb

print-%:
	@echo "$*: $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

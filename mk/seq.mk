# Sequencer netlist

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys

SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := VDD VSS CLK PD STBY RST bias_en amp_en rst_int READY

# Keep out cells whose extra supply pins the converter does not wire
SEQ_DONT_USE := -dont_use *lpflow* -dont_use *probe*

SEQ_YOSYS := \
	read_liberty -lib $(SEQ_LIB); \
	read_slang rtl/gs_seq.sv; \
	hierarchy -check -top gs_seq; \
	synth -top gs_seq -flatten; \
	dfflibmap -liberty $(SEQ_LIB) $(SEQ_DONT_USE); \
	opt; \
	abc -liberty $(SEQ_LIB) $(SEQ_DONT_USE); \
	opt_clean -purge; \
	check -assert; \
	tee -o build/gs_seq.stat stat -liberty $(SEQ_LIB); \
	write_verilog -noattr -noexpr -nohex -nodec build/gs_seq.v

.PHONY: seq
seq: build/gs_seq.spice

# Synthesise to kit cells
build/gs_seq.v: rtl/gs_seq.sv mk/seq.mk $(SEQ_LIB)
	@mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/gs_seq.yosys.log -p '$(SEQ_YOSYS)'

# Convert to a SPICE subcircuit
build/gs_seq.spice: build/gs_seq.v scripts/verilog_to_spice.py $(SEQ_CELLS)
	$(PYTHON) scripts/verilog_to_spice.py build/gs_seq.v --cells $(SEQ_CELLS) --ports '$(SEQ_PORTS)' -o $@

# Sequencer flow configuration

# Locate the project
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gs_seq
export DESIGN_NICKNAME = gs_seq
export PLATFORM = sky130hd

# Read the SystemVerilog with slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/gs_seq.sv
export SDC_FILE = $(PROJECT_DIR)/flow/gs_seq.sdc

# Give ABC the period in ps
# The flow otherwise takes it from the SDC's first -period word, which here is a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Size a small die
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.40

# Repair at the slow and fast corners
# The cells are slowest cold at a low supply, so the slow view is ss at -40 C and 1.60 V rather than
# at 100 C. The fast view is ff at -40 C and 1.95 V, the highest supply the kit characterises.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair 0.1 ns past zero
# The flow times its own estimate of the wires, and the figures come from a fresh extraction.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fix the placer and router seed
export OR_SEED = 1

# Sequencer constraints

current_design gs_seq

set period 10.0
set port_share 0.3

# Define the clock
create_clock -name CLK -period $period [get_ports CLK]

# Time the gated clock as a buffer of CLK
# Every flop is clocked from clock_gate/X, so the generated clock carries the gate's delay into their latency.
create_generated_clock -name clk_gated -source [get_ports CLK] -divide_by 1 -combinational [get_pins clock_gate/X]

# Add uncertainty
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the host side
# Each side takes 30% of the period, which leaves RST 40% to reach rst_int through the gates.
set_input_delay -clock CLK -max [expr {$port_share * $period}] [get_ports {RST PD STBY}]
set_input_delay -clock CLK -min 0.5 [get_ports {RST PD STBY}]
set_output_delay -clock CLK -max [expr {$port_share * $period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Bound the asynchronous power-down and standby
# PD and STBY set and clear the flops at any time and PD also stops the clock. sync and stby_sync
# resynchronise their releases, so their spread to the flops, the clock gate and the outputs is held
# to one period and no hold check applies.
set_max_delay $period -ignore_clock_latency -from [get_ports {PD STBY}]
set_false_path -hold -from [get_ports {PD STBY}]

# Derate early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

create_clock -name CLK -period 0.3 [get_ports CLK]
set_clock_uncertainty -hold 1.0 [get_clocks CLK]

create_clock -name CLK -period 10 [get_ports CLK]

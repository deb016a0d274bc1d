create_clock -name clk -period 50 [get_ports clk]

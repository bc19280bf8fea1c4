# one clock, no period
create_clock -name clk [get_ports clk]

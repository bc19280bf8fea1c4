# WE_PRBS_SER: one clock at the bit rate

# period in ns, 1.25 Gb/s unless the caller has set clk_period (welts.sta sweeps it)
if {![info exists clk_period]} {
    set clk_period 0.800
}
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.025 [get_clocks clk]

set_driving_cell -lib_cell WE_BUF_X8 -pin X [get_ports {clk rst_n}]
# rst_n is released a quarter bit before a rising edge, as the benches do
set_input_delay [expr {0.75 * $clk_period}] -clock clk [get_ports rst_n]
set_output_delay 0.0 -clock clk [get_ports {sout frame}]
set_load 0.050 [get_ports {sout frame}]

# A mux's A1 input is taken only on a load edge, every fourth clock, and the load
# enable that selects it is registered, so the state to next-word paths through A1
# have four bit periods (and three for hold).
set word_paths [get_pins {st*_mux/A1 sh*_mux/A1}]
set_multicycle_path 4 -setup -through $word_paths
set_multicycle_path 3 -hold -through $word_paths

current_design olobiquad_seq

# 2 MHz filter clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# ports, a fifth of the period outside the block
set_input_delay 100 -clock clk [get_ports rst_n]
set_output_delay 100 -clock clk [get_ports {hold ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n}]
set_load 0.01 [get_ports {hold ready}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

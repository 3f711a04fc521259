current_design olobiquad_seq

# 2 MHz filter clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# inputs, a fifth of the period outside the block
set_input_delay 100 -clock clk [get_ports {rst_n fsel0 fsel1 fsel2 pd}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n fsel0 fsel1 fsel2 pd}]

# Outputs are held to the falling clk edge, not the next rising one: at code 0 fclk falls
# there and closes the clock generator's reset latch, so hold must have settled by then.
# No register inside is clocked by fclk, so it is timed as an output from clk.
set_output_delay 100 -clock clk -clock_fall [get_ports {fclk hold ready}]
set_load 0.01 [get_ports {fclk hold ready}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

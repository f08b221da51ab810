current_design sar_trim

set clk_period 1000
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# The file is read again once the clock tree is built, and the clock must then stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ports
set inputs [get_ports {rst_n cal_out}]
set outputs [get_ports {trim[*] cal_en cal_clk done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n cal_out}]
set_load 0.01 $outputs
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0 $outputs

# derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

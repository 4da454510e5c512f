current_design sirta_ctrl

set period 125.0
set budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# bit_in leaves the comparator's latch after CMPCK rises on a falling CLK edge
set_input_delay -max $budget -clock clk -clock_fall [get_ports bit_in]
set_input_delay -min 0 -clock clk -clock_fall [get_ports bit_in]
set_input_delay -max $budget -clock clk [get_ports {rst_n set_en set_value[*]}]
set_input_delay -min 0 -clock clk [get_ports {rst_n set_en set_value[*]}]

# p2 and cmpck are retimed on the falling edge, the others on the rising edge
set falling [get_ports {p2 cmpck}]
set rising [get_ports {drv refck p1 rst bit_out bit_valid chop ref_setting[*]}]
set_output_delay -max $budget -clock clk -clock_fall $falling
set_output_delay -min 0 -clock clk -clock_fall $falling
set_output_delay -max $budget -clock clk $rising
set_output_delay -min 0 -clock clk $rising

#======================================================================
# multiplier16x16.sdc    Clock and port budgets of the multiplier16x16 kernel
#======================================================================

create_clock -name clk -period 5.000 [get_ports clk]

set_input_delay  1.000 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.000 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]

#======================================================================
# adder16.sdc    Clock and port budgets of the adder16 kernel
#======================================================================

create_clock -name clk -period 2.000 [get_ports clk]

set_input_delay  0.400 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.400 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]

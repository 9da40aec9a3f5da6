#======================================================================
# multiplier8x8_signed.sdc    Clock and port budgets of the multiplier8x8_signed kernel
#======================================================================

create_clock -name clk -period 3.000 [get_ports clk]

set_input_delay  0.600 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.600 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]

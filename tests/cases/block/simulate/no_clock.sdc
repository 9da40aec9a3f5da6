#======================================================================
# no_clock.sdc    Block constraints that lack their clock
#======================================================================

set_input_delay  1.000 -clock clk [all_inputs]
set_output_delay 1.000 -clock clk [all_outputs]

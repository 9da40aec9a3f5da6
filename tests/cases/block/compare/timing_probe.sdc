#======================================================================
# timing_probe.sdc    Clock and port budgets of the timing probe
#======================================================================

create_clock -name clk -period 5.000 [get_ports clk]

set_input_delay  1.000 -clock clk [get_ports in]
set_output_delay 1.000 -clock clk [get_ports out]

set_input_transition 0.0966 [get_ports in]
set_load 0.006 [get_ports out]

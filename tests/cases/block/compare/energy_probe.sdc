#======================================================================
# energy_probe.sdc    Clock and input slew of the energy probe
#======================================================================

create_clock -name clk -period 5.000 [get_ports clk]

set_input_transition 0.0966 [get_ports in]

#======================================================================
# scaddle_xor2_2.tcl    Layout of the drive-2 exclusive OR
#======================================================================
# The XOR core of row.tcl fills the left seven sites. The output
# inverter has its own NMOS island and shares the core's PMOS island,
# which widens under it.

source [file join [file dirname [file normalize [info script]]] row.tcl]

row::begin scaddle_xor2_2 10
array set band [row::set_bands 0.64 1.00]
row::frame

set inverter_nmos 0.74
set inverter_pmos 1.12

set core [row::xor_core 0 $inverter_nmos]

#----------------------------------------------------------------------
# Columns
#----------------------------------------------------------------------

# Gate left edges
set gate(inv_1) [dict get $core inverter_gate]
set gate(inv_2) 4.195

# Contact centres
set column(supply) 3.465
set column(out)    3.990
set column(right)  4.530

set inverter_nmos_high [row::nmos_high $inverter_nmos]
set inverter_pmos_low  [row::pmos_low $inverter_pmos]

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

row::diffusion n 3.315 4.680 $inverter_nmos
row::diffusion p 3.200 4.680 $inverter_pmos

foreach name [array names gate] {
    row::gate $gate($name)
}

# Inverter gates joined across the channel under the output strip
row::poly $gate(inv_1) 1.550 [expr {$gate(inv_2) + 0.130}] 1.800

#----------------------------------------------------------------------
# Supplies
#----------------------------------------------------------------------

foreach x [list $column(supply) $column(right)] {
    row::supply_contact n $x $band(nmos_low)
}
row::supply_contact n $column(right) $inverter_nmos_high
row::supply_contact p $column(right) $band(pmos_high)
row::supply_contact p $column(right) $inverter_pmos_low

# Narrow caps beside the output leave room for its Via1 landing
row::diffusion_contact p $column(supply) $band(pmos_high)
row::supply_contact p $column(supply) $inverter_pmos_low vertical

#----------------------------------------------------------------------
# Output
#----------------------------------------------------------------------

set output_box [row::output_column $column(out) 3.800 4.070 $inverter_nmos $inverter_pmos]
row::metal 3.735 1.750 4.070 2.700

#----------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------

row::pin X output signal {*}$output_box
row::pin A input  signal {*}[dict get $core a_box]
row::pin B input  signal {*}[dict get $core b_box]
row::supply_pins
row::finish build/gds
quit -noprompt

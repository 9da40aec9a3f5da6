#======================================================================
# scaddle_ha_1.tcl    Layout of the drive-1 half adder
#======================================================================
# The XOR core of row.tcl sits between the two output inverters. The CO
# inverter at left needs an NMOS island of its own, because the core's
# NMOS island ends in the nand column, and it takes nand from the core's
# nand wall along the middle contact row, left of the A bar.

source [file join [file dirname [file normalize [info script]]] row.tcl]

row::begin scaddle_ha_1 12
array set band [row::set_bands 0.64 1.00]
row::frame

set inverter_nmos 0.74
set inverter_pmos 1.12

set core [row::xor_core 1.090 $inverter_nmos]

#----------------------------------------------------------------------
# Columns
#----------------------------------------------------------------------

# Gate left edges
set gate(carry) 0.545
set gate(sum)   [dict get $core inverter_gate]

# Contact centres
set column(carry_out)    0.340
set column(carry_supply) 0.865
set column(sum_supply)   4.555
set column(sum_out)      5.080

set inverter_pmos_low [row::pmos_low $inverter_pmos]

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

row::diffusion n 0.190 1.015 $inverter_nmos
row::diffusion n 4.405 5.230 $inverter_nmos
row::diffusion p 0.190 1.225 $inverter_pmos
row::diffusion p 4.290 5.230 $inverter_pmos

foreach name [array names gate] {
    row::gate $gate($name)
}

#----------------------------------------------------------------------
# Supplies
#----------------------------------------------------------------------

foreach x [list $column(carry_supply) $column(sum_supply)] {
    row::supply_contact n $x $band(nmos_low)
}
row::supply_contact p $column(carry_supply) $band(pmos_high)

# Narrow caps beside the S strip leave room for its Via1 landing
row::diffusion_contact p $column(sum_supply) $band(pmos_high)
row::supply_contact p $column(sum_supply) $inverter_pmos_low vertical

#----------------------------------------------------------------------
# Outputs
#----------------------------------------------------------------------

set co_box [row::output_column $column(carry_out) 0.235 0.445 $inverter_nmos $inverter_pmos]
set s_box  [row::output_column $column(sum_out)   5.000 5.230 $inverter_nmos $inverter_pmos]

#----------------------------------------------------------------------
# nand to the CO inverter
#----------------------------------------------------------------------

row::poly_contact 0.770 $band(poly_mid) vertical
row::wire 0.770 $band(poly_mid) [dict get $core nand] $band(poly_mid)

#----------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------

row::pin S  output signal {*}$s_box
row::pin CO output signal {*}$co_box
row::pin A  input  signal {*}[dict get $core a_box]
row::pin B  input  signal {*}[dict get $core b_box]
row::supply_pins
row::finish build/gds
quit -noprompt

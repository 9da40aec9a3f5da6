#======================================================================
# scaddle_xor2_2.tcl    Layout of the drive-2 exclusive OR
#======================================================================
# The NAND2 and the OAI21 share one NMOS island and the output inverter
# has its own. One PMOS island runs the full cell, wider under the
# inverter. nand and xnor each climb the channel in one column, so the
# A bar runs under both walls in the middle contact row and B crosses
# the xnor wall on the Metal1 track over the PMOS.

source [file join [file dirname [file normalize [info script]]] row.tcl]

row::begin scaddle_xor2_2 10
array set band [row::set_bands 0.64 1.00]
row::frame

set inverter_nmos 0.74
set inverter_pmos 1.12
set top           $kit_edges(cell_height)

#----------------------------------------------------------------------
# Columns
#----------------------------------------------------------------------

# Gate left edges
set gate(nand_a)   0.475
set gate(nand_b)   1.015
set gate(oai_nand) 1.555
set gate(oai_a)    2.095
set gate(oai_b)    2.635
set gate(inv_1)    3.655
set gate(inv_2)    4.195

# Contact centres
set column(left)     0.285
set column(nand)     0.810
set column(vss)      1.350
set column(stack_1)  1.890
set column(xnor)     2.430
set column(stack_2)  2.955
set column(supply)   3.465
set column(out)      3.990
set column(right)    4.530

# Inverter contact rows
set inverter_nmos_high [row::nmos_high $inverter_nmos]
set inverter_pmos_low  [row::pmos_low $inverter_pmos]

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

row::diffusion n 0.135 3.105 0.64
row::diffusion n 3.315 4.680 $inverter_nmos
row::diffusion p 0.135 3.200 1.00
row::diffusion p 3.200 4.680 $inverter_pmos

foreach name [array names gate] {
    row::gate $gate($name)
}

# Inverter gates joined across the channel under the output strip
row::poly $gate(inv_1) 1.550 [expr {$gate(inv_2) + 0.130}] 1.800

#----------------------------------------------------------------------
# Supplies
#----------------------------------------------------------------------

foreach x [list $column(vss) $column(supply) $column(right)] {
    row::diffusion_contact n $x $band(nmos_low) horizontal
    row::wire $x 0 $x $band(nmos_low)
}
row::diffusion_contact n $column(right) $inverter_nmos_high horizontal
row::wire $column(right) 0 $column(right) $inverter_nmos_high

foreach x [list $column(left) $column(vss) $column(right)] {
    row::diffusion_contact p $x $band(pmos_high) horizontal
    row::wire $x $band(pmos_high) $x $top
}
row::diffusion_contact p $column(right) $inverter_pmos_low horizontal
row::wire $column(right) $inverter_pmos_low $column(right) $top

# Narrow caps beside the output leave room for its Via1 landing
row::diffusion_contact p $column(supply) $band(pmos_high)
row::diffusion_contact p $column(supply) $inverter_pmos_low
row::wire $column(supply) $inverter_pmos_low $column(supply) $top

#----------------------------------------------------------------------
# Output
#----------------------------------------------------------------------

foreach {polarity y} [list n $band(nmos_low) n $inverter_nmos_high p $inverter_pmos_low p $band(pmos_high)] {
    row::diffusion_contact $polarity $column(out) $y
}
set output_box [list 3.800 [expr {$band(nmos_low) - 0.130}] 4.070 [expr {$band(pmos_high) + 0.130}]]
row::metal 3.735 1.750 4.070 2.700

#----------------------------------------------------------------------
# OAI pull-down stack node
#----------------------------------------------------------------------

row::diffusion_contact n $column(stack_1) $band(nmos_low) horizontal
row::diffusion_contact n $column(stack_2) $band(nmos_low) horizontal
row::wire $column(stack_1) $band(nmos_low) $column(stack_2) $band(nmos_low)

#----------------------------------------------------------------------
# nand
#----------------------------------------------------------------------

row::diffusion_contact n $column(left) $band(nmos_high) horizontal
row::diffusion_contact p $column(nand) $band(pmos_low)
row::poly_contact 1.550 $band(poly_low)

row::wire $column(left) $band(nmos_high) 1.550 $band(nmos_high)
row::wire 1.550 $band(nmos_high) 1.550 $band(poly_low)
row::wire $column(left) $band(nmos_high) $column(left) $band(poly_high)
row::wire $column(left) $band(poly_high) $column(nand) $band(poly_high)
row::wire $column(nand) $band(poly_high) $column(nand) $band(pmos_low)

#----------------------------------------------------------------------
# xnor
#----------------------------------------------------------------------

set xnor_gate_y [row::poly_low $inverter_nmos]
row::diffusion_contact n $column(xnor) $band(nmos_high) horizontal
row::diffusion_contact p $column(stack_1) $band(pmos_low) horizontal
row::poly_contact 3.540 $xnor_gate_y vertical

row::wire $column(xnor) $band(nmos_high) 3.540 $band(nmos_high)
row::wire 3.540 $band(nmos_high) 3.540 $xnor_gate_y
row::wire $column(xnor) $band(nmos_high) $column(xnor) $band(poly_high)
row::wire $column(xnor) $band(poly_high) $column(stack_1) $band(poly_high)
row::wire $column(stack_1) $band(poly_high) $column(stack_1) $band(pmos_low)

#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------

row::poly_contact 0.680 $band(poly_mid)
row::poly_contact 2.040 $band(poly_mid)
set a_box [list 0.550 [expr {$band(poly_mid) - 0.110}] 2.170 [expr {$band(poly_mid) + 0.110}]]

# Room for a whole Via1 landing on the pin at the track crossing (0.96, 1.68)
row::metal 0.550 1.575 1.240 1.820

row::poly_contact 1.200 $band(poly_high)
row::poly_contact 2.850 $band(poly_high)
row::wire $column(vss) $band(poly_high) $column(vss) $band(pmos_track)
row::wire $column(vss) $band(pmos_track) $column(stack_2) $band(pmos_track)
row::wire $column(stack_2) $band(pmos_track) $column(stack_2) $band(poly_high)
set b_box [list 2.720 1.995 3.035 2.205]

#----------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------

row::pin X output signal {*}$output_box
row::pin A input  signal {*}$a_box
row::pin B input  signal {*}$b_box
row::supply_pins
row::finish build/gds
quit -noprompt

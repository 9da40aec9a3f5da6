#======================================================================
# scaddle_xor3_1.tcl    Layout of the drive-1 three-input XOR
#======================================================================
# The XOR core of row.tcl fills the left seven sites and gives xnor_ab.
# The output core is its mirror image on the right, so both PMOS stacks
# end on one shared VDD column and the output core's first gate is the
# one that the XOR core reaches with its inverter contact. From there
# xnor_ab climbs to the Metal1 track over the PMOS and runs along it to
# the second NAND2 gate, while C is the bar in the middle contact row.

source [file join [file dirname [file normalize [info script]]] row.tcl]

row::begin scaddle_xor3_1 14
array set band [row::set_bands 0.64 1.00]
row::frame

# With the output core's NMOS width as the inverter's, xnor_ab lands on
# the first gate of that core at poly_low
set core [row::xor_core 0 0.64]

#----------------------------------------------------------------------
# Columns of the output core
#----------------------------------------------------------------------

# Gate left edges
set gate(xnor_oai)  [dict get $core inverter_gate]
set gate(c_oai)     4.195
set gate(nand_oai)  4.735
set gate(xnor_nand) 5.275
set gate(c_nand)    5.815

# Contact centres
set column(junction) 3.465
set column(out)      3.990
set column(stack)    4.530
set column(supply)   5.070
set column(series)   5.610
set column(nand)     6.135

# Climbs beside the gates
set column(xnor_wall) 3.540
set column(nand_gate) 4.870

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

row::diffusion n 3.315 6.285 0.64
row::diffusion p 3.200 6.285 1.00

foreach name [array names gate] {
    row::gate $gate($name)
}

#----------------------------------------------------------------------
# Supplies
#----------------------------------------------------------------------

row::supply_contact n $column(supply) $band(nmos_low)
foreach name {junction supply nand} {
    row::supply_contact p $column($name) $band(pmos_high)
}

#----------------------------------------------------------------------
# OAI pull-down stack node
#----------------------------------------------------------------------

foreach name {junction stack} {
    row::diffusion_contact n $column($name) $band(nmos_low) horizontal
}
row::wire $column(junction) $band(nmos_low) $column(stack) $band(nmos_low)

#----------------------------------------------------------------------
# nand_c
#----------------------------------------------------------------------

row::diffusion_contact n $column(nand) $band(nmos_high) horizontal
row::diffusion_contact p $column(series) $band(pmos_low)
row::poly_contact $column(nand_gate) $band(poly_low)
row::wire $column(nand) $band(nmos_high) $column(nand_gate) $band(nmos_high)
row::wire $column(nand_gate) $band(nmos_high) $column(nand_gate) $band(poly_low)
row::wire $column(nand) $band(nmos_high) $column(nand) $band(poly_high)
row::wire $column(nand) $band(poly_high) $column(series) $band(poly_high)
row::wire $column(series) $band(poly_high) $column(series) $band(pmos_low)

#----------------------------------------------------------------------
# X
#----------------------------------------------------------------------

row::diffusion_contact n $column(out) $band(nmos_high) horizontal
row::diffusion_contact p $column(stack) $band(pmos_low) horizontal
row::wire $column(out) $band(nmos_high) $column(out) $band(poly_high)
row::wire $column(out) $band(poly_high) $column(stack) $band(poly_high)
row::wire $column(stack) $band(poly_high) $column(stack) $band(pmos_low)

# The strip widens below the C bar, where a whole Via1 landing fits at
# every track phase
set x_box [list 3.800 0.890 4.560 1.420]

#----------------------------------------------------------------------
# xnor_ab to the second NAND2 gate
#----------------------------------------------------------------------

row::wire $column(xnor_wall) $band(poly_low) $column(xnor_wall) $band(pmos_track)
row::wire $column(xnor_wall) $band(pmos_track) $column(supply) $band(pmos_track)
row::wire $column(supply) $band(pmos_track) $column(supply) $band(poly_high)
row::poly_contact 5.220 $band(poly_high)

#----------------------------------------------------------------------
# C
#----------------------------------------------------------------------

row::poly_contact 4.380 $band(poly_mid)
row::poly_contact 5.740 $band(poly_mid)
set c_box [list 4.250 [row::grid [expr {$band(poly_mid) - 0.110}]] \
               5.870 [row::grid [expr {$band(poly_mid) + 0.110}]]]

#----------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------

row::pin X output signal {*}$x_box
row::pin A input  signal {*}[dict get $core a_box]
row::pin B input  signal {*}[dict get $core b_box]
row::pin C input  signal {*}$c_box
row::supply_pins
row::finish build/gds
quit -noprompt

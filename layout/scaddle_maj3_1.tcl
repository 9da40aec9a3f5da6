#======================================================================
# scaddle_maj3_1.tcl    Layout of the drive-1 majority cell
#======================================================================
# The mirror stage runs A B C B A on one island of each polarity, with
# the or-node at both ends of the parallel pair. cob leaves the stage on
# the upper NMOS and lower PMOS contact rows and climbs the channel left
# of the inverter gate, so the three input bars cross no wall.

source [file join [file dirname [file normalize [info script]]] row.tcl]

row::begin scaddle_maj3_1 8
array set band [row::set_bands 0.64 1.00]
row::frame

set inverter_nmos 0.74
set inverter_pmos 1.12

#----------------------------------------------------------------------
# Columns
#----------------------------------------------------------------------

# Gate left edges
set gate(a_or)     0.490
set gate(b_or)     1.030
set gate(c)        1.570
set gate(b_and)    2.110
set gate(a_and)    2.650
set gate(inverter) 3.180

# Contact centres
set column(or_left)  0.285
set column(supply_1) 0.825
set column(or_right) 1.365
set column(cob)      1.905
set column(supply_2) 2.985
set column(cob_wall) 3.135
set column(out)      3.500

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

row::diffusion n 0.135 $column(supply_2) 0.64
row::diffusion p 0.135 $column(supply_2) 1.00

# The inverter islands run 0.23 um past their gate into the stage,
# because Act.c measures the drain and source extension at full width
row::diffusion n 2.950 3.650 $inverter_nmos
row::diffusion p 2.950 3.650 $inverter_pmos

foreach name [array names gate] {
    row::gate $gate($name)
}

#----------------------------------------------------------------------
# Supplies
#----------------------------------------------------------------------

foreach x [list $column(supply_1) $column(supply_2)] {
    row::supply_contact n $x $band(nmos_low)
    row::supply_contact p $x $band(pmos_high)
}

#----------------------------------------------------------------------
# Or-nodes
#----------------------------------------------------------------------

row::node_pair $column(or_left) $column(or_right) $band(pmos_low)

#----------------------------------------------------------------------
# cob
#----------------------------------------------------------------------

row::node_wall $column(cob) $band(pmos_low) $column(cob_wall)

#----------------------------------------------------------------------
# Output
#----------------------------------------------------------------------

set output_box [row::output_column $column(out) 3.395 3.605 $inverter_nmos $inverter_pmos]

#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------

# Each input is one bar along a contact row of the channel
row::poly_contact [expr {$gate(a_or) + 0.065}] $band(poly_mid)
foreach name {b_or b_and} {
    row::poly_contact [expr {$gate($name) + 0.065}] $band(poly_low)
}
row::poly_contact [expr {$gate(c) + 0.065}] $band(poly_high)

# The pad of the last A contact stands on its gate's left edge, so that
# it keeps Gat.b from the pad of the cob wall
row::poly_contact $gate(a_and) $band(poly_mid)

# B and C are 0.22 um tall for a Via1 anywhere along them, which leaves
# the A bar 0.16 um. A widens into the low row beyond both ends of B.
set a_box [list 0.425 [expr {$band(poly_mid) - 0.080}] 2.875 [expr {$band(poly_mid) + 0.080}]]
set b_box [list 0.965 [expr {$band(poly_low) - 0.110}] 2.305 [expr {$band(poly_low) + 0.110}]]
set c_box [list 0.250 [expr {$band(poly_high) - 0.110}] 2.875 [expr {$band(poly_high) + 0.110}]]
foreach {x1 x2} {0.425 0.785  2.485 2.875} {
    row::metal $x1 [lindex $b_box 1] $x2 [lindex $a_box 3]
}

#----------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------

row::pin X output signal {*}$output_box
row::pin A input  signal {*}$a_box
row::pin B input  signal {*}$b_box
row::pin C input  signal {*}$c_box
row::supply_pins
row::finish build/gds
quit -noprompt

#======================================================================
# scaddle_maji3_1.tcl    Layout of the inverting majority cell
#======================================================================
# Each device of the mirror stage is two fingers on one island of each
# polarity, in the order A B B A A C C A B B between supply columns at
# both ends. Y leaves its two columns along the upper NMOS row and the
# lower PMOS row and climbs the channel in one wall at the left end, so
# the input bars run the channel to its right with no wall to cross.
# The B, A and C finger pairs that share a column are joined in poly.

source [file join [file dirname [file normalize [info script]]] row.tcl]

row::begin scaddle_maji3_1 13
array set band [row::set_bands 0.64 1.00]
row::frame

#----------------------------------------------------------------------
# Columns
#----------------------------------------------------------------------

# Contact centres, one contacted pitch apart
set names {supply_1 and_1 out_1 and_2 supply_2 or_1 out_2 or_2 supply_3 or_3 supply_4}
for {set index 0} {$index < [llength $names]} {incr index} {
    set column([lindex $names $index]) [row::grid [expr {0.555 + 0.540 * $index}]]
}

# Gate left edges, each 0.205 um right of the contact before it
set gates {a_and_1 b_and_1 b_and_2 a_and_2 a_or_1 c_1 c_2 a_or_2 b_or_1 b_or_2}
for {set index 0} {$index < [llength $gates]} {incr index} {
    set gate([lindex $gates $index]) [row::offset $column([lindex $names $index]) 0.205]
}

proc gate_centre {left} {
    row::grid [expr {$left + 0.065}]
}

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

set island_left  [row::grid [expr {$column(supply_1) - 0.150}]]
set island_right [row::grid [expr {$column(supply_4) + 0.150}]]
row::diffusion n $island_left $island_right 0.64
row::diffusion p $island_left $island_right 1.00

foreach name $gates {
    row::gate $gate($name)
}

#----------------------------------------------------------------------
# Supplies
#----------------------------------------------------------------------

foreach name {supply_1 supply_2 supply_3 supply_4} {
    row::supply_contact n $column($name) $band(nmos_low)
    row::supply_contact p $column($name) $band(pmos_high)
}

#----------------------------------------------------------------------
# And-nodes
#----------------------------------------------------------------------

foreach {polarity y} [list n $band(nmos_low) p $band(pmos_track)] {
    foreach name {and_1 and_2} {
        row::diffusion_contact $polarity $column($name) $y horizontal
    }
    row::wire $column(and_1) $y $column(and_2) $y
}

#----------------------------------------------------------------------
# Or-nodes
#----------------------------------------------------------------------

# The NMOS or-node passes under out_2 on the lower row and over
# supply_3 on the upper row
foreach {name y} [list or_1 $band(nmos_low) or_2 $band(nmos_low) or_2 $band(nmos_high) \
                      or_3 $band(nmos_high)] {
    row::diffusion_contact n $column($name) $y horizontal
}
row::wire $column(or_1) $band(nmos_low) $column(or_2) $band(nmos_low)
row::wire $column(or_2) $band(nmos_low) $column(or_2) $band(nmos_high)
row::wire $column(or_2) $band(nmos_high) $column(or_3) $band(nmos_high)

foreach name {or_1 or_2 or_3} {
    row::diffusion_contact p $column($name) $band(pmos_track) horizontal
}
row::wire $column(or_1) $band(pmos_track) $column(or_3) $band(pmos_track)

#----------------------------------------------------------------------
# Output
#----------------------------------------------------------------------

# The wall stands left of supply_1 and 0.235 um from the side, so that a
# landing overhanging it keeps to the pin rule
set wall_left  0.235
set wall_right 0.515
foreach {polarity y} [list n $band(nmos_high) p $band(pmos_low)] {
    foreach name {out_1 out_2} {
        row::diffusion_contact $polarity $column($name) $y horizontal
    }
    row::wire [expr {$wall_left + 0.080}] $y $column(out_2) $y
}
set output_box [list $wall_left [row::grid [expr {$band(nmos_high) - 0.080}]] \
                    $wall_right [row::grid [expr {$band(pmos_low) + 0.080}]]]

#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------

# Finger pairs that share a column are joined by a poly block as tall as
# a contact pad, with their contact on it above the shared column. A
# thinner strip leaves notches under Gat.b between the pad and the gates.
proc poly_pair {first second x y} {
    set half [expr {$::row::rule(Cnt_a) / 2.0 + $::row::rule(Cnt_d)}]
    row::poly $first [row::grid [expr {$y - $half}]] [row::grid [expr {$second + 0.130}]] \
        [row::grid [expr {$y + $half}]]
    row::poly_contact $x $y
}

poly_pair $gate(b_and_1) $gate(b_and_2) $column(out_1) $band(poly_low)
poly_pair $gate(b_or_1)  $gate(b_or_2)  $column(or_3)  $band(poly_low)
poly_pair $gate(a_and_2) $gate(a_or_1)  $column(supply_2) $band(poly_mid)
poly_pair $gate(c_1)     $gate(c_2)     $column(out_2) $band(poly_high)
row::poly_contact [gate_centre $gate(a_and_1)] $band(poly_mid)
row::poly_contact [gate_centre $gate(a_or_2)]  $band(poly_mid)

# B and C are 0.22 um tall for a Via1 anywhere along them, which leaves
# the A bar 0.16 um. A widens into the low row left of B.
set a_box [list [row::grid [expr {[gate_centre $gate(a_and_1)] - 0.130}]] \
               [row::grid [expr {$band(poly_mid) - 0.080}]] \
               [row::grid [expr {[gate_centre $gate(a_or_2)] + 0.130}]] \
               [row::grid [expr {$band(poly_mid) + 0.080}]]]
set b_box [list [row::grid [expr {$column(out_1) - 0.130}]] [row::grid [expr {$band(poly_low) - 0.110}]] \
               [row::grid [expr {$column(or_3) + 0.130}]] [row::grid [expr {$band(poly_low) + 0.110}]]]
set c_box [list [row::grid [expr {$column(out_2) - 0.630}]] [row::grid [expr {$band(poly_high) - 0.110}]] \
               [row::grid [expr {$column(out_2) + 0.630}]] [row::grid [expr {$band(poly_high) + 0.110}]]]
row::metal [lindex $a_box 0] [lindex $b_box 1] [row::grid [expr {[lindex $b_box 0] - 0.180}]] [lindex $a_box 3]

#----------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------

row::pin Y output signal {*}$output_box
row::pin A input  signal {*}$a_box
row::pin B input  signal {*}$b_box
row::pin C input  signal {*}$c_box
row::supply_pins
row::finish build/gds
quit -noprompt

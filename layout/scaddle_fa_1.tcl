#======================================================================
# scaddle_fa_1.tcl    Layout of the drive-1 mirror full adder
#======================================================================
# The carry-bar stage runs A B C B A and the sum-bar stage A B C cob A B
# C, each on one island of each polarity, between the CO inverter at
# left and the S inverter at right. cob and sum_bar climb the channel
# only in the walls beside those inverters, so the three input bars run
# the whole channel. Every other inner PMOS node is contacted on the
# middle row, which leaves the lowest PMOS row free for cob to reach its
# gate in the sum-bar stage from above.

source [file join [file dirname [file normalize [info script]]] row.tcl]

row::begin scaddle_fa_1 19
array set band [row::set_bands 0.64 1.00]
row::frame

set inverter_nmos 0.74
set inverter_pmos 1.12

#----------------------------------------------------------------------
# Columns
#----------------------------------------------------------------------

# Gate left edges
set gate(carry_inverter) 0.545
set gate(a_series)       1.280
set gate(b_series)       1.820
set gate(c_carry)        2.360
set gate(b_or)           2.900
set gate(a_or)           3.440
set gate(a_any)          4.490
set gate(b_any)          5.030
set gate(c_any)          5.570
set gate(cob)            6.210
set gate(a_all)          6.850
set gate(b_all)          7.390
set gate(c_all)          7.930
set gate(sum_inverter)   8.460

# Contact centres
set column(carry_out) 0.340
set column(cob_wall)  0.705
set column(supply_1)  0.865
set column(cob)       2.155
set column(or_left)   2.695
set column(supply_2)  3.235
set column(or_right)  3.775
set column(supply_3)  4.285
set column(any_left)  4.825
set column(supply_4)  5.365
set column(any_right) 5.905
set column(sum_bar)   6.645
set column(supply_5)  8.265
set column(sum_wall)  8.415
set column(sum_out)   8.780

# cob lands on its gate above the top contact row, where the PMOS of
# the cob device is narrowed to clear the cut by Cnt.e
set cob_gate_y     2.420
set cob_gate_pmos  0.660
set narrow_left    6.000
set narrow_right   6.555

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

# The inverter islands run 0.23 um past their gates into the stages,
# because Act.c measures the drain and source extension at full width
row::diffusion n 0.190 0.905 $inverter_nmos
row::diffusion n $column(supply_1) 3.925 0.64
row::diffusion n 4.135 $column(supply_5) 0.64
row::diffusion n 8.230 8.930 $inverter_nmos

row::diffusion p 0.190 0.905 $inverter_pmos
row::diffusion p $column(supply_1) 3.925 1.00
row::diffusion p 4.135 $narrow_left 1.00
row::diffusion p $narrow_left $narrow_right $cob_gate_pmos
row::diffusion p $narrow_right $column(supply_5) 1.00
row::diffusion p 8.230 8.930 $inverter_pmos

foreach name [array names gate] {
    row::gate $gate($name)
}

#----------------------------------------------------------------------
# Supplies
#----------------------------------------------------------------------

foreach name {supply_1 supply_2 supply_3 supply_4 supply_5} {
    row::supply_contact n $column($name) $band(nmos_low)
    row::supply_contact p $column($name) $band(pmos_high)
}

#----------------------------------------------------------------------
# Inner nodes
#----------------------------------------------------------------------

row::node_pair $column(or_left)  $column(or_right)  $band(pmos_track)
row::node_pair $column(any_left) $column(any_right) $band(pmos_track)

#----------------------------------------------------------------------
# cob
#----------------------------------------------------------------------

row::node_wall $column(cob) $band(pmos_low) $column(cob_wall)

set cob_gate_x [expr {$gate(cob) + 0.065}]
row::poly_contact $cob_gate_x $cob_gate_y
row::wire $column(cob) $band(pmos_low) $cob_gate_x $band(pmos_low)

#----------------------------------------------------------------------
# sum_bar
#----------------------------------------------------------------------

row::node_wall $column(sum_bar) $band(pmos_track) $column(sum_wall)

#----------------------------------------------------------------------
# Outputs
#----------------------------------------------------------------------

set co_box [row::output_column $column(carry_out) 0.235 0.445 $inverter_nmos $inverter_pmos]
set s_box  [row::output_column $column(sum_out)   8.675 8.885 $inverter_nmos $inverter_pmos]

#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------

# Each input is one bar along a contact row of the channel
foreach name {a_series a_or a_any a_all} {
    row::poly_contact [expr {$gate($name) + 0.065}] $band(poly_mid)
}
foreach name {b_series b_or b_any b_all} {
    row::poly_contact [expr {$gate($name) + 0.065}] $band(poly_low)
}
foreach name {c_carry c_any} {
    row::poly_contact [expr {$gate($name) + 0.065}] $band(poly_high)
}

# The pad of the last C contact stands on its gate's left edge, so that
# it keeps Gat.b from the pad of the sum_bar wall
row::poly_contact $gate(c_all) $band(poly_high)

# B and C are 0.22 um tall for a Via1 anywhere along them, except where
# C passes below the cob landing. The A bar is 0.16 um and widens into
# both other rows at its left end, before B and C begin.
set a_box [list 1.215 [expr {$band(poly_mid) - 0.080}] 7.045 [expr {$band(poly_mid) + 0.080}]]
set b_box [list 1.755 [expr {$band(poly_low) - 0.110}] 7.585 [expr {$band(poly_low) + 0.110}]]
set c_box [list 2.295 [expr {$band(poly_high) - 0.080}] 8.125 [expr {$band(poly_high) + 0.080}]]
set c_low  [expr {$band(poly_high) - 0.110}]
set c_high [expr {$band(poly_high) + 0.110}]
row::metal 2.295 $c_low 5.965 $c_high
row::metal 6.585 $c_low 8.125 $c_high
row::metal 0.965 [lindex $b_box 1] 1.575 $c_high

#----------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------

row::pin S  output signal {*}$s_box
row::pin CO output signal {*}$co_box
row::pin A  input  signal {*}$a_box
row::pin B  input  signal {*}$b_box
row::pin C  input  signal {*}$c_box
row::supply_pins
row::finish build/gds
quit -noprompt

#======================================================================
# row.test    Template bands and painting of layout/row.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Magic's box and paint commands, recorded instead of drawn
set painted {}
proc box {args} {
    set ::last_box [lmap value $args {string map {um {}} $value}]
}
proc paint {type} {
    lappend ::painted [list $type {*}$::last_box]
}

source [file join $root layout row.tcl]
row::load_rules

proc bands {nmos pmos} {
    array set band [row::set_bands $nmos $pmos]
    return [array get band]
}

#----------------------------------------------------------------------
# Bands from the kit's edges and rules
#----------------------------------------------------------------------

# Tie pSD top 0.18 plus pSD.j 0.30, and PMOS pSD top 3.60 less pSD.i 0.30
test bands-edges {islands keep a gate 0.30 um from the pSD edges} -body {
    array set band [bands 0.64 1.00]
    list $band(nmos_bottom) $band(pmos_top) $band(nmos_top) $band(pmos_bottom)
} -result {0.480 3.300 1.120 2.300}

test bands-rows {contact rows as cut centres} -body {
    array set band [bands 0.64 1.00]
    list $band(nmos_low) $band(nmos_high) $band(pmos_low) $band(pmos_high) \
        $band(poly_low) $band(poly_mid) $band(poly_high) $band(pmos_track)
} -result {0.630 0.970 2.450 3.150 1.340 1.710 2.080 2.800}

test bands-channel-limit {widths adding to 1.70 um leave three poly rows} -body {
    array set band [bands 0.64 1.06]
    list $band(poly_low) $band(poly_mid) $band(poly_high)
} -result {1.340 1.680 2.020}

test bands-channel-past {widths 5 nm past the limit fail} -body {
    bands 0.645 1.06
} -returnCodes error -result {row.tcl: channel too short for three contact rows}

test bands-track-past {a PMOS 5 nm too narrow for its Metal1 track fails} -body {
    bands 0.64 0.975
} -returnCodes error -result {row.tcl: PMOS too narrow for a Metal1 track between its contacts}

# Cnt.a 0.16 plus M1.b 0.18 leaves 0.34 um on either side of the middle row
test fits-limit {a middle row 0.34 um from both neighbours fits} -body {
    row::fits_between 1.00 1.34 1.68
} -result 1

test fits-low-past {a middle row 5 nm too near the low row does not fit} -body {
    row::fits_between 1.005 1.34 1.68
} -result 0

test fits-high-past {a middle row 5 nm too near the high row does not fit} -body {
    row::fits_between 1.00 1.34 1.675
} -result 0

test bands-poly-row {an island of 0.74 um puts its poly row 0.22 um above its top} -body {
    bands 0.64 1.00
    row::poly_low 0.74
} -result 1.440

test bands-nwell-limit {a PMOS of 1.24 um keeps NW.c} -body {
    row::pmos_bottom 1.24
} -result 2.060

test bands-nwell-past {a PMOS of 1.245 um breaks NW.c} -body {
    row::pmos_bottom 1.245
} -returnCodes error -result {row.tcl: PMOS of 1.245 um leaves too little NWell enclosure}

test rules-missing-deck {a kit without the rule deck fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) /nokit
    try {
        row::load_rules
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {row.tcl: kit rule deck not found at /nokit/*}

#----------------------------------------------------------------------
# Painting
#----------------------------------------------------------------------

# The tolerance is 1e-6 of a 5 nm step, so 1.1e-6 of a step either side
# of a grid point is past it and 0.9e-6 is within it.
test paint-off-grid-above {an edge 1.1e-6 of a step above the grid fails} -body {
    row::paint_box metal1 0.0 0.0 0.1000000055 0.2
} -returnCodes error -result {row.tcl: metal1 edge 0.1000000055 is off the 5 nm grid}

test paint-off-grid-below {an edge 1.1e-6 of a step below the grid fails} -body {
    row::paint_box metal1 0.0 0.0 0.0999999945 0.2
} -returnCodes error -result {row.tcl: metal1 edge 0.0999999945 is off the 5 nm grid}

test paint-near-grid {edges 0.9e-6 of a step either side of the grid are painted on it} -body {
    set ::painted {}
    row::paint_box metal1 0.0999999955 0.0 0.1000000045 0.2
    lindex $::painted 0
} -result {metal1 0.100 0.000 0.100 0.200}

test wire-square-ends {a wire reaches half its width past both ends} -body {
    set ::painted {}
    row::wire 1.0 0.5 2.0 0.5
    lindex $::painted 0
} -result {metal1 0.920 0.420 2.080 0.580}

test wire-either-order {the same wire drawn from either end} -body {
    set ::painted {}
    row::wire 2.0 0.5 1.0 0.5
    row::wire 1.0 0.5 2.0 0.5
    expr {[lindex $::painted 0] eq [lindex $::painted 1]}
} -result 1

test contact-caps {a contact's Metal1 reaches 0.05 um past the cut along its caps} -body {
    set ::painted {}
    row::diffusion_contact n 1.0 1.0 horizontal
    lrange $::painted 0 1
} -result {{ndiffc 0.920 0.920 1.080 1.080} {metal1 0.870 0.920 1.130 1.080}}

test offset-grid {a moved x lands on the 5 nm grid} -body {
    list [row::offset 1.020 0.475] [row::offset 0.1 0.2] [row::offset 1.020 -0.0026]
} -result {1.495 0.300 1.015}

test supply-nmos-down {an NMOS supply contact is wired down to the VSS rail} -body {
    set ::painted {}
    row::supply_contact n 1.0 0.63
    lindex $::painted end
} -result {metal1 0.920 -0.080 1.080 0.710}

test supply-pmos-up {a PMOS supply contact is wired up to the VDD rail} -body {
    set ::painted {}
    row::supply_contact p 1.0 3.15
    lindex $::painted end
} -result {metal1 0.920 3.070 1.080 3.860}

test supply-caps {a supply contact keeps horizontal caps unless told} -body {
    set ::painted {}
    row::supply_contact n 1.0 0.63
    row::supply_contact n 2.0 0.63 vertical
    list [lindex $::painted 1] [lindex $::painted 4]
} -result {{metal1 0.870 0.550 1.130 0.710} {metal1 1.920 0.500 2.080 0.760}}

#----------------------------------------------------------------------
# Output inverters
#----------------------------------------------------------------------

proc cuts {types} {
    set found {}
    foreach shape $::painted {
        if {[lindex $shape 0] in $types} {
            lappend found $shape
        }
    }
    return $found
}

test output-rows {drain contacts sit in the contact rows of an inverter of 0.74 and 1.12 um} -body {
    set ::painted {}
    bands 0.64 1.00
    row::output_column 3.570 3.490 3.700 0.74 1.12
    lmap shape [cuts {ndiffc pdiffc}] {list [lindex $shape 0] [lindex $shape 2]}
} -result {{ndiffc 0.550} {ndiffc 0.990} {pdiffc 2.250} {pdiffc 3.070}}

test output-strip {the strip ends where the outer contacts' caps end} -body {
    set ::painted {}
    bands 0.64 1.00
    row::output_column 3.570 3.490 3.700 0.74 1.12
} -result {3.490 0.500 3.700 3.280}

test pair-rows {a node pair is joined on the upper NMOS row and the given PMOS row} -body {
    set ::painted {}
    bands 0.64 1.00
    row::node_pair 2.695 3.775 2.800
    list [cuts {ndiffc pdiffc}] [lrange $::painted end-1 end]
} -result {{{ndiffc 2.615 0.890 2.775 1.050} {pdiffc 2.615 2.720 2.775 2.880} {ndiffc 3.695 0.890 3.855 1.050} {pdiffc 3.695 2.720 3.855 2.880}} {{metal1 2.615 0.890 3.855 1.050} {metal1 2.615 2.720 3.855 2.880}}}

test pair-caps {a node pair's contacts keep horizontal caps beside the gates} -body {
    set ::painted {}
    bands 0.64 1.00
    row::node_pair 2.695 3.775 2.800
    lrange [cuts metal1] 0 1
} -result {{metal1 2.565 0.890 2.825 1.050} {metal1 2.565 2.720 2.825 2.880}}

test output-caps {the drain contacts keep vertical caps inside the strip} -body {
    set ::painted {}
    bands 0.64 1.00
    row::output_column 3.570 3.490 3.700 0.74 1.12
    lsort -unique [lmap shape [cuts metal1] {format %.3f [expr {[lindex $shape 3] - [lindex $shape 1]}]}]
} -result 0.160

test wall-rows {a node wall joins its contacts on the given PMOS row} -body {
    set ::painted {}
    bands 0.64 1.00
    row::node_wall 6.645 2.800 8.505
    list [cuts {ndiffc pdiffc polycont}] [lindex $::painted end-3]
} -result {{{ndiffc 6.565 0.890 6.725 1.050} {pdiffc 6.565 2.720 6.725 2.880} {polycont 8.425 1.630 8.585 1.790}} {metal1 8.425 0.890 8.585 2.880}}

test wall-caps {a node wall keeps horizontal caps on its contacts and a vertical one on its gate} -body {
    set ::painted {}
    bands 0.64 1.00
    row::node_wall 6.645 2.800 8.505
    set metal [cuts metal1]
    list [lindex $metal 0] [lindex $metal 1] [lindex $metal end]
} -result {{metal1 6.515 0.890 6.775 1.050} {metal1 6.515 2.720 6.775 2.880} {metal1 8.425 1.580 8.585 1.840}}

#----------------------------------------------------------------------
# XOR core
#----------------------------------------------------------------------

proc core_at {left} {
    set ::painted {}
    bands 0.64 1.00
    set core [row::xor_core $left 0.74]
    list $core $::painted
}

test core-columns {the core at 0 gives the nand column, inverter gate and pin shapes} -body {
    lindex [core_at 0] 0
} -result {nand 0.285 inverter_gate 3.655 a_box {0.550 1.600 2.170 1.820} b_box {2.720 1.995 3.035 2.205}}

test core-moved {the core at 1.02 um paints every shape 1.02 um to the right} -body {
    lassign [core_at 0] - home
    lassign [core_at 1.020] core moved
    set wrong {}
    foreach a $home b $moved {
        lassign $a type x1 y1 x2 y2
        set expected [list $type [row::offset 1.020 $x1] $y1 [row::offset 1.020 $x2] $y2]
        if {$b ne $expected} {
            lappend wrong $b
        }
    }
    list [llength $home] [llength $moved] $wrong [dict get $core nand] [dict get $core inverter_gate]
} -result {61 61 {} 1.305 4.675}

test core-inverter-contact {xnor reaches the inverter gate just above an inverter NMOS of 0.74 um} -body {
    lassign [core_at 0] - painted
    lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $painted polycont] 3.460
} -result {polycont 3.460 1.360 3.620 1.520}

cleanupTests

#======================================================================
# row.tcl    Row template procedures shared by every cell
#======================================================================
# Sourced by layout/CELL.tcl inside Magic with the kit's magicrc. Row
# edges come from the measured record kit_edges.tcl and design rules
# from the kit's own KLayout rule deck, so no edge is typed here.

package require json

namespace eval row {
    variable here [file dirname [file normalize [info script]]]
    variable rule
    variable band
    variable cell
    variable width
}

source [file join $row::here kit_edges.tcl]

#----------------------------------------------------------------------
# Kit rules
#----------------------------------------------------------------------

proc row::load_rules {} {
    variable rule
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc \
                  rule_decks sg13g2_tech_default.json]
    if {![file exists $deck]} {
        error "row.tcl: kit rule deck not found at $deck"
    }
    set handle [open $deck]
    set rules [dict get [json::json2dict [read $handle]] drc_rules]
    close $handle

    foreach name {Cnt_a Cnt_c Cnt_d Cnt_e Gat_a Gat_c M1_a M1_b M1_c1
                  NW_c pSD_i pSD_j} {
        if {![dict exists $rules $name]} {
            error "row.tcl: rule $name missing from $deck"
        }
        set rule($name) [dict get $rules $name]
    }
}

# Snap to the 5 nm manufacturing grid
proc row::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# A drawn x moved right by left, on the grid
proc row::offset {left x} {
    return [grid [expr {$left + $x}]]
}

# True when a row at middle keeps a cut and a Metal1 space from both
proc row::fits_between {low middle high} {
    variable rule
    set needed [expr {$rule(Cnt_a) + $rule(M1_b) - 1e-6}]
    return [expr {$middle - $low >= $needed && $high - $middle >= $needed}]
}

#----------------------------------------------------------------------
# Template bands
#----------------------------------------------------------------------

# NMOS islands start where the substrate tie's pSD allows a gate and
# PMOS islands end where the PMOS pSD still encloses a gate by pSD.i,
# which leaves the widest channel between them for poly contacts and
# Metal1 crossings. Widths are the main ones of the cell.
proc row::set_bands {nmos_width pmos_width} {
    variable rule
    variable band
    global kit_edges

    set band(nmos_bottom) [grid [expr {[lindex $kit_edges(tie_psd) 1] + $rule(pSD_j)}]]
    set band(pmos_top)    [grid [expr {[lindex $kit_edges(pmos_psd) 1] - $rule(pSD_i)}]]
    set band(nmos_top)    [nmos_top $nmos_width]
    set band(pmos_bottom) [pmos_bottom $pmos_width]

    set cut $rule(Cnt_a)
    set band(nmos_low)  [grid [expr {$band(nmos_bottom) + $rule(Cnt_c) + $cut / 2.0}]]
    set band(nmos_high) [nmos_high $nmos_width]
    set band(pmos_low)  [pmos_low $pmos_width]
    set band(pmos_high) [grid [expr {$band(pmos_top) - $rule(Cnt_c) - $cut / 2.0}]]

    # Poly contact rows in the channel
    set band(poly_low)  [poly_low $nmos_width]
    set band(poly_high) [grid [expr {$band(pmos_bottom) - $rule(Cnt_e) - $cut / 2.0}]]
    set band(poly_mid)  [grid [expr {($band(poly_low) + $band(poly_high)) / 2.0}]]
    if {![fits_between $band(poly_low) $band(poly_mid) $band(poly_high)]} {
        error "row.tcl: channel too short for three contact rows"
    }

    # Metal1 track over the PMOS between its low and high contacts
    set band(pmos_track) [grid [expr {($band(pmos_low) + $band(pmos_high)) / 2.0}]]
    if {![fits_between $band(pmos_low) $band(pmos_track) $band(pmos_high)]} {
        error "row.tcl: PMOS too narrow for a Metal1 track between its contacts"
    }
    return [array get band]
}

# Island edges and contact rows as cut centres, for a device width
proc row::nmos_top {width} {
    variable band
    return [grid [expr {$band(nmos_bottom) + $width}]]
}

proc row::pmos_bottom {width} {
    variable rule
    variable band
    global kit_edges
    set bottom [grid [expr {$band(pmos_top) - $width}]]
    if {$bottom < [lindex $kit_edges(nwell) 0] + $rule(NW_c) - 1e-6} {
        error "row.tcl: PMOS of [format %.3f $width] um leaves too little NWell enclosure"
    }
    return $bottom
}

proc row::nmos_high {width} {
    variable rule
    return [grid [expr {[nmos_top $width] - $rule(Cnt_c) - $rule(Cnt_a) / 2.0}]]
}

# Lowest poly contact row above an NMOS island
proc row::poly_low {width} {
    variable rule
    return [grid [expr {[nmos_top $width] + $rule(Cnt_e) + $rule(Cnt_a) / 2.0}]]
}

proc row::pmos_low {width} {
    variable rule
    return [grid [expr {[pmos_bottom $width] + $rule(Cnt_c) + $rule(Cnt_a) / 2.0}]]
}

#----------------------------------------------------------------------
# Painting
#----------------------------------------------------------------------

proc row::paint_box {type x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "row.tcl: $type edge $value is off the 5 nm grid"
        }
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $type
}

# A contact cut of the given type centred on (x, y)
proc row::cut {type x y} {
    variable rule
    set half [expr {$rule(Cnt_a) / 2.0}]
    paint_box $type [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] \
        [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
}

# Metal1 wire between two points on one axis, with square ends
proc row::wire {x1 y1 x2 y2 {width {}}} {
    variable rule
    if {$width eq {}} {set width $rule(M1_a)}
    set half [expr {$width / 2.0}]
    paint_box metal1 [grid [expr {min($x1, $x2) - $half}]] [grid [expr {min($y1, $y2) - $half}]] \
        [grid [expr {max($x1, $x2) + $half}]] [grid [expr {max($y1, $y2) + $half}]]
}

proc row::metal {x1 y1 x2 y2} {
    paint_box metal1 $x1 $y1 $x2 $y2
}

#----------------------------------------------------------------------
# Devices
#----------------------------------------------------------------------

# Diffusion island of one polarity from x1 to x2 with a device width
proc row::diffusion {polarity x1 x2 width} {
    variable band
    if {$polarity eq "n"} {
        paint_box ndiff $x1 $band(nmos_bottom) $x2 [nmos_top $width]
    } else {
        paint_box pdiff $x1 [pmos_bottom $width] $x2 $band(pmos_top)
    }
}

# Gate column at left edge x, across both islands
proc row::gate {x} {
    variable rule
    variable band
    paint_box poly $x [grid [expr {$band(nmos_bottom) - $rule(Gat_c)}]] \
        [grid [expr {$x + $rule(Gat_a)}]] [grid [expr {$band(pmos_top) + $rule(Gat_c)}]]
}

# Poly strip joining gates, given by its corners
proc row::poly {x1 y1 x2 y2} {
    paint_box poly $x1 $y1 $x2 $y2
}

# Source or drain contact centred on (x, y), with Metal1 end caps along
# the given direction
proc row::diffusion_contact {polarity x y {caps vertical}} {
    set type [expr {$polarity eq "n" ? "ndiffc" : "pdiffc"}]
    cut $type $x $y
    metal_cap $x $y $caps
}

# Poly contact centred on (x, y) with its poly pad and Metal1 cap
proc row::poly_contact {x y {caps horizontal}} {
    variable rule
    set pad [expr {$rule(Cnt_a) / 2.0 + $rule(Cnt_d)}]
    paint_box poly [grid [expr {$x - $pad}]] [grid [expr {$y - $pad}]] \
        [grid [expr {$x + $pad}]] [grid [expr {$y + $pad}]]
    cut polycont $x $y
    metal_cap $x $y $caps
}

proc row::metal_cap {x y caps} {
    variable rule
    set half [expr {$rule(Cnt_a) / 2.0}]
    set long [expr {$half + $rule(M1_c1)}]
    if {$caps eq "vertical"} {
        paint_box metal1 [grid [expr {$x - $half}]] [grid [expr {$y - $long}]] \
            [grid [expr {$x + $half}]] [grid [expr {$y + $long}]]
    } else {
        paint_box metal1 [grid [expr {$x - $long}]] [grid [expr {$y - $half}]] \
            [grid [expr {$x + $long}]] [grid [expr {$y + $half}]]
    }
}

# Source contact of a supply column, with its wire to the rail
proc row::supply_contact {polarity x y {caps horizontal}} {
    global kit_edges
    diffusion_contact $polarity $x $y $caps
    if {$polarity eq "n"} {
        wire $x 0 $x $y
    } else {
        wire $x $y $x $kit_edges(cell_height)
    }
}

#----------------------------------------------------------------------
# Output inverters
#----------------------------------------------------------------------

# Drain contacts of an output inverter at x, one in each contact row that
# its islands reach. Returns the box of the output strip from left to
# right, whose ends are those of the contacts' vertical caps.
proc row::output_column {x left right inverter_nmos inverter_pmos} {
    variable rule
    variable band
    foreach {polarity y} [list n $band(nmos_low) n [nmos_high $inverter_nmos] \
                              p [pmos_low $inverter_pmos] p $band(pmos_high)] {
        diffusion_contact $polarity $x $y
    }
    set reach [expr {$rule(Cnt_a) / 2.0 + $rule(M1_c1)}]
    list $left [grid [expr {$band(nmos_low) - $reach}]] \
        $right [grid [expr {$band(pmos_high) + $reach}]]
}

# Two ends of an inner node, at columns left and right, joined along the
# upper NMOS row and the PMOS row at pmos_y
proc row::node_pair {left right pmos_y} {
    variable band
    foreach x [list $left $right] {
        diffusion_contact n $x $band(nmos_high) horizontal
        diffusion_contact p $x $pmos_y horizontal
    }
    wire $left $band(nmos_high) $right $band(nmos_high)
    wire $left $pmos_y $right $pmos_y
}

# An inner node contacted at x on the upper NMOS row and on the PMOS row
# at pmos_y, carried along both rows to a wall at wall_x that climbs the
# channel to the gate of the output inverter beside it.
proc row::node_wall {x pmos_y wall_x} {
    variable band
    diffusion_contact n $x $band(nmos_high) horizontal
    diffusion_contact p $x $pmos_y horizontal
    wire $x $band(nmos_high) $wall_x $band(nmos_high)
    wire $x $pmos_y $wall_x $pmos_y
    wire $wall_x $band(nmos_high) $wall_x $pmos_y
    poly_contact $wall_x $band(poly_mid) vertical
}

#----------------------------------------------------------------------
# XOR core
#----------------------------------------------------------------------

# The NAND2 and the OAI21 of the XOR cells, on one island of each
# polarity, with the NAND2's output column at left. nand and xnor each
# climb the channel in one column, so the A bar runs under both walls in
# the middle contact row and B crosses the xnor wall on the Metal1 track
# over the PMOS. The PMOS island stops open at its right end, where the
# cell's next VDD column sources the B device of the OAI21. xnor drives
# the gate of an inverter with the given NMOS width, which the cell
# places at the returned left edge.
proc row::xor_core {left inverter_nmos} {
    variable band

    # Gate left edges
    foreach {name x} {nand_a 0.475  nand_b 1.015  oai_nand 1.555  oai_a 2.095  oai_b 2.635} {
        set gate($name) [offset $left $x]
    }

    # Contact centres
    foreach {name x} {left 0.285  nand 0.810  vss 1.350  stack_1 1.890  xnor 2.430  stack_2 2.955} {
        set column($name) [offset $left $x]
    }

    # Devices
    diffusion n [offset $left 0.135] [offset $left 3.105] 0.64
    diffusion p [offset $left 0.135] [offset $left 3.200] 1.00
    foreach name [array names gate] {
        gate $gate($name)
    }

    # Supplies
    supply_contact n $column(vss) $band(nmos_low)
    foreach x [list $column(left) $column(vss)] {
        supply_contact p $x $band(pmos_high)
    }

    # OAI pull-down stack node
    diffusion_contact n $column(stack_1) $band(nmos_low) horizontal
    diffusion_contact n $column(stack_2) $band(nmos_low) horizontal
    wire $column(stack_1) $band(nmos_low) $column(stack_2) $band(nmos_low)

    # nand
    set nand_gate [offset $left 1.550]
    diffusion_contact n $column(left) $band(nmos_high) horizontal
    diffusion_contact p $column(nand) $band(pmos_low)
    poly_contact $nand_gate $band(poly_low)
    wire $column(left) $band(nmos_high) $nand_gate $band(nmos_high)
    wire $nand_gate $band(nmos_high) $nand_gate $band(poly_low)
    wire $column(left) $band(nmos_high) $column(left) $band(poly_high)
    wire $column(left) $band(poly_high) $column(nand) $band(poly_high)
    wire $column(nand) $band(poly_high) $column(nand) $band(pmos_low)

    # xnor
    diffusion_contact n $column(xnor) $band(nmos_high) horizontal
    diffusion_contact p $column(stack_1) $band(pmos_low) horizontal
    wire $column(xnor) $band(nmos_high) $column(xnor) $band(poly_high)
    wire $column(xnor) $band(poly_high) $column(stack_1) $band(poly_high)
    wire $column(stack_1) $band(poly_high) $column(stack_1) $band(pmos_low)

    # xnor to the inverter gate
    set inverter_gate   [offset $left 3.540]
    set inverter_gate_y [poly_low $inverter_nmos]
    poly_contact $inverter_gate $inverter_gate_y vertical
    wire $column(xnor) $band(nmos_high) $inverter_gate $band(nmos_high)
    wire $inverter_gate $band(nmos_high) $inverter_gate $inverter_gate_y

    # A
    poly_contact [offset $left 0.680] $band(poly_mid)
    poly_contact [offset $left 2.040] $band(poly_mid)
    set a_box [list [offset $left 0.550] [grid [expr {$band(poly_mid) - 0.110}]] \
                   [offset $left 2.170] [grid [expr {$band(poly_mid) + 0.110}]]]

    # Room for a whole Via1 landing on the pin at the track crossing
    metal [offset $left 0.550] 1.575 [offset $left 1.240] 1.820

    # B
    poly_contact [offset $left 1.200] $band(poly_high)
    poly_contact [offset $left 2.850] $band(poly_high)
    wire $column(vss) $band(poly_high) $column(vss) $band(pmos_track)
    wire $column(vss) $band(pmos_track) $column(stack_2) $band(pmos_track)
    wire $column(stack_2) $band(pmos_track) $column(stack_2) $band(poly_high)
    set b_box [list [offset $left 2.720] 1.995 [offset $left 3.035] 2.205]

    dict create nand $column(left) inverter_gate [offset $left 3.655] a_box $a_box b_box $b_box
}

#----------------------------------------------------------------------
# Cell frame
#----------------------------------------------------------------------

proc row::begin {name sites} {
    variable cell
    variable width
    variable ports
    global kit_edges

    load_rules
    set ports {}
    set cell $name
    set width [grid [expr {$sites * $kit_edges(site_width)}]]
    load $name
    select top cell
    erase *
    snap internal
}

# Rails, ties and wells of the kit's row. Ties are painted as psubdiff
# and nsubdiff, because ptap and ntap make Magic write nBuLay under the
# whole well and a Substrate marker under the tie.
proc row::frame {} {
    variable width
    global kit_edges

    lassign $kit_edges(substrate_tie) substrate_bottom substrate_top
    lassign $kit_edges(well_tie)      well_bottom well_top
    lassign $kit_edges(nwell)         nwell_bottom nwell_top
    lassign $kit_edges(vss_rail)      vss_bottom vss_top
    lassign $kit_edges(vdd_rail)      vdd_bottom vdd_top

    set tie_left    [expr {0.0 - $kit_edges(substrate_tie_overhang)}]
    set tie_right   [expr {$width + $kit_edges(substrate_tie_overhang)}]
    set nwell_left  [expr {0.0 - $kit_edges(nwell_overhang)}]
    set nwell_right [expr {$width + $kit_edges(nwell_overhang)}]

    paint_box psubdiff $tie_left   $substrate_bottom $tie_right   $substrate_top
    paint_box nsubdiff $tie_left   $well_bottom      $tie_right   $well_top
    paint_box nwell    $nwell_left $nwell_bottom     $nwell_right $nwell_top
    paint_box metal1   0           $vss_bottom       $width       $vss_top
    paint_box metal1   0           $vdd_bottom       $width       $vdd_top

    # Tie contacts on the site grid
    set substrate_centre [expr {($substrate_bottom + $substrate_top) / 2.0}]
    set well_centre      [expr {($well_bottom + $well_top) / 2.0}]
    set x $kit_edges(tie_contact_first)
    while {$x < $width} {
        cut psubdiffcont $x $substrate_centre
        cut nsubdiffcont $x $well_centre
        set x [grid [expr {$x + $kit_edges(tie_contact_pitch)}]]
    }
}

# Metal1 port with its label; direction input, output or inout
proc row::pin {name direction use x1 y1 x2 y2} {
    variable ports
    paint_box metal1 $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.1um 0 0 0 center metal1
    lappend ports $name
    port make [llength $ports]
    port class $direction
    port use $use
}

proc row::supply_pins {} {
    variable width
    global kit_edges
    lassign $kit_edges(vss_rail) vss_bottom vss_top
    lassign $kit_edges(vdd_rail) vdd_bottom vdd_top
    pin VDD inout power  0 $vdd_bottom $width $vdd_top
    pin VSS inout ground 0 $vss_bottom $width $vss_top
}

# Abutment box, pSD over the PMOS and LEF properties, then the GDS. The
# pSD hint holds one rectangle because Magic 8.3 applies only the first.
proc row::finish {gds_folder} {
    variable cell
    variable width
    global kit_edges

    set height $kit_edges(cell_height)
    set overhang $kit_edges(pmos_psd_overhang)
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    property MASKHINTS_PSD [format "%.3f %.3f %.3f %.3f" [expr {0.0 - $overhang}] \
        [lindex $kit_edges(pmos_psd) 0] [expr {$width + $overhang}] [lindex $kit_edges(pmos_psd) 1]]
    property LEFsite CoreSite
    property LEFclass CORE
    property LEFsymmetry "X Y"

    file mkdir $gds_folder
    gds write [file join $gds_folder $cell.gds]
}

#======================================================================
# measure_kit.tcl    Row edges measured from the kit's GDS
#======================================================================

namespace eval measure {
    variable kit_gds   libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    variable grid      0.005
    variable record    [file join [file dirname [file normalize [info script]]] kit_edges.tcl]

    # layer datatype
    variable layers {
        prBoundary {189 4}
        Metal1     {8 0}
        Activ      {1 0}
        Cont       {6 0}
        pSD        {14 0}
        NWell      {31 0}
    }

    # PATH and TEXT elements are passed over
    variable record_names {
        0x00 HEADER   0x01 BGNLIB   0x02 LIBNAME  0x03 UNITS
        0x04 ENDLIB   0x05 BGNSTR   0x06 STRNAME  0x07 ENDSTR
        0x08 BOUNDARY 0x09 PATH     0x0A SREF     0x0B AREF
        0x0C TEXT     0x0D LAYER    0x0E DATATYPE 0x10 XY
        0x11 ENDEL    0x2D BOX      0x2E BOXTYPE
    }
}

#----------------------------------------------------------------------
# GDS records
#----------------------------------------------------------------------

# Excess-64 base-16 real: sign bit, 7-bit exponent, 56-bit fraction
proc measure::real8 {bytes} {
    binary scan $bytes cu1cu7 head fraction
    set mantissa 0
    foreach byte $fraction {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / 2.0**56 * 16.0**(($head & 0x7f) - 64)}]
    expr {$head & 0x80 ? -$value : $value}
}

proc measure::read_gds {path} {
    variable record_names
    if {![file isfile $path]} {
        error "GDS file $path not found"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set names [dict create]
    foreach {code name} $record_names {
        dict set names [expr {$code}] $name
    }

    set size   [string length $data]
    set offset 0
    set cells  [dict create]
    set units  {}
    set cell   {}
    set kind   {}
    while 1 {
        if {$offset + 4 > $size} {
            error "GDS file $path is truncated: no ENDLIB record"
        }
        binary scan $data @${offset}Sucu1 length type
        if {$offset == 0 && ($type != 0 || $length != 6)} {
            error "GDS file $path is not a GDS stream: no HEADER record at byte 0"
        }
        if {$length < 4 || $length % 2} {
            error "GDS file $path is garbled: record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "GDS file $path is truncated: record at byte $offset runs past the end of file"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length

        set record [expr {[dict exists $names $type] ? [dict get $names $type] : {}}]
        switch -- $record {
            UNITS {
                set units [list [real8 [string range $body 0 7]] [real8 [string range $body 8 15]]]
            }
            BGNSTR {
                set cell {}
            }
            STRNAME {
                set cell [string trimright $body \0]
                dict set cells $cell {shapes {} references 0}
            }
            BOUNDARY - BOX - SREF - AREF {
                set kind [dict get $names $type]
                set layer {}
                set purpose 0
                set points {}
            }
            LAYER {
                binary scan $body S layer
            }
            DATATYPE - BOXTYPE {
                binary scan $body S purpose
            }
            XY {
                binary scan $body I* points
            }
            ENDEL {
                if {$kind ne {} && ($cell eq {} || ($kind ni {SREF AREF} && $layer eq {}))} {
                    error "GDS file $path is garbled: element without structure or layer before byte $offset"
                }
                switch -- $kind {
                    BOUNDARY - BOX {
                        set count [llength $points]
                        if {$count % 2 || $count < 8 || [lrange $points 0 1] ne [lrange $points end-1 end]} {
                            error "GDS file $path is garbled: $kind outline of $count coordinates does not close a polygon before byte $offset"
                        }
                        dict update cells $cell entry {
                            dict lappend entry shapes [list $layer $purpose [lrange $points 0 end-2]]
                        }
                    }
                    SREF - AREF {
                        dict update cells $cell entry {
                            dict incr entry references
                        }
                    }
                }
                set kind {}
            }
            ENDSTR {
                set cell {}
            }
            ENDLIB {
                break
            }
        }
    }
    if {[llength $units] != 2} {
        error "GDS file $path is garbled: no UNITS record"
    }
    dict create units $units cells $cells
}

#----------------------------------------------------------------------
# Geometry
#----------------------------------------------------------------------

proc measure::shapes_on {cell name} {
    variable layers
    lassign [dict get $layers $name] layer purpose
    set result {}
    foreach shape [dict get $cell shapes] {
        if {[lindex $shape 0] == $layer && [lindex $shape 1] == $purpose} {
            lappend result [lindex $shape 2]
        }
    }
    return $result
}

proc measure::bbox {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]
}

# x intervals of a polygon at height y (even-odd crossings)
proc measure::cross_section {points y} {
    set crossings {}
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {($ya < $y) != ($yb < $y)} {
            lappend crossings [expr {$xa + ($y - $ya) * ($xb - $xa) / double($yb - $ya)}]
        }
    }
    set crossings [lsort -real $crossings]
    set intervals {}
    foreach {left right} $crossings {
        lappend intervals [list $left $right]
    }
    return $intervals
}

# Interval of the merged union that contains x, or empty
proc measure::reach {intervals x} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval left right
        if {[llength $merged] && $left <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $right)}]
        } else {
            lappend merged $interval
        }
    }
    foreach interval $merged {
        if {[lindex $interval 0] <= $x && $x <= [lindex $interval 1]} {
            return $interval
        }
    }
    return {}
}

# x intervals a polygon covers strictly between heights low and high.
# Each slab between vertex heights is cut at its middle, and a slanted
# edge is followed to whichever slab end lies further out.
proc measure::sweep {points low high} {
    if {$low >= $high} {
        return {}
    }
    set heights [list $low $high]
    foreach {x y} $points {
        if {$low < $y && $y < $high} {
            lappend heights $y
        }
    }
    set heights [lsort -real -unique $heights]
    set count [expr {[llength $points] / 2}]
    set intervals {}
    foreach bottom [lrange $heights 0 end-1] top [lrange $heights 1 end] {
        set middle [expr {($bottom + $top) / 2.0}]
        set crossings {}
        for {set i 0} {$i < $count} {incr i} {
            lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
            set j [expr {($i + 1) % $count}]
            lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
            if {($ya < $middle) != ($yb < $middle)} {
                set slope [expr {($xb - $xa) / double($yb - $ya)}]
                lappend crossings [list [expr {$xa + ($middle - $ya) * $slope}] \
                    [expr {$xa + ($bottom - $ya) * $slope}] [expr {$xa + ($top - $ya) * $slope}]]
            }
        }
        foreach {left right} [lsort -real -index 0 $crossings] {
            lappend intervals [list [expr {min([lindex $left 1], [lindex $left 2])}] \
                [expr {max([lindex $right 1], [lindex $right 2])}]]
        }
    }
    return $intervals
}

proc measure::spans {left right low high} {
    expr {$left <= $low && $right >= $high}
}

# Horizontal bands of a layer's union covering [low,high] in x.
# Each band is {ylow yhigh xleft xright} with the narrowest x reach.
proc measure::full_width_bands {polygons low high} {
    set ys {}
    set extents {}
    foreach points $polygons {
        foreach {x y} $points {
            lappend ys $y
        }
        lassign [bbox $points] - ylow - yhigh
        lappend extents [list $ylow $yhigh $points]
    }
    set ys [lsort -integer -unique $ys]
    set bands {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set middle [expr {($ya + $yb) / 2.0}]
        set intervals {}
        foreach extent $extents {
            lassign $extent ylow yhigh points
            if {$ylow < $middle && $middle < $yhigh} {
                lappend intervals {*}[cross_section $points $middle]
            }
        }
        set reach [reach $intervals $low]
        if {$reach eq {} || ![spans {*}$reach $low $high]} {
            continue
        }
        lassign $reach left right
        set left  [expr {round($left)}]
        set right [expr {round($right)}]
        if {[llength $bands] && [lindex $bands end 1] == $ya} {
            lassign [lindex $bands end] ylow - xleft xright
            lset bands end [list $ylow $yb [expr {max($xleft, $left)}] [expr {min($xright, $right)}]]
        } else {
            lappend bands [list $ya $yb $left $right]
        }
    }
    return $bands
}

proc measure::band_at {bands y} {
    foreach band $bands {
        if {[lindex $band 0] <= $y && $y <= [lindex $band 1]} {
            return $band
        }
    }
    return {}
}

#----------------------------------------------------------------------
# Cell measurement
#----------------------------------------------------------------------

proc measure::put_band {resultName key band x0 x1 y0} {
    upvar 1 $resultName result
    lassign $band ylow yhigh xleft xright
    dict set result $key [list [expr {$ylow - $y0}] [expr {$yhigh - $y0}]]
    dict set result ${key}_overhang_left  [expr {$x0 - $xleft}]
    dict set result ${key}_overhang_right [expr {$xright - $x1}]
}

# Values in database units relative to the boundary's lower left corner.
# Features are the full-width bands of each layer's union, so a rail
# merged with a source strap is cut at the strap. Absent features are
# left out of the result.
proc measure::measure_cell {library name} {
    set cells [dict get $library cells]
    if {![dict exists $cells $name]} {
        error "cell $name not found in the GDS"
    }
    set cell [dict get $cells $name]
    if {[dict get $cell references]} {
        error "cell $name is hierarchical ([dict get $cell references] SREF/AREF elements)"
    }
    set boundaries [shapes_on $cell prBoundary]
    if {![llength $boundaries]} {
        error "cell $name lacks a prBoundary (189/4) shape"
    }
    lassign [bbox [concat {*}$boundaries]] x0 y0 x1 y1
    set result [dict create cell_width [expr {$x1 - $x0}] cell_height [expr {$y1 - $y0}]]

    # Rails, ties, well and tie implant
    set features {
        vss_rail      Metal1 bottom
        vdd_rail      Metal1 top
        substrate_tie Activ  bottom
        well_tie      Activ  top
        nwell         NWell  top
        tie_psd       pSD    bottom
    }
    foreach {key layer side} $features {
        set bands [full_width_bands [shapes_on $cell $layer] $x0 $x1]
        set band  [band_at $bands [expr {$side eq "bottom" ? $y0 : $y1}]]
        if {$band ne {}} {
            put_band result $key $band $x0 $x1 $y0
        }
    }

    # The PMOS pSD is the lowest full-width pSD band that stays clear of
    # the bottom edge and has its centre in the upper half of the cell.
    # In most kit cells it starts below mid-height, so a test on its lower
    # edge alone would miss it.
    foreach band [full_width_bands [shapes_on $cell pSD] $x0 $x1] {
        lassign $band ylow yhigh
        if {$ylow > $y0 && $ylow + $yhigh > $y0 + $y1} {
            put_band result pmos_psd $band $x0 $x1 $y0
            break
        }
    }

    # Square contacts centred on either rail
    set firsts {}
    set steps {}
    set sizes {}
    foreach rail {vss_rail vdd_rail} {
        if {![dict exists $result $rail]} continue
        lassign [dict get $result $rail] low high
        set centres {}
        foreach points [shapes_on $cell Cont] {
            lassign [bbox $points] xa ya xb yb
            set yc [expr {($ya + $yb) / 2.0 - $y0}]
            if {$xb - $xa == $yb - $ya && $low <= $yc && $yc <= $high} {
                lappend centres [expr {($xa + $xb) / 2.0 - $x0}]
                lappend sizes [expr {$xb - $xa}]
            }
        }
        set centres [lsort -real -unique $centres]
        if {[llength $centres]} {
            lappend firsts [lindex $centres 0]
        }
        foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
            lappend steps [expr {$b - $a}]
        }
    }
    if {[llength $sizes]} {
        dict set result tie_contact_size  [tcl::mathfunc::max {*}$sizes]
        dict set result tie_contact_first [tcl::mathfunc::min {*}$firsts]
    }
    if {[llength $steps]} {
        dict set result tie_contact_pitch [tcl::mathfunc::min {*}$steps]
    }

    # Metal1 between the rails nearest each side
    if {[dict exists $result vss_rail] && [dict exists $result vdd_rail]} {
        set low  [expr {$y0 + [lindex [dict get $result vss_rail] 1]}]
        set high [expr {$y0 + [lindex [dict get $result vdd_rail] 0]}]
        set lefts  {}
        set rights {}
        foreach points [shapes_on $cell Metal1] {
            foreach interval [sweep $points $low $high] {
                lassign $interval left right
                lappend lefts  [expr {$left - $x0}]
                lappend rights [expr {$x1 - $right}]
            }
        }
        if {[llength $lefts]} {
            dict set result side_metal1_left  [tcl::mathfunc::min {*}$lefts]
            dict set result side_metal1_right [tcl::mathfunc::min {*}$rights]
        }
    }
    return $result
}

#----------------------------------------------------------------------
# Spread and record
#----------------------------------------------------------------------

proc measure::spread {values} {
    set least    [lindex $values 0]
    set greatest [lindex $values 0]
    foreach value $values {
        if {$value < $least}    { set least $value }
        if {$value > $greatest} { set greatest $value }
    }
    list $least $greatest [llength $values]
}

proc measure::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc measure::um {value unit} {
    variable grid
    format %.3f [expr {round($value * $unit / $grid) * $grid}]
}

# Ranges split into scalar low and high entries
proc measure::scalars {values} {
    set result [dict create]
    dict for {key value} $values {
        if {[llength $value] == 2} {
            dict set result ${key}_low  [lindex $value 0]
            dict set result ${key}_high [lindex $value 1]
        } else {
            dict set result $key $value
        }
    }
    return $result
}

# Least side clearance, with every cell and side tied at it
proc measure::closest {clearances} {
    set least {}
    set at    {}
    foreach {name side value} $clearances {
        if {$least eq {} || $value < $least} {
            set least $value
            set at [list $name $side]
        } elseif {$value == $least} {
            lappend at $name $side
        }
    }
    list $least $at
}

proc measure::survey {library reference} {
    lassign [dict get $library units] - metres
    set unit [expr {$metres * 1e6}]
    set record [dict remove [measure_cell $library $reference] side_metal1_left side_metal1_right]
    foreach feature {vss_rail vdd_rail substrate_tie well_tie nwell tie_psd pmos_psd
                     tie_contact_size tie_contact_pitch tie_contact_first} {
        if {![dict exists $record $feature]} {
            error "reference cell $reference lacks the feature $feature"
        }
    }
    set height [dict get $record cell_height]

    # Row cells
    set rows {}
    dict for {name cell} [dict get $library cells] {
        set boundaries [shapes_on $cell prBoundary]
        if {![llength $boundaries]} continue
        lassign [bbox [concat {*}$boundaries]] - ya - yb
        if {$yb - $ya == $height} {
            lappend rows $name
        }
    }
    set rows [lsort $rows]

    set site 0
    set samples    [dict create]
    set outliers   [dict create]
    set clearances {}
    set expected   [scalars $record]
    foreach name $rows {
        set measured [measure_cell $library $name]
        foreach rail {vss_rail vdd_rail} {
            if {![dict exists $measured $rail]} {
                error "row cell $name lacks the feature $rail, which bounds its side Metal1"
            }
        }
        foreach side {left right} {
            if {[dict exists $measured side_metal1_$side]} {
                lappend clearances $name $side [dict get $measured side_metal1_$side]
            }
        }

        set values [scalars $measured]
        set site [gcd $site [dict get $values cell_width]]
        dict for {key value} $expected {
            if {![dict exists $values $key]} {
                dict lappend outliers $key $name absent
                continue
            }
            set found [dict get $values $key]
            dict lappend samples $key $found
            if {$found != $value && $key ne "cell_width"} {
                dict lappend outliers $key $name [um $found $unit]
            }
        }
    }
    if {![llength $clearances]} {
        error "no row cell draws Metal1 between its rails"
    }
    dict create unit $unit reference $reference record $record site_width $site \
        rows $rows samples $samples outliers $outliers clearances $clearances
}

proc measure::format_record {survey source} {
    set unit   [dict get $survey unit]
    set record [dict get $survey record]
    set rows   [llength [dict get $survey rows]]
    set height [um [dict get $record cell_height] $unit]

    # Reference cell
    dict set record site_width [dict get $survey site_width]
    foreach key [dict keys $record *_overhang_left] {
        set feature [string range $key 0 end-5]
        set right [dict get $record ${feature}_right]
        dict set record $feature [expr {min([dict get $record $key], $right)}]
    }
    set table [list "set kit_edges(reference)" [dict get $survey reference]]
    foreach key [lsort [dict keys $record]] {
        if {$key eq "cell_width" || [string match *_overhang_left $key]
                || [string match *_overhang_right $key]} continue
        set value [lmap number [dict get $record $key] {um $number $unit}]
        lappend table "set kit_edges($key)" [list $value]
    }
    lappend table {} {}

    # Spread over row cells
    set samples [dict get $survey samples]
    foreach key [lsort [dict keys $samples]] {
        lassign [spread [dict get $samples $key]] least greatest count
        set spread [list [um $least $unit] [um $greatest $unit] $count [expr {$rows - $count}]]
        lappend table "set kit_spread($key)" [list $spread]
    }
    lappend table {} {}

    # Cells differing from the reference
    set outliers [dict get $survey outliers]
    foreach key [lsort [dict keys $outliers]] {
        lappend table "set kit_outliers($key)" [list [dict get $outliers $key]]
    }
    lappend table {} {}

    # Metal1 nearest the sides
    set clearances [dict get $survey clearances]
    lassign [closest $clearances] least at
    lappend table "set kit_edges(side_metal1)"    [um $least $unit]
    lappend table "set kit_edges(side_metal1_at)" [list $at]
    foreach side {left right} {
        set values {}
        foreach {name where value} $clearances {
            if {$where eq $side} {
                lappend values $value
            }
        }
        lassign [spread $values] least greatest count
        set spread [list [um $least $unit] [um $greatest $unit] $count [expr {$rows - $count}]]
        lappend table "set kit_spread(side_metal1_$side)" [list $spread]
    }

    # Aligned columns
    set lines {
        "#======================================================================"
        "# kit_edges.tcl    Row edges measured from sg13g2_stdcell"
        "#======================================================================"
    }
    lappend lines "# Generated by layout/measure_kit.tcl from $source; do not edit."
    set headings [list \
        "# Reference cell, overhangs taken on the lesser side" \
        "# Least, greatest, cells measured and cells lacking, over $rows row cells $height high" \
        "# Cells differing from the reference, with their value" \
        "# Metal1 between the rails nearest a cell side, where it lies and its spread per side"]
    set width [tcl::mathfunc::max {*}[lmap {command -} $table {string length $command}]]
    lappend lines {} [lindex $headings 0]
    set section 1
    foreach {command value} $table {
        if {$command eq {}} {
            lappend lines {} [lindex $headings $section]
            incr section
        } else {
            lappend lines [format "%-*s %s" $width $command $value]
        }
    }
    return [join $lines \n]\n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc measure::main {arguments} {
    variable kit_gds
    variable record
    set usage "usage: tclsh layout/measure_kit.tcl ?-gds FILE? ?-cell NAME? ?-out FILE?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options [dict create -cell sg13g2_inv_1 -out $record]
    foreach {option value} $arguments {
        if {$option ni {-gds -cell -out}} {
            error $usage
        }
        dict set options $option $value
    }

    # GDS named relative to the kit root when it lies inside it
    set root {}
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
        set root [file normalize $::env(PDK_ROOT)]
    }
    if {[dict exists $options -gds]} {
        set gds [file normalize [dict get $options -gds]]
    } elseif {$root eq {}} {
        error "PDK_ROOT is not set and no -gds was given"
    } else {
        set gds [file join $root ihp-sg13g2 $kit_gds]
    }
    set source $gds
    if {$root ne {} && [string first $root/ $gds] == 0} {
        set source [string range $gds [string length $root/] end]
    }

    set library [read_gds $gds]
    if {[catch {survey $library [dict get $options -cell]} survey]} {
        error "$gds: $survey"
    }
    set handle [open [dict get $options -out] w]
    fconfigure $handle -translation lf
    puts -nonewline $handle [format_record $survey $source]
    close $handle
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure_kit: $message"
        exit 1
    }
}

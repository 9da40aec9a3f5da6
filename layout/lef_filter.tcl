#======================================================================
# lef_filter.tcl    Library LEF joined from Magic's raw cell LEFs
#======================================================================

namespace eval lef_filter {

    # Routing layers of the kit, in the order they are written
    variable layer_order {
        Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5
        TopVia1 TopMetal1 TopVia2 TopMetal2
    }

    # Coordinates are rounded to 1 nm, and a value further than this
    # from that grid (in um) is taken as a misread number
    variable tolerance 1e-6
}

proc lef_filter::fail {path line message} {
    if {$line eq {}} {
        error "$path: $message" {} LEFFILTER
    }
    error "$path:$line: $message" {} LEFFILTER
}

#----------------------------------------------------------------------
# Numbers
#----------------------------------------------------------------------

proc lef_filter::number {path line text} {
    variable tolerance
    if {![string is double -strict $text]} {
        fail $path $line "\"$text\" is not a number"
    }
    set thousandths [expr {$text * 1000.0}]
    if {abs($thousandths - round($thousandths)) > $tolerance * 1000.0} {
        fail $path $line "$text is finer than the 0.001 um grid"
    }
    expr {round($thousandths) / 1000.0}
}

# Fixed three decimals, without a negative zero
proc lef_filter::um {value} {
    if {abs($value) < 0.0005} {
        set value 0.0
    }
    format %.3f $value
}

proc lef_filter::area {path line text} {
    if {![string is double -strict $text] || $text < 0} {
        fail $path $line "\"$text\" is not an area"
    }
    format %.6f $text
}

#----------------------------------------------------------------------
# Raw LEF
#----------------------------------------------------------------------

proc lef_filter::statement {path line words count} {
    if {[llength $words] != $count || [lindex $words end] ne ";"} {
        fail $path $line "cannot parse \"[join $words]\""
    }
}

# LAYER or RECT inside PORT or OBS, 0 for any other statement
proc lef_filter::add_geometry {path line words layerName shapesName} {
    variable layer_order
    upvar 1 $layerName layer $shapesName shapes
    switch -- [lindex $words 0] {
        LAYER {
            statement $path $line $words 3
            set layer [lindex $words 1]
            if {$layer ni $layer_order} {
                fail $path $line "layer $layer is not a routing layer of the kit"
            }
        }
        RECT {
            if {$layer eq {}} {
                fail $path $line "RECT before any LAYER"
            }
            statement $path $line $words 6
            dict lappend shapes $layer [lmap text [lrange $words 1 4] {number $path $line $text}]
        }
        default {
            return 0
        }
    }
    return 1
}

# The kit states antenna areas on the pin's layer, so a pin with an
# antenna area must lie on one layer
proc lef_filter::antenna_layer {path pin} {
    set layers [lsort -unique [concat {*}[lmap shapes [dict get $pin ports] {dict keys $shapes}]]]
    if {[llength $layers] != 1} {
        fail $path [dict get $pin line] "PIN [dict get $pin name] has an antenna area and\
            [llength $layers] layers ([join $layers {, }]), so no one layer to state it on"
    }
    lindex $layers 0
}

# Macros as dictionaries, in file order
proc lef_filter::read_raw {path} {
    if {![file isfile $path]} {
        fail $path {} "raw LEF not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines end] eq {}} {
        set lines [lrange $lines 0 end-1]
    }

    set macros {}
    set state  top
    set number 0
    foreach text $lines {
        incr number
        set words [regexp -all -inline {\S+} $text]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set keyword [lindex $words 0]
        set unread "cannot parse \"[join $words]\""
        switch -- $state {
            top {
                switch -- $keyword {
                    VERSION - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS {
                        statement $path $number $words 3
                    }
                    MACRO {
                        if {[llength $words] != 2} {
                            fail $path $number $unread
                        }
                        set macro [dict create name [lindex $words 1] line $number pins {} obs {}]
                        set state macro
                    }
                    END {
                        if {$words ne {END LIBRARY}} {
                            fail $path $number $unread
                        }
                        set state done
                    }
                    default {
                        fail $path $number $unread
                    }
                }
            }
            macro {
                set inside "$unread inside MACRO [dict get $macro name]"
                switch -- $keyword {
                    CLASS - SITE - SYMMETRY - FOREIGN - ORIGIN - SIZE {
                        if {[llength $words] < 3 || [lindex $words end] ne ";"} {
                            fail $path $number $inside
                        }
                        set values [lmap word [lrange $words 1 end-1] {
                            if {[string is double -strict $word]} {
                                um [number $path $number $word]
                            } else {
                                set word
                            }
                        }]
                        dict set macro [string tolower $keyword] $values
                    }
                    PIN {
                        if {[llength $words] != 2} {
                            fail $path $number $inside
                        }
                        set pin [dict create name [lindex $words 1] line $number ports {}]
                        set state pin
                    }
                    OBS {
                        if {[llength $words] != 1} {
                            fail $path $number $inside
                        }
                        set layer  {}
                        set shapes [dict get $macro obs]
                        set state obs
                    }
                    END {
                        if {$words ne [list END [dict get $macro name]]} {
                            fail $path $number $inside
                        }
                        foreach key {class foreign origin size symmetry site} {
                            if {![dict exists $macro $key]} {
                                fail $path [dict get $macro line] \
                                    "MACRO [dict get $macro name] has no [string toupper $key] to write"
                            }
                        }
                        lappend macros $macro
                        set state top
                    }
                    default {
                        fail $path $number $inside
                    }
                }
            }
            pin {
                set inside "$unread inside PIN [dict get $pin name]"
                switch -- $keyword {
                    DIRECTION - USE - SHAPE {
                        statement $path $number $words 3
                        dict set pin [string tolower $keyword] [lindex $words 1]
                    }
                    ANTENNAGATEAREA - ANTENNADIFFAREA {
                        statement $path $number $words 3
                        set key [string tolower [string range $keyword 7 end]]
                        if {[dict exists $pin $key]} {
                            fail $path $number "second $keyword in PIN [dict get $pin name]"
                        }
                        dict set pin $key [area $path $number [lindex $words 1]]
                    }
                    PORT {
                        if {[llength $words] != 1} {
                            fail $path $number $inside
                        }
                        set layer  {}
                        set shapes [dict create]
                        set state port
                    }
                    END {
                        if {$words ne [list END [dict get $pin name]]} {
                            fail $path $number $inside
                        }
                        if {[dict exists $pin gatearea] || [dict exists $pin diffarea]} {
                            dict set pin layer [antenna_layer $path $pin]
                        }
                        dict lappend macro pins $pin
                        set state macro
                    }
                    default {
                        fail $path $number $inside
                    }
                }
            }
            port - obs {
                if {$words ne "END"} {
                    if {![add_geometry $path $number $words layer shapes]} {
                        set where [expr {$state eq "port" ? "PORT of PIN [dict get $pin name]" : "OBS"}]
                        fail $path $number "$unread inside $where"
                    }
                } elseif {$state eq "port"} {
                    dict lappend pin ports $shapes
                    set state pin
                } else {
                    dict set macro obs $shapes
                    set state macro
                }
            }
            done {
                fail $path $number "$unread after END LIBRARY"
            }
        }
    }

    switch -- $state {
        top {
            fail $path $number "file ends without END LIBRARY"
        }
        done {}
        default {
            fail $path $number "file ends inside MACRO [dict get $macro name]"
        }
    }
    if {![llength $macros]} {
        fail $path {} "no MACRO"
    }
    return $macros
}

#----------------------------------------------------------------------
# Library LEF
#----------------------------------------------------------------------

# Layers in the kit's order, rectangles sorted and without repeats
proc lef_filter::format_geometry {shapes indent} {
    variable layer_order
    set lines {}
    foreach layer $layer_order {
        if {![dict exists $shapes $layer]} continue
        set rectangles [lsort -unique [dict get $shapes $layer]]
        foreach index {3 2 1 0} {
            set rectangles [lsort -real -index $index $rectangles]
        }
        lappend lines "${indent}LAYER $layer ;"
        foreach rectangle $rectangles {
            lappend lines "${indent}  RECT [join [lmap value $rectangle {um $value}]] ;"
        }
    }
    return $lines
}

proc lef_filter::format_pin {pin} {
    set lines [list "  PIN [dict get $pin name]"]
    foreach key {direction use shape} {
        if {[dict exists $pin $key]} {
            lappend lines "    [string toupper $key] [dict get $pin $key] ;"
        }
    }
    if {[dict exists $pin diffarea]} {
        lappend lines "    ANTENNADIFFAREA [dict get $pin diffarea] LAYER [dict get $pin layer] ;"
    }
    if {[dict exists $pin gatearea]} {
        lappend lines "    ANTENNAMODEL OXIDE1 ;" \
            "      ANTENNAGATEAREA [dict get $pin gatearea] LAYER [dict get $pin layer] ;"
    }
    foreach port [dict get $pin ports] {
        lappend lines "    PORT" {*}[format_geometry $port "      "] "    END"
    }
    lappend lines "  END [dict get $pin name]"
}

proc lef_filter::format_macro {macro} {
    set name [dict get $macro name]
    set lines [list "MACRO $name"]
    foreach key {class foreign origin size symmetry site} {
        lappend lines "  [string toupper $key] [join [dict get $macro $key]] ;"
    }
    foreach pin [dict get $macro pins] {
        lappend lines {*}[format_pin $pin]
    }
    set obs [dict get $macro obs]
    if {[dict size $obs]} {
        lappend lines "  OBS" {*}[format_geometry $obs "    "] "  END"
    }
    lappend lines "END $name"
}

proc lef_filter::format_library {macros name} {
    set lines [list \
        "#======================================================================" \
        "# $name    Cell abstracts of the Scaddle library" \
        "#======================================================================" \
        "# Generated by layout/lef_filter.tcl from the raw LEF of each cell; do not edit." \
        {} \
        "VERSION 5.7 ;" \
        {BUSBITCHARS "[]" ;} \
        {DIVIDERCHAR "/" ;}]
    foreach macro [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} $macros] {
        lappend lines {} {*}[format_macro $macro]
    }
    lappend lines {} "END LIBRARY"
    return [join $lines \n]\n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc lef_filter::main {arguments} {
    set usage "usage: tclsh layout/lef_filter.tcl -out FILE RAW.lef ..."
    if {[lindex $arguments 0] ne "-out" || [llength $arguments] < 3} {
        error $usage
    }
    set paths [lassign $arguments - out]

    # A failed run leaves no library behind to be taken for a fresh one
    file delete $out

    set macros {}
    set seen [dict create]
    foreach path $paths {
        foreach macro [read_raw $path] {
            set name [dict get $macro name]
            if {[dict exists $seen $name]} {
                fail $path [dict get $macro line] "MACRO $name is also in [dict get $seen $name]"
            }
            dict set seen $name $path
            lappend macros $macro
        }
    }

    set partial $out.partial
    set handle [open $partial w]
    fconfigure $handle -translation lf
    puts -nonewline $handle [format_library $macros [file tail $out]]
    close $handle
    file rename -force $partial $out
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {lef_filter::main $argv} message]} {
        puts stderr "lef_filter: $message"
        exit 1
    }
}

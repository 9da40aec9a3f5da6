#======================================================================
# lef_filter.tcl    Library LEF joined from Magic's raw cell LEFs
#======================================================================

namespace eval lef_filter {
    variable here        [file dirname [file normalize [info script]]]
    variable cdl_folder  [file join [file dirname $here] build cdl]

    # Layers kept, in the order written, and layers dropped as the kit's
    # LEF never carries them. Any other layer stops the filter.
    variable pin_layers  {Metal1}
    variable obs_layers  {Metal1 Via1 Metal2}
    variable drop_layers {GatPoly LOCKED LOCKED1 LOCKED2 Cont}

    # .PININFO code and LEF direction
    variable directions {
        I INPUT
        O OUTPUT
        B INOUT
    }

    # Supply pin name and LEF use; other pins are signals
    variable supplies {
        VDD POWER
        VSS GROUND
    }

    variable site        CoreSite
    variable class       CORE
    variable symmetry    {X Y}
    variable tolerance   1e-6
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
# Kit row
#----------------------------------------------------------------------

proc lef_filter::kit_row {} {
    variable here
    set record [file join $here kit_edges.tcl]
    if {![file isfile $record]} {
        error "$record not found"
    }
    source $record
    foreach key {site_width cell_height} {
        if {![info exists kit_edges($key)] || ![string is double -strict $kit_edges($key)]
                || $kit_edges($key) <= 0} {
            error "$record: kit_edges($key) is missing or not a positive number"
        }
    }
    list $kit_edges(site_width) $kit_edges(cell_height)
}

#----------------------------------------------------------------------
# CDL pin directions
#----------------------------------------------------------------------

# Pin name -> LEF direction
proc lef_filter::pin_directions {folder cell} {
    variable directions
    set path [file join $folder $cell.cdl]
    if {![file isfile $path]} {
        error "$path not found; pin directions come from its .PININFO line"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set inside 0
    set found  0
    set result [dict create]
    set number 0
    foreach text $lines {
        incr number
        set words [regexp -all -inline {\S+} $text]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$first eq ".ENDS"} {
            set inside 0
        } elseif {$inside && $first eq "*.PININFO"} {
            set found 1
            foreach entry [lrange $words 1 end] {
                if {![regexp {^([^:]+):(.)$} $entry - pin code]
                        || ![dict exists $directions [string toupper $code]]} {
                    fail $path $number "pin entry \"$entry\" is not NAME:I, NAME:O or NAME:B"
                }
                dict set result $pin [dict get $directions [string toupper $code]]
            }
        }
    }
    if {!$found} {
        fail $path {} "no .PININFO line in subcircuit $cell"
    }
    return $result
}

proc lef_filter::pin_use {name} {
    variable supplies
    if {[dict exists $supplies $name]} {
        return [dict get $supplies $name]
    }
    return SIGNAL
}

#----------------------------------------------------------------------
# Raw LEF
#----------------------------------------------------------------------

proc lef_filter::statement {path line words count} {
    if {[llength $words] != $count || [lindex $words end] ne ";"} {
        fail $path $line "cannot parse \"[join $words]\""
    }
}

proc lef_filter::rectangle {path line words} {
    statement $path $line $words 6
    lmap text [lrange $words 1 4] {number $path $line $text}
}

# LAYER or RECT inside PORT and OBS, 0 for any other statement
proc lef_filter::add_geometry {path line words layerName shapesName} {
    upvar 1 $layerName layer $shapesName shapes
    switch -- [lindex $words 0] {
        LAYER {
            statement $path $line $words 3
            set layer [list [lindex $words 1] $line]
        }
        RECT {
            if {$layer eq {}} {
                fail $path $line "RECT before any LAYER"
            }
            dict lappend shapes [lindex $layer 0] [list [rectangle $path $line $words] [lindex $layer 1]]
        }
        default {
            return 0
        }
    }
    return 1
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
        switch -- $state {
            top {
                switch -- $keyword {
                    VERSION - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS {
                        statement $path $number $words 3
                    }
                    MACRO {
                        if {[llength $words] != 2} {
                            fail $path $number "cannot parse \"[join $words]\""
                        }
                        set macro [dict create name [lindex $words 1] line $number pins {} obs {}]
                        set state macro
                    }
                    END {
                        if {$words ne {END LIBRARY}} {
                            fail $path $number "cannot parse \"[join $words]\""
                        }
                        set state done
                    }
                    default {
                        fail $path $number "cannot parse \"[join $words]\""
                    }
                }
            }
            macro {
                switch -- $keyword {
                    CLASS - SITE {
                        statement $path $number $words 3
                        dict set macro [string tolower $keyword] [list [lindex $words 1] $number]
                    }
                    FOREIGN {
                        if {[llength $words] ni {3 5} || [lindex $words end] ne ";"} {
                            fail $path $number "cannot parse \"[join $words]\""
                        }
                        set point {}
                        if {[llength $words] == 5} {
                            set point [lmap text [lrange $words 2 3] {number $path $number $text}]
                        }
                        dict set macro foreign [list [lindex $words 1] $point $number]
                    }
                    ORIGIN {
                        statement $path $number $words 4
                        set point [lmap text [lrange $words 1 2] {number $path $number $text}]
                        dict set macro origin [list $point $number]
                    }
                    SIZE {
                        statement $path $number $words 5
                        if {[lindex $words 2] ne "BY"} {
                            fail $path $number "cannot parse \"[join $words]\""
                        }
                        set width  [number $path $number [lindex $words 1]]
                        set height [number $path $number [lindex $words 3]]
                        dict set macro size [list $width $height $number]
                    }
                    SYMMETRY {
                        if {[llength $words] < 3 || [lindex $words end] ne ";"} {
                            fail $path $number "cannot parse \"[join $words]\""
                        }
                        dict set macro symmetry [list [lrange $words 1 end-1] $number]
                    }
                    PIN {
                        if {[llength $words] != 2} {
                            fail $path $number "cannot parse \"[join $words]\""
                        }
                        set pin [dict create name [lindex $words 1] line $number ports {}]
                        set state pin
                    }
                    OBS {
                        if {[llength $words] != 1} {
                            fail $path $number "cannot parse \"[join $words]\""
                        }
                        set layer  {}
                        set shapes [dict get $macro obs]
                        set state obs
                    }
                    END {
                        if {$words ne [list END [dict get $macro name]]} {
                            fail $path $number "cannot parse \"[join $words]\" inside MACRO [dict get $macro name]"
                        }
                        lappend macros $macro
                        set state top
                    }
                    default {
                        fail $path $number "cannot parse \"[join $words]\" inside MACRO [dict get $macro name]"
                    }
                }
            }
            pin {
                switch -- $keyword {
                    DIRECTION - USE - SHAPE {
                        statement $path $number $words 3
                        dict set pin [string tolower $keyword] [list [lindex $words 1] $number]
                    }
                    ANTENNAMODEL {
                        statement $path $number $words 3
                        if {[lindex $words 1] ne "OXIDE1"} {
                            fail $path $number "antenna model [lindex $words 1] is not OXIDE1"
                        }
                    }
                    ANTENNAGATEAREA - ANTENNADIFFAREA {
                        if {[llength $words] == 5 && [lindex $words 2] eq "LAYER"} {
                            statement $path $number $words 5
                            if {[lindex $words 3] ne "Metal1"} {
                                fail $path $number "$keyword on [lindex $words 3]; pins are Metal1 only"
                            }
                        } else {
                            statement $path $number $words 3
                        }
                        set key [string tolower [string range $keyword 7 end]]
                        if {[dict exists $pin $key]} {
                            fail $path $number "second $keyword in PIN [dict get $pin name]"
                        }
                        dict set pin $key [area $path $number [lindex $words 1]]
                    }
                    PORT {
                        if {[llength $words] != 1} {
                            fail $path $number "cannot parse \"[join $words]\""
                        }
                        set layer  {}
                        set shapes [dict create]
                        set state port
                    }
                    END {
                        if {$words ne [list END [dict get $pin name]]} {
                            fail $path $number "cannot parse \"[join $words]\" inside PIN [dict get $pin name]"
                        }
                        dict lappend macro pins $pin
                        set state macro
                    }
                    default {
                        fail $path $number "cannot parse \"[join $words]\" inside PIN [dict get $pin name]"
                    }
                }
            }
            port {
                if {$words eq "END"} {
                    dict lappend pin ports $shapes
                    set state pin
                } elseif {![add_geometry $path $number $words layer shapes]} {
                    fail $path $number "cannot parse \"[join $words]\" inside PORT of PIN [dict get $pin name]"
                }
            }
            obs {
                if {$words eq "END"} {
                    dict set macro obs $shapes
                    set state macro
                } elseif {![add_geometry $path $number $words layer shapes]} {
                    fail $path $number "cannot parse \"[join $words]\" inside OBS"
                }
            }
            done {
                fail $path $number "cannot parse \"[join $words]\" after END LIBRARY"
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
# Checks and layer filter
#----------------------------------------------------------------------

# Rectangles of the kept layers, layer by layer in the given order,
# each list sorted. A layer outside kept and dropped stops the filter.
proc lef_filter::keep_layers {path shapes kept where} {
    variable drop_layers
    dict for {layer rectangles} $shapes {
        if {$layer ni $kept && $layer ni $drop_layers} {
            fail $path [lindex $rectangles 0 1] "layer $layer in $where; only [join $kept {, }] may stay"
        }
    }
    set result {}
    foreach layer $kept {
        if {![dict exists $shapes $layer]} continue
        set rectangles [lsort -unique [lmap entry [dict get $shapes $layer] {lindex $entry 0}]]
        foreach index {3 2 1 0} {
            set rectangles [lsort -real -index $index $rectangles]
        }
        lappend result $layer $rectangles
    }
    return $result
}

proc lef_filter::check_macro {path macro site_width cell_height cdl_folder} {
    variable site
    variable class
    variable symmetry
    variable tolerance
    variable pin_layers
    variable obs_layers
    set name [dict get $macro name]
    set line [dict get $macro line]

    foreach key {class foreign origin size symmetry site} {
        if {![dict exists $macro $key]} {
            fail $path $line "MACRO $name has no [string toupper $key]"
        }
    }
    lassign [dict get $macro class] value number
    if {$value ne $class} {
        fail $path $number "MACRO $name has CLASS $value, not $class"
    }
    lassign [dict get $macro site] value number
    if {$value ne $site} {
        fail $path $number "MACRO $name has SITE $value, not $site"
    }
    lassign [dict get $macro symmetry] value number
    if {$value ne $symmetry} {
        fail $path $number "MACRO $name has SYMMETRY [join $value], not [join $symmetry]"
    }
    lassign [dict get $macro foreign] value - number
    if {$value ne $name} {
        fail $path $number "MACRO $name has FOREIGN $value"
    }

    # Row fit
    lassign [dict get $macro size] width height number
    set sites [expr {round($width / $site_width)}]
    if {$sites < 1 || abs($width - $sites * $site_width) > $tolerance} {
        fail $path $number "MACRO $name width [um $width] is not a whole number of [um $site_width] sites"
    }
    if {abs($height - $cell_height) > $tolerance} {
        fail $path $number "MACRO $name height [um $height] is not the row height [um $cell_height]"
    }

    # Pins against the CDL
    set directions [pin_directions $cdl_folder $name]
    set names {}
    set pins {}
    foreach pin [dict get $macro pins] {
        set pin_name [dict get $pin name]
        set pin_line [dict get $pin line]
        if {$pin_name in $names} {
            fail $path $pin_line "second PIN $pin_name in MACRO $name"
        }
        lappend names $pin_name
        if {![dict exists $directions $pin_name]} {
            fail $path $pin_line "PIN $pin_name of MACRO $name is not in the .PININFO of $name.cdl"
        }
        set direction [dict get $directions $pin_name]
        set use [pin_use $pin_name]
        foreach {key value} [list direction $direction use $use] {
            if {[dict exists $pin $key] && [lindex [dict get $pin $key] 0] ne $value} {
                lassign [dict get $pin $key] found number
                fail $path $number "PIN $pin_name has [string toupper $key] $found where the CDL and supply names give $value"
            }
        }

        set ports {}
        foreach shapes [dict get $pin ports] {
            set kept [keep_layers $path $shapes $pin_layers "PIN $pin_name"]
            if {[llength $kept]} {
                lappend ports $kept
            }
        }
        if {![llength $ports]} {
            fail $path $pin_line "PIN $pin_name of MACRO $name has no Metal1 geometry"
        }
        dict set pin direction $direction
        dict set pin use $use
        dict set pin ports $ports
        lappend pins $pin
    }
    set missing [lmap pin_name [dict keys $directions] {
        if {$pin_name in $names} continue
        set pin_name
    }]
    if {[llength $missing]} {
        fail $path $line "MACRO $name lacks the .PININFO pins [join $missing {, }]"
    }

    dict set macro pins $pins
    dict set macro obs [keep_layers $path [dict get $macro obs] $obs_layers OBS]
    return $macro
}

#----------------------------------------------------------------------
# Library LEF
#----------------------------------------------------------------------

proc lef_filter::format_geometry {layers indent} {
    set lines {}
    foreach {layer rectangles} $layers {
        lappend lines "${indent}LAYER $layer ;"
        foreach rectangle $rectangles {
            lappend lines "${indent}  RECT [join [lmap value $rectangle {um $value}]] ;"
        }
    }
    return $lines
}

proc lef_filter::format_macro {macro} {
    set name [dict get $macro name]
    lassign [dict get $macro foreign] - point
    lassign [dict get $macro origin] origin
    lassign [dict get $macro size] width height

    set lines [list "MACRO $name" "  CLASS [lindex [dict get $macro class] 0] ;"]
    if {[llength $point]} {
        lappend lines "  FOREIGN $name [um [lindex $point 0]] [um [lindex $point 1]] ;"
    } else {
        lappend lines "  FOREIGN $name ;"
    }
    lappend lines \
        "  ORIGIN [um [lindex $origin 0]] [um [lindex $origin 1]] ;" \
        "  SIZE [um $width] BY [um $height] ;" \
        "  SYMMETRY [join [lindex [dict get $macro symmetry] 0]] ;" \
        "  SITE [lindex [dict get $macro site] 0] ;"

    foreach pin [dict get $macro pins] {
        set use [dict get $pin use]
        lappend lines "  PIN [dict get $pin name]" \
            "    DIRECTION [dict get $pin direction] ;" \
            "    USE $use ;"
        if {$use in {POWER GROUND}} {
            lappend lines "    SHAPE ABUTMENT ;"
        }
        # Antenna lines in the kit's form, the pins being Metal1 only
        if {[dict exists $pin diffarea]} {
            lappend lines "    ANTENNADIFFAREA [dict get $pin diffarea] LAYER Metal1 ;"
        }
        if {[dict exists $pin gatearea]} {
            lappend lines "    ANTENNAMODEL OXIDE1 ;" \
                "      ANTENNAGATEAREA [dict get $pin gatearea] LAYER Metal1 ;"
        }
        foreach port [dict get $pin ports] {
            lappend lines "    PORT" {*}[format_geometry $port "      "] "    END"
        }
        lappend lines "  END [dict get $pin name]"
    }

    set obs [dict get $macro obs]
    if {[llength $obs]} {
        lappend lines "  OBS" {*}[format_geometry $obs "    "] "  END"
    }
    lappend lines "END $name"
    return $lines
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
    variable cdl_folder
    set usage "usage: tclsh layout/lef_filter.tcl -out FILE ?-cdl FOLDER? RAW.lef ..."
    set out {}
    set folder $cdl_folder
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {$value eq {}} {
            error $usage
        }
        switch -- $option {
            -out    { set out $value }
            -cdl    { set folder $value }
            default { error $usage }
        }
    }
    if {$out eq {} || ![llength $arguments]} {
        error $usage
    }

    # A failed run leaves no library behind to be taken for a fresh one
    file delete $out

    lassign [kit_row] site_width cell_height
    set macros {}
    set seen [dict create]
    foreach path $arguments {
        foreach macro [read_raw $path] {
            set name [dict get $macro name]
            if {[dict exists $seen $name]} {
                fail $path [dict get $macro line] "MACRO $name is also in [dict get $seen $name]"
            }
            dict set seen $name $path
            lappend macros [check_macro $path $macro $site_width $cell_height $folder]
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

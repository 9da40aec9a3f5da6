#======================================================================
# datasheet.tcl    Timing tables of the datasheet from Liberty
#======================================================================

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable begin_marker "<!-- begin char/datasheet.tcl -->"
    variable end_marker   "<!-- end char/datasheet.tcl -->"

    # Grid point of the tables, ns and pF
    variable slew 0.0186
    variable load 0.0234
}

source [file join $datasheet::root char liberty_read.tcl]
source [file join $datasheet::root common options.tcl]

proc datasheet::fail {message} {
    error $message {} DATASHEET
}

#----------------------------------------------------------------------
# Figures of one library
#----------------------------------------------------------------------

proc datasheet::point_index {values wanted what} {
    set index [lsearch -real -exact $values $wanted]
    if {$index < 0} {
        fail "$what has no point at $wanted"
    }
    return $index
}

# Capacitance, arcs and leakage of every cell, in fF, ps and pW
proc datasheet::figures {path} {
    variable slew
    variable load
    set library [liberty_read::parse_file $path]
    set figures {}
    foreach cell [liberty_read::children $library cell] {
        set name [lindex [dict get $cell args] 0]
        set leakage [lmap group [liberty_read::children $cell leakage_power] {
            liberty_read::attribute $group value
        }]
        if {![llength $leakage]} {
            fail "$path: $name has no leakage_power"
        }
        dict set figures $name leakage [list \
            [liberty_read::attribute $cell cell_leakage_power] \
            [tcl::mathfunc::min {*}$leakage] [tcl::mathfunc::max {*}$leakage]]
        dict set figures $name capacitance {}
        dict set figures $name arcs {}
        foreach pin [liberty_read::children $cell pin] {
            set pin_name [lindex [dict get $pin args] 0]
            if {[liberty_read::attribute $pin direction] eq "input"} {
                dict set figures $name capacitance $pin_name [list \
                    [expr {1e3 * [liberty_read::attribute $pin rise_capacitance]}] \
                    [expr {1e3 * [liberty_read::attribute $pin fall_capacitance]}]]
                continue
            }
            foreach timing [liberty_read::children $pin timing] {
                set arc [list [liberty_read::attribute $timing related_pin] $pin_name \
                    [liberty_read::attribute $timing when {}]]
                set values {}
                foreach type {cell_rise cell_fall rise_transition fall_transition} {
                    set groups [liberty_read::children $timing $type]
                    if {[llength $groups] != 1} {
                        fail "$path: $name arc [join $arc { }] has [llength $groups] $type tables"
                    }
                    set table [liberty_read::table [lindex $groups 0] $library]
                    set i [point_index [dict get $table index_1] $slew "$path: $name $type index_1"]
                    set j [point_index [dict get $table index_2] $load "$path: $name $type index_2"]
                    lappend values [expr {1e3 * [lindex [dict get $table values] $i $j]}]
                }
                set arcs [dict get $figures $name arcs]
                lappend arcs [list $arc [liberty_read::attribute $timing timing_sense] $values]
                dict set figures $name arcs $arcs
            }
        }
    }
    return $figures
}

#----------------------------------------------------------------------
# Tables
#----------------------------------------------------------------------

proc datasheet::pair {values} {
    format "%.0f / %.0f" {*}$values
}

# The two corners must describe the same cells, pins and arcs
proc datasheet::tables {typical slow} {
    if {[dict keys $typical] ne [dict keys $slow]} {
        fail "the corners hold different cells: [dict keys $typical] against [dict keys $slow]"
    }
    set lines {}
    lappend lines "Input capacitance of every pin, in fF as rise / fall, is given in the table below."
    lappend lines ""
    lappend lines "| Cell | Pin | typ_1p20V_27C | slow_1p08V_125C |"
    lappend lines "|---|---|---|---|"
    dict for {cell figures} $typical {
        set other [dict get $slow $cell]
        if {[dict keys [dict get $figures capacitance]] ne [dict keys [dict get $other capacitance]]} {
            fail "$cell has different input pins at the two corners"
        }
        dict for {pin values} [dict get $figures capacitance] {
            lappend lines [format "| %s | %s | %.2f / %.2f | %.2f / %.2f |" $cell $pin {*}$values \
                {*}[dict get $other capacitance $pin]]
        }
    }

    lappend lines ""
    lappend lines "Delay and output slew of every arc, in ps as output rise / output fall, are given in the table below. An arc with a condition holds its one side state, and the arc without one holds the slowest side state."
    lappend lines ""
    lappend lines "| Cell | Arc | Condition | Sense | Delay typ | Delay slow | Slew typ | Slew slow |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {cell figures} $typical {
        set arcs [dict get $figures arcs]
        set other [dict get $slow $cell arcs]
        if {[lmap arc $arcs {lindex $arc 0}] ne [lmap arc $other {lindex $arc 0}]} {
            fail "$cell has different arcs at the two corners"
        }
        foreach arc $arcs slow_arc $other {
            lassign $arc key sense values
            lassign $key from to when
            set slow_values [lindex $slow_arc 2]
            lappend lines [format "| %s | %s to %s | %s | %s | %s | %s | %s | %s |" $cell $from $to \
                [expr {$when eq {} ? "none" : "`$when`"}] [string map {_ " "} $sense] \
                [pair [lrange $values 0 1]] [pair [lrange $slow_values 0 1]] \
                [pair [lrange $values 2 3]] [pair [lrange $slow_values 2 3]]]
        }
    }

    lappend lines ""
    lappend lines "Leakage, in pW as the mean over the input states with the least and greatest state, is given in the table below."
    lappend lines ""
    lappend lines "| Cell | typ_1p20V_27C | slow_1p08V_125C |"
    lappend lines "|---|---|---|"
    dict for {cell figures} $typical {
        lappend lines [format "| %s | %.0f (%.0f to %.0f) | %.0f (%.0f to %.0f) |" $cell \
            {*}[dict get $figures leakage] {*}[dict get $slow $cell leakage]]
    }
    join $lines \n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc datasheet::main {arguments} {
    set usage "usage: tclsh char/datasheet.tcl -typical LIB -slow LIB -document FILE -out FILE"
    set options [options::parse $arguments {-typical -slow -document -out} {-typical -slow -document -out} $usage]
    variable begin_marker
    variable end_marker
    set table [tables [figures [dict get $options -typical]] [figures [dict get $options -slow]]]
    files::write_text [dict get $options -out] \
        [files::splice [dict get $options -document] $begin_marker $end_marker $table DATASHEET]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}

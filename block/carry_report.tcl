#======================================================================
# carry_report.tcl    Carry delay per bit of the block's chains
#======================================================================

namespace eval carry_report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable begin_marker "<!-- begin block/carry_report.tcl -->"
    variable end_marker   "<!-- end block/carry_report.tcl -->"

    variable corners {typ slow}
    variable edges   {rise fall}

    # Stretches of the adder's carry nets, each one kind of chain
    variable segments {
        maji3_1 {label "scaddle_maji3_1 alternating chain" netlist scaddle_speed
                 from adder.carry[0] to adder.carry[4] bits 4}
        fa_1    {label "scaddle_fa_1 C to CO"              netlist scaddle_speed
                 from adder.carry[4] to adder.carry[8] bits 4}
        kit     {label "kit mapping of a full adder carry" netlist kit_speed
                 from adder.carry[4] to adder.carry[8] bits 4}
        kit_low {label "kit mapping of the lower four bits" netlist kit_speed
                 from adder.carry[0] to adder.carry[4] bits 4}
    }

    # The chain judged against the two others
    variable candidate maji3_1
    variable rivals    {fa_1 kit}
}

source [file join $carry_report::root common files.tcl]
source [file join $carry_report::root common options.tcl]

proc carry_report::fail {message} {
    error $message {} CARRY
}

#----------------------------------------------------------------------
# Reports of carry.tcl
#----------------------------------------------------------------------

# Returns a dict with netlist, corner, nets and, for each edge, the
# output pins of the path in order as {pin net arrival cell}
proc carry_report::read_report {path} {
    variable edges
    set text [files::read_text $path "carry report" CARRY]
    set report [dict create points [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            netlist - corner {
                if {[llength $words] != 2} {
                    fail "$path:$number: \"$line\" is not a key and one value"
                }
                dict set report [lindex $words 0] [lindex $words 1]
            }
            nets {
                dict set report nets [lrange $words 1 end]
            }
            point {
                lassign $words - edge pin net arrival cell
                if {[llength $words] != 6 || $edge ni $edges} {
                    fail "$path:$number: \"$line\" is not a point of a rise or fall path"
                }
                if {![regexp {^[0-9]+(\.[0-9]+)?$} $arrival]} {
                    fail "$path:$number: arrival \"$arrival\" is not a number"
                }
                set points [expr {[dict exists $report points $edge] ? [dict get $report points $edge] : {}}]
                dict set report points $edge [linsert $points end [list $pin $net $arrival $cell]]
            }
            default {
                fail "$path:$number: unknown line \"$line\""
            }
        }
    }
    foreach key {netlist corner nets} {
        if {![dict exists $report $key]} {
            fail "$path has no $key line"
        }
    }
    foreach edge $edges {
        if {![dict exists $report points $edge]} {
            fail "$path has no point of the $edge path"
        }
    }
    return $report
}

# Arrival at the driver of a net on the path of one edge, in ps
proc carry_report::arrival {report edge net path} {
    set found {}
    foreach point [dict get $report points $edge] {
        if {[lindex $point 1] eq $net} {
            lappend found [lindex $point 2]
        }
    }
    if {[llength $found] != 1} {
        fail "$path: the $edge path has [llength $found] drivers of $net, and one is needed"
    }
    expr {[lindex $found 0] * 1000.0}
}

# Kit or Scaddle cells that drive the path from one net to another
proc carry_report::cells {report edge from to} {
    set inside 0
    set result {}
    foreach point [dict get $report points $edge] {
        lassign $point pin net arrival cell
        if {$inside && $cell ni $result} {
            lappend result $cell
        }
        if {$net eq $from} {
            set inside 1
        } elseif {$net eq $to} {
            break
        }
    }
    return $result
}

#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------

# Delay per bit of every segment at each corner and launching edge
proc carry_report::collect {folder} {
    variable segments
    variable corners
    variable edges
    set figures [dict create]
    dict for {key segment} $segments {
        dict with segment {
            foreach corner $corners {
                set path [file join $folder ${netlist}_$corner.rpt]
                set report [read_report $path]
                if {[dict get $report netlist] ne $netlist || [dict get $report corner] ne $corner} {
                    fail "$path holds [dict get $report netlist] at [dict get $report corner], not $netlist at $corner"
                }
                foreach edge $edges {
                    set start [arrival $report $edge $from $path]
                    set end   [arrival $report $edge $to $path]
                    if {$end <= $start} {
                        fail "$path: the $edge path reaches $to at $end ps, not after $from at $start ps"
                    }
                    dict set figures $key $corner $edge [expr {($end - $start) / $bits}]
                }
                dict set figures $key cells [cells $report rise $from $to]
            }
        }
    }
    return $figures
}

# The slower launching edge of a segment at a corner
proc carry_report::worst {figures key corner} {
    variable edges
    set worst {}
    foreach edge $edges {
        set value [dict get $figures $key $corner $edge]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Rivals at least as fast as the candidate at a corner, each as
# {key worst}, or nothing when the candidate is the fastest
proc carry_report::beaten {figures corner} {
    variable candidate
    variable rivals
    set own [worst $figures $candidate $corner]
    set result {}
    foreach rival $rivals {
        set value [worst $figures $rival $corner]
        if {$value <= $own} {
            lappend result [list $rival $value]
        }
    }
    return $result
}

#----------------------------------------------------------------------
# Table
#----------------------------------------------------------------------

proc carry_report::table {figures} {
    variable segments
    variable corners
    variable candidate
    set lines {}
    lappend lines "The table below gives the carry delay per bit of each chain of the block's adder under the speed script, from OpenSTA's worst path through every carry net of the chain. The path is launched with a rising and with a falling carry into bit 0, and each figure is the mean over the four bits of its stretch. The cells are those that drive the carry path of the stretch."
    lappend lines ""
    lappend lines "| Chain | Netlist | Cells on the carry path | Typical, rise (ps) | Typical, fall (ps) | Slow, rise (ps) | Slow, fall (ps) |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {key segment} $segments {
        set row [list [dict get $segment label] [dict get $segment netlist] [join [dict get $figures $key cells] {, }]]
        foreach corner $corners {
            foreach edge {rise fall} {
                lappend row [format %.1f [dict get $figures $key $corner $edge]]
            }
        }
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""

    set label [dict get $segments $candidate label]
    set verdicts {}
    foreach corner $corners {
        set beaten [beaten $figures $corner]
        if {[llength $beaten]} {
            set names [lmap item $beaten {
                format "%s at %.1f ps" [dict get $segments [lindex $item 0] label] [lindex $item 1]
            }]
            lappend verdicts "At the $corner corner the $label is not the fastest, with [format %.1f [worst $figures $candidate $corner]] ps per bit on its slower edge against [join $names { and }]."
        }
    }
    if {[llength $verdicts]} {
        lappend lines [join $verdicts " "]
    } else {
        lappend lines "The $label is the fastest of the three chains at both corners on the slower edge of each."
    }
    join $lines \n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc carry_report::main {arguments} {
    variable begin_marker
    variable end_marker
    set usage "usage: tclsh block/carry_report.tcl -reports DIR -out FILE ?-document FILE?"
    set options [options::parse $arguments {-reports -out -document} {-reports -out} $usage]
    set table [table [collect [dict get $options -reports]]]
    set document [expr {[dict exists $options -document] ? [dict get $options -document] : ""}]
    files::write_table [dict get $options -out] $document $begin_marker $end_marker $table CARRY
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {carry_report::main $argv} message options]} {
        puts stderr "carry_report: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            exit 2
        }
        exit 1
    }
}

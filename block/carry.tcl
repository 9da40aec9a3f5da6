#======================================================================
# carry.tcl    Arrival at each carry net of the adder chain
#======================================================================

namespace eval carry {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

namespace eval timing {variable library 1}
source [file join $carry::root block timing.tcl]

proc carry::fail {message} {
    error $message {} CARRY
}

#----------------------------------------------------------------------
# Chain path
#----------------------------------------------------------------------

proc carry::nets {names} {
    if {[llength $names] < 2} {
        fail "the chain needs two carry nets at least, and [llength $names] are given"
    }
    set result {}
    foreach name $names {
        set net [get_nets -quiet $name]
        if {[llength $net] != 1} {
            fail "no net $name in the design"
        }
        lappend result $net
    }
    return $result
}

# The worst path that enters the chain with the given edge and passes
# every carry net in order. Each output pin on it is one line.
proc carry::chain_points {nets edge} {
    set through [list -${edge}_through [lindex $nets 0]]
    foreach net [lrange $nets 1 end] {
        lappend through -through $net
    }
    set path_ends [find_timing_paths {*}$through -path_delay max -group_path_count 1 -endpoint_path_count 1]
    if {[llength $path_ends] != 1} {
        fail "no path passes every carry net with a $edge edge at [get_full_name [lindex $nets 0]]"
    }

    set lines {}
    foreach point [get_property [lindex $path_ends 0] points] {
        set pin [get_property $point pin]
        if {[get_property $pin direction] ne "output"} {
            continue
        }
        set net [get_nets -quiet -of_objects $pin]
        set net_name [expr {[llength $net] ? [get_full_name $net] : "-"}]
        set cell [get_property [get_cells -of_objects $pin] ref_name]
        set arrival [get_property $point arrival]
        if {![string is double -strict $arrival]} {
            fail "arrival \"$arrival\" at [get_full_name $pin] is not a number"
        }
        lappend lines [format "point %-4s %-40s %-40s %.4f %s" $edge [get_full_name $pin] $net_name $arrival $cell]
    }
    return $lines
}

#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

proc carry::main {} {
    set settings [timing::settings CARRY {NETLIST TOP LIBERTY SDC CORNER NETS REPORT}]
    set corner [dict get $settings CORNER]
    timing::read_libraries [dict get $settings LIBERTY] $corner
    set netlist [dict get $settings NETLIST]
    timing::read_design $netlist [dict get $settings TOP] [dict get $settings SDC]
    set nets [nets [dict get $settings NETS]]

    set lines [list \
        [format "%-8s %s" netlist [file rootname [file tail $netlist]]] \
        [format "%-8s %s" corner $corner] \
        [format "%-8s %s" nets [join [lmap net $nets {get_full_name $net}]]]]
    foreach edge {rise fall} {
        lappend lines {*}[chain_points $nets $edge]
    }
    files::write_text [dict get $settings REPORT] "[join $lines \n]\n"
}

if {[namespace exists ::sta]} {
    if {[catch {carry::main} message]} {
        puts stderr "carry: $message"
        exit 1
    }
}

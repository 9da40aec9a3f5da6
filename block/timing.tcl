#======================================================================
# timing.tcl    Register-to-register delay of a netlist under OpenSTA
#======================================================================

namespace eval timing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Every library read for a corner carries this mark in its name
    variable corners {
        typ  typ_1p20V
        slow slow_1p08V_125C
    }
}

source [file join $timing::root common files.tcl]

proc timing::fail {message} {
    error $message {} TIMING
}

#----------------------------------------------------------------------
# Settings and design
#----------------------------------------------------------------------

proc timing::settings {prefix names} {
    set settings [dict create]
    foreach name $names {
        set variable ${prefix}_$name
        if {![info exists ::env($variable)] || [string trim $::env($variable)] eq ""} {
            fail "$variable is not set"
        }
        dict set settings $name [string trim $::env($variable)]
    }
    return $settings
}

# Names of the libraries read, after checking each against the corner
proc timing::read_libraries {paths corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        fail "corner $corner is not one of [join [dict keys $corners] {, }]"
    }
    set mark [dict get $corners $corner]
    foreach path $paths {
        if {![file isfile $path]} {
            fail "Liberty $path not found"
        }
        read_liberty $path
    }
    set names {}
    foreach library [get_libs *] {
        set name [get_name $library]
        if {[string first $mark $name] < 0} {
            fail "library $name is not of corner $corner, whose libraries carry $mark"
        }
        lappend names $name
    }
    return $names
}

# OpenSTA turns a cell without Liberty into a black box with a
# warning, which would cut every path through it.
proc timing::read_design {netlist top sdc} {
    foreach {path what} [list $netlist netlist $sdc SDC] {
        if {![file isfile $path]} {
            fail "$what $path not found"
        }
    }
    read_verilog $netlist
    link_design $top

    set unbound {}
    foreach instance [get_cells *] {
        if {[get_property $instance liberty_cell] in {NULL {}}} {
            lappend unbound "[get_full_name $instance] ([get_property $instance ref_name])"
        }
    }
    if {[llength $unbound]} {
        fail "$netlist: no Liberty cell for [join $unbound {, }]"
    }

    read_sdc $sdc
    set clocks [all_clocks]
    if {[llength $clocks] != 1} {
        fail "$sdc defines [llength $clocks] clocks, and one is needed"
    }
    return [get_property [lindex $clocks 0] period]
}

#----------------------------------------------------------------------
# Register-to-register paths
#----------------------------------------------------------------------

# One record per flip-flop data pin and data edge, of the worst path
# from a flip-flop clock pin. With an ideal clock the required time of
# a pin and edge is fixed, so that path also has the largest arrival.
proc timing::register_paths {} {
    set clock_pins [all_registers -clock_pins]
    set data_pins  [all_registers -data_pins]
    set count      [expr {[llength $data_pins] + 1}]
    set records {}
    foreach edge {rise fall} {
        set path_ends [find_timing_paths -from $clock_pins -${edge}_to $data_pins -path_delay max \
                           -group_path_count $count -endpoint_path_count 1]
        foreach path_end $path_ends {
            set last [lindex [get_property $path_end points] end]
            set endpoint [get_full_name [get_property $path_end endpoint]]
            if {[get_full_name [get_property $last pin]] ne $endpoint} {
                fail "path to $endpoint ends at [get_full_name [get_property $last pin]]"
            }
            lappend records [dict create \
                arrival    [get_property $last arrival] \
                slack      [get_property $path_end slack] \
                startpoint [get_full_name [get_cells -of_objects [get_property $path_end startpoint]]] \
                endpoint   $endpoint \
                edge       $edge]
        }
    }
    return $records
}

proc timing::number {record key} {
    set value [dict get $record $key]
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
        fail "path to [dict get $record endpoint] has $key \"$value\""
    }
    return $value
}

# Ties keep the earlier record, so the pick follows OpenSTA's order
proc timing::latest {records} {
    if {![llength $records]} {
        fail "no register-to-register path"
    }
    set picked [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {[number $record arrival] > [number $picked arrival]} {
            set picked $record
        }
    }
    return $picked
}

proc timing::least_slack {records} {
    if {![llength $records]} {
        fail "no register-to-register path"
    }
    set least [number [lindex $records 0] slack]
    foreach record [lrange $records 1 end] {
        if {[number $record slack] < $least} {
            set least [number $record slack]
        }
    }
    return $least
}

#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

proc timing::lines {pairs} {
    set lines {}
    foreach {key value} $pairs {
        lappend lines [format "%-16s %s" $key $value]
    }
    return "[join $lines \n]\n"
}

# The setup time is the period less the required time, as the clock is
# ideal and has no uncertainty.
proc timing::report {netlist design corner libraries period records} {
    set picked [latest $records]
    set arrival [number $picked arrival]
    set slack   [number $picked slack]
    lines [list \
        netlist        $netlist \
        design         $design \
        corner         $corner \
        libraries      [join $libraries] \
        period_ns      [format %.4f $period] \
        paths          [llength $records] \
        arrival_ns     [format %.4f $arrival] \
        setup_ns       [format %.4f [expr {$period - $arrival - $slack}]] \
        slack_ns       [format %.4f $slack] \
        startpoint     [dict get $picked startpoint] \
        endpoint       [dict get $picked endpoint] \
        edge           [dict get $picked edge] \
        worst_slack_ns [format %.4f [least_slack $records]]]
}

proc timing::main {} {
    set settings [settings TIMING {NETLIST TOP LIBERTY SDC CORNER REPORT}]
    set corner [dict get $settings CORNER]
    set libraries [read_libraries [dict get $settings LIBERTY] $corner]
    set netlist [dict get $settings NETLIST]
    set period [read_design $netlist [dict get $settings TOP] [dict get $settings SDC]]
    set text [report [file rootname [file tail $netlist]] [dict get $settings TOP] $corner $libraries $period \
                  [register_paths]]
    files::write_text [dict get $settings REPORT] $text
}

# OpenSTA names itself in argv0, so the script runs when OpenSTA is the
# interpreter, unless a script that sources it for its procedures sets
# timing::library first.
if {[namespace exists ::sta] && ![info exists ::timing::library]} {
    if {[catch {timing::main} message]} {
        puts stderr "timing: $message"
        exit 1
    }
}

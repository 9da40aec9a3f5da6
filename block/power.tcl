#======================================================================
# power.tcl    Energy per vector of a netlist from its VCD
#======================================================================

namespace eval power {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable time_units {
        s  1e9
        ms 1e6
        us 1e3
        ns 1
        ps 1e-3
        fs 1e-6
    }

    # Order of OpenSTA's design_power list, four figures a group
    variable groups  {total sequential combinational clock macro pad}
    variable figures {internal switching leakage total}
}

namespace eval timing {variable library 1}
source [file join $power::root block timing.tcl]

proc power::fail {message} {
    error $message {} POWER
}

#----------------------------------------------------------------------
# Length of the VCD
#----------------------------------------------------------------------

# Time unit in ns and the first and last time stamps. The head and the
# tail are read, as a VCD of the exhaustive vectors is large. A line
# cut by a chunk's edge is not taken, as its end might pass for a time
# stamp.
proc power::vcd_span {path} {
    variable time_units
    if {![file isfile $path]} {
        fail "VCD $path not found"
    }
    set handle [open $path r]
    set head  ""
    set first {}
    while {$first eq {} && ![eof $handle]} {
        append head [read $handle 65536]
        set definitions_end [string first "\$enddefinitions" $head]
        if {$definitions_end >= 0} {
            regexp -line -start $definitions_end {^#([0-9]+)[ \t\r]*\n} $head -> first
        }
    }

    set size [file size $path]
    set last {}
    for {set length 65536} {$last eq {}} {set length [expr {$length * 4}]} {
        set offset [expr {max(0, $size - $length)}]
        seek $handle $offset
        set tail [read $handle]
        if {$offset > 0} {
            set tail [string range $tail [expr {[string first \n $tail] + 1}] end]
        }
        set stamps [regexp -all -line -inline {^#([0-9]+)\s*$} $tail]
        if {[llength $stamps]} {
            set last [lindex $stamps end]
        } elseif {$offset == 0} {
            break
        }
    }
    close $handle

    if {![regexp {\$timescale\s+([0-9]+)\s*([a-z]+)\s+\$end} $head -> number unit]
        || ![dict exists $time_units $unit]} {
        fail "VCD $path has no timescale of a known unit before its first time stamp"
    }
    if {$first eq {} || $last eq {}} {
        fail "VCD $path has no time stamp after its definitions"
    }
    list [expr {$number * [dict get $time_units $unit]}] $first $last
}

# The bench applies one vector a clock period
proc power::vectors {span period} {
    lassign $span unit first last
    set periods [expr {($last - $first) * $unit / $period}]
    set vectors [expr {round($periods)}]
    if {$vectors < 1 || abs($periods - $vectors) > 1e-6 * $periods} {
        fail "VCD spans [expr {($last - $first) * $unit}] ns, not a whole number of $period ns periods"
    }
    return $vectors
}

#----------------------------------------------------------------------
# Activity and power
#----------------------------------------------------------------------

# A pin that the VCD misses would get OpenSTA's default activity
proc power::check_annotation {text} {
    set counts [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*(\S+)\s+([0-9]+)\s*$} $line -> origin count]} {
            fail "activity annotation line \"$line\" not understood"
        }
        dict set counts $origin $count
    }
    if {![dict exists $counts unannotated]} {
        fail "activity annotation gives no count of unannotated pins"
    }
    if {[dict get $counts unannotated]} {
        fail "[dict get $counts unannotated] pins have no activity from the VCD, so its scope or netlist differs"
    }
    if {![dict exists $counts vcd] || ![dict get $counts vcd]} {
        fail "no pin has activity from the VCD"
    }
    dict get $counts vcd
}

# Watts times the period in ns, in fJ a vector
proc power::energies {powers period} {
    variable groups
    variable figures
    if {[llength $powers] != [llength $groups] * [llength $figures]} {
        fail "OpenSTA gave [llength $powers] power figures, not [expr {[llength $groups] * [llength $figures]}]"
    }
    set energies [dict create]
    foreach group $groups {
        foreach figure $figures {
            set powers [lassign $powers value]
            if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                fail "OpenSTA gave $group $figure power \"$value\""
            }
            dict set energies $group $figure [expr {$value * $period * 1e6}]
        }
    }
    set total [dict get $energies total]
    set sum [expr {[dict get $total internal] + [dict get $total switching] + [dict get $total leakage]}]
    if {[dict get $total total] <= 0 || abs($sum - [dict get $total total]) > 1e-6 * $sum} {
        fail "total power is not positive or not the sum of its internal, switching and leakage parts"
    }
    return $energies
}

# Energy of the Scaddle instances of each cell, so that the datasheet
# can name the cell behind a difference
proc power::cell_energies {period} {
    set energies [dict create]
    foreach instance [get_cells *] {
        set master [get_property $instance ref_name]
        if {![string match scaddle_* $master]} {
            continue
        }
        set value [lindex [sta::instance_power $instance [sta::cmd_scene]] 3]
        if {![string is double -strict $value] || $value < 0} {
            fail "OpenSTA gave instance [get_full_name $instance] a total power of \"$value\""
        }
        if {![dict exists $energies $master]} {
            dict set energies $master 0.0
        }
        dict set energies $master [expr {[dict get $energies $master] + $value * $period * 1e6}]
    }
    return $energies
}

#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

proc power::report {netlist corner libraries period vectors pins energies {cells {}}} {
    set total [dict get $energies total]
    set per_cell {}
    foreach master [lsort [dict keys $cells]] {
        lappend per_cell ${master}_fJ [format %.4f [dict get $cells $master]]
    }
    timing::lines [list \
        netlist          $netlist \
        corner           $corner \
        libraries        [join $libraries] \
        period_ns        [format %.4f $period] \
        vectors          $vectors \
        annotated_pins   $pins \
        internal_fJ      [format %.4f [dict get $total internal]] \
        switching_fJ     [format %.4f [dict get $total switching]] \
        leakage_fJ       [format %.4f [dict get $total leakage]] \
        total_fJ         [format %.4f [dict get $total total]] \
        sequential_fJ    [format %.4f [dict get $energies sequential total]] \
        combinational_fJ [format %.4f [dict get $energies combinational total]] \
        {*}$per_cell]
}

proc power::main {} {
    # Design and corner
    set settings [timing::settings POWER {NETLIST TOP LIBERTY SDC CORNER VCD SCOPE REPORT}]
    set corner [dict get $settings CORNER]
    set libraries [timing::read_libraries [dict get $settings LIBERTY] $corner]
    set netlist [dict get $settings NETLIST]
    set period [timing::read_design $netlist [dict get $settings TOP] [dict get $settings SDC]]
    set vectors [vectors [vcd_span [dict get $settings VCD]] $period]

    # Activity
    read_vcd -scope [dict get $settings SCOPE] [dict get $settings VCD]
    with_output_to_variable annotation {report_activity_annotation}
    set pins [check_annotation $annotation]

    # design_power is the list behind report_power's text, in watts
    set energies [energies [sta::design_power [sta::cmd_scene]] $period]

    set cells    [cell_energies $period]
    set text [report [file rootname [file tail $netlist]] $corner $libraries $period $vectors $pins $energies $cells]
    files::write_text [dict get $settings REPORT] $text
}

if {[namespace exists ::sta]} {
    if {[catch {power::main} message]} {
        puts stderr "power: $message"
        exit 1
    }
}

#======================================================================
# routed_report.tcl    Size, use and run time of the routed block
#======================================================================

package require json

namespace eval routed_report {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # DEF orientation and its name in OpenROAD
    variable orients {
        N  R0
        FS MX
        FN MY
        S  R180
    }

    # Cells that only fill the rows
    variable filler {^sg13g2_(fill|decap)_}

    # Flow metrics quoted, with the stage file that holds each and the
    # scale from the flow's unit
    variable metrics {
        die_area_um2     6_report  finish__design__die__area               1
        core_area_um2    6_report  finish__design__core__area              1
        cell_area_um2    6_report  finish__design__instance__area__stdcell 1
        utilisation      6_report  finish__design__instance__utilization   1
        wirelength_um    5_2_route detailedroute__route__wirelength        1
        route_violations 5_2_route detailedroute__route__drc_errors        1
        setup_slack_ns   6_report  finish__timing__setup__ws               1
        hold_slack_ns    6_report  finish__timing__hold__ws                1
        power_mw         6_report  finish__power__total                    1e3
    }
}

source [file join $routed_report::root common files.tcl]
source [file join $routed_report::root common options.tcl]

proc routed_report::fail {message} {
    return -code error -errorcode {ROUTED_REPORT} $message
}

#----------------------------------------------------------------------
# Final DEF
#----------------------------------------------------------------------

# List of {instance master orientation}, orientation as R0 MX MY R180
proc routed_report::components {path} {
    variable orients
    set text [files::read_text $path DEF ROUTED_REPORT]

    # Tcl's regexp takes minutes to match across a DEF of a few MB, so
    # the section is cut out by plain search first.
    set start [string first "\nCOMPONENTS " $text]
    set end   [string first "\nEND COMPONENTS" $text $start]
    if {$start < 0 || $end < 0
            || ![regexp {^\nCOMPONENTS (\d+) ;} [string range $text $start [expr {$start + 40}]] head count]} {
        fail "$path has no COMPONENTS section"
    }
    set body [string range $text [expr {$start + [string length $head]}] [expr {$end - 1}]]
    set result {}
    foreach entry [split $body ";"] {
        set words [regexp -all -inline {\S+} $entry]
        if {![llength $words]} {
            continue
        }
        if {[lindex $words 0] ne "-" || [llength $words] < 3} {
            fail "$path: component entry \"[string trim $entry]\" is not - NAME MASTER ..."
        }
        set place  [lsearch -regexp $words {^(PLACED|FIXED|COVER)$}]
        set orient [lindex $words [expr {$place + 5}]]
        if {$place < 0 || [lindex $words [expr {$place + 1}]] ne "("
                || [lindex $words [expr {$place + 4}]] ne ")"
                || ![dict exists $orients $orient]} {
            fail "$path: component [lindex $words 1] has no placement with an orientation"
        }
        lappend result [list [lindex $words 1] [lindex $words 2] [dict get $orients $orient]]
    }
    if {[llength $result] != $count} {
        fail "$path: COMPONENTS says $count but holds [llength $result]"
    }
    return $result
}

# Master -> count, fill cells left out
proc routed_report::masters {components} {
    variable filler
    set counts [dict create]
    foreach entry $components {
        set master [lindex $entry 1]
        if {![regexp $filler $master]} {
            dict incr counts $master
        }
    }
    return $counts
}

# Orientation -> count of Scaddle instances, every orientation listed
proc routed_report::scaddle_orients {components} {
    set counts [dict create R0 0 MX 0 MY 0 R180 0]
    foreach entry $components {
        lassign $entry - master orient
        if {[string match scaddle_* $master]} {
            dict incr counts $orient
        }
    }
    return $counts
}

#----------------------------------------------------------------------
# Flow metrics and stage times
#----------------------------------------------------------------------

proc routed_report::metric {path key} {
    set text [files::read_text $path "metrics file" ROUTED_REPORT]
    if {[catch {json::json2dict $text} metrics]} {
        fail "$path is not JSON"
    }
    if {![dict exists $metrics $key] || ![string is double -strict [dict get $metrics $key]]} {
        fail "$path has no number $key"
    }
    return [dict get $metrics $key]
}

# Seconds from an ORFS log's closing Elapsed time line
proc routed_report::elapsed {path} {
    set found ""
    foreach text [split [files::read_text $path log ROUTED_REPORT] \n] {
        if {[regexp {^Elapsed time: ([\d:.]+)\[h:\]min:sec\.} $text - stamp]} {
            set found $stamp
        }
    }
    if {$found eq ""} {
        fail "$path has no Elapsed time line"
    }
    set seconds 0.0
    foreach part [split $found :] {
        if {![string is double -strict $part]} {
            fail "$path: elapsed time $found is not \[h:\]min:sec"
        }
        set seconds [expr {$seconds * 60 + $part}]
    }
    return $seconds
}

#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

# A reference run is the same design on kit cells alone, and must hold
# no Scaddle cell
proc routed_report::text {run design {reference no}} {
    variable metrics
    set logs    [file join $run logs ihp-sg13g2 $design base]
    set results [file join $run results ihp-sg13g2 $design base]

    set components [components [file join $results 6_final.def]]
    set counts     [masters $components]
    set lines      {}

    lappend lines "Flow figures"
    foreach {name stage key scale} $metrics {
        set value [expr {[metric [file join $logs $stage.json] $key] * $scale}]
        lappend lines [format "  %-16s %12.4f" $name $value]
    }

    lappend lines "" "Cells in 6_final.def, fill left out"
    set scaddle [lsort [lsearch -all -inline [dict keys $counts] scaddle_*]]
    set kit     [lsort [lsearch -all -inline -not [dict keys $counts] scaddle_*]]
    if {$reference && [llength $scaddle]} {
        fail "[file join $results 6_final.def] holds [join $scaddle {, }], and a reference run holds no Scaddle cell"
    }
    if {!$reference && ![llength $scaddle]} {
        fail "[file join $results 6_final.def] holds no Scaddle cell"
    }
    foreach master [concat $scaddle $kit] {
        lappend lines [format "  %-18s %5d" $master [dict get $counts $master]]
    }

    lappend lines "" "Scaddle instances by orientation"
    dict for {orient count} [scaddle_orients $components] {
        lappend lines [format "  %-6s %5d" $orient $count]
    }

    lappend lines "" "Stage times"
    set stage_logs [lsort [glob -nocomplain -directory $logs {[0-9]_*.log}]]
    if {![llength $stage_logs]} {
        fail "$logs holds no stage log"
    }
    set total 0.0
    foreach path $stage_logs {
        set seconds [elapsed $path]
        lappend lines [format "  %-24s %8.1f s" [file rootname [file tail $path]] $seconds]
        set total [expr {$total + $seconds}]
    }
    lappend lines [format "  %-24s %8.1f s" total $total]
    return [join $lines \n]\n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc routed_report::main {arguments} {
    set usage "usage: tclsh block/routed_report.tcl -run FOLDER -design NAME -out FILE ?-reference yes|no?"
    set options [options::parse $arguments {-run -design -out -reference} {-run -design -out} $usage]
    set reference no
    if {[dict exists $options -reference]} {
        set reference [dict get $options -reference]
        if {$reference ni {yes no}} {
            error $usage {} USAGE
        }
    }
    set report [text [dict get $options -run] [dict get $options -design] $reference]
    files::write_text [dict get $options -out] $report
    puts -nonewline $report
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {routed_report::main $argv} message options]} {
        puts stderr "routed_report: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            exit 2
        }
        exit 1
    }
}

#======================================================================
# map_check.tcl    Every cell of the adder map in a synthesis stat
#======================================================================

namespace eval map_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable cell_prefix scaddle_

    variable section_pattern {^=== (.+) ===$}
    variable total_pattern   {^\s*([0-9]+)\s+(?:(?:-|[0-9.]+(?:[eE][-+]?[0-9]+)?)\s+)?cells$}
    variable row_pattern     {^\s*([0-9]+)\s+(?:(?:-|[0-9.]+(?:[eE][-+]?[0-9]+)?)\s+)?([^\s0-9][^\s]*)$}
}

source [file join $map_check::root common files.tcl]
source [file join $map_check::root common options.tcl]

proc map_check::fail {message} {
    error $message {} MAP_CHECK
}

#----------------------------------------------------------------------
# Map
#----------------------------------------------------------------------

# Scaddle cells that a techmap file instantiates, sorted. A cell named
# only in a comment does not count. Both kinds of comment go in one
# scan, so that a // inside /* */ or a /* after // ends nothing early.
proc map_check::map_cells {text} {
    variable cell_prefix
    regsub -all {//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/} $text { } text
    set pattern "^\\s*(${cell_prefix}\[A-Za-z0-9_\]+)\\s+(?:#|\\\\|\[A-Za-z_\])"
    set cells {}
    foreach {- cell} [regexp -all -inline -line $pattern $text] {
        lappend cells $cell
    }
    lsort -unique $cells
}

#----------------------------------------------------------------------
# Stat
#----------------------------------------------------------------------

# Cell counts of the one module of a Yosys stat output, as a dict. The
# table runs from the total line to the first blank line, and its
# counts must add up to the total.
proc map_check::stat_cells {text} {
    variable section_pattern
    variable total_pattern
    variable row_pattern
    set lines [split $text \n]

    set sections [lsearch -all -regexp $lines $section_pattern]
    if {[llength $sections] != 1} {
        fail "[llength $sections] module sections, and the flat netlist has one"
    }

    set start [lsearch -start [lindex $sections 0] -regexp $lines $total_pattern]
    if {$start < 0} {
        fail "no cell table"
    }
    regexp $total_pattern [lindex $lines $start] -> total

    set counts [dict create]
    set sum 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        if {![regexp $row_pattern $line -> count cell]} {
            fail "cell table line \"[string trim $line]\" not understood"
        }
        if {[dict exists $counts $cell]} {
            fail "cell $cell listed twice"
        }
        dict set counts $cell $count
        incr sum $count
    }
    if {$sum != $total} {
        fail "cell table counts add up to $sum, not its total of $total"
    }
    return $counts
}

#----------------------------------------------------------------------
# Check
#----------------------------------------------------------------------

# Pairs of map cell and its count in the stat, 0 where it is absent,
# and the cells whose count is below one
proc map_check::compare {map_cells stat_counts} {
    set found   {}
    set missing {}
    foreach cell $map_cells {
        set count 0
        if {[dict exists $stat_counts $cell]} {
            set count [dict get $stat_counts $cell]
        }
        lappend found $cell $count
        if {$count < 1} {
            lappend missing $cell
        }
    }
    list $found $missing
}

proc map_check::check {map stat} {
    variable cell_prefix
    set cells [map_cells [files::read_text $map "map" MAP_CHECK]]
    if {![llength $cells]} {
        fail "map $map names no $cell_prefix cell"
    }
    set stat_text [files::read_text $stat "stat" MAP_CHECK]
    if {[catch {stat_cells $stat_text} counts]} {
        fail "stat $stat: $counts"
    }
    compare $cells $counts
}

proc map_check::report {found} {
    set width [tcl::mathfunc::max {*}[lmap {cell count} $found {string length $cell}]]
    join [lmap {cell count} $found {format "  %-*s  %5d" $width $cell $count}] \n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc map_check::main {arguments} {
    set usage "usage: tclsh block/map_check.tcl -map MAP -stat STAT"
    set options [options::parse $arguments {-map -stat} {-map -stat} $usage]

    set map  [dict get $options -map]
    set stat [dict get $options -stat]
    lassign [check $map $stat] found missing
    puts "map_check: cells of $map in $stat"
    puts [report $found]
    if {[llength $missing]} {
        fail "$stat lacks [join $missing {, }], which $map instantiates"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {map_check::main $argv} message options]} {
        puts stderr "map_check: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            exit 2
        }
        exit 1
    }
}

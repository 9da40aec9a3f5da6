#======================================================================
# map_check.tcl    Every cell of the adder map in a synthesis stat
#======================================================================

namespace eval map_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable cell_prefix scaddle_

    # Macros that yosys/synth.tcl defines for each form of the map
    variable forms {carry_save {} ripple {SCADDLE_RIPPLE}}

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

# The text with each comment blanked and its line breaks kept. Both
# kinds of comment go in one scan, so that a // inside /* */ or a /*
# after // ends nothing early.
proc map_check::uncommented {text} {
    set result ""
    set at 0
    foreach range [regexp -all -inline -indices {//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/} $text] {
        lassign $range first last
        append result [string range $text $at [expr {$first - 1}]] " "
        append result [regsub -all {[^\n]} [string range $text $first $last] {}]
        set at [expr {$last + 1}]
    }
    append result [string range $text $at end]
}

proc map_check::macros {form} {
    variable forms
    if {![dict exists $forms $form]} {
        fail "form \"$form\" is not [join [dict keys $forms] { or }]"
    }
    dict get $forms $form
}

# One flag a line, set where the line is compiled with the given macros
# defined. Conditional directives must stand alone on their lines and
# balance, and a directive that could define a macro or bring in text
# fails, as the check could not tell what is compiled.
proc map_check::compiled_lines {text defined} {
    set name {[A-Za-z_][A-Za-z0-9_$]*}

    set flags  {}
    set open   {}
    set active 1
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {`(ifdef|ifndef|elsif|else|endif|define|undef|undefineall|include)\M} $line -> directive]} {
            lappend flags $active
            continue
        }
        if {$directive in {define undef undefineall include}} {
            fail "`$directive at line $number could change what is compiled"
        }
        if {![regexp "^\\s*`${directive}(?:\\s+($name))?\\s*\$" $line -> macro]
            || ($macro ne "") != ($directive in {ifdef ifndef elsif})} {
            fail "line $number \"[string trim $line]\" not understood"
        }

        # Each open condition holds its line, whether its enclosing text
        # is compiled, whether a branch was taken and the line of its
        # `else or 0
        switch -- $directive {
            ifdef - ifndef {
                set taken [expr {($macro in $defined) == ($directive eq "ifdef")}]
                lappend open [list $number $active $taken 0]
                set active [expr {$active && $taken}]
            }
            elsif - else {
                if {![llength $open]} {
                    fail "`$directive at line $number has no `ifdef"
                }
                lassign [lindex $open end] start outer taken else_line
                if {$else_line} {
                    fail "`$directive at line $number follows the `else of line $else_line"
                }
                set branch [expr {$directive eq "else" || $macro in $defined}]
                set active [expr {$outer && !$taken && $branch}]
                lset open end [list $start $outer [expr {$taken || $branch}] [expr {$directive eq "else" ? $number : 0}]]
            }
            endif {
                if {![llength $open]} {
                    fail "`endif at line $number has no `ifdef"
                }
                set active [lindex $open end 1]
                set open [lrange $open 0 end-1]
            }
        }
        lappend flags 0
    }
    if {[llength $open]} {
        fail "`ifdef at line [lindex $open end 0] has no `endif"
    }
    return $flags
}

# Scaddle cells that a techmap file instantiates with the given macros
# defined, sorted. A cell named only in a comment or in text that the
# macros leave out does not count.
proc map_check::map_cells {text defined} {
    variable cell_prefix
    set text  [uncommented $text]
    set flags [compiled_lines $text $defined]
    set pattern "^\\s*(${cell_prefix}\[A-Za-z0-9_\]+)\\s+(?:#|\\\\|\[A-Za-z_\])"
    set cells {}
    foreach {- range} [regexp -all -inline -indices -line $pattern $text] {
        set start [lindex $range 0]
        set line  [regexp -all \n [string range $text 0 $start]]
        if {[lindex $flags $line]} {
            lappend cells [string range $text {*}$range]
        }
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

proc map_check::check {map stat form} {
    variable cell_prefix
    set defined [macros $form]
    set text    [files::read_text $map "map" MAP_CHECK]
    if {[catch {map_cells $text $defined} cells]} {
        fail "map $map: $cells"
    }
    if {![llength $cells]} {
        fail "map $map names no $cell_prefix cell in its $form form"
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
    set usage "usage: tclsh block/map_check.tcl -map MAP -stat STAT -form carry_save|ripple"
    set options [options::parse $arguments {-map -stat -form} {-map -stat -form} $usage]

    set map  [dict get $options -map]
    set stat [dict get $options -stat]
    set form [dict get $options -form]
    lassign [check $map $stat $form] found missing
    puts "map_check: cells of the $form form of $map in $stat"
    puts [report $found]
    if {[llength $missing]} {
        fail "$stat lacks [join $missing {, }], which the $form form of $map instantiates"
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

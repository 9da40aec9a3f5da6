#======================================================================
# report.tcl    Area and delay table of the arithmetic benchmark
#======================================================================

namespace eval report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable begin_marker "<!-- begin benchmark/report.tcl -->"
    variable end_marker   "<!-- end benchmark/report.tcl -->"

    variable kernels   {adder16 multiplier8x8_signed multiplier16x16 mac16x16}
    variable scripts   {area speed}
    variable forms     {kit carry_save ripple}
    variable corners   {typ slow}
    variable reference kit

    # Targets of the carry-save form under the speed script, as ratios
    # to the kit-only netlist, on every kernel that multiplies
    variable target_kernels {multiplier8x8_signed multiplier16x16 mac16x16}
    variable target_form    carry_save
    variable target_script  speed
    variable targets {
        area 0.85
        typ  1.00
        slow 1.00
    }
}

source [file join $report::root common files.tcl]
source [file join $report::root common options.tcl]
source [file join $report::root block compare.tcl]
source [file join $report::root block map_check.tcl]

proc report::fail {message} {
    error $message {} REPORT
}

#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------

# Scaddle cells of a statistics file, as a dict of cell and count. The
# file's one module must be the kernel that its path names.
proc report::scaddle_cells {path kernel} {
    set text [files::read_text $path "statistics" REPORT]
    if {[catch {map_check::stat_cells $text} counts]} {
        fail "$path: $counts"
    }
    regexp -line {^=== (.+) ===$} $text - module
    if {$module ne $kernel} {
        fail "$path is of module $module, not $kernel"
    }
    set cells [dict create]
    dict for {cell count} $counts {
        if {[string match scaddle_* $cell]} {
            dict set cells $cell $count
        }
    }
    return $cells
}

# Largest arrival of a timing report, which must be of the netlist,
# design and corner that its path names
proc report::delay {path netlist kernel corner} {
    if {[catch {
        set fields [compare::checked $path "timing report" $netlist $corner]
        set design [compare::field $fields design $path]
        set delay  [compare::positive [compare::field $fields arrival_ns $path] "$path arrival_ns"]
    } message]} {
        fail $message
    }
    if {$design ne $kernel} {
        fail "$path is of design $design, not $kernel"
    }
    return $delay
}

# Figures keyed by kernel, script and form
proc report::collect {synth timing} {
    variable kernels
    variable scripts
    variable forms
    variable corners
    set figures [dict create]
    foreach kernel $kernels {
        foreach script $scripts {
            foreach form $forms {
                set netlist ${form}_$script
                set stat [file join $synth $kernel $netlist.stat]
                if {[catch {compare::area $stat} area]} {
                    fail $area
                }
                dict set figures $kernel $script $form area $area
                dict set figures $kernel $script $form cells [scaddle_cells $stat $kernel]
                foreach corner $corners {
                    set path [file join $timing $kernel ${netlist}_$corner.rpt]
                    dict set figures $kernel $script $form $corner [delay $path $netlist $kernel $corner]
                }
            }
        }
    }
    return $figures
}

#----------------------------------------------------------------------
# Targets
#----------------------------------------------------------------------

# Rows of kernel, figure, ratio, target and outcome. A ratio at its
# target meets it.
proc report::judge_targets {figures} {
    variable target_kernels
    variable target_form
    variable target_script
    variable targets
    variable reference
    set rows {}
    foreach kernel $target_kernels {
        set base [dict get $figures $kernel $target_script $reference]
        set row  [dict get $figures $kernel $target_script $target_form]
        foreach {figure target} $targets {
            set ratio [expr {double([dict get $row $figure]) / [dict get $base $figure]}]
            lappend rows [list $kernel $figure $ratio $target [expr {$ratio <= $target ? "met" : "missed"}]]
        }
    }
    return $rows
}

#----------------------------------------------------------------------
# Tables
#----------------------------------------------------------------------

proc report::cell_list {cells} {
    if {![dict size $cells]} {
        return "none"
    }
    join [lmap cell [lsort [dict keys $cells]] {string cat [dict get $cells $cell] " " $cell}] ", "
}

proc report::table {figures} {
    variable kernels
    variable scripts
    variable forms
    variable reference
    set lines {}
    lappend lines "The table below gives, for each kernel, synthesis script and form of the adder map, the cell area from the Yosys statistics, the largest register-to-register arrival at the typical and slow corners and the Scaddle cells of the netlist. Each figure is followed by its ratio to the $reference netlist of the same kernel and script."
    lappend lines ""
    lappend lines "| Kernel | Script | Form | Area (um2) | To $reference | Typical delay (ns) | To $reference | Slow delay (ns) | To $reference | Scaddle cells |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach kernel $kernels {
        foreach script $scripts {
            set base [dict get $figures $kernel $script $reference]
            foreach form $forms {
                set row [dict get $figures $kernel $script $form]
                set cells [list $kernel $script $form]
                foreach {figure format} {area %.1f typ %.3f slow %.3f} {
                    lappend cells [format $format [dict get $row $figure]]
                    lappend cells [compare::ratio [dict get $row $figure] [dict get $base $figure]]
                }
                lappend cells [cell_list [dict get $row cells]]
                lappend lines "| [join $cells { | }] |"
            }
        }
    }
    join $lines \n
}

proc report::target_table {rows} {
    variable target_form
    variable target_script
    variable reference
    set names {area "Area" typ "Typical delay" slow "Slow delay"}
    set lines {}
    lappend lines "The table below sets the $target_form form under the $target_script script against its targets on every kernel that multiplies. A ratio to the $reference netlist at or below its target meets it."
    lappend lines ""
    lappend lines "| Kernel | Figure | To $reference | Target | Outcome |"
    lappend lines "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row kernel figure ratio target outcome
        lappend lines "| $kernel | [dict get $names $figure] | [format %.3f $ratio] | [format %.2f $target] | $outcome |"
    }
    join $lines \n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc report::main {arguments} {
    variable begin_marker
    variable end_marker
    set usage "usage: tclsh benchmark/report.tcl -synth DIR -timing DIR -out FILE ?-document FILE?"
    set options [options::parse $arguments {-synth -timing -out -document} {-synth -timing -out} $usage]

    set figures [collect [dict get $options -synth] [dict get $options -timing]]
    set table    "[table $figures]\n\n[target_table [judge_targets $figures]]"
    set document [expr {[dict exists $options -document] ? [dict get $options -document] : ""}]
    files::write_table [dict get $options -out] $document $begin_marker $end_marker $table REPORT
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {report::main $argv} message options]} {
        puts stderr "report: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            exit 2
        }
        exit 1
    }
}

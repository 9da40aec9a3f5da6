#======================================================================
# compare.test    Tests of the block variant comparison table
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root block compare.tcl]
set cases   [file join $root tests cases block compare]
set scratch [file join /tmp compare_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 0] $message]
    }
    return "no failure"
}

# Area in um2, delays in ns and energy in fJ of each netlist
set figures {
    scaddle {
        area  {area 2000.0 typ 1.000 slow 1.500 energy 3000.0}
        speed {area 2500.0 typ 0.800 slow 1.200 energy 3300.0}
    }
    kit {
        area  {area 4000.0 typ 2.000 slow 3.000 energy 2000.0}
        speed {area 2000.0 typ 1.000 slow 1.600 energy 3000.0}
    }
    behavioural {
        area  {area 3000.0 typ 1.250 slow 2.000 energy 2500.0}
        speed {area 5000.0 typ 0.500 slow 0.750 energy 6000.0}
    }
}

proc default {row key value} {
    expr {[dict exists $row $key] ? [dict get $row $key] : $value}
}

# Statistics and reports of the six netlists in a folder of their own
proc report_set {name figures} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    dict for {variant by_script} $figures {
        dict for {script row} $by_script {
            set netlist ${variant}_$script
            spill [file join $folder synth $netlist.stat] [string map [list \
                @AREA@ [dict get $row area] @SEQUENTIAL@ [default $row sequential [expr {[dict get $row area] / 2}]]] \
                [slurp [case template.stat]]]
            foreach corner {typ slow} {
                spill [file join $folder timing ${netlist}_$corner.rpt] [string map [list \
                    @NETLIST@ $netlist @CORNER@ $corner @ARRIVAL@ [dict get $row $corner]] \
                    [slurp [case template_timing.rpt]]]
            }
            spill [file join $folder power $netlist.rpt] [string map [list \
                @NETLIST@ $netlist @ENERGY@ [dict get $row energy] \
                @COMBINATIONAL@ [default $row combinational [expr {[dict get $row energy] / 10}]]] \
                [slurp [case template_power.rpt]]]
        }
    }
    return $folder
}

proc collected {folder} {
    compare::collect [file join $folder synth] [file join $folder timing] [file join $folder power]
}

# A file of the set with one text replaced, which must be there
proc edit {path from to} {
    set data [slurp $path]
    if {[string first $from $data] < 0} {
        error "\"$from\" not found in $path"
    }
    spill $path [string map [list $from $to] $data]
}

proc table_row {table variant script} {
    foreach line [split $table \n] {
        if {[string match "| $variant | $script |*" $line]} {
            return $line
        }
    }
    return "no row"
}

proc run_compare {args} {
    global script
    run_script $script {*}$args
}

#----------------------------------------------------------------------
# Statistics
#----------------------------------------------------------------------

test area-1.1 {the chip area is read, not the sequential share} -body {
    compare::area [file join [report_set area_read $figures] synth scaddle_area.stat]
} -result 2000.0

test area-1.2 {a missing statistics file fails} -body {
    failure {compare::area [file join $scratch absent.stat]}
} -match glob -result {COMPARE {statistics */absent.stat not found}}

test area-1.3 {statistics without a chip area fail} -body {
    set path [file join [report_set area_none $figures] synth kit_area.stat]
    edit $path "Chip area for module" "Cell area for module"
    failure {compare::area $path}
} -match glob -result {COMPARE {*kit_area.stat holds 0 chip area lines, and one is needed}}

test area-1.4 {statistics of a hierarchy with two chip areas fail} -body {
    set path [file join [report_set area_two $figures] synth kit_area.stat]
    edit $path "     of which" "   Chip area for module '\\adder': 10.0\n     of which"
    failure {compare::area $path}
} -match glob -result {COMPARE {*kit_area.stat holds 2 chip area lines, and one is needed}}

test area-1.5 {a garbled chip area fails} -body {
    set path [file join [report_set area_garbled $figures] synth kit_area.stat]
    edit $path "': 4000.0" "': 4000.0.5"
    failure {compare::area $path}
} -match glob -result {COMPARE {*kit_area.stat chip area "4000.0.5" is not a number}}

test area-1.6 {a zero chip area fails} -body {
    set path [file join [report_set area_zero $figures] synth kit_area.stat]
    edit $path "': 4000.0" "': 0.0"
    failure {compare::area $path}
} -match glob -result {COMPARE {*kit_area.stat chip area 0.0 is not positive}}

test area-1.7 {a negative chip area fails} -body {
    set path [file join [report_set area_negative $figures] synth kit_area.stat]
    edit $path "': 4000.0" "': -4000.0"
    failure {compare::area $path}
} -match glob -result {COMPARE {*kit_area.stat chip area -4000.0 is not positive}}

test area-1.8 {the least chip area past zero is taken} -body {
    set path [file join [report_set area_small $figures] synth kit_area.stat]
    edit $path "': 4000.0" "': 0.001"
    compare::area $path
} -result 0.001

#----------------------------------------------------------------------
# Timing and power reports
#----------------------------------------------------------------------

test report-2.1 {a timing report gives its arrival and period} -body {
    compare::delay [file join [report_set delay_read $figures] timing kit_speed_slow.rpt] kit_speed slow
} -result {delay 1.600 period 5.0000}

test report-2.2 {a missing timing report fails} -body {
    set folder [report_set delay_missing $figures]
    file delete [file join $folder timing kit_speed_slow.rpt]
    failure {collected $folder}
} -match glob -result {COMPARE {timing report */kit_speed_slow.rpt not found}}

test report-2.3 {a timing report without the arrival fails} -body {
    set folder [report_set delay_none $figures]
    edit [file join $folder timing kit_speed_slow.rpt] "arrival_ns " "arrival_at "
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_speed_slow.rpt has no arrival_ns}}

test report-2.4 {a garbled arrival fails} -body {
    set folder [report_set delay_garbled $figures]
    edit [file join $folder timing kit_speed_slow.rpt] "1.600" "1.6o0"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_speed_slow.rpt arrival_ns "1.6o0" is not a number}}

test report-2.5 {a zero arrival fails} -body {
    set folder [report_set delay_zero $figures]
    edit [file join $folder timing scaddle_area_typ.rpt] "1.000" "0.000"
    failure {collected $folder}
} -match glob -result {COMPARE {*scaddle_area_typ.rpt arrival_ns 0.000 is not positive}}

test report-2.6 {a negative arrival fails} -body {
    set folder [report_set delay_negative $figures]
    edit [file join $folder timing scaddle_area_typ.rpt] "1.000" "-1.000"
    failure {collected $folder}
} -match glob -result {COMPARE {*scaddle_area_typ.rpt arrival_ns -1.000 is not positive}}

test report-2.7 {a timing report of the other corner fails} -body {
    set folder [report_set delay_corner $figures]
    edit [file join $folder timing kit_area_slow.rpt] "corner           slow" "corner           typ"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_area_slow.rpt is of corner typ, not slow}}

test report-2.8 {a timing report of another netlist fails} -body {
    set folder [report_set delay_netlist $figures]
    edit [file join $folder timing kit_area_typ.rpt] "kit_area" "kit_speed"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_area_typ.rpt is of netlist kit_speed, not kit_area}}

test report-2.9 {a line of a key alone fails} -body {
    set folder [report_set delay_line $figures]
    edit [file join $folder timing kit_area_typ.rpt] "edge             fall" "edge"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_area_typ.rpt: line "edge" not understood}}

test report-2.10 {a key given twice fails} -body {
    set folder [report_set delay_twice $figures]
    edit [file join $folder timing kit_area_typ.rpt] "edge             fall" "arrival_ns       0.5"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_area_typ.rpt gives arrival_ns twice}}

test report-2.11 {a power report without the total fails} -body {
    set folder [report_set energy_none $figures]
    edit [file join $folder power behavioural_speed.rpt] "total_fJ" "totals_fJ"
    failure {collected $folder}
} -match glob -result {COMPARE {*behavioural_speed.rpt has no total_fJ}}

test report-2.12 {a garbled energy fails} -body {
    set folder [report_set energy_garbled $figures]
    edit [file join $folder power behavioural_speed.rpt] "6000.0" "6,000.0"
    failure {collected $folder}
} -match glob -result {COMPARE {*behavioural_speed.rpt total_fJ "6,000.0" is not a number}}

test report-2.13 {a zero energy fails} -body {
    set folder [report_set energy_zero $figures]
    edit [file join $folder power behavioural_speed.rpt] "6000.0" "0"
    failure {collected $folder}
} -match glob -result {COMPARE {*behavioural_speed.rpt total_fJ 0 is not positive}}

test report-2.14 {a power report of the slow corner fails} -body {
    set folder [report_set energy_corner $figures]
    edit [file join $folder power scaddle_speed.rpt] "corner           typ" "corner           slow"
    failure {collected $folder}
} -match glob -result {COMPARE {*scaddle_speed.rpt is of corner slow, not typ}}

test report-2.15 {a power report of another netlist fails} -body {
    set folder [report_set energy_netlist $figures]
    edit [file join $folder power scaddle_speed.rpt] "scaddle_speed" "scaddle_area"
    failure {collected $folder}
} -match glob -result {COMPARE {*scaddle_speed.rpt is of netlist scaddle_area, not scaddle_speed}}

test report-2.16 {a missing power report fails} -body {
    set folder [report_set energy_missing $figures]
    file delete [file join $folder power kit_area.rpt]
    failure {collected $folder}
} -match glob -result {COMPARE {power report */kit_area.rpt not found}}

test report-2.17 {a missing statistics file of the set fails} -body {
    set folder [report_set area_missing $figures]
    file delete [file join $folder synth behavioural_area.stat]
    failure {collected $folder}
} -match glob -result {COMPARE {statistics */behavioural_area.stat not found}}

test report-2.18 {a report of another clock period fails} -body {
    set folder [report_set period $figures]
    edit [file join $folder timing kit_speed_slow.rpt] "period_ns        5.0000" "period_ns        4.0000"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_speed_slow.rpt gives period 4.0000, and */scaddle_area_typ.rpt 5.0000}}

test report-2.19 {a VCD of another vector count fails} -body {
    set folder [report_set vectors $figures]
    edit [file join $folder power kit_speed.rpt] "131074" "1000"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_speed.rpt gives vectors 1000, and */scaddle_area.rpt 131074}}

test report-2.20 {an energy of Inf or NaN fails} -body {
    set folder [report_set energy_inf $figures]
    edit [file join $folder power behavioural_speed.rpt] "6000.0" "Inf"
    edit [file join $folder power kit_speed.rpt] "3000.0" "NaN"
    list [failure {compare::energy [file join $folder power behavioural_speed.rpt] behavioural_speed}] \
        [failure {compare::energy [file join $folder power kit_speed.rpt] kit_speed}]
} -match glob -result {{COMPARE {*behavioural_speed.rpt total_fJ "Inf" is not a number}} {COMPARE {*kit_speed.rpt total_fJ "NaN" is not a number}}}

#----------------------------------------------------------------------
# Table
#----------------------------------------------------------------------

test table-3.1 {the whole table, with fixed formats and ratios to the kit} -body {
    compare::table [collected [report_set whole $figures]]
} -result [join {
    "The table below gives, for each variant and synthesis script, the cell area from the Yosys statistics, the largest register-to-register arrival at the typical and slow corners, and the energy per vector at the typical corner. Each figure is followed by its ratio to the kit variant under the same script."
    ""
    "| Variant | Script | Area (um2) | Area to kit | Typical delay (ns) | To kit | Slow delay (ns) | To kit | Energy per vector (pJ) | To kit |"
    "|---|---|---|---|---|---|---|---|---|---|"
    "| scaddle | area | 2000.0 | 0.500 | 1.000 | 0.500 | 1.500 | 0.500 | 3.000 | 1.500 |"
    "| kit | area | 4000.0 | 1.000 | 2.000 | 1.000 | 3.000 | 1.000 | 2.000 | 1.000 |"
    "| behavioural | area | 3000.0 | 0.750 | 1.250 | 0.625 | 2.000 | 0.667 | 2.500 | 1.250 |"
    "| scaddle | speed | 2500.0 | 1.250 | 0.800 | 0.800 | 1.200 | 0.750 | 3.300 | 1.100 |"
    "| kit | speed | 2000.0 | 1.000 | 1.000 | 1.000 | 1.600 | 1.000 | 3.000 | 1.000 |"
    "| behavioural | speed | 5000.0 | 2.500 | 0.500 | 0.500 | 0.750 | 0.469 | 6.000 | 2.000 |"
} \n]

test table-3.2 {Scaddle and kit figures swapped give the inverse ratios} -body {
    set swapped [dict replace $figures scaddle [dict get $figures kit] kit [dict get $figures scaddle]]
    list [table_row [compare::table [collected [report_set straight $figures]]] scaddle area] \
        [table_row [compare::table [collected [report_set swapped $swapped]]] scaddle area]
} -result [list \
    "| scaddle | area | 2000.0 | 0.500 | 1.000 | 0.500 | 1.500 | 0.500 | 3.000 | 1.500 |" \
    "| scaddle | area | 4000.0 | 2.000 | 2.000 | 2.000 | 3.000 | 2.000 | 2.000 | 0.667 |"]

test table-3.3 {each ratio is over the kit of the same script} -body {
    set other [dict replace $figures kit [dict create \
        area  [dict get $figures kit area] \
        speed {area 1000.0 typ 0.400 slow 0.600 energy 1500.0}]]
    list [table_row [compare::table [collected [report_set script $other]]] scaddle area] \
        [table_row [compare::table [collected [report_set script $other]]] scaddle speed]
} -result [list \
    "| scaddle | area | 2000.0 | 0.500 | 1.000 | 0.500 | 1.500 | 0.500 | 3.000 | 1.500 |" \
    "| scaddle | speed | 2500.0 | 2.500 | 0.800 | 2.000 | 1.200 | 2.000 | 3.300 | 2.200 |"]

test logic-3.4 {the logic table takes the flip-flops off the area and keeps the combinational energy} -body {
    set logic [dict replace $figures scaddle [dict create \
        area  {area 2000.0 sequential 1500.0 typ 1.000 slow 1.500 energy 3000.0 combinational 100.0} \
        speed {area 2500.0 sequential 1000.0 typ 0.800 slow 1.200 energy 3300.0 combinational 400.0}]]
    set table [compare::logic_table [collected [report_set logic $logic]]]
    list [table_row $table scaddle area] [table_row $table kit area] [table_row $table scaddle speed]
} -result [list \
    "| scaddle | area | 500.0 | 0.250 | 100.0 | 0.500 |" \
    "| kit | area | 2000.0 | 1.000 | 200.0 | 1.000 |" \
    "| scaddle | speed | 1500.0 | 1.500 | 400.0 | 1.333 |"]

test logic-3.5 {Scaddle and kit swapped give the inverse logic ratios} -body {
    set swapped [dict replace $figures scaddle [dict get $figures kit] kit [dict get $figures scaddle]]
    table_row [compare::logic_table [collected [report_set logic_swapped $swapped]]] scaddle area
} -result "| scaddle | area | 2000.0 | 2.000 | 200.0 | 0.667 |"

test logic-3.6 {statistics without the sequential line fail} -body {
    set folder [report_set logic_no_sequential $figures]
    edit [file join $folder synth kit_speed.stat] "of which used for sequential elements" "of which used for latches"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_speed.stat holds 0 sequential area lines, and one is needed}}

test logic-3.7 {a sequential area as large as the chip area fails} -body {
    set folder [report_set logic_all_flops [dict replace $figures kit [dict create \
        area  {area 4000.0 sequential 4000.0 typ 2.000 slow 3.000 energy 2000.0} \
        speed [dict get $figures kit speed]]]]
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_area.stat gives no area outside its flip-flops}}

test logic-3.8 {a garbled sequential area fails} -body {
    set folder [report_set logic_garbled $figures]
    edit [file join $folder synth scaddle_area.stat] "elements: 1000.0 (" "elements: 1000,0 ("
    failure {collected $folder}
} -match glob -result {COMPARE {*scaddle_area.stat sequential area "1000,0" is not a number}}

test logic-3.9 {a power report without the combinational share fails} -body {
    set folder [report_set logic_no_combinational $figures]
    edit [file join $folder power kit_area.rpt] "combinational_fJ" "logic_fJ"
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_area.rpt has no combinational_fJ}}

test logic-3.10 {a zero combinational energy fails} -body {
    set folder [report_set logic_zero [dict replace $figures kit [dict create \
        area  {area 4000.0 typ 2.000 slow 3.000 energy 2000.0 combinational 0.0} \
        speed [dict get $figures kit speed]]]]
    failure {collected $folder}
} -match glob -result {COMPARE {*kit_area.rpt combinational_fJ 0.0 is not positive}}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

test main-4.1 {-out writes the table and a final newline} -body {
    set folder [report_set main_out $figures]
    set out [file join $scratch main_out.md]
    set result [run_compare -synth [file join $folder synth] -timing [file join $folder timing] \
                    -power [file join $folder power] -out $out]
    set figures [collected $folder]
    list $result [expr {[slurp $out] eq "[compare::table $figures]\n\n[compare::logic_table $figures]\n"}]
} -result {{0 {}} 1}

test main-4.2 {-document splices the table between the markers} -body {
    set folder [report_set main_document $figures]
    set out [file join $scratch spliced.md]
    run_compare -synth [file join $folder synth] -timing [file join $folder timing] \
        -power [file join $folder power] -document [case document.md] -out $out
    set text [slurp $out]
    list [string match "# Test block\n\n## 1. Comparison\n\n<!-- begin block/compare.tcl -->\nThe table below*| behavioural | speed | 5000.0 | 2.500 | 0.500 | 0.500 | 0.750 | 0.469 | 6.000 | 2.000 |\n\nThe table below gives the same comparison for the logic alone*| behavioural | speed | 2500.0 | 2.500 | 600.0 | 2.000 |\n<!-- end block/compare.tcl -->\n\n## 2. After\n" $text] \
        [string first "old table" $text]
} -result {1 -1}

test main-4.3 {a document without the markers fails and writes nothing} -body {
    set folder [report_set main_unmarked $figures]
    set out [file join $scratch unmarked_out.md]
    list {*}[run_compare -synth [file join $folder synth] -timing [file join $folder timing] \
        -power [file join $folder power] -document [case unmarked.md] -out $out] [file exists $out]
} -match glob -result {1 {compare: */unmarked.md: no "<!-- begin block/compare.tcl -->" followed by "<!-- end block/compare.tcl -->"} 0}

test main-4.4 {a missing report fails the run and writes nothing} -body {
    set folder [report_set main_missing $figures]
    file delete [file join $folder power kit_speed.rpt]
    set out [file join $scratch missing_out.md]
    list {*}[run_compare -synth [file join $folder synth] -timing [file join $folder timing] \
        -power [file join $folder power] -out $out] [file exists $out]
} -match glob -result {1 {compare: power report */kit_speed.rpt not found} 0}

test main-4.5 {a missing option is a usage error} -body {
    run_compare -synth a -timing b -out c
} -result {2 {compare: usage: tclsh block/compare.tcl -synth DIR -timing DIR -power DIR -out FILE ?-document FILE?}}

test main-4.6 {an option given twice is a usage error} -body {
    run_compare -synth a -timing b -power c -out d -out e
} -result {2 {compare: usage: tclsh block/compare.tcl -synth DIR -timing DIR -power DIR -out FILE ?-document FILE?}}

file delete -force $scratch
cleanupTests

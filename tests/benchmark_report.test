#======================================================================
# benchmark_report.test    Tests of the arithmetic benchmark table
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root benchmark report.tcl]
set cases   [file join $root tests cases benchmark]
set scratch [file join /tmp benchmark_report_test_[pid]]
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

# Area in um2 and typical and slow delay in ns
set rows {
    adder16              area  kit         3200.0  2.000  3.200
    adder16              area  carry_save  3200.0  2.000  3.200
    adder16              area  ripple      2900.0  2.900  4.600
    adder16              speed kit         3600.0  1.600  2.500
    adder16              speed carry_save  3600.0  1.600  2.500
    adder16              speed ripple      2900.0  2.900  4.600
    multiplier8x8_signed area  kit         5400.0  2.700  4.200
    multiplier8x8_signed area  carry_save  5500.0  2.800  4.400
    multiplier8x8_signed area  ripple      5300.0  3.200  5.000
    multiplier8x8_signed speed kit         8000.0  2.000  3.000
    multiplier8x8_signed speed carry_save  6000.0  2.200  2.850
    multiplier8x8_signed speed ripple      5400.0  3.200  5.100
    multiplier16x16      area  kit        17600.0  5.300  8.200
    multiplier16x16      area  carry_save 15400.0  4.500  7.200
    multiplier16x16      area  ripple     14800.0  6.100  9.700
    multiplier16x16      speed kit        25000.0  4.000  6.000
    multiplier16x16      speed carry_save 17500.0  3.600  6.600
    multiplier16x16      speed ripple     15600.0  6.100  9.700
    mac16x16             area  kit        19000.0  5.600  8.600
    mac16x16             area  carry_save 16300.0  4.600  7.300
    mac16x16             area  ripple     15800.0  6.300 10.000
    mac16x16             speed kit        27000.0  3.500  5.400
    mac16x16             speed carry_save 24300.0  3.500  5.940
    mac16x16             speed ripple     16600.0  6.300 10.000
}

# Scaddle cells of each form's case
set form_cells {
    kit        {}
    carry_save {scaddle_fa_1 40 scaddle_ha_1 6}
    ripple     {scaddle_fa_1 15 scaddle_ha_1 1}
}

# Clock periods of benchmark/KERNEL.sdc
set periods {
    adder16              2.0000
    multiplier8x8_signed 3.0000
    multiplier16x16      5.0000
    mac16x16             5.0000
}

set libraries {
    typ  {sg13g2_stdcell_typ_1p20V_25C scaddle_typ_1p20V_27C}
    slow {sg13g2_stdcell_slow_1p08V_125C scaddle_slow_1p08V_125C}
}

# The rows with some figures replaced, each change given as kernel,
# script, form, figure and value
proc changed {rows changes} {
    set figure_columns {area 3 typ 4 slow 5}
    set result {}
    foreach {kernel script form area typ slow} $rows {
        set row [list $kernel $script $form $area $typ $slow]
        foreach {change_kernel change_script change_form figure value} $changes {
            if {$change_kernel eq $kernel && $change_script eq $script && $change_form eq $form} {
                lset row [dict get $figure_columns $figure] $value
            }
        }
        lappend result {*}$row
    }
    return $result
}

# The figures dict that report::collect builds from these rows
proc figures_of {rows} {
    global form_cells
    set figures [dict create]
    foreach {kernel script form area typ slow} $rows {
        dict set figures $kernel $script $form [dict create \
            area $area cells [dict get $form_cells $form] typ $typ slow $slow]
    }
    return $figures
}

# Statistics and timing reports of the 24 netlists in a folder of
# their own
proc report_set {name rows} {
    global scratch periods libraries
    set folder [file join $scratch $name]
    file delete -force $folder
    foreach {kernel script form area typ slow} $rows {
        set netlist ${form}_$script
        spill [file join $folder synth $kernel $netlist.stat] \
            [string map [list @KERNEL@ $kernel @AREA@ $area] [slurp [case $form.stat]]]
        foreach {corner arrival} [list typ $typ slow $slow] {
            spill [file join $folder timing $kernel ${netlist}_$corner.rpt] [string map [list \
                @NETLIST@ $netlist @KERNEL@ $kernel @CORNER@ $corner @LIBRARIES@ [dict get $libraries $corner] \
                @PERIOD@ [dict get $periods $kernel] @ARRIVAL@ $arrival] \
                [slurp [case template_timing.rpt]]]
        }
    }
    return $folder
}

proc collected {folder} {
    report::collect [file join $folder synth] [file join $folder timing]
}

# A file of the set with one text replaced, which must be there
proc edit {path from to} {
    set data [slurp $path]
    if {[string first $from $data] < 0} {
        error "\"$from\" not found in $path"
    }
    spill $path [string map [list $from $to] $data]
}

# Target rows with the ratio as the table shows it
proc outcomes {figures} {
    lmap row [report::judge_targets $figures] {
        lassign $row kernel figure ratio target outcome
        list $kernel $figure [format %.3f $ratio] $target $outcome
    }
}

proc outcome {figures kernel figure} {
    foreach row [outcomes $figures] {
        if {[lindex $row 0] eq $kernel && [lindex $row 1] eq $figure} {
            return [lrange $row 2 end]
        }
    }
    return "no row"
}

proc table_row {table kernel script form} {
    foreach line [split $table \n] {
        if {[string match "| $kernel | $script | $form |*" $line]} {
            return $line
        }
    }
    return "no row"
}

proc run_report {args} {
    global script
    run_script $script {*}$args
}

#----------------------------------------------------------------------
# Statistics
#----------------------------------------------------------------------

test cells-1.1 {the real statistics of the adder16 ripple netlist give its Scaddle cells} -body {
    report::scaddle_cells [case adder16_ripple_area.stat] adder16
} -result {scaddle_fa_1 15 scaddle_ha_1 1}

test cells-1.2 {statistics of kit cells alone give no Scaddle cell} -body {
    set path [file join $scratch kit_only.stat]
    spill $path [string map {@KERNEL@ adder16 @AREA@ 3200.0} [slurp [case kit.stat]]]
    dict size [report::scaddle_cells $path adder16]
} -result 0

test cells-1.3 {missing statistics fail} -body {
    failure {report::scaddle_cells [file join $scratch absent.stat] adder16}
} -match glob -result {REPORT {statistics */absent.stat not found}}

test cells-1.4 {a garbled cell table line fails with the file named} -body {
    set path [file join $scratch garbled.stat]
    spill $path [string map {@KERNEL@ mac16x16 @AREA@ 24300.0} [slurp [case carry_save.stat]]]
    edit $path "scaddle_ha_1\n" "scaddle_ha_1 x2\n"
    failure {report::scaddle_cells $path mac16x16}
} -match glob -result {REPORT {*/garbled.stat: cell table line "6  130.637   scaddle_ha_1 x2" not understood}}

test cells-1.5 {cell rows short of the table's total fail} -body {
    set path [file join $scratch short.stat]
    spill $path [string map {@KERNEL@ mac16x16 @AREA@ 24300.0} [slurp [case carry_save.stat]]]
    edit $path "      112 4.21E+03 cells" "      113 4.21E+03 cells"
    failure {report::scaddle_cells $path mac16x16}
} -match glob -result {REPORT {*/short.stat: cell table counts add up to 112, not its total of 113}}

#----------------------------------------------------------------------
# Collection
#----------------------------------------------------------------------

test collect-2.1 {the whole set reads back as written} -body {
    set figures [collected [report_set whole $rows]]
    list [dict get $figures mac16x16 speed carry_save] [dict get $figures adder16 area kit] \
        [expr {$figures eq [figures_of $rows]}]
} -result {{area 24300.0 cells {scaddle_fa_1 40 scaddle_ha_1 6} typ 3.500 slow 5.940} {area 3200.0 cells {} typ 2.000 slow 3.200} 1}

test collect-2.2 {each of the 24 statistics and 48 timing reports is needed} -body {
    set folder [report_set every $rows]
    set checked 0
    set passed  {}
    foreach path [concat [glob [file join $folder synth * *.stat]] [glob [file join $folder timing * *.rpt]]] {
        file rename $path $path.away
        if {![string match "REPORT {* $path not found}" [failure {collected $folder}]]} {
            lappend passed $path
        }
        file rename $path.away $path
        incr checked
    }
    list $checked $passed
} -result {72 {}}

test collect-2.3 {missing statistics of the set fail} -body {
    set folder [report_set stat_missing $rows]
    file delete [file join $folder synth mac16x16 carry_save_speed.stat]
    failure {collected $folder}
} -match glob -result {REPORT {statistics */mac16x16/carry_save_speed.stat not found}}

test collect-2.4 {statistics without a chip area fail} -body {
    set folder [report_set stat_no_area $rows]
    edit [file join $folder synth multiplier16x16 kit_speed.stat] "Chip area for module" "Cell area for module"
    failure {collected $folder}
} -match glob -result {REPORT {*/multiplier16x16/kit_speed.stat holds 0 chip area lines, and one is needed}}

test collect-2.5 {a garbled chip area fails} -body {
    set folder [report_set stat_garbled_area $rows]
    edit [file join $folder synth multiplier16x16 kit_speed.stat] "': 25000.0" "': 25,000.0"
    failure {collected $folder}
} -match glob -result {REPORT {*/multiplier16x16/kit_speed.stat chip area "25,000.0" is not a number}}

test collect-2.6 {a garbled cell table line of the set fails} -body {
    set folder [report_set stat_garbled_line $rows]
    edit [file join $folder synth mac16x16 ripple_area.stat] "   scaddle_fa_1\n" "   scaddle fa_1\n"
    failure {collected $folder}
} -match glob -result {REPORT {*/mac16x16/ripple_area.stat: cell table line "15  517.104   scaddle fa_1" not understood}}

test collect-2.7 {a missing timing report fails} -body {
    set folder [report_set timing_missing $rows]
    file delete [file join $folder timing multiplier16x16 ripple_area_slow.rpt]
    failure {collected $folder}
} -match glob -result {REPORT {timing report */multiplier16x16/ripple_area_slow.rpt not found}}

test collect-2.8 {a timing report of the other script fails} -body {
    set folder [report_set timing_script $rows]
    edit [file join $folder timing mac16x16 kit_speed_typ.rpt] "kit_speed" "kit_area"
    failure {collected $folder}
} -match glob -result {REPORT {*/mac16x16/kit_speed_typ.rpt is of netlist kit_area, not kit_speed}}

test collect-2.9 {a timing report of another form fails} -body {
    set folder [report_set timing_form $rows]
    edit [file join $folder timing mac16x16 carry_save_speed_slow.rpt] "carry_save_speed" "ripple_speed"
    failure {collected $folder}
} -match glob -result {REPORT {*/mac16x16/carry_save_speed_slow.rpt is of netlist ripple_speed, not carry_save_speed}}

test collect-2.10 {a timing report of the other corner fails} -body {
    set folder [report_set timing_corner $rows]
    edit [file join $folder timing multiplier8x8_signed carry_save_speed_slow.rpt] "corner           slow" "corner           typ"
    failure {collected $folder}
} -match glob -result {REPORT {*/multiplier8x8_signed/carry_save_speed_slow.rpt is of corner typ, not slow}}

test collect-2.11 {a garbled arrival fails} -body {
    set folder [report_set timing_garbled $rows]
    edit [file join $folder timing mac16x16 carry_save_speed_typ.rpt] "3.500" "3.5o0"
    failure {collected $folder}
} -match glob -result {REPORT {*/mac16x16/carry_save_speed_typ.rpt arrival_ns "3.5o0" is not a number}}

test collect-2.12 {a report without the arrival fails} -body {
    set folder [report_set timing_no_arrival $rows]
    edit [file join $folder timing adder16 ripple_speed_slow.rpt] "arrival_ns " "arrival_at "
    failure {collected $folder}
} -match glob -result {REPORT {*/adder16/ripple_speed_slow.rpt has no arrival_ns}}

test collect-2.13 {a zero arrival fails} -body {
    set folder [report_set timing_zero $rows]
    edit [file join $folder timing multiplier8x8_signed kit_speed_slow.rpt] "3.000" "0.000"
    failure {collected $folder}
} -match glob -result {REPORT {*/multiplier8x8_signed/kit_speed_slow.rpt arrival_ns 0.000 is not positive}}

test collect-2.14 {statistics of another kernel fail} -body {
    set folder [report_set stat_kernel $rows]
    file copy -force [file join $folder synth adder16 kit_speed.stat] [file join $folder synth mac16x16 kit_speed.stat]
    failure {collected $folder}
} -match glob -result {REPORT {*/mac16x16/kit_speed.stat is of module adder16, not mac16x16}}

# mac16x16 and multiplier16x16 share a period, so only the design line
# tells their reports apart
test collect-2.15 {a timing report of another kernel fails} -body {
    set folder [report_set timing_kernel $rows]
    file copy -force [file join $folder timing multiplier16x16 kit_speed_typ.rpt] \
        [file join $folder timing mac16x16 kit_speed_typ.rpt]
    failure {collected $folder}
} -match glob -result {REPORT {*/mac16x16/kit_speed_typ.rpt is of design multiplier16x16, not mac16x16}}

test collect-2.16 {a timing report without its design fails} -body {
    set folder [report_set timing_no_design $rows]
    edit [file join $folder timing adder16 kit_area_typ.rpt] "design           adder16\n" ""
    failure {collected $folder}
} -match glob -result {REPORT {*/adder16/kit_area_typ.rpt has no design}}

#----------------------------------------------------------------------
# Targets
#----------------------------------------------------------------------

# Outcomes of the rows as they stand
set default_outcomes [list \
    {multiplier8x8_signed area 0.750 0.85 met}   \
    {multiplier8x8_signed typ 1.100 1.00 missed} \
    {multiplier8x8_signed slow 0.950 1.00 met}   \
    {multiplier16x16 area 0.700 0.85 met}        \
    {multiplier16x16 typ 0.900 1.00 met}         \
    {multiplier16x16 slow 1.100 1.00 missed}     \
    {mac16x16 area 0.900 0.85 missed}            \
    {mac16x16 typ 1.000 1.00 met}                \
    {mac16x16 slow 1.100 1.00 missed}]

test target-3.1 {the carry_save form under the speed script is judged on the three multiplying kernels} -body {
    outcomes [figures_of $rows]
} -result $default_outcomes

test target-3.2 {an area ratio of exactly 0.85 meets its target} -body {
    outcome [figures_of [changed $rows {
        multiplier8x8_signed speed kit        area 100.0
        multiplier8x8_signed speed carry_save area 85.0
    }]] multiplier8x8_signed area
} -result {0.850 0.85 met}

test target-3.3 {an area ratio just above 0.85 misses its target} -body {
    outcome [figures_of [changed $rows {
        multiplier8x8_signed speed kit        area 100.0
        multiplier8x8_signed speed carry_save area 85.1
    }]] multiplier8x8_signed area
} -result {0.851 0.85 missed}

test target-3.4 {a typical delay ratio of exactly 1.00 meets its target} -body {
    outcome [figures_of [changed $rows {
        multiplier16x16 speed kit        typ 4.000
        multiplier16x16 speed carry_save typ 4.000
    }]] multiplier16x16 typ
} -result {1.000 1.00 met}

test target-3.5 {a typical delay ratio just above 1.00 misses its target} -body {
    outcome [figures_of [changed $rows {
        multiplier16x16 speed kit        typ 4.000
        multiplier16x16 speed carry_save typ 4.001
    }]] multiplier16x16 typ
} -result {1.000 1.00 missed}

test target-3.6 {a slow delay ratio of exactly 1.00 meets its target} -body {
    outcome [figures_of [changed $rows {
        mac16x16 speed kit        slow 5.400
        mac16x16 speed carry_save slow 5.400
    }]] mac16x16 slow
} -result {1.000 1.00 met}

test target-3.7 {a slow delay ratio just above 1.00 misses its target} -body {
    outcome [figures_of [changed $rows {
        mac16x16 speed kit        slow 5.400
        mac16x16 speed carry_save slow 5.401
    }]] mac16x16 slow
} -result {1.000 1.00 missed}

test target-3.8 {the area ratio is the form's over the kit's, in both orders} -body {
    list [outcome [figures_of [changed $rows {
            multiplier16x16 speed kit        area 4000.0
            multiplier16x16 speed carry_save area 3000.0
        }]] multiplier16x16 area] \
        [outcome [figures_of [changed $rows {
            multiplier16x16 speed kit        area 3000.0
            multiplier16x16 speed carry_save area 4000.0
        }]] multiplier16x16 area]
} -result {{0.750 0.85 met} {1.333 0.85 missed}}

test target-3.9 {the delay ratios are the form's over the kit's, in both orders} -body {
    set faster [figures_of [changed $rows {
        mac16x16 speed kit        typ 2.000
        mac16x16 speed carry_save typ 1.800
        mac16x16 speed kit        slow 3.000
        mac16x16 speed carry_save slow 2.400
    }]]
    set slower [figures_of [changed $rows {
        mac16x16 speed kit        typ 1.800
        mac16x16 speed carry_save typ 2.000
        mac16x16 speed kit        slow 2.400
        mac16x16 speed carry_save slow 3.000
    }]]
    list [outcome $faster mac16x16 typ] [outcome $faster mac16x16 slow] \
        [outcome $slower mac16x16 typ] [outcome $slower mac16x16 slow]
} -result {{0.900 1.00 met} {0.800 1.00 met} {1.111 1.00 missed} {1.250 1.00 missed}}

test target-3.10 {each ratio is over the kit of the same kernel under the speed script} -body {
    outcomes [figures_of [changed $rows {
        multiplier8x8_signed area  kit area 1.0
        multiplier8x8_signed area  kit typ  0.001
        multiplier8x8_signed area  kit slow 0.001
        adder16              speed kit area 1.0
        adder16              speed kit typ  0.001
        adder16              speed kit slow 0.001
    }]]
} -result $default_outcomes

test target-3.11 {the ripple form and the area script leave the outcomes alone} -body {
    outcomes [figures_of [changed $rows {
        multiplier16x16 speed ripple     area 99999.0
        multiplier16x16 speed ripple     typ  99.000
        multiplier16x16 area  carry_save area 99999.0
        multiplier16x16 area  carry_save slow 99.000
        mac16x16        speed ripple     area 1.0
        mac16x16        speed ripple     slow 0.001
    }]]
} -result $default_outcomes

test target-3.12 {the adder, which does not multiply, is not judged} -body {
    lsort -unique [lmap row [outcomes [figures_of [changed $rows {
        adder16 speed carry_save area 99999.0
    }]]] {lindex $row 0}]
} -result {mac16x16 multiplier16x16 multiplier8x8_signed}

#----------------------------------------------------------------------
# Tables
#----------------------------------------------------------------------

test table-4.1 {cells are listed by name with their counts, or as none} -body {
    list [report::cell_list {}] [report::cell_list {scaddle_ha_1 6 scaddle_fa_1 40}] \
        [report::cell_list {scaddle_fa_1 15 scaddle_ha_1 1}]
} -result {none {40 scaddle_fa_1, 6 scaddle_ha_1} {15 scaddle_fa_1, 1 scaddle_ha_1}}

test table-4.2 {the whole table, with fixed formats and ratios to the kit} -body {
    report::table [collected [report_set table $rows]]
} -result [join {
    "The table below gives, for each kernel, synthesis script and form of the adder map, the cell area from the Yosys statistics, the largest register-to-register arrival at the typical and slow corners and the Scaddle cells of the netlist. Each figure is followed by its ratio to the kit netlist of the same kernel and script."
    ""
    "| Kernel | Script | Form | Area (um2) | To kit | Typical delay (ns) | To kit | Slow delay (ns) | To kit | Scaddle cells |"
    "|---|---|---|---|---|---|---|---|---|---|"
    "| adder16 | area | kit | 3200.0 | 1.000 | 2.000 | 1.000 | 3.200 | 1.000 | none |"
    "| adder16 | area | carry_save | 3200.0 | 1.000 | 2.000 | 1.000 | 3.200 | 1.000 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"
    "| adder16 | area | ripple | 2900.0 | 0.906 | 2.900 | 1.450 | 4.600 | 1.437 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"
    "| adder16 | speed | kit | 3600.0 | 1.000 | 1.600 | 1.000 | 2.500 | 1.000 | none |"
    "| adder16 | speed | carry_save | 3600.0 | 1.000 | 1.600 | 1.000 | 2.500 | 1.000 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"
    "| adder16 | speed | ripple | 2900.0 | 0.806 | 2.900 | 1.812 | 4.600 | 1.840 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"
    "| multiplier8x8_signed | area | kit | 5400.0 | 1.000 | 2.700 | 1.000 | 4.200 | 1.000 | none |"
    "| multiplier8x8_signed | area | carry_save | 5500.0 | 1.019 | 2.800 | 1.037 | 4.400 | 1.048 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"
    "| multiplier8x8_signed | area | ripple | 5300.0 | 0.981 | 3.200 | 1.185 | 5.000 | 1.190 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"
    "| multiplier8x8_signed | speed | kit | 8000.0 | 1.000 | 2.000 | 1.000 | 3.000 | 1.000 | none |"
    "| multiplier8x8_signed | speed | carry_save | 6000.0 | 0.750 | 2.200 | 1.100 | 2.850 | 0.950 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"
    "| multiplier8x8_signed | speed | ripple | 5400.0 | 0.675 | 3.200 | 1.600 | 5.100 | 1.700 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"
    "| multiplier16x16 | area | kit | 17600.0 | 1.000 | 5.300 | 1.000 | 8.200 | 1.000 | none |"
    "| multiplier16x16 | area | carry_save | 15400.0 | 0.875 | 4.500 | 0.849 | 7.200 | 0.878 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"
    "| multiplier16x16 | area | ripple | 14800.0 | 0.841 | 6.100 | 1.151 | 9.700 | 1.183 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"
    "| multiplier16x16 | speed | kit | 25000.0 | 1.000 | 4.000 | 1.000 | 6.000 | 1.000 | none |"
    "| multiplier16x16 | speed | carry_save | 17500.0 | 0.700 | 3.600 | 0.900 | 6.600 | 1.100 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"
    "| multiplier16x16 | speed | ripple | 15600.0 | 0.624 | 6.100 | 1.525 | 9.700 | 1.617 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"
    "| mac16x16 | area | kit | 19000.0 | 1.000 | 5.600 | 1.000 | 8.600 | 1.000 | none |"
    "| mac16x16 | area | carry_save | 16300.0 | 0.858 | 4.600 | 0.821 | 7.300 | 0.849 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"
    "| mac16x16 | area | ripple | 15800.0 | 0.832 | 6.300 | 1.125 | 10.000 | 1.163 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"
    "| mac16x16 | speed | kit | 27000.0 | 1.000 | 3.500 | 1.000 | 5.400 | 1.000 | none |"
    "| mac16x16 | speed | carry_save | 24300.0 | 0.900 | 3.500 | 1.000 | 5.940 | 1.100 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"
    "| mac16x16 | speed | ripple | 16600.0 | 0.615 | 6.300 | 1.800 | 10.000 | 1.852 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"
} \n]

# By hand, 3000 / 4000 = 0.750 and 4000 / 3000 = 1.333
test table-4.3 {an area of 3000 against a kit of 4000 shows 0.750, and the reverse 1.333} -body {
    set smaller [changed $rows {
        mac16x16 speed kit        area 4000.0
        mac16x16 speed carry_save area 3000.0
    }]
    set larger [changed $rows {
        mac16x16 speed kit        area 3000.0
        mac16x16 speed carry_save area 4000.0
    }]
    list [table_row [report::table [collected [report_set hand_smaller $smaller]]] mac16x16 speed carry_save] \
        [table_row [report::table [collected [report_set hand_larger $larger]]] mac16x16 speed carry_save]
} -result [list \
    "| mac16x16 | speed | carry_save | 3000.0 | 0.750 | 3.500 | 1.000 | 5.940 | 1.100 | 40 scaddle_fa_1, 6 scaddle_ha_1 |" \
    "| mac16x16 | speed | carry_save | 4000.0 | 1.333 | 3.500 | 1.000 | 5.940 | 1.100 | 40 scaddle_fa_1, 6 scaddle_ha_1 |"]

test table-4.4 {a table ratio is over the kit of the same kernel and script} -body {
    set table [report::table [figures_of [changed $rows {
        multiplier16x16 area kit area 7700.0
        multiplier16x16 area kit typ  9.000
        multiplier16x16 area kit slow 3.600
    }]]]
    list [table_row $table multiplier16x16 area ripple] [table_row $table multiplier16x16 speed ripple] \
        [table_row $table mac16x16 area ripple]
} -result [list \
    "| multiplier16x16 | area | ripple | 14800.0 | 1.922 | 6.100 | 0.678 | 9.700 | 2.694 | 15 scaddle_fa_1, 1 scaddle_ha_1 |" \
    "| multiplier16x16 | speed | ripple | 15600.0 | 0.624 | 6.100 | 1.525 | 9.700 | 1.617 | 15 scaddle_fa_1, 1 scaddle_ha_1 |" \
    "| mac16x16 | area | ripple | 15800.0 | 0.832 | 6.300 | 1.125 | 10.000 | 1.163 | 15 scaddle_fa_1, 1 scaddle_ha_1 |"]

test table-4.5 {the whole target table} -body {
    report::target_table [report::judge_targets [figures_of $rows]]
} -result [join {
    "The table below sets the carry_save form under the speed script against its targets on every kernel that multiplies. A ratio to the kit netlist at or below its target meets it."
    ""
    "| Kernel | Figure | To kit | Target | Outcome |"
    "|---|---|---|---|---|"
    "| multiplier8x8_signed | Area | 0.750 | 0.85 | met |"
    "| multiplier8x8_signed | Typical delay | 1.100 | 1.00 | missed |"
    "| multiplier8x8_signed | Slow delay | 0.950 | 1.00 | met |"
    "| multiplier16x16 | Area | 0.700 | 0.85 | met |"
    "| multiplier16x16 | Typical delay | 0.900 | 1.00 | met |"
    "| multiplier16x16 | Slow delay | 1.100 | 1.00 | missed |"
    "| mac16x16 | Area | 0.900 | 0.85 | missed |"
    "| mac16x16 | Typical delay | 1.000 | 1.00 | met |"
    "| mac16x16 | Slow delay | 1.100 | 1.00 | missed |"
} \n]

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

test main-5.1 {-out writes both tables and a final newline} -body {
    set folder [report_set main_out $rows]
    set out [file join $scratch main_out.md]
    set result [run_report -synth [file join $folder synth] -timing [file join $folder timing] -out $out]
    set figures [figures_of $rows]
    list $result \
        [expr {[slurp $out] eq "[report::table $figures]\n\n[report::target_table [report::judge_targets $figures]]\n"}]
} -result {{0 {}} 1}

test main-5.2 {-document splices both tables between the markers} -body {
    set folder [report_set main_document $rows]
    set out [file join $scratch spliced.md]
    set result [run_report -synth [file join $folder synth] -timing [file join $folder timing] \
                    -document [case document.md] -out $out]
    set text [slurp $out]
    list $result \
        [string match "# Test benchmark\n\n## 1. Results\n\n<!-- begin benchmark/report.tcl -->\nThe table below gives*| mac16x16 | speed | ripple | 16600.0 | 0.615 | 6.300 | 1.800 | 10.000 | 1.852 | 15 scaddle_fa_1, 1 scaddle_ha_1 |\n\nThe table below sets*| mac16x16 | Slow delay | 1.100 | 1.00 | missed |\n<!-- end benchmark/report.tcl -->\n\n## 2. After\n" $text] \
        [string first "old table" $text]
} -result {{0 {}} 1 -1}

test main-5.3 {a document without the markers fails and writes nothing} -body {
    set folder [report_set main_unmarked $rows]
    set document [file join $scratch unmarked.md]
    spill $document "# Test benchmark\n\n<!-- begin block/compare.tcl -->\n<!-- end block/compare.tcl -->\n"
    set out [file join $scratch unmarked_out.md]
    list {*}[run_report -synth [file join $folder synth] -timing [file join $folder timing] \
        -document $document -out $out] [file exists $out]
} -match glob -result {1 {report: */unmarked.md: no "<!-- begin benchmark/report.tcl -->" followed by "<!-- end benchmark/report.tcl -->"} 0}

test main-5.4 {a missing report fails the run and writes nothing} -body {
    set folder [report_set main_missing $rows]
    file delete [file join $folder timing multiplier8x8_signed carry_save_speed_typ.rpt]
    set out [file join $scratch missing_out.md]
    list {*}[run_report -synth [file join $folder synth] -timing [file join $folder timing] -out $out] \
        [file exists $out]
} -match glob -result {1 {report: timing report */multiplier8x8_signed/carry_save_speed_typ.rpt not found} 0}

test main-5.5 {a missing option is a usage error} -body {
    run_report -synth a -timing b
} -result {2 {report: usage: tclsh benchmark/report.tcl -synth DIR -timing DIR -out FILE ?-document FILE?}}

test main-5.6 {an odd count of arguments is a usage error} -body {
    lindex [run_report -synth a -timing b -out] 0
} -result 2

test main-5.7 {an unknown option is a usage error} -body {
    lindex [run_report -synth a -timing b -out c -power d] 0
} -result 2

file delete -force $scratch
cleanupTests

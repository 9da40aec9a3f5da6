#======================================================================
# liberty.tcl    Liberty text of one corner's results
#======================================================================

namespace eval liberty {
    variable delay_template "delay_template_7x7"
    variable power_template "energy_template_7x7"
}

proc liberty::fail {message} {
    error $message {} CHARACTERISE
}

proc liberty::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "value \"$value\" is not a number"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::indices {values} {
    format {("%s")} [join [lmap value $values {number $value}] ", "]
}

# A table must fill the grid exactly, so that no entry is made up
proc liberty::table {name template table slews loads indent} {
    if {[llength $table] != [llength $slews]} {
        fail "$name has [llength $table] rows, not [llength $slews]"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 [indices $slews];"
    lappend lines "$pad  index_2 [indices $loads];"
    lappend lines "$pad  values ( \\"
    set rows {}
    foreach row $table {
        if {[llength $row] != [llength $loads]} {
            fail "$name has a row of [llength $row] values, not [llength $loads]"
        }
        lappend rows "$pad    \"[join [lmap value $row {number $value}] {, }]\""
    }
    lappend lines "[join $rows ", \\\n"] \\"
    lappend lines "$pad  );"
    lappend lines "$pad\}"
    join $lines \n
}

#----------------------------------------------------------------------
# Library
#----------------------------------------------------------------------

proc liberty::write {results} {
    variable delay_template
    variable power_template
    set slews $characterise::slews
    set loads $characterise::loads
    set corner [dict get $results corner]
    set data   [dict get $results corner_data]
    set name   scaddle_$corner

    set lines {}
    lappend lines "/*"
    lappend lines " * $name.lib    Scaddle timing and power at $corner"
    lappend lines " *"
    lappend lines " * Written by char/characterise.tcl from ngspice runs of the extracted"
    lappend lines " * netlists below, whose SHA-256 digests are recorded here."
    lappend lines " *"
    dict for {cell cell_data} [dict get $results cells] {
        lappend lines [format " *   %-16s %s" $cell [dict get $cell_data digest]]
    }
    lappend lines " */"
    lappend lines ""
    lappend lines "library ($name) \{"
    foreach {key value} [list \
        delay_model                    table_lookup \
        capacitive_load_unit           "(1,pf)" \
        current_unit                   "\"1uA\"" \
        leakage_power_unit             "\"1pW\"" \
        pulling_resistance_unit        "\"1kohm\"" \
        time_unit                      "\"1ns\"" \
        voltage_unit                   "\"1V\"" \
        default_cell_leakage_power     0 \
        default_fanout_load            1 \
        default_inout_pin_cap          0.006 \
        default_input_pin_cap          0.006 \
        default_output_pin_cap         0 \
        default_max_transition         [number [lindex $slews end]] \
        in_place_swap_mode             match_footprint \
        input_threshold_pct_fall       50 \
        input_threshold_pct_rise       50 \
        output_threshold_pct_fall      50 \
        output_threshold_pct_rise      50 \
        slew_derate_from_library       1 \
        slew_lower_threshold_pct_fall  20 \
        slew_lower_threshold_pct_rise  20 \
        slew_upper_threshold_pct_fall  80 \
        slew_upper_threshold_pct_rise  80 \
        nom_process                    1 \
        nom_temperature                [number [dict get $data temp]] \
        nom_voltage                    [number [dict get $data vdd]]] {
        if {[string index $value 0] eq "("} {
            lappend lines "  $key $value;"
        } else {
            lappend lines "  $key : $value;"
        }
    }
    lappend lines "  operating_conditions ($corner) \{"
    lappend lines "    process : 1;"
    lappend lines "    temperature : [number [dict get $data temp]];"
    lappend lines "    voltage : [number [dict get $data vdd]];"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $corner;"
    lappend lines "  lu_table_template ($delay_template) \{"
    lappend lines "    variable_1 : input_net_transition;"
    lappend lines "    variable_2 : total_output_net_capacitance;"
    lappend lines "    index_1 [indices $slews];"
    lappend lines "    index_2 [indices $loads];"
    lappend lines "  \}"
    lappend lines "  power_lut_template ($power_template) \{"
    lappend lines "    variable_1 : input_transition_time;"
    lappend lines "    variable_2 : total_output_net_capacitance;"
    lappend lines "    index_1 [indices $slews];"
    lappend lines "    index_2 [indices $loads];"
    lappend lines "  \}"
    dict for {cell cell_data} [dict get $results cells] {
        lappend lines [cell $cell $cell_data $slews $loads]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

#----------------------------------------------------------------------
# Cell
#----------------------------------------------------------------------

proc liberty::cell {cell data slews loads} {
    variable delay_template
    variable power_template
    set lines [list "  cell ($cell) \{"]
    lappend lines "    area : [number [dict get $data area]];"
    set leakage [dict get $data leakage]
    if {[dict size $leakage] != (1 << [llength [cells::inputs $cell]])} {
        fail "$cell has leakage for [dict size $leakage] input vectors, not every one"
    }
    lappend lines "    cell_leakage_power : [number [expr {[characterise::mean [dict values $leakage]] * 1e12}]];"
    dict for {vector power} $leakage {
        lappend lines "    leakage_power () \{"
        lappend lines "      value : [number [expr {$power * 1e12}]];"
        lappend lines "      when : \"[cells::when_text [list $vector]]\";"
        lappend lines "    \}"
    }

    foreach output [cells::outputs $cell] {
        lappend lines "    pin ($output) \{"
        lappend lines "      direction : output;"
        lappend lines "      function : \"[cells::function $cell $output]\";"
        lappend lines "      min_capacitance : [number [lindex $loads 0]];"
        lappend lines "      max_capacitance : [number [lindex $loads end]];"
        set arcs [lmap arc [dict get $data arcs] {
            if {[dict get $arc output] ne $output} continue
            set arc
        }]
        if {![llength $arcs]} {
            fail "$cell output $output has no timing arc"
        }
        foreach arc $arcs {
            set name "$cell $output from [dict get $arc pin]"
            lappend lines "      timing () \{"
            lappend lines "        related_pin : \"[dict get $arc pin]\";"
            if {[llength [dict get $arc when]]} {
                lappend lines "        when : \"[cells::when_text [dict get $arc when]]\";"
                lappend lines "        sdf_cond : \"[cells::sdf_text [dict get $arc when]]\";"
            }
            lappend lines "        timing_sense : [dict get $arc sense];"
            lappend lines "        timing_type : combinational;"
            foreach group {cell_rise rise_transition cell_fall fall_transition} {
                if {![dict exists $arc $group]} {
                    fail "$name has no $group table"
                }
                lappend lines [table $group $delay_template [dict get $arc $group] $slews $loads 8]
            }
            lappend lines "      \}"
        }
        foreach arc $arcs {
            set name "$cell $output from [dict get $arc pin]"
            lappend lines "      internal_power () \{"
            lappend lines "        related_pin : \"[dict get $arc pin]\";"
            if {[llength [dict get $arc when]]} {
                lappend lines "        when : \"[cells::when_text [dict get $arc when]]\";"
            }
            foreach group {rise_power fall_power} {
                if {![dict exists $arc $group]} {
                    fail "$name has no $group table"
                }
                lappend lines [table $group $power_template [dict get $arc $group] $slews $loads 8]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    foreach input [cells::inputs $cell] {
        if {![dict exists $data pins $input]} {
            fail "$cell input $input has no capacitance"
        }
        set pin [dict get $data pins $input]
        set rise [expr {[dict get $pin rise] * 1e12}]
        set fall [expr {[dict get $pin fall] * 1e12}]
        lappend lines "    pin ($input) \{"
        lappend lines "      direction : input;"
        lappend lines "      max_transition : [number [lindex $slews end]];"
        lappend lines "      capacitance : [number [expr {($rise + $fall) / 2.0}]];"
        lappend lines "      rise_capacitance : [number $rise];"
        lappend lines "      rise_capacitance_range ([join [lmap value [dict get $pin rise_range] {number [expr {$value * 1e12}]}] {, }]);"
        lappend lines "      fall_capacitance : [number $fall];"
        lappend lines "      fall_capacitance_range ([join [lmap value [dict get $pin fall_range] {number [expr {$value * 1e12}]}] {, }]);"
        lappend lines "    \}"
    }
    lappend lines "  \}"
    join $lines \n
}

#======================================================================
# stage_delay.test    Tests of the stage-delay study study/stage_delay.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root study stage_delay.tcl]
set cases   [file join $root tests cases stage_delay]
set scratch [file join /tmp stage_delay_test_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(SCADDLE_JOBS) 2
source $script
source [file join $root char liberty_read.tcl]

set extracted [file join $root build extracted]
set typical   [dict create corner typ_1p20V_27C section mos_tt vdd 1.20 temp 27 tag typ_1p20V_27C/27C]

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

# Exit code and output of one stage_delay.tcl run, with env changes
# given as pairs; an empty value unsets the variable
proc run_study {changes args} {
    global script
    set saved [dict create]
    foreach {name value} $changes {
        dict set saved $name [expr {[info exists ::env($name)] ? $::env($name) : {}}]
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        run_script $script {*}$args
    } finally {
        dict for {name value} $saved {
            if {$value eq {}} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) $value
            }
        }
    }
}

# Table of constant value at every step of 0.05 V from low to high
proc flat {low high value} {
    set table {}
    for {set j [expr {round($low * 20)}]} {$j <= round($high * 20)} {incr j} {
        lappend table [list [expr {$j / 20.0}] $value]
    }
    return $table
}

proc with_point {table v value} {
    lmap point $table {
        if {abs([lindex $point 0] - $v) < 1e-9} {
            list [lindex $point 0] $value
        } else {
            set point
        }
    }
}

# Crossings of a chain whose every stage takes 50 ps, with each node
# settled at its rail, and changes given as key value pairs
proc chain_values {changes} {
    set values {}
    foreach edge {rise fall} start {1e-10 1.6e-9} {
        for {set k 0} {$k <= 4} {incr k} {
            dict set values ${edge}_c${k}_t [expr {$start + $k * 100e-12}]
            dict set values ${edge}_c${k}_v [expr {$edge eq "rise" ? 1.2 : 0.0}]
            if {$k < 4} {
                dict set values ${edge}_m${k}_t [expr {$start + $k * 100e-12 + 50e-12}]
                dict set values ${edge}_m${k}_v [expr {$edge eq "rise" ? 0.0 : 1.2}]
            }
        }
    }
    dict merge $values $changes
}

set case_chain [dict create name case_chain path {cob CO} inner_net cob carry_out CO]

# Crossings of a chain of one inverting stage a bit, whose carries
# alternate, each bit taking rise_delay when its output rises and
# fall_delay when it falls, with each node settled at its rail
proc single_values {rise_delay fall_delay changes} {
    set values {}
    foreach window {rise fall} start {1e-10 1.6e-9} {
        set time $start
        for {set k 0} {$k <= 4} {incr k} {
            set high [expr {($window eq "rise") == ($k % 2 == 0)}]
            dict set values ${window}_c${k}_t $time
            dict set values ${window}_c${k}_v [expr {$high ? 1.2 : 0.0}]
            set time [expr {$time + ($high ? $fall_delay : $rise_delay)}]
        }
    }
    dict merge $values $changes
}

set case_single [dict create name case_single path Y carry_out Y alternating 1]

# Flat C(V) of 1 fF and flat I(V) of a chain of one stage a bit, by
# edge and parity
proc single_tables {currents} {
    set result {}
    dict for {edge by_parity} $currents {
        dict for {parity current} $by_parity {
            dict set result $edge $parity [dict create outer_c [flat 0 1.2 1e-15] outer_i [flat 0 1.2 $current]]
        }
    }
    return $result
}

proc gap_row {estimate transient where} {
    dict create chain case_chain bit 1 stage $where corner typ_1p20V_27C temp 27 edge rise \
        estimate $estimate transient $transient
}

# A job whose folder holds an ngspice log of the given value lines,
# or no log at all
proc log_job {name values expected} {
    global scratch
    set folder [file join $scratch logs $name]
    file delete -force $folder
    file mkdir $folder
    if {$values ne "absent"} {
        set lines [list "Circuit: * stage_delay case" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        lappend lines {*}$values "Note: Simulation executed from .control section"
        spill [file join $folder ngspice.log] [join $lines \n]\n
    }
    dict create name $name folder $folder expected $expected
}

set log_keys {m_rise_q0 m_rise_count rise_c1_t}

#----------------------------------------------------------------------
# Integral of C/I
#----------------------------------------------------------------------

test transit-1.1 {constant C and I give C times the swing over I} -body {
    format %.6g [benches::transit [flat 0 1.2 1e-15] [flat 0 1.2 1e-6] 1.2 0.6 case]
} -result 6e-10

test transit-1.2 {the range may be given in either order} -body {
    expr {[benches::transit [flat 0 1.2 2e-15] [flat 0 1.2 1e-6] 0.6 0.0 case]
        == [benches::transit [flat 0 1.2 2e-15] [flat 0 1.2 1e-6] 0.0 0.6 case]}
} -result 1

test transit-1.3 {tables that end at the range's ends are enough} -body {
    format %.6g [benches::transit [flat 0.6 1.2 1e-15] [flat 0.6 1.2 1e-6] 1.2 0.6 case]
} -result 6e-10

test transit-1.4 {a C(V) table one step short of the rail fails} -body {
    failure {benches::transit [flat 0.6 1.15 1e-15] [flat 0 1.2 1e-6] 1.2 0.6 case}
} -result {case: the C(V) table covers 0.6000 V to 1.1500 V, not the range 0.6000 V to 1.2000 V}

test transit-1.5 {an I(V) table one step short of half the supply fails} -body {
    failure {benches::transit [flat 0 1.2 1e-15] [flat 0.65 1.2 1e-6] 1.2 0.6 case}
} -result {case: the I(V) table covers 0.6500 V to 1.2000 V, not the range 0.6000 V to 1.2000 V}

test transit-1.6 {a current of zero inside the range fails} -body {
    failure {benches::transit [flat 0 1.2 1e-15] [with_point [flat 0 1.2 1e-6] 0.9 0.0] 1.2 0.6 case}
} -result {case: the current is 0 A at 0.9000 V, inside the range 0.6000 V to 1.2000 V}

test transit-1.7 {a current of zero at the range's end fails} -body {
    failure {benches::transit [flat 0 1.2 1e-15] [with_point [flat 0 1.2 1e-6] 0.6 0.0] 1.2 0.6 case}
} -result {case: the current is 0 A at 0.6000 V, inside the range 0.6000 V to 1.2000 V}

test transit-1.8 {a current of zero one step past the range's end is not used} -body {
    format %.6g [benches::transit [flat 0 1.2 1e-15] [with_point [flat 0 1.2 1e-6] 0.55 0.0] 1.2 0.6 case]
} -result 6e-10

test transit-1.9 {a current that turns negative inside the range fails} -body {
    failure {benches::transit [flat 0 1.2 1e-15] [with_point [flat 0 1.2 1e-6] 1.2 -1e-9] 1.2 0.6 case}
} -result {case: the current is -1e-09 A at 1.2000 V, inside the range 0.6000 V to 1.2000 V}

test transit-1.10 {a garbled table value fails} -body {
    failure {benches::transit [with_point [flat 0 1.2 1e-15] 0.3 1e-15x] [flat 0 1.2 1e-6] 1.2 0.6 case}
} -result {case, C(V): table point "0.3 1e-15x" holds a value that is not a finite number}

test transit-1.11 {table voltages that do not rise fail} -body {
    failure {benches::transit [flat 0 1.2 1e-15] [lreverse [flat 0 1.2 1e-6]] 1.2 0.6 case}
} -result {case, I(V): table voltages do not rise (1.2 then 1.15)}

# A current that falls linearly to zero at the rail gives a log
test transit-1.12 {C/I of a linear current matches its integral in closed form} -body {
    set current [lmap point [flat 0 1.2 0] {list [lindex $point 0] [expr {1e-6 * (1.2 - [lindex $point 0])}]}]
    set exact [expr {1e-15 / 1e-6 * log(0.6 / 0.1)}]
    set error [expr {[benches::transit [flat 0 1.2 1e-15] $current 0.6 1.1 case] / $exact - 1.0}]
    expr {$error > 0 && $error < 0.05}
} -result 1

#----------------------------------------------------------------------
# Tables from the logs
#----------------------------------------------------------------------

test tables-2.1 {a rising ramp's charge gives C over each window, half windows at the rails} -body {
    set values {}
    for {set j 0} {$j <= 40} {incr j} {
        dict set values t_q$j [expr {($j == 0 || $j == 40) ? -1.5e-17 : -3e-17}]
    }
    set table [benches::charge_table $values t rise 1.2 case]
    list [llength $table] [lmap point [lrange $table 0 1] {format "%.3f %.4g" {*}$point}] \
        [format %.4g [benches::mean_capacitance $table 1.2]]
} -result {41 {{0.000 1e-15} {0.030 1e-15}} 1e-15}

test tables-2.2 {a charge of the wrong sign fails} -body {
    set values {}
    for {set j 0} {$j <= 40} {incr j} {
        dict set values t_q$j -3e-17
    }
    failure {benches::charge_table $values t fall 1.2 case}
} -result {case: the ramp drew a charge of -3e-17 C at 0.0000 V, not a positive one}

proc sweep_values {count shift} {
    set values [dict create t_count $count]
    for {set j 0} {$j <= 40} {incr j} {
        dict set values t_v$j [expr {1.2 * $j / 40 + ($j == 7 ? $shift : 0.0)}]
        dict set values t_i$j -2e-4
    }
    return $values
}

test tables-2.3 {a pull-down's current turns positive} -body {
    format "%.4f %.4g" {*}[lindex [benches::current_table [sweep_values 41 0.0] t fall 1.2 case] 7]
} -result {0.2100 0.0002}

test tables-2.4 {a sweep with a point missing fails} -body {
    failure {benches::current_table [sweep_values 40 0.0] t fall 1.2 case}
} -result {case: the sweep has 40 points, not 41}

test tables-2.5 {a sweep point just past a millionth of the supply off its grid voltage fails} -body {
    failure {benches::current_table [sweep_values 41 1.3e-6] t fall 1.2 case}
} -result {case: sweep point 7 stands at 0.210001 V, not 0.21 V}

test tables-2.6 {a sweep point just inside a millionth of the supply off its grid voltage passes} -body {
    llength [benches::current_table [sweep_values 41 1.1e-6] t fall 1.2 case]
} -result 41

test logs-2.7 {a complete log gives every value} -body {
    deck::job_values [log_job complete {"value m_rise_q0 -1.234E-16" "value m_rise_count 41" "value rise_c1_t 2.5E-10"} \
        $log_keys] benches::describe
} -result {m_rise_q0 -1.234E-16 m_rise_count 41 rise_c1_t 2.5E-10}

test logs-2.8 {a missing log fails} -body {
    failure {deck::job_values [log_job absent absent {m_rise_q0}] benches::describe}
} -match glob -result {job absent: log */logs/absent/ngspice.log not found}

test logs-2.9 {a garbled value fails} -body {
    failure {deck::job_values [log_job garbled {"value m_rise_q0 -1.234E-16" "value m_rise_count 41"
        "value rise_c1_t 2.5E-1O"} $log_keys] benches::describe}
} -match glob -result {job garbled: no value for rise_c1_t in */garbled/ngspice.log, so a measure failed, its window was too\
    short or the log is cut short (1 of 3 values missing)}

test logs-2.10 {a measure that printed nothing fails though ngspice went on} -body {
    failure {deck::job_values [log_job missing {"value m_rise_q0 -1.234E-16" "value rise_c1_t 2.5E-10"} $log_keys] \
        benches::describe}
} -match glob -result {job missing: no value for m_rise_count in */missing/ngspice.log, so a measure failed, its window was too\
    short or the log is cut short (1 of 3 values missing)}

test logs-2.11 {a warning written into a value's line fails} -body {
    failure {deck::job_values [log_job interleaved {"value m_rise_q0 -1.234E-16" "value m_rise_count 41"
        "value rise_c1_t 2.5E-1Warning: singular matrix:  check node xload.pullup_and" "0"} $log_keys] \
        benches::describe}
} -match glob -result {job interleaved: no value for rise_c1_t in *}

#----------------------------------------------------------------------
# Chain transient
#----------------------------------------------------------------------

test transient-3.1 {stage and bit delays of each bit} -body {
    set delays [stage_delay::transient_delays $case_chain $typical [chain_values {}]]
    lmap edge {rise fall} {
        lmap stage {cob CO bit} {format %.1f [expr {[dict get $delays 2 $stage $edge] * 1e12}]}
    }
} -result {{50.0 50.0 100.0} {50.0 50.0 100.0}}

test transient-3.2 {a node just inside 2% of its rail when the window closes passes} -body {
    set delays [stage_delay::transient_delays $case_chain $typical [chain_values {rise_c4_v 1.1761}]]
    dict size $delays
} -result 4

test transient-3.3 {a node just past 2% of its rail when the window closes fails} -body {
    failure {stage_delay::transient_delays $case_chain $typical [chain_values {rise_c4_v 1.1759}]}
} -result {case_chain chain at typ_1p20V_27C/27C: node c4 stands at 1.1759 V against 1.20 V when the rise window closes, so the window is too short}

test transient-3.4 {a carry-bar that has not settled on the falling edge fails} -body {
    failure {stage_delay::transient_delays $case_chain $typical [chain_values {fall_m2_v 1.17}]}
} -result {case_chain chain at typ_1p20V_27C/27C: node m2 stands at 1.1700 V against 1.20 V when the fall window closes, so the window is too short}

test transient-3.5 {a stage that crosses before its input fails} -body {
    failure {stage_delay::transient_delays $case_chain $typical [chain_values {rise_m1_t 1.9e-10}]}
} -result {case_chain chain at typ_1p20V_27C/27C: bit 1 stage cob crosses half swing 10.0 ps before its input on the rise edge}

test transient-3.6 {each bit of one stage is named by its own output edge} -body {
    set delays [stage_delay::transient_delays $case_single $typical [single_values 40e-12 60e-12 {}]]
    lmap k {0 1 2} {
        lmap key {{Y rise} {Y fall} {bit rise} {bit fall}} {
            format %.1f [expr {[dict get $delays $k {*}$key] * 1e12}]
        }
    }
} -result {{40.0 60.0 40.0 60.0} {40.0 60.0 40.0 60.0} {40.0 60.0 40.0 60.0}}

test transient-3.7 {an odd carry just inside 2% of its low rail when the rise window closes passes} -body {
    dict size [stage_delay::transient_delays $case_single $typical [single_values 40e-12 60e-12 {rise_c1_v 0.0239}]]
} -result 4

test transient-3.8 {an odd carry just past 2% of its low rail when the rise window closes fails} -body {
    failure {stage_delay::transient_delays $case_single $typical [single_values 40e-12 60e-12 {rise_c1_v 0.0241}]}
} -result {case_single chain at typ_1p20V_27C/27C: node c1 stands at 0.0241 V against 0.00 V when the rise window closes, so the window is too short}

test transient-3.9 {a bit of one stage that crosses before its input fails, named by its output edge} -body {
    failure {stage_delay::transient_delays $case_single $typical [single_values 40e-12 60e-12 {fall_c2_t 1.63e-9}]}
} -result {case_single chain at typ_1p20V_27C/27C: bit 1 stage Y crosses half swing 10.0 ps before its input on the fall edge}

#----------------------------------------------------------------------
# Estimate of a chain of one stage a bit
#----------------------------------------------------------------------

# By hand, with C = 1 fF, a head of 0.6 V and a tail of 0.48 V: the
# head is 0.6 fF V / I and the tail 0.48 fF V / I, so a rise head at
# parity 0 and 10 uA is 60 ps. Bit 0 adds the ramp's 12.4 ps. A later
# bit's input part is the tail of the carry before, driven by the
# other parity on the other edge, so bit 1 rise is the fall tail at
# parity 0 (12 ps) plus the rise head at parity 1 (30 ps).
set hand_currents {rise {0 1e-5 1 2e-5} fall {0 4e-5 1 8e-5}}

test estimate-9.1 {the bits of an alternating chain of one stage against a hand calculation} -body {
    set estimates [stage_delay::single_estimates $case_single $typical [single_tables $hand_currents]]
    lmap edge {rise fall} {
        lmap k {0 1 2 3} {format %.1f [expr {[dict get $estimates $edge bits $k bit] * 1e12}]}
    }
} -result {{72.4 42.0 66.0 42.0} {27.4 55.5 39.0 55.5}}

test estimate-9.2 {a stage of one bit counts as the whole bit} -body {
    set estimates [stage_delay::single_estimates $case_single $typical [single_tables $hand_currents]]
    lmap k {0 1 2 3} {expr {[dict get $estimates rise bits $k Y] == [dict get $estimates rise bits $k bit]}}
} -result {1 1 1 1}

test estimate-9.3 {a chain of one stage with one side state takes the same estimate at every later bit} -body {
    set chain [dict replace $case_single alternating 0]
    set estimates [stage_delay::single_estimates $chain $typical [single_tables {rise {0 1e-5} fall {0 4e-5}}]]
    lmap edge {rise fall} {
        lmap k {0 1 2 3} {format %.1f [expr {[dict get $estimates $edge bits $k bit] * 1e12}]}
    }
} -result {{72.4 72.0 72.0 72.0} {27.4 63.0 63.0 63.0}}

test estimate-9.4 {a missing parity fails} -body {
    failure {stage_delay::single_estimates $case_single $typical [single_tables {rise {0 1e-5} fall {0 4e-5}}]}
} -result {key "1" not known in dictionary}

#----------------------------------------------------------------------
# Largest gap
#----------------------------------------------------------------------

test gap-4.1 {the larger gap wins when it comes second} -body {
    dict get [stage_delay::largest_gap [list [gap_row 110e-12 100e-12 first] [gap_row 130e-12 100e-12 second]]] stage
} -result second

test gap-4.2 {the larger gap wins when it comes first} -body {
    dict get [stage_delay::largest_gap [list [gap_row 130e-12 100e-12 first] [gap_row 110e-12 100e-12 second]]] stage
} -result first

test gap-4.3 {an estimate short of the transient counts by its share} -body {
    dict get [stage_delay::largest_gap [list [gap_row 140e-12 100e-12 first] [gap_row 50e-12 100e-12 second]]] stage
} -result second

test gap-4.4 {no row fails} -body {
    failure {stage_delay::largest_gap {}}
} -result {no row to compare}

test gap-4.5 {the range of ratios with the least first} -body {
    format "%.3f %.3f" {*}[stage_delay::ratio_range [list [gap_row 90e-12 100e-12 a] [gap_row 120e-12 100e-12 b] [gap_row 110e-12 100e-12 c]]]
} -result {0.900 1.200}

test gap-4.6 {the range of ratios with the greatest first} -body {
    format "%.3f %.3f" {*}[stage_delay::ratio_range [list [gap_row 120e-12 100e-12 a] [gap_row 110e-12 100e-12 b] [gap_row 90e-12 100e-12 c]]]
} -result {0.900 1.200}

test gap-4.7 {no row to range fails} -body {
    failure {stage_delay::ratio_range {}}
} -result {no row to compare}

#----------------------------------------------------------------------
# Netlists and decks
#----------------------------------------------------------------------

set buffer [benches::cell [file join $cases case_buffer.spice] case_buffer]

test netlist-5.1 {wiring counts every element to another node and none within the net} -body {
    list [format %.3g [benches::wiring $buffer mid]] [format %.3g [benches::wiring $buffer Y]]
} -result {4.4e-16 5.4e-16}

test netlist-5.2 {a net with no extracted capacitance fails} -body {
    failure {benches::wiring $buffer A__t9}
} -result {case_buffer: no extracted capacitance on net A__t9}

test netlist-5.3 {an input with neither a level nor a node fails} -body {
    failure {benches::instance probe $buffer case_buffer {} {}}
} -result {probe: input A of case_buffer has no level and no node}

test netlist-5.4 {an open output gets a node of its own} -body {
    benches::instance probe $buffer case_buffer {A 1} {}
} -result {xprobe probe_Y VDD VDD VSS case_buffer}

set fa_chain [stage_delay::chain $extracted scaddle_fa_1 CO]

test netlist-5.5 {the full adder's carry path is cob then CO} -body {
    list [dict get $fa_chain inner_net] [dict get $fa_chain carry_out] [dict get $fa_chain inner inputs]
} -result {cob CO {A B C}}

test netlist-5.6 {a carry output that the cell lacks fails} -body {
    failure {stage_delay::chain $extracted scaddle_fa_1 X}
} -result {scaddle_fa_1 has no output X}

set single_chain [stage_delay::chain $cases case_majority Y 1 case_majority]

test netlist-5.10 {a cell of one stage has only its carry output stage on the path, and odd bits invert the sides} -body {
    list [dict get $single_chain path] [dict exists $single_chain inner_net] [stage_delay::parities $single_chain] \
        [stage_delay::side_of $single_chain 0] [stage_delay::side_of $single_chain 1] \
        [stage_delay::side_of $single_chain 2] [dict get $single_chain sum name]
} -result {Y 0 2 {A 1 B 0} {A 0 B 1} {A 1 B 0} case_majority}

test netlist-5.11 {side inputs that stop the carry fail} -body {
    set saved $stage_delay::side
    set stage_delay::side {A 0 B 0}
    try {
        failure {stage_delay::chain $cases case_majority Y 1 {}}
    } finally {
        set stage_delay::side $saved
    }
} -result {case_majority: with A at VSS and B at VSS the carry output Y is 1 at C=1, so the carry does not propagate}

test netlist-5.12 {an odd bit whose inverted sides stop the carry fails, though the even bits propagate} -body {
    list [dict get [stage_delay::chain $cases case_nand Y 0 {}] path] \
        [failure {stage_delay::chain $cases case_nand Y 1 {}}]
} -result {Y {case_nand: with A at VSS and B at VDD the carry output Y is 1 at C=1, so the carry does not propagate}}

test netlist-5.13 {a sum cell without the carry input fails} -body {
    failure {stage_delay::chain $cases case_majority Y 1 case_buffer}
} -result {case_buffer has no input C}

test netlist-5.14 {the chain of one stage alternates its sides and loads every carry with a sum cell} -body {
    set text [lindex [stage_delay::transient_deck $single_chain $typical] 0]
    list [regexp -line {^xbit1 c2 VSS VDD c1 VDD VSS case_majority$} $text] \
        [regexp -line {^xsum1 sum1_Y VSS VDD c1 VDD VSS case_majority$} $text] \
        [regexp -line {^xload c5 VDD VSS c4 VDD VSS case_majority$} $text] \
        [regexp -line {^xsum4 sum4_Y VDD VSS c4 VDD VSS case_majority$} $text] \
        [regexp -line {^meas tran rise_c1_t when v\(c1\)=0.6 fall=last } $text] \
        [regexp -line {^meas tran fall_c2_t when v\(c2\)=0.6 fall=last } $text] \
        [regexp -all -line {^meas tran \S+_m} $text]
} -result {1 1 1 1 1 1 0}

test netlist-5.15 {the charge and current benches of one stage hold each parity with the next bit's sides} -body {
    set charges  [lindex [stage_delay::charges_deck $single_chain $typical] 0]
    set currents [lindex [stage_delay::currents_deck $single_chain $typical] 0]
    list [regexp -line {^xqo1_rise lqo1_rise VSS VDD VSS VDD VSS rqo1_rise iso_outer$} $charges] \
        [regexp -line {^xlqo1_rise lqo1_rise_Y VDD VSS lqo1_rise VDD VSS case_majority$} $charges] \
        [regexp -line {^xlso1_rise lso1_rise_Y VDD VSS lqo1_rise VDD VSS case_majority$} $charges] \
        [regexp -line {^xio0_fall io0_fall_Y VDD VSS VDD VDD VSS VDD kio0_fall cut_outer$} $currents]
} -result {1 1 1 1}

# ngspice exits 0 when a measure fails, so every echoed value must be
# one the reader expects and every expected value echoed
foreach {number kind} {5.16 transient 5.17 charges 5.18 currents} {
    test netlist-$number "the $kind deck of one stage a bit echoes exactly the values expected" -body {
        lassign [stage_delay::${kind}_deck $single_chain $typical] text expected
        set echoed [regexp -all -inline -line {^echo value (\S+) \$&\1$} $text]
        set names [lmap {line name} $echoed {set name}]
        list [expr {[llength $names] == [llength $expected]}] [expr {[lsort $names] eq [lsort $expected]}] \
            [expr {[llength $expected] > 0}]
    } -result {1 1 1}
}

foreach {number kind} {5.7 transient 5.8 charges 5.9 currents} {
    test netlist-$number "the $kind deck echoes exactly the values expected" -body {
        lassign [stage_delay::${kind}_deck $fa_chain $typical] text expected
        set echoed [regexp -all -inline -line {^echo value (\S+) \$&\1$} $text]
        set names [lmap {line name} $echoed {set name}]
        list [expr {[llength $names] == [llength $expected]}] [expr {[lsort $names] eq [lsort $expected]}] \
            [expr {[llength $expected] > 0}]
    } -result {1 1 1}
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

set report [file join $scratch run stage_delay.md]
set data   [file join $scratch run stage_delay.tsv]
set work   [file join $scratch run work]

test command-6.1 {an unknown option fails} -body {
    run_study {} -kit nokit
} -result {1 {stage_delay: usage: tclsh study/stage_delay.tcl ?-out REPORT? ?-data TSV? ?-work FOLDER? ?-extracted FOLDER? ?-chains CELLS? ?-corners CORNERS? ?-temps TEMPS?}}

test command-6.2 {an unknown chain fails} -body {
    run_study {} -out $report -data $data -work $work -chains scaddle_xor2_2
} -result {1 {stage_delay: no chain of scaddle_xor2_2 (known: scaddle_fa_1, scaddle_maj3_1, scaddle_maji3_1)}}

test command-6.3 {a missing netlist fails} -body {
    run_study {} -out $report -data $data -work $work -extracted [file join $scratch nokit]
} -match glob -result {1 {stage_delay: extracted netlist */nokit/scaddle_fa_1.spice not found}}

test command-6.4 {a temperature that is not a number fails} -body {
    run_study {} -out $report -data $data -work $work -chains scaddle_fa_1 -temps {27 hot}
} -result {1 {stage_delay: temperature "hot" is not a whole number of degrees}}

test command-6.5 {PDK_ROOT unset fails and leaves no report} -body {
    spill $report stale
    spill $data stale
    list [run_study {PDK_ROOT {}} -out $report -data $data -work $work -chains scaddle_fa_1 -temps 27] \
        [file exists $report] [file exists $data]
} -result {{1 {stage_delay: PDK_ROOT is not set}} 0 0}

#----------------------------------------------------------------------
# Run at the typical corner
#----------------------------------------------------------------------

test run-7.1 {one chain at one temperature runs} -body {
    run_study {} -out $report -data $data -work $work -chains scaddle_fa_1 -corners typ_1p20V_27C -temps 27
} -result {0 {}}

test run-7.2 {the report opens with its generator and the data with their header} -body {
    list [lindex [split [slurp $report] \n] 0] [lindex [split [slurp $data] \n] 0]
} -result {{Generated by study/stage_delay.tcl from the extracted netlists of build/extracted. Do not edit.} {chain	bit	stage	corner	temp	edge	estimate_ps	transient_ps}}

test run-7.3 {the data hold every bit, stage and edge once, in numbers} -body {
    set rows [lrange [split [string trim [slurp $data]] \n] 1 end]
    set keys [lsort -unique [lmap row $rows {join [lrange [split $row \t] 0 5] { }}]]
    set numeric [lmap row $rows {
        lassign [lrange [split $row \t] 6 7] estimate transient
        expr {[string is double -strict $estimate] && $estimate > 0 && [string is double -strict $transient] && $transient > 0}
    }]
    list [llength $rows] [llength $keys] [lsort -unique $numeric]
} -result {24 24 1}

proc report_section {title {path {}}} {
    global report
    if {$path eq {}} {
        set path $report
    }
    set text [slurp $path]
    set start [string first $title $text]
    if {$start < 0} {
        error "no section $title in $path"
    }
    set end [string first "\n## " $text $start]
    string range $text $start [expr {$end < 0 ? "end" : $end}]
}

# Each bit's estimate is an upper bound of a kind, so it should stand
# near its transient; a factor of two either way is a fault
test run-7.4 {every bit's estimate is within a factor of two of its transient} -body {
    set rows [lrange [split [string trim [slurp $data]] \n] 1 end]
    set outside {}
    foreach row $rows {
        lassign [split $row \t] chain bit stage corner temp edge estimate transient
        if {$stage eq "bit" && ($estimate > 2.0 * $transient || $estimate < 0.5 * $transient)} {
            lappend outside $row
        }
    }
    set outside
} -result {}

# Hand check of the input share. The Liberty's pin capacitance is the
# mean over every side state at the four screening points, and the
# ramp holds the one propagating state, in which the carry-bar follows
# the input and adds its Miller charge. At the typical corner the two
# agreed within 6% when this check was written, so 20% leaves room for
# that and still fails a factor of two either way.
test hand-8.1 {the input share of C(V) matches the Liberty pin capacitance of C} -body {
    set section [report_section "Node Capacitance"]
    set shares {}
    foreach edge {rise fall} {
        regexp -line "^\\| scaddle_fa_1 \\| typ_1p20V_27C \\| 27 \\| $edge \\|.* \\| (\[0-9.\]+) \\|\$" $section - share
        lappend shares $share
    }
    set cell [liberty_read::cell [liberty_read::parse_file [file join $root lib scaddle_typ_1p20V_27C.lib]] scaddle_fa_1]
    set pin [lindex [lmap pin [liberty_read::children $cell pin] {
        if {[dict get $pin args] ne "C"} continue
        set pin
    }] 0]
    set liberty [list [expr {1e3 * [liberty_read::attribute $pin rise_capacitance]}] \
        [expr {1e3 * [liberty_read::attribute $pin fall_capacitance]}]]
    set off {}
    foreach share $shares reference $liberty edge {rise fall} {
        if {abs($share / $reference - 1.0) > 0.20} {
            lappend off "$edge $share fF against $reference fF"
        }
    }
    list [llength $shares] $off
} -result {2 {}}

# Hand check of the stage estimate of the CO inverter of scaddle_fa_1
# at typ_1p20V_27C and 27 C. The values are those that the report's
# worked section printed, C in fF and I in uA, every 0.12 V; fF / uA
# is ns per volt. The carry-bar's C(V) holds the Miller peak of the CO
# inverter between two of these points, so the coarse sum misses the
# fine one by up to a tenth; 15% leaves room for that and fails a
# factor of two or a swapped edge, whose parts differ by 1.5 and 1.2.
set hand [dict create \
    rise_input  [expr {0.12 * (13.66 / 116.89 / 2 + 18.20 / 110.89 + 8.61 / 99.74 + 8.44 / 79.05 + 8.43 / 45.68 / 2) * 1e3}] \
    rise_output [expr {0.12 * (9.63 / 233.69 / 2 + 9.93 / 227.95 + 9.93 / 221.38 + 10.08 / 213.59 + 11.12 / 203.92 \
                               + 13.76 / 191.28 / 2) * 1e3}] \
    fall_input  [expr {0.12 * (14.05 / 86.00 / 2 + 23.89 / 79.43 + 8.70 / 68.47 + 8.59 / 51.59 + 8.61 / 28.53 / 2) * 1e3}] \
    fall_output [expr {0.12 * (9.83 / 285.51 / 2 + 10.07 / 280.35 + 10.06 / 274.54 + 10.24 / 267.84 + 11.07 / 259.77 \
                               + 14.78 / 249.47 / 2) * 1e3}]]

test hand-8.2 {the estimate of an inverter matches a trapezoid sum by hand} -body {
    set section [report_section "Worked Values"]
    set rows [lrange [split [string trim [slurp $data]] \n] 1 end]
    set off {}
    foreach edge {rise fall} {
        if {![regexp "On the $edge edge the input part is (\[0-9.\]+) ps and the output part (\[0-9.\]+) ps" \
            $section - input output]} {
            error "no parts of the $edge edge in the worked values"
        }
        set row [lsearch -inline -glob $rows "scaddle_fa_1\t1\tCO\ttyp_1p20V_27C\t27\t$edge\t*"]
        if {$row eq {}} {
            error "no row of the CO stage of bit 1 on the $edge edge in $data"
        }
        set estimate [lindex [split $row \t] 6]
        set by_hand [list [dict get $hand ${edge}_input] [dict get $hand ${edge}_output]]
        lappend by_hand [expr {[lindex $by_hand 0] + [lindex $by_hand 1]}]
        foreach part {input output stage} value [list $input $output $estimate] reference $by_hand {
            if {abs($value / $reference - 1.0) > 0.15} {
                lappend off [format "%s %s %.1f ps against %.1f ps by hand" $edge $part $value $reference]
            }
        }
    }
    set off
} -result {}

#----------------------------------------------------------------------
# Alternating chain of one stage a bit
#----------------------------------------------------------------------

set single_report [file join $scratch single stage_delay.md]
set single_data   [file join $scratch single stage_delay.tsv]

proc single_rows {} {
    lrange [split [string trim [slurp $::single_data]] \n] 1 end
}

test run-7.5 {the alternating maji3_1 chain at one temperature runs} -body {
    run_study {} -out $single_report -data $single_data -work [file join $scratch single work] \
        -chains scaddle_maji3_1 -corners typ_1p20V_27C -temps 27
} -result {0 {}}

test run-7.6 {its data hold every bit once as its stage and once whole, on both edges} -body {
    set rows [single_rows]
    list [llength $rows] [lsort -unique [lmap row $rows {lindex [split $row \t] 2}]] \
        [llength [lsort -unique [lmap row $rows {join [lrange [split $row \t] 0 5] { }}]]]
} -result {16 {Y bit} 16}

test run-7.7 {every maji3_1 bit's estimate is within a factor of two of its transient} -body {
    set outside {}
    foreach row [single_rows] {
        lassign [split $row \t] chain bit stage corner temp edge estimate transient
        if {$estimate > 2.0 * $transient || $estimate < 0.5 * $transient} {
            lappend outside $row
        }
    }
    set outside
} -result {}

test run-7.8 {the report sets the per-bit transient delay of maji3_1 beside its estimate at bits 0, 1 and 2} -body {
    set section [report_section "Estimate Against Transient" $single_report]
    list [regexp -all -line {^\| typ_1p20V_27C \| 27 \| (rise|fall)( \| [0-9.]+ / [0-9.]+){3} \|$} $section] \
        [regexp -line {^\| Corner \| Temp \(C\) \| Edge \| Bit 0 \| Bit 1 \| Bit 2 \|$} $section]
} -result {2 1}

# Hand check of the estimate of bit 1 of the maji3_1 chain at
# typ_1p20V_27C and 27 C, from the values that the report's worked
# section printed, C in fF and I in uA every 0.12 V. The input part
# runs over carry c1 as bit 0 drives it, on the edge opposite to the
# bit's, and the output part over c2. The coarse sum misses the fine
# one by up to a tenth at the Miller peak of c1; 15% leaves room for
# that and fails a factor of two or an input part taken on the bit's
# own edge, which is 1.55 times larger on the rise edge.
set single_hand [dict create \
    rise_input  [expr {0.12 * (27.08 / 235.96 / 2 + 18.24 / 223.73 + 14.93 / 201.29 + 14.77 / 159.68 \
                               + 14.76 / 92.41 / 2) * 1e3}] \
    rise_output [expr {0.12 * (14.36 / 195.73 / 2 + 14.77 / 192.82 + 14.78 / 189.49 + 14.89 / 185.44 \
                               + 15.95 / 180.07 + 24.81 / 172.11 / 2) * 1e3}] \
    fall_input  [expr {0.12 * (26.13 / 170.41 / 2 + 22.38 / 157.21 + 14.69 / 135.40 + 14.47 / 101.89 \
                               + 14.49 / 56.28 / 2) * 1e3}] \
    fall_output [expr {0.12 * (14.37 / 256.66 / 2 + 14.65 / 253.46 + 14.62 / 249.83 + 14.81 / 245.60 \
                               + 15.83 / 240.31 + 28.62 / 233.01 / 2) * 1e3}]]

test hand-8.3 {the estimate of a bit of one stage matches a trapezoid sum by hand} -body {
    set section [report_section "Worked Values of scaddle_maji3_1" $single_report]
    set off {}
    foreach edge {rise fall} {
        if {![regexp "On the $edge edge the input part is (\[0-9.\]+) ps and the output part (\[0-9.\]+) ps" \
            $section - input output]} {
            error "no parts of the $edge edge in the worked values"
        }
        set row [lsearch -inline -glob [single_rows] "scaddle_maji3_1\t1\tbit\ttyp_1p20V_27C\t27\t$edge\t*"]
        if {$row eq {}} {
            error "no row of bit 1 on the $edge edge in $single_data"
        }
        set estimate [lindex [split $row \t] 6]
        set by_hand [list [dict get $single_hand ${edge}_input] [dict get $single_hand ${edge}_output]]
        lappend by_hand [expr {[lindex $by_hand 0] + [lindex $by_hand 1]}]
        foreach part {input output bit} value [list $input $output $estimate] reference $by_hand {
            if {abs($value / $reference - 1.0) > 0.15} {
                lappend off [format "%s %s %.1f ps against %.1f ps by hand" $edge $part $value $reference]
            }
        }
    }
    set off
} -result {}

# Hand check of the input shares of the alternating chain's carries,
# the carry input of a maji3_1 and the C input of its sum cell, against
# the Liberty pin capacitance of C, with the 20% of hand-8.1
test hand-8.4 {the carry and sum input shares of the maji3_1 chain match the Liberty pin capacitance of C} -body {
    set section [report_section "Node Capacitance" $single_report]
    set library [liberty_read::parse_file [file join $root lib scaddle_typ_1p20V_27C.lib]]
    set off {}
    set count 0
    foreach cell {scaddle_maji3_1 scaddle_xor3_1} column {1 2} {
        set pin [lindex [lmap pin [liberty_read::children [liberty_read::cell $library $cell] pin] {
            if {[dict get $pin args] ne "C"} continue
            set pin
        }] 0]
        foreach edge {rise fall} {
            set pattern "^\\| even \\| typ_1p20V_27C \\| 27 \\| $edge \\| \[0-9.\]+ \\| \[0-9.\]+ \\| (\[0-9.\]+) \\| (\[0-9.\]+) \\|\$"
            if {![regexp -line $pattern $section - carry sum]} {
                error "no carry of the even bits on the $edge edge in $single_report"
            }
            set share [expr {$column == 1 ? $carry : $sum}]
            set reference [expr {1e3 * [liberty_read::attribute $pin ${edge}_capacitance]}]
            incr count
            if {abs($share / $reference - 1.0) > 0.20} {
                lappend off [format "%s %s %s fF against %.2f fF" $cell $edge $share $reference]
            }
        }
    }
    list $count $off
} -result {4 {}}

file delete -force $scratch
cleanupTests

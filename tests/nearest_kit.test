#======================================================================
# nearest_kit.test    Tests of the nearest kit cell study study/nearest_kit.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root study nearest_kit.tcl]
set cases   [file join $root tests cases nearest_kit]
set scratch [file join /tmp nearest_kit_test_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(SCADDLE_JOBS) 2
source $script

set extracted [file join $root build extracted]
set library   [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

# Exit code and output of one nearest_kit.tcl run, with env changes
# given as pairs; an empty value unsets the variable
proc run_study {changes args} {
    global script
    set saved [dict create]
    foreach {name value} $changes {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        } else {
            dict set saved $name {}
        }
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

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc case {name} {
    global cases
    slurp [file join $cases $name]
}

# Text of a case with each from/to pair replaced, failing if a from is absent
proc variant {text args} {
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "\"$from\" not found"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# A job of scaddle_maj3_1 at the typical corner for pin A, with a log
# that prints every expected value
proc maj3_job {folder} {
    set side [dict create name scaddle_maj3_1 function scaddle_maj3_1 netlist [file join $folder none.spice] \
        ports {X A B C VDD VSS} devices 12]
    nearest_kit::transient_job $side typ_1p20V_27C A $folder [nearest_kit::grid]
}

proc full_log {job} {
    set lines {}
    set index 0
    foreach key [dict get $job expected] {
        lappend lines "value $key [expr {1e-12 * [incr index]}]"
    }
    join $lines \n
}

proc write_log {job text} {
    spill [file join [dict get $job folder] ngspice.log] $text\n
}

# Delay of a conditional arc of the kit's Liberty, in ps
proc liberty_delay {library cell pin output when edge slew load} {
    set group [liberty_read::cell $library $cell]
    foreach candidate [liberty_read::children $group pin] {
        if {[dict get $candidate args] eq [list $output]} {
            set pin_group $candidate
        }
    }
    foreach timing [liberty_read::children $pin_group timing] {
        if {[liberty_read::attribute $timing related_pin] eq $pin && [liberty_read::attribute $timing when {}] eq $when} {
            set table [liberty_read::table [lindex [liberty_read::children $timing cell_$edge] 0] $library]
            set i [lsearch -real [dict get $table index_1] $slew]
            set j [lsearch -real [dict get $table index_2] $load]
            if {$i < 0 || $j < 0} {
                error "slew $slew ns and load $load pF are not a point of the grid of $cell"
            }
            return [expr {[lindex [dict get $table values] $i $j] * 1e3}]
        }
    }
    error "$cell has no arc from $pin to $output when \"$when\""
}

#----------------------------------------------------------------------
# Slowest side state
#----------------------------------------------------------------------

test slowest-1.1 {the later of two unequal states is the slower} -body {
    nearest_kit::slowest {{{B 0} 0.120} {{B 1} 0.135}}
} -result {{B 1} 0.135}

test slowest-1.2 {the earlier of two unequal states is the slower} -body {
    nearest_kit::slowest {{{B 1} 0.135} {{B 0} 0.120}}
} -result {{B 1} 0.135}

test slowest-1.3 {of equal delays the first state is kept} -body {
    nearest_kit::slowest {{{B 0} 0.120} {{B 1} 0.120}}
} -result {{B 0} 0.120}

test slowest-1.4 {no state fails} -body {
    failure {nearest_kit::slowest {}}
} -result {no side state to pick the slowest from}

test slowest-1.5 {a delay that is not a number fails} -body {
    failure {nearest_kit::slowest {{{B 0} 0.120} {{B 1} nan}}}
} -result {side state B1 has delay "nan"}

#----------------------------------------------------------------------
# Worst ratio
#----------------------------------------------------------------------

test worst-2.1 {the later of two unequal ratios is the worst} -body {
    nearest_kit::worst {{0.95 {A to X rise}} {1.08 {B to X fall}}}
} -result {1.08 {B to X fall}}

test worst-2.2 {the earlier of two unequal ratios is the worst} -body {
    nearest_kit::worst {{1.08 {B to X fall}} {0.95 {A to X rise}}}
} -result {1.08 {B to X fall}}

test worst-2.3 {no ratio fails} -body {
    failure {nearest_kit::worst {}}
} -result {no ratio to pick the worst from}

#----------------------------------------------------------------------
# Verdict
#----------------------------------------------------------------------

# Rows as nearest_kit::rows writes them, with the ratio in field 7
proc delay_row {ratio} {
    list delay A X rise 0.001 [expr {100.0 * $ratio}] 100.0 $ratio B0 B0
}

proc energy_row {ratio} {
    list energy A X fall 0.108 [expr {10.0 * $ratio}] 10.0 $ratio {} {}
}

proc leakage_row {ratio} {
    list leakage {} {} {} {} [expr {300.0 * $ratio}] 300.0 $ratio {} {}
}

# Figures of one side of a one-input cell at one load, in s, F and W
proc side {rise fall} {
    set figures [dict create leakage 300e-12 capacitance {A 2e-15 B 2e-15 C 2e-15} delay {} energy {}]
    foreach edge {rise fall} {
        dict set figures delay [list A Y $edge 0.001] {{} 100e-12}
    }
    if {$rise ne ""} {
        dict set figures energy {A Y rise 0.001} $rise
    }
    if {$fall ne ""} {
        dict set figures energy {A Y fall 0.001} $fall
    }
    return $figures
}

proc cycle_rows {scaddle kit} {
    set saved $nearest_kit::loads
    set nearest_kit::loads {0.001}
    set code [catch {nearest_kit::rows {cell scaddle_maji3_1 kit kit_maji3} $scaddle $kit typ_1p20V_27C} result]
    set nearest_kit::loads $saved
    if {$code} {
        return "failed: $result"
    }
    lmap row [lsearch -all -inline -index 0 $result energy] {
        lassign $row - pin output edge load scaddle_value kit_value ratio
        format "%s %s %s %.2f %.2f %.3f" $pin $edge $load $scaddle_value $kit_value $ratio
    }
}

test cycle-3.10 {energy is compared over a whole output cycle, so a falling edge below zero is taken} -body {
    cycle_rows [side 10e-15 -2e-15] [side 6e-15 4e-15]
} -result {{A cycle 0.001 8.00 10.00 0.800}}

test cycle-3.11 {the cycle holds both edges, whichever is the greater} -body {
    list [cycle_rows [side 2e-15 9e-15] [side 6e-15 4e-15]] [cycle_rows [side 9e-15 2e-15] [side 4e-15 6e-15]]
} -result {{{A cycle 0.001 11.00 10.00 1.100}} {{A cycle 0.001 11.00 10.00 1.100}}}

test cycle-3.12 {a side without the energy of one edge fails} -body {
    cycle_rows [side 10e-15 ""] [side 6e-15 4e-15]
} -match glob -result {failed: *a side has no energy of A to Y fall at 1 fF}

test cycle-3.13 {a cycle of no energy at all still fails the ratio} -body {
    cycle_rows [side 2e-15 -2e-15] [side 6e-15 4e-15]
} -match glob -result {failed: *where both must be positive}

test limit-3.1 {a ratio of 1.001 exceeds the kit} -body {
    nearest_kit::exceeds 1.001
} -result 1

test limit-3.2 {a ratio of 1.000 does not exceed the kit} -body {
    nearest_kit::exceeds 1.000
} -result 0

test limit-3.3 {a ratio that prints as 1.000 does not exceed the kit} -body {
    nearest_kit::exceeds 1.0004
} -result 0

test limit-3.4 {a ratio that prints as 1.001 exceeds the kit} -body {
    nearest_kit::exceeds 1.0006
} -result 1

test verdict-3.5 {one arc 1.001 times the kit's delay names the cell slower} -body {
    set rows [dict create \
        typ_1p20V_27C   [list [delay_row 0.90] [energy_row 0.80] [leakage_row 0.70]] \
        slow_1p08V_125C [list [delay_row 1.001] [energy_row 0.80] [leakage_row 0.70]]]
    nearest_kit::verdict 0.95 $rows
} -result {larger {0 0.95} slower {1 1.001 {A to X rise, 1 fF, slow_1p08V_125C}} hungrier {0 0.80 energy {A to X fall, 108 fF, typ_1p20V_27C}}}

test verdict-3.6 {arcs at 1.000 times the kit's delay leave the cell not slower} -body {
    set rows [dict create \
        typ_1p20V_27C   [list [delay_row 1.000] [energy_row 0.80] [leakage_row 0.70]] \
        slow_1p08V_125C [list [delay_row 0.99] [energy_row 0.80] [leakage_row 0.70]]]
    dict get [nearest_kit::verdict 0.95 $rows] slower
} -result {0 1.000 {A to X rise, 1 fF, typ_1p20V_27C}}

test verdict-3.7 {leakage 1.001 times the kit's names the cell hungrier} -body {
    set rows [dict create \
        typ_1p20V_27C   [list [delay_row 0.90] [energy_row 0.98] [leakage_row 0.70]] \
        slow_1p08V_125C [list [delay_row 0.90] [energy_row 0.98] [leakage_row 1.001]]]
    dict get [nearest_kit::verdict 0.95 $rows] hungrier
} -result {1 1.001 leakage slow_1p08V_125C}

test verdict-3.8 {energy 1.001 times the kit's names the cell hungrier} -body {
    set rows [dict create typ_1p20V_27C [list [delay_row 0.90] [energy_row 1.001] [leakage_row 1.000]]]
    dict get [nearest_kit::verdict 0.95 $rows] hungrier
} -result {1 1.001 energy {A to X fall, 108 fF, typ_1p20V_27C}}

test verdict-3.9 {energy and leakage at 1.000 leave the cell not hungrier} -body {
    set rows [dict create typ_1p20V_27C [list [delay_row 0.90] [energy_row 1.000] [leakage_row 1.000]]]
    lindex [dict get [nearest_kit::verdict 0.95 $rows] hungrier] 0
} -result 0

test verdict-3.10 {area 1.001 times the kit's names the cell larger, 1.000 does not} -body {
    set rows [dict create typ_1p20V_27C [list [delay_row 0.90] [energy_row 0.90] [leakage_row 0.90]]]
    list [dict get [nearest_kit::verdict 1.001 $rows] larger] [dict get [nearest_kit::verdict 1.000 $rows] larger]
} -result {{1 1.001} {0 1.000}}

test ratio-3.11 {a kit figure of zero fails} -body {
    failure {nearest_kit::ratio 5.0 0.0 "scaddle_maj3_1 against kit_maj3, leakage"}
} -result {scaddle_maj3_1 against kit_maj3, leakage: Scaddle 5.0 against kit 0.0, where both must be positive}

test ratio-3.12 {a negative Scaddle figure fails} -body {
    failure {nearest_kit::ratio -1.0 4.0 "energy"}
} -result {energy: Scaddle -1.0 against kit 4.0, where both must be positive}

#----------------------------------------------------------------------
# Simulation logs
#----------------------------------------------------------------------

set job [maj3_job [file join $scratch logs]]

test log-4.1 {a complete log gives every expected value} -body {
    write_log $job [full_log $job]
    list [dict size [deck::job_values $job nearest_kit::describe]] [llength [dict get $job expected]]
} -result {78 78}

test log-4.2 {every measure and let of the deck is an expected value} -body {
    set deck [slurp [file join [dict get $job folder] deck.sp]]
    set measured [regexp -all -inline -line {^(?:meas tran|let) (\S+)} $deck]
    set names [lmap {- name} $measured {set name}]
    expr {[lsort $names] eq [lsort [dict get $job expected]]}
} -result 1

test log-4.3 {a log without any one expected value fails, for every value} -body {
    set text [full_log $job]
    set failed 0
    foreach key [dict get $job expected] {
        regsub -line "^value $key \\S+\$" $text {} cut
        write_log $job $cut
        if {[catch {deck::job_values $job nearest_kit::describe} message] && [string match "*no value for $key in *" $message]} {
            incr failed
        }
    }
    list $failed [llength [dict get $job expected]]
} -result {78 78}

test log-4.4 {a missing log fails with the cell, corner and pin} -body {
    file delete [file join [dict get $job folder] ngspice.log]
    failure {deck::job_values $job nearest_kit::describe}
} -match glob -result {scaddle_maj3_1 at typ_1p20V_27C, pin A: log */logs/typ_1p20V_27C/scaddle_maj3_1/A/ngspice.log not found}

test log-4.5 {a garbled delay fails with the arc, load and side state} -body {
    set text [full_log $job]
    regsub -line {^(value p4_o0_t50_w1) \S+$} $text {\1 failed} text
    write_log $job $text
    failure {deck::job_values $job nearest_kit::describe}
} -match glob -result {scaddle_maj3_1 at typ_1p20V_27C, arc A to X, load 23.4 fF, slew 96.6 ps, side state B1_C0: no value for p4_o0_t50_w1 in *ngspice.log, so a measure failed, its window was too short or the log is cut short (1 of 78 values missing)}

test log-4.6 {a log cut short fails} -body {
    set text [full_log $job]
    write_log $job [string range $text 0 [expr {[string length $text] / 2}]]
    failure {deck::job_values $job nearest_kit::describe}
} -match regexp -result {^scaddle_maj3_1 at typ_1p20V_27C, (?:arc A to X|pin A), load [0-9.]+ fF, slew 96.6 ps, side state B[01]_C[01]: no value for \S+ in \S+, so a measure failed, its window was too short or the log is cut short \(\d+ of 78 values missing\)$}

test log-4.7 {a value printed twice fails} -body {
    set text [full_log $job]
    write_log $job $text\n[lindex [split $text \n] 0]
    failure {deck::job_values $job nearest_kit::describe}
} -match glob -result {scaddle_maj3_1 at typ_1p20V_27C, pin A: value p0_qdd_w1 printed twice in *ngspice.log}

test log-4.8 {a value of nan fails with the arc and load} -body {
    set text [full_log $job]
    regsub -line {^(value p2_o0_t80_w2) \S+$} $text {\1 nan} text
    write_log $job $text
    failure {deck::job_values $job nearest_kit::describe}
} -match glob -result {scaddle_maj3_1 at typ_1p20V_27C, arc A to X, load 108 fF, slew 96.6 ps, side state B0_C1: no value for p2_o0_t80_w2 in *ngspice.log, so a measure failed, its window was too short or the log is cut short*}

test log-4.9 {a leakage log without one vector fails with the vector} -body {
    set side [dict create name kit_maj3 function scaddle_maj3_1 netlist none.spice ports {X A B C VDD VSS} devices 12]
    set leak [nearest_kit::leakage_job $side slow_1p08V_125C [file join $scratch logs]]
    set text [full_log $leak]
    regsub -line {^value l5_vdd \S+$} $text {} text
    write_log $leak $text
    failure {deck::job_values $leak nearest_kit::describe}
} -match glob -result {kit_maj3 at slow_1p08V_125C, leakage at input vector A1_B0_C1: no value for l5_vdd in *}

proc leakage_values {job vector vdd} {
    set values {}
    foreach key [dict get $job expected] {
        dict set values $key [expr {$key eq "l${vector}_vdd" ? $vdd : [string match l${vector}_* $key] ? 0.0 : -1e-10}]
    }
    return $values
}

test leakage-4.10 {a vector that draws power from no source fails} -body {
    set side [dict create name kit_maj3 function scaddle_maj3_1 netlist none.spice ports {X A B C VDD VSS} devices 12]
    set leak [nearest_kit::leakage_job $side typ_1p20V_27C [file join $scratch logs]]
    failure {nearest_kit::leakage $leak [leakage_values $leak 3 1e-12]}
} -result {kit_maj3 at typ_1p20V_27C, leakage at input vector A0_B1_C1: leakage is -1.2e-12 W, not positive}

test leakage-4.11 {a vector that draws exactly no power fails} -body {
    set side [dict create name kit_maj3 function scaddle_maj3_1 netlist none.spice ports {X A B C VDD VSS} devices 12]
    set leak [nearest_kit::leakage_job $side typ_1p20V_27C [file join $scratch logs]]
    failure {nearest_kit::leakage $leak [leakage_values $leak 3 0.0]}
} -result {kit_maj3 at typ_1p20V_27C, leakage at input vector A0_B1_C1: leakage is -0.0 W, not positive}

test leakage-4.12 {a vector that draws a femtowatt passes} -body {
    set side [dict create name kit_maj3 function scaddle_maj3_1 netlist none.spice ports {X A B C VDD VSS} devices 12]
    set leak [nearest_kit::leakage_job $side typ_1p20V_27C [file join $scratch logs]]
    dict get [nearest_kit::leakage $leak [leakage_values $leak 3 -1e-15]] {A 0 B 1 C 1}
} -result 1.2e-15

# Values of a transient job whose output follows each side state with
# the delay given for it, or else 0.1 ns, and whose supply and input
# draw charge
proc synthetic_values {job delays} {
    set vdd [dict get $job vdd]
    set values {}
    foreach point [dict get $job points] {
        set id [dict get $point id]
        set t [deck::timing [dict get $point slew] [dict get $point allowance]]
        set delay 0.1
        if {[dict exists $delays [dict get $point state]]} {
            set delay [dict get $delays [dict get $point state]]
        }
        dict set values p${id}_qdd_w1 -2e-14
        dict set values p${id}_qdd_w2 -1e-14
        dict set values p${id}_qin_w1 -5e-15
        dict set values p${id}_qin_w2 5e-15
        set direction [dict get $point directions X]
        dict set values p${id}_o0_v0 [expr {[lindex $direction 0] eq "rise" ? 0.0 : $vdd}]
        foreach w {1 2} start [list [dict get $t rise] [dict get $t fall]] edge $direction {
            set middle [expr {($start + [dict get $t ramp] / 2.0 + $delay) * 1e-9}]
            set spread [expr {$edge eq "rise" ? 2e-11 : -2e-11}]
            dict set values p${id}_o0_t20_w$w [expr {$middle - $spread}]
            dict set values p${id}_o0_t50_w$w $middle
            dict set values p${id}_o0_t80_w$w [expr {$middle + $spread}]
            dict set values p${id}_o0_v_w$w [expr {$edge eq "rise" ? $vdd : 0.0}]
        }
    }
    return $values
}

proc slowest_of {delays} {
    set side [dict create name scaddle_maj3_1 function scaddle_maj3_1 netlist none.spice ports {X A B C VDD VSS} devices 12]
    set folder [file join $::scratch figures]
    set leak [nearest_kit::leakage_job $side typ_1p20V_27C $folder]
    set outcome [dict create [dict get $leak name] [dict create job $leak values [leakage_values $leak 0 -1e-10]]]
    foreach pin {A B C} {
        set transient [nearest_kit::transient_job $side typ_1p20V_27C $pin $folder [nearest_kit::grid]]
        dict set outcome [dict get $transient name] [dict create job $transient values [synthetic_values $transient $delays]]
    }
    set figures [nearest_kit::side_figures $side typ_1p20V_27C $outcome]
    dict get $figures delay {A X rise 0.0234}
}

test figures-4.13 {a side's delay holds the later side state where it is the slower} -body {
    slowest_of {{B 0 C 1} 0.100 {B 1 C 0} 0.130}
} -result {{B 1 C 0} 0.13}

test figures-4.14 {a side's delay holds the earlier side state where it is the slower} -body {
    slowest_of {{B 0 C 1} 0.130 {B 1 C 0} 0.100}
} -result {{B 0 C 1} 0.13}

#----------------------------------------------------------------------
# Structural Verilog
#----------------------------------------------------------------------

proc structural {text {module maj3}} {
    if {[catch {nearest_kit_netlist::read_structural $text $module case.v} result]} {
        return [list error $result]
    }
    list [dict get $result ports] [dict get $result instances]
}

test verilog-5.1 {the abc mapping of maj3 is read} -body {
    structural [case maj3.v]
} -result {{A B C X} {{sg13g2_nand2_1 _2_ {A B B C Y _0_}} {sg13g2_o21ai_1 _3_ {A1 B A2 C B1 A Y _1_}} {sg13g2_nand2_1 _4_ {A _0_ B _1_ Y X}}}}

test verilog-5.2 {an assign statement fails} -body {
    structural [variant [case maj3.v] {  sg13g2_nand2_1 _4_ (} "  assign X = _1_;\n  sg13g2_nand2_1 _4_ ("]
} -result {error {case.v: cannot read "assign X = _1_"}}

test verilog-5.3 {a bus port fails} -body {
    structural [variant [case maj3.v] {output X;} {output [1:0] X;}]
} -result {error {case.v: cannot read "output [1:0] X"}}

test verilog-5.4 {a connection to a constant fails} -body {
    structural [variant [case maj3.v] {.B(C),} {.B(1'h1),}]
} -result {error {case.v: instance _2_ of sg13g2_nand2_1 has the connection ".B(1'h1)", which this reader does not take}}

test verilog-5.5 {a connection by position fails} -body {
    structural [variant [case maj3.v] ".A(_0_),\n    .B(_1_),\n    .Y(X)" "_0_, _1_, X"]
} -result {error {case.v: instance _4_ of sg13g2_nand2_1 has the connection "_0_", which this reader does not take}}

test verilog-5.6 {a netlist of another module fails} -body {
    structural [case maj3.v] full_adder
} -result {error {case.v holds module maj3, not full_adder}}

test verilog-5.7 {a netlist cut before endmodule fails} -body {
    set text [case maj3.v]
    structural [string range $text 0 [string first endmodule $text]-1]
} -result {error {case.v holds no complete module maj3}}

test verilog-5.8 {a second module fails} -body {
    structural [case maj3.v][case maj3.v]
} -result {error {case.v holds module maj3 after maj3}}

test verilog-5.9 {a module of no cells fails} -body {
    structural "module maj3(A, X);\n  input A;\n  output X;\nendmodule\n"
} -result {error {case.v: module maj3 holds no cell}}

test verilog-5.10 {an empty netlist fails} -body {
    structural {}
} -result {error {case.v holds no complete module maj3}}

test verilog-5.11 {a port without a direction fails} -body {
    structural [variant [case maj3.v] "input C;\n" {}]
} -result {error {case.v: port C of maj3 has no direction}}

#----------------------------------------------------------------------
# Wrapper
#----------------------------------------------------------------------

set kit_cells {
    sg13g2_nand2_1 {path /kit/sg13g2_nand2_1.spice ports {Y A B VDD VSS} devices 4}
    sg13g2_o21ai_1 {path /kit/sg13g2_o21ai_1.spice ports {Y A1 A2 B1 VDD VSS} devices 6}
}

proc maj3_instances {} {
    set read [nearest_kit_netlist::read_structural [case maj3.v] maj3 case.v]
    nearest_kit_netlist::rename [dict get $read instances] {}
}

test wrapper-6.1 {the maj3 mapping becomes a subcircuit of kit cells} -body {
    nearest_kit_netlist::wrapper kit_maj3 {X A B C VDD VSS} [maj3_instances] $kit_cells test
} -result {* kit_maj3, written by test

.include /kit/sg13g2_nand2_1.spice
.include /kit/sg13g2_o21ai_1.spice

.subckt kit_maj3 X A B C VDD VSS
x0 w__0_ B C VDD VSS sg13g2_nand2_1
x1 w__1_ B C A VDD VSS sg13g2_o21ai_1
x2 X w__0_ w__1_ VDD VSS sg13g2_nand2_1
.ends kit_maj3
}

test wrapper-6.6 {two xor2_1 in series join through a net inside the wrapper} -body {
    set listed [lsearch -inline -glob $nearest_kit::comparisons {*kit_xor2_1_xor2_1 *}]
    nearest_kit_netlist::wrapper kit_xor2_1_xor2_1 {X A B C VDD VSS} [dict get $listed instances] \
        {sg13g2_xor2_1 {path /kit/sg13g2_xor2_1.spice ports {X A B VDD VSS} devices 10}} test
} -result {* kit_xor2_1_xor2_1, written by test

.include /kit/sg13g2_xor2_1.spice

.subckt kit_xor2_1_xor2_1 X A B C VDD VSS
x0 w_ab A B VDD VSS sg13g2_xor2_1
x1 X w_ab C VDD VSS sg13g2_xor2_1
.ends kit_xor2_1_xor2_1
}

test wrapper-6.2 {ports renamed to the cell's pins} -body {
    nearest_kit_netlist::rename {{sg13g2_xor2_1 _1_ {A A B CI X _1_}}} {CI C}
} -result {{sg13g2_xor2_1 {A A B C X _1_}}}

test wrapper-6.3 {a kit pin left open fails} -body {
    failure {nearest_kit_netlist::wrapper kit_maj3 {X A B C VDD VSS} {{sg13g2_nand2_1 {A B Y X}}} $kit_cells test}
} -result {kit_maj3: the sg13g2_nand2_1 of instance 0 leaves its pin B open}

test wrapper-6.4 {a pin the kit cell lacks fails} -body {
    failure {nearest_kit_netlist::wrapper kit_maj3 {X A B C VDD VSS} {{sg13g2_nand2_1 {A B B C D A Y X}}} $kit_cells test}
} -result {kit_maj3: the sg13g2_nand2_1 of instance 0 has no pin D}

test wrapper-6.5 {a kit cell without a netlist fails} -body {
    failure {nearest_kit_netlist::wrapper kit_maj3 {X A B C VDD VSS} {{sg13g2_nor2_1 {A B B C Y X}}} $kit_cells test}
} -result {kit_maj3 uses sg13g2_nor2_1, which has no extracted netlist in the comparison}

#----------------------------------------------------------------------
# Yosys mapping
#----------------------------------------------------------------------

set env(YOSYS_MAX_THREADS) 1
set full_adder [lsearch -inline -glob $nearest_kit::comparisons {*kit_full_adder*}]

test mapping-7.1 {the full adder maps onto the kit cells of the kit mapping report, with CI renamed to C} -body {
    nearest_kit::kit_instances $full_adder [file join $root study kit_functions.v] $library [file join $scratch mapping]
} -result {{sg13g2_and2_1 {A A B C X _0_}} {sg13g2_xor2_1 {A A B C X _1_}} {sg13g2_a21o_1 {A1 B A2 _1_ B1 _0_ X CO}} {sg13g2_xor2_1 {A B B _1_ X S}}}

test mapping-7.4 {the inverted majority maps onto the kit cells of the kit mapping report, with the pins of maji3_1} -body {
    set maji3 [lsearch -inline -glob $nearest_kit::comparisons {*kit_maji3 *}]
    nearest_kit::kit_instances $maji3 [file join $root study kit_functions.v] $library [file join $scratch mapping]
} -result {{sg13g2_a21o_1 {A1 B A2 C B1 A X _0_}} {sg13g2_o21ai_1 {A1 B A2 C B1 _0_ Y Y}}}

test mapping-7.5 {the three-input xor maps onto two xnor2_1 of the kit mapping report} -body {
    set xor3 [lsearch -inline -glob $nearest_kit::comparisons {*kit_xor3 *}]
    nearest_kit::kit_instances $xor3 [file join $root study kit_functions.v] $library [file join $scratch mapping]
} -result {{sg13g2_xnor2_1 {A B B C Y _0_}} {sg13g2_xnor2_1 {A A B _0_ Y X}}}

test mapping-7.6 {two xor2_1 in series are listed, the first of A and B and the second of its output and C} -body {
    set listed [lsearch -inline -glob $nearest_kit::comparisons {*kit_xor2_1_xor2_1 *}]
    set instances [nearest_kit::kit_instances $listed [file join $root study kit_functions.v] $library \
        [file join $scratch mapping]]
    list [dict get $listed cell] [dict get $listed drive] [lmap instance $instances {lrange $instance 0 end}]
} -result {scaddle_xor3_1 1 {{sg13g2_xor2_1 {A A B B X ab}} {sg13g2_xor2_1 {A ab B C X X}}}}

test mapping-7.2 {a mapping whose ports are not the cell's pins fails} -body {
    set maj3 [lsearch -inline -glob $nearest_kit::comparisons {*kit_maj3*}]
    failure {nearest_kit::kit_instances $maj3 [file join $cases renamed_port.v] $library [file join $scratch mapping]}
} -result {the mapping of maj3 has the ports "A input B input C input Y output", not the pins of scaddle_maj3_1 "A input B input C input X output"}

test mapping-7.3 {Verilog that yosys cannot read fails} -body {
    set maj3 [lsearch -inline -glob $nearest_kit::comparisons {*kit_maj3*}]
    spill [file join $scratch broken.v] "module maj3 (input A, output X)\n"
    failure {nearest_kit::kit_instances $maj3 [file join $scratch broken.v] $library [file join $scratch mapping]}
} -match glob -result {yosys failed on maj3 of */broken.v:*}

#----------------------------------------------------------------------
# Inputs, tools and kit
#----------------------------------------------------------------------

set out  [file join $scratch failed.md]
set data [file join $scratch failed.tsv]
set work [file join $scratch work]

test input-8.1 {a missing Scaddle netlist fails and leaves no report} -body {
    spill $out stale
    file mkdir [file join $scratch empty]
    list [run_study {} -out $out -data $data -work $work -extracted [file join $scratch empty]] [file exists $out]
} -match glob -result {{1 {nearest_kit: extracted netlist of scaddle_xor2_2 not found at */empty/scaddle_xor2_2.spice (make extract writes it)}} 0}

test input-8.13 {a LEF without the cell's macro fails} -body {
    spill [file join $scratch partial.lef] [regsub -all {MACRO scaddle_xor2_2\n.*?END scaddle_xor2_2\n} \
        [slurp [file join $root lef scaddle.lef]] {}]
    run_study {} -out $out -data $data -work $work -lef [file join $scratch partial.lef] -comparisons kit_xor2_1
} -match glob -result {1 {nearest_kit: LEF */partial.lef has no macro scaddle_xor2_2}}

test input-8.14 {a missing LEF fails} -body {
    run_study {} -out $out -data $data -work $work -lef [file join $scratch nokit.lef] -comparisons kit_xor2_1
} -match glob -result {1 {nearest_kit: LEF */nokit.lef not found}}

test input-8.2 {a missing kit netlist fails} -body {
    set partial [file join $scratch partial]
    file mkdir $partial
    file copy -force [file join $extracted scaddle_xor2_2.spice] $partial
    run_study {} -out $out -data $data -work $work -extracted $partial -comparisons kit_xnor2_1_inv_2
} -match glob -result {1 {nearest_kit: extracted netlist of kit cell sg13g2_xnor2_1 not found at */partial/sg13g2_xnor2_1.spice (PDK=ihp-sg13g2 signoff extract signoff/kit_cells.toml sg13g2_xnor2_1 writes it)}}

test input-8.3 {a kit netlist without its subcircuit fails} -body {
    set garbled [file join $scratch garbled]
    file mkdir $garbled
    file copy -force [file join $extracted scaddle_xor2_2.spice] $garbled
    spill [file join $garbled sg13g2_xor2_1.spice] "* sg13g2_xor2_1, cut\n"
    run_study {} -out $out -data $data -work $work -extracted $garbled -comparisons kit_xor2_1
} -match glob -result {1 {nearest_kit: extracted netlist */garbled/sg13g2_xor2_1.spice holds no .subckt sg13g2_xor2_1}}

test input-8.4 {ngspice missing from PATH fails} -body {
    run_study {PATH /usr/bin:/bin} -out $out -data $data -work $work
} -result {1 {nearest_kit: ngspice is not on PATH}}

test input-8.5 {yosys missing from PATH fails} -body {
    set bin [file join $scratch bin_ngspice]
    file mkdir $bin
    file link -symbolic [file join $bin ngspice] [auto_execok ngspice]
    run_study [list PATH $bin:/usr/bin:/bin] -out $out -data $data -work $work
} -result {1 {nearest_kit: yosys is not on PATH}}

test input-8.6 {ngspice that writes no log fails with the cell, corner and pin} -body {
    set bin [file join $scratch bin_silent]
    spill [file join $bin ngspice] "#!/bin/sh\nexit 0\n"
    file attributes [file join $bin ngspice] -permissions 0755
    run_study [list PATH $bin:$env(PATH)] -out $out -data $data -work $work -comparisons kit_xor2_1 -corners typ_1p20V_27C
} -match regexp -result {^1 \{nearest_kit: \S+ at typ_1p20V_27C, (?:pin [AB]|leakage): log \S+/ngspice.log not found\}$}

test input-8.7 {ngspice that ends with an error fails} -body {
    set bin [file join $scratch bin_failing]
    spill [file join $bin ngspice] "#!/bin/sh\nexit 3\n"
    file attributes [file join $bin ngspice] -permissions 0755
    run_study [list PATH $bin:$env(PATH)] -out $out -data $data -work $work -comparisons kit_xor2_1 -corners typ_1p20V_27C
} -match glob -result {1 {nearest_kit: ngspice job typ_1p20V_27C/* ended with status 3 (see */run.log)}}

test input-8.8 {PDK_ROOT unset fails} -body {
    run_study {PDK_ROOT {}} -out $out -data $data -work $work
} -result {1 {nearest_kit: PDK_ROOT is not set}}

test input-8.9 {PDK_ROOT at a tree without the kit fails} -body {
    file mkdir [file join $scratch nokit]
    run_study [list PDK_ROOT [file join $scratch nokit]] -out $out -data $data -work $work
} -match glob -result {1 {nearest_kit: kit's typical Liberty not found at */nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib}}

test input-8.10 {an unknown comparison fails} -body {
    run_study {} -out $out -data $data -comparisons kit_nokit
} -result {1 {nearest_kit: no comparison kit_nokit (known: kit_xnor2_1_inv_2, kit_xor2_1, kit_half_adder, kit_maj3, kit_full_adder, kit_maji3, kit_xor2_1_xor2_1, kit_xor3)}}

test input-8.11 {an unknown corner fails} -body {
    run_study {} -out $out -data $data -corners nokit_1p20V_27C
} -match glob -result {1 {nearest_kit: unknown corner nokit_1p20V_27C (known: *)}}

test input-8.12 {a run without -data fails with the usage} -body {
    run_study {} -out $out
} -match glob -result {1 {nearest_kit: usage: tclsh study/nearest_kit.tcl -out FILE -data FILE ?-work FOLDER? *}}

#----------------------------------------------------------------------
# Bench against the kit's Liberty
#----------------------------------------------------------------------

# The kit's Liberty gives its slews between 20% and 80% of the swing,
# the thresholds of the bench's ramp, so a grid slew is used as it is.
# Its corner is 25 C, the bench's 27 C.
set kit_library [liberty_read::parse_file $library]
set sanity_grid {{0.0186 0.001} {0.0966 0.0234} {0.3294 0.0648} {0.6408 0.18}}

test kit-9.1 {the kit's Liberty measures slews from 20% to 80%, as the bench's ramp} -body {
    lmap name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_fall slew_derate_from_library input_threshold_pct_rise output_threshold_pct_fall} {
        liberty_read::attribute $kit_library $name
    }
} -result {20 80 20 80 1 50 50}

set sanity_side [dict merge [nearest_kit::kit_netlist $extracted sg13g2_xor2_1] \
    [dict create name sg13g2_xor2_1 function scaddle_xor2_2 netlist [file join $extracted sg13g2_xor2_1.spice]]]
set sanity_jobs [lmap pin {A B} {
    nearest_kit::transient_job $sanity_side typ_1p20V_27C $pin [file join $scratch sanity] $sanity_grid
}]
set sanity [nearest_kit::run_jobs $sanity_jobs]

# Bench delay over the Liberty's, for each pin, side state, grid point
# and output edge
proc sanity_ratios {} {
    global sanity sanity_jobs kit_library
    set ratios {}
    foreach job $sanity_jobs {
        set pin [dict get $job pin]
        set values [dict get $sanity [dict get $job name] values]
        foreach point [dict get $job points] {
            set result [characterise::point_result $job $point $values]
            set when [cells::when_text [list [dict get $point state]]]
            foreach edge {rise fall} {
                set simulated [expr {[dict get $result outputs X $edge delay] * 1e3}]
                set kit [liberty_delay $kit_library sg13g2_xor2_1 $pin X $when $edge [dict get $point slew] [dict get $point load]]
                lappend ratios [list $pin $when $edge [dict get $point slew] [dict get $point load] [expr {$simulated / $kit}]]
            }
        }
    }
    return $ratios
}

test kit-9.2 {the bench's xor2_1 delays lie within 15% of the kit's Liberty} -body {
    set outside {}
    set ratios [sanity_ratios]
    foreach entry $ratios {
        if {abs([lindex $entry end] - 1.0) > 0.15} {
            lappend outside $entry
        }
    }
    list [llength $ratios] $outside
} -result {32 {}}

test kit-9.3 {the bench's capacitance of xor2_1 pin A lies within 25% of the kit's Liberty} -body {
    set job [lindex $sanity_jobs 0]
    set values [dict get $sanity [dict get $job name] values]
    set charges {}
    foreach point [dict get $job points] {
        lappend charges {*}[dict get [characterise::point_result $job $point $values] capacitance]
    }
    set cell [liberty_read::cell $kit_library sg13g2_xor2_1]
    foreach candidate [liberty_read::children $cell pin] {
        if {[dict get $candidate args] eq "A"} {
            set pin $candidate
        }
    }
    set kit [expr {[liberty_read::attribute $pin capacitance] * 1e-12}]
    set ratio [expr {[nearest_kit::mean $charges] / $kit}]
    expr {abs($ratio - 1.0) <= 0.25 ? "within" : "outside at $ratio"}
} -result within

#----------------------------------------------------------------------
# Short run
#----------------------------------------------------------------------

set report [file join $scratch run report.md]
set table  [file join $scratch run report.tsv]

test run-10.1 {the drive-2 comparison at the typical corner writes its report} -body {
    set status [run_study {} -out $report -data $table -work [file join $scratch run work] \
        -comparisons kit_xnor2_1_inv_2 -corners typ_1p20V_27C]
    set text [slurp $report]
    list [lindex $status 0] [lindex [split $text \n] 0] [regexp -all -inline -line {^## .*$} $text] \
        [regexp -all -line {^\| scaddle_xor2_2 \| xnor2_1 driving inv_2 \| A to X \| (?:rise|fall) \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \|$} $text] \
        [regexp -all -line {^\| scaddle_xor2_2 \| xnor2_1 driving inv_2 \| A to X \| cycle \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \|$} $text] \
        [regexp -all -line {^\| scaddle_xor2_2 \| xnor2_1 driving inv_2 \| (?:yes|no), } $text]
} -result {0 {Generated by study/nearest_kit.tcl from the extracted netlists of the Scaddle cells and the kit cells. Do not edit.} {{## 1. Comparisons} {## 2. Bench} {## 3. Delay} {## 4. Switching Energy} {## 5. Input Capacitance} {## 6. Leakage} {## 7. Verdict}} 6 3 1}

test run-10.2 {the data file gives every figure with its ratio} -body {
    set lines [split [string trimright [slurp $table] \n] \n]
    set counts {}
    foreach line [lrange $lines 2 end] {
        dict incr counts [lindex [split $line \t] 3]
    }
    list [lindex $lines 0] [lindex $lines 1] $counts
} -result [list {# Generated by study/nearest_kit.tcl. Do not edit.} \
    "corner\tcell\tkit_side\tfigure\tpin\toutput\tedge\tload_ff\tscaddle_value\tkit_value\tratio\tscaddle_state\tkit_state" \
    {area_um2 1 delay_ps 12 energy_fj 6 capacitance_ff 2 leakage_pw 1}]

test run-10.3 {a second run gives the same report and data byte for byte} -body {
    set first [list [slurp $report] [slurp $table]]
    run_study {} -out $report -data $table -work [file join $scratch run work] \
        -comparisons kit_xnor2_1_inv_2 -corners typ_1p20V_27C
    expr {[list [slurp $report] [slurp $table]] eq $first}
} -result 1

test run-10.4 {the comparison of maji3_1 at the typical corner writes its report} -body {
    set maji3_report [file join $scratch run maji3.md]
    set status [run_study {} -out $maji3_report -data [file join $scratch run maji3.tsv] \
        -work [file join $scratch run work] \
        -comparisons kit_maji3 -corners typ_1p20V_27C]
    if {[lindex $status 0] != 0} {
        return $status
    }
    list [lindex $status 0] [regexp -all -line {^\| scaddle_maji3_1 \| abc maji3 \| (?:yes|no), } [slurp $maji3_report]]
} -result {0 1}

#----------------------------------------------------------------------
# Datasheet splice
#----------------------------------------------------------------------

test splice-10.1 {the verdict table of a report goes between the datasheet's markers} -body {
    set report [file join $scratch splice_report.md]
    spill $report "# Report\n\n## 7. Verdict\n\nThe rule.\n\nThe verdict of each comparison is below.\n\n| a |\n"
    set document [file join $scratch splice_document.md]
    spill $document "# Datasheet\n\n<!-- begin study/nearest_kit.tcl -->\nold\n<!-- end study/nearest_kit.tcl -->\nafter\n"
    set out [file join $scratch splice_out.md]
    list [run_script $script -report $report -document $document -datasheet $out] [slurp $out]
} -result {{0 {}} {# Datasheet

<!-- begin study/nearest_kit.tcl -->
The verdict of each comparison is below.

| a |
<!-- end study/nearest_kit.tcl -->
after
}}

test splice-10.2 {a report without its verdict table fails} -body {
    set report [file join $scratch no_verdict.md]
    spill $report "# Report\n\n## 7. Verdict\n\nThe rule.\n"
    run_script $script -report $report -document [file join $scratch splice_document.md] \
        -datasheet [file join $scratch splice_none.md]
} -result {1 {nearest_kit: the report has no verdict table}}

test splice-10.3 {a missing report fails} -body {
    run_script $script -report [file join $scratch absent.md] -document [file join $scratch splice_document.md] \
        -datasheet [file join $scratch splice_none.md]
} -match glob -result {1 {nearest_kit: nearest-kit report * not found}}

test splice-10.4 {the splice without its datasheet is a usage error} -body {
    run_script $script -report [file join $scratch absent.md] -document [file join $scratch splice_document.md]
} -match glob -result {1 {nearest_kit: usage: *}}

file delete -force $scratch
cleanupTests

#======================================================================
# cv_over_i.test    Tests of the CV/I study study/cv_over_i.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root study cv_over_i.tcl]
set cases   [file join $root tests cases cv_over_i]
set scratch [file join /tmp cv_over_i_test_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(SCADDLE_JOBS) 2
source $script

set extracted [file join $root build extracted]
set netlist   [file join $extracted scaddle_fa_1.spice]
set kit       [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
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

# Values of the recorded value lines of the cell, as ngspice's log,
# with each from/to pair replaced in their text, failing if a from is
# absent
proc case_values {cell args} {
    global cases scratch
    set text [slurp [file join $cases [dict get $cell name]_typ_27C_values.txt]]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "\"$from\" not found in the recorded values"
        }
        set text [string map [list $from $to] $text]
    }
    set folder [file join $scratch case_log]
    spill [file join $folder ngspice.log] $text
    lassign [cv_over_i::deck $cell $::typical] - expected
    deck::job_values [dict create name case_log folder $folder expected $expected] benches::describe
}

proc delay_row {delay where} {
    dict create cell scaddle_fa_1 output $where load C corner typ_1p20V_27C temp 27 edge rise \
        capacitance 1e-14 wiring 4e-15 current 2e-4 delay $delay
}

set fa [cv_over_i::cell $extracted scaddle_fa_1]

#----------------------------------------------------------------------
# Setup
#----------------------------------------------------------------------

test setup-1.1 {each output of the full adder has its inverter and input} -body {
    dict map {output entry} [dict get $fa stages_of] {dict get $entry input}
} -result {S sum_bar CO cob}

test setup-1.2 {a setup that leaves out an output fails} -body {
    set saved $cv_over_i::cells
    dict set cv_over_i::cells scaddle_fa_1 states {S {rise {A 1 B 0 C 0} fall {A 1 B 0 C 1}}}
    try {
        failure {cv_over_i::cell $extracted scaddle_fa_1}
    } finally {
        set cv_over_i::cells $saved
    }
} -result {scaddle_fa_1 has outputs "S CO", and the setup gives states for "S"}

test setup-1.3 {a load input that the cell lacks fails} -body {
    set saved $cv_over_i::cells
    dict set cv_over_i::cells scaddle_fa_1 load D
    try {
        failure {cv_over_i::cell $extracted scaddle_fa_1}
    } finally {
        set cv_over_i::cells $saved
    }
} -result {scaddle_fa_1 has no input D}

test setup-1.4 {a state that leaves the output stage off fails} -body {
    set saved $cv_over_i::cells
    dict set cv_over_i::cells scaddle_fa_1 states CO rise {A 1 B 0 C 0}
    try {
        failure {cv_over_i::cell $extracted scaddle_fa_1}
    } finally {
        set cv_over_i::cells $saved
    }
} -result {scaddle_fa_1: the rise state A=1 B=0 C=0 puts cob at 1, which turns off the stage driving CO}

test setup-1.5 {a cell without a setup fails} -body {
    failure {cv_over_i::cell $extracted sg13g2_inv_1}
} -result {no setup for sg13g2_inv_1 (known: scaddle_xor2_2, scaddle_ha_1, scaddle_maj3_1, scaddle_fa_1, scaddle_maji3_1, scaddle_xor3_1)}

test setup-1.6 {the deck echoes exactly the values expected} -body {
    lassign [cv_over_i::deck $fa $typical] text expected
    set names [lmap {line name} [regexp -all -inline -line {^echo value (\S+) \$&\1$} $text] {set name}]
    list [llength $expected] [expr {[lsort $names] eq [lsort $expected]}]
} -result {172 1}

#----------------------------------------------------------------------
# Complex output stage
#----------------------------------------------------------------------

# A setup of the case majority, a single mirror stage on its pins, run
# with the changes given and the setup table restored after
proc majority {changes} {
    global cases
    set saved $cv_over_i::cells
    dict set cv_over_i::cells case_majority [dict merge {
        load C side {A 1 B 0} input C
        states {Y {rise {A 1 B 0 C 0} fall {A 1 B 0 C 1}}}
    } $changes]
    try {
        cv_over_i::cell $cases case_majority
    } finally {
        set cv_over_i::cells $saved
    }
}

test complex-1.7 {the carry-propagate vectors of a majority stage conduct through C and one of A and B} -body {
    set entry [dict get [majority {}] stages_of Y]
    list [dict get $entry input] [dict get $entry stage inputs] [dict get $entry levels rise] \
        [dict get $entry path rise] [dict get $entry levels fall] [dict get $entry path fall]
} -result {C {A B C} {A 1 B 0 C 0} {B C} {A 1 B 0 C 1} {A C}}

test complex-1.8 {a vector that turns off the wanted pull path fails with every input of the stage} -body {
    failure {majority {states {Y {rise {A 1 B 1 C 0} fall {A 1 B 0 C 1}}}}}
} -result {case_majority: the rise state A=1 B=1 C=0 puts A at 1, B at 1 and C at 0, which turns off the stage driving Y}

test complex-1.9 {a vector whose conducting path leaves out the named input fails} -body {
    failure {majority {states {Y {rise {A 0 B 0 C 1} fall {A 1 B 0 C 1}}}}}
} -result {case_majority: the rise state A=0 B=0 C=1 leaves C off the conducting path of the stage driving Y, which runs through A and B}

test complex-1.10 {a named input that the output stage lacks fails} -body {
    failure {majority {input D}}
} -result {case_majority: D is not an input of the stage driving Y}

test complex-1.11 {a complex output stage without a named input fails} -body {
    set saved $cv_over_i::cells
    dict set cv_over_i::cells case_majority {load C side {A 1 B 0} states {Y {rise {A 1 B 0 C 0} fall {A 1 B 0 C 1}}}}
    try {
        failure {cv_over_i::cell $cases case_majority}
    } finally {
        set cv_over_i::cells $saved
    }
} -result {case_majority: the stage driving Y has inputs "A B C", not one}

test complex-1.12 {the current bench drives C from its source and reads every other input at its tied rail} -body {
    lassign [cv_over_i::deck [majority {}] $typical] text expected
    list [regexp -line {^xi_Y_rise i_Y_rise_Y VDD VSS VSS VDD VSS VSS k_Y_rise cut_Y$} $text] \
        [regexp -line {^xi_Y_fall i_Y_fall_Y VDD VSS VDD VDD VSS VDD k_Y_fall cut_Y$} $text] \
        [regexp -line {^let Y_rise_in = v\(VSS\)$} $text] [regexp -line {^let Y_rise_side_A = v\(VDD\)$} $text] \
        [regexp -line {^let Y_fall_side_B = v\(VSS\)$} $text] [llength [lsearch -all $expected *_side_*]]
} -result {1 1 1 1 1 4}

test complex-1.13 {an inner input of the complex stage of xor3_1 is read inside the current bench} -body {
    set xor3 [cv_over_i::cell $extracted scaddle_xor3_1]
    set text [lindex [cv_over_i::deck $xor3 $typical] 0]
    list [dict get $xor3 stages_of X path rise] [dict get $xor3 stages_of X path fall] \
        [regexp -line {^let X_rise_side_xnor_ab = v\(xi_X_rise.xnor_ab\)$} $text] \
        [regexp -line {^let X_fall_side_nand_c = v\(xi_X_fall.nand_c\)$} $text]
} -result {{C xnor_ab} {C nand_c} 1 1}

# Each input of the stage is held to a tenth of the supply, as the
# single input of an inverter is
test complex-1.14 {a side input of the output stage just inside and just past a tenth of the supply} -body {
    list [failure {cv_over_i::check_input 0.1199 0 1.2 case xnor_ab}] [failure {cv_over_i::check_input 0.1201 0 1.2 case xnor_ab}] \
        [failure {cv_over_i::check_input 1.0801 1 1.2 case nand_c}] [failure {cv_over_i::check_input 1.0799 1 1.2 case nand_c}]
} -result {{no failure} {case: the output stage's input xnor_ab stands at 0.1201 V, not within 10% of the supply of 0.00 V}\
    {no failure} {case: the output stage's input nand_c stands at 1.0799 V, not within 10% of the supply of 1.20 V}}

#----------------------------------------------------------------------
# Figures of the recorded values
#----------------------------------------------------------------------

test figures-2.1 {C, I and CV/I of the full adder's carry} -body {
    set figures [cv_over_i::figures $fa $typical [case_values $fa]]
    lmap edge {rise fall} {
        set entry [dict get $figures CO $edge]
        format "%.2f %.2f %.1f %.1f" [expr {[dict get $entry capacitance] * 1e15}] \
            [expr {[dict get $entry wiring] * 1e15}] [expr {[dict get $entry current] * 1e6}] \
            [expr {[dict get $entry delay] * 1e12}]
    }
} -result {{11.55 3.71 233.7 59.3} {11.54 3.71 285.5 48.5}}

test figures-2.2 {an on-current of the wrong sign fails} -body {
    failure {cv_over_i::figures $fa $typical [case_values $fa {value CO_fall_i -0.000285496} {value CO_fall_i 0.000285496}]}
} -result {scaddle_fa_1 CO fall at typ_1p20V_27C/27C: the on-current is -0.0002855 A, not positive}

test figures-2.3 {a stage input just inside a tenth of the supply of its rail passes} -body {
    set figures [cv_over_i::figures $fa $typical [case_values $fa {value CO_fall_in 1.2} {value CO_fall_in 1.0801}]]
    dict size $figures
} -result 2

test figures-2.4 {a stage input just past a tenth of the supply of its rail fails} -body {
    failure {cv_over_i::figures $fa $typical [case_values $fa {value CO_fall_in 1.2} {value CO_fall_in 1.0799}]}
} -result {scaddle_fa_1 CO fall at typ_1p20V_27C/27C: the output stage's input cob stands at 1.0799 V, not within 10% of the supply of 1.20 V}

test figures-2.5 {a stage input off the rail that turns on the pull-up fails} -body {
    failure {cv_over_i::figures $fa $typical [case_values $fa {value S_rise_in 2.48511E-07} {value S_rise_in 0.1201}]}
} -result {scaddle_fa_1 S rise at typ_1p20V_27C/27C: the output stage's input sum_bar stands at 0.1201 V, not within 10% of the supply of 0.00 V}

test figures-2.6 {a garbled charge fails} -body {
    failure {case_values $fa {value CO_rise_q12 -3.02534E-16} {value CO_rise_q12 -3.02534E-1G}}
} -match glob -result {job case_log: no value for CO_rise_q12 in *}

test figures-2.7 {a missing current fails} -body {
    failure {case_values $fa {value S_fall_i -0.000285496} {}}
} -match glob -result {job case_log: no value for S_fall_i in *}

set xor3 [cv_over_i::cell $extracted scaddle_xor3_1]

test figures-2.8 {the inner inputs of the complex output stage of xor3_1 at their rails pass} -body {
    set figures [cv_over_i::figures $xor3 $typical [case_values $xor3]]
    lmap edge {rise fall} {
        format %.1f [expr {[dict get $figures X $edge current] * 1e6}]
    }
} -result {97.9 129.9}

test figures-2.9 {an inner input of the complex output stage off its rail fails} -body {
    failure {cv_over_i::figures $xor3 $typical [case_values $xor3 {value X_fall_side_nand_c 1.2} {value X_fall_side_nand_c 1.0799}]}
} -result {scaddle_xor3_1 X fall at typ_1p20V_27C/27C: the output stage's input nand_c stands at 1.0799 V, not within 10% of the supply of 1.20 V}

test figures-2.10 {an inner input of the complex output stage that holds its path off fails} -body {
    failure {cv_over_i::figures $xor3 $typical [case_values $xor3 {value X_rise_side_xnor_ab 2.99741E-07} {value X_rise_side_xnor_ab 0.1201}]}
} -result {scaddle_xor3_1 X rise at typ_1p20V_27C/27C: the output stage's input xnor_ab stands at 0.1201 V, not within 10% of the supply of 0.00 V}

test figures-2.11 {a missing side input fails} -body {
    failure {case_values $xor3 {value X_rise_side_nand_c 1.2} {}}
} -match glob -result {job case_log: no value for X_rise_side_nand_c in *}

#----------------------------------------------------------------------
# Largest CV/I
#----------------------------------------------------------------------

test largest-3.1 {the greater CV/I wins when it comes second} -body {
    dict get [cv_over_i::largest [list [delay_row 40e-12 first] [delay_row 50e-12 second]]] output
} -result second

test largest-3.2 {the greater CV/I wins when it comes first} -body {
    dict get [cv_over_i::largest [list [delay_row 50e-12 first] [delay_row 40e-12 second]]] output
} -result first

test largest-3.3 {no row fails} -body {
    failure {cv_over_i::largest {}}
} -result {no output was measured}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

set report [file join $scratch run cv_over_i.md]
set work   [file join $scratch run work]

test command-4.1 {an unknown option fails} -body {
    run_study {} -data nokit.tsv
} -result {1 {cv_over_i: usage: tclsh study/cv_over_i.tcl ?-out REPORT? ?-work FOLDER? ?-extracted FOLDER? ?-cells CELLS? ?-corners CORNERS? ?-temps TEMPS?}}

test command-4.2 {an unknown corner fails and leaves no report} -body {
    spill $report stale
    list [run_study {} -out $report -work $work -cells scaddle_fa_1 -corners nokit_1p20V_27C] [file exists $report]
} -match glob -result {{1 {cv_over_i: unknown corner nokit_1p20V_27C (known: *)}} 0}

test command-4.3 {the run of the full adder at the typical corner} -body {
    run_study {} -out $report -work $work -cells scaddle_fa_1 -corners typ_1p20V_27C -temps 27
} -result {0 {}}

test command-4.4 {the report opens with its generator} -body {
    lindex [split [slurp $report] \n] 0
} -result {Generated by study/cv_over_i.tcl from the extracted netlists of build/extracted. Do not edit.}

#----------------------------------------------------------------------
# Hand check against a transient
#----------------------------------------------------------------------

# Delay of the carry inverter from a step at its input to the middle
# of its output, with one C input of the cell as load. The deck is
# written here with ngspice's own solver settings, so that it shares
# none with the study.
proc step_delays {} {
    global kit netlist scratch
    set parsed [extracted::read $netlist scaddle_fa_1]
    set stage  [extracted::stage [extracted::stages $parsed] CO]
    set folder [file join $scratch step]
    file mkdir $folder
    set lines [list "* scaddle_fa_1 CO inverter from a step" \
        ".lib $kit/models/cornerMOSlv.lib mos_tt" ".include $netlist" ".temp 27" \
        [extracted::cut $parsed $stage cob step_co] \
        "vvdd VDD 0 1.2" "vvss VSS 0 0" \
        "vr sr 0 pwl(0 1.2 100p 1.2 101p 0)" \
        "xr r_s yr VDD VSS VDD VDD VSS sr r_open step_co" \
        "xlr lr_s lr_co VDD VSS yr VDD VSS scaddle_fa_1" \
        "vf sf 0 pwl(0 0 100p 0 101p 1.2)" \
        "xf f_s yf VDD VSS VSS VDD VSS sf f_open step_co" \
        "xlf lf_s lf_co VDD VSS yf VDD VSS scaddle_fa_1" \
        ".control" "tran 1p 400p" \
        "meas tran in_r when v(sr)=0.6 fall=1" "meas tran out_r when v(yr)=0.6 rise=1" \
        "meas tran in_f when v(sf)=0.6 rise=1" "meas tran out_f when v(yf)=0.6 fall=1" \
        "echo result \$&in_r \$&out_r \$&in_f \$&out_f" ".endc" ".end"]
    spill [file join $folder deck.sp] [join $lines \n]\n
    set init {}
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi '$kit/osdi/$module.osdi'"
    }
    spill [file join $folder .spiceinit] "set num_threads=1\n[join $init \n]\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {![regexp -line {^result (\S+) (\S+) (\S+) (\S+)$} $output - in_rise out_rise in_fall out_fall]} {
        error "ngspice gave no result (status $status)"
    }
    list [expr {($out_rise - $in_rise) * 1e12}] [expr {($out_fall - $in_fall) * 1e12}]
}

# With a step at its input, the inverter's output crosses half swing
# at a current that starts at I and falls by a tenth or so as its drain
# voltage shrinks, over about the whole-swing C, so the delay is a
# little over half of CV/I; both edges gave 0.535 when this check was
# written. The pull-up's CV/I is 1.22 times the pull-down's, so swapped
# edges give 0.44 and 0.65, and a factor of two 0.27 or 1.07. The band
# from 0.47 to 0.61 fails all four and leaves about an eighth either
# way for the netlist to move.
test hand-5.1 {CV/I of the full adder's carry against a transient at the same load} -body {
    set row [regexp -inline -line {^\| scaddle_fa_1 \| CO \| 27 \|.*$} [slurp $report]]
    if {![regexp {\| ([0-9.]+) / ([0-9.]+) \|$} [lindex $row 0] - rise fall]} {
        error "no CV/I of scaddle_fa_1 CO at 27 C in $report"
    }
    lassign [step_delays] step_rise step_fall
    set off {}
    foreach edge {rise fall} cv [list $rise $fall] step [list $step_rise $step_fall] {
        set ratio [expr {$step / $cv}]
        if {$ratio < 0.47 || $ratio > 0.61} {
            lappend off [format "%s %.1f ps from a step against CV/I %s ps, ratio %.3f" $edge $step $cv $ratio]
        }
    }
    set off
} -result {}

#----------------------------------------------------------------------
# Complex output stage of maji3_1
#----------------------------------------------------------------------

set maji3 [cv_over_i::cell $extracted scaddle_maji3_1]
set maji3_report [file join $scratch run maji3 cv_over_i.md]

test complex-6.1 {the output stage of maji3_1 is its mirror stage, both vectors conducting through C} -body {
    set entry [dict get $maji3 stages_of Y]
    list [dict get $entry stage inputs] [dict get $entry input] [dict get $entry path rise] [dict get $entry path fall]
} -result {{A B C} C {B C} {A C}}

test complex-6.2 {the run of maji3_1 at the typical corner} -body {
    run_study {} -out $maji3_report -work [file join $scratch run maji3 work] -cells scaddle_maji3_1 \
        -corners typ_1p20V_27C -temps 27
} -result {0 {}}

# Delay of the mirror stage from a step at C, A at VDD and B at VSS,
# to the middle of Y, with one C input of the cell as load. The step
# drives the pin C of the whole cell rather than a cut, and the deck
# uses ngspice's own solver settings, so it shares neither with the
# study.
proc mirror_step_delays {} {
    global kit extracted scratch
    set netlist [file join $extracted scaddle_maji3_1.spice]
    set folder [file join $scratch mirror_step]
    file mkdir $folder
    set lines [list "* scaddle_maji3_1 Y from a step at C" \
        ".lib $kit/models/cornerMOSlv.lib mos_tt" ".include $netlist" ".temp 27" \
        "vvdd VDD 0 1.2" "vvss VSS 0 0" \
        "vr sr 0 pwl(0 1.2 100p 1.2 101p 0)" \
        "xr yr VDD VSS sr VDD VSS scaddle_maji3_1" \
        "xlr lr_y VDD VSS yr VDD VSS scaddle_maji3_1" \
        "vf sf 0 pwl(0 0 100p 0 101p 1.2)" \
        "xf yf VDD VSS sf VDD VSS scaddle_maji3_1" \
        "xlf lf_y VDD VSS yf VDD VSS scaddle_maji3_1" \
        ".control" "tran 1p 400p" \
        "meas tran in_r when v(sr)=0.6 fall=1" "meas tran out_r when v(yr)=0.6 rise=1" \
        "meas tran in_f when v(sf)=0.6 rise=1" "meas tran out_f when v(yf)=0.6 fall=1" \
        "echo result \$&in_r \$&out_r \$&in_f \$&out_f" ".endc" ".end"]
    spill [file join $folder deck.sp] [join $lines \n]\n
    set init {}
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi '$kit/osdi/$module.osdi'"
    }
    spill [file join $folder .spiceinit] "set num_threads=1\n[join $init \n]\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {![regexp -line {^result (\S+) (\S+) (\S+) (\S+)$} $output - in_rise out_rise in_fall out_fall]} {
        error "ngspice gave no result (status $status)"
    }
    list [expr {($out_rise - $in_rise) * 1e12}] [expr {($out_fall - $in_fall) * 1e12}]
}

# A step at C couples through the gate overlap of the C devices, of
# two fingers each, and first drives Y the wrong way, so the ratio of
# step delay to CV/I sits higher than the inverter's of hand-5.1, at
# 0.61 for rise and 0.70 for fall when this check was written. The pull-down's CV/I is 0.75
# times the pull-up's, so swapped edges give 0.82 for rise and 0.52
# for fall, and a factor of two 0.35 or 1.4 at most. The bands fail
# all of these and leave an eighth or more either way.
test hand-5.2 {CV/I of the mirror stage of maji3_1 against a transient at the same load} -body {
    set row [regexp -inline -line {^\| scaddle_maji3_1 \| Y \| 27 \|.*$} [slurp $maji3_report]]
    if {![regexp {\| ([0-9.]+) / ([0-9.]+) \|$} [lindex $row 0] - rise fall]} {
        error "no CV/I of scaddle_maji3_1 Y at 27 C in $maji3_report"
    }
    lassign [mirror_step_delays] step_rise step_fall
    set off {}
    foreach edge {rise fall} cv [list $rise $fall] step [list $step_rise $step_fall] band {{0.53 0.72} {0.60 0.80}} {
        set ratio [expr {$step / $cv}]
        if {$ratio < [lindex $band 0] || $ratio > [lindex $band 1]} {
            lappend off [format "%s %.1f ps from a step against CV/I %s ps, ratio %.3f" $edge $step $cv $ratio]
        }
    }
    set off
} -result {}

file delete -force $scratch
cleanupTests

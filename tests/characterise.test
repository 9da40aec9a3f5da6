#======================================================================
# characterise.test    Tests of the characterisation drivers
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases char]
set scratch [file join /tmp characterise_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root char characterise.tcl]

dict set cells::entries case_inv_1 {
    inputs  {A}
    outputs {Y "!A"}
}
set env(SCADDLE_JOBS) 2

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

proc setup {work} {
    dict create \
        corner   typ_1p20V_27C \
        work     $work \
        corners  [dict create typ_1p20V_27C [corners::get typ_1p20V_27C]] \
        ports    {case_inv_1 {Y A VDD VSS}} \
        netlists [dict create case_inv_1 [case case_inv_1.spice]] \
        devices  {case_inv_1 2}
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc fixed_allowance {ns state slew load} {
    return $ns
}

#----------------------------------------------------------------------
# Logic of the entries
#----------------------------------------------------------------------

test logic-1.1 {a full adder's sum from A has a conditional arc for each side state} -body {
    lmap arc [cells::arcs scaddle_fa_1 A S] {
        list [dict get $arc sense] [cells::when_text [dict get $arc when]]
    }
} -result {{non_unate {}} {positive_unate !B&!C} {negative_unate !B&C} {negative_unate B&!C} {positive_unate B&C}}

test logic-1.2 {an arc with a single sensitising state is unconditional} -body {
    lmap arc [cells::arcs scaddle_ha_1 B CO] {
        list [dict get $arc sense] [dict get $arc states]
    }
} -result {{positive_unate {{A 1}}}}

test logic-1.3 {a majority output's default arc holds both states} -body {
    lmap arc [cells::arcs scaddle_maj3_1 B X] {
        list [dict get $arc sense] [dict get $arc states]
    }
} -result {{positive_unate {{A 0 C 1} {A 1 C 0}}} {positive_unate {{A 0 C 1}}} {positive_unate {{A 1 C 0}}}}

test logic-1.4 {the sdf condition of a single side input} -body {
    list [cells::sdf_text {{B 0}}] [cells::sdf_text {{B 0 C 1}}]
} -result {{(B == 1'b0)} {((B == 1'b0) && (C == 1'b1))}}

test logic-1.5 {a function with an unknown pin fails} -body {
    failure {cells::evaluate "(A&Q)" {A 1}}
} -result {function names pin Q, which has no value}

test logic-1.6 {a function with a foreign operator fails} -body {
    failure {cells::evaluate "(A+B)" {A 1 B 0}}
} -match glob -result {function "(A+B)" holds a character outside*}

#----------------------------------------------------------------------
# Slowest side state
#----------------------------------------------------------------------

test slowest-2.1 {the slower state is kept, given second} -body {
    characterise::slowest {{B 0} {1.0 2.0 3.0 4.0} {B 1} {2.0 3.0 4.0 5.0}} 0.05
} -result {{B 1}}

test slowest-2.2 {the slower state is kept, given first} -body {
    characterise::slowest {{B 1} {2.0 3.0 4.0 5.0} {B 0} {1.0 2.0 3.0 4.0}} 0.05
} -result {{B 1}}

test slowest-2.3 {states slowest at different points are both kept} -body {
    lsort [characterise::slowest {{B 0} {1.0 5.0} {B 1} {2.0 3.0}} 0.05]
} -result {{B 0} {B 1}}

test slowest-2.4 {a state just inside the margin is kept} -body {
    lsort [characterise::slowest {{B 0} {1.0} {B 1} {0.9501}} 0.05]
} -result {{B 0} {B 1}}

test slowest-2.5 {a state just past the margin is dropped} -body {
    characterise::slowest {{B 0} {1.0} {B 1} {0.9499}} 0.05
} -result {{B 0}}

test slowest-2.6 {the margin of negative delays is taken on their size} -body {
    lsort [characterise::slowest {{B 0} {-0.100} {B 1} {-0.1049} {C 1} {-0.1051}} 0.05]
} -result {{B 0} {B 1}}

test slowest-2.7 {a delay that is not a number fails} -body {
    failure {characterise::slowest {{B 0} {1.0 x} {B 1} {1.0 2.0}} 0.05}
} -result {side state B0 has delay "x"}

test slowest-2.8 {states with unequal counts of delays fail} -body {
    failure {characterise::slowest {{B 0} {1.0 2.0} {B 1} {1.0}} 0.05}
} -result {side state B1 has 1 screening delays, not 2}

test slowest-2.9 {no state to pick from fails} -body {
    failure {characterise::slowest {} 0.05}
} -result {no side state to pick from}

test slowest-2.10 {a state exactly at the margin is kept} -body {
    lsort [characterise::slowest {{B 0} {20.0} {B 1} {19.0}} 0.05]
} -result {{B 0} {B 1}}

#----------------------------------------------------------------------
# Windows and results of one point
#----------------------------------------------------------------------

# Screening edges at (slew 0, load 0), (0, end), (end, 0), (end, end)
test window-3.1 {the full-grid allowance follows slew and load apart} -body {
    set edges {1.0 2.0 3.0 4.0}
    list [characterise::grid_allowance $edges 0.0186 0.001] \
         [characterise::grid_allowance $edges 0.0186 0.3] \
         [characterise::grid_allowance $edges 2.5074 0.001] \
         [characterise::grid_allowance $edges 2.5074 0.3]
} -result {2.05 4.05 6.05 8.05}

test window-3.2 {the maximum step is a twentieth of the window} -body {
    set t [deck::timing 0.6 1.0]
    list [dict get $t ramp] [dict get $t window] [dict get $t maxstep] [dict get $t fall] [dict get $t stop]
} -result {1.0 1.5 0.075 1.51 3.01}

test window-3.3 {an allowance shorter than half the ramp is widened} -body {
    dict get [deck::timing 0.6 0.1] window
} -result 1.005

# Screened point of a state from output, edge, delay and transition
proc screened_point {state figures} {
    set outputs {}
    foreach {output edge delay transition} $figures {
        dict set outputs $output $edge [dict create delay $delay transition $transition]
    }
    dict create state $state outputs $outputs
}

proc rounded {allowances} {
    dict map {state edges} $allowances {
        lmap edge $edges {format %.3f $edge}
    }
}

# 0.5 ns, then 2.3 transitions of 0.1 ns to 98% of the swing
test window-3.4 {a screened edge ends 2.3 transitions after its delay} -body {
    rounded [characterise::grid_allowances case_inv_1 A [list \
        [screened_point {} {Y rise 0.5 0.1}]]]
} -result {{} 0.730}

test window-3.5 {a negative screened delay counts as none} -body {
    rounded [characterise::grid_allowances case_inv_1 A [list \
        [screened_point {} {Y rise -0.05 0.1}]]]
} -result {{} 0.230}

test window-3.6 {the longer edge of a point is taken, given first} -body {
    rounded [characterise::grid_allowances case_inv_1 A [list \
        [screened_point {} {Y rise 0.5 0.1  Y fall 0.2 0.05}]]]
} -result {{} 0.730}

test window-3.7 {the longer edge of a point is taken, given second} -body {
    rounded [characterise::grid_allowances case_inv_1 A [list \
        [screened_point {} {Y fall 0.2 0.05  Y rise 0.5 0.1}]]]
} -result {{} 0.730}

# CO follows B only where A is 1
test window-3.8 {each state keeps its own points in order, taking the longest output} -body {
    rounded [characterise::grid_allowances scaddle_ha_1 B [list \
        [screened_point {A 0} {S rise 0.30 0.10  S fall 0.20 0.10}] \
        [screened_point {A 1} {S rise 0.25 0.10  CO rise 0.40 0.20}] \
        [screened_point {A 0} {S rise 0.60 0.20  S fall 0.50 0.10}] \
        [screened_point {A 1} {S rise 0.70 0.30  CO rise 0.10 0.10}]]]
} -result {{A 0} {0.530 1.060} {A 1} {0.860 1.390}}

# A rising output in window 1 and a falling one in window 2, at 1.2 V
# and 0.1 pF, with the input's midpoints at 0.51 ns and 2.01 ns
proc synthetic {args} {
    set point [dict create id 0 state {} slew 0.6 load 0.1 allowance 1.0 directions {Y {rise fall}}]
    set job [dict create cell case_inv_1 corner typ_1p20V_27C pin A vdd 1.2 outputs {Y} points [list $point]]
    set values [dict create \
        p0_qin_w1 -2e-15  p0_qin_w2 2.4e-15 \
        p0_qdd_w1 -1.5e-13 p0_qdd_w2 -1e-14 \
        p0_o0_v0 0.0 \
        p0_o0_t20_w1 0.60e-9 p0_o0_t50_w1 0.71e-9 p0_o0_t80_w1 0.80e-9 p0_o0_v_w1 1.2 \
        p0_o0_t20_w2 2.31e-9 p0_o0_t50_w2 2.16e-9 p0_o0_t80_w2 2.05e-9 p0_o0_v_w2 0.0]
    foreach {key value} $args {
        dict set values $key $value
    }
    characterise::point_result $job $point $values
}

test point-4.1 {delays run from the input midpoint, and a falling slew from 80% to 20%} -body {
    set result [synthetic]
    lmap {edge what} {rise delay rise transition fall delay fall transition} {
        format %.3f [dict get $result outputs Y $edge $what]
    }
} -result {0.200 0.200 0.150 0.260}

# 1.2 V x 150 fC less 1.2 V x 0.1 pF x 1.2 V, then 1.2 V x 10 fC
test point-4.2 {the load's charge is taken off the rising window only} -body {
    set result [synthetic]
    list [format %.3e [dict get $result energy 1]] [format %.3e [dict get $result energy 2]]
} -result {3.600e-14 1.200e-14}

test point-4.3 {input charge over the swing gives the capacitance of each edge} -body {
    lmap value [dict get [synthetic] capacitance] {format %.3e $value}
} -result {1.667e-15 2.000e-15}

test point-4.4 {an output 3% short of its rail when the window closes fails} -body {
    failure {synthetic p0_o0_v_w1 1.164}
} -match glob -result {*slew 0.6 ns, load 0.1 pF, side state none: output Y had not settled*}

test point-4.5 {an output 1.5% short of its rail passes} -body {
    dict get [synthetic p0_o0_v_w1 1.182] outputs Y rise window
} -result 1

test point-4.6 {crossings out of order fail} -body {
    failure {synthetic p0_o0_t80_w1 0.59e-9}
} -match glob -result {*output Y crossed 20% and 80% out of order}

test point-4.7 {input charge of the wrong sign fails} -body {
    failure {synthetic p0_qin_w1 2e-15}
} -match glob -result {*input charge of the wrong sign*}

#----------------------------------------------------------------------
# Tables from points
#----------------------------------------------------------------------

proc grid_point {state delay transition energy} {
    dict create state $state slew 0.0186 load 0.001 window 1.0 \
        outputs [dict create Y [dict create rise [dict create delay $delay transition $transition window 1]]] \
        energy {1 1e-14 2 0} switching {1 Y 2 {}}
}

set saved_slews $characterise::slews
set saved_loads $characterise::loads

test table-5.1 {each entry takes the slowest kept state with its own slew, given second} -setup {
    set characterise::slews {0.0186}
    set characterise::loads {0.001}
} -body {
    characterise::edge_tables [list [grid_point {B 0} 0.1 0.05 0] [grid_point {B 1} 0.2 0.07 0]] {{B 0} {B 1}} Y rise
} -cleanup {
    set characterise::slews $saved_slews
    set characterise::loads $saved_loads
} -result {0.2 0.07}

test table-5.2 {each entry takes the slowest kept state with its own slew, given first} -setup {
    set characterise::slews {0.0186}
    set characterise::loads {0.001}
} -body {
    characterise::edge_tables [list [grid_point {B 1} 0.2 0.07 0] [grid_point {B 0} 0.1 0.05 0]] {{B 0} {B 1}} Y rise
} -cleanup {
    set characterise::slews $saved_slews
    set characterise::loads $saved_loads
} -result {0.2 0.07}

test table-5.3 {a state that screening dropped is left out of the table} -setup {
    set characterise::slews {0.0186}
    set characterise::loads {0.001}
} -body {
    characterise::edge_tables [list [grid_point {B 1} 0.2 0.07 0] [grid_point {B 0} 0.1 0.05 0]] {{B 0}} Y rise
} -cleanup {
    set characterise::slews $saved_slews
    set characterise::loads $saved_loads
} -result {0.1 0.05}

# 10 fJ less 1 nW over 1 ns, in pJ
test table-5.4 {internal energy takes leakage over the window off, in pJ} -setup {
    set characterise::slews {0.0186}
    set characterise::loads {0.001}
} -body {
    format %.6f [lindex [characterise::power_table [list [grid_point {B 0} 0.1 0.05 0]] {{B 0}} Y rise {{B 0} 1e-9}] 0 0]
} -cleanup {
    set characterise::slews $saved_slews
    set characterise::loads $saved_loads
} -result 0.009999

test table-5.5 {a kept state without a full-grid result fails} -setup {
    set characterise::slews {0.0186}
    set characterise::loads {0.001}
} -body {
    failure {characterise::edge_tables [list [grid_point {B 0} 0.1 0.05 0]] {{B 0} {B 1}} Y rise}
} -cleanup {
    set characterise::slews $saved_slews
    set characterise::loads $saved_loads
} -result {no full-grid result for side state B1 at slew 0.0186 ns, load 0.001 pF}

#----------------------------------------------------------------------
# ngspice log
#----------------------------------------------------------------------

test log-6.1 {every expected value is read} -body {
    spill [file join $scratch good.log] "value a 1.5E-09\nvalue b -2\nNote: done\n"
    deck::read_values [file join $scratch good.log] {a b}
} -result {{a 1.5E-09 b -2} {}}

test log-6.2 {an empty value, as ngspice prints after a failed measure, is missing} -body {
    spill [file join $scratch empty.log] "value a 1.5E-09\nvalue b \n"
    lindex [deck::read_values [file join $scratch empty.log] {a b}] 1
} -result b

test log-6.3 {a value never printed is missing} -body {
    lindex [deck::read_values [file join $scratch good.log] {a b c}] 1
} -result c

test log-6.6 {nan and inf count as missing} -body {
    spill [file join $scratch nan.log] "value a nan\nvalue b -inf\nvalue c 2.5e-12\n"
    lindex [deck::read_values [file join $scratch nan.log] {a b c}] 1
} -result {a b}

test log-6.4 {a value printed twice fails} -body {
    spill [file join $scratch twice.log] "value a 1\nvalue a 2\n"
    failure {deck::read_values [file join $scratch twice.log] {a}}
} -match glob -result {value a printed twice in *twice.log}

test log-6.5 {a missing log fails} -body {
    failure {deck::read_values [file join $scratch absent.log] {a}}
} -match glob -result {log *absent.log not found}

#----------------------------------------------------------------------
# Extracted netlist and layout
#----------------------------------------------------------------------

test netlist-3.1 {the ports of a good netlist are read in its order} -body {
    deck::netlist [case case_inv_1.spice] case_inv_1 {A Y}
} -result {ports {Y A VDD VSS} devices 2}

test netlist-3.2 {a missing netlist fails} -body {
    failure {deck::netlist [case case_absent.spice] case_inv_1 {A Y}}
} -match glob -result {extracted netlist */case_absent.spice not found}

test netlist-3.3 {a netlist without the subcircuit fails} -body {
    failure {deck::netlist [case case_no_subckt.spice] case_inv_1 {A Y}}
} -match glob -result {extracted netlist */case_no_subckt.spice holds no .subckt case_inv_1}

test netlist-3.4 {a netlist cut off before .ends fails} -body {
    failure {deck::netlist [case case_no_ends.spice] case_inv_1 {A Y}}
} -match glob -result {extracted netlist */case_no_ends.spice has no .ends for case_inv_1}

test netlist-3.5 {a netlist with other ports fails} -body {
    failure {deck::netlist [case case_ports.spice] case_inv_1 {A Y}}
} -match glob -result {*has ports "Y A VDD", not A VDD VSS Y}

test netlist-3.9 {a netlist without a device fails} -body {
    spill [file join $scratch empty.spice] ".subckt case_inv_1 Y A VDD VSS\nRw0 Y A 10\n.ends case_inv_1\n"
    failure {deck::netlist [file join $scratch empty.spice] case_inv_1 {A Y}}
} -match glob -result {extracted netlist */empty.spice holds no device}

# 10 sites of 0.48 um in a 3.78 um row
test area-3.6 {area is the LEF size, as counted by hand} -body {
    set areas [characterise::lef_areas [case case_cells.lef]]
    list [format %.4f [dict get $areas case_inv_1]] [format %.4f [dict get $areas case_wide_1]]
} -result {18.1440 34.4736}

test area-3.7 {a SIZE line that can't be read fails} -body {
    failure {characterise::lef_areas [case case_garbled.lef]}
} -match glob -result {LEF * has a SIZE line that can't be read: SIZE 4.800 3.780 ;}

test area-3.9 {neither a macro line of the property definitions nor a site is a macro} -body {
    spill [file join $scratch properties.lef] [join {
        "PROPERTYDEFINITIONS"
        "  MACRO CatenaDesignType STRING ;"
        "END PROPERTYDEFINITIONS"
        "SITE CoreSite"
        "  SIZE 0.480 BY 3.780 ;"
        "END CoreSite"
        "MACRO case_inv_1"
        "  SIZE 4.800 BY 3.780 ;"
        "END case_inv_1"
    } \n]\n
    set areas [characterise::lef_areas [file join $scratch properties.lef]]
    list [dict keys $areas] [format %.4f [dict get $areas case_inv_1]]
} -result {case_inv_1 18.1440}

test area-3.8 {a missing LEF fails} -body {
    failure {characterise::lef_areas [case case_absent.lef]}
} -match glob -result {LEF * not found}

#----------------------------------------------------------------------
# Jobs in ngspice
#----------------------------------------------------------------------

test job-4.1 {a window too short for the slowest edge fails the job, naming the point} -body {
    set setup [setup [file join $scratch short]]
    set job [characterise::transient_job $setup case_inv_1 A grid {{}} {fixed_allowance 0.02}]
    dict set job points [lrange [dict get $job points] end end]
    lassign [deck::transient $job] text expected
    files::write_text [file join [dict get $job folder] deck.sp] $text
    dict set job expected $expected
    failure {characterise::run_jobs [list $job]}
} -match glob -result {case_inv_1 at typ_1p20V_27C, pin A, slew 2.5074 ns, load 0.3 pF, side state none: *window was too short*}

test job-4.2 {a wide window gives the inverter's delays on both edges} -body {
    set setup [setup [file join $scratch wide]]
    set job [characterise::transient_job $setup case_inv_1 A screen {{}} {fixed_allowance 4.0}]
    set outcome [characterise::run_jobs [list $job]]
    set points [characterise::points_of $outcome case_inv_1 A screen]
    set point [lindex $points 1]
    list [dict get $point load] \
        [expr {[dict get $point outputs Y fall delay] > 0.1 && [dict get $point outputs Y fall delay] < 1.0}] \
        [expr {[dict get $point outputs Y rise delay] > 0.1 && [dict get $point outputs Y rise delay] < 1.0}]
} -result {0.3 1 1}

# The inverter's pull-up is weaker than its pull-down, so a fall that
# came out slower than the rise would mean the edges were swapped
test job-4.3 {the rising output of an inverter at 300 fF is the slower edge} -body {
    set point [lindex $points 1]
    expr {[dict get $point outputs Y rise delay] > [dict get $point outputs Y fall delay]}
} -result 1

# A transient holds the load's charge, so its energy must be near
# C V^2 over the rising window. Inverter internals are a few fJ.
test job-4.4 {the supply energy of a rising window is the load's C V^2 and a little more} -body {
    set point [lindex $points 1]
    set window [dict get $point outputs Y rise window]
    set internal [dict get $point energy $window]
    expr {$internal > 0 && $internal < 0.05 * 0.3e-12 * 1.2 * 1.2}
} -result 1

# The fake ngspice writes a clean value to the log that -o names and
# a value broken by a warning to its standard output, as ngspice does
# when a warning lands inside a buffered line
test job-4.6 {values come from the log that ngspice writes with -o, not from its output} -body {
    set bin [file join $scratch fake_ngspice]
    spill [file join $bin ngspice] [join {
        {#!/bin/sh}
        {[ "$1 $2 $3 $4" = "-b deck.sp -o ngspice.log" ] || exit 9}
        {printf 'value a 1.5\n' > ngspice.log}
        {printf 'value a 1.Warning: singular matrix\n5\n'}
    } \n]\n
    file attributes [file join $bin ngspice] -permissions 0755
    set folder [file join $scratch fake_job]
    file mkdir $folder
    set saved $env(PATH)
    set env(PATH) $bin:$saved
    try {
        set outcome [deck::run_jobs [list [dict create name fake folder $folder cost 1 expected a]] \
            {apply {{job key} {return fake}}}]
    } finally {
        set env(PATH) $saved
    }
    list [dict get $outcome fake values] [string match "*Warning*" [slurp [file join $folder run.log]]]
} -result {{a 1.5} 1}

test job-4.5 {a job run with PDK=nokit and an empty HOME still loads the models} -body {
    set home [file join $scratch home]
    file mkdir $home
    set child [file join $scratch nokit.tcl]
    spill $child [string map [list @ROOT@ $root @CASES@ $cases @WORK@ [file join $scratch nokit]] {
        source @ROOT@/char/characterise.tcl
        dict set cells::entries case_inv_1 {inputs {A} outputs {Y "!A"}}
        set setup [dict create corner typ_1p20V_27C work @WORK@ \
            corners [dict create typ_1p20V_27C [corners::get typ_1p20V_27C]] \
            ports {case_inv_1 {Y A VDD VSS}} \
            netlists [dict create case_inv_1 @CASES@/case_inv_1.spice] devices {case_inv_1 2}]
        set job [characterise::leakage_job $setup case_inv_1]
        set outcome [characterise::run_jobs [list $job]]
        puts [expr {[dict get $outcome case_inv_1/leakage/op values l0_vdd] < 0}]
    }]
    set status [catch {exec env PDK=nokit HOME=$home PDK_ROOT=$env(PDK_ROOT) SCADDLE_JOBS=1 \
        [info nameofexecutable] $child 2>@1} output]
    list $status [string trim $output]
} -result {0 1}

#----------------------------------------------------------------------
# Liberty writer
#----------------------------------------------------------------------

set grid_slews {0.0186 0.0966}
set grid_loads {0.001 0.0234}

test liberty-5.1 {a full table is written} -body {
    split [liberty::table cell_rise delay_template_7x7 {{0.1 0.2} {0.3 0.4}} $grid_slews $grid_loads 0] \n
} -result [list \
    "cell_rise (delay_template_7x7) \{" \
    {  index_1 ("0.0186, 0.0966");} \
    {  index_2 ("0.001, 0.0234");} \
    "  values ( \\" \
    "    \"0.1, 0.2\", \\" \
    "    \"0.3, 0.4\" \\" \
    {  );} \
    "\}"]

test liberty-5.2 {a table with a value missing fails} -body {
    failure {liberty::table cell_rise delay_template_7x7 {{0.1 0.2} {0.3}} $grid_slews $grid_loads 0}
} -result {cell_rise has a row of 1 values, not 2}

test liberty-5.3 {a table with a row missing fails} -body {
    failure {liberty::table cell_fall delay_template_7x7 {{0.1 0.2}} $grid_slews $grid_loads 0}
} -result {cell_fall has 1 rows, not 2}

test liberty-5.4 {a table value that is not a number fails} -body {
    failure {liberty::table cell_fall delay_template_7x7 {{0.1 0.2} {0.3 nan}} $grid_slews $grid_loads 0}
} -result {value "nan" is not a number}

test liberty-5.5 {an arc without a transition table fails} -body {
    set data [dict create area 18.144 digest x leakage {{A 0} 1e-10 {A 1} 2e-10} \
        pins {A {rise 1e-15 fall 1e-15 rise_range {1e-15 1e-15} fall_range {1e-15 1e-15}}} \
        arcs [list [dict create pin A output Y when {} sense negative_unate \
            cell_rise {{0.1 0.2} {0.3 0.4}} cell_fall {{0.1 0.2} {0.3 0.4}} rise_transition {{0.1 0.2} {0.3 0.4}}]]]
    failure {liberty::cell case_inv_1 $data $grid_slews $grid_loads}
} -result {case_inv_1 Y from A has no fall_transition table}

test liberty-5.6 {leakage that misses an input vector fails} -body {
    set data [dict create area 18.144 digest x leakage {{A 0} 1e-10} pins {} arcs {}]
    failure {liberty::cell case_inv_1 $data $grid_slews $grid_loads}
} -result {case_inv_1 has leakage for 1 input vectors, not every one}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

test command-6.1 {a missing corner fails} -body {
    run_script [file join $root char characterise.tcl] -out [file join $scratch x.lib]
} -result {1 {characterise: option -corner is required}}

test command-6.2 {an unknown corner fails} -body {
    run_script [file join $root char characterise.tcl] -corner nokit_corner -out [file join $scratch x.lib]
} -match glob -result {1 {characterise: unknown corner nokit_corner (known: typ_1p20V_27C, *)}}

file delete -force $scratch
cleanupTests

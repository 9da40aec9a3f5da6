#======================================================================
# noise.test    Tests of the stage reader and the noise-margin bench
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root study noise.tcl]
set cases   [file join $root tests cases noise]
set scratch [file join /tmp noise_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc case_path {name} {
    file join $::cases $name
}

proc parsed {name {cell {}}} {
    if {$cell eq ""} {
        set cell [file rootname $name]
    }
    extracted::read [case_path $name] $cell
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# A falling curve y = vdd/2 (1 - tanh(k (x - vdd/2))), sampled finely.
# Its slope is -(vdd k / 2) sech^2(k (x - vdd/2)), which is -1 at
# x = vdd/2 -+ acosh(sqrt(vdd k / 2)) / k.
proc tanh_curve {vdd k count} {
    set xs {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$vdd * $i / ($count - 1.0)}]
        lappend xs $x
        lappend ys [expr {$vdd / 2.0 * (1.0 - tanh($k * ($x - $vdd / 2.0)))}]
    }
    list $xs $ys
}

proc acosh {x} {
    expr {log($x + sqrt($x * $x - 1.0))}
}

proc curve_file {path} {
    set xs {}
    set ys {}
    foreach line [split [slurp $path] \n] {
        if {[string index $line 0] eq "*" || [string trim $line] eq ""} {
            continue
        }
        lassign $line x y
        lappend xs $x
        lappend ys $y
    }
    list $xs $ys
}

proc margin_row {stage low high} {
    dict create stage $stage input A side {} vil 0 vih 0 vol 0 voh 0 low $low high $high
}

#----------------------------------------------------------------------
# Netlist reader
#----------------------------------------------------------------------

test read-1.1 {pieces of a net share its base name} -body {
    list [extracted::base mid__a_1t0] [extracted::base VDD__label3xt2] [extracted::base pulldown_oai] \
        [extracted::base __odd]
} -result {mid VDD pulldown_oai __odd}

test read-1.2 {devices, ports and parasitics are read} -body {
    set netlist [parsed buffer.spice]
    list [dict get $netlist ports] [llength [dict get $netlist devices]] [llength [dict get $netlist others]] \
        [dict get [lindex [dict get $netlist devices] 1] type]
} -result {{Y A VDD VSS} 4 3 nmos}

test read-1.3 {a missing netlist fails} -body {
    error_of {extracted::read [case_path absent.spice] absent}
} -match glob -result {extracted netlist * not found}

test read-1.4 {a netlist without the cell fails} -body {
    error_of {extracted::read [case_path buffer.spice] scaddle_xor2_2}
} -match glob -result {* holds no .subckt scaddle_xor2_2}

test read-1.5 {a subcircuit without .ends fails} -body {
    error_of {parsed no_ends.spice}
} -match glob -result {* has no .ends for no_ends}

test read-1.6 {a device of another model fails} -body {
    error_of {parsed unknown_model.spice}
} -match glob -result {*device model sg13_hv_pmos is neither an nmos nor a pmos of the kit}

test read-1.7 {a parasitic element without a value fails} -body {
    error_of {parsed garbled_parasitic.spice}
} -match glob -result {*parasitic element not of the form NAME NODE NODE VALUE}

test read-1.8 {a continuation line fails} -body {
    error_of {extracted::parse ".subckt inv Y A VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos\n+ w=1u\n.ends" inv text}
} -match glob -result {text line 3 continues a line*}

#----------------------------------------------------------------------
# Stages and logic
#----------------------------------------------------------------------

test stages-2.1 {two inverters are two stages in signal order} -body {
    lmap stage [extracted::stages [parsed buffer.spice]] {
        list [dict get $stage output] [dict get $stage inputs] [llength [dict get $stage devices]]
    }
} -result {{mid A 2} {Y mid 2}}

test stages-2.2 {a stage with two outputs fails} -body {
    error_of {extracted::stages [parsed two_outputs.spice]}
} -match glob -result {*has outputs "Y Z", not one}

test stages-2.3 {stages in a loop fail} -body {
    error_of {extracted::stages [parsed ring.spice]}
} -match glob -result {*form a loop or read a net that nothing drives}

test stages-2.4 {the stages of the extracted full adder} -body {
    lmap stage [extracted::stages [extracted::read [file join $root build extracted scaddle_fa_1.spice] scaddle_fa_1]] {
        list [dict get $stage output] [dict get $stage inputs]
    }
} -result {{cob {A B C}} {sum_bar {A B C cob}} {CO cob} {S sum_bar}}

test logic-2.5 {an inverter stage inverts} -body {
    set netlist [parsed buffer.spice]
    set stages  [extracted::stages $netlist]
    list [extracted::logic $netlist $stages {A 0}] [extracted::logic $netlist $stages {A 1}]
} -result {{A 0 mid 1 Y 0} {A 1 mid 0 Y 1}}

test logic-2.6 {a stage that reaches no rail fails} -body {
    set netlist [parsed pulldown_only.spice]
    error_of {extracted::evaluate $netlist [lindex [extracted::stages $netlist] 0] {A 0}}
} -result {the stage driving Y floats at A=0}

test logic-2.7 {a stage with an input left without a value fails} -body {
    set netlist [parsed buffer.spice]
    error_of {extracted::evaluate $netlist [lindex [extracted::stages $netlist] 1] {A 1}}
} -result {no logic value for mid, an input of the stage driving Y}

test logic-2.8 {the stages of the extracted xor compute xor} -body {
    set netlist [extracted::read [file join $root build extracted scaddle_xor2_2.spice] scaddle_xor2_2]
    set stages  [extracted::stages $netlist]
    lmap {a b} {0 0 0 1 1 0 1 1} {
        dict get [extracted::logic $netlist $stages [list A $a B $b]] X
    }
} -result {0 1 1 0}

test stages-2.9 {a mirror majority is one stage whose inputs are all pins} -body {
    set netlist [parsed majority.spice]
    set stages  [extracted::stages $netlist]
    list [lmap stage $stages {list [dict get $stage output] [dict get $stage inputs] [llength [dict get $stage devices]]}] \
        [extracted::pins $netlist $stages]
} -result {{{Y {A B C} 10}} {{A B C} Y}}

test logic-2.10 {the mirror majority gives the inverted majority} -body {
    set netlist [parsed majority.spice]
    set stages  [extracted::stages $netlist]
    lmap state [noise::pin_states {A B C}] {
        dict get [extracted::logic $netlist $stages $state] Y
    }
} -result {1 1 1 0 1 0 0 0}

test stages-2.11 {the stages of the extracted xor3_1 in signal order} -body {
    lmap stage [extracted::stages [extracted::read [file join $root build extracted scaddle_xor3_1.spice] scaddle_xor3_1]] {
        list [dict get $stage output] [dict get $stage inputs]
    }
} -result {{nand_ab {A B}} {xnor_ab {A B nand_ab}} {nand_c {C xnor_ab}} {X {C nand_c xnor_ab}}}

test logic-2.12 {the stages of the extracted xor3_1 compute the three-input xor} -body {
    set netlist [extracted::read [file join $root build extracted scaddle_xor3_1.spice] scaddle_xor3_1]
    set stages  [extracted::stages $netlist]
    lmap state [noise::pin_states {A B C}] {
        dict get [extracted::logic $netlist $stages $state] X
    }
} -result {0 1 1 0 1 0 0 1}

proc path_of {name state} {
    set netlist [parsed $name]
    set stage [lindex [extracted::stages $netlist] 0]
    extracted::path_inputs $netlist $stage [extracted::logic $netlist [list $stage] $state]
}

test path-2.13 {the conducting path of a majority runs through C and the one of A and B at the rail} -body {
    list [path_of majority.spice {A 1 B 0 C 0}] [path_of majority.spice {A 1 B 0 C 1}] \
        [path_of majority.spice {A 0 B 1 C 0}] [path_of majority.spice {A 1 B 1 C 1}]
} -result {{B C} {A C} {A C} {A B C}}

# With C off, the pull-down of C and D holds D on in a branch that
# reaches VSS and never the output, so D is on no path
test path-2.14 {a branch that conducts from the rail but never reaches the output is left out} -body {
    list [path_of aoi22.spice {A 1 B 1 C 0 D 1}] [path_of aoi22.spice {A 0 B 1 C 0 D 1}] \
        [path_of aoi22.spice {A 0 B 0 C 0 D 0}]
} -result {{A B} {A C} {A B C D}}

test path-2.15 {a branch that conducts from the output but never reaches the rail is left out} -body {
    path_of aoi22.spice {A 1 B 0 C 1 D 1}
} -result {C D}

test path-2.16 {a stage that floats fails} -body {
    set netlist [parsed pulldown_only.spice]
    error_of {extracted::path_inputs $netlist [lindex [extracted::stages $netlist] 0] {A 0}}
} -result {the stage driving Y floats at A=0}

#----------------------------------------------------------------------
# Rewired copies
#----------------------------------------------------------------------

test cut-3.1 {the cut moves only the stage's gates on its input} -body {
    set netlist [parsed buffer.spice]
    set stage [lindex [extracted::stages $netlist] 1]
    set text [extracted::cut $netlist $stage mid buffer_cut]
    list [lindex [split $text \n] 0] [regexp -all -line {^X\S+ \S+ sweep } $text] \
        [regexp -line {^vstage_out stage_out Y 0$} $text] [regexp -line {^X1 mid A__label1xt0 } $text]
} -result {{.subckt buffer_cut Y A VDD VSS sweep stage_out} 2 1 1}

test cut-3.2 {cutting a net that is not the stage's input fails} -body {
    set netlist [parsed buffer.spice]
    error_of {extracted::cut $netlist [lindex [extracted::stages $netlist] 1] A buffer_cut}
} -result {A is not an input of the stage driving Y}

test cut-3.3 {a copy whose new port is already a node fails} -body {
    set netlist [parsed buffer.spice]
    error_of {extracted::variant $netlist copy {} mid {}}
} -match glob -result {* already holds a node mid}

test cut-3.5 {a new port that differs from a node only in case fails} -body {
    set netlist [parsed buffer.spice]
    error_of {extracted::variant $netlist copy {} MID {}}
} -match glob -result {* already holds a node MID}

test cut-3.4 {isolation holds every device of the stage off} -body {
    set netlist [parsed buffer.spice]
    set text [extracted::isolate $netlist [lindex [extracted::stages $netlist] 0] buffer_off]
    list [regexp -line {^X0 mid__a_1t0 VDD VDD VDD } $text] [regexp -line {^X1 mid VSS VSS VSS } $text] \
        [regexp -line {^vnode node mid 0$} $text]
} -result {1 1 1}

#----------------------------------------------------------------------
# Unity-gain points and levels
#----------------------------------------------------------------------

test unity-4.1 {unity-gain points of a tanh curve against their closed form} -body {
    lassign [tanh_curve 1.2 12.0 2401] xs ys
    lassign [noise::unity_points $xs $ys tanh] vil vih
    set offset [expr {[acosh [expr {sqrt(1.2 * 12.0 / 2.0)}]] / 12.0}]
    list [expr {abs($vil - (0.6 - $offset)) < 1e-4}] [expr {abs($vih - (0.6 + $offset)) < 1e-4}]
} -result {1 1}

test unity-4.2 {a curve that never reaches a gain of -1 fails} -body {
    set xs {0.0 0.3 0.6 0.9 1.2}
    set ys {1.2 1.05 0.9 0.75 0.6}
    error_of {noise::unity_points $xs $ys gentle}
} -result {gentle: the transfer curve never reaches a gain of -1}

test unity-4.3 {a curve steeper than -1 at its first point fails} -body {
    error_of {noise::unity_points {0.0 0.1 0.2 0.3} {1.2 1.0 0.99 0.98} steep}
} -match glob -result {steep: *steeper than -1 at its first point*}

test unity-4.4 {a curve steeper than -1 at its last point fails} -body {
    error_of {noise::unity_points {0.0 0.1 0.2 0.3} {1.2 1.19 1.18 0.9} steep}
} -match glob -result {steep: *steeper than -1 at its last point*}

test unity-4.5 {a slope of exactly -1 counts, and one just short of it does not} -body {
    list [noise::unity_points {0.0 0.25 0.5 0.75 1.0} {1.0 0.9375 0.6875 0.625 0.5625} exact] \
        [error_of {noise::unity_points {0.0 0.25 0.5 0.75 1.0} {1.0 0.9375 0.6884765625 0.625 0.5625} short}]
} -result {{0.375 0.375} {short: the transfer curve never reaches a gain of -1}}

test unity-4.6 {a garbled curve fails} -body {
    list [error_of {noise::unity_points {0.0 0.1 0.2} {1.2 x 0.0} bad}] \
        [error_of {noise::unity_points {0.0 0.2 0.1} {1.2 0.6 0.0} bad}] \
        [error_of {noise::unity_points {0.0 0.1} {1.2 0.0} bad}]
} -result {{bad: transfer curve point "0.1 x" is not a pair of numbers}\
    {bad: transfer curve inputs do not rise (0.2 then 0.1)}\
    {bad: a transfer curve needs at least three points of input and output}}

test margins-4.6 {a curve whose unity-gain points meet fails} -body {
    error_of {noise::margins {0.0 0.25 0.5 0.75 1.0} {1.0 0.9375 0.6875 0.625 0.5625} {0.0 1.0} {1.0 0.5} meet}
} -result {meet: VIH 0.375 is not above VIL 0.375}

test levels-4.7 {chain levels settle at the fixed point of a curve that misses the rails} -body {
    # f(0) = 1.1 and f(1.2) = 0.1, flat near both ends, so the levels are 0.1 and 1.1
    set xs {0.0 0.4 0.8 1.2}
    set ys {1.1 1.1 0.1 0.1}
    noise::chain_levels $xs $ys flat
} -result {0.1 1.1}

test levels-4.8 {levels that never settle fail} -body {
    # With y = 1.1 - 0.99 x both levels creep towards the middle, by a
    # factor of 0.98 a step, so fifty steps leave them far apart
    error_of {noise::chain_levels {0.0 1.2} {1.1 -0.088} line}
} -result {line: the levels of a chain of identical stages did not settle in 50 steps}

test margins-4.9 {margins of the output inverter of xor2_2 against its curve read by hand} -body {
    # Read from the case file by hand. Between 0.5256 and 0.5280 V the
    # output falls from 1.154546 to 1.152275 V (slope -0.946), and
    # between 0.5280 and 0.5304 V from 1.152275 to 1.149866 V (slope
    # -1.004), so VIL = 0.5268 + 0.0024 (0.054 / 0.058) = 0.5290 V.
    # Between 0.6744 and 0.6768 V the slope is -1.071 and between
    # 0.6768 and 0.6792 V it is -0.999, so VIH = 0.6756 + 0.0024
    # (0.071 / 0.072) = 0.6780 V. The ends are 1.1999999 V at 0 V and
    # 0.0000001 V at 1.2 V, so NML = 529.0 mV and NMH = 522.0 mV.
    lassign [curve_file [case_path inverter_window.txt]] xs ys
    set row [noise::margins $xs $ys {0.0 1.2} {1.1999999195 7.6336864032e-08} inverter]
    list [format %.1f [expr {[dict get $row vil] * 1e3}]] [format %.1f [expr {[dict get $row vih] * 1e3}]] \
        [expr {abs([dict get $row low] - 0.5290) < 2e-4}] [expr {abs([dict get $row high] - 0.5220) < 2e-4}]
} -result {529.0 678.0 1 1}

#----------------------------------------------------------------------
# States and pickers
#----------------------------------------------------------------------

test sensitised-5.1 {the swing limits, each just past its share} -body {
    list [noise::sensitised 1.2 0.239 1.2 s] [error_of {noise::sensitised 1.2 0.241 1.2 s}] \
        [noise::sensitised 1.2 1.081 1.2 s] [error_of {noise::sensitised 1.2 1.079 1.2 s}]
} -result {1 {s: the output moves 0.959 V over the sweep, neither a full swing nor none} 0\
    {s: the output moves 0.121 V over the sweep, neither a full swing nor none}}

test sensitised-5.2 {an output that rises with its input fails} -body {
    error_of {noise::sensitised 0.0 1.2 1.2 s}
} -result {s: the output rises with the input, so the stage does not invert}

test pin-states-5.3 {every pin state in binary order} -body {
    noise::pin_states {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test worst-5.4 {the least low margin, in both orders} -body {
    list [dict get [noise::worst [list [margin_row a 0.50 0.60] [margin_row b 0.40 0.70]] low] stage] \
        [dict get [noise::worst [list [margin_row b 0.40 0.70] [margin_row a 0.50 0.60]] low] stage]
} -result {b b}

test worst-5.5 {the least high margin, in both orders} -body {
    list [dict get [noise::worst [list [margin_row a 0.50 0.60] [margin_row b 0.40 0.70]] high] stage] \
        [dict get [noise::worst [list [margin_row b 0.40 0.70] [margin_row a 0.50 0.60]] high] stage]
} -result {a a}

test worst-5.6 {no rows fails} -body {
    error_of {noise::worst {} low}
} -result {no stage was measured}

#----------------------------------------------------------------------
# Sweep data
#----------------------------------------------------------------------

test data-6.1 {sweep data is read as columns} -body {
    set path [file join $scratch good.data]
    spill $path " v-sweep v(out0)\n 0.0 1.2\n 1.2 0.0\n"
    noise::read_data $path {v-sweep v(out0)} 2 good
} -result {{0.0 1.2} {1.2 0.0}}

test data-6.2 {missing sweep data fails} -body {
    error_of {noise::read_data [file join $scratch absent.data] {v-sweep v(out0)} 2 absent}
} -match glob -result {sweep data * not found}

test data-6.3 {a garbled value fails} -body {
    set path [file join $scratch garbled.data]
    spill $path " v-sweep v(out0)\n 0.0 1.2\n 1.2 nan\n"
    error_of {noise::read_data $path {v-sweep v(out0)} 2 garbled}
} -match glob -result {garbled: sweep data * line 3 holds "nan", not a number}

test data-6.4 {a short sweep fails} -body {
    set path [file join $scratch short.data]
    spill $path " v-sweep v(out0)\n 0.0 1.2\n"
    error_of {noise::read_data $path {v-sweep v(out0)} 2 short}
} -match glob -result {short: sweep data * has 1 points, not 2}

test data-6.5 {a missing column fails} -body {
    set path [file join $scratch narrow.data]
    spill $path " v-sweep\n 0.0\n 1.2\n"
    error_of {noise::read_data $path {v-sweep v(out0)} 2 narrow}
} -match glob -result {narrow: sweep data * has 1 columns, not 2}

#----------------------------------------------------------------------
# Bench
#----------------------------------------------------------------------

test bench-7.1 {outside signoff the bench needs its environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [run_script $script -cell scaddle_xor2_2]
    array set ::env $saved
    set result
} -result {1 {noise: SIGNOFF_NETLIST is not set, so this is not a run under signoff}}

test bench-7.2 {an unknown option is a usage error} -body {
    run_script $script -cell scaddle_xor2_2 -load 2
} -match glob -result {2 {noise: usage: *}}

test bench-7.3 {a missing netlist fails} -body {
    run_script $script -cell scaddle_xor2_2 -netlist [file join $scratch absent.spice] -corner typ_1p20V_27C \
        -temp 27 -work [file join $scratch absent]
} -match glob -result {1 {noise: extracted netlist * not found}}

test bench-7.5 {a stage whose output follows its input fails before any sweep} -body {
    set work [file join $scratch follower]
    set setup [noise::own_setup follower [case_path follower.spice] typ_1p20V_27C 27 $work]
    list [error_of {noise::measure $setup}] [file exists [file join $work Y_A]]
} -result {{follower stage Y input A: the output rises with the input in state A=0, so the stage does not invert} 0}

test bench-7.4 {the xor at the typical corner gives every stage, input and side state} -body {
    set work [file join $scratch xor2_2]
    lassign [run_script $script -cell scaddle_xor2_2 -netlist [file join $root build extracted scaddle_xor2_2.spice] \
        -corner typ_1p20V_27C -temp 27 -work $work] status output
    set rows [lrange [split [string trim [slurp [file join $work margins.txt]]] \n] 2 end]
    list $status [regexp -all -line {^(low|high)_mv = [0-9.]+$} $output] [llength [split $output \n]] \
        [lmap row $rows {lrange $row 0 end-8}] \
        [lmap row $rows {expr {[lindex $row end-3] > 400 && [lindex $row end-2] > 400}}]
} -result {0 2 2 {{nand A B=1} {nand B A=1} {xnor A B=0 nand=1} {xnor B A=0 nand=1} {xnor nand A=0 B=1}\
    {xnor nand A=1 B=0} {xnor nand A=1 B=1} {X xnor}} {1 1 1 1 1 1 1 1}}

# Each input of a majority switches the output when the other two
# differ, so every input is swept in two side states
test bench-7.6 {a single stage whose inputs are all pins is swept from each pin in both side states} -body {
    set work [file join $scratch majority]
    set setup [noise::own_setup majority [case_path majority.spice] typ_1p20V_27C 27 $work]
    lassign [noise::measure $setup] rows
    list [lmap row $rows {list [dict get $row stage] [dict get $row input] [noise::state_text [dict get $row side]]}] \
        [lmap row $rows {expr {[dict get $row low] > 0.4 && [dict get $row high] > 0.4}}]
} -result {{{Y A {B=0 C=1}} {Y A {B=1 C=0}} {Y B {A=0 C=1}} {Y B {A=1 C=0}} {Y C {A=0 B=1}} {Y C {A=1 B=0}}}\
    {1 1 1 1 1 1}}

test bench-7.7 {the xor3_1 at the typical corner gives every stage, input and side state} -body {
    set work [file join $scratch xor3_1]
    lassign [run_script $script -cell scaddle_xor3_1 -netlist [file join $root build extracted scaddle_xor3_1.spice] \
        -corner typ_1p20V_27C -temp 27 -work $work] status output
    set rows [lrange [split [string trim [slurp [file join $work margins.txt]]] \n] 2 end]
    list $status [regexp -all -line {^(low|high)_mv = [0-9.]+$} $output] \
        [lmap row $rows {lrange $row 0 end-8}] \
        [lmap row $rows {expr {[lindex $row end-3] > 400 && [lindex $row end-2] > 400}}]
} -result {0 2 {{nand_ab A B=1} {nand_ab B A=1} {xnor_ab A B=0 nand_ab=1} {xnor_ab B A=0 nand_ab=1}\
    {xnor_ab nand_ab A=0 B=1} {xnor_ab nand_ab A=1 B=0} {xnor_ab nand_ab A=1 B=1} {nand_c C xnor_ab=1}\
    {nand_c xnor_ab C=1} {X C nand_c=1 xnor_ab=0} {X nand_c C=0 xnor_ab=1} {X nand_c C=1 xnor_ab=1}\
    {X nand_c C=1 xnor_ab=0} {X xnor_ab C=0 nand_c=1}} {1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

test bench-7.8 {the maji3_1 at the typical corner sweeps its one stage from each pin in both side states} -body {
    set work [file join $scratch maji3_1]
    lassign [run_script $script -cell scaddle_maji3_1 -netlist [file join $root build extracted scaddle_maji3_1.spice] \
        -corner typ_1p20V_27C -temp 27 -work $work] status output
    set rows [lrange [split [string trim [slurp [file join $work margins.txt]]] \n] 2 end]
    list $status [regexp -all -line {^(low|high)_mv = [0-9.]+$} $output] \
        [lmap row $rows {lrange $row 0 end-8}] \
        [lmap row $rows {expr {[lindex $row end-3] > 400 && [lindex $row end-2] > 400}}]
} -result {0 2 {{Y A B=0 C=1} {Y A B=1 C=0} {Y B A=0 C=1} {Y B A=1 C=0} {Y C A=0 B=1} {Y C A=1 B=0}}\
    {1 1 1 1 1 1}}

file delete -force $scratch
cleanupTests

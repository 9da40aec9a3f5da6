#======================================================================
# datasheet.test    Tests of the datasheet's timing tables
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root char datasheet.tcl]
set cases   [file join $root tests cases datasheet]
set scratch [file join /tmp datasheet_[pid]]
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

proc variant {name from to} {
    global scratch
    set data [slurp [case $name]]
    if {[string first $from $data] < 0} {
        error "\"$from\" not found in [case $name]"
    }
    set path [file join $scratch $name]
    spill $path [string map [list $from $to] $data]
    return $path
}

proc run_tables {args} {
    global script scratch
    set options [dict create -typical [case typ.lib] -slow [case slow.lib] \
                     -document [case document.md] -out [file join $scratch out.md]]
    foreach {option value} $args {
        dict set options $option $value
    }
    run_script $script {*}$options
}

#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------

# 0.0021 pF is 2.10 fF, 0.0412 ns is 41 ps and 0.0286 ns is 29 ps
test figures-1.1 {figures are read at 18.6 ps and 23.4 fF in fF and ps} -body {
    set figures [datasheet::figures [case typ.lib]]
    set arcs [lmap arc [dict get $figures case_inv_1 arcs] {
        lassign $arc key sense values
        list $key $sense [lmap value $values {format %.1f $value}]
    }]
    list [dict get $figures case_inv_1 capacitance A] $arcs [dict get $figures case_inv_1 leakage]
} -result {{2.1 2.0} {{{A Y {}} negative_unate {41.2 28.6 60.4 35.1}}} {150 100 200}}

test figures-1.2 {a grid without the load point fails} -body {
    set path [variant typ.lib "index_2 (\"0.0234, 0.3\");\n          values" "index_2 (\"0.0235, 0.3\");\n          values"]
    list [catch {datasheet::figures $path} message] $message
} -match glob -result {1 {*case_inv_1 cell_rise index_2 has no point at 0.0234}}

test figures-1.3 {an arc without a fall table fails} -body {
    set path [variant typ.lib {cell_fall (delay_template_2x2)} {cell_drop (delay_template_2x2)}]
    list [catch {datasheet::figures $path} message] $message
} -match glob -result {1 {*case_inv_1 arc A Y  has 0 cell_fall tables}}

test figures-1.4 {a cell without leakage fails} -body {
    set path [variant typ.lib {leakage_power ()} {other_power ()}]
    list [catch {datasheet::figures $path} message] $message
} -match glob -result {1 {*case_inv_1 has no leakage_power}}

#----------------------------------------------------------------------
# Tables and document
#----------------------------------------------------------------------

test tables-2.1 {the arc row gives both corners as rise / fall} -body {
    lassign [run_tables] status output
    set text [slurp [file join $scratch out.md]]
    list $status [regexp -all -inline -line {^\| case_inv_1 \| A to Y .*$} $text]
} -result {0 {{| case_inv_1 | A to Y | none | negative unate | 41 / 29 | 66 / 29 | 60 / 35 | 60 / 35 |}}}

test tables-2.2 {the text outside the markers is kept and the old tables go} -body {
    set text [slurp [file join $scratch out.md]]
    list [string match "# Case Datasheet*## 2. After\n" $text] [string first "old tables" $text]
} -result {1 -1}

test tables-2.3 {leakage gives the mean and the range at both corners} -body {
    set text [slurp [file join $scratch out.md]]
    regexp -all -inline -line {^\| case_inv_1 \| \d+ \(.*$} $text
} -result {{| case_inv_1 | 150 (100 to 200) | 900 (700 to 1100) |}}

test tables-2.4 {corners with different cells fail} -body {
    run_tables -slow [variant slow.lib {cell (case_inv_1)} {cell (case_inv_2)}]
} -result {1 {datasheet: the corners hold different cells: case_inv_1 against case_inv_2}}

test tables-2.5 {corners with different arcs fail} -body {
    run_tables -slow [variant slow.lib {related_pin : "A";} {related_pin : "B";}]
} -result {1 {datasheet: case_inv_1 has different arcs at the two corners}}

test tables-2.6 {a document without markers fails} -body {
    run_tables -document [variant document.md {<!-- end char/datasheet.tcl -->} {}]
} -match glob -result {1 {datasheet: *document.md: no "<!-- begin char/datasheet.tcl -->" followed by "<!-- end char/datasheet.tcl -->"}}

test tables-2.7 {a missing Liberty file fails} -body {
    lindex [run_tables -typical [file join $scratch absent.lib]] 0
} -result 1

test tables-2.8 {a missing option fails} -body {
    run_script $script -typical [case typ.lib]
} -result {1 {datasheet: usage: tclsh char/datasheet.tcl -typical LIB -slow LIB -document FILE -out FILE}}

file delete -force $scratch
cleanupTests

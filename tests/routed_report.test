#======================================================================
# routed_report.test    Tests of the routed block's report
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases block routed]
set scratch [file join /tmp routed_report_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root block routed_report.tcl]

set base [file join ihp-sg13g2 case_block base]

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 0] $message]
    }
    return "no failure"
}

# A copy of the case run with one file replaced
proc run_with {relative text} {
    global cases scratch
    set run [file join $scratch run[incr ::copies]]
    file copy [file join $cases run] $run
    spill [file join $run $relative] $text
    return $run
}

set def_path    [file join results $base 6_final.def]
set report_path [file join logs $base 6_report.json]
set def_text    [slurp [file join $cases run $def_path]]

#----------------------------------------------------------------------
# Final DEF
#----------------------------------------------------------------------

test def-1.1 {components give name, master and orientation} -body {
    lrange [routed_report::components [file join $cases run $def_path]] 0 3
} -result {{adder scaddle_fa_1 R0} {carry scaddle_maj3_1 MX} {sum_b scaddle_xor2_2 MY} {flop sg13g2_dfrbpq_1 R180}}

test def-1.2 {fill cells are left out of the master counts} -body {
    routed_report::masters [routed_report::components [file join $cases run $def_path]]
} -result {scaddle_fa_1 1 scaddle_maj3_1 1 scaddle_xor2_2 1 sg13g2_dfrbpq_1 1 sg13g2_tiehi 1}

test def-1.3 {kit cells are not counted as Scaddle orientations} -body {
    routed_report::scaddle_orients [routed_report::components [file join $cases run $def_path]]
} -result {R0 1 MX 1 MY 1 R180 0}

test def-1.4 {a count that differs from the entries fails} -body {
    set run [run_with $def_path [string map {"COMPONENTS 6" "COMPONENTS 7"} $def_text]]
    failure {routed_report::components [file join $run $def_path]}
} -match glob -result {ROUTED_REPORT {*COMPONENTS says 7 but holds 6}}

test def-1.5 {an unplaced component fails} -body {
    set run [run_with $def_path [string map {"+ PLACED ( 12000 0 ) N" "+ UNPLACED"} $def_text]]
    failure {routed_report::components [file join $run $def_path]}
} -match glob -result {ROUTED_REPORT {*component tie has no placement with an orientation}}

test def-1.6 {an orientation outside the four row orientations fails} -body {
    set run [run_with $def_path [string map {"( 960 0 ) N" "( 960 0 ) W"} $def_text]]
    failure {routed_report::components [file join $run $def_path]}
} -match glob -result {ROUTED_REPORT {*component adder has no placement*}}

test def-1.7 {a DEF without components fails} -body {
    set run [run_with $def_path "VERSION 5.8 ;\nEND DESIGN\n"]
    failure {routed_report::components [file join $run $def_path]}
} -match glob -result {ROUTED_REPORT {*has no COMPONENTS section}}

test def-1.11 {a COMPONENTS section without its end fails} -body {
    set run [run_with $def_path [string map {"END COMPONENTS" "END COMPONENT"} $def_text]]
    failure {routed_report::components [file join $run $def_path]}
} -match glob -result {ROUTED_REPORT {*has no COMPONENTS section}}

test def-1.8 {a block without a Scaddle cell fails} -body {
    set run [run_with $def_path [regsub -all {scaddle_\w+} $def_text sg13g2_inv_1]]
    failure {routed_report::text $run case_block}
} -match glob -result {ROUTED_REPORT {*holds no Scaddle cell}}

test def-1.9 {a reference run without a Scaddle cell passes} -body {
    set run [run_with $def_path [regsub -all {scaddle_\w+} $def_text sg13g2_inv_1]]
    set text [routed_report::text $run case_block yes]
    list [regexp -line {^  sg13g2_inv_1\s+3$} $text] [regexp {scaddle_} $text]
} -result {1 0}

test def-1.10 {a reference run with one Scaddle cell fails} -body {
    set run [run_with $def_path [regsub -all {scaddle_(maj3_1|xor2_2)} $def_text sg13g2_inv_1]]
    failure {routed_report::text $run case_block yes}
} -match glob -result {ROUTED_REPORT {*holds scaddle_fa_1, and a reference run holds no Scaddle cell}}

#----------------------------------------------------------------------
# Metrics and times
#----------------------------------------------------------------------

test metric-2.1 {a metric is read as its number} -body {
    routed_report::metric [file join $cases run $report_path] finish__design__instance__utilization
} -result 0.799

test metric-2.2 {a missing metric fails} -body {
    set run [run_with $report_path "{\"finish__design__die__area\": 304.8}"]
    failure {routed_report::metric [file join $run $report_path] finish__design__core__area}
} -match glob -result {ROUTED_REPORT {*has no number finish__design__core__area}}

test metric-2.3 {a metric that is not a number fails} -body {
    set run [run_with $report_path "{\"finish__design__core__area\": \"N/A\"}"]
    failure {routed_report::metric [file join $run $report_path] finish__design__core__area}
} -match glob -result {ROUTED_REPORT {*has no number finish__design__core__area}}

test metric-2.4 {a garbled metrics file fails} -body {
    set run [run_with $report_path "\{\"finish__design__core__area\": "]
    failure {routed_report::metric [file join $run $report_path] finish__design__core__area}
} -match glob -result {ROUTED_REPORT {*is not JSON}}

test time-3.1 {minutes and hours are both read} -body {
    list [routed_report::elapsed [file join $cases run logs $base 5_2_route.log]] \
         [routed_report::elapsed [file join $cases run logs $base 6_report.log]]
} -result {1.5 3723.0}

test time-3.2 {a log without its time line fails} -body {
    set run [run_with [file join logs $base 5_2_route.log] "no time here\n"]
    failure {routed_report::elapsed [file join $run logs $base 5_2_route.log]}
} -match glob -result {ROUTED_REPORT {*has no Elapsed time line}}

#----------------------------------------------------------------------
# Whole report
#----------------------------------------------------------------------

test report-4.1 {the report gives figures, cells, orientations and the total time} -body {
    set text [routed_report::text [file join $cases run] case_block]
    list [regexp -line {^  wirelength_um\s+400\.0000$} $text] \
         [regexp -line {^  route_violations\s+0\.0000$} $text] \
         [regexp -line {^  power_mw\s+1\.2500$} $text] \
         [regexp -line {^  scaddle_fa_1\s+1$} $text] \
         [regexp -line {^  MY\s+1$} $text] \
         [regexp -line {^  total\s+3724\.5 s$} $text] \
         [regexp {sg13g2_fill_2} $text]
} -result {1 1 1 1 1 1 0}

test report-4.2 {a missing metrics file fails} -body {
    set run [file join $scratch nometrics]
    file copy [file join $cases run] $run
    file delete [file join $run logs $base 5_2_route.json]
    failure {routed_report::text $run case_block}
} -match glob -result {ROUTED_REPORT {*5_2_route.json not found}}

test report-4.3 {an option left out is a usage error} -body {
    run_script [file join $root block routed_report.tcl] -run [file join $cases run] -design case_block
} -match glob -result {2 {routed_report: usage:*}}

test report-4.4 {a reference setting other than yes or no is a usage error} -body {
    run_script [file join $root block routed_report.tcl] -run [file join $cases run] -design case_block \
        -out [file join $scratch report.txt] -reference maybe
} -match glob -result {2 {routed_report: usage:*}}

test report-4.5 {a run without its power figure fails} -body {
    set text [slurp [file join $cases run $report_path]]
    set run [run_with $report_path [regsub {,\s*"finish__power__total": [^\n]*} $text ""]]
    failure {routed_report::text $run case_block}
} -match glob -result {ROUTED_REPORT {*has no number finish__power__total}}

file delete -force $scratch
cleanupTests

#======================================================================
# simulate.test    Tests of the exhaustive block simulation
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root block simulate.tcl]
set cases   [file join $root tests cases block simulate]
set sdc     [file join $root block scaddle_block.sdc]
set top     [file join $root block scaddle_block.v]
set cores   [file join $root block behavioural.v]
set scratch [file join /tmp simulate_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit      [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]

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

proc summary {adder adder_total multiplier multiplier_total count} {
    return "block_tb: adder $adder of $adder_total, multiplier $multiplier of $multiplier_total, mismatches $count"
}

set pass [summary 131072 131072 256 256 0]

proc mismatch {index} {
    return "block_tb: mismatch, multiplier_a $index multiplier_b 1, expected multiplier_product $index, got 0 (00000000)"
}

# Exit status and output of one RTL run in a folder of its own
# The block's own top with the adder and multiplier of one file
proc run_rtl {name arithmetic args} {
    global script scratch sdc top
    run_script $script -netlist $top -work [file join $scratch $name] -sdc $sdc -models $arithmetic {*}$args
}

#----------------------------------------------------------------------
# Summary line
#----------------------------------------------------------------------

test judge-1.1 {full counts and no mismatch pass, around the simulator's own lines} -body {
    simulate::judge "VCD info: dumpfile block.vcd opened for output.\n$pass\nblock/block_tb.v:143: \$finish called at 655370000 (1ps)\n"
} -result {131072 256 0}

test judge-1.2 {one adder vector short fails} -body {
    failure {simulate::judge [summary 131071 131072 256 256 0]}
} -result {SIMULATE {131071 of 131072 adder vectors checked}}

test judge-1.3 {one multiplier vector short fails} -body {
    failure {simulate::judge [summary 131072 131072 255 256 0]}
} -result {SIMULATE {255 of 256 multiplier vectors checked}}

test judge-1.4 {one adder vector too many fails} -body {
    failure {simulate::judge [summary 131073 131072 256 256 0]}
} -result {SIMULATE {131073 of 131072 adder vectors checked}}

test judge-1.5 {an adder total one short fails, even when reached} -body {
    failure {simulate::judge [summary 131071 131071 256 256 0]}
} -result {SIMULATE {the bench counts 131071 adder and 256 multiplier vectors, not 131072 and 256}}

test judge-1.6 {a multiplier total one short fails, even when reached} -body {
    failure {simulate::judge [summary 131072 131072 255 255 0]}
} -result {SIMULATE {the bench counts 131072 adder and 255 multiplier vectors, not 131072 and 256}}

test judge-1.7 {one mismatch fails and shows its line} -body {
    failure {simulate::judge "[mismatch 3]\n[summary 131072 131072 256 256 1]"}
} -result [list SIMULATE "the bench reports mismatches 1\n[mismatch 3]"]

test judge-1.8 {a missing summary line fails} -body {
    failure {simulate::judge "block/block_tb.v:143: \$finish called at 0 (1ps)\n"}
} -result {SIMULATE {no summary line from the bench}}

test judge-1.9 {an empty log fails} -body {
    failure {simulate::judge ""}
} -result {SIMULATE {no summary line from the bench}}

test judge-1.10 {a summary line without its mismatch count fails} -body {
    failure {simulate::judge "block_tb: adder 131072 of 131072, multiplier 256 of 256"}
} -result {SIMULATE {unrecognised bench line "block_tb: adder 131072 of 131072, multiplier 256 of 256"}}

test judge-1.11 {a summary line with a letter in a count fails} -body {
    failure {simulate::judge [summary 131072 131072 256 256 O]}
} -result {SIMULATE {unrecognised bench line "block_tb: adder 131072 of 131072, multiplier 256 of 256, mismatches O"}}

test judge-1.12 {two summary lines fail} -body {
    failure {simulate::judge "$pass\n$pass\n"}
} -result {SIMULATE {2 summary lines from the bench, and one is expected}}

test judge-1.13 {mismatch lines under a summary of no mismatch fail} -body {
    failure {simulate::judge "[mismatch 1]\n$pass"}
} -result [list SIMULATE "summary shows no mismatch, yet the log has 1 mismatch lines\n[mismatch 1]"]

test judge-1.14 {ten mismatch lines are all shown} -body {
    set lines [lmap index {0 1 2 3 4 5 6 7 8 9} {mismatch $index}]
    failure {simulate::judge "[join $lines \n]\n[summary 131072 131072 256 256 10]"}
} -result [list SIMULATE "the bench reports mismatches 10\n[join [lmap index {0 1 2 3 4 5 6 7 8 9} {mismatch $index}] \n]"]

test judge-1.15 {of eleven mismatch lines the first ten are shown, and the rest counted} -body {
    set lines [lmap index {0 1 2 3 4 5 6 7 8 9 10} {mismatch $index}]
    failure {simulate::judge "[join $lines \n]\n[summary 131072 131072 256 256 11]"}
} -result [list SIMULATE "the bench reports mismatches 11\n[join [lmap index {0 1 2 3 4 5 6 7 8 9} {mismatch $index}] \n]\n... and 1 more mismatch lines"]

test judge-1.16 {mismatch lines without a summary fail and are shown} -body {
    failure {simulate::judge "[mismatch 2]\n"}
} -result [list SIMULATE "no summary line from the bench\n[mismatch 2]"]

#----------------------------------------------------------------------
# Runs on the block's RTL
#----------------------------------------------------------------------

test run-2.1 {the behavioural block passes, and its VCD holds the design's scope} -body {
    set vcd [file join $scratch behavioural vcd block.vcd]
    lassign [run_rtl behavioural $cores -vcd $vcd] status output
    set handle [open $vcd r]
    set header [read $handle 2000]
    close $handle
    list $status $output [regexp {\$scope module block_tb \$end\s+\$scope module dut \$end} $header] \
        [file isfile [file join $scratch behavioural simulate.log]]
} -match glob -result {0 {simulate: */block/scaddle_block.v passes, adder 131072 and multiplier 256 vectors checked, mismatches 0} 1 1}

test run-2.2 {a block with deliberate bugs fails and shows the wrong vector} -body {
    lassign [run_rtl wrong [case wrong_arithmetic.v]] status output
    set log [slurp [file join $scratch wrong simulate.log]]
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] 1] [lindex [split $output \n] end] \
        [regexp -all {multiplier_a 13 multiplier_b 11, expected multiplier_product 143, got 15} $log] \
        [regexp -all {adder_a 200 adder_b 100 adder_ci 1, expected adder_sum 301, got X \(10010110x\)} $log]
} -match glob -result {1 {simulate: the bench reports mismatches 513} {block_tb: mismatch, multiplier_a 13 multiplier_b 11, expected multiplier_product 143, got 15 (00001111)} {see */wrong/simulate.log} 512 1}

# The bench samples 4.75 ns after the edge that loads the outputs
test run-2.3 {a product bit that settles 4.7 ns after the edge passes} -body {
    run_script $script -netlist [case late_4p7.v] -work [file join $scratch late_4p7] -sdc $sdc -models ""
} -match glob -result {0 {simulate: */late_4p7.v passes, adder 131072 and multiplier 256 vectors checked, mismatches 0}}

test run-2.4 {a product bit that settles 4.8 ns after the edge fails} -body {
    set result [run_script $script -netlist [case late_4p8.v] -work [file join $scratch late_4p8] -sdc $sdc -models ""]
    lindex [split [lindex $result 1] \n] 0
} -result {simulate: the bench reports mismatches 7168}

test run-2.5 {a netlist that does not compile fails} -body {
    run_rtl syntax [case syntax_error.v]
} -match glob -result {1 {simulate: iverilog exited with status *, see */syntax/compile.log*syntax error*}}

test run-2.6 {a simulator that stops with a non-zero status fails} -body {
    run_rtl fatal [case fatal_arithmetic.v]
} -match glob -result {1 {simulate: vvp exited with status 1, see */fatal/simulate.log*deliberate stop*}}

test run-2.7 {a run past its time limit fails} -body {
    run_rtl spinning [case spinning_arithmetic.v] -timeout 1
} -match glob -result {1 {simulate: vvp timed out after 1 s, see */spinning/simulate.log}}

test run-2.8 {the kit's own models with their ifnone paths fail on Icarus's sorry} -body {
    run_script $script -netlist $top -work [file join $scratch sorry] -sdc $sdc \
        -models [list $kit $cores]
} -match glob -result {1 {simulate: iverilog left out 68 unsupported constructs, see */sorry/compile.log*sorry: ifnone with an edge-sensitive path is not supported.}}

#----------------------------------------------------------------------
# Missing inputs and tools
#----------------------------------------------------------------------

test input-3.1 {a missing netlist fails} -body {
    run_script $script -netlist [file join $scratch absent.v] -work [file join $scratch absent] -sdc $sdc -models $cores
} -match glob -result {1 {simulate: netlist */absent.v not found}}

test input-3.2 {a missing model file fails} -body {
    run_script $script -netlist $top -work [file join $scratch models] -sdc $sdc \
        -kit-models [file join $scratch absent_models.v]
} -match glob -result {1 {simulate: model file */absent_models.v not found}}

test input-3.3 {a missing SDC fails} -body {
    run_script $script -netlist $top -work [file join $scratch nosdc] \
        -sdc [file join $scratch absent.sdc] -models $cores
} -match glob -result {1 {simulate: SDC */absent.sdc not found}}

test input-3.4 {an SDC without a clock fails} -body {
    run_script $script -netlist $top -work [file join $scratch noclock] \
        -sdc [case no_clock.sdc] -models $cores
} -match glob -result {1 {simulate: SDC */no_clock.sdc holds 0 create_clock lines, and one is needed}}

test input-3.5 {a missing iverilog fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch nobin]
    try {
        run_rtl notool $cores
    } finally {
        set env(PATH) $saved
    }
} -result {1 {simulate: iverilog not found on PATH}}

test input-3.6 {a VCD path that is a folder fails and the folder stays} -body {
    file mkdir [file join $scratch folder.vcd keep]
    lassign [run_rtl folder $cores -vcd [file join $scratch folder.vcd]] status output
    list $status $output [file isdirectory [file join $scratch folder.vcd keep]]
} -match glob -result {1 {simulate: VCD */folder.vcd is a folder} 1}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

test usage-4.1 {a run without -work is a usage error} -body {
    lindex [run_script $script -netlist $top -sdc $sdc] 0
} -result 2

test usage-4.2 {-models with -kit-models is a usage error} -body {
    lindex [run_script $script -netlist x.v -work [file join $scratch usage] -sdc $sdc -models "" -kit-models x.v] 0
} -result 2

test usage-4.3 {a time limit of 0 s is a usage error} -body {
    lindex [run_script $script -netlist x.v -work [file join $scratch usage] -sdc $sdc -timeout 0] 0
} -result 2

test usage-4.4 {an unknown option is a usage error} -body {
    lindex [run_script $script -netlist x.v -work [file join $scratch usage] -sdc $sdc -period 5] 0
} -result 2

file delete -force $scratch
cleanupTests

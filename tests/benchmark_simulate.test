#======================================================================
# benchmark_simulate.test    Tests of the kernel netlist simulation
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root benchmark simulate.tcl]
set rtl     [file join $root benchmark kernels.v]
set cases   [file join $root tests cases benchmark]
set scratch [file join /tmp benchmark_simulate_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

# The kit's own models stop Icarus on their ifnone paths, so the runs
# read a copy without them, made here as make does for build/
set models      [file join $scratch models sg13g2_stdcell.v]
set models_made [run_script [file join $root block kit_models.tcl] -out $models]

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

set adder [slurp [case adder16_ripple_area.v]]

# The adder netlist with texts replaced, each of which must be there,
# in a file of the scratch folder
proc netlist {name args} {
    global adder scratch
    set text $adder
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "\"$from\" not found in the adder netlist"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $scratch netlists $name.v]
    spill $path $text
    return $path
}

proc summary {checked total count} {
    return "kernel_tb: cycles $checked of $total, mismatches $count"
}

set pass [summary 20000 20000 0]

proc mismatch {cycle} {
    return "kernel_tb: mismatch, cycle $cycle, expected y 1a, got 1b"
}

proc mismatches {cycles} {
    join [lmap cycle $cycles {mismatch $cycle}] \n
}

# Exit status and output of one run of a netlist of adder16
proc run_adder {name netlist args} {
    global script rtl scratch models
    run_script $script -kernel adder16 -rtl $rtl -netlist $netlist -work [file join $scratch $name] \
        -kit-models $models {*}$args
}

#----------------------------------------------------------------------
# Port widths
#----------------------------------------------------------------------

test port-1.1 {a bus from 15 down to 0 is 16 bits wide} -body {
    kernel::port_width $adder input a
} -result 16

test port-1.2 {a scalar port is 1 bit wide} -body {
    kernel::port_width $adder input clk
} -result 1

test port-1.3 {the output is read by its own direction} -body {
    kernel::port_width $adder output y
} -result 17

test port-1.4 {a port declared twice fails} -body {
    failure {kernel::port_width "  input \[15:0\] a;\n  input \[15:0\] a;\n" input a}
} -result {SIMULATE {netlist declares input a 2 times, and once is needed}}

test port-1.5 {an absent port fails} -body {
    failure {kernel::port_width $adder input c}
} -result {SIMULATE {netlist declares input c 0 times, and once is needed}}

test port-1.6 {a wire of the port's name alone is no declaration} -body {
    failure {kernel::port_width "  wire \[15:0\] a;\n" input a}
} -result {SIMULATE {netlist declares input a 0 times, and once is needed}}

test port-1.7 {a port of the other direction does not count} -body {
    failure {kernel::port_width $adder input y}
} -result {SIMULATE {netlist declares input y 0 times, and once is needed}}

test port-1.8 {a bus from 16 down to 1 fails} -body {
    failure {kernel::port_width "  output \[16:1\] y;\n" output y}
} -result {SIMULATE {netlist output y runs [16:1], and [N:0] is needed}}

test port-1.9 {a bus of bit 0 alone is 1 bit wide} -body {
    kernel::port_width "  output \[0:0\] y;\n" output y
} -result 1

#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

test prepare-2.1 {the adder netlist is renamed and gives its widths} -body {
    set work [file join $scratch prepare]
    lassign [kernel::prepare adder16 [case adder16_ripple_area.v] $work] renamed width y_width
    set text [slurp $renamed]
    list [expr {$renamed eq [file join $work netlist.v]}] $width $y_width \
        [regexp -all -line {^module } $text] [regexp -all -line {^module adder16_netlist \(clk, rst_n, a, b, y\);$} $text] \
        [expr {[string map {"module adder16_netlist (" "module adder16("} $text] eq $adder}]
} -result {1 16 17 1 1 1}

test prepare-2.2 {a missing netlist fails} -body {
    failure {kernel::prepare adder16 [file join $scratch absent.v] [file join $scratch absent]}
} -match glob -result {SIMULATE {netlist */absent.v not found}}

test prepare-2.3 {a netlist of two modules fails} -body {
    set path [netlist two_modules "endmodule\n" "endmodule\n\nmodule spare(x);\n  input x;\nendmodule\n"]
    failure {kernel::prepare adder16 $path [file join $scratch two_modules]}
} -match glob -result {SIMULATE {netlist */two_modules.v holds 2 modules, and one named adder16 is needed}}

test prepare-2.4 {a netlist of another kernel fails} -body {
    failure {kernel::prepare multiplier8x8_signed [case adder16_ripple_area.v] [file join $scratch other]}
} -match glob -result {SIMULATE {netlist */adder16_ripple_area.v holds 1 modules, and one named multiplier8x8_signed is needed}}

test prepare-2.5 {a module name that the kernel's begins, or that begins the kernel's, fails} -body {
    set longer [netlist longer "module adder16(" "module adder16x("]
    list [failure {kernel::prepare adder16 $longer [file join $scratch longer]}] \
        [failure {kernel::prepare adder1 [case adder16_ripple_area.v] [file join $scratch shorter]}]
} -match glob -result {{SIMULATE {netlist */longer.v holds 1 modules, and one named adder16 is needed}} {SIMULATE {netlist */adder16_ripple_area.v holds 1 modules, and one named adder1 is needed}}}

test prepare-2.6 {unequal operand widths fail, in both orders} -body {
    set narrow_b [netlist narrow_b "input \[15:0\] b;" "input \[14:0\] b;"]
    set narrow_a [netlist narrow_a "input \[15:0\] a;" "input \[14:0\] a;"]
    list [failure {kernel::prepare adder16 $narrow_b [file join $scratch narrow_b]}] \
        [failure {kernel::prepare adder16 $narrow_a [file join $scratch narrow_a]}]
} -result {{SIMULATE {netlist operands are 16 and 15 bits wide, and equal widths are needed}} {SIMULATE {netlist operands are 15 and 16 bits wide, and equal widths are needed}}}

test prepare-2.7 {a netlist without clk fails} -body {
    set path [netlist no_clk "  input clk;\n" ""]
    failure {kernel::prepare adder16 $path [file join $scratch no_clk]}
} -result {SIMULATE {netlist declares input clk 0 times, and once is needed}}

test prepare-2.8 {a netlist without rst_n fails} -body {
    set path [netlist no_rst_n "  input rst_n;\n" ""]
    failure {kernel::prepare adder16 $path [file join $scratch no_rst_n]}
} -result {SIMULATE {netlist declares input rst_n 0 times, and once is needed}}

test prepare-2.9 {a netlist without its result fails} -body {
    set path [netlist no_y "  output \[16:0\] y;\n" ""]
    failure {kernel::prepare adder16 $path [file join $scratch no_y]}
} -result {SIMULATE {netlist declares output y 0 times, and once is needed}}

test prepare-2.10 {an operand declared twice fails} -body {
    set path [netlist twice_a "  input \[15:0\] a;\n" "  input \[15:0\] a;\n  input \[15:0\] a;\n"]
    failure {kernel::prepare adder16 $path [file join $scratch twice_a]}
} -result {SIMULATE {netlist declares input a 2 times, and once is needed}}

test prepare-2.11 {a result of non-zero low index fails} -body {
    set path [netlist y_from_1 "  output \[16:0\] y;\n" "  output \[17:1\] y;\n"]
    failure {kernel::prepare adder16 $path [file join $scratch y_from_1]}
} -result {SIMULATE {netlist output y runs [17:1], and [N:0] is needed}}

test prepare-2.12 {a failed netlist leaves no renamed copy} -body {
    set path [netlist leaves_none "  input rst_n;\n" ""]
    failure {kernel::prepare adder16 $path [file join $scratch leaves_none]}
    file exists [file join $scratch leaves_none netlist.v]
} -result 0

#----------------------------------------------------------------------
# Log
#----------------------------------------------------------------------

test judge-3.1 {full counts and no mismatch pass, around the simulator's own lines} -body {
    kernel::judge "$pass\nbenchmark/kernel_tb.v:110: \$finish called at 1000050000 (1ps)\n" 20000
} -result 20000

test judge-3.2 {one cycle short fails} -body {
    failure {kernel::judge [summary 19999 20000 0] 20000}
} -result {SIMULATE {19999 of 20000 cycles checked}}

test judge-3.3 {one cycle too many fails} -body {
    failure {kernel::judge [summary 20001 20000 0] 20000}
} -result {SIMULATE {20001 of 20000 cycles checked}}

test judge-3.4 {a bench total one short fails, even when reached} -body {
    failure {kernel::judge [summary 19999 19999 0] 20000}
} -result {SIMULATE {the bench runs 19999 cycles, not 20000}}

test judge-3.5 {a bench total one over fails, even when reached} -body {
    failure {kernel::judge [summary 20001 20001 0] 20000}
} -result {SIMULATE {the bench runs 20001 cycles, not 20000}}

test judge-3.6 {the count of cycles asked for is the one expected} -body {
    list [kernel::judge [summary 100 100 0] 100] [failure {kernel::judge $pass 100}]
} -result {100 {SIMULATE {the bench runs 20000 cycles, not 100}}}

test judge-3.7 {one mismatch fails and shows its line} -body {
    failure {kernel::judge "[mismatch 3]\n[summary 20000 20000 1]" 20000}
} -result [list SIMULATE "the bench reports mismatches 1\n[mismatch 3]"]

test judge-3.8 {a mismatch count without its lines fails} -body {
    failure {kernel::judge [summary 20000 20000 2] 20000}
} -result {SIMULATE {the bench reports mismatches 2}}

test judge-3.9 {an absent summary line fails} -body {
    failure {kernel::judge "benchmark/kernel_tb.v:110: \$finish called at 0 (1ps)\n" 20000}
} -result {SIMULATE {0 summary lines from the bench, and one is expected}}

test judge-3.10 {an empty log fails} -body {
    failure {kernel::judge "" 20000}
} -result {SIMULATE {0 summary lines from the bench, and one is expected}}

test judge-3.11 {a summary line without its mismatch count fails} -body {
    failure {kernel::judge "kernel_tb: cycles 20000 of 20000" 20000}
} -result {SIMULATE {unrecognised bench line "kernel_tb: cycles 20000 of 20000"}}

test judge-3.12 {a summary line with a letter in a count fails} -body {
    failure {kernel::judge [summary 20000 2OOOO 0] 20000}
} -result {SIMULATE {unrecognised bench line "kernel_tb: cycles 20000 of 2OOOO, mismatches 0"}}

test judge-3.13 {two summary lines fail} -body {
    failure {kernel::judge "$pass\n$pass\n" 20000}
} -result {SIMULATE {2 summary lines from the bench, and one is expected}}

test judge-3.14 {an unknown bench line fails beside a passing summary} -body {
    failure {kernel::judge "kernel_tb: reset released\n$pass" 20000}
} -result {SIMULATE {unrecognised bench line "kernel_tb: reset released"}}

test judge-3.15 {mismatch lines under a summary of no mismatch fail} -body {
    failure {kernel::judge "[mismatch 1]\n$pass" 20000}
} -result [list SIMULATE "summary shows no mismatch, yet the log has 1 mismatch lines\n[mismatch 1]"]

test judge-3.16 {ten mismatch lines are all shown} -body {
    failure {kernel::judge "[mismatches {0 1 2 3 4 5 6 7 8 9}]\n[summary 20000 20000 10]" 20000}
} -result [list SIMULATE "the bench reports mismatches 10\n[mismatches {0 1 2 3 4 5 6 7 8 9}]"]

test judge-3.17 {of eleven mismatch lines the first ten are shown, and the rest counted} -body {
    failure {kernel::judge "[mismatches {0 1 2 3 4 5 6 7 8 9 10}]\n[summary 20000 20000 11]" 20000}
} -result [list SIMULATE "the bench reports mismatches 11\n[mismatches {0 1 2 3 4 5 6 7 8 9}]\n... and 1 more mismatch lines"]

test judge-3.18 {mismatch lines without a summary fail and are shown} -body {
    failure {kernel::judge "[mismatch 2]\n" 20000}
} -result [list SIMULATE "0 summary lines from the bench, and one is expected\n[mismatch 2]"]

test judge-3.19 {carriage returns at the line ends pass} -body {
    kernel::judge "$pass\r\n" 20000
} -result 20000

#----------------------------------------------------------------------
# Runs
#----------------------------------------------------------------------

test run-4.1 {the copy of the kit's models for the runs is made} -body {
    list $models_made [file isfile $models]
} -result {{0 {}} 1}

test run-4.2 {the adder16 ripple netlist matches its RTL} -body {
    lassign [run_adder pass [case adder16_ripple_area.v]] status output
    list $status $output [file isfile [file join $scratch pass simulate.log]]
} -match glob -result {0 {simulate: */adder16_ripple_area.v of adder16 matches its RTL, 20000 cycles checked with seed 1, mismatches 0} 1}

test run-4.3 {-cycles sets the count that the summary must reach} -body {
    run_adder cycles [case adder16_ripple_area.v] -cycles 100
} -match glob -result {0 {simulate: * of adder16 matches its RTL, 100 cycles checked with seed 1, mismatches 0}}

test run-4.4 {a run of one cycle, the least, passes} -body {
    run_adder one_cycle [case adder16_ripple_area.v] -cycles 1
} -match glob -result {0 {simulate: * of adder16 matches its RTL, 1 cycles checked with seed 1, mismatches 0}}

# Bit 3 of the sum and the carry into bit 4 change places
test run-4.5 {a netlist with one full adder's outputs swapped fails and shows the mismatches} -body {
    set path [netlist swapped "    .CO(_09_),\n    .S(_25_)" "    .CO(_25_),\n    .S(_09_)"]
    lassign [run_adder swapped $path] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 10] [lindex $lines 11] \
        [lindex $lines end]
} -match glob -result {1 13 {simulate: the bench reports mismatches 13974} {kernel_tb: mismatch, cycle 2, expected y b985, got b97d} {kernel_tb: mismatch, cycle 14, expected y 121b1, got 121a9} {... and 13964 more mismatch lines} {see */swapped/simulate.log}}

test run-4.6 {a netlist with its carry out tied low fails on the sums that carry} -body {
    set path [netlist tied ".Q(y\[16\])," ".Q(carry)," "wire \[16:0\] y;" "wire \[16:0\] y;\n  wire carry;" \
                  "endmodule" "  assign y\[16\] = 1'b0;\nendmodule"]
    lassign [run_adder tied $path] status output
    set lines [split $output \n]
    list $status [lindex $lines 0] [lindex $lines 1]
} -result {1 {simulate: the bench reports mismatches 9906} {kernel_tb: mismatch, cycle 6, expected y 170aa, got 70aa}}

# Fails with the script as it stands. The bench's y takes the netlist's
# 16 bits, and Icarus cuts the RTL's 17 to fit with a warning only, so
# the carry out goes unchecked.
test run-4.7 {a netlist whose result is one bit narrower than the RTL's fails} -body {
    set path [netlist narrow_y "output \[16:0\] y;" "output \[15:0\] y;" \
                  "wire \[16:0\] y;" "wire \[15:0\] y;\n  wire carry;" ".Q(y\[16\])," ".Q(carry),"]
    run_adder narrow_y $path
} -match glob -result {1 {simulate: iverilog found * ports of another width than the bench gives, see *}}

# Fails with the script as it stands. The bench's 15-bit operands reach
# the RTL padded with a zero, so its bit 15 is never driven.
test run-4.8 {a netlist whose operands are one bit narrower than the RTL's fails} -body {
    set path [netlist narrow_operands "input \[15:0\] a;" "input \[14:0\] a;" "wire \[15:0\] a;" "wire \[14:0\] a;" \
                  "input \[15:0\] b;" "input \[14:0\] b;" "wire \[15:0\] b;" "wire \[14:0\] b;" \
                  ".D(a\[15\])," ".D(1'b0)," ".D(b\[15\])," ".D(1'b0),"]
    run_adder narrow_operands $path
} -match glob -result {1 {simulate: iverilog found * ports of another width than the bench gives, see *}}

test run-4.9 {a netlist of another kernel fails before the bench} -body {
    lassign [run_script $script -kernel mac16x16 -rtl $rtl -netlist [case adder16_ripple_area.v] \
                 -work [file join $scratch mac] -kit-models $models] status output
    list $status $output [file exists [file join $scratch mac compile.log]]
} -match glob -result {1 {simulate: netlist */adder16_ripple_area.v holds 1 modules, and one named mac16x16 is needed} 0}

#----------------------------------------------------------------------
# Missing inputs
#----------------------------------------------------------------------

test input-5.1 {a missing netlist fails} -body {
    run_adder absent [file join $scratch absent.v]
} -match glob -result {1 {simulate: netlist */absent.v not found}}

test input-5.2 {a missing RTL fails} -body {
    run_script $script -kernel adder16 -rtl [file join $scratch absent_kernels.v] \
        -netlist [case adder16_ripple_area.v] -work [file join $scratch no_rtl] -kit-models $models
} -match glob -result {1 {simulate: RTL */absent_kernels.v not found}}

test input-5.3 {a missing copy of the kit's models fails} -body {
    run_script $script -kernel adder16 -rtl $rtl -netlist [case adder16_ripple_area.v] \
        -work [file join $scratch no_models] -kit-models [file join $scratch absent_models.v]
} -match glob -result {1 {simulate: model file */absent_models.v not found}}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

set usage "simulate: usage: tclsh benchmark/simulate.tcl -kernel NAME -rtl FILE -netlist NETLIST -work DIR ?-kit-models COPY | -models FILES? ?-cycles COUNT? ?-timeout SECONDS?"

proc usage_status {args} {
    global script rtl scratch
    set full [list -kernel adder16 -rtl $rtl -netlist [case adder16_ripple_area.v] -work [file join $scratch usage]]
    lindex [run_script $script {*}$full {*}$args] 0
}

test usage-6.1 {an odd count of arguments is a usage error} -body {
    run_script $script -kernel adder16 -rtl $rtl -netlist x.v -work
} -result [list 2 $usage]

test usage-6.2 {each required option left out is a usage error} -body {
    set statuses {}
    foreach option {-kernel -rtl -netlist -work} {
        set arguments [dict remove [dict create -kernel adder16 -rtl $rtl -netlist x.v -work [file join $scratch usage]] $option]
        lappend statuses [lindex [run_script $script {*}$arguments] 0]
    }
    set statuses
} -result {2 2 2 2}

test usage-6.3 {-cycles 0 is a usage error} -body {
    usage_status -cycles 0
} -result 2

test usage-6.4 {a negative -cycles is a usage error} -body {
    usage_status -cycles -1
} -result 2

test usage-6.5 {a -cycles that is not an integer is a usage error} -body {
    list [usage_status -cycles 1.5] [usage_status -cycles ten] [usage_status -cycles ""]
} -result {2 2 2}

test usage-6.6 {-timeout 0 is a usage error} -body {
    usage_status -timeout 0
} -result 2

test usage-6.7 {-models with -kit-models is a usage error} -body {
    usage_status -models "" -kit-models x.v
} -result 2

test usage-6.8 {an unknown option is a usage error} -body {
    usage_status -seed 2
} -result 2

file delete -force $scratch
cleanupTests

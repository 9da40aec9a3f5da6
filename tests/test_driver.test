#======================================================================
# test_driver.test    Tests of the test driver all.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set driver  [file join $root tests all.tcl]
set scratch [file join /tmp test_driver_[pid]]
file delete -force $scratch
file mkdir $scratch

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

# Exit code and output of one all.tcl run
proc run_driver {args} {
    global driver
    run_script $driver {*}$args
}

proc last_line {output} {
    lindex [split $output \n] end
}

# A tcltest file with the given numbers of passing, failing and skipped tests
proc fake_test {path passed failed {skipped 0} {tail {}}} {
    set lines {{package require tcltest 2} {namespace import ::tcltest::*}}
    for {set i 1} {$i <= $passed} {incr i} {
        lappend lines "test pass-$i {passes} -body {expr 1} -result 1"
    }
    for {set i 1} {$i <= $failed} {incr i} {
        lappend lines "test fail-$i {fails} -body {expr 1} -result 2"
    }
    for {set i 1} {$i <= $skipped} {incr i} {
        lappend lines "test skip-$i {skipped} -constraints nokit -body {expr 1} -result 1"
    }
    lappend lines cleanupTests {*}$tail
    spill $path [join $lines \n]\n
}

proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file mkdir $path
    return $path
}

#----------------------------------------------------------------------
# Counts
#----------------------------------------------------------------------

test counts-1.1 {one passing and one failing file fail with both counts} -body {
    set dir [folder mixed]
    fake_test [file join $dir good.test] 1 0
    fake_test [file join $dir bad.test] 0 1
    lassign [run_driver $dir] status output
    list $status [last_line $output]
} -result {1 {1 passed, 1 failed}}

test counts-1.2 {failing file gets its own line and its failure printed} -body {
    lassign [run_driver [file join $scratch mixed]] status output
    list [regexp -line {^bad\.test +0 passed, 1 failed$} $output] \
        [regexp -line {^good\.test +1 passed, 0 failed$} $output] \
        [regexp -line {^==== fail-1 fails FAILED$} $output]
} -result {1 1 1}

test counts-1.3 {passing files pass with one closing line} -body {
    set dir [folder passing]
    fake_test [file join $dir first.test] 2 0
    fake_test [file join $dir second.test] 3 0
    lassign [run_driver $dir] status output
    list $status [llength [lsearch -all -regexp [split $output \n] {^\d+ passed, \d+ failed}]] \
        [last_line $output]
} -result {0 1 {5 passed, 0 failed}}

test counts-1.4 {counts summed with the larger failure count first} -body {
    set dir [folder order_a]
    fake_test [file join $dir a.test] 3 2
    fake_test [file join $dir b.test] 1 1
    lassign [run_driver $dir] status output
    list $status [last_line $output]
} -result {1 {4 passed, 3 failed}}

test counts-1.5 {counts summed with the larger failure count last} -body {
    set dir [folder order_b]
    fake_test [file join $dir a.test] 1 1
    fake_test [file join $dir b.test] 3 2
    lassign [run_driver $dir] status output
    list $status [last_line $output]
} -result {1 {4 passed, 3 failed}}

#----------------------------------------------------------------------
# Skipped tests
#----------------------------------------------------------------------

test skip-2.1 {one skipped test fails the run and is counted} -body {
    set dir [folder skipped]
    fake_test [file join $dir some.test] 1 0 1
    lassign [run_driver $dir] status output
    list $status [last_line $output]
} -result {1 {1 passed, 0 failed, 1 skipped}}

test skip-2.2 {closing line names no skipped count when none was skipped} -body {
    lassign [run_driver [file join $scratch passing]] status output
    string match *skipped* $output
} -result 0

#----------------------------------------------------------------------
# Files that give no trusted summary
#----------------------------------------------------------------------

test broken-3.1 {file crashing before its summary fails and is named} -body {
    set dir [folder crash]
    fake_test [file join $dir good.test] 2 0
    spill [file join $dir crash.test] "package require tcltest 2\nerror {nokit is not a kit}\n"
    lassign [run_driver $dir] status output
    list $status [last_line $output] \
        [regexp -line {^crash\.test +crashed \(exit status 1\) before its summary line, counted as 1 failed$} $output] \
        [string match "*nokit is not a kit*" $output]
} -result {1 {2 passed, 1 failed} 1 1}

test broken-3.2 {file exiting cleanly without a summary fails and is named} -body {
    set dir [folder silent]
    spill [file join $dir silent.test] "package require tcltest 2\nexit 0\n"
    lassign [run_driver $dir] status output
    list $status [last_line $output] \
        [regexp -line {^silent\.test +printed no summary line, counted as 1 failed$} $output]
} -result {1 {0 passed, 1 failed} 1}

test broken-3.3 {file exiting with status 1 after a passing summary fails} -body {
    set dir [folder late]
    fake_test [file join $dir late.test] 1 0 0 {{exit 1}}
    lassign [run_driver $dir] status output
    list $status [last_line $output] \
        [regexp -line {^late\.test +1 passed, 0 failed \(the file crashed \(exit status 1\) after its summary line, counted as 1 failed\)$} $output]
} -result {1 {1 passed, 1 failed} 1}

test broken-3.4 {file running no test fails} -body {
    set dir [folder none]
    fake_test [file join $dir none.test] 0 0
    lassign [run_driver $dir] status output
    list $status [last_line $output] [string match "*ran no tests*" $output]
} -result {1 {0 passed, 1 failed} 1}

test broken-3.5 {summary whose counts miss its total fails} -body {
    set dir [folder garbled]
    spill [file join $dir garbled.test] "puts \"garbled.test:\\tTotal\\t3\\tPassed\\t1\\tSkipped\\t0\\tFailed\\t0\"\n"
    lassign [run_driver $dir] status output
    list $status [last_line $output] [string match "*do not add up*" $output]
} -result {1 {1 passed, 1 failed} 1}

test broken-3.6 {summary naming another file is not taken} -body {
    set dir [folder other]
    spill [file join $dir other.test] "puts \"nokit.test:\\tTotal\\t1\\tPassed\\t1\\tSkipped\\t0\\tFailed\\t0\"\n"
    lassign [run_driver $dir] status output
    list $status [last_line $output]
} -result {1 {0 passed, 1 failed}}

#----------------------------------------------------------------------
# Folders
#----------------------------------------------------------------------

test folder-4.1 {empty folder fails} -body {
    lassign [run_driver [folder empty]] status output
    list $status $output
} -match glob -result {1 {all.tcl: no .test file in */empty
0 passed, 0 failed}}

test folder-4.2 {test files under cases and faults are not run} -body {
    set dir [folder nested]
    fake_test [file join $dir cases good.test] 1 0
    fake_test [file join $dir faults bad.test] 0 1
    spill [file join $dir notes.txt] "not a test\n"
    lassign [run_driver $dir] status output
    list $status [string match "all.tcl: no .test file in *" $output]
} -result {1 1}

test folder-4.3 {missing folder fails} -body {
    run_driver [file join $scratch absent]
} -match glob -result {1 {all.tcl: test folder */absent not found
0 passed, 0 failed}}

test folder-4.4 {two folder arguments fail} -body {
    run_driver [file join $scratch passing] [file join $scratch mixed]
} -result {2 {usage: tclsh tests/all.tcl ?FOLDER?}}

#----------------------------------------------------------------------
# Listed misses
#----------------------------------------------------------------------

test misses-5.1 {a listed miss that fails is counted apart and passes the run} -body {
    set dir [folder listed]
    fake_test [file join $dir some.test] 1 1
    spill [file join $dir misses] "some.test:fail-1  fails on purpose\n"
    lassign [run_driver $dir] status output
    list $status [last_line $output] [regexp -line {^some\.test +1 passed, 0 failed, 1 listed misses$} $output]
} -result {0 {1 passed, 0 failed, 1 listed misses} 1}

test misses-5.2 {a listed miss that passes fails the run} -body {
    set dir [folder stale]
    fake_test [file join $dir some.test] 2 0
    spill [file join $dir misses] "some.test:pass-1  listed by mistake\n"
    lassign [run_driver $dir] status output
    list $status [last_line $output] [regexp -line {^some\.test: listed miss pass-1 did not fail} $output]
} -result {1 {2 passed, 1 failed} 1}

test misses-5.3 {a failure beside a listed miss still fails, in either order of the tests} -body {
    set dir [folder beside]
    fake_test [file join $dir some.test] 0 2
    spill [file join $dir misses] "some.test:fail-2  fails on purpose\n"
    set first [run_driver $dir]
    spill [file join $dir misses] "some.test:fail-1  fails on purpose\n"
    list $first [run_driver $dir]
} -match glob -result {{1 {*0 passed, 1 failed, 1 listed misses}} {1 {*0 passed, 1 failed, 1 listed misses}}}

test misses-5.4 {a garbled misses line fails} -body {
    set dir [folder garbled_misses]
    fake_test [file join $dir some.test] 1 0
    spill [file join $dir misses] "some.test fail-1\n"
    run_driver $dir
} -result {1 {all.tcl: misses line 1 is not FILE.test:TEST and a reason: some.test fail-1
0 passed, 1 failed}}

test misses-5.5 {a miss listed twice fails} -body {
    set dir [folder twice]
    fake_test [file join $dir some.test] 0 1
    spill [file join $dir misses] "some.test:fail-1  once\nsome.test:fail-1  twice\n"
    lindex [run_driver $dir] 0
} -result 1

test misses-5.6 {a miss of a file that is not there fails} -body {
    set dir [folder absent_file]
    fake_test [file join $dir some.test] 1 0
    spill [file join $dir misses] "other.test:fail-1  gone\n"
    lassign [run_driver $dir] status output
    list $status [last_line $output] [regexp -line {^all.tcl: listed miss other.test:fail-1 names no test file here$} $output]
} -result {1 {1 passed, 1 failed} 1}

test misses-5.7 {a summary that counts a failure it names nowhere fails} -body {
    set dir [folder unnamed]
    spill [file join $dir quiet.test] "puts \"quiet.test:\\tTotal\\t1\\tPassed\\t0\\tSkipped\\t0\\tFailed\\t1\"\n"
    spill [file join $dir misses] "quiet.test:fail-1  fails on purpose\n"
    lassign [run_driver $dir] status output
    list $status [last_line $output] \
        [regexp -line {^quiet\.test +0 passed, 1 failed \(the file reported 1 failed but named 0, counted as 1 failed\)$} $output]
} -result {1 {0 passed, 2 failed} 1}

file delete -force $scratch
cleanupTests

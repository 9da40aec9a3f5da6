#======================================================================
# all.tcl    Runs every test file, each in its own tclsh
#======================================================================

namespace eval driver {
    variable summary_pattern {^([^:\t]+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)\s*$}
}

#----------------------------------------------------------------------
# One test file
#----------------------------------------------------------------------

# Returns the child's output, its exit status and the counts of its
# summary line, or a problem when the counts can't be trusted.
proc driver::run_file {path} {
    variable summary_pattern
    set name   [file tail $path]
    set status 0
    if {[catch {exec [info nameofexecutable] $path < /dev/null 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        switch -- $kind {
            CHILDSTATUS { set status "exit status $code" }
            CHILDKILLED { set status "killed by $code" }
            default     { set status [dict get $options -errorinfo] }
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output

    # tcltest names the file by its tail in the summary line
    set counts {}
    foreach line [split $output \n] {
        if {[regexp $summary_pattern $line - file total passed skipped failed] && $file eq $name} {
            set counts [list $total $passed $skipped $failed]
        }
    }

    set problem {}
    if {$counts eq {}} {
        if {$status eq 0} {
            set problem "printed no summary line"
        } else {
            set problem "crashed ($status) before its summary line"
        }
    } else {
        lassign $counts total passed skipped failed
        if {$total != $passed + $skipped + $failed} {
            set problem "printed a summary whose counts do not add up to its total"
        } elseif {$total == 0} {
            set problem "ran no tests"
        } elseif {$status ne 0} {
            set problem "crashed ($status) after its summary line"
        }
    }
    set summary [expr {$counts ne {}}]
    if {!$summary} {
        set counts {0 0 0 0}
    }
    dict create output $output counts $counts summary $summary problem $problem
}

#----------------------------------------------------------------------
# Listed misses
#----------------------------------------------------------------------

# The misses file of a test folder holds one failing test a line, as
# FILE:TEST and its reason. A missing file lists none.
proc driver::read_misses {folder} {
    set path [file join $folder misses]
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+\.test):(\S+)\s+(\S.*)$} $line - file name reason]} {
            error "misses line $number is not FILE.test:TEST and a reason: $line"
        }
        if {[dict exists $misses $file $name]} {
            error "misses line $number lists $file:$name a second time"
        }
        dict set misses $file $name $reason
    }
    return $misses
}

# Names of the tests that tcltest reports as failed
proc driver::failed_names {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line - name]} {
            lappend names $name
        }
    }
    return $names
}

#----------------------------------------------------------------------
# Folder
#----------------------------------------------------------------------

proc driver::main {folder} {
    if {![file isdirectory $folder]} {
        puts "all.tcl: test folder $folder not found"
        puts "0 passed, 0 failed"
        return 1
    }
    set files [lsort [glob -nocomplain -types f -directory $folder *.test]]
    if {![llength $files]} {
        puts "all.tcl: no .test file in $folder"
        puts "0 passed, 0 failed"
        return 1
    }

    if {[catch {read_misses $folder} misses]} {
        puts "all.tcl: $misses"
        puts "0 passed, 1 failed"
        return 1
    }

    set passed  0
    set failed  0
    set skipped 0
    set missed  0
    set width [tcl::mathfunc::max {*}[lmap path $files {string length [file tail $path]}]]
    foreach path $files {
        set result [run_file $path]
        lassign [dict get $result counts] - file_passed file_skipped file_failed
        set problem [dict get $result problem]

        # A listed miss that fails is counted apart, and one that no
        # longer fails must leave the list
        set name   [file tail $path]
        set listed [expr {[dict exists $misses $name] ? [dict keys [dict get $misses $name]] : {}}]
        set names  [failed_names [dict get $result output]]
        set file_missed 0
        set stale {}
        if {[dict get $result summary] && [llength $names] != $file_failed} {
            if {$problem eq {}} {
                set problem "reported $file_failed failed but named [llength $names]"
            }
        } elseif {[dict get $result summary]} {
            foreach test $listed {
                if {$test in $names} {
                    incr file_missed
                } else {
                    lappend stale $test
                }
            }
        }
        incr file_failed [expr {[llength $stale] - $file_missed}]
        incr missed $file_missed
        dict unset misses $name

        # A file whose counts can't be trusted adds one failure of its own.
        set extra [expr {$problem ne {}}]
        incr passed  $file_passed
        incr skipped $file_skipped
        incr failed  [expr {$file_failed + $extra}]

        if {$problem ne {} || $file_failed || $file_skipped || $file_missed} {
            puts [string trimright [dict get $result output]]
        }
        foreach test $stale {
            puts "$name: listed miss $test did not fail, so it leaves tests/misses"
        }
        set line "$file_passed passed, $file_failed failed"
        if {$file_missed} {
            append line ", $file_missed listed misses"
        }
        if {$file_skipped} {
            append line ", $file_skipped skipped"
        }
        if {$problem ne {} && [dict get $result summary]} {
            append line " (the file $problem, counted as 1 failed)"
        } elseif {$problem ne {}} {
            set line "$problem, counted as 1 failed"
        }
        puts [format "%-*s  %s" $width [file tail $path] $line]
    }

    dict for {name tests} $misses {
        foreach test [dict keys $tests] {
            puts "all.tcl: listed miss $name:$test names no test file here"
            incr failed
        }
    }

    # Skipping is not allowed in this project.
    set closing "$passed passed, $failed failed"
    if {$missed} {
        append closing ", $missed listed misses"
    }
    if {$skipped} {
        append closing ", $skipped skipped"
    }
    puts $closing
    expr {$failed || $skipped}
}

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/all.tcl ?FOLDER?"
    exit 2
}
set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set folder [lindex $argv 0]
}
exit [driver::main $folder]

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

    set passed  0
    set failed  0
    set skipped 0
    set width [tcl::mathfunc::max {*}[lmap path $files {string length [file tail $path]}]]
    foreach path $files {
        set result [run_file $path]
        lassign [dict get $result counts] - file_passed file_skipped file_failed
        set problem [dict get $result problem]

        # A file whose counts can't be trusted adds one failure of its own.
        set extra [expr {$problem ne {}}]
        incr passed  $file_passed
        incr skipped $file_skipped
        incr failed  [expr {$file_failed + $extra}]

        if {$problem ne {} || $file_failed || $file_skipped} {
            puts [string trimright [dict get $result output]]
        }
        set line "$file_passed passed, $file_failed failed"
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

    # Skipping is not allowed in this project.
    set closing "$passed passed, $failed failed"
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

#======================================================================
# helpers.tcl    File and child-process helpers shared by the tests
#======================================================================

# Files are read and written as bytes, so GDS and text round-trip alike
proc slurp {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc spill {path data} {
    file mkdir [file dirname $path]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Exit status and output of a Tcl script run in its own tclsh. A child
# killed by a signal, or one that never started, reports crash.
proc run_script {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args < /dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status crash
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [string trim $output]
}

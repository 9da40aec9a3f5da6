#======================================================================
# run_sta.tcl    OpenSTA runs of the block figure tests
#======================================================================

# Exit status and output of OpenSTA on a script, with only the given
# settings of the TIMING_ and POWER_ families in its environment. A
# missing sta, or one killed by a signal, reports crash.
proc run_sta {sta_script settings} {
    foreach name [array names ::env] {
        if {[string match TIMING_* $name] || [string match POWER_* $name]} {
            unset ::env($name)
        }
    }
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set status 0
    if {[catch {exec sta -exit -no_init -no_splash $sta_script < /dev/null 2>@1} output options]} {
        set status crash
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] end]
        }
    }
    foreach {name value} $settings {
        unset ::env($name)
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [string trim $output]
}

# Fields of a report of timing.tcl or power.tcl
proc report_fields {path} {
    set fields [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key value]} {
            dict set fields $key $value
        }
    }
    return $fields
}

#======================================================================
# pool.tcl    Concurrent characterisation jobs, longest first
#======================================================================

namespace eval pool {
    variable busy    0
    variable running 0
    variable tick    0
    variable results {}
    variable started
}

proc pool::fail {message} {
    error "pool: $message" {} POOL
}

#----------------------------------------------------------------------
# Worker count
#----------------------------------------------------------------------

proc pool::workers {} {
    if {[info exists ::env(SCADDLE_JOBS)]} {
        set text $::env(SCADDLE_JOBS)
        if {![regexp {^[1-9][0-9]*$} $text]} {
            fail "SCADDLE_JOBS is \"$text\", not a positive whole number"
        }
        return $text
    }

    if {[catch {exec nproc} text]} {
        fail "could not read the number of cores from nproc: $text"
    }
    set text [string trim $text]
    if {![regexp {^[1-9][0-9]*$} $text]} {
        fail "nproc gave \"$text\", not a positive whole number"
    }
    return $text
}

#----------------------------------------------------------------------
# Job list checks
#----------------------------------------------------------------------

# A word that open would take as a redirection or a pipe
proc pool::is_redirection {word} {
    regexp {^(\||<|>|2>)} $word
}

proc pool::check {jobs} {
    set names {}
    set index 0
    foreach job $jobs {
        incr index
        if {[catch {dict size $job}]} {
            fail "job $index is not a dict"
        }
        foreach key {name cost folder command} {
            if {![dict exists $job $key]} {
                fail "job $index has no $key"
            }
        }

        set name [dict get $job name]
        if {$name eq {}} {
            fail "job $index has an empty name"
        }
        if {[dict exists $names $name]} {
            fail "job name \"$name\" is used twice"
        }
        dict set names $name 1

        set cost [dict get $job cost]
        if {![string is double -strict $cost]} {
            fail "job $name has cost \"$cost\", not a number"
        }
        if {!($cost >= 0) || $cost == Inf} {
            fail "job $name has cost \"$cost\", not a finite number of 0 or more"
        }

        set folder [dict get $job folder]
        if {![file isdirectory $folder]} {
            fail "job $name has no folder $folder"
        }
        if {![file writable $folder]} {
            fail "job $name cannot write run.log in $folder"
        }

        set command [dict get $job command]
        if {[catch {llength $command} words] || $words == 0} {
            fail "job $name has an empty or garbled command"
        }
        foreach word $command {
            if {[is_redirection $word]} {
                fail "job $name has the word \"$word\", which open would read as a redirection"
            }
        }
        if {[lindex $command end] eq "&"} {
            fail "job $name ends its command with &"
        }
    }
}

# Longest first, ties by name, as lsort keeps the order of equal keys
proc pool::order {jobs} {
    set keyed [lmap job $jobs {list [dict get $job cost] [dict get $job name] $job}]
    set keyed [lsort -real -decreasing -index 0 [lsort -index 1 $keyed]]
    lmap entry $keyed {lindex $entry 2}
}

#----------------------------------------------------------------------
# One job
#----------------------------------------------------------------------

proc pool::start {job} {
    variable results
    variable running
    variable started

    set name   [dict get $job name]
    set folder [file normalize [dict get $job folder]]
    set begin  [clock microseconds]

    if {[catch {open [file join $folder run.log] wb} log]} {
        dict set results $name [dict create status not_started seconds 0.0]
        return
    }

    # Tcl 8.6 pipelines take the caller's working directory, so the
    # whole interpreter steps into the folder just for the fork.
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list {*}[dict get $job command] < /dev/null 2>@1] rb]
    } on error {message} {
        puts $log "pool: $message"
        close $log
        dict set results $name [dict create status not_started seconds 0.0]
        return
    } finally {
        cd $here
    }

    set started($name) $begin
    incr running
    fconfigure $pipe -blocking 0 -translation binary
    fileevent $pipe readable [list [namespace current]::drain $name $pipe $log]
}

# A log that can't be written ends the job early, and the job fails
proc pool::drain {name pipe log} {
    if {[catch {puts -nonewline $log [read $pipe]}]} {
        finish $name $pipe $log log_failed
    } elseif {[eof $pipe]} {
        finish $name $pipe $log
    }
}

# Only a blocking close waits for the child and gives its exit status
proc pool::finish {name pipe log {status 0}} {
    variable results
    variable running
    variable started
    variable tick

    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options] && $status eq "0"} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status killed }
            CHILDSUSP   { set status suspended }
            default     {
                set status lost
                catch {puts $log "pool: $message"}
            }
        }
    }
    if {[catch {close $log}] && $status eq "0"} {
        set status log_failed
    }

    set seconds [expr {([clock microseconds] - $started($name)) / 1e6}]
    unset started($name)
    dict set results $name [dict create status $status seconds $seconds]
    incr running -1
    incr tick
}

#----------------------------------------------------------------------
# Whole pool
#----------------------------------------------------------------------

proc pool::run {jobs {workers {}}} {
    variable busy
    variable running
    variable results

    if {$busy} {
        fail "pool::run is already running"
    }
    if {$workers eq {}} {
        set workers [workers]
    } elseif {![regexp {^[1-9][0-9]*$} $workers]} {
        fail "worker count \"$workers\" is not a positive whole number"
    }
    check $jobs

    set busy    1
    set running 0
    set results {}
    try {
        set queue [order $jobs]
        while {[llength $queue] || $running} {
            while {[llength $queue] && $running < $workers} {
                set queue [lassign $queue job]
                start $job
            }
            if {$running} {
                vwait [namespace current]::tick
            }
        }
    } finally {
        set busy 0
    }
    return $results
}

proc pool::failed {results} {
    set names {}
    dict for {name result} $results {
        if {[dict get $result status] ne "0"} {
            lappend names $name
        }
    }
    lsort $names
}

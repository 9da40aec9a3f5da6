#======================================================================
# pool.test    Tests of the characterisation job pool
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join /tmp pool_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root char pool.tcl]

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# A fresh file that jobs append their marks to
proc marks {name} {
    global scratch
    set path [file join $scratch $name.marks]
    file delete $path
    return $path
}

proc job {name cost script} {
    dict create name $name cost $cost folder [folder $name] command [list sh -c $script]
}

# Jobs that append their names to one file, given as name cost pairs
proc order_jobs {path pairs} {
    lmap {name cost} $pairs {job $name $cost "echo $name >> '$path'"}
}

proc statuses {results} {
    lsort -stride 2 [dict map {name result} $results {dict get $result status}]
}

# Greatest number of jobs between their start and stop marks at once
proc most_at_once {path} {
    set now  0
    set most 0
    foreach line [split [string trim [slurp $path]] \n] {
        switch -- [lindex $line 0] {
            start   { incr now }
            stop    { incr now -1 }
            default { error "garbled mark \"$line\" in $path" }
        }
        set most [expr {max($most, $now)}]
    }
    return $most
}

# Worker count with SCADDLE_JOBS set, or unset when value is empty
proc workers_with {args} {
    global env
    set saved [array get env SCADDLE_JOBS]
    unset -nocomplain env(SCADDLE_JOBS)
    if {[llength $args]} {
        set env(SCADDLE_JOBS) [lindex $args 0]
    }
    set code [catch {pool::workers} result]
    unset -nocomplain env(SCADDLE_JOBS)
    array set env $saved
    list $code $result
}

# A run refused before any job starts, shown by a marker the costliest
# job would leave
proc refused {jobs {workers 1}} {
    global scratch
    set marker [file join $scratch started]
    file delete $marker
    set first [dict create name first cost 100 folder [folder first] \
                   command [list sh -c "touch '$marker'"]]
    set code [catch {pool::run [linsert $jobs 0 $first] $workers} message]
    list $code $message [file exists $marker]
}

#----------------------------------------------------------------------
# Exit status
#----------------------------------------------------------------------

test status-1.1 {a job that exits 3 is reported while its sibling passes} -body {
    set results [pool::run [list [job fails 1 "exit 3"] [job passes 1 "exit 0"]] 2]
    list [statuses $results] [pool::failed $results]
} -result {{fails 3 passes 0} fails}

test status-1.2 {a program that does not exist is not started, and fails} -body {
    set absent [dict create name absent cost 5 folder [folder absent] \
                    command [list [file join $scratch absent_program] -b deck.sp]]
    set results [pool::run [list $absent [job passes 1 "exit 0"]] 2]
    list [statuses $results] [pool::failed $results] \
        [string match "pool: couldn't execute*" [slurp [file join $scratch absent run.log]]]
} -result {{absent not_started passes 0} absent 1}

test status-1.3 {a job killed by a signal is reported as killed} -body {
    statuses [pool::run [list [job killed 1 {kill -TERM $$}]] 1]
} -result {killed killed}

test status-1.4 {wall time of a job is in seconds} -body {
    set seconds [dict get [pool::run [list [job sleeper 1 "sleep 0.3"]] 1] sleeper seconds]
    list [string is double -strict $seconds] [expr {$seconds >= 0.3 && $seconds < 1.0}]
} -result {1 1}

test failed-1.5 {failed names come in name order from a list in one order} -body {
    pool::failed {z {status 1 seconds 0.1} m {status 0 seconds 0.1} a {status killed seconds 0.1}}
} -result {a z}

test failed-1.6 {failed names come in name order from a list in the other order} -body {
    pool::failed {a {status killed seconds 0.1} m {status 0 seconds 0.1} z {status 1 seconds 0.1}}
} -result {a z}

#----------------------------------------------------------------------
# Start order
#----------------------------------------------------------------------

test order-2.1 {costs given ascending start in decreasing cost} -body {
    set path [marks ascending]
    set results [pool::run [order_jobs $path {a 2.5 b 10 c 100}] 1]
    list [pool::failed $results] [slurp $path]
} -result {{} {c
b
a
}}

test order-2.2 {costs given descending start in decreasing cost} -body {
    set path [marks descending]
    set results [pool::run [order_jobs $path {b 30 c 7 a 2}] 1]
    list [pool::failed $results] [slurp $path]
} -result {{} {b
c
a
}}

test order-2.3 {equal costs start in name order} -body {
    set path [marks ties]
    set results [pool::run [order_jobs $path {b 4 c 1 a 4}] 1]
    list [pool::failed $results] [slurp $path]
} -result {{} {a
b
c
}}

#----------------------------------------------------------------------
# Worker limit
#----------------------------------------------------------------------

proc sleepers {path names} {
    lmap name $names {job $name 1 "echo start $name >> '$path'; sleep 0.5; echo stop $name >> '$path'"}
}

test limit-3.1 {three half-second jobs on 2 workers run at most two at once} -body {
    set path  [marks limit]
    set begin [clock milliseconds]
    set results [pool::run [sleepers $path {a b c}] 2]
    set wall [expr {([clock milliseconds] - $begin) / 1000.0}]
    list [pool::failed $results] [most_at_once $path] [llength [split [string trim [slurp $path]] \n]] \
        [expr {$wall >= 1.0}] [expr {$wall < 1.4}]
} -result {{} 2 6 1 1}

test limit-3.2 {a failed job does not stop the others} -body {
    set results [pool::run [list [job early 3 "exit 1"] [job middle 2 "sleep 0.2"] [job late 1 "exit 0"]] 1]
    statuses $results
} -result {early 1 late 0 middle 0}

test limit-3.3 {without a worker count the pool takes SCADDLE_JOBS} -setup {
    set saved [array get env SCADDLE_JOBS]
    set env(SCADDLE_JOBS) 1
} -body {
    set path [marks default]
    set results [pool::run [sleepers $path {a b}]]
    list [pool::failed $results] [most_at_once $path]
} -cleanup {
    unset -nocomplain env(SCADDLE_JOBS)
    array set env $saved
} -result {{} 1}

test limit-3.4 {a worker count of 0 fails} -body {
    refused [list [job second 1 "exit 0"]] 0
} -result {1 {pool: worker count "0" is not a positive whole number} 0}

#----------------------------------------------------------------------
# Worker count
#----------------------------------------------------------------------

test workers-4.1 {SCADDLE_JOBS of 3 gives 3} -body {
    workers_with 3
} -result {0 3}

test workers-4.2 {SCADDLE_JOBS of 1 gives 1} -body {
    workers_with 1
} -result {0 1}

test workers-4.3 {SCADDLE_JOBS of 0 fails} -body {
    workers_with 0
} -result {1 {pool: SCADDLE_JOBS is "0", not a positive whole number}}

test workers-4.4 {SCADDLE_JOBS of -1 fails} -body {
    workers_with -1
} -result {1 {pool: SCADDLE_JOBS is "-1", not a positive whole number}}

test workers-4.5 {SCADDLE_JOBS of 2.5 fails} -body {
    workers_with 2.5
} -result {1 {pool: SCADDLE_JOBS is "2.5", not a positive whole number}}

test workers-4.6 {SCADDLE_JOBS of two fails} -body {
    workers_with two
} -result {1 {pool: SCADDLE_JOBS is "two", not a positive whole number}}

test workers-4.7 {an empty SCADDLE_JOBS fails} -body {
    workers_with {}
} -result {1 {pool: SCADDLE_JOBS is "", not a positive whole number}}

test workers-4.8 {without SCADDLE_JOBS the count is the cores from nproc} -body {
    set result [workers_with]
    list [lindex $result 0] [expr {[lindex $result 1] == [exec nproc]}]
} -result {0 1}

test workers-4.9 {without SCADDLE_JOBS and without nproc the count fails} -setup {
    set saved_path $env(PATH)
    set env(PATH) [folder empty_bin]
} -body {
    workers_with
} -cleanup {
    set env(PATH) $saved_path
} -match glob -result {1 {pool: could not read the number of cores from nproc: *}}

#----------------------------------------------------------------------
# Job list refused before any job starts
#----------------------------------------------------------------------

test input-5.1 {a missing folder fails} -body {
    refused [list [dict create name lost cost 1 folder [file join $scratch nowhere] command {true}]]
} -match glob -result {1 {pool: job lost has no folder */nowhere} 0}

test input-5.2 {a duplicate name fails} -body {
    refused [list [job twice 1 "exit 0"] [job twice 2 "exit 0"]]
} -result {1 {pool: job name "twice" is used twice} 0}

test input-5.3 {a cost that is not a number fails} -body {
    refused [list [job worded long "exit 0"]]
} -result {1 {pool: job worded has cost "long", not a number} 0}

test input-5.4 {a negative cost fails} -body {
    refused [list [job negative -1 "exit 0"]]
} -result {1 {pool: job negative has cost "-1", not a finite number of 0 or more} 0}

test input-5.5 {an empty command fails} -body {
    refused [list [dict create name empty cost 1 folder [folder empty] command {}]]
} -result {1 {pool: job empty has an empty or garbled command} 0}

test input-5.6 {a command word that open reads as a redirection fails} -body {
    refused [list [dict create name redirected cost 1 folder [folder redirected] command {ngspice >out.log}]]
} -result {1 {pool: job redirected has the word ">out.log", which open would read as a redirection} 0}

test input-5.7 {a job without a cost fails} -body {
    refused [list [dict create name costless folder [folder costless] command {true}]]
} -result {1 {pool: job 2 has no cost} 0}

#----------------------------------------------------------------------
# Run folder and log
#----------------------------------------------------------------------

test log-6.1 {run.log holds the job's standard output and error} -body {
    set results [pool::run [list [job talker 1 "echo out; echo err >&2"]] 1]
    list [statuses $results] [slurp [file join $scratch talker run.log]]
} -result {{talker 0} {out
err
}}

test log-6.2 {the job runs in its folder and the caller keeps its own} -body {
    set here [pwd]
    pool::run [list [job placed 1 "pwd"]] 1
    list [string trim [slurp [file join $scratch placed run.log]]] [expr {[pwd] eq $here}]
} -result [list [file join $scratch placed] 1]

test log-6.3 {a second run replaces the log of the first} -body {
    set folder [folder again]
    set first  [dict create name again cost 1 folder $folder command {sh -c "echo first"}]
    set second [dict create name again cost 1 folder $folder command {sh -c "echo second"}]
    pool::run [list $first] 1
    pool::run [list $second] 1
    slurp [file join $folder run.log]
} -result "second\n"

file delete -force $scratch
cleanupTests

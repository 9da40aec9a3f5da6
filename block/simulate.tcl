#======================================================================
# simulate.tcl    Exhaustive Icarus run of a test block netlist
#======================================================================

namespace eval simulate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    variable bench      [file join $root block block_tb.v]
    variable kit_models [file join $root build block models sg13g2_stdcell.v]
    variable kit_udp    [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_udp.v]
    variable cells      [file join $root verilog scaddle.v]

    # Counts of block/block_tb.v, which the summary must reach
    variable adder_vectors      131072
    variable multiplier_vectors 256

    variable timeout 3600
    variable shown   10

    variable summary_pattern {^block_tb: adder (\d+) of (\d+), multiplier (\d+) of (\d+), mismatches (\d+)$}
}

source [file join $simulate::root common files.tcl]
source [file join $simulate::root common options.tcl]
source [file join $simulate::root common sdc.tcl]

proc simulate::fail {message} {
    error $message {} SIMULATE
}

#----------------------------------------------------------------------
# Log
#----------------------------------------------------------------------

# The first mismatch lines of a log, each on a line of its own, and a
# count of the rest
proc simulate::listing {mismatches} {
    variable shown
    if {![llength $mismatches]} {
        return ""
    }
    set listing "\n[join [lrange $mismatches 0 [expr {$shown - 1}]] \n]"
    if {[llength $mismatches] > $shown} {
        append listing "\n... and [expr {[llength $mismatches] - $shown}] more mismatch lines"
    }
    return $listing
}

# Summary lines, each as the groups of its pattern, and mismatch lines
# of a bench's log. Any other line that the bench prints fails.
proc simulate::bench_lines {text bench summary_pattern} {
    set summaries  {}
    set mismatches {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match "$bench: mismatch*" $line]} {
            lappend mismatches $line
        } elseif {[llength [set groups [regexp -inline $summary_pattern $line]]]} {
            lappend summaries [lrange $groups 1 end]
        } elseif {[string match "$bench:*" $line]} {
            fail "unrecognised bench line \"$line\""
        }
    }
    list $summaries $mismatches
}

# Counts of the bench's one summary line, or an error naming what is
# missing, garbled or short. The first mismatch lines come with it.
proc simulate::judge {text} {
    variable summary_pattern
    variable adder_vectors
    variable multiplier_vectors
    lassign [bench_lines $text block_tb $summary_pattern] summaries mismatches
    set listing [listing $mismatches]

    if {![llength $summaries]} {
        fail "no summary line from the bench$listing"
    }
    if {[llength $summaries] > 1} {
        fail "[llength $summaries] summary lines from the bench, and one is expected"
    }
    lassign [lindex $summaries 0] adder adder_total multiplier multiplier_total count
    if {$adder_total != $adder_vectors || $multiplier_total != $multiplier_vectors} {
        fail "the bench counts $adder_total adder and $multiplier_total multiplier vectors, not $adder_vectors and $multiplier_vectors"
    }
    if {$count != 0} {
        fail "the bench reports mismatches $count$listing"
    }
    if {[llength $mismatches]} {
        fail "summary shows no mismatch, yet the log has [llength $mismatches] mismatch lines$listing"
    }
    if {$adder != $adder_vectors} {
        fail "$adder of $adder_vectors adder vectors checked"
    }
    if {$multiplier != $multiplier_vectors} {
        fail "$multiplier of $multiplier_vectors multiplier vectors checked"
    }
    list $adder $multiplier $count
}

#----------------------------------------------------------------------
# Tools
#----------------------------------------------------------------------

proc simulate::tool {name} {
    set path [auto_execok $name]
    if {$path eq {}} {
        fail "$name not found on PATH"
    }
    return [lindex $path 0]
}

# Output and outcome of one child run under a time limit. The outcome
# is ok, or a phrase naming how the child ended.
proc simulate::run {log limit command} {
    set status ok
    if {[catch {exec [tool timeout] --kill-after=10 $limit {*}$command < /dev/null >& $log} message options]} {
        lassign [dict get $options -errorcode] kind - code
        switch -- $kind {
            CHILDSTATUS {
                if {$code == 124 || $code == 137} {
                    set status "timed out after $limit s"
                } else {
                    set status "exited with status $code"
                }
            }
            CHILDKILLED { set status "was killed by $code" }
            default     { set status "could not start: $message" }
        }
    }
    list $status [files::read_text $log "log" SIMULATE]
}

# Last lines of a log, each on a line of its own after the message
proc simulate::tail_lines {text count} {
    set lines [split [string trim $text \n] \n]
    join [lmap line [lrange $lines end-[expr {$count - 1}] end] {string cat \n $line}] ""
}

#----------------------------------------------------------------------
# Run
#----------------------------------------------------------------------

# Log of one Icarus run of a bench on a netlist, compiled with the
# given models, bench parameters and further iverilog options, after
# every check of the compile and of the run's exit
proc simulate::icarus {bench top parameters flags netlist models work vcd limit} {
    set iverilog [tool iverilog]
    set vvp      [tool vvp]
    tool timeout
    foreach {path what} [list $netlist netlist $bench bench] {
        if {![file isfile $path]} {
            fail "$what $path not found"
        }
    }
    foreach path $models {
        if {![file isfile $path]} {
            fail "model file $path not found"
        }
    }

    file mkdir $work
    set image       [file join $work $top.vvp]
    set compile_log [file join $work compile.log]
    set run_log     [file join $work simulate.log]
    file delete -force $image $compile_log $run_log
    if {$vcd ne {}} {
        set vcd [file normalize $vcd]
        if {[file isdirectory $vcd]} {
            fail "VCD $vcd is a folder"
        }
        file mkdir [file dirname $vcd]
        file delete $vcd
    }

    # The bench's timescale carries on into a netlist that has none
    set command [list $iverilog -g2012 {*}$flags -s $top]
    foreach {name value} $parameters {
        lappend command -P $top.$name=$value
    }
    lappend command -o $image {*}$models $bench $netlist
    lassign [run $compile_log $limit $command] status text
    if {$status ne "ok" || ![file isfile $image]} {
        fail "iverilog $status, see $compile_log[tail_lines $text 10]"
    }

    # Icarus leaves out what it does not support with a "sorry" and
    # still compiles, as with the kit's own ifnone paths
    set sorry [regexp -all -inline -line {^.*sorry:.*$} $text]
    if {[llength $sorry]} {
        fail "iverilog left out [llength $sorry] unsupported constructs, see $compile_log[tail_lines [join [lrange $sorry 0 9] \n] 10]"
    }

    # Icarus pads or cuts a port of the wrong width with a warning, which
    # would hide a netlist bit that the bench never compares
    set widths [regexp -all -inline -line {^.*warning: Port .* expects .* given .*$} $text]
    if {[llength $widths]} {
        fail "iverilog found [llength $widths] ports of another width than the bench gives, see $compile_log[tail_lines [join [lrange $widths 0 9] \n] 10]"
    }

    set command [list $vvp -n $image]
    if {$vcd ne {}} {
        lappend command +vcd=$vcd
    }
    lassign [run $run_log $limit $command] status text
    if {$status ne "ok"} {
        fail "vvp $status, see $run_log[tail_lines $text 10]"
    }
    if {$vcd ne {} && (![file isfile $vcd] || [file size $vcd] == 0)} {
        fail "vvp wrote no VCD $vcd"
    }
    return $text
}

proc simulate::simulate {netlist work sdc models vcd limit} {
    variable bench
    if {[catch {sdc::period $sdc} period]} {
        fail $period
    }
    set text [icarus $bench block_tb [list PERIOD $period] -gspecify $netlist $models $work $vcd $limit]
    if {[catch {judge $text} counts]} {
        fail "$counts\nsee [file join $work simulate.log]"
    }
    return $counts
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc simulate::main {arguments} {
    variable kit_models
    variable kit_udp
    variable cells
    variable timeout
    set usage "usage: tclsh block/simulate.tcl -netlist NETLIST -work DIR -sdc SDC ?-vcd FILE? ?-kit-models COPY | -models FILES? ?-timeout SECONDS?"
    set options [options::parse $arguments {-netlist -work -sdc -vcd -kit-models -models -timeout} \
                     {-netlist -work -sdc} $usage]
    if {[dict exists $options -kit-models] && [dict exists $options -models]} {
        error $usage {} USAGE
    }
    if {[dict exists $options -timeout]} {
        set timeout [dict get $options -timeout]
        if {![string is integer -strict $timeout] || $timeout <= 0} {
            error $usage {} USAGE
        }
    }

    if {[dict exists $options -models]} {
        set models [dict get $options -models]
    } else {
        if {[dict exists $options -kit-models]} {
            set kit_models [dict get $options -kit-models]
        }
        set models [list $kit_models $kit_udp $cells]
    }
    set vcd     [expr {[dict exists $options -vcd] ? [dict get $options -vcd] : ""}]
    set netlist [dict get $options -netlist]
    lassign [simulate $netlist [dict get $options -work] [dict get $options -sdc] $models $vcd $timeout] \
        adder multiplier count
    puts "simulate: $netlist passes, adder $adder and multiplier $multiplier vectors checked, mismatches $count"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {simulate::main $argv} message options]} {
        puts stderr "simulate: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            exit 2
        }
        exit 1
    }
}

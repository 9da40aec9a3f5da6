#======================================================================
# deck.tcl    ngspice decks of one job and their results
#======================================================================

namespace eval deck {
    # Solver settings of signoff's own arc decks. A tight trtol keeps
    # the steps short through a fast edge inside a long window.
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    # Start of the rising input edge, ns
    variable start 0.01

    # Share of the supply within which an output must have settled
    # when its window closes, so that the next edge starts at a rail
    variable settle 0.02

    # 20% to 80% of a straight ramp is 0.6 of its length
    variable ramp_share 0.6
}

proc deck::fail {message} {
    error $message {} CHARACTERISE
}

proc deck::seconds {ns} {
    format %.6ge-9 $ns
}

#----------------------------------------------------------------------
# Kit files
#----------------------------------------------------------------------

proc deck::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $kit]} {
        fail "kit folder $kit not found"
    }
    return $kit
}

proc deck::models {} {
    set path [file join [kit] models cornerMOSlv.lib]
    if {![file isfile $path]} {
        fail "model file $path not found"
    }
    return $path
}

# The kit's own .spiceinit finds the modules through $PDK, which the
# machine sets to another kit, so every path here is absolute.
proc deck::spiceinit {} {
    set lines [list "set num_threads=1"]
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join [kit] osdi $module.osdi]
        if {![file isfile $path]} {
            fail "OSDI module $path not found"
        }
        lappend lines "osdi '$path'"
    }
    join $lines \n
}

#----------------------------------------------------------------------
# Extracted netlist
#----------------------------------------------------------------------

# Ports of the netlist's subcircuit, which must be the cell's pins and
# both rails, and its device count, the cost of a job
proc deck::netlist {path cell pins} {
    set text [files::read_text $path "extracted netlist" CHARACTERISE]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text - ports]} {
        fail "extracted netlist $path holds no .subckt $cell"
    }
    if {![regexp -line -nocase "^\\.ends(\\s+$cell)?\\s*\$" $text]} {
        fail "extracted netlist $path has no .ends for $cell"
    }
    set ports [string trim $ports]
    set expected [lsort [concat $pins VDD VSS]]
    if {[lsort $ports] ne $expected} {
        fail "extracted netlist $path has ports \"$ports\", not [join $expected { }]"
    }
    set devices [llength [regexp -all -inline -line {^[Xx]\S*\s} $text]]
    if {!$devices} {
        fail "extracted netlist $path holds no device"
    }
    dict create ports $ports devices $devices
}

#----------------------------------------------------------------------
# Timing of one point
#----------------------------------------------------------------------

# Allowance is the time after the input's midpoint that the slowest
# output of the point needs to settle, in ns
proc deck::timing {slew allowance} {
    variable start
    variable ramp_share
    set ramp [expr {$slew / $ramp_share}]
    set allowance [expr {max($allowance, $ramp / 2.0 + 0.005)}]
    set window [expr {$ramp / 2.0 + $allowance}]

    # The transient runs a little past the last window, because a
    # measure at its very end falls out of the interval
    dict create \
        ramp     $ramp \
        rise     $start \
        fall     [expr {$start + $window}] \
        window   $window \
        stop     [expr {$start + 2.0 * $window}] \
        end      [expr {$start + 2.05 * $window}] \
        width    [expr {$allowance - $ramp / 2.0}] \
        maxstep  [expr {$window / 20.0}]
}

#----------------------------------------------------------------------
# Deck text
#----------------------------------------------------------------------

proc deck::header {job} {
    variable options
    set lines {}
    lappend lines "* [dict get $job cell] [dict get $job pin] [dict get $job corner]"
    lappend lines ".lib [models] [dict get $job section]"
    lappend lines ".include [dict get $job netlist]"
    lappend lines ".temp [dict get $job temp]"
    lappend lines ".options $options abstol=[format %.6g [expr {[dict get $job vdd] * 1e-9}]]"
    lappend lines ""
    set vdd [dict get $job vdd]
    lappend lines "vvdd VDD 0 $vdd"
    lappend lines "vvss VSS 0 0"
    foreach input [dict get $job inputs] {
        lappend lines "v$input $input 0 0"
    }
    foreach output [dict get $job outputs] {
        lappend lines "c$output $output 0 1f"
    }
    lappend lines "xdut [dict get $job ports] [dict get $job cell]"
    return $lines
}

# Each point gives both input edges in one transient. The keys of the
# values that the driver expects are returned beside the text.
proc deck::transient {job} {
    set vdd  [dict get $job vdd]
    set pin  [dict get $job pin]
    set lines [header $job]
    set expected {}
    lappend lines "" ".control"
    foreach point [dict get $job points] {
        set id [dict get $point id]
        set t [timing [dict get $point slew] [dict get $point allowance]]
        lappend lines "* point $id [cells::state_name [dict get $point state]]"
        foreach {input value} [dict get $point state] {
            lappend lines "alter v$input dc = [expr {$value * $vdd}]"
        }
        foreach output [dict get $job outputs] {
            lappend lines "alter c$output = [format %.6ge-12 [dict get $point load]]"
        }
        lappend lines [format "alter @v%s\[pulse\] = \[ 0 %s %s %s %s %s 1 \]" $pin $vdd \
            [seconds [dict get $t rise]] [seconds [dict get $t ramp]] [seconds [dict get $t ramp]] \
            [seconds [dict get $t width]]]
        lappend lines "tran [seconds [dict get $t maxstep]] [seconds [dict get $t end]] 0 [seconds [dict get $t maxstep]]"

        set bounds [list \
            1 [dict get $t rise] [dict get $t fall] \
            2 [dict get $t fall] [dict get $t stop]]
        set names {}
        foreach {w from to} $bounds {
            set span "from=[seconds $from] to=[seconds $to]"
            lappend lines "meas tran p${id}_qdd_w$w integ i(vvdd) $span"
            lappend lines "meas tran p${id}_qin_w$w integ i(v$pin) $span"
            lappend names p${id}_qdd_w$w p${id}_qin_w$w
        }
        foreach output [dict get $job outputs] index [lsequence [llength [dict get $job outputs]]] {
            lappend lines "meas tran p${id}_o${index}_v0 find v($output) at=[seconds [dict get $t rise]]"
            lappend names p${id}_o${index}_v0
            set direction [dict get $point directions $output]
            if {$direction eq {}} {
                continue
            }
            foreach {w from to} $bounds edge $direction {
                set span "from=[seconds $from] to=[seconds $to]"
                foreach {label share} {t20 0.2 t50 0.5 t80 0.8} {
                    set level [expr {$share * $vdd}]
                    lappend lines "meas tran p${id}_o${index}_${label}_w$w when v($output)=$level $edge=last $span"
                    lappend names p${id}_o${index}_${label}_w$w
                }
                lappend lines "meas tran p${id}_o${index}_v_w$w find v($output) at=[seconds $to]"
                lappend names p${id}_o${index}_v_w$w
            }
        }
        foreach name $names {
            lappend lines "echo value $name \$&$name"
        }
        lappend lines "destroy all"
        lappend expected {*}$names
    }
    lappend lines ".endc" ".end"
    list [join $lines \n]\n $expected
}

# Current of every source at every input vector, from operating points.
# Gate leakage is drawn from the inputs, so they count as supplies.
proc deck::leakage {job} {
    set vdd [dict get $job vdd]
    set lines [header $job]
    set expected {}
    lappend lines "" ".control"
    foreach vector [dict get $job vectors] index [lsequence [llength [dict get $job vectors]]] {
        foreach {input value} $vector {
            lappend lines "alter v$input dc = [expr {$value * $vdd}]"
        }
        lappend lines "op" "let l${index}_vdd = vvdd#branch" "echo value l${index}_vdd \$&l${index}_vdd"
        lappend expected l${index}_vdd
        foreach input [dict get $job inputs] {
            lappend lines "let l${index}_$input = v$input#branch" "echo value l${index}_$input \$&l${index}_$input"
            lappend expected l${index}_$input
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    list [join $lines \n]\n $expected
}

proc deck::lsequence {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $i
    }
    return $result
}

#----------------------------------------------------------------------
# Results
#----------------------------------------------------------------------

# A finite number. Tcl takes nan and inf for doubles, and a measure
# over a broken waveform can print either.
proc deck::finite {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Every expected value must appear once as a number. ngspice exits 0
# when a measure fails, so a missing value is the only sign of it.
proc deck::read_values {log expected} {
    set text [files::read_text $log "log" CHARACTERISE]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^value\s+(\S+)\s*(.*)$} $line - key value]} {
            set value [string trim $value]
            if {[dict exists $found $key]} {
                fail "value $key printed twice in $log"
            }
            dict set found $key $value
        }
    }
    set values {}
    set missing {}
    foreach key $expected {
        if {![dict exists $found $key] || ![finite [dict get $found $key]]} {
            lappend missing $key
        } else {
            dict set values $key [dict get $found $key]
        }
    }
    list $values $missing
}

#----------------------------------------------------------------------
# Running
#----------------------------------------------------------------------

# Every job in its own ngspice session through the pool of
# char/pool.tcl. ngspice writes its warnings to stderr unbuffered,
# into the middle of a buffered line of stdout, so each session keeps
# its own log with -o, where every value keeps its line, and the
# pool's run.log takes the rest. The kit's model files read PDK, which
# the machine sets to another kit.
proc deck::run_jobs {jobs describe} {
    set ::env(PDK) ihp-sg13g2
    set list [lmap job $jobs {
        dict create \
            name    [dict get $job name] \
            cost    [dict get $job cost] \
            folder  [dict get $job folder] \
            command [list ngspice -b deck.sp -o ngspice.log]
    }]
    set results [pool::run $list]
    foreach job $jobs {
        set name [dict get $job name]
        if {$name in [pool::failed $results]} {
            fail "ngspice job $name ended with status [dict get $results $name status]\
                (see [file join [dict get $job folder] run.log])"
        }
    }
    set outcome {}
    foreach job $jobs {
        set name [dict get $job name]
        dict set outcome $name [dict create job $job values [job_values $job $describe] \
            seconds [dict get $results $name seconds]]
    }
    return $outcome
}

# Every expected value of a job's log, or a failure that describe
# places, called with the job and the first missing key
proc deck::job_values {job describe} {
    set log [file join [dict get $job folder] ngspice.log]
    if {[catch {read_values $log [dict get $job expected]} result]} {
        fail "[{*}$describe $job {}]: $result"
    }
    lassign $result values missing
    if {[llength $missing]} {
        set key [lindex $missing 0]
        fail "[{*}$describe $job $key]: no value for $key in $log, so a measure failed, its window was too short\
            or the log is cut short ([llength $missing] of [llength [dict get $job expected]] values missing)"
    }
    return $values
}

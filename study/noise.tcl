#======================================================================
# noise.tcl    Noise margins of every inverting stage of a cell
#======================================================================

namespace eval noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Points of the sweep over the middle of the supply, about 0.8 mV
    # apart at 1.2 V
    variable fine       301
    variable from_share 0.2
    variable to_share   0.8

    # Tight tolerances keep the slope smooth from one point to the next
    variable options "noinit klu reltol=1e-5 abstol=1e-14 vntol=1e-8 gmin=1e-15"

    # Shares of the supply that decide a state. A stage whose output
    # moves by more than the first is sensitised, by less than the
    # second it is not, and anything between is undecided.
    variable swing_on  0.8
    variable swing_off 0.1

    # Iterations for the levels of a chain of identical stages
    variable iterations 50
    variable converged  1e-7
}

source [file join $noise::root common files.tcl]
source [file join $noise::root common options.tcl]
source [file join $noise::root char deck.tcl]
source [file join $noise::root char pool.tcl]
source [file join $noise::root char corners.tcl]
source [file join $noise::root study extracted.tcl]

proc noise::fail {message} {
    error $message {} STUDY
}

#----------------------------------------------------------------------
# Transfer curve
#----------------------------------------------------------------------

proc noise::check_curve {xs ys what} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        fail "$what: a transfer curve needs at least three points of input and output"
    }
    foreach x $xs y $ys {
        if {![deck::finite $x] || ![deck::finite $y]} {
            fail "$what: transfer curve point \"$x $y\" is not a pair of numbers"
        }
    }
    set previous {}
    foreach x $xs {
        if {$previous ne {} && $x <= $previous} {
            fail "$what: transfer curve inputs do not rise ($previous then $x)"
        }
        set previous $x
    }
}

# Output at an input, by straight lines between the points and held
# at the curve's ends
proc noise::output_at {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# The inputs at which a falling curve's slope first and last passes
# -1. Slopes are taken between neighbours and stand at the midpoints.
proc noise::unity_points {xs ys what} {
    check_curve $xs $ys $what
    set mids {}
    set slopes {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        lappend mids [expr {($x0 + $x1) / 2.0}]
        lappend slopes [expr {([lindex $ys $i+1] - [lindex $ys $i]) / ($x1 - $x0)}]
    }
    set first -1
    set last -1
    foreach slope $slopes index [deck::lsequence [llength $slopes]] {
        if {$slope <= -1.0} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
    }
    if {$first < 0} {
        fail "$what: the transfer curve never reaches a gain of -1"
    }
    if {$first == 0} {
        fail "$what: the transfer curve is steeper than -1 at its first point, so VIL lies outside the sweep"
    }
    if {$last == [llength $slopes] - 1} {
        fail "$what: the transfer curve is steeper than -1 at its last point, so VIH lies outside the sweep"
    }
    list [crossing $mids $slopes [expr {$first - 1}] $first] [crossing $mids $slopes $last [expr {$last + 1}]]
}

proc noise::crossing {mids slopes i j} {
    set s0 [lindex $slopes $i]
    set s1 [lindex $slopes $j]
    set m0 [lindex $mids $i]
    set m1 [lindex $mids $j]
    expr {$m0 + ($m1 - $m0) * (-1.0 - $s0) / ($s1 - $s0)}
}

# Levels of a long chain of identical stages: the high level is the
# output for the chain's low level at the input, and the other way
# round, iterated from the rails to their fixed point
proc noise::chain_levels {xs ys what} {
    variable iterations
    variable converged
    set high [output_at $xs $ys [lindex $xs 0]]
    set low  [output_at $xs $ys $high]
    for {set i 0} {$i < $iterations} {incr i} {
        set next_high [output_at $xs $ys $low]
        set next_low  [output_at $xs $ys $next_high]
        set moved [expr {max(abs($next_high - $high), abs($next_low - $low))}]
        set high $next_high
        set low  $next_low
        if {$moved < $converged} {
            return [list $low $high]
        }
    }
    fail "$what: the levels of a chain of identical stages did not settle in $iterations steps"
}

# VIL and VIH from the curve over the middle of the supply, and VOL
# and VOH from it with its ends added
proc noise::margins {xs ys ends end_values what} {
    lassign [unity_points $xs $ys $what] vil vih
    set all_xs [concat [lindex $ends 0] $xs [lindex $ends end]]
    set all_ys [concat [lindex $end_values 0] $ys [lindex $end_values end]]
    lassign [chain_levels $all_xs $all_ys $what] vol voh
    if {$vih <= $vil} {
        fail "$what: VIH $vih is not above VIL $vil"
    }
    dict create vil $vil vih $vih vol $vol voh $voh low [expr {$vil - $vol}] high [expr {$voh - $vih}]
}

#----------------------------------------------------------------------
# States
#----------------------------------------------------------------------

# Whether a stage's output follows its swept input in one state, from
# the output at both ends of the sweep: yes for a full falling swing,
# no for a flat one, and a failure for anything else
proc noise::sensitised {first last vdd what} {
    variable swing_on
    variable swing_off
    set fall [expr {($first - $last) / $vdd}]
    if {$fall >= $swing_on} {
        return 1
    }
    if {abs($fall) <= $swing_off} {
        return 0
    }
    if {-$fall >= $swing_on} {
        fail "$what: the output rises with the input, so the stage does not invert"
    }
    fail "$what: the output moves [format %.3f [expr {$first - $last}]] V over the sweep, neither a full swing nor none"
}

proc noise::pin_states {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        foreach pin $pins index [deck::lsequence $count] {
            dict set state $pin [expr {($code >> ($count - 1 - $index)) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc noise::state_text {state} {
    join [lmap {net value} $state {string cat $net = $value}] " "
}

#----------------------------------------------------------------------
# Decks
#----------------------------------------------------------------------

# Each probe is a copy of a cut cell in one pin state with its swept
# input on node in, and a second copy as its fan-out, whose swept
# input is the first copy's stage output. Its columns are the stage
# output and then the side inputs that are inner nets.
proc noise::deck_text {setup cuts probes ports pins ends window} {
    variable options
    variable fine
    variable from_share
    variable to_share
    set vdd [dict get $setup vdd]
    set lines [list "* noise margins of [dict get $setup cell]"]
    lappend lines {*}[dict get $setup header]
    foreach cut $cuts {
        lappend lines ".include [dict get $cut file]"
    }
    lappend lines ".options $options"
    lappend lines "vvdd VDD 0 $vdd" "vvss VSS 0 0" "vsweep in 0 0"

    set vectors {}
    foreach probe $probes index [deck::lsequence [llength $probes]] {
        set cut   [dict get $probe cut]
        set state [dict get $probe state]
        foreach copy {dut load} sweep [list in out$index] stage_out [list out$index tail$index] {
            set nodes {}
            foreach port $ports {
                if {$port in {VDD VSS}} {
                    lappend nodes $port
                } elseif {$port in $pins} {
                    lappend nodes [expr {[dict get $state $port] ? "VDD" : "VSS"}]
                } else {
                    lappend nodes ${copy}${index}_$port
                }
            }
            lappend lines "x${copy}$index [join $nodes { }] $sweep $stage_out [dict get $cut name]"
        }
        lappend vectors v(out$index)
    }
    set from [expr {$from_share * $vdd}]
    set to   [expr {$to_share * $vdd}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines "dc vsweep 0 $vdd $vdd" "wrdata $ends [join $vectors { }]"
    lappend lines [format "dc vsweep %.9g %.9g %.9g" $from $to [expr {($to - $from) / ($fine - 1)}]]
    lappend lines "wrdata $window [join $vectors { }]" ".endc" ".end"
    list [join $lines \n]\n [concat v-sweep $vectors]
}

proc noise::read_data {path vectors points what} {
    set text [files::read_text $path "sweep data" STUDY]
    set rows [split [string trim $text] \n]
    if {[llength $rows] < 2} {
        fail "$what: sweep data $path holds no points"
    }
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $header] != [llength $vectors]} {
        fail "$what: sweep data $path has [llength $header] columns, not [llength $vectors]"
    }
    if {[llength $rows] != $points + 1} {
        fail "$what: sweep data $path has [expr {[llength $rows] - 1}] points, not $points"
    }
    set columns [lrepeat [llength $vectors] {}]
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $vectors]} {
            fail "$what: sweep data $path line $number has [llength $values] values, not [llength $vectors]"
        }
        foreach value $values index [deck::lsequence [llength $values]] {
            if {![deck::finite $value]} {
                fail "$what: sweep data $path line $number holds \"$value\", not a number"
            }
            lset columns $index [concat [lindex $columns $index] [list $value]]
        }
    }
    return $columns
}

# One ngspice job for the probes of one cut, whose stage outputs it
# writes at both ends of the supply and over the middle of it
proc noise::sweep_job {setup cut probes ports pins} {
    set tag    [string range [dict get $cut name] [string length noise_cut_] end]
    set folder [file join [dict get $setup work] $tag]
    file delete -force $folder
    file mkdir $folder
    set ends   [file join $folder ends.data]
    set window [file join $folder window.data]
    lassign [deck_text $setup [list $cut] $probes $ports $pins $ends $window] text vectors
    files::write_text [file join $folder deck.sp] $text
    files::write_text [file join $folder .spiceinit] [deck::spiceinit]\n
    dict create name $tag folder $folder expected {} cost [llength $probes] probes $probes \
        ends $ends window $window vectors $vectors \
        what "[dict get $setup cell] stage [dict get $cut stage] input [dict get $cut input]"
}

proc noise::describe {job key} {
    dict get $job what
}

# Stage outputs of a job's probes as columns after the sweep, at both
# ends of the supply and over the middle of it
proc noise::sweep_columns {job} {
    variable fine
    set what "[dict get $job what] sweep"
    list [read_data [dict get $job ends] [dict get $job vectors] 2 $what] \
        [read_data [dict get $job window] [dict get $job vectors] $fine $what]
}

#----------------------------------------------------------------------
# One cell
#----------------------------------------------------------------------

# Every stage and input of the cell, in each pin state that sensitises
# it by the stage's switch-level logic. States with the same side
# inputs give the same curve and are kept once. Each curve is swept
# over the middle of the supply, and its ends come from a sweep of two
# points, both in one session.
proc noise::measure {setup} {
    set cell   [dict get $setup cell]
    set vdd    [dict get $setup vdd]
    set work   [file normalize [dict get $setup work]]
    dict set setup work $work
    set parsed [extracted::read [dict get $setup netlist] $cell]
    set stages [extracted::stages $parsed]
    set pins   [lindex [extracted::pins $parsed $stages] 0]
    set ports  [dict get $parsed ports]

    file mkdir $work

    set cuts {}
    set probes {}
    foreach stage $stages {
        foreach input [dict get $stage inputs] {
            set output [dict get $stage output]
            set name   noise_cut_${output}_$input
            set path   [file join $work $name.spice]
            files::write_text $path [extracted::cut $parsed $stage $input $name]\n
            set sides [lmap net [dict get $stage inputs] {
                if {$net eq $input} continue
                set net
            }]
            set cut [dict create name $name file $path stage $output input $input sides $sides]
            lappend cuts $cut

            set seen {}
            foreach state [pin_states $pins] {
                set values [extracted::logic $parsed $stages $state]
                set side [dict create]
                foreach net $sides {
                    dict set side $net [dict get $values $net]
                }
                dict set values $input 0
                set at_low [extracted::evaluate $parsed $stage $values]
                dict set values $input 1
                set at_high [extracted::evaluate $parsed $stage $values]
                if {$at_low == $at_high || $side in $seen} {
                    continue
                }
                if {!$at_low} {
                    fail "$cell stage $output input $input: the output rises with the input in state\
                        [state_text $state], so the stage does not invert"
                }
                lappend seen $side
                lappend probes [dict create cut $cut state $state side $side]
            }
            if {![llength $seen]} {
                fail "$cell stage $output input $input: no pin state sensitises this input"
            }
        }
    }

    set jobs {}
    foreach cut $cuts {
        set own [lmap probe $probes {
            if {[dict get $probe cut] ne $cut} continue
            set probe
        }]
        lappend jobs [sweep_job $setup $cut $own $ports $pins]
    }
    deck::run_jobs $jobs noise::describe

    set rows {}
    set curves {}
    foreach job $jobs {
        lassign [sweep_columns $job] ends window
        lassign [probe_figures $cell $vdd [dict get $job probes] $ends $window] cut_rows cut_curves
        lappend rows {*}$cut_rows
        lappend curves {*}$cut_curves
    }
    list $rows $curves
}

proc noise::probe_figures {cell vdd probes ends window} {
    set rows {}
    set curves {}
    foreach probe $probes index [deck::lsequence [llength $probes]] {
        set cut  [dict get $probe cut]
        set what "$cell stage [dict get $cut stage] input [dict get $cut input] side [state_text [dict get $probe side]]"
        set first [lindex $ends $index+1 0]
        set last  [lindex $ends $index+1 end]
        if {![sensitised $first $last $vdd $what]} {
            fail "$what: the output stays at [format %.3f $first] V, though the stage's logic switches it"
        }
        set xs [lindex $window 0]
        set ys [lindex $window $index+1]
        set figures [margins $xs $ys [lindex $ends 0] [list $first $last] $what]
        set identity [dict create cell $cell stage [dict get $cut stage] input [dict get $cut input] \
            side [dict get $probe side]]
        lappend rows [dict merge $identity $figures]
        lappend curves [dict merge $identity [dict create xs $xs ys $ys]]
    }
    list $rows $curves
}

# The rows of least low and least high margin. The first of equal
# rows is kept.
proc noise::worst {rows key} {
    if {![llength $rows]} {
        fail "no stage was measured"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] < [dict get $worst $key]} {
            set worst $row
        }
    }
    return $worst
}

proc noise::row_text {row vdd} {
    set half [expr {$vdd / 2.0}]
    format "%-8s %-8s %-24s %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %6.1f %6.1f" \
        [dict get $row stage] [dict get $row input] [state_text [dict get $row side]] \
        [expr {[dict get $row vil] * 1e3}] [expr {[dict get $row vih] * 1e3}] \
        [expr {[dict get $row vol] * 1e3}] [expr {[dict get $row voh] * 1e3}] \
        [expr {[dict get $row low] * 1e3}] [expr {[dict get $row high] * 1e3}] \
        [expr {100.0 * [dict get $row low] / $half}] [expr {100.0 * [dict get $row high] / $half}]
}

proc noise::write_rows {path setup rows} {
    set vdd [dict get $setup vdd]
    set lines [list "# cell [dict get $setup cell] vdd $vdd temp [dict get $setup temp]"]
    lappend lines [format "%-8s %-8s %-24s %8s %8s %8s %8s %8s %8s %6s %6s" \
        stage input side vil_mv vih_mv vol_mv voh_mv nml_mv nmh_mv nml_pct nmh_pct]
    foreach row $rows {
        lappend lines [row_text $row $vdd]
    }
    files::write_text $path [join $lines \n]\n
}

proc noise::write_curves {path curves} {
    set lines {}
    foreach curve $curves {
        lappend lines "# [dict get $curve stage] [dict get $curve input] [state_text [dict get $curve side]]"
        foreach x [dict get $curve xs] y [dict get $curve ys] {
            lappend lines "$x $y"
        }
        lappend lines "" ""
    }
    files::write_text $path [join $lines \n]\n
}

#----------------------------------------------------------------------
# Setup
#----------------------------------------------------------------------

# Under signoff the corner, temperature and netlist come from the
# environment, and the header is signoff's own
proc noise::signoff_setup {cell} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set, so this is not a run under signoff"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD \"$env(SIGNOFF_VDD)\" is not a number"
    }
    dict create \
        cell    $cell \
        netlist $env(SIGNOFF_NETLIST) \
        vdd     $env(SIGNOFF_VDD) \
        temp    $env(SIGNOFF_TEMP) \
        header  [list ".include $env(SIGNOFF_HEADER)"] \
        work    [file join $env(SIGNOFF_DIR) noise]
}

proc noise::own_setup {cell netlist corner temp work} {
    set entry [corners::get $corner]
    if {![string is double -strict $temp]} {
        fail "temperature \"$temp\" is not a number"
    }
    dict create \
        cell    $cell \
        netlist $netlist \
        vdd     [dict get $entry vdd] \
        temp    $temp \
        header  [list ".lib [deck::models] [dict get $entry section]" ".temp $temp"] \
        work    $work
}

proc noise::main {arguments} {
    set usage "usage: noise.tcl -cell CELL \[-netlist PATH -corner CORNER -temp T -work FOLDER\]"
    set options [options::parse $arguments {-cell -netlist -corner -temp -work} {-cell} $usage]
    set cell [dict get $options -cell]
    if {[dict size $options] == 1} {
        set setup [signoff_setup $cell]
    } else {
        foreach option {-netlist -corner -temp -work} {
            if {![dict exists $options $option]} {
                error $usage {} USAGE
            }
        }
        set setup [own_setup $cell [dict get $options -netlist] [dict get $options -corner] \
            [dict get $options -temp] [dict get $options -work]]
    }
    lassign [measure $setup] rows curves
    set work [dict get $setup work]
    set vdd  [dict get $setup vdd]
    write_rows   [file join $work margins.txt] $setup $rows
    write_curves [file join $work curves.txt] $curves
    foreach key {low high} {
        set row [worst $rows $key]
        puts "${key}_mv = [format %.3f [expr {[dict get $row $key] * 1e3}]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $argv} message options]} {
        puts stderr "noise: $message"
        exit [expr {[lindex [dict get $options -errorcode] 0] eq "USAGE" ? 2 : 1}]
    }
}

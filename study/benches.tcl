#======================================================================
# benches.tcl    Charge, current and delay benches on extracted cells
#======================================================================

namespace eval benches {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Node voltages of every table, as steps of the supply
    variable steps 40

    # Charge ramp from rail to rail, ns. The full adder's estimates at
    # slow_1p08V_125C and 150 C moved by 1.6% from a 2 ns ramp to this
    # one and by 0.8% from this one to a 20 ns ramp, so every stage
    # follows its DC curve and leakage stays small beside the ramp.
    variable ramp_start  0.1
    variable ramp_length 5.0

    # Largest time step of a charge ramp, ns
    variable ramp_step 0.05

    variable rails {VDD VSS}
}

source [file join $benches::root common files.tcl]
source [file join $benches::root char deck.tcl]
source [file join $benches::root char corners.tcl]
source [file join $benches::root char pool.tcl]
source [file join $benches::root study extracted.tcl]

proc benches::fail {message} {
    error $message {} STUDY
}

#----------------------------------------------------------------------
# Conditions
#----------------------------------------------------------------------

# Each corner's process and supply at each temperature
proc benches::conditions {corner_names temps} {
    if {![llength $corner_names] || ![llength $temps]} {
        fail "no corner or no temperature to run"
    }
    set result {}
    foreach name $corner_names {
        set entry [corners::get $name]
        foreach temp $temps {
            if {![string is integer -strict $temp]} {
                fail "temperature \"$temp\" is not a whole number of degrees"
            }
            lappend result [dict create \
                corner  $name \
                section [dict get $entry section] \
                vdd     [dict get $entry vdd] \
                temp    $temp \
                tag     $name/[string map {- m} $temp]C]
        }
    }
    return $result
}

proc benches::header {title condition netlist} {
    set vdd [dict get $condition vdd]
    list "* $title" \
        ".lib [deck::models] [dict get $condition section]" \
        ".include $netlist" \
        ".temp [dict get $condition temp]" \
        ".options $deck::options abstol=[format %.6g [expr {$vdd * 1e-9}]]" \
        "vvdd VDD 0 $vdd" \
        "vvss VSS 0 0"
}

#----------------------------------------------------------------------
# Cells
#----------------------------------------------------------------------

proc benches::cell {netlist name} {
    set parsed [extracted::read $netlist $name]
    set stages [extracted::stages $parsed]
    lassign [extracted::pins $parsed $stages] inputs outputs
    dict create name $name netlist $netlist parsed $parsed stages $stages inputs $inputs outputs $outputs
}

# The single input of an inverting output stage
proc benches::inverter_input {cell output} {
    set stage [extracted::stage [dict get $cell stages] $output]
    if {[llength [dict get $stage inputs]] != 1} {
        fail "[dict get $cell name]: the stage driving $output has inputs \"[dict get $stage inputs]\", not one"
    }
    list $stage [lindex [dict get $stage inputs] 0]
}

# Instance line of the cell or of a variant. Inputs take their level
# from state unless nodes names them, outputs left out stay open, and
# extra ports follow the cell's own.
proc benches::instance {name cell subckt state nodes {extra {}}} {
    set line [list x$name]
    foreach port [dict get $cell parsed ports] {
        if {$port in $benches::rails} {
            lappend line $port
        } elseif {[dict exists $nodes $port]} {
            lappend line [dict get $nodes $port]
        } elseif {$port in [dict get $cell outputs]} {
            lappend line ${name}_$port
        } elseif {[dict exists $state $port]} {
            lappend line [expr {[dict get $state $port] ? "VDD" : "VSS"}]
        } else {
            fail "$name: input $port of [dict get $cell name] has no level and no node"
        }
    }
    foreach port $extra {
        if {![dict exists $nodes $port]} {
            fail "$name: port $port of $subckt has no node"
        }
        lappend line [dict get $nodes $port]
    }
    lappend line $subckt
    join $line { }
}

proc benches::level {value} {
    expr {$value ? "VDD" : "VSS"}
}

# Extracted capacitance between the pieces of a net and every other
# node, F. Elements between two pieces of the net hold no charge.
proc benches::wiring {cell net} {
    set total 0.0
    foreach line [dict get $cell parsed others] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] ne "c"} {
            continue
        }
        set ends [lmap node [lrange $words 1 2] {extracted::base $node}]
        if {([lindex $ends 0] eq $net) != ([lindex $ends 1] eq $net)} {
            set total [expr {$total + [lindex $words 3]}]
        }
    }
    if {$total <= 0} {
        fail "[dict get $cell name]: no extracted capacitance on net $net"
    }
    return $total
}

#----------------------------------------------------------------------
# Charge ramp
#----------------------------------------------------------------------

# Node voltage of grid point j
proc benches::grid {vdd j} {
    expr {$vdd * $j / double($benches::steps)}
}

proc benches::ramp_time {vdd edge volts} {
    variable ramp_start
    variable ramp_length
    set share [expr {$volts / $vdd}]
    if {$edge eq "fall"} {
        set share [expr {1.0 - $share}]
    }
    expr {$ramp_start + $ramp_length * $share}
}

proc benches::ramp_stop {} {
    variable ramp_start
    variable ramp_length
    expr {$ramp_start + $ramp_length * 1.02}
}

proc benches::ramp_tran {} {
    variable ramp_step
    format "tran %s %s 0 %s" [deck::seconds $ramp_step] [deck::seconds [ramp_stop]] [deck::seconds $ramp_step]
}

# Source lines, measures and expected keys of a bench part, appended
# to the deck's three lists in the caller
proc benches::append_part {part lines_name measures_name expected_name} {
    upvar 1 $lines_name lines $measures_name measures $expected_name expected
    lassign $part source part_measures keys
    lappend lines {*}$source
    lappend measures {*}$part_measures
    lappend expected {*}$keys
}

# Source that sweeps node from rail to rail, and the charge it gives
# in a window of one step around each grid point, clipped at the rails
proc benches::charge_lines {tag node edge vdd} {
    variable ramp_start
    variable ramp_length
    variable steps
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to   [expr {$edge eq "rise" ? $vdd : 0}]
    set lines [list [format "vq_%s %s 0 pwl(0 %s %s %s %s %s)" $tag $node $from \
        [deck::seconds $ramp_start] $from [deck::seconds [expr {$ramp_start + $ramp_length}]] $to]]
    set measures {}
    set expected {}
    set half [expr {$vdd / $steps / 2.0}]
    for {set j 0} {$j <= $steps} {incr j} {
        set v  [grid $vdd $j]
        set lo [expr {max($v - $half, 0.0)}]
        set hi [expr {min($v + $half, $vdd)}]
        set times [lsort -real [list [ramp_time $vdd $edge $lo] [ramp_time $vdd $edge $hi]]]
        lappend measures [format "meas tran %s_q%d integ i(vq_%s) from=%s to=%s" $tag $j $tag \
            [deck::seconds [lindex $times 0]] [deck::seconds [lindex $times 1]]] \
            "echo value ${tag}_q$j \$&${tag}_q$j"
        lappend expected ${tag}_q$j
    }
    list $lines $measures $expected
}

# Capacitance at each grid point, F, from the charges of its window.
# A rising ramp draws charge out of its source, a falling one back in.
proc benches::charge_table {values tag edge vdd what} {
    variable steps
    set half [expr {$vdd / $steps / 2.0}]
    set sign [expr {$edge eq "rise" ? -1.0 : 1.0}]
    set table {}
    for {set j 0} {$j <= $steps} {incr j} {
        set v  [grid $vdd $j]
        set span [expr {min($v + $half, $vdd) - max($v - $half, 0.0)}]
        set charge [expr {$sign * [dict get $values ${tag}_q$j]}]
        if {!($charge > 0)} {
            fail "$what: the ramp drew a charge of [format %.4g $charge] C at [format %.4f $v] V, not a positive one"
        }
        lappend table [list $v [expr {$charge / $span}]]
    }
    return $table
}

# Whole-swing capacitance, F, from a table of the same ramp
proc benches::mean_capacitance {table vdd} {
    variable steps
    set half [expr {$vdd / $steps / 2.0}]
    set charge 0.0
    foreach point $table {
        lassign $point v c
        set span [expr {min($v + $half, $vdd) - max($v - $half, 0.0)}]
        set charge [expr {$charge + $c * $span}]
    }
    expr {$charge / $vdd}
}

#----------------------------------------------------------------------
# DC current
#----------------------------------------------------------------------

# A sweep of the source on node from 0 to the supply, with the node's
# voltage and the source's current printed at every grid point
proc benches::current_lines {tag node vdd} {
    variable steps
    set lines [list "vi_$tag $node 0 0"]
    set measures [list [format "dc vi_%s 0 %s %s" $tag $vdd [format %.9g [expr {$vdd / $steps}]]] \
        "let ${tag}_count = length(v($node))" "echo value ${tag}_count \$&${tag}_count"]
    set expected [list ${tag}_count]
    for {set j 0} {$j <= $steps} {incr j} {
        lappend measures "let ${tag}_v$j = v($node)\[$j\]" "echo value ${tag}_v$j \$&${tag}_v$j" \
            "let ${tag}_i$j = i(vi_$tag)\[$j\]" "echo value ${tag}_i$j \$&${tag}_i$j"
        lappend expected ${tag}_v$j ${tag}_i$j
    }
    list $lines $measures $expected
}

# Current that drives the node toward the edge's final rail, A, at
# each grid point. The source takes in what a pull-up gives and gives
# what a pull-down takes.
proc benches::current_table {values tag edge vdd what} {
    variable steps
    set count [dict get $values ${tag}_count]
    if {$count != $steps + 1} {
        fail "$what: the sweep has [format %.0f $count] points, not [expr {$steps + 1}]"
    }
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set table {}
    for {set j 0} {$j <= $steps} {incr j} {
        set v [dict get $values ${tag}_v$j]
        set expected [grid $vdd $j]
        if {abs($v - $expected) > 1e-6 * $vdd} {
            fail "$what: sweep point $j stands at [format %.6g $v] V, not [format %.6g $expected] V"
        }
        lappend table [list $expected [expr {$sign * [dict get $values ${tag}_i$j]}]]
    }
    return $table
}

#----------------------------------------------------------------------
# Integral
#----------------------------------------------------------------------

# Value of a table at v, by a straight line between its points
proc benches::at {table v} {
    foreach low [lrange $table 0 end-1] high [lrange $table 1 end] {
        lassign $low v0 y0
        lassign $high v1 y1
        if {$v >= $v0 && $v <= $v1} {
            return [expr {$y0 + ($y1 - $y0) * ($v - $v0) / ($v1 - $v0)}]
        }
    }
    fail "no table point brackets $v V"
}

proc benches::check_table {table what} {
    if {[llength $table] < 2} {
        fail "$what: a table needs at least two points"
    }
    set previous {}
    foreach point $table {
        if {[llength $point] != 2} {
            fail "$what: table point \"$point\" is not a voltage and a value"
        }
        foreach number $point {
            if {![deck::finite $number]} {
                fail "$what: table point \"$point\" holds a value that is not a finite number"
            }
        }
        if {$previous ne {} && [lindex $point 0] <= $previous} {
            fail "$what: table voltages do not rise ($previous then [lindex $point 0])"
        }
        set previous [lindex $point 0]
    }
}

# Time for the node to move from one voltage to another, the integral
# of C/I by trapezoids on the tables' points inside the range and the
# range's own ends. The range is taken as given, in either order, and
# both tables must cover it.
proc benches::transit {capacitance current from to what} {
    check_table $capacitance "$what, C(V)"
    check_table $current "$what, I(V)"
    set low  [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set slack 1e-9
    foreach table [list $capacitance $current] name {C(V) I(V)} {
        set first [lindex $table 0 0]
        set last  [lindex $table end 0]
        if {$first > $low + $slack || $last < $high - $slack} {
            fail [format "%s: the %s table covers %.4f V to %.4f V, not the range %.4f V to %.4f V" \
                $what $name $first $last $low $high]
        }
    }

    set points [list $low $high]
    foreach table [list $capacitance $current] {
        foreach point $table {
            set v [lindex $point 0]
            if {$v > $low + $slack && $v < $high - $slack} {
                lappend points $v
            }
        }
    }
    set points [lsort -real -unique $points]

    set ratios {}
    foreach v $points {
        set clamped [expr {min(max($v, [lindex $capacitance 0 0]), [lindex $capacitance end 0])}]
        set c [at $capacitance $clamped]
        set clamped [expr {min(max($v, [lindex $current 0 0]), [lindex $current end 0])}]
        set i [at $current $clamped]
        if {!($i > 0)} {
            fail [format "%s: the current is %.4g A at %.4f V, inside the range %.4f V to %.4f V" \
                $what $i $v $low $high]
        }
        if {!($c > 0)} {
            fail [format "%s: the capacitance is %.4g F at %.4f V" $what $c $v]
        }
        lappend ratios [expr {$c / $i}]
    }
    set time 0.0
    foreach v0 [lrange $points 0 end-1] v1 [lrange $points 1 end] r0 [lrange $ratios 0 end-1] r1 [lrange $ratios 1 end] {
        set time [expr {$time + ($v1 - $v0) * ($r0 + $r1) / 2.0}]
    }
    return $time
}

#----------------------------------------------------------------------
# Jobs
#----------------------------------------------------------------------

# Folder, deck and .spiceinit of one ngspice job
proc benches::job {work name text expected cost} {
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    files::write_text [file join $folder deck.sp] $text
    files::write_text [file join $folder .spiceinit] [deck::spiceinit]\n
    dict create name $name folder $folder expected $expected cost $cost
}

# Values of every job, by name
proc benches::run {jobs} {
    dict map {name entry} [deck::run_jobs $jobs benches::describe] {
        dict get $entry values
    }
}

proc benches::describe {job key} {
    return "job [dict get $job name]"
}

#----------------------------------------------------------------------
# Text
#----------------------------------------------------------------------

proc benches::unique {values} {
    set result {}
    foreach value $values {
        if {$value ni $result} {
            lappend result $value
        }
    }
    return $result
}

# Corners as they are named in the reports
proc benches::corner_text {conditions} {
    set names [unique [lmap condition $conditions {dict get $condition corner}]]
    join [lmap name $names {
        set entry [corners::get $name]
        format "%s (%s at %.2f V)" $name [dict get $entry section] [dict get $entry vdd]
    }] " and "
}

# A path inside the repository without the repository's own folder,
# so that the report reads the same from any checkout
proc benches::shown {path} {
    set path [file normalize $path]
    set prefix [file normalize $benches::root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc benches::temps_text {conditions} {
    set temps [unique [lmap condition $conditions {dict get $condition temp}]]
    if {[llength $temps] < 2} {
        return [lindex $temps 0]
    }
    return "[join [lrange $temps 0 end-1] {, }] and [lindex $temps end]"
}

proc benches::table_lines {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# Figures printed to a fixed number of places, so that a rerun writes
# the same bytes; -0.0 prints as 0.0
proc benches::fixed {value places} {
    set text [format %.${places}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

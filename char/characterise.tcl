#======================================================================
# characterise.tcl    Liberty of the cells at one corner
#======================================================================

package require sha256

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Grid of the kit's typical Liberty, ns and pF
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # A side state within this share of the slowest at any screening
    # point is simulated on the full grid
    variable margin 0.05

    # Screening allowance after the input's midpoint, ns and ns per pF.
    # It is wide enough for a drive-1 output at the slow corner.
    variable screen_base      0.5
    variable screen_per_load 60.0

    # Full-grid allowance as a multiple of the edge found by screening
    variable grid_factor 2.0
    variable grid_base   0.05
}

source [file join $characterise::root common files.tcl]
source [file join $characterise::root char cells.tcl]
source [file join $characterise::root char corners.tcl]
source [file join $characterise::root char deck.tcl]
source [file join $characterise::root char pool.tcl]
source [file join $characterise::root char liberty.tcl]

proc characterise::fail {message} {
    error $message {} CHARACTERISE
}

#----------------------------------------------------------------------
# Screening
#----------------------------------------------------------------------

proc characterise::screen_points {} {
    list [list 0 0] [list 0 end] [list end 0] [list end end]
}

# Kept states of one arc and edge. Delays is a dict of state to its
# delays at the screening points, all in the same order.
proc characterise::slowest {delays margin} {
    if {![dict size $delays]} {
        fail "no side state to pick from"
    }
    set count [llength [lindex [dict values $delays] 0]]
    dict for {state values} $delays {
        if {[llength $values] != $count || $count == 0} {
            fail "side state [cells::state_name $state] has [llength $values] screening delays, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "side state [cells::state_name $state] has delay \"$value\""
            }
        }
    }
    set kept {}
    for {set i 0} {$i < $count} {incr i} {
        set greatest {}
        dict for {state values} $delays {
            set value [lindex $values $i]
            if {$greatest eq {} || $value > $greatest} {
                set greatest $value
            }
        }
        dict for {state values} $delays {
            if {$greatest - [lindex $values $i] <= $margin * abs($greatest) && $state ni $kept} {
                lappend kept $state
            }
        }
    }
    return $kept
}

#----------------------------------------------------------------------
# Jobs
#----------------------------------------------------------------------

proc characterise::directions {cell pin state} {
    set result {}
    foreach output [cells::outputs $cell] {
        set sensitising [cells::sensitising $cell $pin $output]
        if {![dict exists $sensitising $state]} {
            dict set result $output {}
        } elseif {[dict get $sensitising $state] eq "positive"} {
            dict set result $output {rise fall}
        } else {
            dict set result $output {fall rise}
        }
    }
    return $result
}

proc characterise::job {setup cell pin phase points} {
    set corner [dict get $setup corner]
    set folder [file join [dict get $setup work] $corner $cell $pin.$phase]
    file delete -force $folder
    file mkdir $folder
    dict merge [dict get $setup corners $corner] [dict create \
        name     $cell/$pin/$phase \
        cell     $cell \
        pin      $pin \
        phase    $phase \
        corner   $corner \
        netlist  [dict get $setup netlists $cell] \
        ports    [dict get $setup ports $cell] \
        inputs   [cells::inputs $cell] \
        outputs  [cells::outputs $cell] \
        folder   $folder \
        points   $points]
}

proc characterise::screen_allowance {slew load} {
    variable screen_base
    variable screen_per_load
    expr {$slew / $deck::ramp_share / 2.0 + $screen_base + $screen_per_load * $load}
}

# Bilinear between the four screening points of the state's slowest
# edge, from the input's midpoint to 98% of the swing
proc characterise::grid_allowance {edges slew load} {
    variable slews
    variable loads
    variable grid_factor
    variable grid_base
    set s0 [lindex $slews 0]
    set s1 [lindex $slews end]
    set l0 [lindex $loads 0]
    set l1 [lindex $loads end]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $l0) / ($l1 - $l0)}]
    lassign $edges e00 e01 e10 e11
    set estimate [expr {(1 - $u) * (1 - $v) * $e00 + (1 - $u) * $v * $e01 + $u * (1 - $v) * $e10 + $u * $v * $e11}]
    expr {$grid_factor * $estimate + $grid_base}
}

proc characterise::transient_job {setup cell pin phase states allowance_of} {
    variable slews
    variable loads
    set points {}
    set id 0
    foreach state $states {
        if {$phase eq "screen"} {
            set grid [screen_points]
        } else {
            set grid {}
            foreach i [deck::lsequence [llength $slews]] {
                foreach j [deck::lsequence [llength $loads]] {
                    lappend grid [list $i $j]
                }
            }
        }
        foreach index $grid {
            lassign $index i j
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            lappend points [dict create \
                id         $id \
                state      $state \
                slew_index [lsearch -exact $slews $slew] \
                load_index [lsearch -exact $loads $load] \
                slew       $slew \
                load       $load \
                allowance  [{*}$allowance_of $state $slew $load] \
                directions [directions $cell $pin $state]]
            incr id
        }
    }
    set job [job $setup $cell $pin $phase $points]
    lassign [deck::transient $job] text expected
    files::write_text [file join [dict get $job folder] deck.sp] $text
    files::write_text [file join [dict get $job folder] .spiceinit] [deck::spiceinit]\n
    dict set job expected $expected
    dict set job cost [expr {[llength $points] * [dict get $setup devices $cell]}]
    return $job
}

proc characterise::leakage_job {setup cell} {
    set job [job $setup $cell leakage op {}]
    dict set job vectors [cells::vectors [cells::inputs $cell]]
    lassign [deck::leakage $job] text expected
    files::write_text [file join [dict get $job folder] deck.sp] $text
    files::write_text [file join [dict get $job folder] .spiceinit] [deck::spiceinit]\n
    dict set job expected $expected
    dict set job cost [dict get $setup devices $cell]
    return $job
}


#----------------------------------------------------------------------
# Running
#----------------------------------------------------------------------

proc characterise::run_jobs {jobs} {
    deck::run_jobs $jobs characterise::describe
}

# Cell, corner, grid point and side state of a value's key
proc characterise::describe {job key} {
    set text "[dict get $job cell] at [dict get $job corner], pin [dict get $job pin]"
    if {[regexp {^p(\d+)_} $key - id]} {
        foreach point [dict get $job points] {
            if {[dict get $point id] == $id} {
                break
            }
        }
        append text [format ", slew %s ns, load %s pF, side state %s" \
            [dict get $point slew] [dict get $point load] [cells::state_name [dict get $point state]]]
    }
    return $text
}

#----------------------------------------------------------------------
# Measurements of one point
#----------------------------------------------------------------------

proc characterise::point_result {job point values} {
    set id   [dict get $point id]
    set vdd  [dict get $job vdd]
    set t    [deck::timing [dict get $point slew] [dict get $point allowance]]
    set half [expr {[dict get $t ramp] / 2.0}]
    set starts [list [dict get $t rise] [dict get $t fall]]
    set result [dict create state [dict get $point state] slew [dict get $point slew] load [dict get $point load] \
        window [dict get $t window]]

    # Input charge, positive into the pin on both edges
    set cap_rise [expr {-[dict get $values p${id}_qin_w1] / $vdd}]
    set cap_fall [expr {[dict get $values p${id}_qin_w2] / $vdd}]
    if {$cap_rise <= 0 || $cap_fall <= 0} {
        fail "[describe $job p${id}_qin_w1]: input charge of the wrong sign ($cap_rise, $cap_fall F)"
    }
    dict set result capacitance [list $cap_rise $cap_fall]

    set switching {1 {} 2 {}}
    set charged {1 0.0 2 0.0}
    foreach output [dict get $job outputs] index [deck::lsequence [llength [dict get $job outputs]]] {
        set direction [dict get $point directions $output]
        if {$direction eq {}} {
            continue
        }
        set level [dict get $values p${id}_o${index}_v0]
        foreach w {1 2} edge $direction {
            set key p${id}_o${index}
            set midpoint [expr {[lindex $starts [expr {$w - 1}]] * 1e-9 + $half * 1e-9}]
            set t20 [dict get $values ${key}_t20_w$w]
            set t50 [dict get $values ${key}_t50_w$w]
            set t80 [dict get $values ${key}_t80_w$w]
            set end [dict get $values ${key}_v_w$w]
            set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
            if {abs($end - $rail) > $deck::settle * $vdd} {
                fail "[describe $job ${key}_v_w$w]: output $output had not settled when its window closed ([format %.3f $end] V against $rail V), so the window was too short"
            }
            set transition [expr {$edge eq "rise" ? $t80 - $t20 : $t20 - $t80}]
            if {$transition <= 0} {
                fail "[describe $job ${key}_t80_w$w]: output $output crossed 20% and 80% out of order"
            }
            dict set result outputs $output $edge delay [expr {($t50 - $midpoint) * 1e9}]
            dict set result outputs $output $edge transition [expr {$transition * 1e9}]
            dict set result outputs $output $edge window $w
            dict lappend switching $w $output
            set swing [expr {$end - $level}]
            if {$swing > 0} {
                dict set charged $w [expr {[dict get $charged $w] + $vdd * [dict get $point load] * 1e-12 * $swing}]
            }
            set level $end
        }
    }

    # Supply energy of each window less the charge of the loads, in J
    foreach w {1 2} {
        set supplied [expr {-$vdd * [dict get $values p${id}_qdd_w$w]}]
        dict set result energy $w [expr {$supplied - [dict get $charged $w]}]
        dict set result switching $w [dict get $switching $w]
    }
    return $result
}

#----------------------------------------------------------------------
# Tables
#----------------------------------------------------------------------

# Delays at the screening points of every state of one arc and edge
proc characterise::screen_delays {points states output edge} {
    set delays {}
    foreach state $states {
        set list {}
        foreach point $points {
            if {[dict get $point state] eq $state} {
                lappend list [dict get $point outputs $output $edge delay]
            }
        }
        dict set delays $state $list
    }
    return $delays
}

proc characterise::grid_value {points state i j} {
    variable slews
    variable loads
    foreach point $points {
        if {[dict get $point state] eq $state && [dict get $point slew] == [lindex $slews $i] && [dict get $point load] == [lindex $loads $j]} {
            return $point
        }
    }
    fail "no full-grid result for side state [cells::state_name $state] at slew [lindex $slews $i] ns, load [lindex $loads $j] pF"
}

proc characterise::edge_tables {points kept output edge} {
    variable slews
    variable loads
    set delay {}
    set transition {}
    foreach i [deck::lsequence [llength $slews]] {
        set delay_row {}
        set transition_row {}
        foreach j [deck::lsequence [llength $loads]] {
            set best {}
            foreach state $kept {
                set point [grid_value $points $state $i $j]
                set value [dict get $point outputs $output $edge delay]
                if {$best eq {} || $value > [lindex $best 0]} {
                    set best [list $value [dict get $point outputs $output $edge transition]]
                }
            }
            lappend delay_row [lindex $best 0]
            lappend transition_row [lindex $best 1]
        }
        lappend delay $delay_row
        lappend transition $transition_row
    }
    list $delay $transition
}

# Internal energy of the output's edges, in pJ, as the mean over the
# arc's simulated states. A window's energy is shared equally by the
# outputs that switch in it.
proc characterise::power_table {points states output edge leakage} {
    variable slews
    variable loads
    set table {}
    foreach i [deck::lsequence [llength $slews]] {
        set row {}
        foreach j [deck::lsequence [llength $loads]] {
            set sum 0.0
            foreach state $states {
                set point [grid_value $points $state $i $j]
                set w [dict get $point outputs $output $edge window]
                set energy [expr {[dict get $point energy $w] - [dict get $leakage $state] * [dict get $point window] * 1e-9}]
                set sum [expr {$sum + $energy / [llength [dict get $point switching $w]]}]
            }
            lappend row [expr {$sum / [llength $states] * 1e12}]
        }
        lappend table $row
    }
    return $table
}

#----------------------------------------------------------------------
# One cell
#----------------------------------------------------------------------

proc characterise::points_of {outcome cell pin phase} {
    set entry [dict get $outcome $cell/$pin/$phase]
    set job [dict get $entry job]
    set values [dict get $entry values]
    lmap point [dict get $job points] {
        point_result $job $point $values
    }
}

# Kept states of every arc and edge of a pin, from its screening
proc characterise::pin_picks {cell pin screened} {
    variable margin
    set picks {}
    foreach output [cells::outputs $cell] {
        set arcs [cells::arcs $cell $pin $output]
        foreach arc $arcs index [deck::lsequence [llength $arcs]] {
            foreach edge {rise fall} {
                set delays [screen_delays $screened [dict get $arc states] $output $edge]
                dict set picks $output $index $edge [slowest $delays $margin]
            }
        }
    }
    return $picks
}

proc characterise::grid_allowances {cell pin screened} {
    set result {}
    foreach state [cells::switching_states $cell $pin] {
        set edges {}
        foreach point $screened {
            if {[dict get $point state] ne $state} {
                continue
            }
            set longest 0.0
            dict for {output edges_of} [dict get $point outputs] {
                dict for {edge figures} $edges_of {
                    set extent [expr {max([dict get $figures delay], 0.0) + 2.3 * [dict get $figures transition]}]
                    set longest [expr {max($longest, $extent)}]
                }
            }
            lappend edges $longest
        }
        dict set result $state $edges
    }
    return $result
}

#----------------------------------------------------------------------
# Cell data
#----------------------------------------------------------------------

proc characterise::lef_areas {path} {
    set text [files::read_text $path LEF CHARACTERISE]
    set areas {}
    set macro {}
    set site {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                # PROPERTYDEFINITIONS also has MACRO lines, of four words
                if {[llength $words] == 2} {
                    set macro [lindex $words 1]
                }
            }
            SITE {
                if {$macro eq {} && [llength $words] == 2} {
                    set site [lindex $words 1]
                }
            }
            SIZE {
                if {$site ne {}} {
                    continue
                }
                if {$macro eq {} || ![regexp {^SIZE ([0-9.]+) BY ([0-9.]+) ;$} [join $words] - width height]} {
                    fail "LEF $path has a SIZE line that can't be read: [string trim $line]"
                }
                dict set areas $macro [expr {$width * $height}]
            }
            END {
                if {[lindex $words 1] eq $macro} {
                    set macro {}
                }
                if {[lindex $words 1] eq $site} {
                    set site {}
                }
            }
        }
    }
    return $areas
}

#----------------------------------------------------------------------
# Corner
#----------------------------------------------------------------------

proc characterise::run {options} {
    set corner   [dict get $options -corner]
    set cells    [dict get $options -cells]
    set setup [dict create \
        corner  $corner \
        work    [dict get $options -work] \
        corners [dict create $corner [corners::get $corner]]]
    set areas [lef_areas [dict get $options -lef]]

    foreach cell $cells {
        set netlist [file normalize [file join [dict get $options -extracted] $cell.spice]]
        set pins [concat [cells::inputs $cell] [cells::outputs $cell]]
        set read [deck::netlist $netlist $cell $pins]
        dict set setup ports    $cell [dict get $read ports]
        dict set setup netlists $cell $netlist
        dict set setup devices  $cell [dict get $read devices]
        dict set setup digests  $cell [sha2::sha256 -hex -filename $netlist]
        if {![dict exists $areas $cell]} {
            fail "LEF [dict get $options -lef] has no macro $cell"
        }
    }
    set started [clock milliseconds]

    # Screening at the grid's four corner points
    set jobs {}
    foreach cell $cells {
        lappend jobs [leakage_job $setup $cell]
        foreach pin [cells::inputs $cell] {
            set states [cells::switching_states $cell $pin]
            lappend jobs [transient_job $setup $cell $pin screen $states characterise::screen_allowance_of]
        }
    }
    set outcome [run_jobs $jobs]

    # Full grid of the slowest states
    set jobs {}
    set picks {}
    foreach cell $cells {
        foreach pin [cells::inputs $cell] {
            set screened [points_of $outcome $cell $pin screen]
            dict set screened_of $cell $pin $screened
            dict set picks $cell $pin [pin_picks $cell $pin $screened]
            set kept {}
            dict for {output arcs} [dict get $picks $cell $pin] {
                dict for {index edges} $arcs {
                    dict for {edge states} $edges {
                        foreach state $states {
                            if {$state ni $kept} {
                                lappend kept $state
                            }
                        }
                    }
                }
            }
            set kept [lsort -command [list characterise::compare_states] $kept]
            set allowances [grid_allowances $cell $pin $screened]
            lappend jobs [transient_job $setup $cell $pin grid $kept [list characterise::grid_allowance_of $allowances]]
        }
    }
    dict for {name entry} [run_jobs $jobs] {
        dict set outcome $name $entry
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set results [assemble $setup $cells $outcome $screened_of $picks $areas]
    dict set results seconds $seconds
    return $results
}

proc characterise::compare_states {a b} {
    string compare [cells::state_name $a] [cells::state_name $b]
}

proc characterise::screen_allowance_of {state slew load} {
    screen_allowance $slew $load
}

proc characterise::grid_allowance_of {allowances state slew load} {
    grid_allowance [dict get $allowances $state] $slew $load
}

#----------------------------------------------------------------------
# Results
#----------------------------------------------------------------------

proc characterise::assemble {setup cells outcome screened_of picks areas} {
    set corner [dict get $setup corner]
    set vdd [dict get $setup corners $corner vdd]
    set results [dict create corner $corner corner_data [dict get $setup corners $corner] cells {}]
    foreach cell $cells {
        set inputs [cells::inputs $cell]

        # Leakage of every input vector, W
        set entry [dict get $outcome $cell/leakage/op]
        set leakage {}
        foreach vector [dict get $entry job vectors] index [deck::lsequence [llength [dict get $entry job vectors]]] {
            set power [expr {-$vdd * [dict get $entry values l${index}_vdd]}]
            foreach {input value} $vector {
                set power [expr {$power - $value * $vdd * [dict get $entry values l${index}_$input]}]
            }
            if {$power <= 0} {
                fail "$cell at $corner: leakage of [cells::state_name $vector] is $power W, not positive"
            }
            dict set leakage $vector $power
        }

        set data [dict create \
            area     [dict get $areas $cell] \
            digest   [dict get $setup digests $cell] \
            leakage  $leakage \
            pins     {} \
            arcs     {} \
            transients 0 \
            seconds  0.0]

        foreach pin $inputs {
            set screened [dict get $screened_of $cell $pin]
            set grid     [points_of $outcome $cell $pin grid]
            foreach phase {screen grid} {
                set entry [dict get $outcome $cell/$pin/$phase]
                dict incr data transients [llength [dict get $entry job points]]
                dict set data seconds [expr {[dict get $data seconds] + [dict get $entry seconds]}]
            }

            # Pin capacitance over every screened point, F
            set rises [lmap point $screened {lindex [dict get $point capacitance] 0}]
            set falls [lmap point $screened {lindex [dict get $point capacitance] 1}]
            dict set data pins $pin [dict create rise [mean $rises] fall [mean $falls] \
                rise_range [list [tcl::mathfunc::min {*}$rises] [tcl::mathfunc::max {*}$rises]] \
                fall_range [list [tcl::mathfunc::min {*}$falls] [tcl::mathfunc::max {*}$falls]]]

            # Leakage before each window's state, for the energy
            foreach output [cells::outputs $cell] {
                set arcs [cells::arcs $cell $pin $output]
                foreach arc $arcs index [deck::lsequence [llength $arcs]] {
                    set arc_data [dict create pin $pin output $output when [dict get $arc when] sense [dict get $arc sense]]
                    set simulated {}
                    foreach edge {rise fall} {
                        set kept [dict get $picks $cell $pin $output $index $edge]
                        lassign [edge_tables $grid $kept $output $edge] delay transition
                        dict set arc_data cell_$edge $delay
                        dict set arc_data ${edge}_transition $transition
                        dict set arc_data kept_$edge $kept
                        foreach state $kept {
                            if {$state ni $simulated} {
                                lappend simulated $state
                            }
                        }
                    }
                    set window_leakage {}
                    foreach state $simulated {
                        set low  [dict get $leakage [cells::ordered $cell [dict merge $state [dict create $pin 0]]]]
                        set high [dict get $leakage [cells::ordered $cell [dict merge $state [dict create $pin 1]]]]
                        dict set window_leakage $state [expr {($low + $high) / 2.0}]
                    }
                    foreach edge {rise fall} {
                        dict set arc_data ${edge}_power [power_table $grid $simulated $output $edge $window_leakage]
                    }
                    dict lappend data arcs $arc_data
                }
            }
        }
        dict set results cells $cell $data
    }
    return $results
}

proc characterise::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc characterise::main {argv} {
    variable root
    set options [dict create \
        -cells     [dict keys $cells::entries] \
        -extracted [file join $root build extracted] \
        -work      [file join $root build char] \
        -lef       [file join $root lef scaddle.lef]]
    foreach {key value} $argv {
        if {$key ni {-corner -out -cells -extracted -work -lef -results}} {
            fail "unknown option $key (usage: characterise.tcl -corner NAME -out LIB ?-cells LIST? ?-extracted DIR? ?-work DIR? ?-lef FILE? ?-results FILE?)"
        }
        dict set options $key $value
    }
    if {[llength $argv] % 2} {
        fail "option [lindex $argv end] has no value"
    }
    foreach key {-corner -out} {
        if {![dict exists $options $key]} {
            fail "option $key is required"
        }
    }
    set results [run $options]
    files::write_text [dict get $options -out] [liberty::write $results]
    if {[dict exists $options -results]} {
        files::write_text [dict get $options -results] $results\n
    }
    report $results [dict get $options -work]
}

# The same lines go to the run's timing.txt, which CI prints
proc characterise::report {results work} {
    set total 0
    set corner [dict get $results corner]
    set lines {}
    dict for {cell data} [dict get $results cells] {
        set count [dict get $data transients]
        incr total $count
        lappend lines [format "characterise: %-16s %-16s %5d transients, %.3f s each" $corner $cell $count \
            [expr {[dict get $data seconds] / $count}]]
    }
    lappend lines [format "characterise: %s took %.1f s for %d transients on %d workers" $corner \
        [dict get $results seconds] $total [pool::workers]]
    puts [join $lines \n]
    files::write_text [file join $work $corner timing.txt] [join $lines \n]\n
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}

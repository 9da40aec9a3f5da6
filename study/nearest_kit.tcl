#======================================================================
# nearest_kit.tcl    Scaddle cells against their nearest kit cells
#======================================================================

namespace eval nearest_kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners {typ_1p20V_27C slow_1p08V_125C}

    # One input slew and three loads of the kit's grid, ns and pF
    variable slew  0.0966
    variable loads {0.001 0.0234 0.108}

    # The kit side of each comparison is either listed here, as the
    # datasheet names it, or the abc mapping of a module of
    # study/kit_functions.v, whose ports are renamed to the Scaddle pins.
    variable comparisons {
        {cell scaddle_xor2_2  kit kit_xnor2_1_inv_2 label "xnor2_1 driving inv_2" drive 2 instances {
            {sg13g2_xnor2_1 {A A B B Y xnor}}
            {sg13g2_inv_2   {A xnor Y X}}}}
        {cell scaddle_xor2_2  kit kit_xor2_1        label "xor2_1"                drive 1 instances {
            {sg13g2_xor2_1  {A A B B X X}}}}
        {cell scaddle_ha_1    kit kit_half_adder    label "abc half_adder"        drive 1 function half_adder pins {}}
        {cell scaddle_maj3_1  kit kit_maj3          label "abc maj3"              drive 1 function maj3       pins {}}
        {cell scaddle_fa_1    kit kit_full_adder    label "abc full_adder"        drive 1 function full_adder pins {CI C}}
        {cell scaddle_maji3_1 kit kit_maji3         label "abc maji3"             drive 1 function maji3      pins {}}
        {cell scaddle_xor3_1  kit kit_xor2_1_xor2_1 label "two xor2_1 in series"  drive 1 instances {
            {sg13g2_xor2_1  {A A B B X ab}}
            {sg13g2_xor2_1  {A ab B C X X}}}}
        {cell scaddle_xor3_1  kit kit_xor3          label "abc xor3"              drive 1 function xor3       pins {}}
    }

    # A ratio that rounds above 1 at this many decimals names the cell
    variable digits 3

    variable generator "study/nearest_kit.tcl"
}

source [file join $nearest_kit::root common files.tcl]
source [file join $nearest_kit::root common options.tcl]
source [file join $nearest_kit::root char characterise.tcl]
source [file join $nearest_kit::root char liberty_read.tcl]
source [file join $nearest_kit::root study kit_mapping.tcl]
source [file join $nearest_kit::root study nearest_kit_netlist.tcl]

proc nearest_kit::fail {message} {
    error $message {} STUDY
}

#----------------------------------------------------------------------
# Pickers and verdict
#----------------------------------------------------------------------

# Slowest of a list of side states, each a pair of state and delay.
# The first of equal delays is kept.
proc nearest_kit::slowest {candidates} {
    if {![llength $candidates]} {
        fail "no side state to pick the slowest from"
    }
    set best {}
    foreach candidate $candidates {
        lassign $candidate state delay
        if {![deck::finite $delay]} {
            fail "side state [cells::state_name $state] has delay \"$delay\""
        }
        if {$best eq {} || $delay > [lindex $best 1]} {
            set best $candidate
        }
    }
    return $best
}

# Greatest ratio of a list of pairs of ratio and place, the first of
# equal ratios kept
proc nearest_kit::worst {entries} {
    if {![llength $entries]} {
        fail "no ratio to pick the worst from"
    }
    set best {}
    foreach entry $entries {
        if {$best eq {} || [lindex $entry 0] > [lindex $best 0]} {
            set best $entry
        }
    }
    return $best
}

proc nearest_kit::ratio {scaddle kit what} {
    foreach value [list $scaddle $kit] {
        if {![deck::finite $value] || $value <= 0} {
            fail "$what: Scaddle $scaddle against kit $kit, where both must be positive"
        }
    }
    expr {double($scaddle) / $kit}
}

# The ratio as printed, so that the verdict agrees with the tables
proc nearest_kit::exceeds {ratio} {
    variable digits
    expr {[format %.*f $digits $ratio] > 1.0}
}

#----------------------------------------------------------------------
# Netlists
#----------------------------------------------------------------------

proc nearest_kit::kit_netlist {folder cell} {
    set path [file join $folder $cell.spice]
    if {![file isfile $path]} {
        fail "extracted netlist of kit cell $cell not found at $path (PDK=ihp-sg13g2 signoff extract signoff/kit_cells.toml $cell writes it)"
    }
    set text [files::read_text $path "extracted netlist" STUDY]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text - ports]} {
        fail "extracted netlist $path holds no .subckt $cell"
    }
    set pins [lsearch -all -inline -not -regexp [string trim $ports] {^(VDD|VSS)$}]
    set read [deck::netlist $path $cell $pins]
    dict create path $path ports [dict get $read ports] devices [dict get $read devices]
}

proc nearest_kit::scaddle_side {folder cell} {
    set path [file join $folder $cell.spice]
    if {![file isfile $path]} {
        fail "extracted netlist of $cell not found at $path (make extract writes it)"
    }
    set pins [concat [cells::inputs $cell] [cells::outputs $cell]]
    set read [deck::netlist $path $cell $pins]
    dict create name $cell function $cell netlist $path ports [dict get $read ports] \
        devices [dict get $read devices]
}

# Instances of the kit side, as kit cell and named connections
proc nearest_kit::kit_instances {comparison verilog library scratch} {
    if {[dict exists $comparison instances]} {
        return [dict get $comparison instances]
    }
    set function [dict get $comparison function]
    set cell     [dict get $comparison cell]
    set netlist [nearest_kit_netlist::map_function $verilog $function $library $scratch]
    set read [nearest_kit_netlist::read_structural [files::read_text $netlist "netlist" STUDY] $function $netlist]

    # Ports renamed to the cell's pins, each with the same direction
    set names [dict get $comparison pins]
    set renamed {}
    foreach port [dict get $read ports] {
        set pin [expr {[dict exists $names $port] ? [dict get $names $port] : $port}]
        dict set renamed $pin [dict get $read directions $port]
    }
    set expected {}
    foreach pin [cells::inputs $cell] {
        dict set expected $pin input
    }
    foreach pin [cells::outputs $cell] {
        dict set expected $pin output
    }
    if {[lsort -stride 2 $renamed] ne [lsort -stride 2 $expected]} {
        fail "the mapping of $function has the ports \"$renamed\", not the pins of $cell \"$expected\""
    }
    nearest_kit_netlist::rename [dict get $read instances] $names
}

proc nearest_kit::kit_side {comparison instances kit ports folder} {
    variable generator
    set name [dict get $comparison kit]
    set cell [dict get $comparison cell]
    set path [file join $folder $name.spice]
    files::write_text $path [nearest_kit_netlist::wrapper $name $ports $instances $kit $generator]
    set devices 0
    foreach instance $instances {
        incr devices [dict get $kit [lindex $instance 0] devices]
    }
    dict create name $name function $cell netlist $path ports $ports devices $devices
}

#----------------------------------------------------------------------
# Jobs
#----------------------------------------------------------------------

proc nearest_kit::base_job {side corner pin work} {
    set function [dict get $side function]
    set folder [file join $work $corner [dict get $side name] $pin]
    file delete -force $folder
    file mkdir $folder
    dict merge [corners::get $corner] [dict create \
        name     $corner/[dict get $side name]/$pin \
        cell     [dict get $side name] \
        function $function \
        pin      $pin \
        corner   $corner \
        netlist  [dict get $side netlist] \
        ports    [dict get $side ports] \
        inputs   [cells::inputs $function] \
        outputs  [cells::outputs $function] \
        folder   $folder]
}

proc nearest_kit::write_deck {job text} {
    files::write_text [file join [dict get $job folder] deck.sp] $text
    files::write_text [file join [dict get $job folder] .spiceinit] [deck::spiceinit]\n
}

# The study's slew at each of its loads
proc nearest_kit::grid {} {
    variable slew
    variable loads
    lmap load $loads {list $slew $load}
}

# Every side state that switches an output, at every pair of input
# slew and load of the grid
proc nearest_kit::transient_job {side corner pin work grid} {
    set function [dict get $side function]
    set points {}
    set id 0
    foreach state [cells::switching_states $function $pin] {
        foreach pair $grid {
            lassign $pair slew load
            lappend points [dict create \
                id         $id \
                state      $state \
                slew       $slew \
                load       $load \
                allowance  [characterise::screen_allowance $slew $load] \
                directions [characterise::directions $function $pin $state]]
            incr id
        }
    }
    set job [base_job $side $corner $pin $work]
    dict set job points $points
    lassign [deck::transient $job] text expected
    write_deck $job $text
    dict set job expected $expected
    dict set job cost [expr {[llength $points] * [dict get $side devices]}]
    return $job
}

proc nearest_kit::leakage_job {side corner work} {
    set job [base_job $side $corner leakage $work]
    dict set job points {}
    dict set job vectors [cells::vectors [dict get $job inputs]]
    lassign [deck::leakage $job] text expected
    write_deck $job $text
    dict set job expected $expected
    dict set job cost [dict get $side devices]
    return $job
}

#----------------------------------------------------------------------
# Results
#----------------------------------------------------------------------

# Side, corner, arc, load and side state of a value's key
proc nearest_kit::describe {job key} {
    set text "[dict get $job cell] at [dict get $job corner]"
    if {[regexp {^p(\d+)_(?:o(\d+)_)?} $key - id index]} {
        foreach point [dict get $job points] {
            if {[dict get $point id] == $id} {
                break
            }
        }
        if {$index ne {}} {
            append text ", arc [dict get $job pin] to [lindex [dict get $job outputs] $index]"
        } else {
            append text ", pin [dict get $job pin]"
        }
        append text [format ", load %s fF, slew %s ps, side state %s" \
            [figure [expr {[dict get $point load] * 1e3}]] [figure [expr {[dict get $point slew] * 1e3}]] \
            [cells::state_name [dict get $point state]]]
    } elseif {[regexp {^l(\d+)_} $key - index]} {
        append text ", leakage at input vector [cells::state_name [lindex [dict get $job vectors] $index]]"
    } elseif {[dict get $job pin] eq "leakage"} {
        append text ", leakage"
    } else {
        append text ", pin [dict get $job pin]"
    }
    return $text
}

proc nearest_kit::figure {value} {
    string trimright [string trimright [format %.3f $value] 0] .
}

proc nearest_kit::run_jobs {jobs} {
    deck::run_jobs $jobs nearest_kit::describe
}

# Power of every input vector, in W, with the inputs counted as supplies
proc nearest_kit::leakage {job values} {
    set vdd [dict get $job vdd]
    set result {}
    foreach vector [dict get $job vectors] index [deck::lsequence [llength [dict get $job vectors]]] {
        set power [expr {-$vdd * [dict get $values l${index}_vdd]}]
        foreach {input value} $vector {
            set power [expr {$power - $value * $vdd * [dict get $values l${index}_$input]}]
        }
        if {$power <= 0} {
            fail "[describe $job l${index}_vdd]: leakage is $power W, not positive"
        }
        dict set result $vector $power
    }
    return $result
}

proc nearest_kit::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Figures of one side at one corner. Delays hold the slowest side state
# of each arc, edge and load, and energies the mean over its states.
proc nearest_kit::side_figures {side corner outcome} {
    set name     [dict get $side name]
    set function [dict get $side function]
    set entry [dict get $outcome $corner/$name/leakage]
    set leakage [leakage [dict get $entry job] [dict get $entry values]]

    set figures [dict create leakage [mean [dict values $leakage]] capacitance {} delay {} energy {}]
    foreach pin [cells::inputs $function] {
        set entry  [dict get $outcome $corner/$name/$pin]
        set job    [dict get $entry job]
        set values [dict get $entry values]
        set vdd    [dict get $job vdd]
        set charges {}
        set delays {}
        set energies {}
        foreach point [dict get $job points] {
            set result [characterise::point_result $job $point $values]
            lappend charges {*}[dict get $result capacitance]

            # Window energy less leakage, shared by the outputs it switches
            set state [dict get $point state]
            set low  [dict get $leakage [cells::ordered $function [dict merge $state [dict create $pin 0]]]]
            set high [dict get $leakage [cells::ordered $function [dict merge $state [dict create $pin 1]]]]
            set window [expr {[dict get $result window] * 1e-9}]
            set load [dict get $point load]
            dict for {output edges} [dict get $result outputs] {
                dict for {edge measured} $edges {
                    set w [dict get $measured window]
                    set supplied [expr {-$vdd * [dict get $values p[dict get $point id]_qdd_w$w]}]
                    set energy [expr {($supplied - ($low + $high) / 2.0 * $window) / [llength [dict get $result switching $w]]}]
                    dict lappend delays [list $pin $output $edge $load] [list $state [dict get $measured delay]]
                    dict lappend energies [list $pin $output $edge $load] $energy
                }
            }
        }
        dict set figures capacitance $pin [mean $charges]
        dict for {key candidates} $delays {
            dict set figures delay $key [slowest $candidates]
        }
        dict for {key list} $energies {
            dict set figures energy $key [mean $list]
        }
    }
    return $figures
}

#----------------------------------------------------------------------
# Rows
#----------------------------------------------------------------------

# Rows of one comparison at one corner: kind, pin, output, edge, load,
# Scaddle value, kit value, ratio and the two slowest states, in the
# report's units
proc nearest_kit::rows {comparison scaddle kit corner} {
    variable loads
    set cell [dict get $comparison cell]
    set what "[dict get $comparison cell] against [dict get $comparison kit] at $corner"
    set rows {}
    foreach pin [cells::inputs $cell] {
        foreach output [cells::outputs $cell] {
            set arc 0
            foreach edge {rise fall} {
                foreach load $loads {
                    set key [list $pin $output $edge $load]
                    set place "$pin to $output $edge at [figure [expr {$load * 1e3}]] fF"
                    set found [list [dict exists $scaddle delay $key] [dict exists $kit delay $key]]
                    if {$found eq {0 0}} {
                        continue
                    }
                    set arc 1
                    if {$found ne {1 1}} {
                        fail "$what: only one side has a delay of $place"
                    }
                    lassign [dict get $scaddle delay $key] scaddle_state scaddle_delay
                    lassign [dict get $kit delay $key] kit_state kit_delay
                    set scaddle_delay [expr {$scaddle_delay * 1e3}]
                    set kit_delay     [expr {$kit_delay * 1e3}]
                    lappend rows [list delay $pin $output $edge $load $scaddle_delay $kit_delay \
                        [ratio $scaddle_delay $kit_delay "$what, delay of $place"] \
                        [cells::state_name $scaddle_state] [cells::state_name $kit_state]]
                }
            }

            # A stage driven straight from its pins returns charge to VDD
            # through its gates as its output falls, so one edge alone can
            # come out below zero. The energy of a whole output cycle can't.
            if {!$arc} {
                continue
            }
            foreach load $loads {
                set place "$pin to $output cycle at [figure [expr {$load * 1e3}]] fF"
                set energies {}
                foreach side [list $scaddle $kit] {
                    set sum 0.0
                    foreach edge {rise fall} {
                        set key [list $pin $output $edge $load]
                        if {![dict exists $side energy $key]} {
                            fail "$what: a side has no energy of $pin to $output $edge at [figure [expr {$load * 1e3}]] fF"
                        }
                        set sum [expr {$sum + [dict get $side energy $key] * 1e15}]
                    }
                    lappend energies $sum
                }
                lassign $energies scaddle_energy kit_energy
                lappend rows [list energy $pin $output cycle $load $scaddle_energy $kit_energy \
                    [ratio $scaddle_energy $kit_energy "$what, energy of $place"] {} {}]
            }
        }
        set scaddle_cap [expr {[dict get $scaddle capacitance $pin] * 1e15}]
        set kit_cap     [expr {[dict get $kit capacitance $pin] * 1e15}]
        lappend rows [list capacitance $pin {} {} {} $scaddle_cap $kit_cap \
            [ratio $scaddle_cap $kit_cap "$what, capacitance of $pin"] {} {}]
    }
    set scaddle_leakage [expr {[dict get $scaddle leakage] * 1e12}]
    set kit_leakage     [expr {[dict get $kit leakage] * 1e12}]
    lappend rows [list leakage {} {} {} {} $scaddle_leakage $kit_leakage \
        [ratio $scaddle_leakage $kit_leakage "$what, leakage"] {} {}]
    return $rows
}

proc nearest_kit::place {row corner} {
    lassign $row kind pin output edge load
    switch -- $kind {
        delay - energy {
            format "%s to %s %s, %s fF, %s" $pin $output $edge [figure [expr {$load * 1e3}]] $corner
        }
        leakage {
            return $corner
        }
    }
}

# Larger, slower and hungrier of one comparison, each as the verdict and
# the worst ratio with its place
proc nearest_kit::verdict {area rows_of} {
    set delays {}
    set hunger {}
    dict for {corner rows} $rows_of {
        foreach row $rows {
            set kind [lindex $row 0]
            set entry [list [lindex $row 7] [place $row $corner]]
            if {$kind eq "delay"} {
                lappend delays $entry
            } elseif {$kind in {energy leakage}} {
                lappend hunger [linsert $entry 1 $kind]
            }
        }
    }
    set slowest [worst $delays]
    set hungriest [worst $hunger]
    dict create \
        larger   [list [exceeds $area] $area] \
        slower   [list [exceeds [lindex $slowest 0]] {*}$slowest] \
        hungrier [list [exceeds [lindex $hungriest 0]] {*}$hungriest]
}

#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

proc nearest_kit::fixed {value digits} {
    set text [format %.*f $digits $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc nearest_kit::kit_cells_text {instances} {
    set counts {}
    foreach instance $instances {
        dict incr counts [lindex $instance 0]
    }
    join [lmap name [lsort [dict keys $counts]] {string cat [dict get $counts $name] " " $name}] ", "
}

proc nearest_kit::table_row {cells} {
    return "| [join $cells { | }] |"
}

proc nearest_kit::table_rule {count} {
    return "|[join [lrepeat $count ---] |]|"
}

# Rows of one kind side by side at every corner of the run
proc nearest_kit::kind_table {comparisons corners results kind columns digits} {
    set header [concat {Cell {Kit side}} $columns]
    foreach corner $corners {
        lappend header "$corner Scaddle" "$corner kit" "$corner ratio"
    }
    set lines [list [table_row $header] [table_rule [llength $header]]]
    foreach comparison $comparisons {
        set kit [dict get $comparison kit]
        set first [dict get $results $kit rows [lindex $corners 0]]
        foreach row $first index [deck::lsequence [llength $first]] {
            if {[lindex $row 0] ne $kind} {
                continue
            }
            lassign $row - pin output edge load
            set cells [list [dict get $comparison cell] [dict get $comparison label]]
            foreach column $columns {
                switch -- $column {
                    Arc         { lappend cells "$pin to $output" }
                    Edge        { lappend cells $edge }
                    {Load (fF)} { lappend cells [figure [expr {$load * 1e3}]] }
                    Pin         { lappend cells $pin }
                }
            }
            foreach corner $corners {
                set other [lindex [dict get $results $kit rows $corner] $index]
                if {[lrange $other 0 4] ne [lrange $row 0 4]} {
                    fail "$kit: the rows of $corner are not those of [lindex $corners 0]"
                }
                lassign $other - - - - - scaddle_value kit_value ratio
                lappend cells [fixed $scaddle_value $digits] [fixed $kit_value $digits] [fixed $ratio 3]
            }
            lappend lines [table_row $cells]
        }
    }
    join $lines \n
}

proc nearest_kit::verdict_text {entry} {
    lassign $entry named ratio place
    set text [format %.3fx $ratio]
    if {$place ne {}} {
        append text " ($place)"
    }
    expr {$named ? "yes, $text" : "no, $text"}
}

proc nearest_kit::format_report {comparisons corners results liberty lef} {
    variable slew
    variable loads
    variable generator
    set loads_text [join_words [lmap load $loads {string cat [figure [expr {$load * 1e3}]] " fF"}]]
    set corner_texts [lmap corner $corners {
        set data [corners::get $corner]
        format "%s (%s, %.2f V, %s C)" $corner [dict get $data section] [dict get $data vdd] [dict get $data temp]
    }]
    set lines [list \
        "Generated by $generator from the extracted netlists of the Scaddle cells and the kit cells. Do not edit." \
        {} \
        "# Scaddle Cells against the Nearest Kit Cells" \
        {} \
        "## 1. Comparisons" \
        {} \
        "Each Scaddle cell is set beside the kit cells that do the same work. The kit side of scaddle_xor2_2 is sg13g2_xnor2_1 driving sg13g2_inv_2, its nearest equal at drive 2, and sg13g2_xor2_1, the nearest single cell at drive 1. scaddle_xor3_1 is set beside two sg13g2_xor2_1 in series, the first taking A and B and the second its output and C, as well as beside its abc mapping. The kit side of every other cell is the netlist that Yosys maps from the same function in study/kit_functions.v with `abc -liberty` on the kit's typical Liberty, by the commands of study/kit_mapping.tcl. The area of a Scaddle cell is the SIZE of its macro in $lef, and the area of a kit side is the sum of the areas of its cells in $liberty. The comparisons are given in the table below." \
        {} \
        [table_row {Cell {Kit side} {Kit cells} {Scaddle drive} {Kit drive} {Scaddle area (um2)} {Kit area (um2)} Ratio}] \
        [table_rule 8]]
    foreach comparison $comparisons {
        set kit [dict get $comparison kit]
        lassign [dict get $results $kit area] scaddle_area kit_area ratio
        lappend lines [table_row [list [dict get $comparison cell] [dict get $comparison label] \
            [kit_cells_text [dict get $results $kit instances]] \
            [dict get $results $kit scaddle_drive] [dict get $comparison drive] \
            [fixed $scaddle_area 3] [fixed $kit_area 3] [fixed $ratio 3]]]
    }

    lappend lines {} \
        "## 2. Bench" \
        {} \
        "Both sides are netlists that `signoff extract` writes with wire resistance and capacitance, the Scaddle cells through signoff/scaddle.toml and the kit cells through signoff/kit_cells.toml. The kit side is a subcircuit of its extracted kit cells with the pins of the Scaddle cell. Both sides run through the decks of char/deck.tcl with the solver settings of the characterisation, one ngspice session with one thread for each side, corner and input pin and one for the leakage of each side and corner. [expr {[llength $corners] > 1 ? "The corners are" : "The corner is"}] [join_words $corner_texts]." \
        {} \
        "The input is a straight ramp whose 20% to 80% time is [figure [expr {$slew * 1e3}]] ps, and every output carries a load of $loads_text in turn, all points of the kit's grid. Every side state that switches an output is simulated. A delay runs from the 50% point of the input to the 50% point of the output, and each side gives the delay of its own slowest side state at that load, so the two figures of a row may hold different states. The tab-separated data written with this report names both. The switching energy of an output edge is the charge that VDD delivers in the window of the edge times the supply, less the leakage over the window, shared equally by the outputs that switch in that window and averaged over the side states that switch this output. It includes the charge of the load. Energy is compared over one cycle of the output, the sum of its rising and falling edges, because a stage driven straight from the cell's pins, such as that of scaddle_maji3_1, returns more charge to VDD through its gates on a falling output than the supply gives it, so that its falling edge alone comes out below zero. The input capacitance of a pin is the charge that the pin takes over the ramp divided by the swing, averaged over both input edges, every side state and every load. Leakage is the power of every source, the inputs included, averaged over all input vectors. Each ratio is the Scaddle figure over the kit figure. Output slews, other input slews and the other corners of the characterisation are not compared."

    lappend lines {} \
        "## 3. Delay" \
        {} \
        "The delay of every arc and output edge, in ps, is given in the table below." \
        {} \
        [kind_table $comparisons $corners $results delay {Arc Edge {Load (fF)}} 1]

    lappend lines {} \
        "## 4. Switching Energy" \
        {} \
        "The switching energy of every arc over one cycle of its output, a rising and a falling edge, in fJ, is given in the table below." \
        {} \
        [kind_table $comparisons $corners $results energy {Arc Edge {Load (fF)}} 2]

    lappend lines {} \
        "## 5. Input Capacitance" \
        {} \
        "The input capacitance of every pin, in fF, is given in the table below." \
        {} \
        [kind_table $comparisons $corners $results capacitance {Pin} 2]

    lappend lines {} \
        "## 6. Leakage" \
        {} \
        "The leakage of every cell and kit side, in pW as the mean over its input vectors, is given in the table below." \
        {} \
        [kind_table $comparisons $corners $results leakage {} 0]

    # Verdict
    set judged {}
    foreach comparison $comparisons {
        if {[dict exists $results [dict get $comparison kit] verdict]} {
            lappend judged $comparison
        }
    }
    lappend lines {} \
        "## 7. Verdict" \
        {} \
        "A Scaddle cell is named larger, slower or hungrier than its kit side when the greatest ratio of that kind, rounded to three decimals as printed here, is above 1.000. Slower takes every arc, output edge, load and corner of section 3, and hungrier every switching energy of section 4 and every leakage of section 6. Only a kit side of the same drive is judged, so scaddle_xor2_2 is judged against xnor2_1 driving inv_2 and not against xor2_1."
    if {![llength $judged]} {
        lappend lines {} "No comparison of this run has a kit side of the same drive, so none is judged."
        return [join $lines \n]\n
    }
    lappend lines {} \
        "The verdict of each comparison, with the greatest ratio of each kind and where it falls, is given in the table below." \
        {} \
        [table_row {Cell {Kit side} Larger Slower Hungrier}] \
        [table_rule 5]
    set named {}
    foreach comparison $judged {
        set verdict [dict get $results [dict get $comparison kit] verdict]
        lassign [dict get $verdict hungrier] flag ratio kind place
        lappend lines [table_row [list [dict get $comparison cell] [dict get $comparison label] \
            [verdict_text [dict get $verdict larger]] \
            [verdict_text [dict get $verdict slower]] \
            [verdict_text [list $flag $ratio "$kind, $place"]]]]
        set kinds {}
        foreach kind {larger slower hungrier} {
            if {[lindex [dict get $verdict $kind] 0]} {
                lappend kinds $kind
            }
        }
        if {[llength $kinds]} {
            set side [expr {[dict exists $comparison function] ? "its abc mapping" : [dict get $comparison label]}]
            lappend named "[dict get $comparison cell] is [join_words $kinds] than $side"
        }
    }
    lappend lines {}
    if {[llength $named]} {
        lappend lines "By that rule, [join_words $named]."
    } else {
        lappend lines "By that rule, no Scaddle cell is larger, slower or hungrier than its kit side."
    }
    return [join $lines \n]\n
}

# The verdict table of the report and the sentence that names the
# cells, for the datasheet
proc nearest_kit::verdict_section {report} {
    set start [string first "The verdict of each comparison" $report]
    if {$start < 0} {
        fail "the report has no verdict table"
    }
    string trim [string range $report $start end]
}

# A path inside the repository without the repository's own folder
proc nearest_kit::shown {path} {
    variable root
    set prefix [file normalize $root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc nearest_kit::join_words {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc nearest_kit::format_data {comparisons results} {
    variable generator
    set lines [list "# Generated by $generator. Do not edit." \
        [join {corner cell kit_side figure pin output edge load_ff scaddle_value kit_value ratio scaddle_state kit_state} \t]]
    foreach comparison $comparisons {
        set kit [dict get $comparison kit]
        set cell [dict get $comparison cell]
        lassign [dict get $results $kit area] scaddle_area kit_area area_ratio
        lappend lines [join [list all $cell $kit area_um2 {} {} {} {} \
            [fixed $scaddle_area 3] [fixed $kit_area 3] [fixed $area_ratio 3] {} {}] \t]
        dict for {corner rows} [dict get $results $kit rows] {
            foreach row $rows {
                lassign $row kind pin output edge load scaddle_value kit_value ratio scaddle_state kit_state
                lassign [dict get {delay {delay_ps 1} energy {energy_fj 2} capacitance {capacitance_ff 2} leakage {leakage_pw 0}} $kind] figure digits
                set load_text [expr {$load eq {} ? {} : [figure [expr {$load * 1e3}]]}]
                lappend lines [join [list $corner $cell $kit $figure $pin $output $edge $load_text \
                    [fixed $scaddle_value $digits] [fixed $kit_value $digits] [fixed $ratio 3] $scaddle_state $kit_state] \t]
            }
        }
    }
    return [join $lines \n]\n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc nearest_kit::main {arguments} {
    variable root
    variable comparisons
    variable generator
    set usage "usage: tclsh study/nearest_kit.tcl -out FILE -data FILE ?-work FOLDER? ?-extracted FOLDER? ?-verilog FILE? ?-lef FILE? ?-corners LIST? ?-comparisons LIST?, or -report FILE -document FILE -datasheet FILE"

    # The datasheet's verdict, spliced from a report already written
    if {[lindex $arguments 0] eq "-report"} {
        set options [options::parse $arguments {-report -document -datasheet} {-report -document -datasheet} $usage]
        set report [files::read_text [dict get $options -report] "nearest-kit report" STUDY]
        files::write_table [dict get $options -datasheet] [dict get $options -document] \
            "<!-- begin $generator -->" "<!-- end $generator -->" [verdict_section $report] STUDY
        return
    }
    set options [options::parse $arguments {-out -data -work -extracted -verilog -lef -corners -comparisons} {-out -data} $usage]
    set options [dict merge [dict create \
        -work        [file join $root build study nearest_kit] \
        -extracted   [file join $root build extracted] \
        -verilog     [file join $root study kit_functions.v] \
        -lef         [file join $root lef scaddle.lef] \
        -corners     $nearest_kit::corners \
        -comparisons [lmap comparison $comparisons {dict get $comparison kit}]] $options]
    set out  [file normalize [dict get $options -out]]
    set data [file normalize [dict get $options -data]]
    set work [file normalize [dict get $options -work]]
    set extracted [file normalize [dict get $options -extracted]]
    set verilog [file normalize [dict get $options -verilog]]

    # A failed run leaves no report behind to be taken for a fresh one
    file delete $out $data

    # Selection
    set known {}
    foreach comparison $comparisons {
        dict set known [dict get $comparison kit] $comparison
    }
    set chosen {}
    foreach name [dict get $options -comparisons] {
        if {![dict exists $known $name]} {
            fail "no comparison $name (known: [join [dict keys $known] {, }])"
        }
        lappend chosen [dict get $known $name]
    }
    set corners [dict get $options -corners]
    foreach corner $corners {
        corners::get $corner
    }
    if {![llength $chosen] || ![llength $corners]} {
        fail $usage
    }

    # Kit and tools
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
    set pdk_root [file normalize $::env(PDK_ROOT)]
    set library [file join $pdk_root $kit_mapping::kit $kit_mapping::liberty]
    if {![file isfile $library]} {
        fail "kit's typical Liberty not found at $library"
    }
    foreach tool {ngspice yosys} {
        if {[auto_execok $tool] eq {}} {
            fail "$tool is not on PATH"
        }
    }
    if {![file isfile $verilog]} {
        fail "Verilog file $verilog not found"
    }
    set ::env(YOSYS_MAX_THREADS) 1
    set lef [file normalize [dict get $options -lef]]
    set areas [characterise::lef_areas $lef]
    set liberty [liberty_read::parse_file $library]

    # Scaddle sides
    set sides {}
    foreach comparison $chosen {
        set cell [dict get $comparison cell]
        if {![dict exists $sides $cell]} {
            dict set sides $cell [scaddle_side $extracted $cell]
        }
        if {![dict exists $areas $cell]} {
            fail "LEF $lef has no macro $cell"
        }
    }

    # Kit sides
    set netlists [file join $work netlists]
    file mkdir $netlists
    set kit {}
    set results {}
    foreach comparison $chosen {
        set name [dict get $comparison kit]
        set cell [dict get $comparison cell]
        set instances [kit_instances $comparison $verilog $library [file join $work mapping]]
        set kit_area 0.0
        foreach instance $instances {
            set type [lindex $instance 0]
            if {![dict exists $kit $type]} {
                dict set kit $type [kit_netlist $extracted $type]
            }
            set kit_area [expr {$kit_area + [liberty_read::attribute [liberty_read::cell $liberty $type] area]}]
        }
        dict set sides $name [kit_side $comparison $instances $kit [dict get $sides $cell ports] $netlists]
        set scaddle_area [dict get $areas $cell]
        if {![regexp {_(\d+)$} $cell - drive]} {
            fail "cell $cell has no drive strength at the end of its name"
        }
        dict set results $name [dict create \
            instances     $instances \
            scaddle_drive $drive \
            area          [list $scaddle_area $kit_area [ratio $scaddle_area $kit_area "$cell against $name, area"]] \
            rows          {}]
    }

    # Simulation
    set started [clock milliseconds]
    set jobs {}
    foreach corner $corners {
        dict for {name side} $sides {
            lappend jobs [leakage_job $side $corner $work]
            foreach pin [cells::inputs [dict get $side function]] {
                lappend jobs [transient_job $side $corner $pin $work [grid]]
            }
        }
    }
    set outcome [run_jobs $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Figures
    foreach corner $corners {
        set figures {}
        dict for {name side} $sides {
            dict set figures $name [side_figures $side $corner $outcome]
        }
        foreach comparison $chosen {
            set name [dict get $comparison kit]
            dict set results $name rows $corner \
                [rows $comparison [dict get $figures [dict get $comparison cell]] [dict get $figures $name] $corner]
        }
    }
    foreach comparison $chosen {
        set name [dict get $comparison kit]
        if {[dict get $results $name scaddle_drive] == [dict get $comparison drive]} {
            dict set results $name verdict \
                [verdict [lindex [dict get $results $name area] 2] [dict get $results $name rows]]
        }
    }

    # Report and data
    files::write_text $out.partial [format_report $chosen $corners $results [file join $kit_mapping::kit $kit_mapping::liberty] \
        [shown $lef]]
    files::write_text $data.partial [format_data $chosen $results]
    file rename -force $out.partial $out
    file rename -force $data.partial $data

    set transients 0
    foreach job $jobs {
        incr transients [llength [dict get $job points]]
    }
    puts [format "nearest_kit: %d transients in %d ngspice runs, %.1f s on %d workers" \
        $transients [llength $jobs] $seconds [pool::workers]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nearest_kit::main $argv} message]} {
        puts stderr "nearest_kit: $message"
        exit 1
    }
}

#======================================================================
# stage_delay.tcl    Carry-chain stage delay, estimated and simulated
#======================================================================

namespace eval stage_delay {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners {typ_1p20V_27C slow_1p08V_125C}
    variable temps   {-40 27 125 150}

    # Cell of each chain and the output that carries to the next bit
    variable chains {
        scaddle_fa_1   CO
        scaddle_maj3_1 X
    }
    variable carry_in C
    variable side     {A 1 B 0}
    variable bits     4

    # Bit 0 is driven by a straight ramp of the kit grid's least slew,
    # ns from 20% to 80%
    variable slew 0.0186

    # An input counts as at its rail within this share of the supply.
    # The driving current falls to zero at the rail itself, so the
    # time to reach it has no bound.
    variable rail_share 0.1

    # Chain transient, ns. Each window holds one edge of bit 0's input
    # and must let the last bit settle.
    variable edge_start 0.1
    variable window     1.5
    variable max_step   0.005

    # Worked values of the report, every fourth grid point
    variable worked_chain  scaddle_fa_1
    variable worked_corner typ_1p20V_27C
    variable worked_temp   27
    variable worked_every  4
}

source [file join $stage_delay::root common options.tcl]
source [file join $stage_delay::root study benches.tcl]

proc stage_delay::fail {message} {
    error $message {} STUDY
}

proc stage_delay::opposite {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

#----------------------------------------------------------------------
# Chain
#----------------------------------------------------------------------

# The carry path of one cell: the stage that reads the carry input,
# then the inverter that drives the carry output
proc stage_delay::chain {extracted cell carry_out} {
    variable carry_in
    set data [benches::cell [file join $extracted $cell.spice] $cell]
    if {$carry_out ni [dict get $data outputs]} {
        fail "$cell has no output $carry_out"
    }
    if {$carry_in ni [dict get $data inputs]} {
        fail "$cell has no input $carry_in"
    }
    lassign [benches::inverter_input $data $carry_out] outer inner_net
    set inner [extracted::stage [dict get $data stages] $inner_net]
    if {$carry_in ni [dict get $inner inputs]} {
        fail "$cell: the stage driving $inner_net does not read $carry_in"
    }
    dict merge $data [dict create carry_out $carry_out inner $inner outer $outer inner_net $inner_net]
}

proc stage_delay::ramp_length {} {
    variable slew
    expr {$slew / $deck::ramp_share}
}

#----------------------------------------------------------------------
# Chain transient
#----------------------------------------------------------------------

proc stage_delay::transient_deck {chain condition} {
    variable carry_in
    variable side
    variable bits
    variable edge_start
    variable window
    variable max_step
    set vdd  [dict get $condition vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [ramp_length]
    set cell [dict get $chain name]
    set out  [dict get $chain carry_out]
    set lines [benches::header "stage_delay $cell chain [dict get $condition tag]" $condition [dict get $chain netlist]]

    # Bit 0's input and the cells
    set fall [expr {$edge_start + $window}]
    set stop [expr {$edge_start + 2.0 * $window}]
    lappend lines [format "vin c0 0 pwl(0 0 %s 0 %s %s %s %s %s 0)" \
        [deck::seconds $edge_start] [deck::seconds [expr {$edge_start + $ramp}]] $vdd \
        [deck::seconds $fall] $vdd [deck::seconds [expr {$fall + $ramp}]]]
    for {set k 0} {$k <= $bits} {incr k} {
        set name [expr {$k < $bits ? "bit$k" : "load"}]
        lappend lines [benches::instance $name $chain $cell $side [dict create $carry_in c$k $out c[expr {$k + 1}]]]
    }

    # Half-swing crossings and end levels of every carry and carry-bar
    set nodes {}
    for {set k 0} {$k <= $bits} {incr k} {
        lappend nodes c$k c$k rise
        if {$k < $bits} {
            lappend nodes m$k xbit$k.[dict get $chain inner_net] fall
        }
    }
    lappend lines ".control" [format "tran %s %s 0 %s" [deck::seconds $max_step] \
        [deck::seconds [expr {$edge_start + 2.05 * $window}]] [deck::seconds $max_step]]
    set expected {}
    foreach edge {rise fall} from [list $edge_start $fall] to [list $fall $stop] {
        set span "from=[deck::seconds $from] to=[deck::seconds $to]"
        foreach {key node sense} $nodes {
            set direction [expr {$edge eq "rise" ? $sense : [opposite $sense]}]
            lappend lines "meas tran ${edge}_${key}_t when v($node)=$half $direction=last $span" \
                "meas tran ${edge}_${key}_v find v($node) at=[deck::seconds $to]"
            lappend expected ${edge}_${key}_t ${edge}_${key}_v
        }
    }
    foreach key $expected {
        lappend lines "echo value $key \$&$key"
    }
    lappend lines ".endc" ".end"
    list [join $lines \n]\n $expected
}

# Delay of each stage and bit, s, by the bit's output edge. A node
# that has not settled within deck::settle of its rail when its window
# closes fails the run.
proc stage_delay::transient_delays {chain condition values} {
    variable bits
    set vdd  [dict get $condition vdd]
    set what "[dict get $chain name] chain at [dict get $condition tag]"
    set result {}
    foreach edge {rise fall} {

        # Settling
        for {set k 0} {$k <= $bits} {incr k} {
            foreach key [expr {$k < $bits ? [list c$k m$k] : [list c$k]}] {
                set final [expr {($edge eq "rise") == ([string index $key 0] eq "c") ? $vdd : 0.0}]
                set level [dict get $values ${edge}_${key}_v]
                if {abs($level - $final) > $deck::settle * $vdd} {
                    fail [format "%s: node %s stands at %.4f V against %.2f V when the %s window closes,\
                        so the window is too short" $what $key $level $final $edge]
                }
            }
        }

        # Delays
        for {set k 0} {$k < $bits} {incr k} {
            set input [dict get $values ${edge}_c${k}_t]
            set inner [dict get $values ${edge}_m${k}_t]
            set output [dict get $values ${edge}_c[expr {$k + 1}]_t]
            foreach stage [list [dict get $chain inner_net] [dict get $chain carry_out] bit] \
                delay [list [expr {$inner - $input}] [expr {$output - $inner}] [expr {$output - $input}]] {
                if {!($delay > 0)} {
                    fail [format "%s: bit %d stage %s crosses half swing %.1f ps before its input on the %s edge" \
                        $what $k $stage [expr {-$delay * 1e12}] $edge]
                }
                dict set result $k $stage $edge $delay
            }
        }
    }
    return $result
}

#----------------------------------------------------------------------
# Node charge and stage current
#----------------------------------------------------------------------

# Charge benches by the bit's output edge. The carry-bar node m and
# the carry node o are each ramped with every device of the stage that
# drives them held off, beside a cell as fan-out, and p is the carry
# input of a live cell alone.
proc stage_delay::charges_deck {chain condition} {
    variable carry_in
    variable side
    set vdd    [dict get $condition vdd]
    set cell   [dict get $chain name]
    set out    [dict get $chain carry_out]
    set parsed [dict get $chain parsed]
    set lines  [benches::header "stage_delay $cell charges [dict get $condition tag]" $condition [dict get $chain netlist]]
    lappend lines \
        [extracted::isolate $parsed [dict get $chain inner] iso_inner] \
        [extracted::isolate $parsed [dict get $chain outer] iso_outer]

    set measures {}
    set expected {}
    foreach edge {rise fall} {
        set state [dict merge $side [dict create $carry_in [expr {$edge eq "rise"}]]]

        # Carry-bar, carry and carry input
        lappend lines \
            [benches::instance qm_$edge $chain iso_inner $state [dict create $out lqm_$edge node rqm_$edge] node] \
            [benches::instance lqm_$edge $chain $cell $side [dict create $carry_in lqm_$edge]] \
            [benches::instance qo_$edge $chain iso_outer $state [dict create $out lqo_$edge node rqo_$edge] node] \
            [benches::instance lqo_$edge $chain $cell $side [dict create $carry_in lqo_$edge]] \
            [benches::instance qp_$edge $chain $cell $side [dict create $carry_in rqp_$edge]]

        # Ramps
        foreach tag [list m_$edge o_$edge p_$edge] node [list rqm_$edge rqo_$edge rqp_$edge] \
            direction [list [opposite $edge] $edge $edge] {
            lassign [benches::charge_lines $tag $node $direction $vdd] source lines_of keys
            lappend lines {*}$source
            lappend measures {*}$lines_of
            lappend expected {*}$keys
        }
    }
    lappend lines ".control" [benches::ramp_tran] {*}$measures ".endc" ".end"
    list [join $lines \n]\n $expected
}

# Current benches by the bit's output edge, each stage with its input
# at the edge's final rail and the rest of the cell at the chain's
# state
proc stage_delay::currents_deck {chain condition} {
    variable carry_in
    variable side
    set vdd    [dict get $condition vdd]
    set cell   [dict get $chain name]
    set parsed [dict get $chain parsed]
    set lines  [benches::header "stage_delay $cell currents [dict get $condition tag]" $condition [dict get $chain netlist]]
    lappend lines \
        [extracted::cut $parsed [dict get $chain inner] $carry_in cut_inner] \
        [extracted::cut $parsed [dict get $chain outer] [dict get $chain inner_net] cut_outer]

    set measures {}
    set expected {}
    foreach edge {rise fall} {
        set final [expr {$edge eq "rise"}]
        set state [dict merge $side [dict create $carry_in $final]]

        # Carry-bar and carry stages
        lappend lines \
            [benches::instance im_$edge $chain cut_inner $state \
                [dict create sweep [benches::level $final] stage_out kim_$edge] {sweep stage_out}] \
            [benches::instance io_$edge $chain cut_outer $state \
                [dict create sweep [benches::level [expr {!$final}]] stage_out kio_$edge] {sweep stage_out}]

        # Sweeps
        foreach tag [list m_$edge o_$edge] node [list kim_$edge kio_$edge] {
            lassign [benches::current_lines $tag $node $vdd] source lines_of keys
            lappend lines {*}$source
            lappend measures {*}$lines_of
            lappend expected {*}$keys
        }
    }
    lappend lines ".control" {*}$measures ".endc" ".end"
    list [join $lines \n]\n $expected
}

# C(V) and I(V) tables of the two nodes, and C(V) of the carry input,
# by the bit's output edge
proc stage_delay::tables {chain condition values} {
    set vdd  [dict get $condition vdd]
    set what "[dict get $chain name] at [dict get $condition tag]"
    set result {}
    foreach edge {rise fall} {
        set inner_edge [opposite $edge]
        set inner [dict get $chain inner_net]
        set out   [dict get $chain carry_out]
        dict set result $edge [dict create \
            inner_c [benches::charge_table  $values m_$edge $inner_edge $vdd "$what, node $inner $inner_edge"] \
            outer_c [benches::charge_table  $values o_$edge $edge       $vdd "$what, node $out $edge"] \
            pin_c   [benches::charge_table  $values p_$edge $edge       $vdd "$what, carry input $edge"] \
            inner_i [benches::current_table $values m_$edge $inner_edge $vdd "$what, stage $inner $inner_edge"] \
            outer_i [benches::current_table $values o_$edge $edge       $vdd "$what, stage $out $edge"]]
    }
    return $result
}

#----------------------------------------------------------------------
# Estimate
#----------------------------------------------------------------------

# From the node's starting rail to half swing
proc stage_delay::head {capacitance current edge vdd what} {
    set rail [expr {$edge eq "rise" ? 0.0 : $vdd}]
    benches::transit $capacitance $current $rail [expr {$vdd / 2.0}] $what
}

# From half swing to rail_share short of the final rail
proc stage_delay::tail {capacitance current edge vdd what} {
    variable rail_share
    set rail [expr {$edge eq "rise" ? (1.0 - $rail_share) * $vdd : $rail_share * $vdd}]
    benches::transit $capacitance $current [expr {$vdd / 2.0}] $rail $what
}

# Parts of each stage, s, by the bit's output edge. A stage is the
# time for its input to go from half swing to its rail plus the time
# for its output to go from its rail to half swing. Bit 0's input is
# the straight ramp, and every later bit's is the carry of the one
# before, which moves like its own.
proc stage_delay::estimates {chain condition tables} {
    variable rail_share
    set vdd   [dict get $condition vdd]
    set inner [dict get $chain inner_net]
    set out   [dict get $chain carry_out]
    set what  "[dict get $chain name] at [dict get $condition tag]"
    set result {}
    foreach edge {rise fall} {
        set t [dict get $tables $edge]
        set inner_edge [opposite $edge]

        # Parts
        set parts [dict create ramp [expr {[ramp_length] * 1e-9 * (0.5 - $rail_share)}]]
        foreach part {head tail} {
            dict set parts inner_$part [$part [dict get $t inner_c] [dict get $t inner_i] $inner_edge $vdd \
                "$what, $inner_edge of $inner, $part"]
            dict set parts outer_$part [$part [dict get $t outer_c] [dict get $t outer_i] $edge $vdd \
                "$what, $edge of $out, $part"]
        }
        dict set result $edge parts $parts

        # Stages and bits
        set outer [expr {[dict get $parts inner_tail] + [dict get $parts outer_head]}]
        foreach bit {first later} input [list [dict get $parts ramp] [dict get $parts outer_tail]] {
            set first_stage [expr {$input + [dict get $parts inner_head]}]
            dict set result $edge $bit [dict create $inner $first_stage $out $outer bit [expr {$first_stage + $outer}]]
        }
    }
    return $result
}

#----------------------------------------------------------------------
# Results
#----------------------------------------------------------------------

# One row for each bit, stage, corner, temperature and edge
proc stage_delay::rows {chain condition estimates delays} {
    variable bits
    set rows {}
    foreach edge {rise fall} {
        for {set k 0} {$k < $bits} {incr k} {
            set estimate [dict get $estimates $edge [expr {$k ? "later" : "first"}]]
            foreach stage [list [dict get $chain inner_net] [dict get $chain carry_out] bit] {
                lappend rows [dict create \
                    chain      [dict get $chain name] \
                    bit        $k \
                    stage      $stage \
                    corner     [dict get $condition corner] \
                    temp       [dict get $condition temp] \
                    edge       $edge \
                    estimate   [dict get $estimate $stage] \
                    transient  [dict get $delays $k $stage $edge]]
            }
        }
    }
    return $rows
}

# The row whose estimate lies furthest from its transient, as a share
# of the transient. The first of equal rows is kept.
proc stage_delay::largest_gap {rows} {
    if {![llength $rows]} {
        fail "no row to compare"
    }
    set largest {}
    foreach row $rows {
        set gap [expr {abs([dict get $row estimate] / [dict get $row transient] - 1.0)}]
        if {$largest eq {} || $gap > [lindex $largest 0]} {
            set largest [list $gap $row]
        }
    }
    lindex $largest 1
}

#----------------------------------------------------------------------
# Run
#----------------------------------------------------------------------

proc stage_delay::measure {options} {
    set work [file normalize [dict get $options -work]]
    set conditions [benches::conditions [dict get $options -corners] [dict get $options -temps]]
    if {![llength [dict get $options -chains]]} {
        fail "no chain to run"
    }
    set chains {}
    foreach cell [dict get $options -chains] {
        if {![dict exists $stage_delay::chains $cell]} {
            fail "no chain of $cell (known: [join [dict keys $stage_delay::chains] {, }])"
        }
        dict set chains $cell [chain [dict get $options -extracted] $cell [dict get $stage_delay::chains $cell]]
    }

    set jobs {}
    dict for {cell chain} $chains {
        foreach condition $conditions {
            set name $cell/[dict get $condition tag]
            lassign [transient_deck $chain $condition] text expected
            lappend jobs [benches::job $work $name/transient $text $expected 3]
            lassign [charges_deck $chain $condition] text expected
            lappend jobs [benches::job $work $name/charges $text $expected 2]
            lassign [currents_deck $chain $condition] text expected
            lappend jobs [benches::job $work $name/currents $text $expected 1]
        }
    }
    set outcome [benches::run $jobs]

    set rows {}
    set nodes {}
    dict for {cell chain} $chains {
        foreach condition $conditions {
            set name $cell/[dict get $condition tag]
            set tables [tables $chain $condition [dict merge [dict get $outcome $name/charges] \
                [dict get $outcome $name/currents]]]
            set estimates [estimates $chain $condition $tables]
            set delays [transient_delays $chain $condition [dict get $outcome $name/transient]]
            lappend rows {*}[rows $chain $condition $estimates $delays]
            lappend nodes [dict create chain $cell condition $condition tables $tables estimates $estimates]
        }
    }
    dict create chains $chains conditions $conditions rows $rows nodes $nodes \
        extracted [benches::shown [dict get $options -extracted]]
}

#----------------------------------------------------------------------
# Data and report
#----------------------------------------------------------------------

proc stage_delay::ps {seconds} {
    benches::fixed [expr {$seconds * 1e12}] 1
}

proc stage_delay::fF {farads} {
    benches::fixed [expr {$farads * 1e15}] 2
}

proc stage_delay::data_text {rows} {
    set lines [list [join {chain bit stage corner temp edge estimate_ps transient_ps} \t]]
    foreach row $rows {
        lappend lines [join [list [dict get $row chain] [dict get $row bit] [dict get $row stage] \
            [dict get $row corner] [dict get $row temp] [dict get $row edge] \
            [ps [dict get $row estimate]] [ps [dict get $row transient]]] \t]
    }
    join $lines \n
}

proc stage_delay::row_of {rows chain bit stage corner temp edge} {
    foreach row $rows {
        if {[dict get $row chain] eq $chain && [dict get $row bit] == $bit && [dict get $row stage] eq $stage
            && [dict get $row corner] eq $corner && [dict get $row temp] == $temp && [dict get $row edge] eq $edge} {
            return $row
        }
    }
    fail "no row of $chain bit $bit stage $stage at $corner $temp C $edge"
}

# Mean of a C(V) table over the node's swing from its rail to half
proc stage_delay::head_mean {table edge vdd} {
    set values {}
    foreach point $table {
        lassign $point v c
        if {($edge eq "rise" && $v <= $vdd / 2.0 + 1e-9) || ($edge eq "fall" && $v >= $vdd / 2.0 - 1e-9)} {
            lappend values $c
        }
    }
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

proc stage_delay::report {result} {
    variable bits
    variable slew
    variable rail_share
    variable side
    variable carry_in
    variable worked_chain
    variable worked_corner
    variable worked_temp
    set chains     [dict get $result chains]
    set conditions [dict get $result conditions]
    set rows       [dict get $result rows]
    set section 0
    set lines {}
    lappend lines "Generated by study/stage_delay.tcl from the extracted netlists of [dict get $result extracted].\
        Do not edit." ""
    lappend lines "# Stage Delay of the Carry Chains" ""

    # Design
    lappend lines "## [incr section]. Design" ""
    lappend lines "The carry path of each chain cell is two inverting stages, a carry-bar stage and the inverter that\
        drives the carry output. Each stage's delay is estimated by the method of Section V.A of \"A Perspective on\
        Symmetric Lateral Bipolar Transistors on SOI as a Complementary Bipolar Logic Technology\" and set beside\
        its transient delay from the middle of the input swing to the middle of the output swing, the measure of\
        \"A device-level study of a 1 um BiCMOS inverter at 77 K\". Rise and fall are kept apart at every\
        temperature, because that study found that they move unequally." ""
    lappend lines "The chains in the table below were run on the netlists extracted with wire resistance and\
        capacitance. The alternating chain of scaddle_maji3_1 is not among them, because that cell is not drawn\
        yet."
    set table {}
    dict for {cell chain} $chains {
        lappend table [list $cell [dict get $chain inner_net] [dict get $chain carry_out] $carry_in]
    }
    lappend lines "" {*}[benches::table_lines {Chain {Carry-bar stage} {Carry output} {Carry input}} $table] ""
    lappend lines "Every figure was simulated by ngspice at [benches::temps_text $conditions] C with the process and\
        supply of [benches::corner_text $conditions]." ""

    # Chains
    set state [join [lmap {pin value} $side {format "%s at %s" $pin [benches::level $value]}] " and "]
    lappend lines "## [incr section]. Chains" ""
    lappend lines "Each chain holds $bits cells in a row, the carry output of bit k driving the carry input\
        $carry_in of bit k + 1, and one more cell loads the last bit, so that every bit drives one carry input.\
        Every cell holds $state, which makes the carry propagate, and the sum output of scaddle_fa_1 is left open.\
        Bit 0's carry input is a straight ramp of [benches::fixed [expr {$slew * 1e3}] 1] ps from 20% to 80%,\
        [benches::fixed [expr {[ramp_length] * 1e3}] 1] ps from rail to rail. Edges are named by the bit's\
        output, so on a rising edge the carry-bar falls and the carry rises." ""

    # Method
    lappend lines "## [incr section]. Estimate" ""
    lappend lines "C(V) of a node is its total capacitance, the charge drawn by a ramp of\
        [benches::fixed $benches::ramp_length 1] ns from rail to rail on the extracted netlist with every device of\
        the stage that drives the node held off and the node's fan-out in place. The extracted netlist holds only\
        the wiring, and the charge of gates and junctions comes from the device models. I(V) of a stage is a DC\
        sweep of its output with its input at the edge's final rail and the rest of the cell at the chain's state.\
        Both are taken at steps of [benches::fixed [expr {100.0 / $benches::steps}] 1]% of the supply." ""
    lappend lines "A stage's estimate is the time for its input to go from half the supply to its rail, plus the\
        integral of C(V)/I(V) at its output from its rail to half the supply. The input counts as at its rail\
        [benches::fixed [expr {$rail_share * 100}] 0]% of the supply short of it, because the driving current\
        falls to zero at the rail itself. The input's part is the integral of C(V)/I(V) over the node that drives\
        it, which for a later bit is the carry of the bit before, and for bit 0 it is read off the straight ramp,\
        [benches::fixed [expr {[ramp_length] * 1e3 * (0.5 - $rail_share)}] 1] ps. Section V.A takes the two\
        parts as not overlapping in time, which there makes the estimate an upper bound. The bit's estimate is the\
        sum of its two stages." ""

    # Transient of each bit
    lappend lines "## [incr section]. Transient Delay of Each Bit" ""
    set header [list Corner {Temp (C)} Edge]
    for {set k 0} {$k < $bits} {incr k} {
        lappend header "Bit $k"
    }
    dict for {cell chain} $chains {
        lappend lines "The transient delay of each bit of the $cell chain, in ps from the middle of its carry input\
            to the middle of its carry output, is given in the table below." ""
        set table {}
        foreach condition $conditions {
            foreach edge {rise fall} {
                set row [list [dict get $condition corner] [dict get $condition temp] $edge]
                for {set k 0} {$k < $bits} {incr k} {
                    lappend row [ps [dict get [row_of $rows $cell $k bit [dict get $condition corner] \
                        [dict get $condition temp] $edge] transient]]
                }
                lappend table $row
            }
        }
        lappend lines {*}[benches::table_lines $header $table] ""
    }

    # Estimate against transient
    lappend lines "## [incr section]. Estimate Against Transient" ""
    set middle [lrange [deck::lsequence $bits] 1 end-1]
    lappend lines "Bit 0 takes its input from the ideal ramp and is given apart from the middle bits\
        [join $middle { and }], whose input comes from a cell and whose load drives a cell. The middle bits share\
        one estimate, which is set beside the mean of their transient delays." ""
    dict for {cell chain} $chains {
        set inner [dict get $chain inner_net]
        set out   [dict get $chain carry_out]
        lappend lines "The estimate and the transient delay of each stage of the $cell chain, in ps as estimate /\
            transient, are given in the table below." ""
        set table {}
        foreach condition $conditions {
            set corner [dict get $condition corner]
            set temp   [dict get $condition temp]
            foreach edge {rise fall} {
                set row [list $corner $temp $edge]
                foreach group [list 0 $middle] {
                    foreach stage [list $inner $out bit] {
                        set found [lmap k $group {row_of $rows $cell $k $stage $corner $temp $edge}]
                        set transient [expr {[tcl::mathop::+ {*}[lmap entry $found {dict get $entry transient}]] \
                            / [llength $found]}]
                        lappend row "[ps [dict get [lindex $found 0] estimate]] / [ps $transient]"
                    }
                }
                lappend table $row
            }
        }
        lappend lines {*}[benches::table_lines [list Corner {Temp (C)} Edge "Bit 0 $inner" "Bit 0 $out" "Bit 0" \
            "Middle $inner" "Middle $out" "Middle bit"] $table] ""
    }

    # Node capacitance
    lappend lines "## [incr section]. Node Capacitance" ""
    lappend lines "The capacitance of each node, in fF, is given in the table below. Each C is the mean of C(V) over\
        the output part of the stage that drives the node, from its rail to half the supply, and stands beside\
        the node's extracted wiring, the capacitance of its net's pieces to every other node, with the carry\
        input of the fan-out in the carry's wiring. The carry input column is the whole-swing capacitance of the\
        carry input of a live cell alone, found by the same ramp." ""
    set table {}
    foreach entry [dict get $result nodes] {
        set cell      [dict get $entry chain]
        set chain     [dict get $chains $cell]
        set condition [dict get $entry condition]
        set vdd       [dict get $condition vdd]
        set inner_wiring [benches::wiring $chain [dict get $chain inner_net]]
        set outer_wiring [expr {[benches::wiring $chain [dict get $chain carry_out]] + [benches::wiring $chain $carry_in]}]
        foreach edge {rise fall} {
            set t [dict get $entry tables $edge]
            lappend table [list $cell [dict get $condition corner] [dict get $condition temp] $edge \
                [fF [head_mean [dict get $t inner_c] [opposite $edge] $vdd]] [fF $inner_wiring] \
                [fF [head_mean [dict get $t outer_c] $edge $vdd]] [fF $outer_wiring] \
                [fF [benches::mean_capacitance [dict get $t pin_c] $vdd]]]
        }
    }
    lappend lines {*}[benches::table_lines {Chain Corner {Temp (C)} Edge {Carry-bar C} {Carry-bar wiring} \
        {Carry C} {Carry wiring} {Carry input}} $table] ""

    # Worked values
    foreach entry [dict get $result nodes] {
        if {[dict get $entry chain] eq $worked_chain && [dict get $entry condition corner] eq $worked_corner
            && [dict get $entry condition temp] == $worked_temp} {
            lappend lines {*}[worked_lines [incr section] [dict get $chains $worked_chain] $entry] ""
        }
    }

    # Largest gap
    set bit_rows [lmap row $rows {
        if {[dict get $row stage] ne "bit"} continue
        set row
    }]
    set stage_rows [lmap row $rows {
        if {[dict get $row stage] eq "bit"} continue
        set row
    }]
    lassign [ratio_range $bit_rows] least greatest
    lappend lines "## [incr section]. Largest Gap" ""
    lappend lines "The estimate of a whole bit runs from [benches::fixed $least 2] to [benches::fixed $greatest 2]\
        times its transient delay. [gap_text [largest_gap $bit_rows] {Over whole bits}]\
        [gap_text [largest_gap $stage_rows] {Over single stages}]"
    join $lines \n
}

# Least and greatest ratio of estimate to transient
proc stage_delay::ratio_range {rows} {
    if {![llength $rows]} {
        fail "no row to compare"
    }
    set least {}
    set greatest {}
    foreach row $rows {
        set ratio [expr {[dict get $row estimate] / [dict get $row transient]}]
        if {$least eq {} || $ratio < $least} {
            set least $ratio
        }
        if {$greatest eq {} || $ratio > $greatest} {
            set greatest $ratio
        }
    }
    list $least $greatest
}

proc stage_delay::gap_text {row opening} {
    set ratio [expr {[dict get $row estimate] / [dict get $row transient]}]
    set where [expr {[dict get $row stage] eq "bit" ? "bit [dict get $row bit]" \
        : "the [dict get $row stage] stage of bit [dict get $row bit]"}]
    format "%s, the estimate lies furthest from the transient delay at %s of the %s chain, %s at %s C on the %s\
        edge, where it is %s ps against %s ps, %s times the transient." $opening $where [dict get $row chain] \
        [dict get $row corner] [dict get $row temp] [dict get $row edge] [ps [dict get $row estimate]] \
        [ps [dict get $row transient]] [benches::fixed $ratio 2]
}

# C and I of the output inverter of one cell at a handful of points,
# for a check by hand
proc stage_delay::worked_lines {section chain entry} {
    variable worked_every
    variable rail_share
    set condition [dict get $entry condition]
    set vdd   [dict get $condition vdd]
    set inner [dict get $chain inner_net]
    set out   [dict get $chain carry_out]
    set lines [list "## $section. Worked Values" ""]
    lappend lines "The estimate of the $out inverter of [dict get $chain name] at [dict get $condition corner] and\
        [dict get $condition temp] C rests on the values in the table below, given every\
        [expr {$worked_every * 100 / $benches::steps}]% of the supply, C in fF and I in uA. Its input part runs\
        over the $inner node from half the supply to its rail, and its output part over the $out node from its\
        rail to half the supply." ""
    set table {}
    set sums {}
    foreach edge {rise fall} {
        set t [dict get $entry tables $edge]
        set parts [dict get $entry estimates $edge parts]
        set inner_edge [opposite $edge]
        foreach node [list $inner $out] c [list inner_c outer_c] i [list inner_i outer_i] \
            direction [list $inner_edge $edge] part [list tail head] {
            set rail [expr {$direction eq "rise" ? 0.0 : $vdd}]
            set near [expr {$direction eq "rise" ? (1.0 - $rail_share) * $vdd : $rail_share * $vdd}]
            set ends [expr {$part eq "head" ? [list $rail [expr {$vdd / 2.0}]] : [list [expr {$vdd / 2.0}] $near]}]
            set low  [expr {min([lindex $ends 0], [lindex $ends 1]) - 1e-9}]
            set high [expr {max([lindex $ends 0], [lindex $ends 1]) + 1e-9}]
            set points {}
            for {set j 0} {$j <= $benches::steps} {incr j $worked_every} {
                set v [benches::grid $vdd $j]
                if {$v >= $low && $v <= $high} {
                    lappend points $j
                }
            }
            if {$direction eq "fall"} {
                set points [lreverse $points]
            }
            foreach j $points {
                lappend table [list $edge $node $direction [benches::fixed [benches::grid $vdd $j] 3] \
                    [fF [lindex [dict get $t $c] $j 1]] [benches::fixed [expr {[lindex [dict get $t $i] $j 1] * 1e6}] 2]]
            }
        }
        lappend sums [format "On the %s edge the input part is %s ps and the output part %s ps, %s ps in all." $edge \
            [ps [dict get $parts inner_tail]] [ps [dict get $parts outer_head]] \
            [ps [expr {[dict get $parts inner_tail] + [dict get $parts outer_head]}]]]
    }
    lappend lines {*}[benches::table_lines {Edge Node {Node edge} {V (V)} {C (fF)} {I (uA)}} $table] ""
    lappend lines "The estimate integrates over steps of [benches::fixed [expr {100.0 / $benches::steps}] 1]% of the\
        supply, and a trapezoid sum over the points above comes close to it. [join $sums { }]"
    return $lines
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc stage_delay::main {arguments} {
    variable root
    variable corners
    variable temps
    variable chains
    set usage "usage: tclsh study/stage_delay.tcl ?-out REPORT? ?-data TSV? ?-work FOLDER? ?-extracted FOLDER?\
        ?-chains CELLS? ?-corners CORNERS? ?-temps TEMPS?"
    set options [dict merge [dict create \
        -out       [file join $root build study stage_delay.md] \
        -data      [file join $root build study stage_delay.tsv] \
        -work      [file join $root build study stage_delay] \
        -extracted [file join $root build extracted] \
        -chains    [dict keys $chains] \
        -corners   $corners \
        -temps     $temps] \
        [options::parse $arguments {-out -data -work -extracted -chains -corners -temps} {} $usage]]

    # A failed run leaves no report behind to be taken for a fresh one
    foreach key {-out -data} {
        file delete [dict get $options $key]
    }
    set result [measure $options]
    files::write_text [dict get $options -data] [data_text [dict get $result rows]]\n
    files::write_text [dict get $options -out] [report $result]\n
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {stage_delay::main $argv} message]} {
        puts stderr "stage_delay: $message"
        exit 1
    }
}

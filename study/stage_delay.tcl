#======================================================================
# stage_delay.tcl    Carry-chain stage delay, estimated and simulated
#======================================================================

namespace eval stage_delay {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners {typ_1p20V_27C slow_1p08V_125C}
    variable temps   {-40 27 125 150}

    # Cell of each chain, the output that carries to the next bit,
    # whether the odd bits take the inverted operands, and the cell
    # whose carry input C takes each carry as its bit's sum
    variable chains {
        scaddle_fa_1    {carry_out CO alternating 0 sum {}}
        scaddle_maj3_1  {carry_out X  alternating 0 sum {}}
        scaddle_maji3_1 {carry_out Y  alternating 1 sum scaddle_xor3_1}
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

    # Worked values of the report, every fourth grid point, and the bit
    # of a chain of one stage a bit whose input comes from a cell
    variable worked_chain  scaddle_fa_1
    variable worked_corner typ_1p20V_27C
    variable worked_temp   27
    variable worked_every  4
    variable worked_bit    1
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

# The carry path of one cell. A cell of two stages reads the carry
# input in a carry-bar stage, which drives the inverter of the carry
# output, and a cell of one stage reads it in the stage that drives
# the carry output.
proc stage_delay::chain {extracted cell carry_out {alternating 0} {sum {}}} {
    variable carry_in
    set data [benches::cell [file join $extracted $cell.spice] $cell]
    if {$carry_out ni [dict get $data outputs]} {
        fail "$cell has no output $carry_out"
    }
    if {$carry_in ni [dict get $data inputs]} {
        fail "$cell has no input $carry_in"
    }
    set outer [extracted::stage [dict get $data stages] $carry_out]
    if {$carry_in in [dict get $outer inputs]} {
        set carry_path [dict create outer $outer path [list $carry_out]]
    } else {
        lassign [benches::inverter_input $data $carry_out] outer inner_net
        set inner [extracted::stage [dict get $data stages] $inner_net]
        if {$carry_in ni [dict get $inner inputs]} {
            fail "$cell: the stage driving $inner_net does not read $carry_in"
        }
        set carry_path [dict create inner $inner outer $outer inner_net $inner_net path [list $inner_net $carry_out]]
    }
    set chain [dict merge $data $carry_path [dict create carry_out $carry_out alternating $alternating sum {}]]

    # Each stage inverts, so the side inputs of every bit must make
    # the carry output follow the carry input through the whole path
    set inverting [expr {[llength [dict get $chain path]] % 2}]
    for {set k 0} {$k < [parities $chain]} {incr k} {
        set state [side_of $chain $k]
        foreach carry {0 1} {
            set values [extracted::logic [dict get $data parsed] [dict get $data stages] \
                [dict merge $state [dict create $carry_in $carry]]]
            if {[dict get $values $carry_out] != ($carry ^ $inverting)} {
                fail "$cell: with [state_text $state] the carry output $carry_out is [dict get $values $carry_out]\
                    at $carry_in=$carry, so the carry does not propagate"
            }
        }
    }

    # Sum cell
    if {$sum ne {}} {
        set load [benches::cell [file join $extracted $sum.spice] $sum]
        if {$carry_in ni [dict get $load inputs]} {
            fail "$sum has no input $carry_in"
        }
        dict set chain sum $load
    }
    return $chain
}

# Number of side states along the chain, one a bit when they alternate
proc stage_delay::parities {chain} {
    expr {[dict get $chain alternating] ? 2 : 1}
}

# Side inputs of bit k, inverted at the odd bits of an alternating chain
proc stage_delay::side_of {chain k} {
    variable side
    if {![dict get $chain alternating] || $k % 2 == 0} {
        return $side
    }
    dict map {pin value} $side {expr {!$value}}
}

# Whether the node after this many stages of bit k moves against bit
# 0's input, every stage inverting
proc stage_delay::inverted {chain k stage} {
    expr {($k * [llength [dict get $chain path]] + $stage) % 2}
}

proc stage_delay::state_text {state} {
    join [lmap {pin value} $state {format "%s at %s" $pin [benches::level $value]}] " and "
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
    variable bits
    variable edge_start
    variable window
    variable max_step
    set vdd  [dict get $condition vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [ramp_length]
    set cell [dict get $chain name]
    set out  [dict get $chain carry_out]
    set sum  [dict get $chain sum]
    set lines [benches::header "stage_delay $cell chain [dict get $condition tag]" $condition [dict get $chain netlist]]
    if {$sum ne {}} {
        lappend lines ".include [dict get $sum netlist]"
    }

    # Bit 0's input and the cells
    set fall [expr {$edge_start + $window}]
    set stop [expr {$edge_start + 2.0 * $window}]
    lappend lines [format "vin c0 0 pwl(0 0 %s 0 %s %s %s %s %s 0)" \
        [deck::seconds $edge_start] [deck::seconds [expr {$edge_start + $ramp}]] $vdd \
        [deck::seconds $fall] $vdd [deck::seconds [expr {$fall + $ramp}]]]
    for {set k 0} {$k <= $bits} {incr k} {
        set name [expr {$k < $bits ? "bit$k" : "load"}]
        set state [side_of $chain $k]
        lappend lines [benches::instance $name $chain $cell $state [dict create $carry_in c$k $out c[expr {$k + 1}]]]
        if {$sum ne {}} {
            lappend lines [benches::instance sum$k $sum [dict get $sum name] $state [dict create $carry_in c$k]]
        }
    }

    # Half-swing crossings and end levels of every carry and carry-bar,
    # each node's sense given for a rising input of bit 0
    set nodes {}
    for {set k 0} {$k <= $bits} {incr k} {
        lappend nodes c$k c$k [expr {[inverted $chain $k 0] ? "fall" : "rise"}]
        if {$k < $bits && [dict exists $chain inner_net]} {
            lappend nodes m$k xbit$k.[dict get $chain inner_net] [expr {[inverted $chain $k 1] ? "fall" : "rise"}]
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

# Delay of each stage and bit, s, by the bit's output edge. The values
# are named by the edge of bit 0's input, which each inverting stage
# turns over. A node that has not settled within deck::settle of its
# rail when its window closes fails the run.
proc stage_delay::transient_delays {chain condition values} {
    variable bits
    set vdd   [dict get $condition vdd]
    set what  "[dict get $chain name] chain at [dict get $condition tag]"
    set path  [dict get $chain path]
    set result {}
    foreach window {rise fall} {

        # Settling
        for {set k 0} {$k <= $bits} {incr k} {
            set keys [list c$k 0]
            if {$k < $bits && [llength $path] == 2} {
                lappend keys m$k 1
            }
            foreach {key stage} $keys {
                set final [expr {($window eq "rise") != [inverted $chain $k $stage] ? $vdd : 0.0}]
                set level [dict get $values ${window}_${key}_v]
                if {abs($level - $final) > $deck::settle * $vdd} {
                    fail [format "%s: node %s stands at %.4f V against %.2f V when the %s window closes,\
                        so the window is too short" $what $key $level $final $window]
                }
            }
        }

        # Delays
        for {set k 0} {$k < $bits} {incr k} {
            set edge [expr {[inverted $chain [expr {$k + 1}] 0] ? [opposite $window] : $window}]
            set input  [dict get $values ${window}_c${k}_t]
            set output [dict get $values ${window}_c[expr {$k + 1}]_t]
            if {[llength $path] == 2} {
                set inner [dict get $values ${window}_m${k}_t]
                set delays [list [expr {$inner - $input}] [expr {$output - $inner}] [expr {$output - $input}]]
            } else {
                set delays [list [expr {$output - $input}] [expr {$output - $input}]]
            }
            foreach stage [concat $path bit] delay $delays {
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
    if {![dict exists $chain inner_net]} {
        return [single_charges_deck $chain $condition]
    }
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
            benches::append_part [benches::charge_lines $tag $node $direction $vdd] lines measures expected
        }
    }
    lappend lines ".control" [benches::ramp_tran] {*}$measures ".endc" ".end"
    list [join $lines \n]\n $expected
}

# Current benches by the bit's output edge, each stage with its input
# at the edge's final rail and the rest of the cell at the chain's
# state
proc stage_delay::currents_deck {chain condition} {
    if {![dict exists $chain inner_net]} {
        return [single_currents_deck $chain $condition]
    }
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
            benches::append_part [benches::current_lines $tag $node $vdd] lines measures expected
        }
    }
    lappend lines ".control" {*}$measures ".endc" ".end"
    list [join $lines \n]\n $expected
}

# C(V) and I(V) tables of the two nodes, and C(V) of the carry input,
# by the bit's output edge
proc stage_delay::tables {chain condition values} {
    if {![dict exists $chain inner_net]} {
        return [single_tables $chain $condition $values]
    }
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

# Charge benches of a chain of one stage a bit, by the parity of the
# driving bit and its output edge. The carry node o is ramped with the
# driving stage held off and a cell of the next bit, with its sum cell,
# as fan-out. p is the carry input of a live cell of the next bit
# alone, and s that of its sum cell alone.
proc stage_delay::single_charges_deck {chain condition} {
    variable carry_in
    set vdd   [dict get $condition vdd]
    set cell  [dict get $chain name]
    set out   [dict get $chain carry_out]
    set sum   [dict get $chain sum]
    set lines [benches::header "stage_delay $cell charges [dict get $condition tag]" $condition [dict get $chain netlist]]
    if {$sum ne {}} {
        lappend lines ".include [dict get $sum netlist]"
    }
    lappend lines [extracted::isolate [dict get $chain parsed] [dict get $chain outer] iso_outer]

    set measures {}
    set expected {}
    for {set p 0} {$p < [parities $chain]} {incr p} {
        set next [side_of $chain [expr {$p + 1}]]
        foreach edge {rise fall} {
            set tag ${p}_$edge

            # The stage inverts, so its input ends at the rail opposite
            # to the edge
            set state [dict merge [side_of $chain $p] [dict create $carry_in [expr {$edge eq "fall"}]]]

            # Carry and carry input
            lappend lines \
                [benches::instance qo$tag $chain iso_outer $state [dict create $out lqo$tag node rqo$tag] node] \
                [benches::instance lqo$tag $chain $cell $next [dict create $carry_in lqo$tag]] \
                [benches::instance qp$tag $chain $cell $next [dict create $carry_in rqp$tag]]
            set ramps [list o$tag rqo$tag p$tag rqp$tag]

            # Sum input
            if {$sum ne {}} {
                lappend lines \
                    [benches::instance lso$tag $sum [dict get $sum name] $next [dict create $carry_in lqo$tag]] \
                    [benches::instance qs$tag $sum [dict get $sum name] $next [dict create $carry_in rqs$tag]]
                lappend ramps s$tag rqs$tag
            }

            # Ramps
            foreach {key node} $ramps {
                benches::append_part [benches::charge_lines $key $node $edge $vdd] lines measures expected
            }
        }
    }
    lappend lines ".control" [benches::ramp_tran] {*}$measures ".endc" ".end"
    list [join $lines \n]\n $expected
}

# Current benches of a chain of one stage a bit, by the parity of the
# bit and its output edge, the stage's carry input at its final rail
proc stage_delay::single_currents_deck {chain condition} {
    variable carry_in
    set vdd   [dict get $condition vdd]
    set cell  [dict get $chain name]
    set lines [benches::header "stage_delay $cell currents [dict get $condition tag]" $condition [dict get $chain netlist]]
    lappend lines [extracted::cut [dict get $chain parsed] [dict get $chain outer] $carry_in cut_outer]

    set measures {}
    set expected {}
    for {set p 0} {$p < [parities $chain]} {incr p} {
        foreach edge {rise fall} {
            set tag ${p}_$edge
            set final [expr {$edge eq "fall"}]
            set state [dict merge [side_of $chain $p] [dict create $carry_in $final]]
            lappend lines [benches::instance io$tag $chain cut_outer $state \
                [dict create sweep [benches::level $final] stage_out kio$tag] {sweep stage_out}]
            benches::append_part [benches::current_lines o$tag kio$tag $vdd] lines measures expected
        }
    }
    lappend lines ".control" {*}$measures ".endc" ".end"
    list [join $lines \n]\n $expected
}

# C(V) and I(V) of the carry, and C(V) of the carry and sum inputs of
# the next bit, by the bit's output edge and parity
proc stage_delay::single_tables {chain condition values} {
    set vdd  [dict get $condition vdd]
    set what "[dict get $chain name] at [dict get $condition tag]"
    set out  [dict get $chain carry_out]
    set result {}
    foreach edge {rise fall} {
        for {set p 0} {$p < [parities $chain]} {incr p} {
            set tag ${p}_$edge
            set where "$what, bit parity $p"
            dict set result $edge $p [dict create \
                outer_c [benches::charge_table  $values o$tag $edge $vdd "$where, node $out $edge"] \
                pin_c   [benches::charge_table  $values p$tag $edge $vdd "$where, carry input $edge"] \
                outer_i [benches::current_table $values o$tag $edge $vdd "$where, stage $out $edge"]]
            if {[dict get $chain sum] ne {}} {
                dict set result $edge $p sum_c [benches::charge_table $values s$tag $edge $vdd "$where, sum input $edge"]
            }
        }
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
    variable bits
    if {![dict exists $chain inner_net]} {
        return [single_estimates $chain $condition $tables]
    }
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
        for {set k 0} {$k < $bits} {incr k} {
            set input [dict get $parts [expr {$k ? "outer_tail" : "ramp"}]]
            set first_stage [expr {$input + [dict get $parts inner_head]}]
            dict set result $edge bits $k [dict create $inner $first_stage $out $outer bit [expr {$first_stage + $outer}]]
        }
    }
    return $result
}

# Parts and bits of a chain of one stage a bit, s, by the bit's output
# edge. A bit's input part runs over the carry of the bit before, whose
# stage has the other parity and the other edge, and its output part
# over its own carry.
proc stage_delay::single_estimates {chain condition tables} {
    variable rail_share
    variable bits
    set vdd  [dict get $condition vdd]
    set out  [dict get $chain carry_out]
    set what "[dict get $chain name] at [dict get $condition tag]"
    set count [parities $chain]
    set result [dict create ramp [expr {[ramp_length] * 1e-9 * (0.5 - $rail_share)}]]

    # Parts
    foreach edge {rise fall} {
        for {set p 0} {$p < $count} {incr p} {
            set t [dict get $tables $edge $p]
            foreach part {head tail} {
                dict set result $edge parts $p $part [$part [dict get $t outer_c] [dict get $t outer_i] $edge $vdd \
                    "$what, bit parity $p, $edge of $out, $part"]
            }
        }
    }

    # Bits
    foreach edge {rise fall} {
        for {set k 0} {$k < $bits} {incr k} {
            if {$k == 0} {
                set input [dict get $result ramp]
            } else {
                set input [dict get $result [opposite $edge] parts [expr {($k - 1) % $count}] tail]
            }
            set delay [expr {$input + [dict get $result $edge parts [expr {$k % $count}] head]}]
            dict set result $edge bits $k [dict create $out $delay bit $delay]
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
            set estimate [dict get $estimates $edge bits $k]
            foreach stage [concat [dict get $chain path] bit] {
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
        set spec [dict get $stage_delay::chains $cell]
        dict set chains $cell [chain [dict get $options -extracted] $cell [dict get $spec carry_out] \
            [dict get $spec alternating] [dict get $spec sum]]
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
    variable carry_in
    variable worked_chain
    variable worked_corner
    variable worked_temp
    set chains     [dict get $result chains]
    set conditions [dict get $result conditions]
    set rows       [dict get $result rows]
    set pairs  [dict filter $chains script {cell chain} {dict exists $chain inner_net}]
    set singles [dict filter $chains script {cell chain} {expr {![dict exists $chain inner_net]}}]
    set section 0
    set lines {}
    lappend lines "Generated by study/stage_delay.tcl from the extracted netlists of [dict get $result extracted].\
        Do not edit." ""
    lappend lines "# Stage Delay of the Carry Chains" ""

    # Design
    lappend lines "## [incr section]. Design" ""
    lappend lines "The carry path of each chain cell is one inverting stage or two. A cell of two stages has a\
        carry-bar stage and the inverter that drives the carry output, and a cell of one stage has only the stage\
        that drives the carry output. Each stage's delay is estimated by the method of Section V.A of \"A\
        Perspective on Symmetric Lateral Bipolar Transistors on SOI as a Complementary Bipolar Logic Technology\"\
        and set beside its transient delay from the middle of the input swing to the middle of the output swing,\
        the measure of \"A device-level study of a 1 um BiCMOS inverter at 77 K\". Rise and fall are kept apart at\
        every temperature, because that study found that they move unequally." ""
    lappend lines "The chains in the table below were run on the netlists extracted with wire resistance and\
        capacitance."
    set table {}
    dict for {cell chain} $chains {
        set sides [state_text [side_of $chain 0]]
        if {[dict get $chain alternating]} {
            set sides "$sides at even bits, [state_text [side_of $chain 1]] at odd bits"
        }
        set sum [expr {[dict get $chain sum] eq {} ? "none" : "$carry_in of [dict get $chain sum name]"}]
        lappend table [list $cell [join [dict get $chain path] {, }] $carry_in $sides $sum]
    }
    lappend lines "" {*}[benches::table_lines {Chain {Stages of the carry path} {Carry input} {Side inputs} \
        {Sum load}} $table] ""
    lappend lines "Every figure was simulated by ngspice at [benches::temps_text $conditions] C with the process and\
        supply of [benches::corner_text $conditions]." ""

    # Chains
    lappend lines "## [incr section]. Chains" ""
    lappend lines "Each chain holds $bits cells in a row, the carry output of bit k driving the carry input\
        $carry_in of bit k + 1, and one more cell loads the last bit, so that every bit drives one carry input.\
        The side inputs of the table above make the carry propagate through every bit, and the sum output of\
        scaddle_fa_1 is left open. Bit 0's carry input is a straight ramp of [benches::fixed [expr {$slew * 1e3}] 1]\
        ps from 20% to 80%, [benches::fixed [expr {[ramp_length] * 1e3}] 1] ps from rail to rail. Edges are named\
        by the bit's output, so on a rising edge of a bit of two stages the carry-bar falls and the carry rises."
    dict for {cell chain} $singles {
        set text "Each bit of the $cell chain inverts its carry, so the carries alternate in sense along the chain."
        if {[dict get $chain alternating]} {
            append text " Its odd bits take the inverted operands, as in the alternating-polarity ripple of the\
                block's adder."
        }
        if {[dict get $chain sum] ne {}} {
            append text " Every carry also drives the input $carry_in of one [dict get $chain sum name], which holds\
                the side inputs of the bit that the carry enters and stands for that bit's sum, with its output left\
                open."
        }
        lappend lines "" $text
    }
    lappend lines ""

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
        parts as not overlapping in time, which there makes the estimate an upper bound. The estimate of a bit of\
        two stages is the sum of both."
    if {[dict size $singles]} {
        lappend lines "" "A bit of one stage is estimated by the same method, its input part running over the carry\
            of the bit before and its output part over its own carry. Where the side inputs alternate, the odd and\
            even bits differ in the devices that conduct, so each carry has the C(V) of its own fan-out and the\
            I(V) of the bit that drives it, and the estimate of a bit depends on its parity."
    }
    lappend lines ""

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
    set middle [lrange [deck::lsequence $bits] 1 end-1]
    if {[dict size $chains] > 1} {
        lappend lines "The mean transient delay of the middle bits [join $middle { and }] of each chain, in ps, is\
            given side by side in the table below. A bit of two stages takes the delay of both." ""
        set table {}
        foreach condition $conditions {
            set corner [dict get $condition corner]
            set temp   [dict get $condition temp]
            foreach edge {rise fall} {
                set row [list $corner $temp $edge]
                dict for {cell chain} $chains {
                    lappend row [ps [mean_transient $rows $cell $middle bit $corner $temp $edge]]
                }
                lappend table $row
            }
        }
        lappend lines {*}[benches::table_lines [concat Corner {{Temp (C)}} Edge [dict keys $chains]] $table] ""
    }

    # Estimate against transient
    lappend lines "## [incr section]. Estimate Against Transient" ""
    lappend lines "Bit 0 takes its input from the ideal ramp and is given apart from the middle bits\
        [join $middle { and }], whose input comes from a cell and whose load drives a cell. The middle bits share\
        one estimate, which is set beside the mean of their transient delays." ""
    dict for {cell chain} $pairs {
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
                        set found [row_of $rows $cell [lindex $group 0] $stage $corner $temp $edge]
                        lappend row "[ps [dict get $found estimate]] /\
                            [ps [mean_transient $rows $cell $group $stage $corner $temp $edge]]"
                    }
                }
                lappend table $row
            }
        }
        lappend lines {*}[benches::table_lines [list Corner {Temp (C)} Edge "Bit 0 $inner" "Bit 0 $out" "Bit 0" \
            "Middle $inner" "Middle $out" "Middle bit"] $table] ""
    }
    dict for {cell chain} $singles {
        set shown [lrange [deck::lsequence $bits] 0 end-1]
        set text "The estimate and the transient delay of each bit of the $cell chain, a single stage, in ps as\
            estimate / transient, are given in the table below."
        if {[dict get $chain alternating]} {
            append text " Its odd and even bits hold different side inputs, so bits [join $middle { and }] have\
                estimates of their own and each is set beside its own transient delay."
        }
        lappend lines $text ""
        set table {}
        foreach condition $conditions {
            set corner [dict get $condition corner]
            set temp   [dict get $condition temp]
            foreach edge {rise fall} {
                set row [list $corner $temp $edge]
                foreach k $shown {
                    set found [row_of $rows $cell $k bit $corner $temp $edge]
                    lappend row "[ps [dict get $found estimate]] / [ps [dict get $found transient]]"
                }
                lappend table $row
            }
        }
        lappend lines {*}[benches::table_lines [concat Corner {{Temp (C)}} Edge [lmap k $shown {string cat "Bit " $k}]] \
            $table] ""
    }

    # Node capacitance
    lappend lines "## [incr section]. Node Capacitance" ""
    if {[dict size $pairs]} {
        lappend lines "The capacitance of each node, in fF, is given in the table below. Each C is the mean of C(V)\
            over the output part of the stage that drives the node, from its rail to half the supply, and stands\
            beside the node's extracted wiring, the capacitance of its net's pieces to every other node, with the\
            carry input of the fan-out in the carry's wiring. The carry input column is the whole-swing capacitance\
            of the carry input of a live cell alone, found by the same ramp." ""
        set table {}
        foreach entry [dict get $result nodes] {
            set cell [dict get $entry chain]
            if {![dict exists $pairs $cell]} {
                continue
            }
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
    }
    dict for {cell chain} $singles {
        lappend lines {*}[single_capacitance_lines $chain [dict get $result nodes]] ""
    }

    # Worked values
    foreach entry [dict get $result nodes] {
        if {[dict get $entry condition corner] ne $worked_corner || [dict get $entry condition temp] != $worked_temp} {
            continue
        }
        set cell [dict get $entry chain]
        if {$cell eq $worked_chain} {
            lappend lines {*}[worked_lines [incr section] [dict get $chains $cell] $entry] ""
        } elseif {[dict exists $singles $cell]} {
            lappend lines {*}[single_worked_lines [incr section] [dict get $chains $cell] $entry] ""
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

# Mean transient delay of a group of bits of one stage
proc stage_delay::mean_transient {rows cell group stage corner temp edge} {
    set found [lmap k $group {row_of $rows $cell $k $stage $corner $temp $edge}]
    expr {[tcl::mathop::+ {*}[lmap entry $found {dict get $entry transient}]] / [llength $found]}
}

# Carry capacitance of a chain of one stage a bit, by the parity of
# the bit that drives the carry
proc stage_delay::single_capacitance_lines {chain nodes} {
    variable carry_in
    set cell [dict get $chain name]
    set out  [dict get $chain carry_out]
    set sum  [dict get $chain sum]
    set wiring [expr {[benches::wiring $chain $out] + [benches::wiring $chain $carry_in]}]
    set text "The capacitance of each carry of the $cell chain, in fF, is given in the table below by the bits that\
        drive it. Each C is the mean of C(V) over the output part of the driving stage, from its rail to half the\
        supply, with a cell of the next bit as fan-out, and stands beside the extracted wiring of the carry output\
        and of the fan-out's carry input"
    if {$sum ne {}} {
        set wiring [expr {$wiring + [benches::wiring $sum $carry_in]}]
        append text " and of the carry input of its [dict get $sum name]. The carry input and sum input columns\
            are the whole-swing capacitance of the carry input of a live $cell and of a live [dict get $sum name]\
            alone, each holding the side inputs of the next bit."
    } else {
        append text ". The carry input column is the whole-swing capacitance of the carry input of a live cell of\
            the next bit alone."
    }
    set table {}
    foreach entry $nodes {
        if {[dict get $entry chain] ne $cell} {
            continue
        }
        set condition [dict get $entry condition]
        set vdd [dict get $condition vdd]
        foreach edge {rise fall} {
            for {set p 0} {$p < [parities $chain]} {incr p} {
                set t [dict get $entry tables $edge $p]
                set bits [expr {[parities $chain] == 1 ? "every" : ($p ? "odd" : "even")}]
                set row [list $bits [dict get $condition corner] [dict get $condition temp] $edge \
                    [fF [head_mean [dict get $t outer_c] $edge $vdd]] [fF $wiring] \
                    [fF [benches::mean_capacitance [dict get $t pin_c] $vdd]]]
                if {$sum ne {}} {
                    lappend row [fF [benches::mean_capacitance [dict get $t sum_c] $vdd]]
                }
                lappend table $row
            }
        }
    }
    set header {{Driving bits} Corner {Temp (C)} Edge {Carry C} {Carry wiring} {Carry input}}
    if {$sum ne {}} {
        lappend header {Sum input}
    }
    list $text "" {*}[benches::table_lines $header $table]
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
            lappend table {*}[worked_rows $edge $node $direction $part [dict get $t $c] [dict get $t $i] $vdd]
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

# C and I of the carries on either side of one bit of a chain of one
# stage a bit, whose input comes from a cell
proc stage_delay::single_worked_lines {section chain entry} {
    variable worked_every
    variable worked_bit
    set condition [dict get $entry condition]
    set vdd   [dict get $condition vdd]
    set cell  [dict get $chain name]
    set count [parities $chain]
    set before [expr {$worked_bit - 1}]
    set input  c$worked_bit
    set output c[expr {$worked_bit + 1}]
    set lines [list "## $section. Worked Values of $cell" ""]
    lappend lines "The estimate of bit $worked_bit of the $cell chain at [dict get $condition corner] and\
        [dict get $condition temp] C rests on the values in the table below, given every\
        [expr {$worked_every * 100 / $benches::steps}]% of the supply, C in fF and I in uA. Its input part runs\
        over the carry $input, which bit $before drives, from half the supply to its rail, and its output part\
        over the carry $output, which bit $worked_bit drives, from its rail to half the supply. The node edge of\
        $input is the opposite of the bit's edge, because the stage inverts." ""
    set table {}
    set sums {}
    foreach edge {rise fall} {
        set input_edge [opposite $edge]
        set input_t  [dict get $entry tables $input_edge [expr {$before % $count}]]
        set output_t [dict get $entry tables $edge [expr {$worked_bit % $count}]]
        lappend table \
            {*}[worked_rows $edge $input $input_edge tail [dict get $input_t outer_c] [dict get $input_t outer_i] $vdd] \
            {*}[worked_rows $edge $output $edge head [dict get $output_t outer_c] [dict get $output_t outer_i] $vdd]
        set input_part  [dict get $entry estimates $input_edge parts [expr {$before % $count}] tail]
        set output_part [dict get $entry estimates $edge parts [expr {$worked_bit % $count}] head]
        lappend sums [format "On the %s edge the input part is %s ps and the output part %s ps, %s ps in all." $edge \
            [ps $input_part] [ps $output_part] [ps [expr {$input_part + $output_part}]]]
    }
    lappend lines {*}[benches::table_lines {Edge Node {Node edge} {V (V)} {C (fF)} {I (uA)}} $table] ""
    lappend lines "The estimate integrates over steps of [benches::fixed [expr {100.0 / $benches::steps}] 1]% of the\
        supply, and a trapezoid sum over the points above comes close to it. [join $sums { }]"
    return $lines
}

# Rows of C and I at every worked grid point of one part, the head
# from the node's rail to half swing or the tail from half swing to
# rail_share short of the final rail, in the order the node moves
proc stage_delay::worked_rows {edge node direction part capacitance current vdd} {
    variable worked_every
    variable rail_share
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
    lmap j $points {
        list $edge $node $direction [benches::fixed [benches::grid $vdd $j] 3] \
            [fF [lindex $capacitance $j 1]] [benches::fixed [expr {[lindex $current $j 1] * 1e6}] 2]
    }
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

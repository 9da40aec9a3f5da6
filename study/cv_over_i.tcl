#======================================================================
# cv_over_i.tcl    Intrinsic delay CV/I of every cell output
#======================================================================

namespace eval cv_over_i {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners {typ_1p20V_27C slow_1p08V_125C}
    variable temps   {-40 27 125 150}

    # The load is one input of the same cell, with its side inputs at a
    # state that lets it switch. Each output edge has the input vector
    # that puts every input of the output stage at the rail that turns
    # on its pull-up for rise and its pull-down for fall. An output
    # stage of more than one input names the input whose gates the
    # current bench drives from a source.
    variable cells {
        scaddle_xor2_2 {
            load A side {B 0}
            states {X {rise {A 1 B 0} fall {A 0 B 0}}}
        }
        scaddle_ha_1 {
            load A side {B 0}
            states {S {rise {A 1 B 0} fall {A 0 B 0}} CO {rise {A 1 B 1} fall {A 0 B 0}}}
        }
        scaddle_maj3_1 {
            load C side {A 1 B 0}
            states {X {rise {A 1 B 0 C 1} fall {A 1 B 0 C 0}}}
        }
        scaddle_fa_1 {
            load C side {A 1 B 0}
            states {S {rise {A 1 B 0 C 0} fall {A 1 B 0 C 1}} CO {rise {A 1 B 0 C 1} fall {A 1 B 0 C 0}}}
        }
        scaddle_maji3_1 {
            load C side {A 1 B 0} input C
            states {Y {rise {A 1 B 0 C 0} fall {A 1 B 0 C 1}}}
        }
        scaddle_xor3_1 {
            load C side {A 1 B 0} input C
            states {X {rise {A 1 B 0 C 0} fall {A 1 B 0 C 1}}}
        }
    }

    # Every input of the output stage must lie within this share of the
    # supply of the rail that its state gives it
    variable level 0.1
}

source [file join $cv_over_i::root common options.tcl]
source [file join $cv_over_i::root study benches.tcl]

proc cv_over_i::fail {message} {
    error $message {} STUDY
}

#----------------------------------------------------------------------
# Cell
#----------------------------------------------------------------------

proc cv_over_i::cell {extracted name} {
    variable cells
    if {![dict exists $cells $name]} {
        fail "no setup for $name (known: [join [dict keys $cells] {, }])"
    }
    set setup [dict get $cells $name]
    set data [benches::cell [file join $extracted $name.spice] $name]
    if {[dict get $setup load] ni [dict get $data inputs]} {
        fail "$name has no input [dict get $setup load]"
    }
    if {[lsort [dict keys [dict get $setup states]]] ne [lsort [dict get $data outputs]]} {
        fail "$name has outputs \"[dict get $data outputs]\", and the setup gives states for\
            \"[dict keys [dict get $setup states]]\""
    }
    set parsed [dict get $data parsed]
    set outputs {}
    foreach output [dict get $data outputs] {
        if {[dict exists $setup input]} {
            set stage [extracted::stage [dict get $data stages] $output]
            set input [dict get $setup input]
            if {$input ni [dict get $stage inputs]} {
                fail "$name: $input is not an input of the stage driving $output"
            }
        } else {
            lassign [benches::inverter_input $data $output] stage input
        }
        set entry [dict create stage $stage input $input]

        # Each state must switch on the stage for its edge
        foreach edge {rise fall} {
            set state [dict get $setup states $output $edge]
            set logic [extracted::logic $parsed [dict get $data stages] $state]
            set levels [dict create]
            foreach net [dict get $stage inputs] {
                dict set levels $net [dict get $logic $net]
            }
            if {[dict get $logic $output] != ($edge eq "rise")} {
                set text [join_words [lmap {net value} $levels {string cat $net " at " $value}]]
                fail "$name: the $edge state [join [lmap {pin value} $state {string cat $pin = $value}] { }] puts\
                    $text, which turns off the stage driving $output"
            }
            set path [extracted::path_inputs $parsed $stage $levels]
            if {$input ni $path} {
                fail "$name: the $edge state [join [lmap {pin value} $state {string cat $pin = $value}] { }] leaves\
                    $input off the conducting path of the stage driving $output, which runs through\
                    [join_words $path]"
            }
            dict set entry levels $edge $levels
            dict set entry path $edge $path
        }
        dict set outputs $output $entry
    }
    dict merge $data $setup [dict create stages_of $outputs]
}

#----------------------------------------------------------------------
# Deck
#----------------------------------------------------------------------

# For each output and edge, the output node is ramped with its stage
# held off and one load input on it, and the stage's current is taken
# at one operating point with its output held at the far rail
proc cv_over_i::deck {cell condition} {
    set vdd  [dict get $condition vdd]
    set name [dict get $cell name]
    set lines [benches::header "cv_over_i $name [dict get $condition tag]" $condition [dict get $cell netlist]]
    set currents [list op]
    set charges  [list [benches::ramp_tran]]
    set expected {}
    set parsed [dict get $cell parsed]
    dict for {output entry} [dict get $cell stages_of] {
        lappend lines \
            [extracted::isolate $parsed [dict get $entry stage] iso_$output] \
            [extracted::cut $parsed [dict get $entry stage] [dict get $entry input] cut_$output]
        foreach edge {rise fall} {
            set tag ${output}_$edge
            set state [dict get $cell states $output $edge]

            # Charge
            lappend lines \
                [benches::instance q_$tag $cell iso_$output $state [dict create $output l_$tag node r_$tag] node] \
                [benches::instance l_$tag $cell $name [dict get $cell side] [dict create [dict get $cell load] l_$tag]]
            benches::append_part [benches::charge_lines $tag r_$tag $edge $vdd] lines charges expected

            # Current
            set input  [dict get $entry input]
            set levels [dict get $entry levels $edge]
            set far [expr {$edge eq "rise" ? 0 : $vdd}]
            lappend lines \
                [benches::instance i_$tag $cell cut_$output $state \
                    [dict create sweep [benches::level [dict get $levels $input]] stage_out k_$tag] {sweep stage_out}] \
                "vi_$tag k_$tag 0 $far"
            lappend currents \
                "let ${tag}_i = i(vi_$tag)" "echo value ${tag}_i \$&${tag}_i" \
                "let ${tag}_in = [probe $cell i_$tag $state $input]" "echo value ${tag}_in \$&${tag}_in"
            lappend expected ${tag}_i ${tag}_in

            # Every other input of the stage
            dict for {net level} $levels {
                if {$net eq $input} {
                    continue
                }
                lappend currents \
                    "let ${tag}_side_$net = [probe $cell i_$tag $state $net]" \
                    "echo value ${tag}_side_$net \$&${tag}_side_$net"
                lappend expected ${tag}_side_$net
            }
        }
    }
    lappend lines ".control" {*}$currents {*}$charges ".endc" ".end"
    list [join $lines \n]\n $expected
}

# Voltage of an input of the output stage in the current bench. An
# inner net is read inside the instance, and a pin is the rail that
# the state ties it to.
proc cv_over_i::probe {cell instance state net} {
    if {$net in [dict get $cell inputs]} {
        return "v([benches::level [dict get $state $net]])"
    }
    return "v(x$instance.$net)"
}

#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------

# Every input of the output stage must sit at the rail that the state
# gives it, which turns on the wanted path, or the state table is wrong
proc cv_over_i::check_input {value on vdd what net} {
    variable level
    set rail [expr {$on ? $vdd : 0.0}]
    if {abs($value - $rail) > $level * $vdd} {
        fail [format "%s: the output stage's input %s stands at %.4f V, not within %.0f%% of the supply of %.2f V" \
            $what $net $value [expr {$level * 100}] $rail]
    }
}

# C in F, I in A and CV/I in s of each output and edge
proc cv_over_i::figures {cell condition values} {
    set vdd  [dict get $condition vdd]
    set name [dict get $cell name]
    set result {}
    dict for {output entry} [dict get $cell stages_of] {
        set wiring [expr {[benches::wiring $cell $output] + [benches::wiring $cell [dict get $cell load]]}]
        foreach edge {rise fall} {
            set tag ${output}_$edge
            set what "$name $output $edge at [dict get $condition tag]"
            dict for {net on} [dict get $entry levels $edge] {
                set key [expr {$net eq [dict get $entry input] ? "${tag}_in" : "${tag}_side_$net"}]
                check_input [dict get $values $key] $on $vdd $what $net
            }
            set table [benches::charge_table $values $tag $edge $vdd $what]
            set capacitance [benches::mean_capacitance $table $vdd]
            set current [expr {($edge eq "rise" ? 1.0 : -1.0) * [dict get $values ${tag}_i]}]
            if {!($current > 0)} {
                fail [format "%s: the on-current is %.4g A, not positive" $what $current]
            }
            dict set result $output $edge [dict create \
                capacitance $capacitance \
                wiring      $wiring \
                current     $current \
                delay       [expr {$capacitance * $vdd / $current}]]
        }
    }
    return $result
}

# The output, edge and condition of the greatest CV/I. The first of
# equal rows is kept.
proc cv_over_i::largest {rows} {
    if {![llength $rows]} {
        fail "no output was measured"
    }
    set largest [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row delay] > [dict get $largest delay]} {
            set largest $row
        }
    }
    return $largest
}

#----------------------------------------------------------------------
# Run
#----------------------------------------------------------------------

proc cv_over_i::measure {options} {
    set work [file normalize [dict get $options -work]]
    set conditions [benches::conditions [dict get $options -corners] [dict get $options -temps]]
    if {![llength [dict get $options -cells]]} {
        fail "no cell to run"
    }
    set cells {}
    foreach name [dict get $options -cells] {
        dict set cells $name [cell [dict get $options -extracted] $name]
    }

    set jobs {}
    dict for {name cell} $cells {
        foreach condition $conditions {
            lassign [deck $cell $condition] text expected
            lappend jobs [benches::job $work $name/[dict get $condition tag] $text $expected \
                [llength [dict get $cell outputs]]]
        }
    }
    set outcome [benches::run $jobs]

    set rows {}
    dict for {name cell} $cells {
        foreach condition $conditions {
            set figures [figures $cell $condition [dict get $outcome $name/[dict get $condition tag]]]
            dict for {output edges} $figures {
                dict for {edge values} $edges {
                    lappend rows [dict merge $values [dict create cell $name output $output load [dict get $cell load] \
                        corner [dict get $condition corner] temp [dict get $condition temp] edge $edge]]
                }
            }
        }
    }
    dict create cells $cells conditions $conditions rows $rows extracted [benches::shown [dict get $options -extracted]]
}

#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

proc cv_over_i::row_of {rows cell output corner temp edge} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row output] eq $output && [dict get $row corner] eq $corner
            && [dict get $row temp] == $temp && [dict get $row edge] eq $edge} {
            return $row
        }
    }
    fail "no row of $cell $output at $corner $temp C $edge"
}

proc cv_over_i::report {result} {
    variable level
    set cells      [dict get $result cells]
    set conditions [dict get $result conditions]
    set rows       [dict get $result rows]
    set lines {}
    lappend lines "Generated by study/cv_over_i.tcl from the extracted netlists of [dict get $result extracted].\
        Do not edit." ""
    lappend lines "# CV/I of the Cell Outputs" ""

    lappend lines "## 1. Design" ""
    lappend lines "CV/I is the intrinsic delay of an output, the time its output stage takes to move the charge of\
        its node over the supply at the stage's on-current, after Section VII of \"A Perspective on Symmetric\
        Lateral Bipolar Transistors on SOI as a Complementary Bipolar Logic Technology\". The pull-up of the\
        stage that drives an output sets its rise and the pull-down its fall. Most outputs are driven by an\
        inverter. Where the output stage is a complex gate, the input vector of each edge leaves one path\
        conducting through the input that switches the output." ""
    set table {}
    dict for {name cell} $cells {
        dict for {output entry} [dict get $cell stages_of] {
            set side [join [lmap {pin value} [dict get $cell side] {
                format "%s at %s" $pin [benches::level $value]
            }] " and "]
            set row [list $name $output [join [dict get $entry stage inputs] {, }]]
            foreach edge {rise fall} pull {pull-up pull-down} {
                lappend row [join [lmap {pin value} [dict get $cell states $output $edge] {string cat $pin = $value}] { }] \
                    "$pull through [join_words [dict get $entry path $edge]]"
            }
            lappend table [concat $row [list [dict get $cell load] $side]]
        }
    }
    lappend lines "The outputs, the inputs of the stage that drives each, the input vector of each edge with the\
        inputs whose devices conduct in it, and the input of the same cell that loads the output are given in the\
        table below."
    lappend lines "" {*}[benches::table_lines {Cell Output {Stage inputs} {Rise vector} {Rise path} {Fall vector} \
        {Fall path} Load {Load side inputs}} $table] ""
    lappend lines "The load is the input C where the cell takes a carry, and A elsewhere." ""

    lappend lines "## 2. Method" ""
    set temps [benches::unique [lmap condition $conditions {dict get $condition temp}]]
    set corner_names [benches::unique [lmap condition $conditions {dict get $condition corner}]]
    lappend lines "C is the charge that a ramp of [benches::fixed $benches::ramp_length 1] ns from rail to rail draws\
        from the output node, over the supply, on the extracted netlist with every device of the output stage\
        held off and the load input on the node. The extracted netlist holds only the wiring, whose share is the\
        capacitance of the pieces of the output net and of the load input net to every other node, and the charge\
        of gates and junctions comes from the device models. V is the supply. I is the current of the output\
        stage at one operating point, its output held at the far rail and the cell's inputs at the edge's vector.\
        The stage's gates on one input, the only input of an inverter and the named input of a complex gate, are\
        driven by a source at that input's rail. Every input of the stage must stand within\
        [benches::fixed [expr {$level * 100}] 0]% of the supply of the rail that the vector gives it, an inner net\
        as the cell's own stages drive it and a pin as the vector ties it. Every figure was simulated by ngspice at\
        [benches::temps_text $conditions] C with the process and supply of [benches::corner_text $conditions]." ""

    lappend lines "## 3. Figures" ""
    set number 0
    foreach corner $corner_names {
        lappend lines "The figures at the process and supply of $corner are given in the table below, each as\
            rise / fall." ""
        set table {}
        dict for {name cell} $cells {
            foreach output [dict keys [dict get $cell stages_of]] {
                foreach temp $temps {
                    set rise [row_of $rows $name $output $corner $temp rise]
                    set fall [row_of $rows $name $output $corner $temp fall]
                    lappend table [list $name $output $temp \
                        "[fF [dict get $rise capacitance]] / [fF [dict get $fall capacitance]]" \
                        [fF [dict get $rise wiring]] \
                        "[uA [dict get $rise current]] / [uA [dict get $fall current]]" \
                        "[ps [dict get $rise delay]] / [ps [dict get $fall delay]]"]
                }
            }
        }
        lappend lines {*}[benches::table_lines {Cell Output {Temp (C)} {C (fF)} {Wiring (fF)} {I (uA)} {CV/I (ps)}} $table] ""
    }

    set largest [largest $rows]
    lappend lines "## 4. Largest CV/I" ""
    lappend lines "The largest CV/I is [ps [dict get $largest delay]] ps, on the [dict get $largest edge] edge of\
        [dict get $largest output] of [dict get $largest cell] at [dict get $largest corner] and\
        [dict get $largest temp] C."
    join $lines \n
}

proc cv_over_i::join_words {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc cv_over_i::ps {seconds} {
    benches::fixed [expr {$seconds * 1e12}] 1
}

proc cv_over_i::fF {farads} {
    benches::fixed [expr {$farads * 1e15}] 2
}

proc cv_over_i::uA {amperes} {
    benches::fixed [expr {$amperes * 1e6}] 1
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc cv_over_i::main {arguments} {
    variable root
    variable corners
    variable temps
    variable cells
    set usage "usage: tclsh study/cv_over_i.tcl ?-out REPORT? ?-work FOLDER? ?-extracted FOLDER? ?-cells CELLS?\
        ?-corners CORNERS? ?-temps TEMPS?"
    set options [dict merge [dict create \
        -out       [file join $root build study cv_over_i.md] \
        -work      [file join $root build study cv_over_i] \
        -extracted [file join $root build extracted] \
        -cells     [dict keys $cells] \
        -corners   $corners \
        -temps     $temps] \
        [options::parse $arguments {-out -work -extracted -cells -corners -temps} {} $usage]]

    # A failed run leaves no report behind to be taken for a fresh one
    file delete [dict get $options -out]
    files::write_text [dict get $options -out] [report [measure $options]]\n
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {cv_over_i::main $argv} message]} {
        puts stderr "cv_over_i: $message"
        exit 1
    }
}

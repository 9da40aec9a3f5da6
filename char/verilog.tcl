#======================================================================
# verilog.tcl    Verilog models of the cells of a Liberty file
#======================================================================

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Table positions of every specify delay, counted from 0. In
    # Scaddle's tables they are the sharpest slew, 0.0186 ns, and the
    # second load, 0.0234 pF.
    variable slew_point 0
    variable load_point 1

    variable capacitance_units {
        {1 pf} pF
        {1 ff} fF
    }
}

source [file join $verilog::root char liberty_read.tcl]
source [file join $verilog::root common options.tcl]

proc verilog::fail {message} {
    error $message {} VERILOG
}

#----------------------------------------------------------------------
# Liberty functions
#----------------------------------------------------------------------

# Tree of a Liberty function, with Liberty's precedence of inversion,
# then XOR, then AND, then OR. Nodes are {pin NAME}, {const 0|1},
# {not TREE} and {and|or|xor TREE TREE ...}.
proc verilog::parse_function {text inputs what} {
    variable tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $text]
    variable at 0
    variable names $inputs
    variable context "$what \"$text\""
    set tree [parse_or]
    if {$at < [llength $tokens]} {
        fail "$context has \"[lindex $tokens $at]\" where an operator is expected"
    }
    return $tree
}

proc verilog::peek {} {
    variable tokens
    variable at
    lindex $tokens $at
}

proc verilog::starts_operand {token} {
    expr {$token in {! (} || [regexp {^[A-Za-z_0-9]} $token]}
}

proc verilog::node {kind operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    list $kind {*}$operands
}

proc verilog::parse_or {} {
    variable at
    set operands [list [parse_and]]
    while {[peek] in {| +}} {
        incr at
        lappend operands [parse_and]
    }
    node or $operands
}

# A space, or one operand straight after another, is an AND
proc verilog::parse_and {} {
    variable at
    set operands [list [parse_xor]]
    while 1 {
        set token [peek]
        if {$token in {& *}} {
            incr at
        } elseif {![starts_operand $token]} {
            break
        }
        lappend operands [parse_xor]
    }
    node and $operands
}

proc verilog::parse_xor {} {
    variable at
    set operands [list [parse_unary]]
    while {[peek] eq "^"} {
        incr at
        lappend operands [parse_unary]
    }
    node xor $operands
}

proc verilog::parse_unary {} {
    variable at
    if {[peek] eq "!"} {
        incr at
        return [list not [parse_unary]]
    }
    set tree [parse_primary]
    while {[peek] eq "'"} {
        incr at
        set tree [list not $tree]
    }
    return $tree
}

proc verilog::parse_primary {} {
    variable at
    variable names
    variable context
    set token [peek]
    if {$token eq "("} {
        incr at
        set tree [parse_or]
        if {[peek] ne ")"} {
            fail "$context lacks a )"
        }
        incr at
        return $tree
    }
    if {$token in {0 1}} {
        incr at
        return [list const $token]
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        if {$token ni $names} {
            fail "$context names $token, which is not an input pin of the cell"
        }
        incr at
        return [list pin $token]
    }
    if {$token eq {}} {
        fail "$context ends where a pin is expected"
    }
    fail "$context has \"$token\" where a pin is expected"
}

proc verilog::render {tree {top 1}} {
    set kind [lindex $tree 0]
    switch -- $kind {
        pin {
            return [lindex $tree 1]
        }
        const {
            return "1'b[lindex $tree 1]"
        }
        not {
            set operand [lindex $tree 1]
            if {[lindex $operand 0] in {pin const}} {
                return "~[render $operand]"
            }
            return "~([render $operand])"
        }
    }
    set operator [dict get {and & or | xor ^} $kind]
    set text [join [lmap operand [lrange $tree 1 end] {render $operand 0}] " $operator "]
    if {$top} {
        return $text
    }
    return "($text)"
}

# Values is a dict of every pin of the tree, each 0 or 1
proc verilog::evaluate {tree values} {
    set operands [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        pin   { return [dict get $values [lindex $tree 1]] }
        const { return [lindex $tree 1] }
        not   { return [expr {![evaluate [lindex $tree 1] $values]}] }
        and {
            foreach operand $operands {
                if {![evaluate $operand $values]} {
                    return 0
                }
            }
            return 1
        }
        or {
            foreach operand $operands {
                if {[evaluate $operand $values]} {
                    return 1
                }
            }
            return 0
        }
        xor {
            set result 0
            foreach operand $operands {
                set result [expr {$result ^ [evaluate $operand $values]}]
            }
            return $result
        }
    }
}

# Every assignment of 0 and 1 to the pins, as dicts
proc verilog::vectors {pins} {
    set count [llength $pins]
    set vectors {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector [dict create]
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set vector $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend vectors $vector
    }
    return $vectors
}

#----------------------------------------------------------------------
# Verilog conditions
#----------------------------------------------------------------------

# Value of an sdf_cond at one vector. Tcl's expr ranks these operators
# as Verilog does; ~ becomes ! since every operand is a single bit.
proc verilog::condition_value {text values what} {
    set words {}
    foreach token [regexp -all -inline {1'b[01]|[A-Za-z_][A-Za-z0-9_]*|==|!=|&&|\|\||\S} $text] {
        if {[regexp {^1'b([01])$} $token - bit]} {
            lappend words $bit
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                fail "$what \"$text\" names $token, which is not an input pin of the cell"
            }
            lappend words [dict get $values $token]
        } elseif {$token eq "~"} {
            lappend words !
        } elseif {$token in {== != && || ! & | ^ ( )}} {
            lappend words $token
        } else {
            fail "$what \"$text\" holds \"$token\", outside the operators this writer reads"
        }
    }
    if {[catch {expr [join $words { }]} result]} {
        fail "$what \"$text\" is not a well-formed condition"
    }
    expr {$result != 0}
}

#----------------------------------------------------------------------
# Delays
#----------------------------------------------------------------------

# Entry of a cell_rise or cell_fall at the delay point, and the index
# values of that point
proc verilog::delay {library timing type where} {
    variable slew_point
    variable load_point
    set groups [liberty_read::children $timing $type]
    if {![llength $groups]} {
        fail "$where: timing group of line [dict get $timing line] has no $type"
    }
    if {[llength $groups] > 1} {
        fail "$where: timing group of line [dict get $timing line] has [llength $groups] $type tables"
    }
    if {[catch {liberty_read::table [lindex $groups 0] $library} table]} {
        fail "$where: $table"
    }
    foreach {index point} [list index_1 $slew_point index_2 $load_point] {
        if {$point >= [llength [dict get $table $index]]} {
            fail "$where: $type has no $index point $point"
        }
    }
    set value [lindex [dict get $table values] $slew_point $load_point]
    if {$value < 0} {
        fail "$where: $type is $value at the delay point, a negative delay"
    }
    list $value [lindex [dict get $table index_1] $slew_point] [lindex [dict get $table index_2] $load_point]
}

# Seven places leave less than 1e-6 ns between the text and the table
proc verilog::number {value} {
    set text [format %.7f $value]
    regsub {0+$} $text {} text
    regsub {\.$} $text {.0} text
    return $text
}

#----------------------------------------------------------------------
# Cells
#----------------------------------------------------------------------

# Input and output pins of a cell, each in file order
proc verilog::ports {cell} {
    set name [lindex [dict get $cell args] 0]
    foreach kind {bus bundle} {
        if {[llength [liberty_read::children $cell $kind]]} {
            fail "cell $name has a $kind group, which this writer does not take"
        }
    }
    set inputs  {}
    set outputs {}
    foreach pin [liberty_read::children $cell pin] {
        set pin_name  [lindex [dict get $pin args] 0]
        set direction [liberty_read::attribute $pin direction {}]
        switch -- $direction {
            input   { lappend inputs $pin_name }
            output  { lappend outputs $pin_name }
            ""      { fail "pin $pin_name of cell $name has no direction" }
            default { fail "pin $pin_name of cell $name has direction $direction, not input or output" }
        }
    }
    list $inputs $outputs
}

# Specify paths of one output, in the order of its timing groups
proc verilog::paths {library cell pin inputs points_name} {
    upvar 1 $points_name points
    set cell_name [lindex [dict get $cell args] 0]
    set output    [lindex [dict get $pin args] 0]
    if {![liberty_read::has_attribute $pin function]} {
        fail "output $output of cell $cell_name has no function"
    }
    set function [parse_function [liberty_read::attribute $pin function] $inputs \
                      "function of pin $output of cell $cell_name"]

    # Arcs in group order
    set arcs {}
    foreach timing [liberty_read::children $pin timing] {
        set related [liberty_read::attribute $timing related_pin {}]
        set where "cell $cell_name pin $output related pin $related"
        if {[llength $related] != 1} {
            fail "cell $cell_name pin $output: timing group of line [dict get $timing line] has related_pin \"$related\", not one pin"
        }
        if {$related ni $inputs} {
            fail "$where: $related is not an input pin"
        }
        set timing_type [liberty_read::attribute $timing timing_type combinational]
        if {$timing_type ne "combinational"} {
            fail "$where: timing_type is $timing_type, and only combinational arcs are written"
        }

        set arc [dict create related $related where $where]
        if {[liberty_read::has_attribute $timing when]} {
            set when [liberty_read::attribute $timing when]
            if {![liberty_read::has_attribute $timing sdf_cond]} {
                fail "$where: when \"$when\" has no sdf_cond"
            }
            dict set arc when      $when
            dict set arc tree      [parse_function $when $inputs "when of $where"]
            dict set arc condition [liberty_read::attribute $timing sdf_cond]
        }
        foreach type {cell_rise cell_fall} {
            lassign [delay $library $timing $type $where] value slew load
            dict set arc $type $value
            if {![info exists points]} {
                set points [list $slew $load]
            } elseif {$slew != [lindex $points 0] || $load != [lindex $points 1]} {
                fail "$where: $type has slew $slew and load $load at the delay point, other tables [join $points { and }]"
            }
        }
        lappend arcs $arc
    }
    set conditioned [lsort -unique [lmap arc $arcs {
        if {![dict exists $arc when]} continue
        dict get $arc related
    }]]
    foreach related $inputs {
        set plain [lmap arc $arcs {
            if {[dict get $arc related] ne $related || [dict exists $arc when]} continue
            set arc
        }]
        if {[llength $plain] > 1} {
            fail "cell $cell_name pin $output related pin $related: [llength $plain] timing groups without when"
        }
    }

    # Conditions agree with when and cover every sensitising state
    foreach related $conditioned {
        foreach vector [vectors $inputs] {
            set flipped [dict replace $vector $related [expr {![dict get $vector $related]}]]
            set sensitive [expr {[evaluate $function $vector] != [evaluate $function $flipped]}]
            set covered 0
            foreach arc $arcs {
                if {[dict get $arc related] ne $related || ![dict exists $arc when]} continue
                set holds     [evaluate [dict get $arc tree] $vector]
                set condition [dict get $arc condition]
                set where     [dict get $arc where]
                if {$holds != [condition_value $condition $vector "sdf_cond of $where"]} {
                    fail "$where: sdf_cond \"$condition\" differs from when \"[dict get $arc when]\" at [state $vector]"
                }
                set covered [expr {$covered || $holds}]
            }
            if {$sensitive && !$covered} {
                fail "cell $cell_name pin $output related pin $related: no when holds at [state $vector], where $output follows $related"
            }
        }
    }

    # An unconditional arc gives way to the conditional arcs of its pin
    set lines {}
    foreach arc $arcs {
        set related [dict get $arc related]
        set delays  "([number [dict get $arc cell_rise]], [number [dict get $arc cell_fall]])"
        if {[dict exists $arc when]} {
            lappend lines "if ([dict get $arc condition]) ($related => $output) = $delays;"
        } elseif {$related ni $conditioned} {
            lappend lines "($related => $output) = $delays;"
        }
    }
    list [render $function] $lines
}

proc verilog::state {vector} {
    join [lmap {pin value} $vector {string cat $pin = $value}] { }
}

proc verilog::module {library cell points_name} {
    upvar 1 $points_name points
    set name [lindex [dict get $cell args] 0]
    lassign [ports $cell] inputs outputs
    set ports [concat $outputs $inputs]

    if {[llength $ports]} {
        set text "module $name ([join $ports {, }]);\n"
    } else {
        set text "module $name;\n"
    }
    foreach pin $outputs {
        append text "    output $pin;\n"
    }
    foreach pin $inputs {
        append text "    input  $pin;\n"
    }

    set assigns {}
    set lines   {}
    foreach pin [liberty_read::children $cell pin] {
        if {[lindex [dict get $pin args] 0] ni $outputs} continue
        lassign [paths $library $cell $pin $inputs points] expression paths
        lappend assigns "    assign [lindex [dict get $pin args] 0] = $expression;"
        lappend lines {*}$paths
    }
    if {[llength $assigns]} {
        append text \n [join $assigns \n] \n
    }
    if {[llength $lines]} {
        append text "\n    specify\n"
        foreach line $lines {
            append text "        $line\n"
        }
        append text "    endspecify\n"
    }
    append text "endmodule\n"
}

#----------------------------------------------------------------------
# File
#----------------------------------------------------------------------

proc verilog::write {library source out} {
    variable slew_point
    variable load_point
    variable capacitance_units
    set time_unit [liberty_read::attribute $library time_unit {}]
    if {$time_unit ne "1ns"} {
        fail "library time_unit is \"$time_unit\", not the 1ns of the timescale"
    }
    set capacitance [liberty_read::attribute $library capacitive_load_unit {}]
    if {![dict exists $capacitance_units $capacitance]} {
        fail "library capacitive_load_unit is \"$capacitance\", not 1 pf or 1 ff"
    }

    set cells [liberty_read::children $library cell]
    if {![llength $cells]} {
        fail "library [join [dict get $library args]] has no cell"
    }
    set modules {}
    foreach cell $cells {
        lappend modules [module $library $cell points]
    }
    if {![info exists points]} {
        fail "library [join [dict get $library args]] has no timing group, so no delay point"
    }
    lassign $points slew load

    set rule [string repeat = 70]
    set text "//$rule\n"
    append text "// [file tail $out]    Generated cell models, not to be edited\n"
    append text "// Written by char/verilog.tcl from $source\n"
    append text "//$rule\n\n"
    append text "`timescale 1ns/1ps\n\n"
    append text "// Delays of library [join [dict get $library args]] are its cell_rise and\n"
    append text "// cell_fall at index_1 point $slew_point, an input slew of $slew ns, and\n"
    append text "// index_2 point $load_point, a load of $load [dict get $capacitance_units $capacitance].\n"
    foreach module $modules {
        append text \n $module
    }
    return $text
}

proc verilog::main {arguments} {
    set usage "usage: tclsh char/verilog.tcl -lib LIBERTY -out FILE"
    set options [options::parse $arguments {-lib -out} {-lib -out} $usage]

    set path    [dict get $options -lib]
    set out     [dict get $options -out]
    set library [liberty_read::parse_file $path]
    files::write_text $out [write $library [file tail $path] $out]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}

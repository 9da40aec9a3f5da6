#======================================================================
# cells.tcl    Cell entries and their logic for characterisation
#======================================================================

namespace eval cells {
    # Functions are written in Liberty's syntax with ! & | ^ and
    # parentheses. Pins are listed in the order of the schematic.
    variable entries {
        scaddle_xor2_2 {
            inputs  {A B}
            outputs {X "(A^B)"}
        }
        scaddle_ha_1 {
            inputs  {A B}
            outputs {S "(A^B)" CO "(A&B)"}
        }
        scaddle_maj3_1 {
            inputs  {A B C}
            outputs {X "(A&B)|(A&C)|(B&C)"}
        }
        scaddle_fa_1 {
            inputs  {A B C}
            outputs {S "(A^B^C)" CO "(A&B)|(A&C)|(B&C)"}
        }
        scaddle_maji3_1 {
            inputs  {A B C}
            outputs {Y "!((A&B)|(A&C)|(B&C))"}
        }
        scaddle_xor3_1 {
            inputs  {A B C}
            outputs {X "(A^B^C)"}
        }
    }
}

proc cells::fail {message} {
    error $message {} CHARACTERISE
}

proc cells::entry {cell} {
    variable entries
    if {![dict exists $entries $cell]} {
        fail "no characterisation entry for cell $cell"
    }
    dict get $entries $cell
}

proc cells::inputs {cell} {
    dict get [entry $cell] inputs
}

proc cells::outputs {cell} {
    dict keys [dict get [entry $cell] outputs]
}

proc cells::function {cell output} {
    dict get [entry $cell] outputs $output
}

#----------------------------------------------------------------------
# Boolean evaluation
#----------------------------------------------------------------------

# Values is a dict of every input of the function, each 0 or 1
proc cells::evaluate {function values} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        fail "function \"$function\" holds a character outside ! & | ^ ( )"
    }
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $function {[value \0]}]
    set expression [subst -nobackslashes -novariables $expression]
    if {[catch {expr $expression} result]} {
        fail "function \"$function\" can't be evaluated: $result"
    }
    return [expr {$result & 1}]
}

proc cells::value {name} {
    upvar 1 values values
    if {![dict exists $values $name]} {
        fail "function names pin $name, which has no value"
    }
    set value [dict get $values $name]
    if {$value ni {0 1}} {
        fail "pin $name has value $value, not 0 or 1"
    }
    return $value
}

# Every assignment of the given pins, the first pin most significant
proc cells::vectors {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set i 0} {$i < $count} {incr i} {
            dict set vector [lindex $pins $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend result $vector
    }
    return $result
}

# A full input vector in the order of the cell's inputs
proc cells::ordered {cell vector} {
    set result {}
    foreach input [inputs $cell] {
        if {![dict exists $vector $input]} {
            fail "vector \"$vector\" of $cell has no value for $input"
        }
        dict set result $input [dict get $vector $input]
    }
    return $result
}

#----------------------------------------------------------------------
# Arcs
#----------------------------------------------------------------------

# Side states of a related pin that switch the output, each with its
# sense: positive when the output follows the pin.
proc cells::sensitising {cell pin output} {
    set function [function $cell $output]
    set side [lsearch -all -inline -not -exact [inputs $cell] $pin]
    set result {}
    foreach state [vectors $side] {
        set low  [evaluate $function [dict merge $state [dict create $pin 0]]]
        set high [evaluate $function [dict merge $state [dict create $pin 1]]]
        if {$low != $high} {
            lappend result $state [expr {$high ? "positive" : "negative"}]
        }
    }
    return $result
}

# States in which the pin switches at least one output
proc cells::switching_states {cell pin} {
    set side [lsearch -all -inline -not -exact [inputs $cell] $pin]
    set result {}
    foreach state [vectors $side] {
        foreach output [outputs $cell] {
            if {[dict exists [sensitising $cell $pin $output] $state]} {
                lappend result $state
                break
            }
        }
    }
    return $result
}

# The arcs of one pin and output. Each sensitising state conducts
# through its own transistors, so where there are several, each gets a
# conditional arc beside the default arc that holds them all.
proc cells::arcs {cell pin output} {
    set states [sensitising $cell $pin $output]
    if {![dict size $states]} {
        return {}
    }
    set senses [lsort -unique [dict values $states]]
    set sense [expr {[llength $senses] == 1 ? "[lindex $senses 0]_unate" : "non_unate"}]
    set result [list [dict create when {} sense $sense states [dict keys $states]]]
    if {[dict size $states] == 1} {
        return $result
    }
    dict for {state state_sense} $states {
        lappend result [dict create when [list $state] sense ${state_sense}_unate states [list $state]]
    }
    return $result
}

#----------------------------------------------------------------------
# Conditions
#----------------------------------------------------------------------

proc cells::when_text {states} {
    set terms {}
    foreach state $states {
        set literals [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}]
        lappend terms [join $literals &]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    join [lmap term $terms {
        expr {[string first & $term] >= 0 ? "($term)" : $term}
    }] |
}

proc cells::sdf_text {states} {
    set terms {}
    foreach state $states {
        set literals [lmap {pin value} $state {format "(%s == 1'b%d)" $pin $value}]
        lappend terms [join $literals " && "]
    }
    if {[llength $terms] == 1} {
        set term [lindex $terms 0]
        return [expr {[llength [dict keys [lindex $states 0]]] > 1 ? "($term)" : $term}]
    }
    join [lmap term $terms {format "(%s)" $term}] " || "
}

proc cells::state_name {state} {
    if {![dict size $state]} {
        return none
    }
    join [lmap {pin value} $state {format "%s%d" $pin $value}] _
}

#======================================================================
# pininfo.tcl    Port directions from a CDL .PININFO line
#======================================================================

namespace eval pininfo {

    # .PININFO code and Magic port class
    variable classes {
        I input
        O output
        B inout
    }

    # Supply names and their Magic port use; other ports are signals
    variable supplies {
        VDD power
        VSS ground
    }
}

# Port name -> {class use}, in the order of the .PININFO line
proc pininfo::ports {path cell} {
    variable classes
    variable supplies
    if {![file isfile $path]} {
        error "$path not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set inside 0
    set found  0
    set result [dict create]
    set number 0
    foreach text $lines {
        incr number
        set words [regexp -all -inline {\S+} $text]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$first eq ".ENDS"} {
            set inside 0
        } elseif {$inside && $first eq "*.PININFO"} {
            if {$found} {
                error "$path:$number: second .PININFO line in subcircuit $cell"
            }
            set found 1
            foreach entry [lrange $words 1 end] {
                if {![regexp {^([^:]+):(.)$} $entry - name code]
                        || ![dict exists $classes [string toupper $code]]} {
                    error "$path:$number: pin entry \"$entry\" is not NAME:I, NAME:O or NAME:B"
                }
                if {[dict exists $result $name]} {
                    error "$path:$number: pin $name is listed twice"
                }
                set use signal
                if {[dict exists $supplies $name]} {
                    set use [dict get $supplies $name]
                }
                dict set result $name [list [dict get $classes [string toupper $code]] $use]
            }
        }
    }
    if {!$found} {
        error "$path: no .PININFO line in subcircuit $cell"
    }
    if {![dict size $result]} {
        error "$path: the .PININFO line of subcircuit $cell lists no pin"
    }
    return $result
}

#======================================================================
# nearest_kit_netlist.tcl    Kit-cell wrappers of the nearest kit comparison
#======================================================================

namespace eval nearest_kit_netlist {
    variable rails {VDD VSS}
}

proc nearest_kit_netlist::fail {message} {
    error $message {} STUDY
}

#----------------------------------------------------------------------
# Yosys mapping
#----------------------------------------------------------------------

# The netlist that study/kit_mapping.tcl writes beside its statistics
proc nearest_kit_netlist::map_function {verilog function library scratch} {
    file mkdir $scratch
    if {[catch {kit_mapping::map_function $verilog $function $library $scratch} message]} {
        fail $message
    }
    set netlist [file join $scratch $function.v]
    if {![file isfile $netlist]} {
        fail "yosys wrote no netlist for $function at $netlist"
    }
    return $netlist
}

#----------------------------------------------------------------------
# Structural Verilog
#----------------------------------------------------------------------

# Ports and cell instances of one module of a netlist that Yosys wrote
# with write_verilog -noattr. Anything past single-bit ports, wires and
# instances with named connections fails, so no cell can be dropped.
proc nearest_kit_netlist::read_structural {text module source} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text {} text
    set found 0
    set ports {}
    set directions {}
    set instances {}
    foreach statement [split $text \;] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {$statement eq {}} {
            continue
        }

        # Module header and end
        if {[regexp {^(?:endmodule )?module ([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$} $statement - name list]} {
            if {$found} {
                fail "$source holds module $name after $module"
            }
            if {$name ne $module} {
                fail "$source holds module $name, not $module"
            }
            set found 1
            set ports [lmap port [split $list ,] {string trim $port}]
            continue
        }
        if {!$found} {
            fail "$source: \"$statement\" before module $module"
        }
        if {$statement eq "endmodule"} {
            set found 2
            continue
        }

        # Declarations
        if {[regexp {^(input|output|wire) ([A-Za-z_][A-Za-z0-9_]*)$} $statement - kind name]} {
            if {$kind ne "wire"} {
                dict set directions $name $kind
            }
            continue
        }

        # Cell instance
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) ([A-Za-z_][A-Za-z0-9_]*) \((.*)\)$} $statement - type name body]} {
            set connections {}
            foreach connection [split $body ,] {
                if {![regexp {^\s*\.([A-Za-z_][A-Za-z0-9_]*)\(([A-Za-z_][A-Za-z0-9_]*)\)\s*$} $connection - pin net]} {
                    fail "$source: instance $name of $type has the connection \"[string trim $connection]\", which this reader does not take"
                }
                if {[dict exists $connections $pin]} {
                    fail "$source: instance $name connects pin $pin twice"
                }
                dict set connections $pin $net
            }
            lappend instances [list $type $name $connections]
            continue
        }
        fail "$source: cannot read \"$statement\""
    }
    if {$found != 2} {
        fail "$source holds no complete module $module"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail "$source: port $port of $module has no direction"
        }
    }
    if {![llength $instances]} {
        fail "$source: module $module holds no cell"
    }
    dict create ports $ports directions $directions instances $instances
}

# Instances as type and named connections, with the module's ports
# renamed to the cell's pins
proc nearest_kit_netlist::rename {instances names} {
    lmap instance $instances {
        lassign $instance type name connections
        set renamed {}
        dict for {pin net} $connections {
            if {[dict exists $names $net]} {
                set net [dict get $names $net]
            }
            dict set renamed $pin $net
        }
        list $type $renamed
    }
}

#----------------------------------------------------------------------
# Wrapper subcircuit
#----------------------------------------------------------------------

# Kit is a dict of each kit cell to its netlist path and ports. Nets
# inside the wrapper take the prefix w_, clear of every pin name.
proc nearest_kit_netlist::wrapper {name ports instances kit generator} {
    variable rails
    set lines [list "* $name, written by $generator" ""]
    foreach cell [lsort -unique [lmap instance $instances {lindex $instance 0}]] {
        if {![dict exists $kit $cell]} {
            fail "$name uses $cell, which has no extracted netlist in the comparison"
        }
        lappend lines ".include [dict get $kit $cell path]"
    }
    lappend lines "" ".subckt $name [join $ports { }]"

    set index 0
    foreach instance $instances {
        lassign $instance cell connections
        set nodes {}
        foreach port [dict get $kit $cell ports] {
            if {$port in $rails} {
                lappend nodes $port
            } elseif {![dict exists $connections $port]} {
                fail "$name: the $cell of instance $index leaves its pin $port open"
            } else {
                set net [dict get $connections $port]
                lappend nodes [expr {$net in $ports ? $net : "w_$net"}]
            }
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $kit $cell ports]} {
                fail "$name: the $cell of instance $index has no pin $pin"
            }
        }
        lappend lines "x$index [join $nodes { }] $cell"
        incr index
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

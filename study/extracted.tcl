#======================================================================
# extracted.tcl    Stages of an extracted cell and rewired copies
#======================================================================

namespace eval extracted {
    variable rails  {VDD VSS}
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
}

proc extracted::fail {message} {
    error $message {} STUDY
}

# Magic names the pieces of a net NET__suffix once resistance is
# extracted, so every piece shares the name before the first "__"
proc extracted::base {node} {
    set cut [string first __ $node]
    if {$cut <= 0} {
        return $node
    }
    string range $node 0 [expr {$cut - 1}]
}

#----------------------------------------------------------------------
# Reading
#----------------------------------------------------------------------

proc extracted::parse {text cell source} {
    variable models
    set ports {}
    set devices {}
    set others {}
    set inside 0
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            fail "$source line $number continues a line, which this reader does not take"
        }
        set words [regexp -all -inline {\S+} $line]
        set head  [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            set ended 1
            break
        }
        switch -- [string index $head 0] {
            x {
                if {[llength $words] < 6} {
                    fail "$source line $number: device with fewer than four terminals"
                }
                set model [lindex $words 5]
                if {![dict exists $models $model]} {
                    fail "$source line $number: device model $model is neither an nmos nor a pmos of the kit"
                }
                lappend devices [dict create \
                    name  [lindex $words 0] \
                    d     [lindex $words 1] \
                    g     [lindex $words 2] \
                    s     [lindex $words 3] \
                    b     [lindex $words 4] \
                    model $model \
                    type  [dict get $models $model] \
                    rest  [lrange $words 6 end]]
            }
            r - c {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    fail "$source line $number: parasitic element not of the form NAME NODE NODE VALUE"
                }
                lappend others $line
            }
            default {
                fail "$source line $number: element [lindex $words 0] is not read by the study"
            }
        }
    }
    if {!$inside} {
        fail "$source holds no .subckt $cell"
    }
    if {!$ended} {
        fail "$source has no .ends for $cell"
    }
    if {![llength $devices]} {
        fail "$source holds no device in $cell"
    }
    dict create cell $cell ports $ports devices $devices others $others source $source
}

proc extracted::read {path cell} {
    if {![file isfile $path]} {
        fail "extracted netlist $path not found"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    parse $text $cell $path
}

#----------------------------------------------------------------------
# Stages
#----------------------------------------------------------------------

# A stage is a channel-connected group of devices: those joined through
# drain or source on any net other than a rail. Its output is the one
# net of the group that reaches a gate outside it or a port.
proc extracted::stages {parsed} {
    variable rails
    set devices [dict get $parsed devices]
    set count   [llength $devices]

    for {set i 0} {$i < $count} {incr i} {
        set group($i) $i
    }
    set owner [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set device [lindex $devices $i]
        foreach terminal {d s} {
            set net [base [dict get $device $terminal]]
            if {$net in $rails} {
                continue
            }
            if {[dict exists $owner $net]} {
                union group $i [dict get $owner $net]
            } else {
                dict set owner $net $i
            }
        }
    }

    set members [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend members [find group $i] $i
    }

    set ports [lmap port [dict get $parsed ports] {
        if {$port in $rails} continue
        set port
    }]
    set stages {}
    dict for {root indices} $members {
        set channel {}
        set inputs {}
        set names {}
        foreach i $indices {
            set device [lindex $devices $i]
            lappend names [dict get $device name]
            foreach terminal {d s} {
                set net [base [dict get $device $terminal]]
                if {$net ni $rails && $net ni $channel} {
                    lappend channel $net
                }
            }
            set gate [base [dict get $device g]]
            if {$gate ni $inputs} {
                lappend inputs $gate
            }
        }
        set outputs {}
        foreach net $channel {
            if {$net in $ports} {
                lappend outputs $net
                continue
            }
            for {set i 0} {$i < $count} {incr i} {
                if {$i ni $indices && [base [dict get [lindex $devices $i] g]] eq $net} {
                    lappend outputs $net
                    break
                }
            }
        }
        if {[llength $outputs] != 1} {
            fail "[dict get $parsed source]: the stage of devices [join $names {, }] has outputs\
                \"[join $outputs { }]\", not one"
        }
        foreach rail $rails {
            if {$rail in $inputs} {
                fail "[dict get $parsed source]: a gate of the stage driving [lindex $outputs 0] is tied to $rail"
            }
        }
        lappend stages [dict create \
            output  [lindex $outputs 0] \
            inputs  [lsort $inputs] \
            devices $names]
    }
    order $stages [lindex [pins $parsed $stages] 0]
}

# Input pins and stage-driven output pins of the cell, in port order
proc extracted::pins {parsed stages} {
    variable rails
    set driven [lmap stage $stages {dict get $stage output}]
    set inputs {}
    set outputs {}
    foreach port [dict get $parsed ports] {
        if {$port in $rails} {
            continue
        }
        if {$port in $driven} {
            lappend outputs $port
        } else {
            lappend inputs $port
        }
    }
    list $inputs $outputs
}

proc extracted::find {groupName i} {
    upvar 1 $groupName group
    while {$group($i) != $i} {
        set group($i) $group($group($i))
        set i $group($i)
    }
    return $i
}

proc extracted::union {groupName i j} {
    upvar 1 $groupName group
    set a [find group $i]
    set b [find group $j]
    if {$a != $b} {
        set group([expr {max($a, $b)}]) [expr {min($a, $b)}]
    }
}

# Stages in signal order, each after the stages that drive its inputs
proc extracted::order {stages pins} {
    set known $pins
    set ordered {}
    while {[llength $stages]} {
        set left {}
        set moved 0
        foreach stage $stages {
            set ready 1
            foreach input [dict get $stage inputs] {
                if {$input ni $known} {
                    set ready 0
                }
            }
            if {$ready} {
                lappend ordered $stage
                lappend known [dict get $stage output]
                set moved 1
            } else {
                lappend left $stage
            }
        }
        if {!$moved} {
            fail "stages driving [join [lmap stage $left {dict get $stage output}] {, }] form a loop\
                or read a net that nothing drives"
        }
        set stages $left
    }
    return $ordered
}

proc extracted::stage {stages output} {
    foreach stage $stages {
        if {[dict get $stage output] eq $output} {
            return $stage
        }
    }
    fail "no stage drives $output"
}

#----------------------------------------------------------------------
# Rewired copies
#----------------------------------------------------------------------

# A copy of the cell under another name, with the gate of each device
# that gate_of names moved to another node, extra ports after the
# cell's own and extra lines before .ends
proc extracted::variant {parsed name gate_of extra_ports extra_lines} {
    # ngspice folds node names to lower case
    set nodes [string tolower [dict keys [nodes $parsed]]]
    foreach port $extra_ports {
        if {[string tolower $port] in $nodes} {
            fail "[dict get $parsed source] already holds a node $port"
        }
    }
    set lines [list ".subckt $name [join [concat [dict get $parsed ports] $extra_ports] { }]"]
    foreach device [dict get $parsed devices] {
        set gate [dict get $device g]
        if {[dict exists $gate_of [dict get $device name]]} {
            set gate [dict get $gate_of [dict get $device name]]
        }
        lappend lines [join [concat [dict get $device name] [dict get $device d] $gate [dict get $device s] \
            [dict get $device b] [dict get $device model] [dict get $device rest]] { }]
    }
    lappend lines {*}[dict get $parsed others] {*}$extra_lines ".ends $name"
    join $lines \n
}

proc extracted::nodes {parsed} {
    set nodes [dict create]
    foreach port [dict get $parsed ports] {
        dict set nodes $port 1
    }
    foreach device [dict get $parsed devices] {
        foreach terminal {d g s b} {
            dict set nodes [dict get $device $terminal] 1
        }
    }
    foreach line [dict get $parsed others] {
        foreach node [lrange [regexp -all -inline {\S+} $line] 1 2] {
            dict set nodes $node 1
        }
    }
    return $nodes
}

proc extracted::output_node {parsed stage} {
    set output [dict get $stage output]
    if {![dict exists [nodes $parsed] $output]} {
        fail "[dict get $parsed source] holds pieces of net $output but no node of that name"
    }
    return $output
}

# The stage's devices on one input net take their gate from the port
# sweep, and the port stage_out is the stage's output net through a
# 0 V source named vstage_out
proc extracted::cut {parsed stage input name} {
    if {$input ni [dict get $stage inputs]} {
        fail "$input is not an input of the stage driving [dict get $stage output]"
    }
    set gate_of [dict create]
    foreach device [dict get $parsed devices] {
        if {[dict get $device name] in [dict get $stage devices] && [base [dict get $device g]] eq $input} {
            dict set gate_of [dict get $device name] sweep
        }
    }
    variant $parsed $name $gate_of {sweep stage_out} [list "vstage_out stage_out [output_node $parsed $stage] 0"]
}

# Every device of the stage held off, the nmos gates at VSS and the
# pmos gates at VDD, with its output net on the port node
proc extracted::isolate {parsed stage name} {
    set gate_of [dict create]
    foreach device [dict get $parsed devices] {
        if {[dict get $device name] in [dict get $stage devices]} {
            dict set gate_of [dict get $device name] [expr {[dict get $device type] eq "nmos" ? "VSS" : "VDD"}]
        }
    }
    variant $parsed $name $gate_of node [list "vnode node [output_node $parsed $stage] 0"]
}

#----------------------------------------------------------------------
# Logic
#----------------------------------------------------------------------

# Output of a stage for logic values on its inputs: an nmos conducts at
# 1 and a pmos at 0, and the output takes the one rail that it reaches
proc extracted::evaluate {parsed stage values} {
    set output [dict get $stage output]
    set links [dict create]
    foreach device [dict get $parsed devices] {
        if {[dict get $device name] ni [dict get $stage devices]} {
            continue
        }
        set gate [base [dict get $device g]]
        if {![dict exists $values $gate]} {
            fail "no logic value for $gate, an input of the stage driving $output"
        }
        set on [expr {[dict get $values $gate] == ([dict get $device type] eq "nmos")}]
        if {$on} {
            set d [base [dict get $device d]]
            set s [base [dict get $device s]]
            dict lappend links $d $s
            dict lappend links $s $d
        }
    }
    set reached [list $output]
    set queue [list $output]
    while {[llength $queue]} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {$net in {VDD VSS} || ![dict exists $links $net]} {
            continue
        }
        foreach next [dict get $links $net] {
            if {$next ni $reached} {
                lappend reached $next
                lappend queue $next
            }
        }
    }
    set high [expr {"VDD" in $reached}]
    set low  [expr {"VSS" in $reached}]
    if {$high == $low} {
        set state [expr {$high ? "reaches both rails" : "floats"}]
        fail "the stage driving $output $state at [join [lmap {net value} $values {string cat $net = $value}] { }]"
    }
    return $high
}

# Logic value of every stage output for values on the pins
proc extracted::logic {parsed stages values} {
    foreach stage $stages {
        dict set values [dict get $stage output] [evaluate $parsed $stage $values]
    }
    return $values
}

# Inputs whose devices lie on a conducting path from the stage's output
# to the rail that it reaches. A device that conducts into a branch
# whose far end is off is left out.
proc extracted::path_inputs {parsed stage values} {
    set output [dict get $stage output]
    set rail [expr {[evaluate $parsed $stage $values] ? "VDD" : "VSS"}]
    set links {}
    foreach device [dict get $parsed devices] {
        if {[dict get $device name] ni [dict get $stage devices]} {
            continue
        }
        set gate [base [dict get $device g]]
        if {[dict get $values $gate] == ([dict get $device type] eq "nmos")} {
            lappend links [list [base [dict get $device d]] [base [dict get $device s]] $gate]
        }
    }
    set from_output [lsearch -all -inline -not -regexp [reach $links $output {VDD VSS}] {^(VDD|VSS)$}]
    set from_rail   [lsearch -all -inline -not -exact [reach $links $rail [list $output VDD VSS]] $output]
    set inputs {}
    foreach link $links {
        lassign $link a b gate
        if {($a in $from_output && $b in $from_rail) || ($b in $from_output && $a in $from_rail)} {
            lappend inputs $gate
        }
    }
    lsort -unique $inputs
}

# Nets reached from a start over links, stop nets included but never
# passed through
proc extracted::reach {links start stops} {
    set reached [list $start]
    set queue [list $start]
    while {[llength $queue]} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {$net ne $start && $net in $stops} {
            continue
        }
        foreach link $links {
            lassign $link a b
            foreach {here there} [list $a $b $b $a] {
                if {$here eq $net && $there ni $reached} {
                    lappend reached $there
                    lappend queue $there
                }
            }
        }
    }
    return $reached
}

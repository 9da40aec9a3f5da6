#======================================================================
# write_lef.tcl    Raw LEF of each cell from its GDS
#======================================================================
# Cells are the words after this script's name on Magic's command line.

namespace eval write_lef {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]

    # Row cell properties, which a GDS round trip does not keep
    variable properties {
        LEFclass    CORE
        LEFsite     CoreSite
        LEFsymmetry {X Y}
    }
}

source [file join $write_lef::root layout pininfo.tcl]

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc write_lef::cells {words} {
    variable script
    set index -1
    for {set i 0} {$i < [llength $words]} {incr i} {
        if {[file normalize [lindex $words $i]] eq $script} {
            set index $i
        }
    }
    if {$index < 0} {
        error "script name [file tail $script] not found on the magic command line"
    }
    set names [lrange $words [expr {$index + 1}] end]
    if {![llength $names]} {
        error "no cell given: usage magic -dnull -noconsole -rcfile <kit magicrc> layout/write_lef.tcl CELL ..."
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "cell name \"$name\" is not a plain identifier"
        }
    }
    return $names
}

#----------------------------------------------------------------------
# One cell
#----------------------------------------------------------------------

# A GDS keeps no port class or use, so both come from the schematic's
# .PININFO line. -nomaster leaves GatPoly out of pins and obstructions,
# and with no -hide or -pinonly OBS carries the real Metal1 and Metal2.
proc write_lef::write_cell {name} {
    variable root
    variable properties
    set gds [file join $root build gds $name.gds]
    set cdl [file join $root build cdl $name.cdl]
    set lef [file join $root build lef raw $name.lef]

    if {![file isfile $gds]} {
        error "$gds not found"
    }
    set ports [pininfo::ports $cdl $name]
    file mkdir [file dirname $lef]
    file delete $lef

    # GDS read
    gds read $gds
    if {$name ni [cellname list allcells]} {
        error "$gds holds no cell named $name"
    }
    load $name
    if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
        error "$gds: cell $name has no FIXED_BBOX boundary"
    }
    foreach {key value} $properties {
        property $key $value
    }

    # Port class, use and shape; the port command needs a box
    box 0 0 0 0
    set index [port first]
    if {$index < 0} {
        error "$gds: cell $name has no port"
    }
    set drawn {}
    while {$index >= 0} {
        set port [port $index name]
        if {![dict exists $ports $port]} {
            error "$gds: port $port of $name is not on the .PININFO line of $cdl"
        }
        lappend drawn $port
        lassign [dict get $ports $port] class use
        port $index class $class
        port $index use $use
        if {$use in {power ground}} {
            port $index shape abutment
        }
        set index [port $index next]
    }
    foreach port [dict keys $ports] {
        if {$port ni $drawn} {
            error "$gds: port $port on the .PININFO line of $cdl is not drawn in $name"
        }
    }

    # Abstract
    lef write $lef -nomaster
    if {![file isfile $lef] || [file size $lef] == 0} {
        error "magic wrote no LEF for $name at $lef"
    }
    puts "write_lef: wrote $lef"
}

#----------------------------------------------------------------------
# Main
#----------------------------------------------------------------------

if {[catch {
    foreach cell [write_lef::cells $argv] {
        write_lef::write_cell $cell
    }
} message]} {
    puts stderr "write_lef: $message"
    exit 1
}
exit 0

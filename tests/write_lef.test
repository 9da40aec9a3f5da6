#======================================================================
# write_lef.test    Tests of the raw LEF writer run in Magic
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases write_lef]
set cell    scaddle_maj3_1
set scratch [file join /tmp write_lef_test_[pid]]
file delete -force $scratch
file mkdir $scratch

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

# write_lef.tcl finds build/ from its own path, so each tree is a
# scratch repository holding copies of the named layout scripts
proc tree {name scripts} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir [file join $folder layout]
    foreach script $scripts {
        file copy [file join $root layout $script] [file join $folder layout]
    }
    return $folder
}

# Exit status and output of one Magic run with folder as the working
# folder. A missing Magic or magicrc is an error, so the tests fail.
proc run_magic {folder script args} {
    global magicrc
    if {[auto_execok magic] eq {}} {
        error "magic not found on PATH"
    }
    if {![file isfile $magicrc]} {
        error "kit magicrc not found at $magicrc"
    }
    set here [pwd]
    cd $folder
    set status 0
    try {
        if {[catch {exec timeout 120 magic -dnull -noconsole -rcfile $magicrc $script {*}$args < /dev/null 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] end]
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                set status crash
            }
        }
    } finally {
        cd $here
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
}

# The cell's GDS is drawn once, by the first test that needs it, and
# a failed drawing fails every later test with the same message
proc built_tree {} {
    global cell scratch layout_result
    set folder [file join $scratch built]
    if {![info exists layout_result]} {
        set gds [file join $folder build gds $cell.gds]
        set layout_result [list ok $folder]
        if {[catch {
            tree built [list write_lef.tcl pininfo.tcl row.tcl kit_edges.tcl $cell.tcl]
            lassign [run_magic $folder [file join $folder layout $cell.tcl]] status output
            if {$status ne 0 || ![file isfile $gds]} {
                error "layout of $cell ended with status $status and no GDS:\n[join [lrange [split $output \n] end-9 end] \n]"
            }
        } message]} {
            set layout_result [list error $message]
        }
    }
    lassign $layout_result outcome value
    if {$outcome ne "ok"} {
        error $value
    }
    return $value
}

# The case netlist, with one text replaced if given, as the tree's CDL
proc place_cdl {folder {from {}} {to {}}} {
    global cases cell
    set data [slurp [file join $cases $cell.cdl]]
    if {$from ne {}} {
        if {[string first $from $data] < 0} {
            error "\"$from\" not found in [file join $cases $cell.cdl]"
        }
        set data [string map [list $from $to] $data]
    }
    spill [file join $folder build cdl $cell.cdl] $data
}

# Exit status and the writer's own lines of one write_lef.tcl run
proc write_lef {folder args} {
    lassign [run_magic $folder [file join $folder layout write_lef.tcl] {*}$args] status output
    list $status [join [regexp -all -inline -line {^write_lef: .*$} $output] \n]
}

proc raw_lef {folder} {
    global cell
    file join $folder build lef raw $cell.lef
}

# Direction, use and shape of each pin, in file order
proc pin_fields {path} {
    set pins [dict create]
    set pin  {}
    foreach line [split [slurp $path] \n] {
        lassign [regexp -all -inline {\S+} $line] keyword value
        if {$keyword eq "PIN"} {
            set pin $value
            dict set pins $pin {}
        } elseif {$keyword eq "END" && $value eq $pin} {
            set pin {}
        } elseif {$pin ne {} && $keyword in {DIRECTION USE SHAPE}} {
            dict lappend pins $pin $keyword $value
        }
    }
    return $pins
}

#----------------------------------------------------------------------
# Normal cell
#----------------------------------------------------------------------

test lef-1.1 {supply pins abut and pins take their classes from .PININFO} -body {
    set folder [built_tree]
    place_cdl $folder
    file delete [raw_lef $folder]
    set result [write_lef $folder $cell]
    if {[lindex $result 0] ne 0} {
        return $result
    }
    pin_fields [raw_lef $folder]
} -result {X {DIRECTION OUTPUT USE SIGNAL} A {DIRECTION INPUT USE SIGNAL} B {DIRECTION INPUT USE SIGNAL} C {DIRECTION INPUT USE SIGNAL} VDD {DIRECTION INOUT USE POWER SHAPE ABUTMENT} VSS {DIRECTION INOUT USE GROUND SHAPE ABUTMENT}}

#----------------------------------------------------------------------
# Broken input
#----------------------------------------------------------------------

test input-2.1 {port missing from .PININFO fails and leaves no raw LEF} -body {
    set folder [built_tree]
    place_cdl $folder " C:I" ""
    spill [raw_lef $folder] "stale\n"
    list {*}[write_lef $folder $cell] [file exists [raw_lef $folder]]
} -match glob -result {1 {write_lef: */built/build/gds/scaddle_maj3_1.gds: port C of scaddle_maj3_1 is not on the .PININFO line of */built/build/cdl/scaddle_maj3_1.cdl} 0}

test input-2.2 {missing GDS fails} -body {
    set folder [tree bare {write_lef.tcl pininfo.tcl}]
    place_cdl $folder
    write_lef $folder $cell
} -match glob -result {1 {write_lef: */bare/build/gds/scaddle_maj3_1.gds not found}}

test input-2.3 {port on .PININFO but not drawn fails and leaves no raw LEF} -body {
    set folder [built_tree]
    place_cdl $folder " C:I" " C:I D:I"
    spill [raw_lef $folder] "stale\n"
    list {*}[write_lef $folder $cell] [file exists [raw_lef $folder]]
} -match glob -result {1 {write_lef: */built/build/gds/scaddle_maj3_1.gds: port D on the .PININFO line of */built/build/cdl/scaddle_maj3_1.cdl is not drawn in scaddle_maj3_1} 0}

file delete -force $scratch
cleanupTests

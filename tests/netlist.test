#======================================================================
# netlist.test    Tests of the CDL export cells/netlist.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root cells netlist.tcl]
set cell    scaddle_xor2_2
set scratch [file join /tmp netlist_test_[pid]]
file delete -force $scratch
file mkdir $scratch

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

# The export writes beside its own folder, so each case runs a copy of
# the script in a tree of its own under the scratch folder.
proc tree {name cells} {
    global scratch script root
    set top [file join $scratch $name]
    file mkdir [file join $top cells]
    file copy $script [file join $top cells netlist.tcl]
    foreach cell $cells {
        file copy [file join $root cells $cell] [file join $top cells $cell]
    }
    return $top
}

# Exit code and output of one netlist.tcl run, with env changes given as pairs
proc run_netlist {top args} {
    set saved [dict create]
    foreach {name value} $args {
        dict set saved $name $::env($name)
        set ::env($name) $value
    }
    try {
        run_script [file join $top cells netlist.tcl]
    } finally {
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}

# A copy of the cell under a new name, with the first match of pattern
# in its schematic replaced
proc renamed_cell {top name {pattern {}} {replacement {}}} {
    global root cell
    set folder [file join $top cells $name]
    file mkdir $folder
    file copy [file join $root cells $cell $cell.sym] [file join $folder $name.sym]
    set schematic [slurp [file join $root cells $cell $cell.sch]]
    if {$pattern ne {}} {
        regsub $pattern $schematic $replacement schematic
    }
    spill [file join $folder $name.sch] $schematic
}

#----------------------------------------------------------------------
# Export
#----------------------------------------------------------------------

test export-1.1 {cell exported with its ports and every device} -body {
    set top [tree first [list $cell]]
    set result [run_netlist $top]
    set lines [split [slurp [file join $top build cdl $cell.cdl]] \n]
    set devices [regexp -all {sg13g2_pr/sg13_lv_[np]mos\.sym} [slurp [file join $root cells $cell $cell.sch]]]
    list $result [lindex $lines 0] [lindex $lines end-1] \
        [expr {$devices > 0 && [llength [lsearch -all -glob $lines M*]] == $devices}]
} -match glob -result {{0 {netlist.tcl: wrote */first/build/cdl/scaddle_xor2_2.cdl}} {.SUBCKT scaddle_xor2_2 X A B VDD VSS} .ENDS 1}

test export-1.2 {no sch_path line and no checkout path in the netlist} -body {
    set data [slurp [file join $scratch first build cdl $cell.cdl]]
    list [string match "*sch_path*" $data] [string match "*$scratch*" $data]
} -result {0 0}

test export-1.3 {two checkouts at different paths give the same netlist} -body {
    set top [tree second_checkout [list $cell]]
    run_netlist $top
    expr {[slurp [file join $top build cdl $cell.cdl]] eq [slurp [file join $scratch first build cdl $cell.cdl]]}
} -result 1

test export-1.4 {export runs with HOME unset} -body {
    set top [tree homeless [list $cell]]
    set saved $env(HOME)
    unset env(HOME)
    try {
        run_netlist $top
    } finally {
        set env(HOME) $saved
    }
} -match glob -result {0 {netlist.tcl: wrote */homeless/build/cdl/scaddle_xor2_2.cdl}}

#----------------------------------------------------------------------
# Broken input
#----------------------------------------------------------------------

test input-2.1 {a cell without a symbol beside a good one fails and names it} -body {
    set top [tree mixed [list $cell]]
    file mkdir [file join $top cells nokit_cell]
    file copy [file join $root cells $cell $cell.sch] [file join $top cells nokit_cell nokit_cell.sch]
    list [run_netlist $top] [file exists [file join $top build cdl nokit_cell.cdl]]
} -match glob -result {{1 {netlist.tcl: wrote */mixed/build/cdl/scaddle_xor2_2.cdl
netlist.tcl: no symbol beside the schematic of nokit_cell, so no netlist was written for it}} 0}

test input-2.2 {a tree without schematics fails} -body {
    run_netlist [tree empty {}]
} -match glob -result {1 {netlist.tcl: no schematic under */empty/cells/*/}}

test input-2.3 {symbol missing from the kit fails and leaves no netlist} -body {
    set top [tree missing {}]
    renamed_cell $top nokit_cell {sg13_lv_pmos\.sym} nokit_pmos.sym
    list [run_netlist $top] [file exists [file join $top build cdl nokit_cell.cdl]]
} -match glob -result {{1 {*nokit_pmos*IS MISSING*
netlist.tcl: nokit_cell uses symbols that xschem could not find}} 0}

test input-2.4 {garbled schematic fails} -body {
    set top [tree garbled {}]
    renamed_cell $top nokit_cell
    spill [file join $top cells nokit_cell nokit_cell.sch] "v \{xschem version=3.4.7\n"
    run_netlist $top
} -match glob -result {1 {*netlist.tcl: xschem failed on */garbled/cells/nokit_cell/nokit_cell.sch}}

test input-2.5 {xschem missing from PATH fails} -body {
    run_netlist [tree no_xschem [list $cell]] PATH /usr/bin:/bin
} -result {1 {netlist.tcl: xschem is not on PATH}}

test input-2.6 {kit missing under PDK_ROOT fails} -body {
    run_netlist [tree no_kit [list $cell]] PDK_ROOT [file join $scratch nokit]
} -match glob -result {1 {netlist.tcl: kit xschemrc not found at */nokit/ihp-sg13g2/libs.tech/xschem/xschemrc}}

file delete -force $scratch
cleanupTests

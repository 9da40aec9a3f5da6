#======================================================================
# netlist.tcl    CDL netlists of the cell schematics for LVS
#======================================================================

set cells_dir [file dirname [file normalize [info script]]]
set out_dir   [file join [file dirname $cells_dir] build cdl]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem xschemrc]

# lvs_netlist selects the symbols' lvs_format lines (M devices, no X
# prefix) and, with top_is_subckt, wraps the cell in .SUBCKT/.ENDS with
# the port order of the cell's own symbol.
set settings {set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; set uppercase_subckt 1}

proc fail {message} {
    error $message {} NETLIST
}

proc slurp {path} {
    set handle [open $path r]
    set data [read $handle]
    close $handle
    return $data
}

#----------------------------------------------------------------------
# One cell
#----------------------------------------------------------------------

proc export_cell {schematic scratch} {
    global out_dir rcfile settings
    set cell    [file rootname [file tail $schematic]]
    set log     [file join $scratch $cell.log]
    set netlist [file join $scratch out $cell.cdl]
    file delete [file join $out_dir $cell.cdl]

    # xschem run
    if {[catch {
        exec xschem -n -s -q -x -r --rcfile $rcfile --tcl $settings \
            -o [file join $scratch out] -N $cell.cdl $schematic < /dev/null >& $log
    }]} {
        puts -nonewline stderr [slurp $log]
        fail "xschem failed on $schematic"
    }

    # output checks
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        puts -nonewline stderr [slurp $log]
        fail "xschem wrote no netlist for $cell"
    }
    set lines [split [slurp $netlist] \n]
    if {[lsearch -exact $lines ".SUBCKT $cell"] < 0 && [lsearch -glob $lines ".SUBCKT $cell *"] < 0} {
        puts -nonewline stderr [slurp $log]
        fail "no .SUBCKT $cell line in the netlist of $schematic"
    }
    set missing [lsearch -all -inline -glob $lines "*IS MISSING*"]
    if {[llength $missing]} {
        puts stderr [join $missing \n]
        fail "$cell uses symbols that xschem could not find"
    }

    # The sch_path comment holds the checkout's absolute path.
    set lines [lsearch -all -inline -not -glob $lines "\\*\\* sch_path: *"]
    set handle [open [file join $out_dir $cell.cdl] w]
    fconfigure $handle -translation lf
    puts -nonewline $handle [join $lines \n]
    close $handle
    puts "netlist.tcl: wrote [file join $out_dir $cell.cdl]"
}

#----------------------------------------------------------------------
# Tools, kit and cells
#----------------------------------------------------------------------

proc main {} {
    global cells_dir out_dir rcfile env
    if {[auto_execok xschem] eq {}} {
        fail "xschem is not on PATH"
    }
    if {![file isfile $rcfile]} {
        fail "kit xschemrc not found at $rcfile"
    }

    # xschem writes recent_files and more under HOME/.xschem, and some
    # runs exit 1 with no netlist when that folder is missing.
    set scratch [exec mktemp -d]
    try {
        file mkdir [file join $scratch home .xschem] [file join $scratch out] $out_dir
        set env(HOME) [file join $scratch home]
        cd $scratch
        set schematics [lsort [glob -nocomplain -type f -directory $cells_dir */*.sch]]
        if {![llength $schematics]} {
            fail "no schematic under $cells_dir/*/"
        }

        # The symbol gives the port order, so a cell without one can't be written
        set unwritten {}
        foreach schematic $schematics {
            set cell [file rootname [file tail $schematic]]
            if {[file isfile [file rootname $schematic].sym]} {
                export_cell $schematic $scratch
            } else {
                file delete [file join $out_dir $cell.cdl]
                lappend unwritten $cell
            }
        }
        if {[llength $unwritten]} {
            fail "no symbol beside the schematic of [join $unwritten {, }], so no netlist was written for it"
        }
    } finally {
        cd [file dirname $cells_dir]
        file delete -force $scratch
    }
}

if {[catch main message options]} {
    if {[dict get $options -errorcode] ne "NETLIST"} {
        set message [dict get $options -errorinfo]
    }
    puts stderr "netlist.tcl: $message"
    exit 1
}

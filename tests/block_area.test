#======================================================================
# block_area.test    Cell area of a netlist read three ways
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases block compare]
set scratch [file join /tmp block_area_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root block compare.tcl]
source [file join $root char liberty_read.tcl]

set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit       [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit_lib   [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cell_lib  [file join $root lib scaddle_typ_1p20V_27C.lib]
set netlist   [file join $cases area_probe.v]

#----------------------------------------------------------------------
# Three readings
#----------------------------------------------------------------------

# Instance count of each cell, from the instance lines of the netlist
proc cell_counts {path} {
    set counts [dict create]
    foreach {- cell} [regexp -all -line -inline {^\s*((?:sg13g2|scaddle)_\w+)\s+\w+\s*\(} [slurp $path]] {
        dict incr counts $cell
    }
    return $counts
}

proc liberty_sum {counts libraries} {
    set parsed [lmap path $libraries {liberty_read::parse_file $path}]
    set sum 0.0
    dict for {cell count} $counts {
        set found 0
        foreach library $parsed {
            if {![catch {liberty_read::cell $library $cell} group]} {
                set sum [expr {$sum + $count * [liberty_read::attribute $group area]}]
                set found 1
            }
        }
        if {!$found} {
            error "no Liberty holds $cell"
        }
    }
    return $sum
}

proc yosys_stat {path} {
    global scratch kit_lib cell_lib
    set stat [file join $scratch area_probe.stat]
    exec yosys -q -p [join [list \
        "read_liberty -lib $kit_lib" \
        "read_liberty -lib $cell_lib" \
        "read_verilog $path" \
        "hierarchy -top area_probe" \
        "tee -q -o $stat stat -liberty $kit_lib -liberty $cell_lib"] "; "] < /dev/null 2>@1
    return $stat
}

# OpenROAD prints the design area rounded to whole um2
proc openroad_area {path} {
    global scratch kit root
    set commands [file join $scratch area.tcl]
    spill $commands [join [list \
        "read_lef [file join $kit lef sg13g2_tech.lef]" \
        "read_lef [file join $kit lef sg13g2_stdcell.lef]" \
        "read_lef [file join $root lef scaddle.lef]" \
        "read_verilog $path" \
        "link_design area_probe" \
        "report_design_area"] \n]
    set output [exec openroad -exit -no_init -no_splash $commands < /dev/null 2>@1]
    if {![regexp {Design area ([0-9.]+) um\^2} $output -> area]} {
        error "no design area in OpenROAD's output:\n$output"
    }
    return $area
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

#----------------------------------------------------------------------
# Comparison
#----------------------------------------------------------------------

test area-1.1 {the netlist holds one of each Scaddle cell and four kit cells} -body {
    lsort -stride 2 [cell_counts $netlist]
} -result {scaddle_fa_1 1 scaddle_ha_1 1 scaddle_maj3_1 1 scaddle_xor2_2 1 sg13g2_and2_1 1 sg13g2_dfrbpq_1 2 sg13g2_tiehi 1}

set sum [liberty_sum [cell_counts $netlist] [list $kit_lib $cell_lib]]

test area-1.2 {the Yosys statistics read by compare.tcl give the Liberty sum within 0.1 %} -body {
    set area [compare::area [yosys_stat $netlist]]
    list [within $area $sum 0.001] [format %.2f $sum]
} -result {1 203.21}

test area-1.3 {OpenROAD's area from the LEF gives the Liberty sum within 1 %} -body {
    set area [openroad_area $netlist]
    list [within $area $sum 0.01] $area
} -result {1 203}

file delete -force $scratch
cleanupTests

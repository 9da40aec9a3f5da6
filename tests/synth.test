#======================================================================
# synth.test    Tests of the Yosys synthesis script
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join /tmp synth_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set kit_lib   [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# Exit status, last error line and netlist of one run of yosys/synth.tcl
proc synthesise {name args} {
    global root scratch kit_lib flow_home
    set settings [dict merge [dict create \
        SYNTH_TOP          scaddle_block \
        SYNTH_SOURCES      [list [file join $root block scaddle_block.v] [file join $root block arithmetic.v]] \
        SYNTH_SCRIPT       area \
        SYNTH_SDC          [file join $root block scaddle_block.sdc] \
        SYNTH_KIT_LIBERTY  $kit_lib \
        SYNTH_CELL_LIBERTY [file join $root lib scaddle_typ_1p20V_27C.lib] \
        SYNTH_ADDER_MAP    "" \
        SYNTH_MAP_FORM     "" \
        SYNTH_NETLIST      [file join $scratch $name.v] \
        SYNTH_STAT         [file join $scratch $name.stat] \
        FLOW_HOME          $flow_home \
        TMPDIR             /tmp] $args]
    set command [list env]
    foreach key [dict keys $settings] {
        if {[dict get $settings $key] eq "-"} {
            lappend command -u $key
            dict unset settings $key
        }
    }
    dict for {key value} $settings {
        lappend command $key=$value
    }
    set status 0
    if {[catch {exec {*}$command yosys -q -c [file join $root yosys synth.tcl] < /dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set errors [lsearch -all -inline [split $output \n] *ERROR*]
    set netlist [file join $scratch $name.v]
    list $status [lindex $errors end] [expr {[file exists $netlist] ? [slurp $netlist] : ""}]
}

proc instances {netlist pattern} {
    llength [regexp -all -inline -line "^\\s*$pattern\\s" $netlist]
}

#----------------------------------------------------------------------
# Settings
#----------------------------------------------------------------------

test settings-1.1 {a script other than area or speed fails} -body {
    lrange [synthesise fast SYNTH_SCRIPT fast] 0 1
} -match glob -result {1 {*SYNTH_SCRIPT is fast, and area or speed is needed*}}

test settings-1.2 {a missing source fails} -body {
    lrange [synthesise missing SYNTH_SOURCES [file join $scratch absent.v]] 0 1
} -match glob -result {1 {*absent.v not found*}}

test settings-1.3 {an unset setting fails} -body {
    lrange [synthesise unset SYNTH_STAT ""] 0 1
} -match glob -result {1 {*SYNTH_STAT is not set*}}

test settings-1.4 {an SDC without a clock fails} -body {
    spill [file join $scratch no_clock.sdc] "set_load 0.006 \[all_outputs\]\n"
    lrange [synthesise no_clock SYNTH_SDC [file join $scratch no_clock.sdc]] 0 1
} -match glob -result {1 {*holds 0 create_clock lines*}}

set map [file join $root yosys scaddle_map.v]

test settings-1.5 {a map form other than carry_save or ripple fails} -body {
    lrange [synthesise form SYNTH_ADDER_MAP $map SYNTH_MAP_FORM rippled] 0 1
} -match glob -result {1 {*SYNTH_MAP_FORM is rippled, and carry_save or ripple is needed*}}

test settings-1.6 {the ripple form without a map fails} -body {
    lrange [synthesise no_map SYNTH_MAP_FORM ripple] 0 1
} -match glob -result {1 {*SYNTH_MAP_FORM is ripple, and no SYNTH_ADDER_MAP is set*}}

test settings-1.7 {a map without the Scaddle Liberty fails} -body {
    lrange [synthesise no_cells SYNTH_ADDER_MAP $map SYNTH_CELL_LIBERTY ""] 0 1
} -match glob -result {1 {*SYNTH_ADDER_MAP is set, and SYNTH_CELL_LIBERTY must name the Scaddle Liberty*}}

test settings-1.8 {the speed script without FLOW_HOME fails} -body {
    lrange [synthesise no_flow SYNTH_SCRIPT speed FLOW_HOME -] 0 1
} -match glob -result {1 {*FLOW_HOME is not set, and the speed script is the flow's*}}

test settings-1.9 {the area script runs without FLOW_HOME} -body {
    lindex [synthesise area_no_flow FLOW_HOME -] 0
} -result 0

#----------------------------------------------------------------------
# Netlists
#----------------------------------------------------------------------

test netlist-2.1 {the structural block keeps its Scaddle instances and gets kit flip-flops} -body {
    lassign [synthesise structural] status - netlist
    list $status [instances $netlist scaddle_fa_1] [instances $netlist scaddle_ha_1] \
        [instances $netlist scaddle_maj3_1] [instances $netlist scaddle_xor2_2] \
        [instances $netlist scaddle_maji3_1] [instances $netlist scaddle_xor3_1] \
        [instances $netlist sg13g2_dfrbpq_1]
} -result {0 11 4 1 2 4 4 42}

test netlist-2.2 {the kit equivalents leave no Scaddle cell and no hierarchy} -body {
    lassign [synthesise kit SYNTH_CELL_LIBERTY "" \
        SYNTH_SOURCES [list [file join $root block scaddle_block.v] [file join $root block arithmetic.v] \
                           [file join $root block kit_equivalents.v]]] \
        status - netlist
    list $status [instances $netlist {scaddle_\w+}] [llength [regexp -all -inline -line {^module } $netlist]] \
        [instances $netlist sg13g2_dfrbpq_1]
} -result {0 0 1 42}

# The behavioural block's adder is an ALU, which only the ripple form
# maps onto a chain of maji3_1 and xor3_1, and its multiplier a tree of
# $fa cells, which both forms map
foreach {number form full half chain} {3 carry_save 3 7 0 4 ripple 3 9 12} {
    test netlist-2.$number "the $form form gives the behavioural block $full full adders, $half half adders and $chain chain bits" -body {
        lassign [synthesise behavioural_$form \
            SYNTH_SOURCES [list [file join $root block scaddle_block.v] [file join $root block behavioural.v]] \
            SYNTH_ADDER_MAP $map SYNTH_MAP_FORM $form] status - netlist
        list $status [instances $netlist scaddle_fa_1] [instances $netlist scaddle_ha_1] \
            [instances $netlist scaddle_maji3_1] [instances $netlist scaddle_xor3_1]
    } -result [list 0 $full $half $chain $chain]
}

test netlist-2.5 {an unset map form is the carry-save form} -body {
    lassign [synthesise behavioural_default \
        SYNTH_SOURCES [list [file join $root block scaddle_block.v] [file join $root block behavioural.v]] \
        SYNTH_ADDER_MAP $map SYNTH_MAP_FORM -] status - netlist
    list $status [instances $netlist scaddle_fa_1] [instances $netlist scaddle_ha_1]
} -result {0 3 7}

file delete -force $scratch
cleanupTests

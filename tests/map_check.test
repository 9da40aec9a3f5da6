#======================================================================
# map_check.test    Tests of the adder map check block/map_check.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root block map_check.tcl]
set map     [file join $root yosys scaddle_map.v]
set cases   [file join $root tests cases block map]
set scratch [file join /tmp map_check_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 0] $message]
    }
    return "no failure"
}

proc check_run {map stat} {
    global script
    run_script $script -map $map -stat $stat
}

#----------------------------------------------------------------------
# Map cells
#----------------------------------------------------------------------

test map-1.1 {the adder map instantiates the full and the half adder} -body {
    map_check::map_cells [slurp $map]
} -result {scaddle_fa_1 scaddle_ha_1}

test map-1.2 {a cell with a parameter list counts once, past comments that open others} -body {
    map_check::map_cells [slurp [case fa_only_map.v]]
} -result {scaddle_fa_1}

test map-1.3 {cells named in comments only do not count} -body {
    map_check::map_cells [slurp [case no_cell_map.v]]
} -result {}

test map-1.4 {a map that names no Scaddle cell fails} -body {
    check_run [case no_cell_map.v] [case one_each.stat]
} -match glob -result {1 {map_check: map */no_cell_map.v names no scaddle_ cell}}

test map-1.5 {a missing map fails} -body {
    check_run [file join $scratch absent.v] [case one_each.stat]
} -match glob -result {1 {map_check: map */absent.v not found}}

#----------------------------------------------------------------------
# Stat cells
#----------------------------------------------------------------------

test stat-2.1 {a real stat of the mapped block is read} -body {
    map_check::stat_cells [slurp [case mapped_area.stat]]
} -result {scaddle_fa_1 29 scaddle_ha_1 2 sg13g2_and2_1 16 sg13g2_dfrbpq_1 42 sg13g2_tiehi 1 sg13g2_tielo 1}

test stat-2.2 {rows whose area is unknown are read} -body {
    map_check::stat_cells [slurp [case kit_liberty_only.stat]]
} -result {scaddle_fa_1 29 scaddle_ha_1 2 sg13g2_and2_1 16 sg13g2_dfrbpq_1 42 sg13g2_tiehi 1 sg13g2_tielo 1}

test stat-2.3 {a garbled table line fails} -body {
    failure {map_check::stat_cells [slurp [case garbled.stat]]}
} -result {MAP_CHECK {cell table line "1   21.773   scaddle_ha_1 x2" not understood}}

test stat-2.4 {a section without a cell table fails} -body {
    failure {map_check::stat_cells [slurp [case no_table.stat]]}
} -result {MAP_CHECK {no cell table}}

test stat-2.5 {rows short of the table's total fail} -body {
    failure {map_check::stat_cells [slurp [case short.stat]]}
} -result {MAP_CHECK {cell table counts add up to 3, not its total of 4}}

test stat-2.6 {two module sections fail} -body {
    failure {map_check::stat_cells [slurp [case two_modules.stat]]}
} -result {MAP_CHECK {2 module sections, and the flat netlist has one}}

test stat-2.7 {a text with no module section fails} -body {
    failure {map_check::stat_cells "Yosys log without statistics\n"}
} -result {MAP_CHECK {0 module sections, and the flat netlist has one}}

test stat-2.8 {a cell listed twice fails} -body {
    set text [string map [list "   sg13g2_nor2_1\n" "   scaddle_fa_1\n"] [slurp [case one_each.stat]]]
    failure {map_check::stat_cells $text}
} -result {MAP_CHECK {cell scaddle_fa_1 listed twice}}

#----------------------------------------------------------------------
# Whole check
#----------------------------------------------------------------------

test check-3.1 {a stat with one of each map cell passes and shows the counts} -body {
    check_run $map [case one_each.stat]
} -match glob -result "0 {map_check: cells of */scaddle_map.v in */one_each.stat\n  scaddle_fa_1      1\n  scaddle_ha_1      1}"

test check-3.2 {the real stat of the mapped block passes} -body {
    check_run $map [case mapped_area.stat]
} -match glob -result "0 {map_check: cells of * in *\n  scaddle_fa_1     29\n  scaddle_ha_1      2}"

test check-3.3 {a stat without the half adder fails and names it} -body {
    check_run $map [case no_ha.stat]
} -match glob -result "1 {map_check: cells of * in *\n  scaddle_fa_1      1\n  scaddle_ha_1      0\nmap_check: */no_ha.stat lacks scaddle_ha_1, which */scaddle_map.v instantiates}"

test check-3.4 {a stat without the full adder fails and names it} -body {
    check_run $map [case no_fa.stat]
} -match glob -result "1 {map_check: cells of * in *\n  scaddle_fa_1      0\n  scaddle_ha_1      1\nmap_check: */no_fa.stat lacks scaddle_fa_1, which */scaddle_map.v instantiates}"

test check-3.5 {a count of 0 fails as an absent cell does} -body {
    check_run $map [case zero_ha.stat]
} -match glob -result "1 {*\nmap_check: */zero_ha.stat lacks scaddle_ha_1, which */scaddle_map.v instantiates}"

test check-3.6 {a map of the full adder alone passes without a half adder} -body {
    check_run [case fa_only_map.v] [case no_ha.stat]
} -match glob -result "0 {map_check: cells of * in *\n  scaddle_fa_1      1}"

test check-3.7 {a stat without either cell fails and names both} -body {
    set text [string map [list "        4 1.11E+02 cells" "        2 5.44E+01 cells"] [slurp [case one_each.stat]]]
    set text [regsub -all -line {^.*scaddle_.*$\n} $text {}]
    spill [file join $scratch neither.stat] $text
    check_run $map [file join $scratch neither.stat]
} -match glob -result "1 {*\nmap_check: */neither.stat lacks scaddle_fa_1, scaddle_ha_1, which */scaddle_map.v instantiates}"

test check-3.8 {a missing stat fails} -body {
    check_run $map [file join $scratch absent.stat]
} -match glob -result {1 {map_check: stat */absent.stat not found}}

test check-3.9 {a garbled stat fails with the file named} -body {
    check_run $map [case garbled.stat]
} -match glob -result {1 {map_check: stat */garbled.stat: cell table line "1   21.773   scaddle_ha_1 x2" not understood}}

test check-3.10 {an empty stat fails} -body {
    spill [file join $scratch empty.stat] ""
    check_run $map [file join $scratch empty.stat]
} -match glob -result {1 {map_check: stat */empty.stat: 0 module sections, and the flat netlist has one}}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

test usage-4.1 {a missing option is a usage error} -body {
    run_script $script -map $map
} -match glob -result {2 {map_check: usage: *}}

test usage-4.2 {an unknown option is a usage error} -body {
    run_script $script -map $map -stats [case one_each.stat]
} -match glob -result {2 {map_check: usage: *}}

test usage-4.3 {a repeated option is a usage error} -body {
    run_script $script -map $map -map $map
} -match glob -result {2 {map_check: usage: *}}

file delete -force $scratch
cleanupTests

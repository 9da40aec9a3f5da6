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

proc check_run {map stat {form carry_save}} {
    global script
    run_script $script -map $map -stat $stat -form $form
}

proc form_cells {text form} {
    map_check::map_cells $text [map_check::macros $form]
}

#----------------------------------------------------------------------
# Map cells
#----------------------------------------------------------------------

test map-1.1 {the carry-save form of the adder map instantiates the full and the half adder} -body {
    form_cells [slurp $map] carry_save
} -result {scaddle_fa_1 scaddle_ha_1}

test map-1.2 {a cell with a parameter list counts once, past comments that open others} -body {
    form_cells [slurp [case fa_only_map.v]] carry_save
} -result {scaddle_fa_1}

test map-1.3 {cells named in comments only do not count} -body {
    form_cells [slurp [case no_cell_map.v]] carry_save
} -result {}

test map-1.4 {a map that names no Scaddle cell fails} -body {
    check_run [case no_cell_map.v] [case one_each.stat]
} -match glob -result {1 {map_check: map */no_cell_map.v names no scaddle_ cell in its carry_save form}}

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
} -match glob -result "0 {map_check: cells of the carry_save form of */scaddle_map.v in */one_each.stat\n  scaddle_fa_1      1\n  scaddle_ha_1      1}"

test check-3.2 {the real stat of the mapped block passes} -body {
    check_run $map [case mapped_area.stat]
} -match glob -result "0 {map_check: cells of * in *\n  scaddle_fa_1     29\n  scaddle_ha_1      2}"

test check-3.3 {a stat without the half adder fails and names it} -body {
    check_run $map [case no_ha.stat]
} -match glob -result "1 {map_check: cells of * in *\n  scaddle_fa_1      1\n  scaddle_ha_1      0\nmap_check: */no_ha.stat lacks scaddle_ha_1, which the carry_save form of */scaddle_map.v instantiates}"

test check-3.4 {a stat without the full adder fails and names it} -body {
    check_run $map [case no_fa.stat]
} -match glob -result "1 {map_check: cells of * in *\n  scaddle_fa_1      0\n  scaddle_ha_1      1\nmap_check: */no_fa.stat lacks scaddle_fa_1, which the carry_save form of */scaddle_map.v instantiates}"

test check-3.5 {a count of 0 fails as an absent cell does} -body {
    check_run $map [case zero_ha.stat]
} -match glob -result "1 {*\nmap_check: */zero_ha.stat lacks scaddle_ha_1, which the carry_save form of */scaddle_map.v instantiates}"

test check-3.6 {a map of the full adder alone passes without a half adder} -body {
    check_run [case fa_only_map.v] [case no_ha.stat]
} -match glob -result "0 {map_check: cells of * in *\n  scaddle_fa_1      1}"

test check-3.7 {a stat without either cell fails and names both} -body {
    set text [string map [list "        4 1.11E+02 cells" "        2 5.44E+01 cells"] [slurp [case one_each.stat]]]
    set text [regsub -all -line {^.*scaddle_.*$\n} $text {}]
    spill [file join $scratch neither.stat] $text
    check_run $map [file join $scratch neither.stat]
} -match glob -result "1 {*\nmap_check: */neither.stat lacks scaddle_fa_1, scaddle_ha_1, which the carry_save form of */scaddle_map.v instantiates}"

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
    run_script $script -map $map -form carry_save
} -match glob -result {2 {map_check: usage: *}}

test usage-4.2 {an unknown option is a usage error} -body {
    run_script $script -map $map -stats [case one_each.stat] -form carry_save
} -match glob -result {2 {map_check: usage: *}}

test usage-4.3 {a repeated option is a usage error} -body {
    run_script $script -map $map -map $map -stat [case one_each.stat] -form carry_save
} -match glob -result {2 {map_check: usage: *}}

test usage-4.4 {a missing form is a usage error} -body {
    run_script $script -map $map -stat [case one_each.stat]
} -match glob -result {2 {map_check: usage: * -form carry_save|ripple}}

#----------------------------------------------------------------------
# Forms
#----------------------------------------------------------------------

test form-5.1 {the ripple form of the adder map adds the chain cells} -body {
    form_cells [slurp $map] ripple
} -result {scaddle_fa_1 scaddle_ha_1 scaddle_maji3_1 scaddle_xor3_1}

test form-5.2 {the carry-save form leaves out the cells of a ripple section} -body {
    form_cells [slurp [case ripple_map.v]] carry_save
} -result {scaddle_fa_1}

test form-5.3 {the ripple form counts the cells of a ripple section, not those of its comments} -body {
    form_cells [slurp [case ripple_map.v]] ripple
} -result {scaddle_fa_1 scaddle_maji3_1 scaddle_xor3_1}

set branches "`ifndef SCADDLE_RIPPLE\nscaddle_fa_1 u ();\n`else\nscaddle_maji3_1 u ();\n`endif\n"

test form-5.4 {an ifndef section and its else go each to one form} -body {
    list [form_cells $branches carry_save] [form_cells $branches ripple]
} -result {scaddle_fa_1 scaddle_maji3_1}

set branches "`ifdef SCADDLE_OTHER\nscaddle_fa_1 u ();\n`elsif SCADDLE_RIPPLE\nscaddle_maji3_1 u ();\n`else\nscaddle_ha_1 u ();\n`endif\n"

test form-5.5 {an elsif branch is taken in the ripple form and the else in the carry-save form} -body {
    list [form_cells $branches carry_save] [form_cells $branches ripple]
} -result {scaddle_ha_1 scaddle_maji3_1}

set branches "`ifdef SCADDLE_RIPPLE\nscaddle_maji3_1 u ();\n`ifdef SCADDLE_OTHER\nscaddle_fa_1 u ();\n`endif\nscaddle_xor3_1 u ();\n`endif\n"

test form-5.6 {a section of a macro that no form defines counts in neither} -body {
    list [form_cells $branches carry_save] [form_cells $branches ripple]
} -result {{} {scaddle_maji3_1 scaddle_xor3_1}}

test form-5.7 {directives in comments do not count, and a block comment keeps the line numbers} -body {
    failure {form_cells "/* `endif\n`else */\n// `endif\n`ifdef SCADDLE_RIPPLE\n" ripple}
} -result {MAP_CHECK {`ifdef at line 4 has no `endif}}

test form-5.8 {a cell spread over lines after a closed section counts} -body {
    form_cells "`ifdef SCADDLE_RIPPLE\n`endif\nscaddle_xor3_1\n    #()\n    u ();\n" carry_save
} -result {scaddle_xor3_1}

test form-5.9 {a section without its endif fails} -body {
    failure {form_cells "`ifdef SCADDLE_RIPPLE\n`ifdef SCADDLE_RIPPLE\n`endif\n" carry_save}
} -result {MAP_CHECK {`ifdef at line 1 has no `endif}}

test form-5.10 {an endif without its ifdef fails} -body {
    failure {form_cells "`ifdef SCADDLE_RIPPLE\n`endif\n`endif\n" ripple}
} -result {MAP_CHECK {`endif at line 3 has no `ifdef}}

test form-5.11 {an else without its ifdef fails} -body {
    failure {form_cells "scaddle_fa_1 u ();\n`else\n" carry_save}
} -result {MAP_CHECK {`else at line 2 has no `ifdef}}

test form-5.12 {a second else fails} -body {
    failure {form_cells "`ifdef SCADDLE_RIPPLE\n`else\n`else\n`endif\n" carry_save}
} -result {MAP_CHECK {`else at line 3 follows the `else of line 2}}

test form-5.13 {an elsif after the else fails} -body {
    failure {form_cells "`ifndef SCADDLE_RIPPLE\n`else\n`elsif SCADDLE_OTHER\n`endif\n" ripple}
} -result {MAP_CHECK {`elsif at line 3 follows the `else of line 2}}

test form-5.14 {an ifdef without its macro fails} -body {
    failure {form_cells "`ifdef\n`endif\n" ripple}
} -result {MAP_CHECK {line 1 "`ifdef" not understood}}

test form-5.15 {a directive that shares its line fails} -body {
    failure {form_cells "`ifdef SCADDLE_RIPPLE scaddle_fa_1 u ();\n`endif\n" ripple}
} -result {MAP_CHECK {line 1 "`ifdef SCADDLE_RIPPLE scaddle_fa_1 u ();" not understood}}

test form-5.16 {an endif with a word after it fails} -body {
    failure {form_cells "`ifdef SCADDLE_RIPPLE\n`endif SCADDLE_RIPPLE\n" ripple}
} -result {MAP_CHECK {line 2 "`endif SCADDLE_RIPPLE" not understood}}

test form-5.17 {a macro definition fails} -body {
    failure {form_cells "`define SCADDLE_RIPPLE\nscaddle_fa_1 u ();\n" carry_save}
} -result {MAP_CHECK {`define at line 1 could change what is compiled}}

test form-5.18 {an included file fails} -body {
    failure {form_cells "`include \"chain.v\"\n" ripple}
} -result {MAP_CHECK {`include at line 1 could change what is compiled}}

test form-5.19 {an unknown form fails} -body {
    failure {map_check::macros speed}
} -result {MAP_CHECK {form "speed" is not carry_save or ripple}}

test form-5.20 {an empty form fails} -body {
    failure {map_check::macros ""}
} -result {MAP_CHECK {form "" is not carry_save or ripple}}

#----------------------------------------------------------------------
# Forms on the command line
#----------------------------------------------------------------------

test check-6.1 {a stat with one of each cell passes the ripple form and shows the four counts} -body {
    check_run $map [case chain.stat] ripple
} -match glob -result "0 {map_check: cells of the ripple form of */scaddle_map.v in */chain.stat\n  scaddle_fa_1         1\n  scaddle_ha_1         1\n  scaddle_maji3_1      1\n  scaddle_xor3_1       1}"

test check-6.2 {a stat without the chain cells passes the carry-save form and fails the ripple form} -body {
    list [check_run $map [case one_each.stat] carry_save] [check_run $map [case one_each.stat] ripple]
} -match glob -result "{0 {map_check: cells of the carry_save form of * in *\n  scaddle_fa_1      1\n  scaddle_ha_1      1}} {1 {map_check: cells of the ripple form of * in *\n  scaddle_fa_1         1\n  scaddle_ha_1         1\n  scaddle_maji3_1      0\n  scaddle_xor3_1       0\nmap_check: */one_each.stat lacks scaddle_maji3_1, scaddle_xor3_1, which the ripple form of */scaddle_map.v instantiates}}"

test check-6.3 {a stat short of one chain cell fails the ripple form and names it} -body {
    check_run $map [case no_xor3.stat] ripple
} -match glob -result "1 {*\n  scaddle_maji3_1      1\n  scaddle_xor3_1       0\nmap_check: */no_xor3.stat lacks scaddle_xor3_1, which the ripple form of */scaddle_map.v instantiates}"

test check-6.4 {a map case with a ripple section lists the cells of each form} -body {
    list [check_run [case ripple_map.v] [case no_xor3.stat] carry_save] \
        [check_run [case ripple_map.v] [case no_xor3.stat] ripple]
} -match glob -result "{0 {map_check: cells of the carry_save form of */ripple_map.v in *\n  scaddle_fa_1      1}} {1 {map_check: cells of the ripple form of */ripple_map.v in *\n  scaddle_fa_1         1\n  scaddle_maji3_1      1\n  scaddle_xor3_1       0\nmap_check: */no_xor3.stat lacks scaddle_xor3_1, which the ripple form of */ripple_map.v instantiates}}"

test check-6.5 {a map whose ifdef is unbalanced fails in both forms} -body {
    list [check_run [case unbalanced_map.v] [case chain.stat] carry_save] \
        [check_run [case unbalanced_map.v] [case chain.stat] ripple]
} -match glob -result {{1 {map_check: map */unbalanced_map.v: `ifdef at line 13 has no `endif}} {1 {map_check: map */unbalanced_map.v: `ifdef at line 13 has no `endif}}}

test check-6.6 {an unknown form fails before the map is read} -body {
    check_run [file join $scratch absent.v] [case chain.stat] area
} -result {1 {map_check: form "area" is not carry_save or ripple}}

file delete -force $scratch
cleanupTests

#======================================================================
# noise_report.test    Tests of the noise tables and the study plots
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set report  [file join $root study noise_report.tcl]
set plotter [file join $root study plots.tcl]
set cases   [file join $root tests cases noise_report]
set scratch [file join /tmp noise_report_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $report
source $plotter

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc margins_case {name {cell scaddle_maj3_1} {corner typ_1p20V_27C} {temp 27}} {
    noise_report::read_margins [file join $::cases $name] $cell $corner $temp
}

# A results folder of one cell at every CI corner and temperature,
# each file the good case with its title rewritten
proc results_folder {name cell} {
    set folder [file join $::scratch $name]
    set text [slurp [file join $::cases good_margins.txt]]
    foreach corner $noise_report::corners {
        set vdd [dict get [corners::get $corner] vdd]
        foreach temp $noise_report::temperatures {
            set title "# cell $cell vdd $vdd temp $temp"
            spill [file join $folder $cell $corner $temp margins.txt] \
                [regsub {^[^\n]*} $text $title]
        }
    }
    return $folder
}

#----------------------------------------------------------------------
# Margins files
#----------------------------------------------------------------------

test read-1.1 {a margins file is read row by row} -body {
    lmap row [margins_case good_margins.txt] {
        list [dict get $row stage] [dict get $row input] [dict get $row side] [dict get $row low] [dict get $row high]
    }
} -result {{cob A {B=0 C=1} 542.1 531.8} {cob C {A=0 B=1} 527.1 523.9} {X cob {} 529.1 522.1}}

test read-1.2 {a missing margins file fails} -body {
    error_of {margins_case absent.txt}
} -match glob -result {margins file * not found}

test read-1.3 {a garbled figure fails} -body {
    error_of {margins_case garbled_number.txt}
} -match glob -result {* line 3 holds "six", not a number}

test read-1.4 {a garbled side input fails} -body {
    error_of {margins_case garbled_side.txt}
} -match glob -result {* line 3 holds side input "C=x", not NET=0 or NET=1}

test read-1.5 {a short row fails} -body {
    error_of {margins_case short_row.txt}
} -match glob -result {* line 5 has 3 fields, fewer than ten}

test read-1.6 {a file of another temperature fails} -body {
    error_of {margins_case other_temp.txt}
} -match glob -result {* holds cell scaddle_maj3_1 vdd 1.20 temp 125, not scaddle_maj3_1 at typ_1p20V_27C and 27 C}

test read-1.7 {a file of another supply fails} -body {
    error_of {margins_case other_supply.txt}
} -match glob -result {* holds cell scaddle_maj3_1 vdd 1.08 temp 27, not *}

test read-1.8 {a file of another cell fails} -body {
    error_of {margins_case good_margins.txt scaddle_fa_1}
} -match glob -result {* holds cell scaddle_maj3_1 *, not scaddle_fa_1 at typ_1p20V_27C and 27 C}

test read-1.9 {a file without its title fails} -body {
    error_of {margins_case no_title.txt}
} -match glob -result {* does not begin with the cell, supply and temperature}

test read-1.10 {a file without rows fails} -body {
    error_of {margins_case no_rows.txt}
} -match glob -result {* holds no stage}

test read-1.12 {rows of the noise bench's own writer are read back, long net names included} -body {
    set path [file join $::scratch written scaddle_xor3_1.txt]
    file mkdir [file dirname $path]
    set figures {vil 0.5273 vih 0.6764 vol 0.0 voh 1.2 low 0.5273 high 0.5236}
    noise::write_rows $path {cell scaddle_xor3_1 vdd 1.20 temp 27} [list \
        [dict merge {stage xnor_ab input nand_ab side {A 1 B 0}} $figures] \
        [dict merge {stage X input xnor_ab side {C 0 nand_c 1}} $figures]]
    lmap row [noise_report::read_margins $path scaddle_xor3_1 typ_1p20V_27C 27] {
        list [dict get $row stage] [dict get $row input] [dict get $row side] [dict get $row low] [dict get $row high]
    }
} -result {{xnor_ab nand_ab {A=1 B=0} 527.3 523.6} {X xnor_ab {C=0 nand_c=1} 527.3 523.6}}

test gather-1.11 {a results folder missing one temperature fails} -body {
    set folder [results_folder short scaddle_maj3_1]
    file delete [file join $folder scaddle_maj3_1 slow_1p08V_125C 150 margins.txt]
    error_of {noise_report::gather $folder scaddle_maj3_1}
} -match glob -result {margins file */slow_1p08V_125C/150/margins.txt not found}

#----------------------------------------------------------------------
# Pickers
#----------------------------------------------------------------------

test summary-2.4 {the summary keeps the least margin over corners and temperatures} -body {
    set folder [results_folder least scaddle_maj3_1]
    set path [file join $folder scaddle_maj3_1 slow_1p08V_125C 125 margins.txt]
    spill $path [string map {"527.1    523.9" "401.5    523.9" "522.1   88.2" "399.9   88.2"} [slurp $path]]
    lindex [split [noise_report::summary_table [noise_report::gather $folder scaddle_maj3_1]] \n] end
} -result {| scaddle_maj3_1 | 401.5 | cob from C, A=0 B=1 at slow_1p08V_125C and 125 C | 399.9 | X from cob at\
    slow_1p08V_125C and 125 C |}

test least-2.7 {the least share of Vdd/2, in both orders of cells and of sides} -body {
    set a [dict create stage cob input A side {} low 500 high 480 low_share 83.0 high_share 80.0]
    set b [dict create stage X input cob side {} low 470 high 520 low_share 78.0 high_share 86.0]
    set first  [dict create x [dict create typ_1p20V_27C [dict create 27 [list $a]]] \
                            y [dict create typ_1p20V_27C [dict create 27 [list $b]]]]
    set second [dict create y [dict create typ_1p20V_27C [dict create 27 [list $b]]] \
                            x [dict create typ_1p20V_27C [dict create 27 [list $a]]]]
    lmap gathered [list $first $second] {
        lassign [noise_report::least_share $gathered] share row
        list $share [dict get $row cell] [dict get $row side_name]
    }
} -result {{78.0 y low} {78.0 y low}}

test least-2.8 {the least share picks the high side when it is lower} -body {
    set a [dict create stage cob input A side {} low 500 high 480 low_share 83.0 high_share 80.0]
    lassign [noise_report::least_share [dict create x [dict create slow_1p08V_125C [dict create 150 [list $a]]]]] \
        share row
    list $share [dict get $row side_name] [dict get $row corner] [dict get $row temp]
} -result {80.0 high slow_1p08V_125C 150}

test main-2.5 {the report and the spliced datasheet} -body {
    set folder [results_folder main scaddle_maj3_1]
    set document [file join $scratch document.md]
    spill $document "# Datasheet\n\n<!-- begin study/noise_report.tcl -->\nold\n<!-- end study/noise_report.tcl -->\n"
    set result [run_script $report -results $folder -cells scaddle_maj3_1 -out [file join $scratch report.md] \
        -document $document -datasheet [file join $scratch datasheet.md]]
    list $result [regexp -all -line {^\| scaddle_maj3_1 \| (typ|slow)_} [slurp [file join $scratch report.md]]] \
        [regexp {old} [slurp [file join $scratch datasheet.md]]] \
        [regexp -line {^\| scaddle_maj3_1 \| 527.1 \|} [slurp [file join $scratch datasheet.md]]]
} -result {{0 {}} 8 0 1}

test main-2.6 {a document without the markers fails} -body {
    set folder [results_folder markers scaddle_maj3_1]
    set document [file join $scratch plain.md]
    spill $document "# Datasheet\n"
    run_script $report -results $folder -cells scaddle_maj3_1 -out [file join $scratch report.md] \
        -document $document -datasheet [file join $scratch datasheet.md]
} -match glob -result {1 {noise_report: *no "<!-- begin study/noise_report.tcl -->" followed by *}}

#----------------------------------------------------------------------
# Plots
#----------------------------------------------------------------------

test curves-3.1 {curve titles name stage, input and side inputs} -body {
    set path [file join $scratch curves.txt]
    spill $path "# cob A B=0 C=1\n0.2 1.2\n0.9 0.0\n\n\n# X cob\n0.2 1.2\n0.9 0.0\n"
    plots::curve_titles $path
} -result {{cob from A, B=0 C=1} {X from cob}}

test curves-3.2 {a garbled point fails} -body {
    set path [file join $scratch garbled_curves.txt]
    spill $path "# cob A B=0 C=1\n0.2 1.2\n0.9 nope\n"
    error_of {plots::curve_titles $path}
} -match glob -result {* holds "0.9 nope", not a point of a curve}

test curves-3.3 {a curve without points fails} -body {
    set path [file join $scratch empty_curve.txt]
    spill $path "# cob A B=0 C=1\n\n\n# X cob\n0.2 1.2\n"
    error_of {plots::curve_titles $path}
} -match glob -result {* holds a curve without points}

test curves-3.4 {a missing curves file fails} -body {
    error_of {plots::curve_titles [file join $scratch absent.txt]}
} -match glob -result {curves file * not found}

test delays-3.5 {stage delay data without a column fails} -body {
    set path [file join $scratch no_column.tsv]
    spill $path "chain\tbit\tstage\tcorner\ttemp\tedge\testimate_ps\n"
    error_of {plots::stage_delay_rows $path}
} -match glob -result {* has no column transient_ps}

test delays-3.6 {a garbled delay fails} -body {
    set path [file join $scratch garbled.tsv]
    spill $path "chain\tbit\tstage\tcorner\ttemp\tedge\testimate_ps\ttransient_ps\nfa_1\t2\tbit\ttyp_1p20V_27C\t27\trise\t80\tslow\n"
    error_of {plots::stage_delay_rows $path}
} -match glob -result {* line 2 holds "slow" as transient_ps, not a number}

test delays-3.7 {a chain with one temperature fails} -body {
    set path [file join $scratch one_temperature.tsv]
    set lines [list "chain\tbit\tstage\tcorner\ttemp\tedge\testimate_ps\ttransient_ps"]
    foreach corner {typ_1p20V_27C slow_1p08V_125C} {
        foreach edge {rise fall} {
            lappend lines "fa_1\t2\tbit\t$corner\t27\t$edge\t80\t90"
        }
    }
    spill $path [join $lines \n]\n
    error_of {plots::stage_delays $path fa_1 2 $scratch}
} -match glob -result {* holds 1 temperatures of fa_1 bit 2 rise at typ_1p20V_27C, fewer than two}

test draw-3.8 {drawing without gnuplot fails} -body {
    set path [file join $scratch curves.txt]
    spill $path "# X cob\n0.2 1.2\n0.9 0.0\n"
    # auto_execok remembers what it found, so its memory goes both ways
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    array unset ::auto_execs
    set result [error_of {plots::draw "plot x\n" [file join $scratch x.svg] test}]
    set ::env(PATH) $saved
    array unset ::auto_execs
    set result
} -result {gnuplot is not on PATH (Debian package gnuplot-nox)}

test draw-3.9 {a drawn figure names its generator} -body {
    set svg [file join $scratch line.svg]
    plots::draw "set terminal svg\nset output '$svg'\nplot x\n" $svg "a test"
    set lines [split [slurp $svg] \n]
    list [string match "<?xml*" [lindex $lines 0]] [lindex $lines 1]
} -result {1 {<!-- Generated by study/plots.tcl from a test in make study. Do not edit. -->}}

file delete -force $scratch
cleanupTests

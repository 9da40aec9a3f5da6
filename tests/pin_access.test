#======================================================================
# pin_access.test    Tests of the Via1 landing table by track phase
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root layout pin_access.tcl]
set cases   [file join $root tests cases pin_access]
set scratch [file join /tmp pin_access_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

set landings {{210 290} {290 210}}

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

# Copy of a case with one text replaced, failing if the text is absent
proc variant {name from to} {
    global scratch
    set data [slurp [case $name]]
    if {[string first $from $data] < 0} {
        error "\"$from\" not found in [case $name]"
    }
    set path [file join $scratch $name]
    spill $path [string map [list $from $to] $data]
    return $path
}

# One run of the script on the cases, with some inputs replaced
proc run_table {args} {
    global script
    set options [dict create -lef [case cells.lef] -record [case record.tcl] \
                     -tech [case tech.lef] -tracks [case tracks.tcl] -deck [case deck.json]]
    foreach {option value} $args {
        dict set options $option $value
    }
    run_script $script {*}$options
}

# Exit status and output of a run as one line of text
proc outcome {args} {
    join [run_table {*}$args]
}

proc rows_of {text} {
    regexp -all -inline -line {^\| case\S* .*$} $text
}

#----------------------------------------------------------------------
# Phases and centres
#----------------------------------------------------------------------

test phases-1.1 {seven phases of a 0.42 um pitch over 0.48 um sites} -body {
    pin_access::phases 480 0 420
} -result {0 60 120 180 240 300 360}

test phases-1.2 {a track offset moves every phase} -body {
    pin_access::phases 480 30 420
} -result {30 90 150 210 270 330 390}

test phases-1.3 {a pitch that divides the site gives one phase} -body {
    pin_access::phases 480 0 240
} -result {0}

test centres-2.1 {tracks, half tracks and the centre inside a rectangle} -body {
    pin_access::centres {400 0 900 100} 0 420
} -result {{650.0 other} {420 track} {630.0 other} {840 track}}

test centres-2.2 {a rectangle between two tracks keeps its centre and half track} -body {
    pin_access::centres {100 0 400 100} 0 420
} -result {{250.0 other} {210.0 other}}

test centres-2.3 {a track on the rectangle's edge is a centre} -body {
    lsearch -inline -all [pin_access::centres {240 0 450 100} 240 420] {* track}
} -result {{240 track}}

test placed-2.4 {mirroring moves a left bar to the right side} -body {
    list [pin_access::placed {240 500 450 3280} 1920 0] [pin_access::placed {240 500 450 3280} 1920 1]
} -result {{240 500 450 3280} {1470 500 1680 3280}}

#----------------------------------------------------------------------
# Landings inside a pin
#----------------------------------------------------------------------

test holds-3.1 {a landing exactly as wide and tall as the rectangle fits} -body {
    pin_access::holds {0 0 210 290} 105 {210 290}
} -result 1

test holds-3.2 {a rectangle 1 nm narrower holds no landing} -body {
    pin_access::holds {0 0 209 290} 104.5 {210 290}
} -result 0

test holds-3.3 {a rectangle 1 nm shorter holds no landing} -body {
    pin_access::holds {0 0 210 289} 105 {210 290}
} -result 0

test inside-3.4 {a bar just wide enough holds a landing on its track} -body {
    lindex [pin_access::judge {{795 500 1005 3280}} 1920 60 420 $landings 90] 0
} -result 1

test inside-3.5 {a bar 1 nm too narrow holds none at that phase} -body {
    lindex [pin_access::judge {{796 500 1005 3280}} 1920 60 420 $landings 90] 0
} -result 0

test inside-3.6 {a landing centred off the tracks does not count as inside} -body {
    lindex [pin_access::judge {{795 500 1005 3280}} 1920 0 420 $landings 90] 0
} -result 0

#----------------------------------------------------------------------
# Gap to the neighbour
#----------------------------------------------------------------------

test gap-4.1 {a bar just far enough from the side leaves 0.180 um} -body {
    lindex [pin_access::judge {{240 500 450 3280}} 1920 240 420 $landings 85] 1
} -result 180.0

test gap-4.2 {a bar 1 nm closer to the side leaves 0.179 um} -body {
    lindex [pin_access::judge {{239 500 449 3280}} 1920 239 420 $landings 85] 1
} -result 179.0

test gap-4.3 {a bar near the right side is measured from that side} -body {
    lindex [pin_access::judge {{1470 500 1680 3280}} 1920 0 420 $landings 85] 1
} -result 180.0

test gap-4.4 {least gap picked with the closer bar first} -body {
    lindex [pin_access::judge {{240 500 450 3280} {1000 500 1210 3280}} 1920 240 420 $landings 85] 1
} -result 180.0

test gap-4.5 {least gap picked with the closer bar last} -body {
    lindex [pin_access::judge {{1000 500 1210 3280} {240 500 450 3280}} 1920 240 420 $landings 85] 1
} -result 180.0

test gap-4.6 {least gap picked from the narrower landing order too} -body {
    lindex [pin_access::judge {{240 500 450 3280}} 1920 240 420 [lreverse $landings] 85] 1
} -result 180.0

test gap-4.7 {a landing wholly inside leaves no overhanging gap} -body {
    pin_access::judge {{795 500 1005 3280}} 1920 60 420 {{210 290}} 90
} -result {1 {}}

#----------------------------------------------------------------------
# Neighbour distance
#----------------------------------------------------------------------

set record [dict create site_width 480 side_metal1 105 vss_rail {-220 220} vdd_rail {3560 4000}]

proc cell_with {x1 {use SIGNAL}} {
    dict create width 1920 height 3780 obs {} \
        pins [dict create Y [dict create use $use rects [list [list $x1 500 [expr {$x1 + 210}] 3280]]]]
}

test side-5.1 {own side least is the worst landing on a signal pin} -body {
    pin_access::scaddle_side [dict create a [cell_with 240]] $record $landings
} -result 95.0

test side-5.2 {own side least picked with the closer cell first} -body {
    pin_access::scaddle_side [dict create a [cell_with 235] b [cell_with 500]] $record $landings
} -result 90.0

test side-5.3 {own side least picked with the closer cell last} -body {
    pin_access::scaddle_side [dict create b [cell_with 500] a [cell_with 235]] $record $landings
} -result 90.0

test side-5.4 {supply metal counts without a landing} -body {
    pin_access::scaddle_side [dict create a [cell_with 100 POWER]] $record $landings
} -result 100

test side-5.5 {a rail alone leaves no metal between the rails, which fails} -body {
    set cell [dict create width 1920 height 3780 obs {{0 -220 1920 220}} pins {}]
    pin_access::scaddle_side [dict create a $cell] $record $landings
} -returnCodes error -result {no Metal1 between the rails in any cell}

test side-5.6 {the neighbour is the kit when the kit is closer} -body {
    dict get [pin_access::survey [dict create a [cell_with 500]] $record $landings {0 420} 180] neighbour
} -result 105

test side-5.7 {the neighbour is Scaddle's own when that is closer} -body {
    dict get [pin_access::survey [dict create a [cell_with 235]] $record $landings {0 420} 180] neighbour
} -result 90.0

test side-5.8 {a pin just wide enough for a landing at every phase meets the rule whatever its gap} -body {
    set cell [dict create width 1920 height 3780 obs {} \
                  pins [dict create Y [dict create use SIGNAL rects {{0 500 585 3280}}]]]
    lmap row [dict get [pin_access::survey [dict create a $cell] $record $landings {0 420} 180] rows] {
        lindex $row end
    }
} -result {1 1}

test side-5.9 {a pin 1 nm narrower misses a phase, where its landing crosses the side} -body {
    set cell [dict create width 1920 height 3780 obs {} \
                  pins [dict create Y [dict create use SIGNAL rects {{0 500 584 3280}}]]]
    lmap row [dict get [pin_access::survey [dict create a $cell] $record $landings {0 420} 180] rows] {
        lindex $row end
    }
} -result {0 0}

#----------------------------------------------------------------------
# Whole runs
#----------------------------------------------------------------------

test run-6.1 {a kit side of 0.085 um leaves the bar just enough} -body {
    set result [run_table -record [variant record.tcl "side_metal1)  0.105" "side_metal1)  0.085"]]
    list [lindex $result 0] [rows_of [lindex $result 1]]
} -result {0 {{| case_side | Y | R0, MX | out 0.285 | out 0.210 | out 0.270 | out 0.285 | out 0.180 | out 0.240 | out 0.285 | met |} {| case_side | Y | MY, R180 | out 0.180 | out 0.285 | out 0.270 | out 0.210 | out 0.285 | out 0.285 | out 0.240 | met |} {| case_side | A | R0, MX | in 0.390 | in 0.840 | in 0.480 | in 0.420 | in 0.360 | in 0.870 | in 0.450 | met |} {| case_side | A | MY, R180 | in 0.360 | in 0.420 | in 0.480 | in 0.840 | in 0.390 | in 0.450 | in 0.870 | met |}}}

test run-6.2 {a kit side of 0.084 um fails in both mirror states} -body {
    outcome -record [variant record.tcl "side_metal1)  0.105" "side_metal1)  0.084"]
} -match glob -result {1 *pin_access: pin rule not met by case_side Y unmirrored, case_side Y mirrored}

test run-6.3 {the table replaces the text between the markers} -body {
    set out [file join $scratch document.md]
    set result [run_table -document [case document.md] -out $out]
    set text [slurp $out]
    list [lindex $result 0] [string first "stale table" $text] \
        [regexp {<!-- begin layout/pin_access.tcl -->\nThe neighbour's Metal1 is taken 0.095 um} $text] \
        [regexp {\| met \|\n<!-- end layout/pin_access.tcl -->\n\nText after the table.\n$} $text]
} -result {0 -1 1 1}

test run-6.4 {a document without markers fails} -body {
    outcome -document [variant document.md "<!-- end layout/pin_access.tcl -->" ""] \
        -out [file join $scratch unused.md]
} -match glob -result {1 *no "<!-- begin layout/pin_access.tcl -->" followed by*}

test run-6.5 {-document without -out fails} -body {
    outcome -document [case document.md]
} -match glob -result {1 *-document and -out go together}

#----------------------------------------------------------------------
# Missing and garbled input
#----------------------------------------------------------------------

test input-7.1 {missing cell LEF fails} -body {
    outcome -lef [file join $scratch absent.lef]
} -match glob -result {1 *cell LEF * not found}

test input-7.2 {letter in a coordinate fails with its line} -body {
    outcome -lef [variant cells.lef "RECT 0.240 0.500" "RECT 0.24O 0.500"]
} -match glob -result {1 *cells.lef:20: "0.24O" is not a number}

test input-7.3 {unknown statement fails} -body {
    outcome -lef [variant cells.lef "SITE CoreSite ;" "SITE CoreSite ;\n  PROPERTY x 1 ;"]
} -match glob -result {1 *unknown statement PROPERTY}

test input-7.4 {file cut before END LIBRARY fails} -body {
    outcome -lef [variant cells.lef "END LIBRARY" ""]
} -match glob -result {1 *file ends before END LIBRARY}

test input-7.5 {MACRO without SIZE fails} -body {
    outcome -lef [variant cells.lef "  SIZE 1.920 BY 3.780 ;\n" ""]
} -match glob -result {1 *MACRO case_side has no SIZE}

test input-7.6 {pin without USE fails} -body {
    outcome -lef [variant cells.lef "    DIRECTION OUTPUT ;\n    USE SIGNAL ;" "    DIRECTION OUTPUT ;"]
} -match glob -result {1 *pin Y of case_side has no USE}

test input-7.7 {pin without Metal1 fails} -body {
    outcome -lef [variant cells.lef "LAYER Metal1 ;\n        RECT 0.240" "LAYER Metal2 ;\n        RECT 0.240"]
} -match glob -result {1 *pin Y of case_side has no Metal1 rectangle}

test input-7.8 {RECT with no area fails} -body {
    outcome -lef [variant cells.lef "RECT 0.240 0.500 0.450 3.280" "RECT 0.450 0.500 0.450 3.280"]
} -match glob -result {1 *RECT has no area}

test input-7.9 {empty LEF fails} -body {
    spill [file join $scratch empty.lef] ""
    outcome -lef [file join $scratch empty.lef]
} -match glob -result {1 *file ends before END LIBRARY}

test input-7.10 {record without the kit side fails} -body {
    outcome -record [variant record.tcl "set kit_edges(side_metal1)  0.105" ""]
} -match glob -result {1 *kit_edges(side_metal1) missing}

test input-7.11 {garbled record fails} -body {
    outcome -record [variant record.tcl "set kit_edges(vdd_rail)" "sett kit_edges(vdd_rail)"]
} -match glob -result {1 *record.tcl: *}

test input-7.12 {technology LEF without a single-cut Via1 fails} -body {
    set path [file join $scratch tech_none.lef]
    spill $path [regsub -all {LAYER Via1 ;} [slurp [case tech.lef]] {LAYER Via9 ;}]
    outcome -tech $path
} -match glob -result {1 *no single-cut Via1 via with a Metal1 landing}

test input-7.13 {track script without Metal2 fails} -body {
    outcome -tracks [variant tracks.tcl "make_tracks Metal2" "make_tracks Metal9"]
} -match glob -result {1 *no make_tracks line for Metal2}

test input-7.14 {Metal2 tracks without a pitch fail} -body {
    outcome -tracks [variant tracks.tcl "-x_offset 0.0 -x_pitch 0.42" "-x_offset 0.0"]
} -match glob -result {1 *lacks -x_offset or -x_pitch}

test input-7.15 {rule deck without M1_b fails} -body {
    outcome -deck [variant deck.json {"M1_b": 0.18, } ""]
} -match glob -result {1 *rule M1_b missing}

test input-7.16 {missing rule deck fails} -body {
    outcome -deck [file join $scratch absent.json]
} -match glob -result {1 *rule deck * not found}

test input-7.17 {platform files need FLOW_HOME when not given} -body {
    set saved $env(FLOW_HOME)
    unset env(FLOW_HOME)
    set result [join [run_script $script -lef [case cells.lef] -record [case record.tcl] -deck [case deck.json]]]
    set env(FLOW_HOME) $saved
    set result
} -match glob -result {1 *FLOW_HOME is not set and no -tech was given}

file delete -force $scratch
cleanupTests

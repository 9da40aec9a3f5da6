#======================================================================
# pin_access.tcl    Via1 landings on signal pins by track phase
#======================================================================

package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] common files.tcl]

namespace eval pin_access {
    variable begin_marker "<!-- begin layout/pin_access.tcl -->"
    variable end_marker   "<!-- end layout/pin_access.tcl -->"

    # Platform files under FLOW_HOME and the kit's rule deck under PDK_ROOT
    variable platform_tech   platforms/ihp-sg13g2/lef/sg13g2_tech.lef
    variable platform_tracks platforms/ihp-sg13g2/make_tracks.tcl
    variable kit_deck        ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
}

proc pin_access::fail {message} {
    error $message {} PINACCESS
}

proc pin_access::nm {path line text} {
    if {![string is double -strict $text]} {
        fail "$path:$line: \"$text\" is not a number"
    }
    expr {round($text * 1000.0)}
}

proc pin_access::um {value} {
    format %.3f [expr {$value / 1000.0}]
}

#----------------------------------------------------------------------
# Cell LEF
#----------------------------------------------------------------------

# Returns a dict cell -> {width W height H pins {name {use U rects R}} obs R}
# with every Metal1 rectangle as {x1 y1 x2 y2} in nm. Statements that
# do not bear on Metal1 geometry are read and passed over.
proc pin_access::read_cells {path} {
    set text [files::read_text $path "cell LEF" PINACCESS]
    set passed {VERSION BUSBITCHARS DIVIDERCHAR CLASS FOREIGN ORIGIN SYMMETRY SITE
                DIRECTION SHAPE ANTENNAMODEL ANTENNAGATEAREA ANTENNADIFFAREA}
    set cells  [dict create]
    set macro  {}
    set pin    {}
    set inside {}
    set layer  {}
    set ended  0
    set number 0
    foreach text [split $text \n] {
        incr number
        regsub {#.*$} $text {} text
        set words [regexp -all -inline {\S+} $text]
        if {![llength $words]} continue
        if {$ended} {
            fail "$path:$number: text after END LIBRARY"
        }
        set keyword [lindex $words 0]
        switch -- $keyword {
            MACRO {
                if {$macro ne {} || [llength $words] != 2} {
                    fail "$path:$number: MACRO inside a MACRO or without a name"
                }
                set macro [lindex $words 1]
                if {[dict exists $cells $macro]} {
                    fail "$path:$number: MACRO $macro given twice"
                }
                dict set cells $macro [dict create pins {} obs {}]
            }
            SIZE {
                if {$macro eq {} || [llength $words] != 5 || [lindex $words 2] ne "BY"
                        || [lindex $words 4] ne ";"} {
                    fail "$path:$number: SIZE is not \"SIZE W BY H ;\" inside a MACRO"
                }
                dict set cells $macro width  [nm $path $number [lindex $words 1]]
                dict set cells $macro height [nm $path $number [lindex $words 3]]
            }
            PIN {
                if {$macro eq {} || $inside ne {} || [llength $words] != 2} {
                    fail "$path:$number: PIN outside a MACRO or without a name"
                }
                set pin [lindex $words 1]
                set inside pin
                dict set cells $macro pins $pin [dict create use {} rects {}]
            }
            USE {
                if {$inside ne "pin" || [llength $words] != 3} {
                    fail "$path:$number: USE outside a PIN"
                }
                dict set cells $macro pins $pin use [lindex $words 1]
            }
            PORT {
                if {$inside ne "pin"} {
                    fail "$path:$number: PORT outside a PIN"
                }
                set inside port
                set layer {}
            }
            OBS {
                if {$macro eq {} || $inside ne {}} {
                    fail "$path:$number: OBS outside a MACRO"
                }
                set inside obs
                set layer {}
            }
            LAYER {
                if {$inside ni {port obs} || [llength $words] != 3} {
                    fail "$path:$number: LAYER outside a PORT or OBS"
                }
                set layer [lindex $words 1]
            }
            RECT {
                if {$layer eq {} || [llength $words] != 6 || [lindex $words 5] ne ";"} {
                    fail "$path:$number: RECT is not \"RECT X1 Y1 X2 Y2 ;\" under a LAYER"
                }
                if {$layer ne "Metal1"} continue
                set rect [lmap word [lrange $words 1 4] {nm $path $number $word}]
                lassign $rect x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    fail "$path:$number: RECT has no area"
                }
                if {$inside eq "port"} {
                    dict with cells $macro {
                        dict with pins $pin {
                            lappend rects $rect
                        }
                    }
                } else {
                    dict with cells $macro {
                        lappend obs $rect
                    }
                }
            }
            END {
                set name [lindex $words 1]
                if {$inside eq "port" && [llength $words] == 1} {
                    set inside pin
                } elseif {$inside eq "obs" && [llength $words] == 1} {
                    set inside {}
                } elseif {$inside eq "pin" && $name eq $pin} {
                    set inside {}
                } elseif {$inside eq {} && $macro ne {} && $name eq $macro} {
                    if {![dict exists $cells $macro width]} {
                        fail "$path:$number: MACRO $macro has no SIZE"
                    }
                    set macro {}
                } elseif {$macro eq {} && $name eq "LIBRARY"} {
                    set ended 1
                } else {
                    fail "$path:$number: END $name does not close what is open"
                }
            }
            default {
                if {$keyword ni $passed} {
                    fail "$path:$number: unknown statement $keyword"
                }
            }
        }
    }
    if {!$ended || $macro ne {}} {
        fail "$path: file ends before END LIBRARY"
    }
    if {![dict size $cells]} {
        fail "$path: no MACRO"
    }
    dict for {name cell} $cells {
        dict for {pin entry} [dict get $cell pins] {
            if {[dict get $entry use] eq {}} {
                fail "$path: pin $pin of $name has no USE"
            }
            if {![llength [dict get $entry rects]]} {
                fail "$path: pin $pin of $name has no Metal1 rectangle"
            }
        }
    }
    return $cells
}

#----------------------------------------------------------------------
# Platform and kit facts
#----------------------------------------------------------------------

# Metal1 landings {width height} in nm of the single-cut Via1 vias
proc pin_access::read_landings {path} {
    set text [files::read_text $path "technology LEF" PINACCESS]
    set landings {}
    set via {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq "VIA" && [llength $words] >= 2} {
            set via   [lindex $words 1]
            set layer {}
            set cuts  0
            set metal {}
        } elseif {$via ne {} && $keyword eq "LAYER"} {
            set layer [lindex $words 1]
        } elseif {$via ne {} && $keyword eq "RECT"} {
            if {[llength $words] < 5} {
                fail "$path:$number: RECT of via $via is not \"RECT X1 Y1 X2 Y2 ;\""
            }
            lassign [lmap word [lrange $words 1 4] {nm $path $number [string trimright $word ";"]}] x1 y1 x2 y2
            if {$layer eq "Via1"} {
                incr cuts
            } elseif {$layer eq "Metal1"} {
                lappend metal [list [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
            }
        } elseif {$via ne {} && $keyword eq "END" && [lindex $words 1] eq $via} {
            if {$cuts == 1 && [llength $metal] == 1} {
                lappend landings [lindex $metal 0]
            }
            set via {}
        }
    }
    set landings [lsort -unique $landings]
    if {![llength $landings]} {
        fail "$path: no single-cut Via1 via with a Metal1 landing"
    }
    return $landings
}

# Offset and pitch in nm of the vertical Metal2 tracks
proc pin_access::read_tracks {path} {
    set text [files::read_text $path "track script" PINACCESS]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] ne {make_tracks Metal2}} continue
        set options [lrange $words 2 end]
        if {[llength $options] % 2} {
            fail "$path: make_tracks Metal2 has an option without a value"
        }
        if {![dict exists $options -x_offset] || ![dict exists $options -x_pitch]} {
            fail "$path: make_tracks Metal2 lacks -x_offset or -x_pitch"
        }
        set offset [nm $path Metal2 [dict get $options -x_offset]]
        set pitch  [nm $path Metal2 [dict get $options -x_pitch]]
        if {$pitch <= 0} {
            fail "$path: Metal2 pitch is not positive"
        }
        return [list $offset $pitch]
    }
    fail "$path: no make_tracks line for Metal2"
}

proc pin_access::read_rule {path name} {
    set text [files::read_text $path "rule deck" PINACCESS]
    if {[catch {dict get [json::json2dict $text] drc_rules} rules]} {
        fail "$path: no drc_rules object"
    }
    if {![dict exists $rules $name]} {
        fail "$path: rule $name missing"
    }
    set value [dict get $rules $name]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$path: rule $name is not a positive number"
    }
    expr {round($value * 1000.0)}
}

# The record is a list of Tcl set commands, read in a safe interpreter
proc pin_access::read_record {path} {
    set text [files::read_text $path "measured record" PINACCESS]
    set reader [interp create -safe]
    if {[catch {interp eval $reader $text} message]} {
        interp delete $reader
        fail "$path: $message"
    }
    set record [dict create]
    foreach key {site_width side_metal1 vss_rail vdd_rail} {
        if {![interp eval $reader [list info exists kit_edges($key)]]} {
            interp delete $reader
            fail "$path: kit_edges($key) missing"
        }
        set value [interp eval $reader [list set kit_edges($key)]]
        dict set record $key [lmap number $value {nm $path kit_edges($key) $number}]
    }
    interp delete $reader
    if {[llength [dict get $record vss_rail]] != 2 || [llength [dict get $record vdd_rail]] != 2} {
        fail "$path: a rail is not a pair of heights"
    }
    return $record
}

#----------------------------------------------------------------------
# Phases and landings
#----------------------------------------------------------------------

proc pin_access::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Distance from a cell's left edge to its first track at or right of it,
# for every site the cell can stand on, sorted
proc pin_access::phases {site offset pitch} {
    set count [expr {$pitch / [gcd $site $pitch]}]
    set phases {}
    for {set n 0} {$n < $count} {incr n} {
        lappend phases [expr {($offset - $n * $site) % $pitch}]
    }
    lsort -integer -unique $phases
}

# A rectangle as placed, mirrored about the cell's vertical axis or not
proc pin_access::placed {rect width mirrored} {
    if {!$mirrored} {
        return $rect
    }
    lassign $rect x1 y1 x2 y2
    list [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Via centres that the router can take in a rectangle: on a track, half
# way between tracks, or at the rectangle's centre. Each is
# {x kind}, where kind is track or other.
proc pin_access::centres {rect phase pitch} {
    lassign $rect x1 - x2 -
    set result [list [list [expr {($x1 + $x2) / 2.0}] other]]
    set k [expr {int(floor(($x1 - $phase) / double($pitch))) - 1}]
    while 1 {
        set track [expr {$phase + $k * $pitch}]
        if {$track > $x2} break
        if {$track >= $x1} {
            lappend result [list $track track]
        }
        set half [expr {$track + $pitch / 2.0}]
        if {$half >= $x1 && $half <= $x2} {
            lappend result [list $half other]
        }
        incr k
    }
    return $result
}

proc pin_access::holds {rect x landing} {
    lassign $rect x1 y1 x2 y2
    lassign $landing across up
    expr {$x - $across / 2.0 >= $x1 && $x + $across / 2.0 <= $x2 && $y2 - $y1 >= $up}
}

# Least distance from either side of a cell to what a neighbour may
# draw there: every Metal1 shape between the rails and every landing
# centred anywhere on a signal pin
proc pin_access::scaddle_side {cells record landings} {
    lassign [dict get $record vss_rail] - low
    lassign [dict get $record vdd_rail] high -
    set half [expr {[tcl::mathfunc::max {*}[lmap landing $landings {lindex $landing 0}]] / 2.0}]
    set least {}
    dict for {name cell} $cells {
        set width [dict get $cell width]
        set shapes [lmap rect [dict get $cell obs] {list $rect 0}]
        dict for {pin entry} [dict get $cell pins] {
            set reach [expr {[dict get $entry use] eq "SIGNAL" ? $half : 0}]
            foreach rect [dict get $entry rects] {
                lappend shapes [list $rect $reach]
            }
        }
        foreach shape $shapes {
            lassign $shape rect reach
            lassign $rect x1 y1 x2 y2
            if {$y2 <= $low || $y1 >= $high} continue
            set distance [expr {min($x1, $width - $x2) - $reach}]
            if {$least eq {} || $distance < $least} {
                set least $distance
            }
        }
    }
    if {$least eq {}} {
        fail "no Metal1 between the rails in any cell"
    }
    return $least
}

# Whether an on-track landing fits inside the pin, and the least gap
# that a landing not wholly inside its rectangle leaves to a neighbour
# whose Metal1 stands neighbour nm from the shared side
proc pin_access::judge {rects width phase pitch landings neighbour} {
    set inside 0
    set least {}
    foreach rect $rects {
        foreach centre [centres $rect $phase $pitch] {
            lassign $centre x kind
            foreach landing $landings {
                if {[holds $rect $x $landing]} {
                    if {$kind eq "track"} {
                        set inside 1
                    }
                    continue
                }
                set half [expr {[lindex $landing 0] / 2.0}]
                set gap [expr {min($x - $half, $width - $x - $half) + $neighbour}]
                if {$least eq {} || $gap < $least} {
                    set least $gap
                }
            }
        }
    }
    list $inside $least
}

#----------------------------------------------------------------------
# Table
#----------------------------------------------------------------------

proc pin_access::survey {cells record landings tracks space} {
    lassign $tracks offset pitch
    set site   [dict get $record site_width]
    set phases [phases $site $offset $pitch]
    set kit    [dict get $record side_metal1]
    set own    [scaddle_side $cells $record $landings]
    set neighbour [expr {min($kit, $own)}]

    set rows {}
    foreach name [lsort [dict keys $cells]] {
        set cell  [dict get $cells $name]
        set width [dict get $cell width]
        dict for {pin entry} [dict get $cell pins] {
            if {[dict get $entry use] ne "SIGNAL"} continue
            foreach mirrored {0 1} {
                set rects [lmap rect [dict get $entry rects] {placed $rect $width $mirrored}]
                set entries {}
                set met 1
                foreach phase $phases {
                    lassign [judge $rects $width $phase $pitch $landings $neighbour] inside least
                    lappend entries [list $inside $least]
                    if {!$inside && $least ne {} && $least < $space - 1e-6} {
                        set met 0
                    }
                }
                lappend rows [list $name $pin $mirrored $entries $met]
            }
        }
    }
    dict create phases $phases kit $kit own $own neighbour $neighbour space $space rows $rows
}

proc pin_access::format_table {survey} {
    set phases [dict get $survey phases]
    set lines {}
    lappend lines [format "The neighbour's Metal1 is taken %s um from the shared side, the least of the kit's %s um and Scaddle's own %s um, and an overhanging landing must leave M1.b, %s um." \
        [um [dict get $survey neighbour]] [um [dict get $survey kit]] \
        [um [dict get $survey own]] [um [dict get $survey space]]]
    lappend lines {}
    set head "| Cell | Pin | Orientations |"
    set rule "|---|---|---|"
    foreach phase $phases {
        append head " [um $phase] |"
        append rule "---|"
    }
    lappend lines "$head Rule |" "$rule---|"
    foreach row [dict get $survey rows] {
        lassign $row name pin mirrored entries met
        set line "| $name | $pin | [expr {$mirrored ? {MY, R180} : {R0, MX}}] |"
        foreach entry $entries {
            lassign $entry inside least
            set text [expr {$inside ? "in" : "out"}]
            if {$least ne {}} {
                append text " [um $least]"
            }
            append line " $text |"
        }
        append line [expr {$met ? " met |" : " not met |"}]
        lappend lines $line
    }
    join $lines \n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc pin_access::main {arguments} {
    variable platform_tech
    variable platform_tracks
    variable kit_deck
    variable begin_marker
    variable end_marker
    set usage "usage: tclsh layout/pin_access.tcl -lef FILE -record FILE ?-tech FILE? ?-tracks FILE? ?-deck FILE? ?-document FILE -out FILE?"
    if {[llength $arguments] % 2} {
        fail $usage
    }
    set options [dict create]
    foreach {option value} $arguments {
        if {$option ni {-lef -record -tech -tracks -deck -document -out}} {
            fail $usage
        }
        dict set options $option $value
    }
    foreach option {-lef -record} {
        if {![dict exists $options $option]} {
            fail $usage
        }
    }
    if {[dict exists $options -document] != [dict exists $options -out]} {
        fail "-document and -out go together"
    }
    foreach {option variable base} [list -tech FLOW_HOME $platform_tech \
                                         -tracks FLOW_HOME $platform_tracks \
                                         -deck PDK_ROOT $kit_deck] {
        if {[dict exists $options $option]} continue
        if {![info exists ::env($variable)] || $::env($variable) eq {}} {
            fail "$variable is not set and no $option was given"
        }
        dict set options $option [file join $::env($variable) $base]
    }

    set cells    [read_cells [dict get $options -lef]]
    set record   [read_record [dict get $options -record]]
    set landings [read_landings [dict get $options -tech]]
    set tracks   [read_tracks [dict get $options -tracks]]
    set space    [read_rule [dict get $options -deck] M1_b]

    set survey [survey $cells $record $landings $tracks $space]
    set table  [format_table $survey]
    if {[dict exists $options -document]} {
        files::write_text [dict get $options -out] \
            [files::splice [dict get $options -document] $begin_marker $end_marker $table PINACCESS]
    } else {
        puts $table
    }

    set unmet [lmap row [dict get $survey rows] {
        if {[lindex $row end]} continue
        format "%s %s %s" [lindex $row 0] [lindex $row 1] [expr {[lindex $row 2] ? "mirrored" : "unmirrored"}]
    }]
    if {[llength $unmet]} {
        fail "pin rule not met by [join $unmet {, }]"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {pin_access::main $argv} message]} {
        puts stderr "pin_access: $message"
        exit 1
    }
}

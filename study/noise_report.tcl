#======================================================================
# noise_report.tcl    Tables of the noise margins of every cell
#======================================================================

namespace eval noise_report {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners      {typ_1p20V_27C slow_1p08V_125C}
    variable temperatures {-40 27 125 150}

    variable begin_marker "<!-- begin study/noise_report.tcl -->"
    variable end_marker   "<!-- end study/noise_report.tcl -->"
}

source [file join $noise_report::root common files.tcl]
source [file join $noise_report::root common options.tcl]
source [file join $noise_report::root char corners.tcl]
source [file join $noise_report::root study noise.tcl]

proc noise_report::fail {message} {
    error $message {} STUDY
}

#----------------------------------------------------------------------
# Margins files
#----------------------------------------------------------------------

# Rows of one margins file of study/noise.tcl, which must name the
# cell, supply and temperature that its path gives
proc noise_report::read_margins {path cell corner temp} {
    set text  [files::read_text $path "margins file" STUDY]
    set lines [split [string trim $text] \n]
    set vdd   [dict get [corners::get $corner] vdd]
    set title [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $title] != 7 || [lindex $title 0] ne "#" || [lindex $title 1] ne "cell" || [lindex $title 3] ne "vdd"
        || [lindex $title 5] ne "temp"} {
        fail "$path does not begin with the cell, supply and temperature"
    }
    if {[lindex $title 2] ne $cell || ![deck::finite [lindex $title 4]] || abs([lindex $title 4] - $vdd) > 1e-9
        || ![deck::finite [lindex $title 6]] || [lindex $title 6] != $temp} {
        fail "$path holds [lrange $title 1 end], not $cell at $corner and $temp C"
    }
    if {[lindex [regexp -all -inline {\S+} [lindex $lines 1]] 0] ne "stage"} {
        fail "$path has no column header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 10} {
            fail "$path line $number has [llength $words] fields, fewer than ten"
        }
        set values [lrange $words end-7 end]
        foreach value $values {
            if {![deck::finite $value]} {
                fail "$path line $number holds \"$value\", not a number"
            }
        }
        set side [lrange $words 2 end-8]
        foreach term $side {
            if {![regexp {^\w+=[01]$} $term]} {
                fail "$path line $number holds side input \"$term\", not NET=0 or NET=1"
            }
        }
        lassign $values vil vih vol voh low high low_share high_share
        lappend rows [dict create stage [lindex $words 0] input [lindex $words 1] side [join $side " "] \
            vil $vil vih $vih vol $vol voh $voh low $low high $high low_share $low_share high_share $high_share]
    }
    if {![llength $rows]} {
        fail "$path holds no stage"
    }
    return $rows
}

proc noise_report::gather {results cells} {
    variable corners
    variable temperatures
    set gathered [dict create]
    foreach cell $cells {
        foreach corner $corners {
            foreach temp $temperatures {
                set path [file join $results $cell $corner $temp margins.txt]
                dict set gathered $cell $corner $temp [read_margins $path $cell $corner $temp]
            }
        }
    }
    return $gathered
}

# The least margin of all as a share of Vdd/2, with the row it is in.
# The first of equal shares is kept.
proc noise_report::least_share {gathered} {
    set least {}
    dict for {cell by_corner} $gathered {
        dict for {corner by_temp} $by_corner {
            dict for {temp rows} $by_temp {
                foreach row $rows {
                    foreach side {low high} {
                        set share [dict get $row ${side}_share]
                        if {$least eq "" || $share < [lindex $least 0]} {
                            set least [list $share [dict merge $row [dict create cell $cell corner $corner \
                                temp $temp side_name $side]]]
                        }
                    }
                }
            }
        }
    }
    if {$least eq ""} {
        fail "no rows to pick the least share from"
    }
    return $least
}

#----------------------------------------------------------------------
# Tables
#----------------------------------------------------------------------

proc noise_report::where {row} {
    set text "[dict get $row stage] from [dict get $row input]"
    if {[dict get $row side] ne ""} {
        append text ", [dict get $row side]"
    }
    return $text
}

proc noise_report::worst_table {gathered} {
    variable corners
    variable temperatures
    set lines {}
    lappend lines "| Cell | Corner | Temperature (C) | NML (mV) | NML (% of Vdd/2) | Stage of least NML | NMH (mV) |\
        NMH (% of Vdd/2) | Stage of least NMH |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    dict for {cell by_corner} $gathered {
        foreach corner $corners {
            foreach temp $temperatures {
                set rows [dict get $by_corner $corner $temp]
                set low  [noise::worst $rows low]
                set high [noise::worst $rows high]
                lappend lines [format "| %s | %s | %s | %.1f | %.1f | %s | %.1f | %.1f | %s |" $cell $corner $temp \
                    [dict get $low low] [dict get $low low_share] [where $low] \
                    [dict get $high high] [dict get $high high_share] [where $high]]
            }
        }
    }
    join $lines \n
}

# Least margin of each cell over every corner and temperature
proc noise_report::summary_table {gathered} {
    set lines {}
    lappend lines "| Cell | Least NML (mV) | Where | Least NMH (mV) | Where |"
    lappend lines "|---|---|---|---|---|"
    dict for {cell by_corner} $gathered {
        set every {}
        dict for {corner by_temp} $by_corner {
            dict for {temp rows} $by_temp {
                foreach row $rows {
                    lappend every [dict merge $row [dict create corner $corner temp $temp]]
                }
            }
        }
        set low  [noise::worst $every low]
        set high [noise::worst $every high]
        lappend lines [format "| %s | %.1f | %s at %s and %s C | %.1f | %s at %s and %s C |" $cell \
            [dict get $low low] [where $low] [dict get $low corner] [dict get $low temp] \
            [dict get $high high] [where $high] [dict get $high corner] [dict get $high temp]]
    }
    join $lines \n
}

proc noise_report::stage_table {gathered corner temp} {
    set lines {}
    lappend lines "| Cell | Stage | Swept input | Side inputs | VIL (mV) | VIH (mV) | VOL (mV) | VOH (mV) | NML (mV) |\
        NMH (mV) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    dict for {cell by_corner} $gathered {
        foreach row [dict get $by_corner $corner $temp] {
            set side [expr {[dict get $row side] eq "" ? "none" : [dict get $row side]}]
            lappend lines [format "| %s | %s | %s | %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |" $cell \
                [dict get $row stage] [dict get $row input] $side [dict get $row vil] [dict get $row vih] \
                [dict get $row vol] [dict get $row voh] [dict get $row low] [dict get $row high]]
        }
    }
    join $lines \n
}

#----------------------------------------------------------------------
# Documents
#----------------------------------------------------------------------

proc noise_report::report {gathered} {
    set text "Generated by study/noise_report.tcl from the margins that study/noise.tcl wrote under build/study/noise\
        in `make study`. Do not edit.

# Noise Margins of the Scaddle Cells

## 1. Method

Each inverting stage of each cell is found in the cell's extracted netlist as a group of devices joined through their\
    channels. For every input of a stage, a copy of the netlist takes that input's gates from a swept source, and a\
    second copy of the same cut cell loads the stage's output with its own swept input, so that the stage drives an\
    identical stage at fan-out 1. The cell's pins hold each state in which the stage's switch-level logic lets the\
    swept input switch the output, and states that leave the same side inputs are swept once. ngspice sweeps the input\
    over the middle 60% of the supply in 301 points, and at both rails. VIL and VIH are the first and last inputs at\
    which the slope of the curve reaches -1. VOL and VOH are the levels of a long chain of identical stages, the fixed\
    point reached by feeding the curve its own output from the rails. NML is VIL - VOL and NMH is VOH - VIH, and each is\
    also given as a share of Vdd/2.

The bench runs at the process and supply of each CI corner and at -40, 27, 125 and 150 C. signoff runs the same\
    script as the bench noise_CELL of signoff/scaddle.toml on the netlist that it extracts, and judges its least\
    margins against the 1 mV of Scaddle Specification.

## 2. Least Margins

The table below gives the least margin of each cell over all its stages, inputs and states at every corner and\
    temperature, with the stage where it falls.

[worst_table $gathered]

## 3. Every Stage at the Typical Corner and 27 C

The table below gives the four levels and both margins of every stage, swept input and side state at\
    typ_1p20V_27C and 27 C.

[stage_table $gathered typ_1p20V_27C 27]
"
    regsub -all {\n +} $text "\n" text
    return $text
}

proc noise_report::datasheet_table {gathered} {
    lassign [least_share $gathered] share row
    set text "The least margins of each cell over both CI corners and -40, 27, 125 and 150 C are below, from the run\
        of `make study` for this landing. The least share of Vdd/2 of all is [format %.1f $share]%, the\
        [dict get $row side_name] margin of [dict get $row cell] at [dict get $row corner] and [dict get $row temp] C.

[summary_table $gathered]"
    regsub -all {\n +} $text "\n" text
    return $text
}

proc noise_report::main {arguments} {
    variable begin_marker
    variable end_marker
    set usage "usage: noise_report.tcl -results FOLDER -cells \"CELL ...\" -out REPORT \[-document DATASHEET -datasheet OUT\]"
    set options [options::parse $arguments {-results -cells -out -document -datasheet} {-results -cells -out} $usage]
    if {[dict exists $options -document] != [dict exists $options -datasheet]} {
        error $usage {} USAGE
    }
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        fail "no cells given"
    }
    set gathered [gather [dict get $options -results] $cells]
    files::write_text [dict get $options -out] [report $gathered]
    if {[dict exists $options -document]} {
        files::write_table [dict get $options -datasheet] [dict get $options -document] $begin_marker $end_marker \
            [datasheet_table $gathered] STUDY
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_report::main $argv} message options]} {
        puts stderr "noise_report: $message"
        exit [expr {[lindex [dict get $options -errorcode] 0] eq "USAGE" ? 2 : 1}]
    }
}

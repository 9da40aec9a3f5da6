#======================================================================
# lef_filter.test    Tests of the library LEF filter
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root layout lef_filter.tcl]
set cases   [file join $root tests cases lef]
set scratch [file join /tmp lef_filter_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

# Exit code and output of one lef_filter.tcl run
proc run_filter {args} {
    global script
    run_script $script {*}$args
}

proc case {name} {
    global cases
    file join $cases $name.lef
}

# Copy of a case with one text replaced, failing if the text is absent
proc variant {name file from to} {
    global scratch
    set data [slurp [case $name]]
    if {[string first $from $data] < 0} {
        error "\"$from\" not found in [case $name]"
    }
    set path [file join $scratch $file]
    spill $path [string map [list $from $to] $data]
    return $path
}

# Filter run into a fresh output
proc filter {args} {
    global scratch
    set out [file join $scratch scaddle.lef]
    file delete $out
    set result [run_filter -out $out {*}$args]
    if {[lindex $result 0] ne 0} {
        return $result
    }
    slurp $out
}

proc macro_names {text} {
    regexp -all -inline -line {^MACRO \S+$} $text
}

#----------------------------------------------------------------------
# Normal cell
#----------------------------------------------------------------------

test cell-1.1 {raw cell gives the expected library exactly} -body {
    expr {[filter [case case_buf]] eq [slurp [file join $cases case_buf.expected.lef]]}
} -result 1

test cell-1.2 {obstruction layers written in the kit's order} -body {
    set text [filter [case case_nand]]
    regexp {  OBS\n(.*?)  END\n} $text - obs
    regexp -all -inline {LAYER \S+} $obs
} -result {{LAYER Metal1} {LAYER Via1} {LAYER Metal2}}

test cell-1.3 {direction, use and shape kept from the raw pins} -body {
    set text [filter [case case_nand]]
    regexp -all -inline {DIRECTION \S+ ;\n    USE \S+ ;(?:\n    SHAPE \S+ ;)?} $text
} -result {{DIRECTION OUTPUT ;
    USE SIGNAL ;} {DIRECTION INPUT ;
    USE SIGNAL ;} {DIRECTION INPUT ;
    USE SIGNAL ;} {DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;} {DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;}}

test cell-1.4 {antenna lines in the kit's form} -body {
    set text [filter [case case_nand]]
    regexp -all -inline -line {^ +ANTENNA.*$} $text
} -result {{    ANTENNADIFFAREA 0.388500 LAYER Metal1 ;} {    ANTENNAMODEL OXIDE1 ;} {      ANTENNAGATEAREA 0.096200 LAYER Metal1 ;} {    ANTENNAMODEL OXIDE1 ;} {      ANTENNAGATEAREA 0.096200 LAYER Metal1 ;}}

test cell-1.5 {antenna layer is the layer of the pin} -body {
    set path [variant case_nand metal2_pin.lef "      LAYER Metal1 ;\n        RECT 0.180 1.520" "      LAYER Metal2 ;\n        RECT 0.180 1.520"]
    regexp -all -inline -line {^ +ANTENNAGATEAREA.*$} [filter $path]
} -result {{      ANTENNAGATEAREA 0.096200 LAYER Metal2 ;} {      ANTENNAGATEAREA 0.096200 LAYER Metal1 ;}}

#----------------------------------------------------------------------
# Order
#----------------------------------------------------------------------

test order-2.1 {two cells give the same library in either input order} -body {
    set forward  [filter [case case_buf] [case case_nand]]
    set backward [filter [case case_nand] [case case_buf]]
    list [expr {$forward eq $backward}] [macro_names $forward]
} -result {1 {{MACRO case_buf} {MACRO case_nand}}}

test order-2.2 {the cell of a two-cell library equals its one-cell library} -body {
    set pair   [filter [case case_nand] [case case_buf]]
    set single [filter [case case_buf]]
    regexp {MACRO case_buf\n.*?END case_buf\n} $pair block
    expr {[string first $block $single] > 0}
} -result 1

test order-2.3 {rectangles sorted the same from either order} -body {
    set rectangles {{1.18 2.3 1.34 3.1} {1.1 1.4 1.34 2.3} {1.18 0.6 1.34 1.4}}
    set forward  [lef_filter::format_geometry [dict create Metal1 $rectangles] {}]
    set backward [lef_filter::format_geometry [dict create Metal1 [lreverse $rectangles]] {}]
    list [expr {$forward eq $backward}] $forward
} -result {1 {{LAYER Metal1 ;} {  RECT 1.100 1.400 1.340 2.300 ;} {  RECT 1.180 0.600 1.340 1.400 ;} {  RECT 1.180 2.300 1.340 3.100 ;}}}

test order-2.4 {no negative zero in fixed format} -body {
    list [lef_filter::um -0.0] [lef_filter::um -0.22] [lef_filter::um 3.78]
} -result {0.000 -0.220 3.780}

#----------------------------------------------------------------------
# Grid
#----------------------------------------------------------------------

# The tolerance is 1e-6 um, so 1.1e-6 um either side of a grid point is
# past it and 0.9e-6 um is within it.
test grid-3.1 {coordinate 1.1e-6 um above the 1 nm grid fails} -body {
    filter [variant case_buf above.lef "RECT 0.150 1.580" "RECT 0.150 1.5800011"]
} -match glob -result {1 {lef_filter: */above.lef:29: 1.5800011 is finer than the 0.001 um grid}}

test grid-3.2 {coordinate 1.1e-6 um below the 1 nm grid fails} -body {
    filter [variant case_buf below.lef "RECT 0.150 1.580" "RECT 0.150 1.5799989"]
} -match glob -result {1 {lef_filter: */below.lef:29: 1.5799989 is finer than the 0.001 um grid}}

test grid-3.3 {coordinates 0.9e-6 um either side of the grid round onto it} -body {
    set path [variant case_buf near.lef "RECT 0.150 1.580 0.420 1.920" "RECT 0.1500009 1.5799991 0.420 1.920"]
    regexp -all -inline -line {^ +RECT 0.150 1.580 0.420 1.920 ;$} [filter $path]
} -result {{        RECT 0.150 1.580 0.420 1.920 ;}}

test grid-3.4 {size rounded onto the grid} -body {
    set path [variant case_buf size.lef "SIZE 1.440 BY" "SIZE 1.4400009 BY"]
    regexp -inline -line {^  SIZE .*$} [filter $path]
} -result {{  SIZE 1.440 BY 3.780 ;}}

#----------------------------------------------------------------------
# Layers and pins
#----------------------------------------------------------------------

test layer-4.1 {GatPoly, which the kit's abstracts never carry, fails} -body {
    filter [variant case_buf poly.lef "  OBS\n" "  OBS\n      LAYER GatPoly ;\n        RECT 0.900 0.400 1.030 3.400 ;\n"]
} -match glob -result {1 {lef_filter: */poly.lef:53: layer GatPoly is not a routing layer of the kit}}

test layer-4.2 {Metal3 obstruction kept after Metal2} -body {
    set path [variant case_nand metal3.lef "      LAYER Via1 ;" "      LAYER Metal3 ;\n        RECT 0.000 0.000 0.200 0.200 ;\n      LAYER Via1 ;"]
    regexp {  OBS\n(.*?)  END\n} [filter $path] - obs
    regexp -all -inline {LAYER \S+} $obs
} -result {{LAYER Metal1} {LAYER Via1} {LAYER Metal2} {LAYER Metal3}}

test layer-4.3 {antenna pin on two layers fails} -body {
    set path [variant case_buf two_layers.lef "        RECT 0.150 1.580 0.420 1.920 ;\n" \
        "        RECT 0.150 1.580 0.420 1.920 ;\n      LAYER Metal2 ;\n        RECT 0.150 1.580 0.420 1.920 ;\n"]
    filter $path
} -match glob -result {1 {lef_filter: */two_layers.lef:23: PIN A has an antenna area and 2 layers (Metal1, Metal2), so no one layer to state it on}}

test layer-4.4 {second gate area in one pin fails} -body {
    filter [variant case_buf twice.lef "    ANTENNAGATEAREA 0.117000 ;\n" "    ANTENNAGATEAREA 0.117000 ;\n    ANTENNAGATEAREA 0.117000 ;\n"]
} -match glob -result {1 {lef_filter: */twice.lef:27: second ANTENNAGATEAREA in PIN A}}

test layer-4.5 {negative area fails} -body {
    filter [variant case_buf negative.lef "ANTENNAGATEAREA 0.117000" "ANTENNAGATEAREA -0.117000"]
} -match glob -result {1 {lef_filter: */negative.lef:26: "-0.117000" is not an area}}

test layer-4.6 {gate antenna pin with an empty PORT fails} -body {
    filter [variant case_buf empty_gate.lef "    PORT\n      LAYER Metal1 ;\n        RECT 0.150 1.580 0.420 1.920 ;\n    END\n" "    PORT\n    END\n"]
} -match glob -result {1 {lef_filter: */empty_gate.lef:23: PIN A has an antenna area and 0 layers (), so no one layer to state it on}}

test layer-4.7 {diffusion antenna pin with an empty PORT fails} -body {
    set port "    PORT\n      LAYER Metal1 ;\n        RECT 1.180 2.300 1.340 3.100 ;\n        RECT 1.180 0.600 1.340 1.400 ;\n        RECT 1.100 1.400 1.340 2.300 ;\n    END\n"
    filter [variant case_buf empty_diff.lef $port "    PORT\n    END\n"]
} -match glob -result {1 {lef_filter: */empty_diff.lef:12: PIN X has an antenna area and 0 layers (), so no one layer to state it on}}

#----------------------------------------------------------------------
# Broken input
#----------------------------------------------------------------------

test input-5.1 {missing raw file fails and leaves no library} -body {
    set out [file join $scratch stale.lef]
    spill $out "stale\n"
    list [run_filter -out $out [case case_buf] [file join $scratch absent.lef]] [file exists $out]
} -match glob -result {{1 {lef_filter: */absent.lef: raw LEF not found}} 0}

test input-5.2 {garbled line fails with its file and line} -body {
    filter [case case_garbled]
} -match glob -result {1 {lef_filter: */case_garbled.lef:29: cannot parse "RECT 0.150 1.580 0.420 ;"}}

test input-5.3 {unknown statement inside a MACRO fails} -body {
    filter [variant case_buf unknown.lef "  SITE CoreSite ;\n" "  SITE CoreSite ;\n  DENSITY 0.5 ;\n"]
} -match glob -result {1 {lef_filter: */unknown.lef:12: cannot parse "DENSITY 0.5 ;" inside MACRO case_buf}}

test input-5.4 {letter in a coordinate fails} -body {
    filter [variant case_buf letter.lef "RECT 0.150 1.580" "RECT 0.150 1.58O"]
} -match glob -result {1 {lef_filter: */letter.lef:29: "1.58O" is not a number}}

test input-5.5 {file cut inside a MACRO fails} -body {
    set data [slurp [case case_buf]]
    spill [file join $scratch cut.lef] [string range $data 0 [string first "  PIN VDD" $data]-1]
    filter [file join $scratch cut.lef]
} -match glob -result {1 {lef_filter: */cut.lef:31: file ends inside MACRO case_buf}}

test input-5.6 {file cut before END LIBRARY fails} -body {
    filter [variant case_buf open.lef "END LIBRARY\n" ""]
} -match glob -result {1 {lef_filter: */open.lef:58: file ends without END LIBRARY}}

test input-5.7 {MACRO without SIZE fails} -body {
    filter [variant case_buf nosize.lef "  SIZE 1.440 BY 3.780 ;\n" ""]
} -match glob -result {1 {lef_filter: */nosize.lef:5: MACRO case_buf has no SIZE to write}}

test input-5.8 {same MACRO in two files fails} -body {
    filter [case case_buf] [variant case_buf again.lef "VERSION" "VERSION"]
} -match glob -result {1 {lef_filter: */again.lef:5: MACRO case_buf is also in */case_buf.lef}}

test input-5.9 {no output file named fails} -body {
    run_filter [case case_buf]
} -result {1 {lef_filter: usage: tclsh layout/lef_filter.tcl -out FILE RAW.lef ...}}

test input-5.10 {output named but no raw file fails} -body {
    run_filter -out [file join $scratch none.lef]
} -result {1 {lef_filter: usage: tclsh layout/lef_filter.tcl -out FILE RAW.lef ...}}

test input-5.11 {unknown statement inside OBS fails} -body {
    filter [variant case_buf obs_width.lef "  OBS\n" "  OBS\n      WIDTH 0.160 ;\n"]
} -match glob -result {1 {lef_filter: */obs_width.lef:53: cannot parse "WIDTH 0.160 ;" inside OBS}}

test input-5.12 {unknown statement inside a PORT fails} -body {
    filter [variant case_buf port_width.lef "    PORT\n      LAYER Metal1 ;\n        RECT 0.150" "    PORT\n      WIDTH 0.160 ;\n      LAYER Metal1 ;\n        RECT 0.150"]
} -match glob -result {1 {lef_filter: */port_width.lef:28: cannot parse "WIDTH 0.160 ;" inside PORT of PIN A}}

test input-5.13 {SITE without a name inside a MACRO fails} -body {
    filter [variant case_buf bare_site.lef "  SITE CoreSite ;\n" "  SITE ;\n"]
} -match glob -result {1 {lef_filter: */bare_site.lef:11: cannot parse "SITE ;" inside MACRO case_buf}}

file delete -force $scratch
cleanupTests

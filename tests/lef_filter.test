#======================================================================
# lef_filter.test    Tests of the library LEF filter
#======================================================================

package require tcltest 2
namespace import ::tcltest::*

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

# Exit code and stderr of one lef_filter.tcl run
proc run_filter {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status crash
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [string trim $output]
}

proc slurp {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc spill {path data} {
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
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

# Filter run on the cases' CDL into a fresh output
proc filter {args} {
    global cases scratch
    set out [file join $scratch scaddle.lef]
    file delete $out
    set result [run_filter -out $out -cdl $cases {*}$args]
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

test cell-1.2 {GatPoly dropped from pins and obstructions, Metal1 kept} -body {
    set text [filter [case case_buf]]
    list [string first GatPoly $text] [regexp -all -line {^ +LAYER Metal1 ;$} $text]
} -result {-1 5}

test cell-1.3 {Via1 and Metal2 obstructions kept in layer order} -body {
    set text [filter [case case_nand]]
    regexp {  OBS\n(.*?)  END\n} $text - obs
    regexp -all -inline {LAYER \S+} $obs
} -result {{LAYER Metal1} {LAYER Via1} {LAYER Metal2}}

test cell-1.4 {directions from the CDL, supplies by name} -body {
    set text [filter [case case_nand]]
    regexp -all -inline {DIRECTION \S+ ;\n    USE \S+} $text
} -result {{DIRECTION OUTPUT ;
    USE SIGNAL} {DIRECTION INPUT ;
    USE SIGNAL} {DIRECTION INPUT ;
    USE SIGNAL} {DIRECTION INOUT ;
    USE POWER} {DIRECTION INOUT ;
    USE GROUND}}

test cell-1.5 {antenna lines in the kit's form} -body {
    set text [filter [case case_nand]]
    regexp -all -inline -line {^ +ANTENNA.*$} $text
} -result {{    ANTENNADIFFAREA 0.388500 LAYER Metal1 ;} {    ANTENNAMODEL OXIDE1 ;} {      ANTENNAGATEAREA 0.096200 LAYER Metal1 ;} {    ANTENNAMODEL OXIDE1 ;} {      ANTENNAGATEAREA 0.096200 LAYER Metal1 ;}}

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
    set forward  [dict create Metal1 [lmap r $rectangles {list $r 1}]]
    set backward [dict create Metal1 [lmap r [lreverse $rectangles] {list $r 1}]]
    list [lef_filter::keep_layers raw $forward Metal1 test] [lef_filter::keep_layers raw $backward Metal1 test]
} -result {{Metal1 {{1.1 1.4 1.34 2.3} {1.18 0.6 1.34 1.4} {1.18 2.3 1.34 3.1}}} {Metal1 {{1.1 1.4 1.34 2.3} {1.18 0.6 1.34 1.4} {1.18 2.3 1.34 3.1}}}}

test order-2.4 {no negative zero in fixed format} -body {
    list [lef_filter::um -0.0] [lef_filter::um -0.22] [lef_filter::um 3.78]
} -result {0.000 -0.220 3.780}

#----------------------------------------------------------------------
# Row fit limits
#----------------------------------------------------------------------

test size-3.1 {width 5 nm past three sites fails} -body {
    filter [variant case_buf wide.lef "SIZE 1.440 BY" "SIZE 1.445 BY"]
} -match glob -result {1 {lef_filter: */wide.lef:9: MACRO case_buf width 1.445 is not a whole number of 0.480 sites}}

test size-3.2 {width 5 nm short of three sites fails} -body {
    filter [variant case_buf narrow.lef "SIZE 1.440 BY" "SIZE 1.435 BY"]
} -match glob -result {1 {lef_filter: */narrow.lef:9: MACRO case_buf width 1.435 is not a whole number of 0.480 sites}}

test size-3.3 {height 5 nm over the row fails} -body {
    filter [variant case_buf tall.lef "BY 3.780 ;" "BY 3.785 ;"]
} -match glob -result {1 {lef_filter: */tall.lef:9: MACRO case_buf height 3.785 is not the row height 3.780}}

test size-3.4 {height 5 nm under the row fails} -body {
    filter [variant case_buf short.lef "BY 3.780 ;" "BY 3.775 ;"]
} -match glob -result {1 {lef_filter: */short.lef:9: MACRO case_buf height 3.775 is not the row height 3.780}}

test size-3.5 {three and four sites pass} -body {
    macro_names [filter [case case_buf] [case case_nand]]
} -result {{MACRO case_buf} {MACRO case_nand}}

#----------------------------------------------------------------------
# Macro statements
#----------------------------------------------------------------------

test macro-4.1 {MACRO without SIZE fails} -body {
    filter [variant case_buf nosize.lef "  SIZE 1.440 BY 3.780 ;\n" ""]
} -match glob -result {1 {lef_filter: */nosize.lef:5: MACRO case_buf has no SIZE}}

test macro-4.2 {MACRO without SITE fails} -body {
    filter [variant case_buf nosite.lef "  SITE CoreSite ;\n" ""]
} -match glob -result {1 {lef_filter: */nosite.lef:5: MACRO case_buf has no SITE}}

test macro-4.3 {CLASS BLOCK from a cell that lost its LEF properties fails} -body {
    filter [variant case_buf block.lef "CLASS CORE" "CLASS BLOCK"]
} -match glob -result {1 {lef_filter: */block.lef:6: MACRO case_buf has CLASS BLOCK, not CORE}}

test macro-4.4 {same MACRO in two files fails} -body {
    filter [case case_buf] [variant case_buf again.lef "VERSION" "VERSION"]
} -match glob -result {1 {lef_filter: */again.lef:5: MACRO case_buf is also in */case_buf.lef}}

#----------------------------------------------------------------------
# Pins
#----------------------------------------------------------------------

test pin-5.1 {pin with only GatPoly fails} -body {
    filter [case case_poly_pin]
} -match glob -result {1 {lef_filter: */case_poly_pin.lef:19: PIN A of MACRO case_poly_pin has no Metal1 geometry}}

test pin-5.2 {raw direction against the CDL fails} -body {
    set path [variant case_nand swapped.lef "    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA 0.096200 ;\n    PORT\n      LAYER GatPoly" \
        "    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA 0.096200 ;\n    PORT\n      LAYER GatPoly"]
    filter $path
} -match glob -result {1 {lef_filter: */swapped.lef:31: PIN B has DIRECTION OUTPUT where the CDL and supply names give INPUT}}

test pin-5.3 {raw supply use against the name fails} -body {
    filter [variant case_buf ground.lef "USE POWER" "USE GROUND"]
} -match glob -result {1 {lef_filter: */ground.lef:32: PIN VDD has USE GROUND where the CDL and supply names give POWER}}

test pin-5.4 {CDL pin absent from the LEF fails} -body {
    set folder [file join $scratch extra_pin]
    file mkdir $folder
    spill [file join $folder case_buf.cdl] ".SUBCKT case_buf X A B VDD VSS\n*.PININFO X:O A:I B:I VDD:B VSS:B\n.ENDS\n"
    run_filter -out [file join $scratch extra.lef] -cdl $folder [case case_buf]
} -match glob -result {1 {lef_filter: */case_buf.lef:5: MACRO case_buf lacks the .PININFO pins B}}

test pin-5.5 {missing CDL fails} -body {
    run_filter -out [file join $scratch nocdl.lef] -cdl [file join $scratch absent] [case case_buf]
} -match glob -result {1 {lef_filter: */absent/case_buf.cdl not found; pin directions come from its .PININFO line}}

test pin-5.6 {CDL without .PININFO fails} -body {
    set folder [file join $scratch no_pininfo]
    file mkdir $folder
    spill [file join $folder case_buf.cdl] ".SUBCKT case_buf X A VDD VSS\n.ENDS\n"
    run_filter -out [file join $scratch nopininfo.lef] -cdl $folder [case case_buf]
} -match glob -result {1 {lef_filter: */no_pininfo/case_buf.cdl: no .PININFO line in subcircuit case_buf}}

test pin-5.7 {Metal3 obstruction fails} -body {
    filter [variant case_buf metal3.lef "      LAYER GatPoly ;\n        RECT 0.900" "      LAYER Metal3 ;\n        RECT 0.900"]
} -match glob -result {1 {lef_filter: */metal3.lef:48: layer Metal3 in OBS; only Metal1, Via1, Metal2 may stay}}

#----------------------------------------------------------------------
# Broken input
#----------------------------------------------------------------------

test input-6.1 {missing raw file fails and leaves no library} -body {
    set out [file join $scratch stale.lef]
    spill $out "stale\n"
    list [run_filter -out $out -cdl $cases [case case_buf] [file join $scratch absent.lef]] [file exists $out]
} -match glob -result {{1 {lef_filter: */absent.lef: raw LEF not found}} 0}

test input-6.2 {garbled line fails with its file and line} -body {
    filter [case case_garbled]
} -match glob -result {1 {lef_filter: */case_garbled.lef:28: cannot parse "RECT 0.150 1.580 0.420 ;"}}

test input-6.3 {unknown statement inside a MACRO fails} -body {
    filter [variant case_buf unknown.lef "  SITE CoreSite ;\n" "  SITE CoreSite ;\n  DENSITY 0.5 ;\n"]
} -match glob -result {1 {lef_filter: */unknown.lef:12: cannot parse "DENSITY 0.5 ;" inside MACRO case_buf}}

test input-6.4 {letter in a coordinate fails} -body {
    filter [variant case_buf letter.lef "RECT 0.150 1.580" "RECT 0.150 1.58O"]
} -match glob -result {1 {lef_filter: */letter.lef:28: "1.58O" is not a number}}

test input-6.5 {coordinate finer than 1 nm fails} -body {
    filter [variant case_buf fine.lef "RECT 0.150 1.580" "RECT 0.150 1.5805"]
} -match glob -result {1 {lef_filter: */fine.lef:28: 1.5805 is finer than the 0.001 um grid}}

test input-6.6 {file cut inside a MACRO fails} -body {
    set data [slurp [case case_buf]]
    spill [file join $scratch cut.lef] [string range $data 0 [string first "  PIN VDD" $data]-1]
    filter [file join $scratch cut.lef]
} -match glob -result {1 {lef_filter: */cut.lef:30: file ends inside MACRO case_buf}}

test input-6.7 {file cut before END LIBRARY fails} -body {
    filter [variant case_buf open.lef "END LIBRARY\n" ""]
} -match glob -result {1 {lef_filter: */open.lef:55: file ends without END LIBRARY}}

test input-6.8 {no output file named fails} -body {
    run_filter [case case_buf]
} -result {1 {lef_filter: usage: tclsh layout/lef_filter.tcl -out FILE ?-cdl FOLDER? RAW.lef ...}}

file delete -force $scratch
cleanupTests

#======================================================================
# kit_models.test    Tests of the ifnone-free kit model copy
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root block kit_models.tcl]
set cases   [file join $root tests cases block kit_models]
set scratch [file join /tmp kit_models_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_dir  [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set kit      [file join $kit_dir sg13g2_stdcell.v]
set udp      [file join $kit_dir sg13g2_udp.v]
set copy     [file join $scratch sg13g2_stdcell.v]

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

# Lines of a text with the line of index at replaced by the given
# lines, none for a dropped line
proc edited {text at args} {
    join [lreplace [split $text \n] $at $at {*}$args] \n
}

proc inserted {text at args} {
    join [linsert [split $text \n] $at {*}$args] \n
}

proc line_count {text} {
    llength [split $text \n]
}

# Stage reached, count of "sorry" lines of the compile and output of an
# Icarus compile and run of the small top
proc icarus {models} {
    global scratch udp
    set image [file join $scratch small_top.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -gspecify -s small_top -o $image {*}$models $udp [case small_top.v] 2>@1} compiled]} {
        return [list compile 0 $compiled]
    }
    set sorry [regexp -all -line {sorry:} $compiled]
    if {[catch {exec vvp -n $image 2>@1} output]} {
        return [list run $sorry $output]
    }
    list ok $sorry $output
}

#----------------------------------------------------------------------
# Copy of the kit's file
#----------------------------------------------------------------------

test copy-1.1 {the copy of the kit's file passes the comparison with 68 pairs, 136 lines, removed} -body {
    lassign [run_script $script -out $copy -kit $kit] status output
    set kit_text  [slurp $kit]
    set copy_text [slurp $copy]
    list $status $output [kit_models::compare $copy_text $kit_text] \
        [expr {[line_count $kit_text] - [line_count $copy_text]}]
} -result {0 {} 68 136}

test copy-1.2 {the copy holds no ifnone and otherwise only kit lines, in order} -body {
    set kit_lines [split [slurp $kit] \n]
    set at 0
    set foreign {}
    foreach line [split [slurp $copy] \n] {
        if {[regexp {^\s*ifnone} $line]} {
            lappend foreign $line
        }
        while {$at < [llength $kit_lines] && [lindex $kit_lines $at] ne $line} {
            incr at
        }
        if {$at == [llength $kit_lines]} {
            lappend foreign $line
            break
        }
        incr at
    }
    set foreign
} -result {}

test copy-1.3 {the script's own check accepts the copy} -body {
    run_script $script -check $copy -kit $kit
} -match glob -result {0 {kit_models: */sg13g2_stdcell.v equals */sg13g2_stdcell.v less its 68 ifnone paths}}

test copy-1.4 {carriage returns of the kit's lines stay in the copy} -body {
    set crlf [file join $scratch crlf.v]
    spill $crlf [string map [list \n \r\n] [slurp [case two_cells.v]]]
    set out [file join $scratch crlf_copy.v]
    lassign [run_script $script -out $out -kit $crlf] status output
    set expected [string map [list "\t\tifnone \r\n\t\t\t(posedge A => (X : A)) = (0.0,0.0);\r\n" {} \
                                   "\t\tifnone \r\n\t\t\t(negedge B => (X:B)) = (0.0,0.0);\r\n" {}] [slurp $crlf]]
    list $status $output [expr {[slurp $out] eq $expected}] [regexp -all {\r\n} [slurp $out]]
} -result {0 {} 1 37}

#----------------------------------------------------------------------
# Copies that differ from the kit
#----------------------------------------------------------------------

# Kit line 42 holds the first ifnone, and kit lines 42 to 45 go, so
# copy line 42 is kit line 46
test compare-2.1 {a copy with one other line changed fails, naming it} -body {
    set text [edited [slurp $copy] 99 "\tinput A1, A2, B1, B2;"]
    failure {kit_models::compare $text [slurp $kit]}
} -match glob -result {KIT_MODELS {copy line 100 "input A1, A2, B1, B2;" differs from kit line * "*"}}

test compare-2.2 {a copy with one byte changed fails} -body {
    set text [slurp $copy]
    set first [string first "(0.0,0.0);" $text]
    set text [string replace $text $first [expr {$first + 9}] "(0.0,0.1);"]
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy line 39 "(posedge A1 => (X : A1)) = (0.0,0.1);" differs from kit line 39 "(posedge A1 => (X : A1)) = (0.0,0.0);"}}

test compare-2.3 {a copy with a line dropped that is no ifnone pair fails} -body {
    set text [edited [slurp $copy] 20]
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy line 21 "//*****************************************************************" differs from kit line 21 "//   cell_description : 2-input AND into first input of 2-input OR."}}

test compare-2.4 {a copy with one ifnone pair kept fails} -body {
    set kit_lines [split [slurp $kit] \n]
    set text [inserted [slurp $copy] 41 [lindex $kit_lines 41] [lindex $kit_lines 42]]
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy line 42 "ifnone" differs from kit line 46 "if (B1 == 1'b0)"}}

test compare-2.5 {a copy with the last ifnone pair kept fails} -body {
    set kit_lines [split [slurp $kit] \n]
    set last [lindex [lsearch -all -regexp $kit_lines {^\s*ifnone}] end]
    set kept [expr {$last - 2 * 67}]
    set text [inserted [slurp $copy] $kept [lindex $kit_lines $last] [lindex $kit_lines $last+1]]
    failure {kit_models::compare $text [slurp $kit]}
} -match glob -result {KIT_MODELS {copy line * "ifnone" differs from kit line * "*"}}

test compare-2.6 {a copy with only the path line of a pair kept fails} -body {
    set kit_lines [split [slurp $kit] \n]
    set text [inserted [slurp $copy] 41 [lindex $kit_lines 42]]
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy line 42 "(posedge A1 => (X : A1)) = (0.0,0.0);" differs from kit line 46 "if (B1 == 1'b0)"}}

test compare-2.7 {a copy with an extra line inside fails} -body {
    set text [inserted [slurp $copy] 14 "// copy of the kit's models"]
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy line 15 "// copy of the kit's models" differs from kit line 15 "// type: a21o"}}

test compare-2.8 {a copy with an extra line at its end fails} -body {
    set text "[slurp $copy]// end\n"
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy line 3138 "// end" differs from kit line 3274 ""}}

test compare-2.9 {a copy without its last line ending fails} -body {
    set text [string range [slurp $copy] 0 end-1]
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy ends after line 3137, where kit line 3274 "" follows}}

test compare-2.10 {a copy with an extra empty line after the kit's last fails} -body {
    set text "[slurp $copy]\n"
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy line 3139 "" follows the kit's last line}}

test compare-2.11 {a copy with Windows line endings fails} -body {
    set text [string map [list \n \r\n] [slurp $copy]]
    failure {kit_models::compare $text [slurp $kit]}
} -result {KIT_MODELS {copy line 1 "// Copyright 2024 IHP PDK Authors\r" differs from kit line 1 "// Copyright 2024 IHP PDK Authors"}}

test compare-2.12 {the check of a changed copy file names both files and the line} -body {
    set changed [file join $scratch changed.v]
    spill $changed [edited [slurp $copy] 99 "\tinput A1, A2, B1, B2;"]
    run_script $script -check $changed -kit $kit
} -match glob -result {1 {kit_models: */changed.v against */sg13g2_stdcell.v: copy line 100 *}}

#----------------------------------------------------------------------
# Kit files that can't be copied
#----------------------------------------------------------------------

test kit-3.1 {a missing kit file fails and writes nothing} -body {
    set out [file join $scratch missing_copy.v]
    lassign [run_script $script -out $out -kit [file join $scratch absent.v]] status output
    list $status $output [file exists $out]
} -match glob -result {1 {kit_models: kit models */absent.v not found} 0}

test kit-3.2 {an ifnone followed by a path without an edge fails} -body {
    set out [file join $scratch level_copy.v]
    lassign [run_script $script -out $out -kit [case ifnone_level_path.v]] status output
    list $status $output [file exists $out]
} -match glob -result {1 {kit_models: */ifnone_level_path.v: ifnone of line 16 is not followed by an edge-sensitive path line} 0}

test kit-3.3 {an ifnone followed by a line that is no path fails} -body {
    run_script $script -out [file join $scratch lone_copy.v] -kit [case ifnone_without_path.v]
} -match glob -result {1 {kit_models: */ifnone_without_path.v: ifnone of line 16 is not followed by an edge-sensitive path line}}

test kit-3.4 {an ifnone as the file's last line fails} -body {
    failure {kit_models::strip "[slurp [case two_cells.v]]\t\tifnone "}
} -result {KIT_MODELS {ifnone of line 42 is not followed by an edge-sensitive path line}}

test kit-3.5 {an ifnone with text after it on its line fails} -body {
    set text [string map [list "ifnone \n\t\t\t(posedge" "ifnone (posedge"] [slurp [case two_cells.v]]]
    failure {kit_models::strip $text}
} -result {KIT_MODELS {line 16 "ifnone (posedge A => (X : A)) = (0.0,0.0);" holds more than the ifnone keyword}}

test kit-3.6 {a kit file without ifnone fails} -body {
    run_script $script -out [file join $scratch none_copy.v] -kit [case no_ifnone.v]
} -match glob -result {1 {kit_models: */no_ifnone.v: no ifnone line found}}

test kit-3.7 {the two pairs of a small case go and nothing else changes} -body {
    set out [file join $scratch two_copy.v]
    lassign [run_script $script -out $out -kit [case two_cells.v]] status output
    set expected [string map [list "\t\tifnone \n\t\t\t(posedge A => (X : A)) = (0.0,0.0);\n" {} \
                                   "\t\tifnone \n\t\t\t(negedge B => (X:B)) = (0.0,0.0);\n" {}] [slurp [case two_cells.v]]]
    list $status $output [expr {[slurp $out] eq $expected}]
} -result {0 {} 1}

test kit-3.8 {a missing copy fails the check} -body {
    run_script $script -check [file join $scratch absent_copy.v] -kit $kit
} -match glob -result {1 {kit_models: copy */absent_copy.v not found}}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

test usage-4.1 {no option is a usage error} -body {
    run_script $script
} -result {2 {kit_models: usage: tclsh block/kit_models.tcl -out FILE|-check COPY ?-kit KIT_V?}}

test usage-4.2 {-out with -check is a usage error} -body {
    lindex [run_script $script -out [file join $scratch both.v] -check $copy] 0
} -result 2

test usage-4.3 {an option given twice is a usage error} -body {
    lindex [run_script $script -out [file join $scratch twice.v] -kit $kit -kit $kit] 0
} -result 2

test usage-4.4 {a copy onto the kit file itself fails} -body {
    set target [file join $scratch target.v]
    file copy -force [case two_cells.v] $target
    lassign [run_script $script -out $target -kit $target] status output
    list $status $output [expr {[slurp $target] eq [slurp [case two_cells.v]]}]
} -match glob -result {1 {kit_models: the copy */target.v would overwrite the kit's file} 1}

#----------------------------------------------------------------------
# Icarus
#----------------------------------------------------------------------

test icarus-5.1 {Icarus compiles the copy without a sorry and runs a flip-flop and gates} -body {
    icarus [list $copy]
} -match glob -result {ok 0 {small_top: errors 0*}}

# Icarus 13 drops each such path with a sorry and compiles the rest, and
# block/simulate.tcl fails on a sorry, so the copy is what it reads
test icarus-5.2 {the kit's own file draws one sorry for each of its 68 ifnone paths} -body {
    lrange [icarus [list $kit]] 0 1
} -result {ok 68}

file delete -force $scratch
cleanupTests

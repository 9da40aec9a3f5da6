#======================================================================
# verilog.test    Tests of the Verilog model writer char/verilog.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root char verilog.tcl]
set cases   [file join $root tests cases char]
set scratch [file join /tmp verilog_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

# Table positions of every delay, set here apart from the writer
set slew_point 0
set load_point 1

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

# Copy of a case with the first occurrence of each from replaced by its
# to, failing if a from is absent
proc variant {name args} {
    global scratch
    set data [slurp [case $name]]
    foreach {from to} $args {
        set first [string first $from $data]
        if {$first < 0} {
            error "\"$from\" not found in [case $name]"
        }
        set data [string replace $data $first [expr {$first + [string length $from] - 1}] $to]
    }
    set path [file join $scratch $name]
    spill $path $data
    return $path
}

# Exit status, output and written text of one run
proc run_writer {liberty {out {}}} {
    global script scratch
    if {$out eq {}} {
        set out [file join $scratch models.v]
    }
    file delete -force $out
    lassign [run_script $script -lib $liberty -out $out] status output
    set text {}
    if {[file exists $out]} {
        set text [slurp $out]
    }
    list $status $output $text
}

# Status and message of a run that must fail, and whether it wrote
proc outcome {liberty} {
    lassign [run_writer $liberty] status output text
    list $status $output [expr {$text ne {}}]
}

proc specify_lines {text module} {
    set start [string first "module $module (" $text]
    if {$start < 0} {
        error "module $module not in the written file"
    }
    set body [string range $text $start [string first "\nendmodule" $text $start]]
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {=>} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Liberty function evaluated by Tcl's expr, whose ranks of ! ^ && ||
# follow Liberty's inversion, XOR, AND, OR
proc reference {function values} {
    if {![regexp {^[A-Za-z0-9_()!*+&|^]+$} $function]} {
        error "reference evaluation takes no space or ' in \"$function\""
    }
    set expression [string map {* && + || & && | ||} $function]
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values \0]}]
    set result [expr [subst -nobackslashes -novariables $expression]]
    expr {$result ? 1 : 0}
}

# Pins and arcs of each cell of a Liberty file, read with liberty_read
proc cells_of {path} {
    set library [liberty_read::parse_file $path]
    set cells {}
    foreach cell [liberty_read::children $library cell] {
        set inputs {}
        set outputs {}
        foreach pin [liberty_read::children $cell pin] {
            set name [lindex [dict get $pin args] 0]
            if {[liberty_read::attribute $pin direction] eq "input"} {
                lappend inputs $name
            } else {
                lappend outputs $name [liberty_read::attribute $pin function]
            }
        }
        lappend cells [list [lindex [dict get $cell args] 0] $inputs $outputs $cell]
    }
    list $library $cells
}

proc entry {library timing type} {
    global slew_point load_point
    set table [liberty_read::table [lindex [liberty_read::children $timing $type] 0] $library]
    lindex [dict get $table values] $slew_point $load_point
}

proc output_pin {cell name} {
    foreach pin [liberty_read::children $cell pin] {
        if {[dict get $pin args] eq [list $name]} {
            return $pin
        }
    }
    error "no pin $name"
}

proc iverilog {} {
    set program [auto_execok iverilog]
    if {$program eq {}} {
        error "iverilog not found on PATH"
    }
    return $program
}

proc vvp {} {
    set program [auto_execok vvp]
    if {$program eq {}} {
        error "vvp not found on PATH"
    }
    return $program
}

#----------------------------------------------------------------------
# Liberty functions
#----------------------------------------------------------------------

proc translated {function {inputs {A B C}}} {
    verilog::render [verilog::parse_function $function $inputs "function"]
}

test function-1.1 {XOR of two pins} -body {
    translated "(A^B)"
} -result {A ^ B}

test function-1.2 {! and * and + of the kit's forms} -body {
    list [translated "!(A*B)"] [translated "(!A*B)+(A*C)"]
} -result {{~(A & B)} {(~A & B) | (A & C)}}

test function-1.3 {a trailing quote inverts the operand before it} -body {
    list [translated "A'"] [translated "(A+B)'"] [translated "!A'"]
} -result {~A {~(A | B)} ~(~A)}

test function-1.4 {a space and adjacency are AND} -body {
    list [translated "A B + C"] [translated "A B' C"]
} -result {{(A & B) | C} {A & ~B & C}}

test function-1.5 {XOR binds before AND in Liberty, whichever side it is on} -body {
    list [translated "A^B&C"] [translated "A&B^C"]
} -result {{(A ^ B) & C} {A & (B ^ C)}}

test function-1.6 {AND binds before OR, whichever side it is on} -body {
    list [translated "A&B|C"] [translated "A|B&C"]
} -result {{(A & B) | C} {A | (B & C)}}

test function-1.7 {constants become one-bit literals} -body {
    list [translated 1] [translated 0 {}]
} -result {1'b1 1'b0}

test function-1.8 {evaluation ranks XOR before AND} -body {
    set tree [verilog::parse_function "A^B&C" {A B C} function]
    list [verilog::evaluate $tree {A 1 B 1 C 0}] [verilog::evaluate $tree {A 1 B 0 C 1}] \
        [verilog::evaluate $tree {A 0 B 0 C 1}]
} -result {0 1 0}

test function-1.9 {a function naming an unknown pin fails} -body {
    translated "(A^Q)" {A B}
} -returnCodes error -result {function "(A^Q)" names Q, which is not an input pin of the cell}

test function-1.10 {a function without its closing bracket fails} -body {
    translated "(A^B"
} -returnCodes error -result {function "(A^B" lacks a )}

test function-1.11 {a function ending on an operator fails} -body {
    translated "A&"
} -returnCodes error -result {function "A&" ends where a pin is expected}

test function-1.12 {a character outside Liberty's operators fails} -body {
    translated "A%B"
} -returnCodes error -result {function "A%B" has "%" where an operator is expected}

test function-1.13 {an empty function fails} -body {
    translated ""
} -returnCodes error -result {function "" ends where a pin is expected}

#----------------------------------------------------------------------
# Conditions and numbers
#----------------------------------------------------------------------

test condition-2.1 {sdf_cond with && and || against each state} -body {
    set condition "((B == 1'b0) && (C == 1'b0)) || ((B == 1'b1) && (C == 1'b1))"
    lmap vector [verilog::vectors {B C}] {verilog::condition_value $condition $vector sdf_cond}
} -result {1 0 0 1}

test condition-2.2 {an sdf_cond naming an unknown pin fails} -body {
    verilog::condition_value "(Q == 1'b0)" {A 0 B 0} sdf_cond
} -returnCodes error -result {sdf_cond "(Q == 1'b0)" names Q, which is not an input pin of the cell}

test condition-2.3 {a malformed sdf_cond fails} -body {
    verilog::condition_value "(B == )" {A 0 B 0} sdf_cond
} -returnCodes error -result {sdf_cond "(B == )" is not a well-formed condition}

test condition-2.4 {an sdf_cond with an operator outside the set fails} -body {
    verilog::condition_value "B === 1'b0" {A 0 B 0} sdf_cond
} -returnCodes error -result {sdf_cond "B === 1'b0" holds "=", outside the operators this writer reads}

test number-2.5 {seven places, trailing zeros dropped} -body {
    lmap value {0.20564131 0.0718354 0.1 1 0.12345675} {verilog::number $value}
} -result {0.2056413 0.0718354 0.1 1.0 0.1234568}

#----------------------------------------------------------------------
# Written file
#----------------------------------------------------------------------

set written [run_writer [case two_cells.lib]]
set text    [lindex $written 2]

test file-3.1 {the two-cell case is written without error} -body {
    lrange $written 0 1
} -result {0 {}}

test file-3.2 {the ruled banner says the file is generated and names generator and Liberty} -body {
    join [lrange [split $text \n] 0 3] \n
} -result "//[string repeat = 70]
// models.v    Generated cell models, not to be edited
// Written by char/verilog.tcl from two_cells.lib
//[string repeat = 70]"

test file-3.3 {timescale and the delay point, stated once} -body {
    list [regexp -all -line {^`timescale 1ns/1ps$} $text] [regexp -all {index_1 point} $text] \
        [regexp {// Delays of library scaddle_test_typ_1p20V_25C are its cell_rise and\n// cell_fall at index_1 point 0, an input slew of 0.0186 ns, and\n// index_2 point 1, a load of 0.0234 pF.\n} $text]
} -result {1 1 1}

test file-3.4 {modules in file order with outputs first and no power pins} -body {
    regexp -all -inline -line {^module .*$|^    (?:output|input ) .*$} $text
} -result {{module scaddle_test_xor2 (X, A, B);} {    output X;} {    input  A;} {    input  B;} {module scaddle_test_maj3 (X, A, B, C);} {    output X;} {    input  A;} {    input  B;} {    input  C;}}

test file-3.5 {one assign per output from the Liberty function} -body {
    regexp -all -inline -line {^    assign .*$} $text
} -result {{    assign X = A ^ B;} {    assign X = (A & B) | (A & C) | (B & C);}}

test file-3.6 {conditional paths of the XOR in group order, at entry row 0 column 1} -body {
    specify_lines $text scaddle_test_xor2
} -result {{if ((B == 1'b0)) (A => X) = (0.2056413, 0.1549354);} {if ((B == 1'b1)) (A => X) = (0.1753, 0.1483);} {if ((A == 1'b0)) (B => X) = (0.1834, 0.1564);} {if ((A == 1'b1)) (B => X) = (0.1792, 0.1522);}}

test file-3.7 {unconditional paths of the majority gate} -body {
    specify_lines $text scaddle_test_maj3
} -result {{(A => X) = (0.2012, 0.1742);} {(B => X) = (0.2038, 0.1768);} {(C => X) = (0.207, 0.18);}}

test file-3.8 {no ifnone and no edge-sensitive path} -body {
    list [regexp -all {ifnone} $text] [regexp -all {posedge|negedge} $text]
} -result {0 0}

test file-3.9 {two runs write the same file} -body {
    set again [run_writer [case two_cells.lib]]
    expr {[lindex $again 2] eq $text}
} -result 1

# Each delay against the table entry at the indices the file states,
# each read back with liberty_read
# Paths checked and those whose delays are not their table entries
proc delay_problems {text liberty} {
    if {![regexp {index_1 point (\d+), an input slew of (\S+) ns, and\n// index_2 point (\d+), a load of (\S+) pF} \
              $text - point_1 slew point_2 load]} {
        error "no stated delay point"
    }
    lassign [cells_of $liberty] library cells
    set checked 0
    set problems {}
    foreach item $cells {
        lassign $item name inputs outputs cell
        foreach line [specify_lines $text $name] {
            if {![regexp {^(?:if \((.*)\) )?\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$} $line - condition related output rise fall]} {
                error "unparsed path $line"
            }
            set matches [lmap timing [liberty_read::children [output_pin $cell $output] timing] {
                if {[liberty_read::attribute $timing related_pin] ne $related} continue
                if {[liberty_read::attribute $timing sdf_cond {}] ne $condition} continue
                if {$condition eq {} && [liberty_read::attribute $timing when {}] ne {}} continue
                set timing
            }]
            if {[llength $matches] != 1} {
                error "$name $line matches [llength $matches] timing groups"
            }
            set timing [lindex $matches 0]
            foreach {type written} [list cell_rise $rise cell_fall $fall] {
                set table [liberty_read::table [lindex [liberty_read::children $timing $type] 0] $library]
                set value [lindex [dict get $table values] $point_1 $point_2]
                if {abs($written - $value) > 1e-6
                    || [lindex [dict get $table index_1] $point_1] != $slew
                    || [lindex [dict get $table index_2] $point_2] != $load} {
                    lappend problems "$name $line $type $value"
                }
                incr checked
            }
        }
    }
    list $checked $problems
}

test file-3.10 {every specify delay equals its table entry to 1e-6 ns at the stated points} -body {
    delay_problems $text [case two_cells.lib]
} -result {14 {}}

test file-3.11 {every specify delay of the committed models is its entry in the committed typical Liberty} -body {
    lassign [delay_problems [slurp [file join $root verilog scaddle.v]] [file join $root lib scaddle_typ_1p20V_27C.lib]] checked problems
    list [expr {$checked > 0}] $problems
} -result {1 {}}

#----------------------------------------------------------------------
# Unconditional groups where conditional ones exist
#----------------------------------------------------------------------

# The case with the XOR's six timing groups in another order, each
# group named by its place in the case from 1
proc xor_groups {name order} {
    global scratch
    set marker "      timing () \{\n"
    set parts [split [string map [list $marker \x01] [slurp [case two_cells.lib]]] \x01]
    set last  [lindex $parts 6]
    set end   [expr {[string first "\n      \}\n" $last] + 9}]
    set groups [list {*}[lrange $parts 1 5] [string range $last 0 $end-1]]
    set text [lindex $parts 0]
    foreach place $order {
        append text $marker [lindex $groups $place-1]
    }
    append text [string range $last $end end] $marker [join [lrange $parts 7 end] $marker]
    set path [file join $scratch $name]
    spill $path $text
    return $path
}

test drop-4.1 {the case has an unconditional group between the conditional ones of each pin} -body {
    lassign [cells_of [case two_cells.lib]] library cells
    set cell [lindex $cells 0 3]
    lmap timing [liberty_read::children [output_pin $cell X] timing] {
        string cat [liberty_read::attribute $timing related_pin] : [liberty_read::attribute $timing when -]
    }
} -result {A:!B A:- A:B B:!A B:- B:A}

test drop-4.2 {no unconditional path of the XOR is written} -body {
    lsearch -all -inline -not -glob [specify_lines $text scaddle_test_xor2] {if *}
} -result {}

test drop-4.3 {the unconditional group is dropped when it comes last or first} -body {
    set reordered [xor_groups reordered.lib {1 3 2 5 4 6}]
    lassign [cells_of $reordered] library cells
    set order [lmap timing [liberty_read::children [output_pin [lindex $cells 0 3] X] timing] {
        string cat [liberty_read::attribute $timing related_pin] : [liberty_read::attribute $timing when -]
    }]
    set result [run_writer $reordered]
    list $order [lindex $result 0] [specify_lines [lindex $result 2] scaddle_test_xor2]
} -result {{A:!B A:B A:- B:- B:!A B:A} 0 {{if ((B == 1'b0)) (A => X) = (0.2056413, 0.1549354);} {if ((B == 1'b1)) (A => X) = (0.1753, 0.1483);} {if ((A == 1'b0)) (B => X) = (0.1834, 0.1564);} {if ((A == 1'b1)) (B => X) = (0.1792, 0.1522);}}}

test drop-4.4 {the unchanged case comes back from the group splitter} -body {
    expr {[slurp [xor_groups same.lib {1 2 3 4 5 6}]] eq [slurp [case two_cells.lib]]}
} -result 1

test drop-4.5 {a pin without conditional groups keeps its path beside a conditioned pin} -body {
    set result [run_writer [xor_groups plain_b.lib {1 2 3 5}]]
    list [lindex $result 0] [specify_lines [lindex $result 2] scaddle_test_xor2]
} -result {0 {{if ((B == 1'b0)) (A => X) = (0.2056413, 0.1549354);} {if ((B == 1'b1)) (A => X) = (0.1753, 0.1483);} {(B => X) = (0.1958, 0.1688);}}}

test drop-4.6 {two unconditional groups of one pin pair fail} -body {
    outcome [xor_groups twice_b.lib {1 2 3 5 5}]
} -result {1 {verilog: cell scaddle_test_xor2 pin X related pin B: 2 timing groups without when} 0}

#----------------------------------------------------------------------
# Icarus
#----------------------------------------------------------------------

test icarus-5.1 {iverilog compiles the written file with specify blocks} -body {
    set models [file join $scratch models.v]
    spill $models $text
    set status [catch {exec [iverilog] -g2012 -gspecify -o [file join $scratch models.vvp] $models 2>@1} output]
    list $status $output
} -result {0 {}}

# A bench that holds every input vector of each cell for 5 ns and
# prints its outputs
proc logic_bench {cells} {
    set bench "`timescale 1ns/1ps\nmodule bench;\n"
    set steps {}
    set index 0
    foreach item $cells {
        lassign $item name inputs outputs
        set connections {}
        foreach pin $inputs {
            append bench "    reg  c${index}_$pin;\n"
            lappend connections ".$pin\(c${index}_$pin\)"
        }
        foreach {pin function} $outputs {
            append bench "    wire c${index}_$pin;\n"
            lappend connections ".$pin\(c${index}_$pin\)"
        }
        append bench "    $name dut_$index ([join $connections {, }]);\n"
        foreach vector [verilog::vectors $inputs] {
            set assignments [lmap {pin value} $vector {string cat "c${index}_$pin = 1'b$value;"}]
            set shown [join [lmap {pin value} $outputs {string cat "c${index}_$pin"}] {, }]
            lappend steps "[join $assignments { }] #5 \$display(\"$name [join [dict values $vector] {}] [string repeat %b [expr {[llength $outputs] / 2}]]\", $shown);"
        }
        incr index
    }
    append bench "    initial begin\n"
    foreach step $steps {
        append bench "        $step\n"
    }
    append bench "        \$finish;\n    end\nendmodule\n"
}

proc simulate {bench} {
    global scratch
    set models [file join $scratch models.v]
    set source [file join $scratch bench.v]
    set binary [file join $scratch bench.vvp]
    spill $source $bench
    exec [iverilog] -g2012 -gspecify -o $binary $models $source 2>@1
    exec [vvp] -n $binary 2>@1
}

test icarus-5.2 {every input vector of each cell gives the Liberty function's value} -body {
    lassign [cells_of [case two_cells.lib]] library cells
    set lines [regexp -all -inline -line {^scaddle_\S+ [01]+ \S+$} [simulate [logic_bench $cells]]]
    set problems {}
    foreach item $cells {
        lassign $item name inputs outputs
        foreach vector [verilog::vectors $inputs] {
            set expected [join [lmap {pin function} $outputs {reference $function $vector}] {}]
            set line "$name [join [dict values $vector] {}] $expected"
            if {$line ni $lines} {
                lappend problems "$name [join [dict values $vector] {}] expected $expected"
            }
        }
    }
    list [llength $lines] $problems
} -result {12 {}}

# A bench that raises and lowers each input in every state of the other
# inputs where the output follows it, and prints each output change
proc delay_bench {cells library} {
    set bench "`timescale 1ns/1ps\nmodule bench;\n"
    set steps {}
    set expected {}
    set time 0
    set index 0
    foreach item $cells {
        lassign $item name inputs outputs cell
        set connections {}
        foreach pin $inputs {
            append bench "    reg  c${index}_$pin = 1'b0;\n"
            lappend connections ".$pin\(c${index}_$pin\)"
        }
        foreach {pin function} $outputs {
            append bench "    wire c${index}_$pin;\n"
            append bench "    always @(c${index}_$pin) \$display(\"change $name $pin %b %0.4f\", c${index}_$pin, \$realtime);\n"
            lappend connections ".$pin\(c${index}_$pin\)"
        }
        append bench "    $name dut_$index ([join $connections {, }]);\n"

        foreach related $inputs {
            foreach vector [verilog::vectors $inputs] {
                if {[dict get $vector $related]} continue
                foreach {pin function} $outputs {
                    set raised [dict replace $vector $related 1]
                    set before [reference $function $vector]
                    set after  [reference $function $raised]
                    if {$before == $after} continue

                    # The group whose when holds, else the unconditional one
                    set chosen {}
                    set default {}
                    foreach timing [liberty_read::children [output_pin $cell $pin] timing] {
                        if {[liberty_read::attribute $timing related_pin] ne $related} continue
                        set when [liberty_read::attribute $timing when {}]
                        if {$when eq {}} {
                            set default $timing
                        } elseif {[reference $when $vector]} {
                            set chosen $timing
                        }
                    }
                    if {$chosen eq {}} {
                        set chosen $default
                    }
                    set assignments [lmap {input value} $vector {string cat "c${index}_$input = 1'b$value;"}]
                    lappend steps "[join $assignments { }] #5;"
                    incr time 5
                    foreach {value level} [list 1 $after 0 $before] {
                        lappend steps "c${index}_$related = 1'b$value; #5;"
                        set type [expr {$level ? "cell_rise" : "cell_fall"}]
                        lappend expected [list $name $pin $level $time [entry $library $chosen $type]]
                        incr time 5
                    }
                }
            }
        }
        incr index
    }
    append bench "    initial begin\n"
    foreach step $steps {
        append bench "        $step\n"
    }
    append bench "        \$finish;\n    end\nendmodule\n"
    list $bench $expected
}

test icarus-5.3 {each output changes after the delay of the group that holds in its state} -body {
    lassign [cells_of [case two_cells.lib]] library cells
    lassign [delay_bench $cells $library] bench expected
    set changes [regexp -all -inline -line {^change .*$} [simulate $bench]]
    set problems {}
    foreach item $expected {
        lassign $item name pin level start delay
        set found [lmap line $changes {
            lassign $line - cell output value time
            if {$cell ne $name || $output ne $pin || $time <= $start || $time >= $start + 5} continue
            list $value $time
        }]
        if {[llength $found] != 1 || [lindex $found 0 0] != $level
            || abs([lindex $found 0 1] - $start - $delay) > 0.0015} {
            lappend problems "$name $pin at $start: expected $level after $delay, found $found"
        }
    }
    list [llength $expected] $problems
} -result {20 {}}

#----------------------------------------------------------------------
# Failures
#----------------------------------------------------------------------

test fail-6.1 {a pin of direction inout fails and writes nothing} -body {
    outcome [variant two_cells.lib "    pin (A) \{\n      direction : \"input\";" "    pin (A) \{\n      direction : \"inout\";"]
} -result {1 {verilog: pin A of cell scaddle_test_xor2 has direction inout, not input or output} 0}

test fail-6.2 {a pin without direction fails} -body {
    outcome [variant two_cells.lib "    pin (A) \{\n      direction : \"input\";" "    pin (A) \{"]
} -result {1 {verilog: pin A of cell scaddle_test_xor2 has no direction} 0}

test fail-6.3 {a function naming an unknown pin fails} -body {
    outcome [variant two_cells.lib {function : "(A^B)";} {function : "(A^Q)";}]
} -result {1 {verilog: function of pin X of cell scaddle_test_xor2 "(A^Q)" names Q, which is not an input pin of the cell} 0}

test fail-6.4 {a group with when and no sdf_cond fails} -body {
    outcome [case no_sdf_cond.lib]
} -result {1 {verilog: cell scaddle_test_xor2 pin X related pin A: when "!B" has no sdf_cond} 0}

test fail-6.5 {a timing group without cell_rise fails naming cell, pin and related pin} -body {
    outcome [variant two_cells.lib "cell_rise (TIMING_DELAY_3x3) \{\n          index_1 (\"0.0186, 0.0966, 0.174\");\n          index_2 (\"0.001, 0.0234, 0.039\");\n          values ( \\\n            \"0.0911," \
                 "rise_power (TIMING_DELAY_3x3) \{\n          index_1 (\"0.0186, 0.0966, 0.174\");\n          index_2 (\"0.001, 0.0234, 0.039\");\n          values ( \\\n            \"0.0911,"]
} -match glob -result {1 {verilog: cell scaddle_test_maj3 pin X related pin A: timing group of line * has no cell_rise} 0}

test fail-6.6 {a timing group without cell_fall fails naming cell, pin and related pin} -body {
    outcome [variant two_cells.lib "cell_fall (TIMING_DELAY_3x3) \{\n          index_1 (\"0.0186, 0.0966, 0.174\");\n          index_2 (\"0.001, 0.0234, 0.039\");\n          values ( \\\n            \"0.1067," \
                 "fall_power (TIMING_DELAY_3x3) \{\n          index_1 (\"0.0186, 0.0966, 0.174\");\n          index_2 (\"0.001, 0.0234, 0.039\");\n          values ( \\\n            \"0.1067,"]
} -match glob -result {1 {verilog: cell scaddle_test_maj3 pin X related pin B: timing group of line * has no cell_fall} 0}

test fail-6.7 {a timing group with two cell_rise tables fails} -body {
    outcome [variant two_cells.lib "rise_transition (TIMING_DELAY_3x3) \{\n          index_1 (\"0.0186, 0.0966, 0.174\");\n          index_2 (\"0.001, 0.0234, 0.039\");\n          values ( \\\n            \"0.04555," \
                 "cell_rise (TIMING_DELAY_3x3) \{\n          index_1 (\"0.0186, 0.0966, 0.174\");\n          index_2 (\"0.001, 0.0234, 0.039\");\n          values ( \\\n            \"0.04555,"]
} -match glob -result {1 {verilog: cell scaddle_test_maj3 pin X related pin A: timing group of line * has 2 cell_rise tables} 0}

# The cell_rise of the majority gate's C arc cut to the first points of index_2
proc narrowed {points} {
    set text [slurp [case two_cells.lib]]
    set pattern {index_2 \("0.001, 0.0234, 0.039"\);\n          values \( \\\n            "0\.0969,[^;]*;}
    if {![regexp -indices $pattern $text range]} {
        error "C arc cell_rise not found"
    }
    set table [string range $text {*}$range]
    set rows [regexp -all -inline {"[^"]*"} [string range $table [string first values $table] end]]
    set index [lrange {0.001 0.0234 0.039} 0 $points-1]
    set cut "index_2 (\"[join $index {, }]\");\n          values ( \\\n"
    append cut [join [lmap row $rows {
        string cat "            \"" [join [lrange [split [string trim $row \"] ,] 0 $points-1] ,] "\""
    }] ", \\\n"] " \\\n          );"
    variant two_cells.lib $table $cut
}

test fail-6.8 {a table with index_2 point 1 as its last point is written} -body {
    set result [run_writer [narrowed 2]]
    list [lindex $result 0] [lindex [specify_lines [lindex $result 2] scaddle_test_maj3] end]
} -result {0 {(C => X) = (0.207, 0.18);}}

test fail-6.9 {a table without index_2 point 1 fails naming cell, pin and related pin} -body {
    outcome [narrowed 1]
} -result {1 {verilog: cell scaddle_test_maj3 pin X related pin C: cell_rise has no index_2 point 1} 0}

test fail-6.10 {the garbled case fails with its file and line} -body {
    outcome [case garbled.lib]
} -result [list 1 "verilog: [case garbled.lib]:67: pin (B) opens inside pin (A) of line 64, a \} is missing" 0]

test fail-6.11 {the missing table value case fails with its file and line} -body {
    outcome [case missing_value.lib]
} -result [list 1 "verilog: [case missing_value.lib]:27: cell_rise (TIMING_DELAY_3x3): row 1 of values has 2 numbers, index_2 has 3 points" 0]

test fail-6.12 {a missing Liberty file fails} -body {
    outcome [file join $scratch absent.lib]
} -result [list 1 "verilog: Liberty file [file join $scratch absent.lib] not found" 0]

test fail-6.13 {a run without -out fails} -body {
    run_script $script -lib [case two_cells.lib]
} -result {1 {verilog: usage: tclsh char/verilog.tcl -lib LIBERTY -out FILE}}

test fail-6.14 {an output without function fails} -body {
    outcome [variant two_cells.lib {function : "((A*B)+(A*C)+(B*C))";} {}]
} -result {1 {verilog: output X of cell scaddle_test_maj3 has no function} 0}

test fail-6.15 {a related pin that is no input fails} -body {
    outcome [variant two_cells.lib {related_pin : "A";} {related_pin : "Q";}]
} -result {1 {verilog: cell scaddle_test_xor2 pin X related pin Q: Q is not an input pin} 0}

test fail-6.16 {an sdf_cond that differs from its when fails} -body {
    outcome [variant two_cells.lib {sdf_cond : "(B == 1'b0)";} {sdf_cond : "(B == 1'b1)";}]
} -result {1 {verilog: cell scaddle_test_xor2 pin X related pin A: sdf_cond "(B == 1'b1)" differs from when "!B" at A=0 B=0} 0}

test fail-6.17 {conditional groups that leave a sensitising state uncovered fail} -body {
    outcome [variant two_cells.lib {sdf_cond : "(B == 1'b1)";} {sdf_cond : "(B == 1'b0)";} {when : "B";} {when : "!B";}]
} -result {1 {verilog: cell scaddle_test_xor2 pin X related pin A: no when holds at A=0 B=1, where X follows A} 0}

test fail-6.18 {a table whose delay point lies at another load fails} -body {
    outcome [variant two_cells.lib "index_2 (\"0.001, 0.0234, 0.039\");\n          values ( \\\n            \"0.0969," \
                 "index_2 (\"0.001, 0.0468, 0.039\");\n          values ( \\\n            \"0.0969,"]
} -result {1 {verilog: cell scaddle_test_maj3 pin X related pin C: cell_rise has slew 0.0186 and load 0.0468 at the delay point, other tables 0.0186 and 0.0234} 0}

test fail-6.19 {a timing type other than combinational fails} -body {
    outcome [variant two_cells.lib {timing_type : combinational;} {timing_type : rising_edge;}]
} -result {1 {verilog: cell scaddle_test_xor2 pin X related pin A: timing_type is rising_edge, and only combinational arcs are written} 0}

test fail-6.20 {a library time unit other than 1ns fails} -body {
    outcome [variant two_cells.lib {time_unit : "1ns";} {time_unit : "1ps";}]
} -result {1 {verilog: library time_unit is "1ps", not the 1ns of the timescale} 0}

test fail-6.21 {a negative delay at the delay point fails} -body {
    outcome [variant two_cells.lib {"0.0718354, 0.20564131,} {"0.0718354, -0.20564131,}]
} -result {1 {verilog: cell scaddle_test_xor2 pin X related pin A: cell_rise is -0.20564131 at the delay point, a negative delay} 0}

test fail-6.22 {a function without its closing bracket fails in a run} -body {
    outcome [variant two_cells.lib {function : "(A^B)";} {function : "(A^B";}]
} -result {1 {verilog: function of pin X of cell scaddle_test_xor2 "(A^B" lacks a )} 0}

test fail-6.23 {a related_pin of two pins fails} -body {
    outcome [variant two_cells.lib {related_pin : "A";} {related_pin : "A B";}]
} -match glob -result {1 {verilog: cell scaddle_test_xor2 pin X: timing group of line * has related_pin "A B", not one pin} 0}

test fail-6.24 {a delay of exactly zero at the delay point is written} -body {
    lassign [run_writer [variant two_cells.lib {"0.0718354, 0.20564131,} {"0.0718354, 0.0,}]] status output text
    set first [lindex [regexp -inline -line {^\s*if .*$} $text] 0]
    list $status $output [string trim $first]
} -result {0 {} {if ((B == 1'b0)) (A => X) = (0.0, 0.1549354);}}

file delete -force $scratch
cleanupTests

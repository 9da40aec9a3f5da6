#======================================================================
# liberty_read.test    Tests of the Liberty reader char/liberty_read.tcl
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases char]
set scratch [file join /tmp liberty_read_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root char liberty_read.tcl]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
set kit_liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

# Copy of a case with each from/to pair replaced, failing if a from is absent
proc variant {name args} {
    global scratch
    set data [slurp [case $name]]
    foreach {from to} $args {
        if {[string first $from $data] < 0} {
            error "\"$from\" not found in [case $name]"
        }
        set data [string map [list $from $to] $data]
    }
    set path [file join $scratch $name]
    spill $path $data
    return $path
}

# The error of a read, with its error code
proc read_error {path} {
    list [catch {liberty_read::parse_file $path} message options] \
        [lindex [dict get $options -errorcode] 0] $message
}

proc text_error {text} {
    list [catch {liberty_read::parse_text $text} message] $message
}

# Line of the first occurrence of a text in a file
proc line_of {path text} {
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string first $text $line] >= 0} {
            return $number
        }
    }
    error "\"$text\" not found in $path"
}

set small {library (lib) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  fanout_length (1, 0.01);
  fanout_length (5, 0.02);
  cell (inv) {
    area : 3.6288;
    pin (Y) {
      direction : output;
      function : "!A";
    }
    pin (A) {
      direction : input;
    }
  }
  cell (buf) {
    pin (X) {
      direction : output;
    }
  }
}
}

#----------------------------------------------------------------------
# Structure
#----------------------------------------------------------------------

test parse-1.1 {the top group has type, args, its line and children in file order} -body {
    set library [liberty_read::parse_text $small]
    list [dict get $library type] [dict get $library args] [dict get $library line] \
        [lmap cell [dict get $library groups] {dict get $cell args}]
} -result {library lib 1 {inv buf}}

test parse-1.2 {attributes keep file order, repeats and unquoted values} -body {
    dict get [liberty_read::parse_text $small] attributes
} -result {time_unit 1ns capacitive_load_unit {1 pf} fanout_length {1 0.01} fanout_length {5 0.02}}

test parse-1.3 {a complex attribute holds its quoted arguments as list items} -body {
    set library [liberty_read::parse_text {library (l) { index_1 ("0.1, 0.2", "0.3"); }}]
    dict get $library attributes
} -result {index_1 {{0.1, 0.2} 0.3}}

test parse-1.4 {nested groups with empty args and their lines} -body {
    set library [liberty_read::parse_text "library (l) {\n  cell (c) {\n    leakage_power () {\n      value : 1;\n    }\n  }\n}\n"]
    set power [lindex [dict get [lindex [dict get $library groups] 0] groups] 0]
    list [dict get $power type] [dict get $power args] [dict get $power line] [dict get $power attributes]
} -result {leakage_power {} 3 {value 1}}

test parse-1.5 {comments, continuations outside and inside strings} -body {
    set text "/* head\n   comment */ library (l) { /* inline */ table : \"L L : - : L ,\\\n  H H : - : H \";\n  cell_rise (t) {\n  index_1 (\"1, 2\");\n  index_2 (\"5\");\n  values ( \\\n \"1\" /* row */ , \\\n \"3\" \\\n );\n}\n}\n"
    set library [liberty_read::parse_text $text]
    list [dict get $library attributes] [dict get [lindex [dict get $library groups] 0] attributes]
} -result {{table {L L : - : L ,  H H : - : H }} {index_1 {{1, 2}} index_2 5 values {1 3}}}

test parse-1.6 {an escaped quote stays inside its string} -body {
    dict get [liberty_read::parse_text {library (l) { comment : "a \"b\" c"; }}] attributes
} -result {comment {a "b" c}}

#----------------------------------------------------------------------
# Look-ups
#----------------------------------------------------------------------

test lookup-2.1 {children of one type in file order} -body {
    set library [liberty_read::parse_text $small]
    lmap pin [liberty_read::children [liberty_read::cell $library inv] pin] {dict get $pin args}
} -result {Y A}

test lookup-2.2 {attribute gives the first value, or the default when missing} -body {
    set library [liberty_read::parse_text $small]
    list [liberty_read::attribute $library fanout_length] [liberty_read::attribute $library nom_voltage 1.2]
} -result {{1 0.01} 1.2}

test lookup-2.3 {a missing attribute without default fails naming group and attribute} -body {
    set library [liberty_read::parse_text $small]
    set pin [lindex [liberty_read::children [liberty_read::cell $library buf] pin] 0]
    liberty_read::attribute $pin function
} -returnCodes error -result {pin (X) of line 17 has no attribute function}

test lookup-2.4 {a cell that is not in the library fails} -body {
    liberty_read::cell [liberty_read::parse_text $small] nand2
} -returnCodes error -result {library lib has no cell nand2}

test lookup-2.5 {look-up errors carry the code LIBERTY} -body {
    catch {liberty_read::cell [liberty_read::parse_text $small] nand2} - options
    dict get $options -errorcode
} -result LIBERTY

#----------------------------------------------------------------------
# Tables
#----------------------------------------------------------------------

proc table_of {text {template {}}} {
    set library [liberty_read::parse_text "library (l) {\n$template\n  cell_rise (t) {\n$text\n  }\n}\n"]
    set group [lindex [liberty_read::children $library cell_rise] 0]
    liberty_read::table $group $library
}

test table-3.1 {a table of two indices has one row per index_1 point} -body {
    table_of {index_1 ("0.1, 0.2"); index_2 ("1, 2, 3"); values ("1, 2, 3", "4, 5, 6");}
} -result {index_1 {0.1 0.2} index_2 {1 2 3} values {{1 2 3} {4 5 6}}}

test table-3.2 {a table of index_1 alone has one row} -body {
    table_of {index_1 ("0.1, 0.2, 0.3"); values ("1, 2, 3");}
} -result {index_1 {0.1 0.2 0.3} index_2 {} values {{1 2 3}}}

test table-3.3 {a scalar table holds one value} -body {
    liberty_read::table [lindex [dict get [liberty_read::parse_text {library (l) { rise_power (scalar) { values ("0.5"); } }}] groups] 0]
} -result {index_1 {} index_2 {} values 0.5}

test table-3.4 {a table without indices takes those of its template} -body {
    table_of {values ("1, 2", "3, 4");} {lu_table_template (t) { index_1 ("0.1, 0.2"); index_2 ("1, 2"); }}
} -result {index_1 {0.1 0.2} index_2 {1 2} values {{1 2} {3 4}}}

test table-3.5 {entries keep the text of the file} -body {
    dict get [table_of {index_1 ("0.1"); values ("1.270e+06");}] values
} -result 1.270e+06

test table-3.6 {a group without values is no table} -body {
    set library [liberty_read::parse_text $small]
    liberty_read::table [liberty_read::cell $library inv]
} -returnCodes error -result {cell (inv) of line 6 has no values}

test table-3.7 {a template table read without its library fails} -body {
    set library [liberty_read::parse_text {library (l) { lu_table_template (t) { index_1 ("1, 2"); } cell_rise (t) { values ("1, 2"); } }}]
    liberty_read::table [lindex [liberty_read::children $library cell_rise] 0]
} -returnCodes error -result {cell_rise (t) of line 1: template t is not defined before this table}

#----------------------------------------------------------------------
# Syntax errors with file and line
#----------------------------------------------------------------------

test syntax-4.1 {a pin left open fails at the next pin, in the garbled case} -body {
    read_error [case garbled.lib]
} -result [list 1 LIBERTY "[case garbled.lib]:[line_of [case garbled.lib] {pin (B)}]: pin (B) opens inside pin (A) of line [line_of [case garbled.lib] {pin (A)}], a \} is missing"]

test syntax-4.2 {a file cut before its last brace fails at the open group} -body {
    set text [slurp [case two_cells.lib]]
    set path [file join $scratch cut.lib]
    spill $path [string range $text 0 [string last "\}" $text]-1]
    read_error $path
} -result [list 1 LIBERTY "[file join $scratch cut.lib]:[line_of [case two_cells.lib] {library (}]: text ends inside library (scaddle_test_typ_1p20V_25C), a \} is missing"]

test syntax-4.3 {a brace too many fails where text follows the closed library} -body {
    set path [variant two_cells.lib "      capacitance : 0.00574527;\n    \}" "      capacitance : 0.00574527;\n    \}\n  \}\n  \}"]
    read_error $path
} -result [list 1 LIBERTY "$scratch/two_cells.lib:[expr {[line_of [case two_cells.lib] {capacitance : 0.00574527;}] + 4}]: text after the end of library (scaddle_test_typ_1p20V_25C) of line 5, which a \} too many may have closed early"]

test syntax-4.4 {a brace too many at the end fails} -body {
    text_error "library (l) \{\n  a : 1;\n\}\n\}\n"
} -result [list 1 "line 4: text after the end of library (l) of line 1, which a \} too many may have closed early"]

test syntax-4.5 {a lone closing brace fails} -body {
    text_error "\}\n"
} -result [list 1 "line 1: \} with no group open"]

test syntax-4.6 {a simple attribute without its semicolon fails at its line} -body {
    set path [variant two_cells.lib {area : 14.5152;} {area : 14.5152}]
    read_error $path
} -result [list 1 LIBERTY "$scratch/two_cells.lib:[line_of [case two_cells.lib] {area : 14.5152;}]: missing ; after attribute area"]

test syntax-4.7 {a complex attribute without its semicolon fails at its line} -body {
    set path [variant two_cells.lib {capacitive_load_unit (1,pf);} {capacitive_load_unit (1,pf)}]
    read_error $path
} -result [list 1 LIBERTY "$scratch/two_cells.lib:[line_of [case two_cells.lib] {capacitive_load_unit}]: missing ; after capacitive_load_unit (1, pf)"]

test syntax-4.8 {an unterminated string fails at its line} -body {
    set path [variant two_cells.lib {cell_footprint : "xor2";} {cell_footprint : "xor2;}]
    read_error $path
} -result [list 1 LIBERTY "$scratch/two_cells.lib:[line_of [case two_cells.lib] {cell_footprint}]: unterminated string"]

test syntax-4.9 {an unterminated comment fails at its line} -body {
    set path [variant two_cells.lib {    area : 14.5152;} "    /* area\n    area : 14.5152;"]
    read_error $path
} -result [list 1 LIBERTY "$scratch/two_cells.lib:[line_of [case two_cells.lib] {area : 14.5152;}]: unterminated comment"]

test syntax-4.10 {a comment closed by its own opening star is unterminated} -body {
    text_error "library (l) {\n /*/ a : 1;\n}\n"
} -result {1 {line 2: unterminated comment}}

test syntax-4.11 {a backslash inside a line fails} -body {
    text_error "library (l) {\n  a : 1; \\ b : 2;\n}\n"
} -result {1 {line 2: backslash not at the end of its line}}

test syntax-4.12 {a name followed by neither colon nor bracket fails} -body {
    text_error "library (l) {\n  a 1;\n}\n"
} -result {1 {line 2: expected : or ( after a, found "1"}}

test syntax-4.13 {an attribute outside the library fails} -body {
    text_error "a : 1;\nlibrary (l) {\n}\n"
} -result {1 {line 1: attribute a outside any group}}

test syntax-4.14 {empty text fails} -body {
    text_error "/* nothing */\n"
} -result {1 {line 1: no group in the text}}

test syntax-4.15 {a missing file fails} -body {
    read_error [file join $scratch absent.lib]
} -result [list 1 LIBERTY "Liberty file [file join $scratch absent.lib] not found"]

test syntax-4.16 {arguments without a comma between them fail} -body {
    text_error "library (l) {\n  a (1 2);\n}\n"
} -result {1 {line 2: expected , or ) in a (...), found "2"}}

#----------------------------------------------------------------------
# Tables against their indices
#----------------------------------------------------------------------

test shape-5.1 {a row short of one value fails at its line, in the missing value case} -body {
    read_error [case missing_value.lib]
} -result [list 1 LIBERTY "[case missing_value.lib]:[line_of [case missing_value.lib] {"0.108702, 0.241829",}]: cell_rise (TIMING_DELAY_3x3): row 1 of values has 2 numbers, index_2 has 3 points"]

test shape-5.2 {a row one value long fails} -body {
    set path [variant two_cells.lib {"0.0718354, 0.20564131, 0.2920354"} {"0.0718354, 0.20564131, 0.2920354, 0.4"}]
    read_error $path
} -result [list 1 LIBERTY "$scratch/two_cells.lib:[line_of [case two_cells.lib] {0.0718354, 0.20564131}]: cell_rise (TIMING_DELAY_3x3): row 0 of values has 4 numbers, index_2 has 3 points"]

test shape-5.3 {a table a row short fails} -body {
    set path [variant two_cells.lib "\"0.1221354, 0.2322354, 0.3423354\", \\\n" ""]
    read_error $path
} -result [list 1 LIBERTY "$scratch/two_cells.lib:[expr {[line_of [case two_cells.lib] {0.1724354, 0.2825354}] - 1}]: cell_rise (TIMING_DELAY_3x3): values has 2 rows, index_1 has 3 points"]

test shape-5.4 {a table a row long fails} -body {
    set path [variant two_cells.lib "\"0.1221354, 0.2322354, 0.3423354\", \\\n" "\"0.1221354, 0.2322354, 0.3423354\", \\\n\"0.1, 0.2, 0.3\", \\\n"]
    read_error $path
} -result [list 1 LIBERTY "$scratch/two_cells.lib:[expr {[line_of [case two_cells.lib] {0.1724354, 0.2825354}] + 1}]: cell_rise (TIMING_DELAY_3x3): values has 4 rows, index_1 has 3 points"]

test shape-5.5 {a letter in a table entry fails} -body {
    set path [variant two_cells.lib {"0.0718354, 0.20564131, 0.2920354"} {"0.0718354, 0.2O564131, 0.2920354"}]
    lindex [read_error $path] 2
} -result "$scratch/two_cells.lib:[line_of [case two_cells.lib] {0.0718354, 0.20564131}]: cell_rise (TIMING_DELAY_3x3): row 0 of values entry \"0.2O564131\" is not a number"

test shape-5.6 {an empty table entry fails} -body {
    text_error "library (l) {\n  cell_rise (s) {\n    index_1 (\"1, 2\");\n    values (\"1, , 2\");\n  }\n}\n"
} -result {1 {line 4: cell_rise (s): row 0 of values has an empty entry}}

test shape-5.7 {a table of index_1 alone with one value too many fails} -body {
    text_error "library (l) {\n  fall_power (p) {\n    index_1 (\"1, 2\");\n    values (\"1, 2, 3\");\n  }\n}\n"
} -result {1 {line 4: fall_power (p): row 0 of values has 3 numbers, index_1 has 2 points}}

test shape-5.8 {a scalar table of two values fails} -body {
    text_error "library (l) {\n  fall_power (scalar) {\n    values (\"1, 2\");\n  }\n}\n"
} -result {1 {line 3: fall_power (scalar): row 0 of values has 2 numbers, a scalar table has 1}}

test shape-5.9 {a table under an undefined template fails} -body {
    text_error "library (l) {\n  cell_rise (t) {\n    values (\"1\");\n  }\n}\n"
} -result {1 {line 3: cell_rise (t): template t is not defined before this table}}

test shape-5.10 {a template's index is checked too} -body {
    text_error "library (l) {\n  lu_table_template (t) {\n    index_1 (\"1, x\");\n  }\n}\n"
} -result {1 {line 2: lu_table_template (t): index_1 entry "x" is not a number}}

#----------------------------------------------------------------------
# The kit's Liberty file
#----------------------------------------------------------------------

# Read once, in place under PDK_ROOT. A missing file fails every test below.
set kit_read [list [catch {
    set started [clock milliseconds]
    set kit [liberty_read::parse_file $kit_liberty]
    expr {[clock milliseconds] - $started}
} kit_time] $kit_time]

test kit-6.1 {the kit's file is read without error in under 5 s} -body {
    lassign $kit_read status result
    list $status [expr {$status == 0 && $result < 5000}]
} -result {0 1}

test kit-6.2 {the kit's file holds 84 cells at library level} -body {
    llength [liberty_read::children $kit cell]
} -result 84

# A text count of "cell (" also takes in the test_cell groups
test kit-6.3 {five scan cells hold a test_cell group, and a text count of "cell (" finds 89} -body {
    set nested 0
    foreach cell [liberty_read::children $kit cell] {
        incr nested [llength [liberty_read::children $cell test_cell]]
    }
    list $nested [regexp -all {cell \(} [slurp $kit_liberty]]
} -result {5 89}

test kit-6.4 {first and last cells of the kit's file} -body {
    set cells [liberty_read::children $kit cell]
    list [dict get [lindex $cells 0] args] [dict get [lindex $cells end] args]
} -result {sg13g2_a21o_1 sg13g2_xor2_1}

test kit-6.5 {cell_rise of the first timing group of sg13g2_xor2_1 pin X, row 0 column 0} -body {
    set cell [liberty_read::cell $kit sg13g2_xor2_1]
    set pin [lindex [liberty_read::children $cell pin] 0]
    set timing [lindex [liberty_read::children $pin timing] 0]
    set table [liberty_read::table [lindex [liberty_read::children $timing cell_rise] 0] $kit]
    list [dict get $pin args] [liberty_read::attribute $timing related_pin] [liberty_read::attribute $timing when] \
        [lindex [dict get $table values] 0 0] [llength [dict get $table values]] [llength [dict get $table index_2]]
} -result {X A !B 0.0718354 7 7}

test kit-6.6 {library attributes of the kit's file} -body {
    list [liberty_read::attribute $kit time_unit] [liberty_read::attribute $kit capacitive_load_unit] \
        [dict get $kit args]
} -result {1ns {1 pf} sg13g2_stdcell_typ_1p20V_25C}

file delete -force $scratch
cleanupTests
